# ------------------------------------------------------------------
# test_trim_bench.py - trim bench's failure handling
# ------------------------------------------------------------------
"""The command bench trim (brume_lna.trim_bench): a failed simulation is an error, never a figure.

ngspice exits 0 after an error inside .control (an unknown vector, here); the bench reads the log.
The kit is not needed: the decks here are a resistor, and an empty netlist in place of lna_core.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from brume_lna import trim_bench

ROOT = Path(__file__).resolve().parents[1]
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

GOOD = "* good\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nop\nlet x = v(a)\necho x = $&x\n.endc\n.end\n"
BAD = "* bad\nR1 a 0 1k\nV1 a 0 dc 1\n.control\nop\nlet x = v(nosuch)\necho x = 1\n.endc\n.end\n"


def test_run_ngspice_reads_a_good_log(tmp_path):
    log = trim_bench.run_ngspice(tmp_path, "good", GOOD)
    assert "x = 1" in log


def test_run_ngspice_fails_on_an_error_that_exits_0(tmp_path):
    (tmp_path / "plain").mkdir()
    (tmp_path / "plain" / "bad.sp").write_text(BAD)
    out = subprocess.run(["ngspice", "-b", "bad.sp"], cwd=tmp_path / "plain", capture_output=True,
                         text=True, timeout=60)
    assert out.returncode == 0          # ngspice itself does not say that it failed
    with pytest.raises(trim_bench.SimulationError, match="log reports"):
        trim_bench.run_ngspice(tmp_path, "bad", BAD)


def _bench(tmp_path, env_extra):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "brume_lna.trim_bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_bench_fails_without_lna_core(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no lna_core here\n")
    p = _bench(tmp_path, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
                          "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                          "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    assert p.returncode != 0
    assert p.stdout == ""               # no figure printed
    assert "trim_bench: error" in p.stderr
    assert not (tmp_path / "trim_report.txt").exists()


def test_bench_needs_signoff_variables(tmp_path):
    p = _bench(tmp_path, {})
    assert p.returncode != 0 and p.stdout == ""
    assert "SIGNOFF_DIR is not set" in p.stderr
