# ------------------------------------------------------------------
# test_plots.py - datasheet curves from the ac sweep
# ------------------------------------------------------------------
"""The datasheet's curves: S11 and gain from the ac bench's sweep, and the files that must exist."""

import numpy as np
import pytest

from brume_lna import plots


def test_s11_of_a_matched_and_a_known_load():
    # Incident wave 1: a matched load leaves v(modin) = 1 (Gamma 0); a 150 ohm load gives
    # Gamma = 0.5, so v(modin) = 1.5 and S11 = -6.02 dB; a 16.67 ohm load gives Gamma = -0.5.
    assert plots.s11_db([1.5])[0] == pytest.approx(-6.0206, abs=1e-4)
    assert plots.s11_db([0.5])[0] == pytest.approx(-6.0206, abs=1e-4)
    assert plots.s11_db([1 + 0.1j])[0] == pytest.approx(-20.0, abs=1e-9)
    with np.errstate(divide='ignore'):
        assert np.isneginf(plots.s11_db([1.0])[0])


def test_gain_from_available_voltage_of_one():
    assert plots.gain_db([10.0])[0] == pytest.approx(20.0)
    assert plots.gain_db([-20j])[0] == pytest.approx(26.0206, abs=1e-4)
    assert plots.gain_db([0.5])[0] == pytest.approx(-6.0206, abs=1e-4)


def test_writes_both_figures(tmp_path, wrdata_writer):
    f = np.linspace(300e6, 500e6, 21)
    ac, noise = tmp_path / "ac", tmp_path / "noise"
    ac.mkdir()
    noise.mkdir()
    wrdata_writer(ac / "ac_sweep.txt", {"frequency": f, "v(modin)": np.full(21, 1.1 + 0.05j),
                                        "v(rfout)": np.full(21, 18.0 + 1j)})
    wrdata_writer(noise / "noise_sweep.txt", {"frequency": f, "inoise_spectrum": np.full(21, 1.3e-9)})
    out = tmp_path / "img"
    assert plots.main(["--ac", str(ac), "--noise", str(noise), "--out", str(out), "--run", "test"]) == 0
    assert (out / "gain_s11.png").stat().st_size > 1000
    assert (out / "nf.png").stat().st_size > 1000


def test_missing_or_garbled_input_fails(tmp_path, wrdata_writer):
    out = tmp_path / "img"
    assert plots.main(["--ac", str(tmp_path), "--noise", str(tmp_path), "--out", str(out), "--run", "x"]) == 1
    (tmp_path / "ac_sweep.txt").write_text(" frequency v(modin) v(modin) v(rfout) v(rfout)\n 3e8 1 0 oops 0\n")
    assert plots.main(["--ac", str(tmp_path), "--noise", str(tmp_path), "--out", str(out), "--run", "x"]) == 1
