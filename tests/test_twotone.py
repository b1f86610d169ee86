# ------------------------------------------------------------------
# test_twotone.py - two-tone IIP3 on synthetic outputs
# ------------------------------------------------------------------
"""Two-tone IIP3 on synthetic outputs with known tones, on a non-uniform time grid like ngspice's.

Each tone input is -45 dBm. Worked by hand, IIP3 = P_in - IM3/2 on each side:
- lower side worse: IM3 at 400 MHz is -34 dBc of f1 (IIP3 -28), at 403 MHz -42 dBc of f2 (-24);
- upper side worse: IM3 at 400 MHz is -40 dBc of f1 (IIP3 -25), at 403 MHz -32 dBc of f2 (-29).
The fundamentals are unequal (0.1 V and 0.08 V, 1.9 dB) so that a product read against the other
side's fundamental is off by 1 dB. The signals also carry a DC level with a 50 mV settling tail,
second and third harmonics, the 1 MHz difference tone and fifth-order products at 399 and 404 MHz.
Both windows (rect with the line removed, and Hann) read them within 0.05 dB.
"""

import subprocess
import sys

import numpy as np
import pytest

from brume_lna.twotone import measure_twotone, twotone_of_file

F1, F2 = 401e6, 402e6
PIN = -45.0
A1, A2 = 0.1, 0.08
LOWER_WORSE = dict(im3_lo=-34.0, im3_hi=-42.0, iip3=-28.0)
UPPER_WORSE = dict(im3_lo=-40.0, im3_hi=-32.0, iip3=-29.0)


@pytest.fixture(scope="module")
def time_grid():
    rng = np.random.default_rng(7)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(10e-12, 30e-12, 120000))])
    t = t[t < 2.2e-6]
    return np.append(t, 2.2e-6)


def output(t, im3_lo, im3_hi, drift=0.05, a1=A1, a2=A2):
    tones = [
        (a1, F1, 0.3), (a2, F2, 1.1),
        (a1 * 10 ** (im3_lo / 20), 2 * F1 - F2, -2.0), (a2 * 10 ** (im3_hi / 20), 2 * F2 - F1, 2.5),
        (0.01, 2 * F1, 0.1), (0.01, F1 + F2, 0.7), (0.005, 3 * F1, 0.2), (0.002, F2 - F1, 0.4),
        (1e-4, 3 * F1 - 2 * F2, 0.9), (1e-4, 3 * F2 - 2 * F1, 1.9),
    ]
    x = 0.9 + drift * np.exp(-t / 1e-6)
    for a, f, phase in tones:
        x = x + a * np.cos(2 * np.pi * f * t + phase)
    return x


@pytest.mark.parametrize("window", ["rect", "hann"])
@pytest.mark.parametrize("case", [LOWER_WORSE, UPPER_WORSE], ids=["lower_worse", "upper_worse"])
def test_known_iip3_reports_worse_side(time_grid, case, window):
    r = measure_twotone(time_grid, output(time_grid, case["im3_lo"], case["im3_hi"]), PIN,
                        0.2e-6, 2.2e-6, window=window)
    assert r.periods == 2
    assert r.im3_lo_dbc == pytest.approx(case["im3_lo"], abs=0.05)
    assert r.im3_hi_dbc == pytest.approx(case["im3_hi"], abs=0.05)
    assert r.iip3_lo_dbm == pytest.approx(PIN - case["im3_lo"] / 2, abs=0.05)
    assert r.iip3_hi_dbm == pytest.approx(PIN - case["im3_hi"] / 2, abs=0.05)
    assert r.iip3_dbm == pytest.approx(case["iip3"], abs=0.05)
    assert r.a_f1 == pytest.approx(A1, rel=1e-3) and r.a_f2 == pytest.approx(A2, rel=1e-3)


@pytest.mark.parametrize("drift", [0.0, 0.05, -0.2])
@pytest.mark.parametrize("start", [0.2e-6, 1.2e-6], ids=["two_periods", "one_period"])
def test_rectangular_window_with_drift(time_grid, start, drift):
    r = measure_twotone(time_grid, output(time_grid, -40.0, -32.0, drift=drift), PIN, start, 2.2e-6)
    assert r.periods == round((2.2e-6 - start) * 1e6)
    assert r.iip3_lo_dbm == pytest.approx(-25.0, abs=0.05)
    assert r.iip3_hi_dbm == pytest.approx(-29.0, abs=0.05)
    assert r.iip3_dbm == pytest.approx(-29.0, abs=0.05)


@pytest.mark.parametrize("window, start", [("rect", 1.2e-6), ("rect", 0.2e-6), ("hann", 0.2e-6)])
def test_floor_of_tones_without_im3(time_grid, window, start):
    # no third-order products, a drift: what is read at 400 and 403 MHz is the method's own floor
    r = measure_twotone(time_grid, output(time_grid, -400.0, -400.0, drift=-0.2), PIN, start,
                        2.2e-6, window=window)
    assert r.im3_lo_dbc < -120 and r.im3_hi_dbc < -120


def run_cli(root, *args):
    return subprocess.run([sys.executable, "-m", "brume_lna.twotone", *map(str, args)], cwd=root,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def tran_file(tmp_path_factory, time_grid):
    from conftest import write_wrdata

    path = tmp_path_factory.mktemp("twotone") / "tran.txt"
    return write_wrdata(path, {
        "time": time_grid,
        "v(rfout)": output(time_grid, -34.0, -42.0),
        "v(quiet)": np.full_like(time_grid, 0.9),
    })


def test_cli_prints_three_lines(tran_file, root):
    out = run_cli(root, tran_file, "--node", "v(rfout)", "--pin", -45, "--start", 0.2e-6,
                  "--stop", 2.2e-6)
    assert out.returncode == 0, out.stderr
    figures = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert list(figures) == ["iip3_dbm", "im3_lo_dbc", "im3_hi_dbc"]
    assert float(figures["iip3_dbm"]) == pytest.approx(-28.0, abs=0.05)
    assert float(figures["im3_lo_dbc"]) == pytest.approx(-34.0, abs=0.05)
    assert float(figures["im3_hi_dbc"]) == pytest.approx(-42.0, abs=0.05)
    assert twotone_of_file(tran_file, "v(rfout)", -45, 0.2e-6, 2.2e-6).iip3_dbm == \
        pytest.approx(float(figures["iip3_dbm"]), abs=1e-4)


@pytest.mark.parametrize("start, stop, message", [
    (1.2e-6, 3.2e-6, "not inside"),
    (-1e-6, 1e-6, "not inside"),
    (0.3e-6, 0.5e-6, "whole number"),
    (0.2e-6, 1.7e-6, "whole number"),
    (1.2e-6, 2.2e-6, "two beat periods"),  # one period: too short for the Hann window
], ids=["past_end", "before_start", "fifth_of_period", "one_and_a_half", "hann_one_period"])
def test_cli_rejects_window(tran_file, root, start, stop, message):
    out = run_cli(root, tran_file, "--node", "v(rfout)", "--pin", -45, f"--start={start}",
                  f"--stop={stop}", "--window", "rect" if message != "two beat periods" else "hann")
    assert out.returncode != 0 and out.stdout == ""
    assert message in out.stderr


@pytest.mark.parametrize("node, message", [("v(quiet)", "too small to read"),
                                           ("v(out)", "no column")])
def test_cli_rejects_node(tran_file, root, node, message):
    out = run_cli(root, tran_file, "--node", node, "--pin", -45, "--start", 0.2e-6,
                  "--stop", 2.2e-6)
    assert out.returncode != 0 and out.stdout == ""
    assert message in out.stderr


@pytest.mark.parametrize("content", [None, "", " time v(rfout)\n 0.0 0.1\n 1e-11 O.2\n"],
                         ids=["missing", "empty", "garbled"])
def test_cli_rejects_bad_file(tmp_path, root, content):
    p = tmp_path / "tran.txt"
    if content is not None:
        p.write_text(content)
    out = run_cli(root, p, "--node", "v(rfout)", "--pin", -45, "--start", 0.2e-6, "--stop", 2.2e-6)
    assert out.returncode != 0 and out.stdout == ""
    assert "error" in out.stderr


def test_fundamental_under_other_content_fails(time_grid):
    x = output(time_grid, -40.0, -32.0) + 2.0 * np.cos(2 * np.pi * 600e6 * time_grid)
    with pytest.raises(ValueError, match="main content"):
        measure_twotone(time_grid, x, PIN, 0.2e-6, 2.2e-6)


def test_unequal_fundamentals_fail(time_grid):
    x = output(time_grid, -40.0, -32.0, a2=0.05)  # 6 dB under f1
    with pytest.raises(ValueError, match="not two equal tones"):
        measure_twotone(time_grid, x, PIN, 0.2e-6, 2.2e-6)


def test_coarse_step_fails():
    t = np.arange(0, 2.2e-6 + 1e-12, 0.5e-9)  # 5 points a period at 403 MHz
    x = output(t, -40.0, -32.0)
    with pytest.raises(ValueError, match="smaller maximum step"):
        measure_twotone(t, x, PIN, 0.2e-6, 2.2e-6)
