# ------------------------------------------------------------------
# test_dplot.py - decision-statistic reader on known logs
# ------------------------------------------------------------------
"""The D-against-code reader: values land on their codes; a short or garbled log is refused."""

import subprocess
import sys

import numpy as np
import pytest

from brume_lna.dplot import read_match_log


def log_text(d, trim=7, best=8, drop=None, extra=""):
    lines = ["trim_code = %d" % trim]
    lines += [f"d_code{c} = {v:.6g}" for c, v in enumerate(d) if c != drop]
    lines += [f"best_code = {best}", extra]
    return "\n".join(lines) + "\n"


def test_values_land_on_their_codes(tmp_path):
    d = np.linspace(-0.3, 0.2, 16) ** 3  # unequal steps, so a shifted index reads wrong
    p = tmp_path / "run.log"
    p.write_text(log_text(d, trim=6, best=9))
    log = read_match_log(p)
    np.testing.assert_allclose(log.d, d, rtol=1e-5)
    assert (log.trim_code, log.best_code) == (6, 9)


@pytest.mark.parametrize("text", [
    log_text(np.zeros(16), drop=11),
    log_text(np.zeros(16), extra="d_code3 = 0.1"),
    log_text(np.zeros(16)).replace("d_code5 = 0", "d_code5 = nan"),
    log_text(np.zeros(16)).replace("d_code5 = 0", "d_code5 = 0.1.2"),
    log_text(np.zeros(16)).replace("best_code = 8", ""),
], ids=["missing_code", "twice", "nan", "garbled", "no_best"])
def test_bad_logs_refused(tmp_path, text):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text(text)
    out = tmp_path / "d.png"
    r = subprocess.run([sys.executable, "-m", "brume_lna.dplot", str(tmp_path), "--corners", "tt",
                        "--out", str(out), "--run", "r"], capture_output=True, text=True)
    assert r.returncode != 0 and "error" in r.stderr
    assert not out.exists()


def test_missing_log_refused(tmp_path):
    r = subprocess.run([sys.executable, "-m", "brume_lna.dplot", str(tmp_path), "--corners", "tt",
                        "--out", str(tmp_path / "d.png"), "--run", "r"], capture_output=True, text=True)
    assert r.returncode != 0
