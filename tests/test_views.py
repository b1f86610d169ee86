# ------------------------------------------------------------------
# test_views.py - Touchstone view on known S-parameters
# ------------------------------------------------------------------
"""The .s2p view: each S-parameter lands in its place, and a bad input writes nothing."""

import subprocess
import sys

import numpy as np
import skrf

from brume_lna.views import write_s2p

NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def sp_file(writer, path, s11, s21, s12, s22):
    cols = {"frequency": np.array([1e6, 403e6, 5e9])}
    for name, value in zip(NAMES, (s11, s21, s12, s22)):
        cols[name] = np.full(3, value, dtype=complex)
    return writer(path, cols)


def test_each_parameter_lands_in_its_place(tmp_path, wrdata_writer):
    p = sp_file(wrdata_writer, tmp_path / "sp.txt", 0.1 + 0.2j, 3 - 1j, 0.01 + 0.02j, 0.3 - 0.1j)
    out = write_s2p(p, tmp_path / "v" / "tt.s2p", "tt", "a run", "7")
    net = skrf.Network(str(out))
    np.testing.assert_allclose(net.f, [1e6, 403e6, 5e9])
    np.testing.assert_allclose(net.s[1], [[0.1 + 0.2j, 0.01 + 0.02j], [3 - 1j, 0.3 - 0.1j]], atol=1e-12)
    text = out.read_text()
    assert "corner tt" in text and "!run: a run" in text and "trim code: 7" in text


def test_missing_and_garbled_inputs_write_nothing(tmp_path):
    garbled = tmp_path / "sp.txt"
    garbled.write_text("frequency s_1_1 s_1_1\n1e6 0.1 x\n")
    for src in (tmp_path / "none.txt", garbled):
        out = tmp_path / "v" / "tt.s2p"
        r = subprocess.run([sys.executable, "-m", "brume_lna.views", str(src), str(out),
                            "--corner", "tt", "--run", "r"], capture_output=True, text=True)
        assert r.returncode != 0 and "error" in r.stderr
        assert not out.exists()


def test_behavioural_verilog_view(tmp_path):
    """views/brume_lna.v in Icarus: the register's function on the macro's pins."""
    import shutil
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    vvp = tmp_path / "view.vvp"
    subprocess.run(["iverilog", "-g2005", "-Wall", "-s", "brume_lna_view_tb", "-o", str(vvp),
                    str(root / "views" / "brume_lna.v"),
                    str(root / "tests" / "cases" / "brume_lna_view_tb.v")],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60)
    assert "failures = 0" in r.stdout, r.stdout
    assert r.stdout.count("ok ") == 7, r.stdout
