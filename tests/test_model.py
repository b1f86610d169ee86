# ------------------------------------------------------------------
# test_model.py - model bench, its records and its fits
# ------------------------------------------------------------------
"""Tests of the command bench `model` (brume_lna/model.py), its records (brume_lna/model_records.py)
and the Verilog-A model itself (model/lna.va, compiled here by OpenVAF).

The model tests run on tests/cases/model/tt.json: the parameters that the bench fitted and the
transistors' figures that it simulated, written by the bench (`python3 -m brume_lna.model
--store-case`) from `signoff sim signoff/brume_lna.toml model --corner tt --samples 0` on the
extracted core. Finding R24 of the design review: a 20% gm error planted in the fitted parameters
must take rin_error_pct past 15% and gain_err_db past 1 dB.
"""

import json
import math
import shutil
import subprocess

import numpy as np
import pytest

from brume_lna import model as M
from brume_lna.model_records import p1db_of

CASE = M.ROOT / "tests" / "cases" / "model" / "tt.json"


# ---- the fits: known answers -----------------------------------------------------------------

def _synthetic_runs(yf, yo, gm, yg, yl):
    """v(g1) = 1: out's node equation gives v(out), and the pin's current follows."""
    runs = []
    for load in (0, yl):
        vo = (yf - gm) / (yf + yo + load)
        runs += [1.0, vo, yg + (1 - vo) * yf]
    return runs


def test_two_load_fit_known_answer():
    w = 2 * math.pi * 250e6
    yf = 1 / 17.7e3 + 1j * w * 115e-15
    yo = 1 / 3.3e3 + 1j * w * 380e-15
    gm = 10.3e-3 + 1j * 2e-5
    yg = 1j * w * 2.4e-12 + 5e-6
    yl = 1 / (2e3 + 1 / (1j * w * 10e-9))
    got = M.two_load_fit(*_synthetic_runs(yf, yo, gm, yg, yl), yl)
    for value, want in zip(got, (yf, yo, gm, yg)):
        assert abs(value - want) <= 1e-9 * abs(want)
    # gm comes out positive (an inverting stage), not with its sign swapped
    assert got[2].real > 0


def test_two_load_fit_refuses_a_load_that_moves_nothing():
    runs = _synthetic_runs(1e-4, 3e-4, 1e-2, 1e-6j, 0.0)
    with pytest.raises(M.BenchError):
        M.two_load_fit(*runs, 1e-3)


def test_power_law_known_answer():
    x = np.array([0.17e-3, 0.26e-3, 0.41e-3, 0.49e-3])
    y = 7e-3 * (x / 0.3e-3) ** 0.85
    x_ref, y_ref, k = M.power_law(x, y)
    assert k == pytest.approx(0.85, rel=1e-9)
    assert y_ref == pytest.approx(7e-3 * (x_ref / 0.3e-3) ** 0.85, rel=1e-9)
    # a falling quantity (ro) gives a negative exponent
    assert M.power_law(x, 1 / x)[2] == pytest.approx(-1.0, rel=1e-9)


def test_power_law_refuses_non_positive_values():
    with pytest.raises(M.BenchError):
        M.power_law([1e-4, 2e-4], [1e-3, -1e-3])


@pytest.mark.parametrize("c3", [-120.0, -30.0])
def test_cubic_fit_known_answer(c3):
    f1, f2 = M.TONES_SHORT
    t = np.linspace(0, 0.3e-6, 30001)
    a = 5e-3
    v1 = a * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    v_out = -0.8 * 30 * (v1 + c3 * v1 ** 3)
    got, tone = M.cubic_fit(t, v_out, v1)
    assert tone == pytest.approx(a, rel=1e-4)
    # IM3 against the fundamental is (3/4)|c3|A^2 / (1 + (9/4)c3 A^2): within 1% at these levels
    assert got == pytest.approx(c3, rel=0.01)


def test_cubic_fit_fails_without_tones():
    t = np.linspace(0, 0.3e-6, 30001)
    with pytest.raises(M.BenchError):
        M.cubic_fit(t, np.zeros_like(t), np.zeros_like(t))


# ---- the runs' checks: missing or garbled input fails -----------------------------------------

def test_check_log_passes_figures_and_fails_errors():
    M.check_log("gain = 1.5\nNote: Simulation executed from .control section\n", "x")
    for bad in ("Error: RHS \"onoise_spectrum\" invalid", "doAnalyses: TRAN:  Timestep too small",
                "Warning: meas s11_max failed!", "could not open file lna.osdi"):
        with pytest.raises(M.BenchError):
            M.check_log(f"gain = 1.5\n{bad}\n", "x")


def test_missing_figure_fails():
    with pytest.raises(M.BenchError):
        M._need({"a": 1.0}, "b", "x.log")


def test_missing_or_garbled_tone_file_fails(tmp_path):
    with pytest.raises((M.BenchError, ValueError, OSError)):
        M._read_tone(tmp_path / "tone.txt", 1)
    (tmp_path / "tone.txt").write_text(" time v(rfout)\n 0 1\n 1e-9 x\n")
    with pytest.raises(ValueError):
        M._read_tone(tmp_path / "tone.txt", 1)


def test_p1db_known_answer():
    levels = [-40, -30, -20, -10]
    gains = [20.0, 19.8, 19.2, 17.0]
    # 1 dB under 20 dB lies between -20 (0.8 dB) and -10 (3 dB): at -20 + 10*0.2/2.2
    assert p1db_of(levels, gains) == pytest.approx(-20 + 10 * 0.2 / 2.2)
    assert math.isnan(p1db_of(levels, [20.0, 20.0, 19.9, 19.5]))
    for bad_levels, bad_gains in ((levels, [20.0, float("nan"), 19.0, 17.0]),
                                  (levels[::-1], gains), ([-40], [20.0])):
        with pytest.raises(ValueError):
            p1db_of(bad_levels, bad_gains)


# ---- the model itself ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH: the model cannot be compiled"
    out = tmp_path_factory.mktemp("osdi") / "lna.osdi"
    run = subprocess.run([openvaf, str(M.ROOT / "model" / "lna.va"), "-o", str(out)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and out.is_file(), run.stdout + run.stderr
    return out


@pytest.fixture(scope="module")
def case():
    return json.loads(CASE.read_text())


def _errors(folder, case, osdi, gm_scale=1.0):
    p = dict(case["params"], gm_ref=case["params"]["gm_ref"] * gm_scale)
    meta, fig = case["meta"], case["figures"]
    m = M.model_at_code(folder, p, meta["vdd"], meta["temp_c"], meta["code"], osdi)
    return (abs(m["gain_db"] - fig["gain_tr_db"]),
            100 * abs(m["rin_ohm"] / fig["rin_sim_ohm"] - 1))


def test_stored_fit_reproduces_the_bench(tmp_path, case, osdi):
    gain_err, rin_err = _errors(tmp_path, case, osdi)
    assert gain_err == pytest.approx(case["figures"]["gain_err_db"], abs=0.01)
    assert rin_err == pytest.approx(case["figures"]["rin_error_pct"], abs=0.1)
    assert gain_err < 1 and rin_err < 15


@pytest.mark.parametrize("gm_scale", [
    0.8,
    pytest.param(1.2, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss (finding R24): 20% more gm lowers Rin by about 18%, and with Lext fixed the "
        "L-section's lift falls as the core's gain rises, so the gain at 403 MHz moves by only "
        "about 0.8 dB and gain_err_db stays near 0.5 dB (tt); rin_error_pct does pass 15%"))),
])
def test_planted_gm_error_is_caught(tmp_path, case, osdi, gm_scale):
    gain_err, rin_err = _errors(tmp_path, case, osdi, gm_scale)
    assert rin_err > 15, f"rin_error_pct {rin_err:.1f}% with gm x {gm_scale}"
    assert gain_err > 1, f"gain_err_db {gain_err:.2f} dB with gm x {gm_scale}"


@pytest.mark.parametrize("code", [3, 5, 10, 12])
def test_trim_decode_by_supply_current(tmp_path, case, osdi, code):
    """The logic's bench reads the code back as (I - i_buf)/i_unit - n_fixed; codes that read
    differently with the bits reversed (3 and 12, 5 and 10) catch a swapped bus."""
    p = case["params"]
    m = M.model_at_code(tmp_path, p, case["meta"]["vdd"], case["meta"]["temp_c"], code, osdi)
    back = (m["idd"] - p["i_buf"]) / p["i_unit"] - p["n_fixed"]
    assert back == pytest.approx(code, abs=1e-3)


def test_records_refuse_a_failed_or_missing_run(tmp_path):
    from brume_lna.model_records import _load
    run, why = _load(tmp_path / "none")
    assert run is None and "no exit file" in why
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "exit").write_text("1\n")
    run, why = _load(tmp_path / "bad")
    assert run is None and "exited with 1" in why
    (tmp_path / "empty").mkdir()
    (tmp_path / "empty" / "exit").write_text("0\n")
    run, why = _load(tmp_path / "empty")
    assert run is None and "0 model_params.json" in why
