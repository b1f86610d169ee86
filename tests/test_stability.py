# ------------------------------------------------------------------
# test_stability.py - Rollett K and |Delta| worked by hand
# ------------------------------------------------------------------
"""Rollett K and |Delta| on two-ports worked by hand (z0 = 50 ohm).

L-pad, series 50 ohm then shunt 50 ohm at port 2: looking in at port 1, 50 + 50||50 = 75 ohm, so
S11 = 25/125 = 0.2; at port 2, 50 || 100 = 33.3 ohm, so S22 = -0.2; S21 = S12 = 2/(A+B/z0+C z0+D)
= 2/5 = 0.4. Delta = -0.04 - 0.16 = -0.2, K = (1 - 0.04 - 0.04 + 0.04) / (2 * 0.16) = 3.

Series 50 ohm alone: S11 = S22 = 1/3, S21 = S12 = 2/3, Delta = 1/9 - 4/9 = -1/3,
K = (1 - 2/9 + 1/9) / (8/9) = 1 exactly (any single series element sits on K = 1).

Matched 3 dB attenuator: S11 = S22 = 0, S21 = S12 = 1/sqrt(2): Delta = -1/2, K = (1 + 1/4) / 1 = 1.25.

Unstable: S11 = S22 = 0.5, S21 = 2, S12 = 0.5j: Delta = 0.25 - 1j, |Delta| = sqrt(1.0625),
K = (1 - 0.25 - 0.25 + 1.0625) / (2 * 2 * 0.5) = 0.78125.
"""

import subprocess
import sys

import numpy as np
import pytest

from brume_lna.stability import rollett, network_from_wrdata, stability_of_file

# (S11, S21, S12, S22), K, |Delta|
LPAD = ((0.2, 0.4, 0.4, -0.2), 3.0, 0.2)
SERIES_R = ((1 / 3, 2 / 3, 2 / 3, 1 / 3), 1.0, 1 / 3)
ATTEN_3DB = ((0.0, 2**-0.5, 2**-0.5, 0.0), 1.25, 0.5)
UNSTABLE = ((0.5, 2.0, 0.5j, 0.5), 0.78125, 1.0307764064044151)


def sp_file(writer, path, freqs, cases):
    s = np.array([c[0] for c in cases], dtype=complex)
    cols = {"frequency": np.asarray(freqs, dtype=float)}
    for k, name in enumerate(("s_1_1", "s_2_1", "s_1_2", "s_2_2")):
        cols[name] = s[:, k] + 0j
    return writer(path, cols)


@pytest.mark.parametrize("case", [LPAD, SERIES_R, ATTEN_3DB, UNSTABLE],
                         ids=["lpad", "series_r", "atten_3db", "unstable"])
def test_known_two_ports(tmp_path, wrdata_writer, case):
    p = sp_file(wrdata_writer, tmp_path / "sp.txt", [1e6, 2e6], [case, case])
    k, delta = rollett(network_from_wrdata(p))
    np.testing.assert_allclose(k, case[1], rtol=0, atol=1e-6)
    np.testing.assert_allclose(delta, case[2], rtol=0, atol=1e-6)


def test_columns_land_on_their_s_parameters(tmp_path, wrdata_writer):
    p = sp_file(wrdata_writer, tmp_path / "sp.txt", [1e6], [((0.1, 2.0, 0.5j, -0.3), 0, 0)])
    s = network_from_wrdata(p).s[0]
    np.testing.assert_allclose(s, [[0.1, 0.5j], [2.0, -0.3]], atol=1e-12)


def test_unstable_two_port_has_k_below_one(tmp_path, wrdata_writer):
    p = sp_file(wrdata_writer, tmp_path / "sp.txt", [1e6], [UNSTABLE])
    r = stability_of_file(p)
    assert r.k_min < 1 and r.delta_max > 1


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)], ids=["rising", "falling"])
def test_worst_over_band_in_both_orders(tmp_path, wrdata_writer, order):
    # least K (1, series R) and greatest |Delta| (0.5, attenuator) fall at different frequencies
    cases = [SERIES_R, ATTEN_3DB, LPAD]
    freqs = np.array([1e6, 1e9, 5e9])
    p = sp_file(wrdata_writer, tmp_path / "sp.txt", freqs, [cases[i] for i in order])
    r = stability_of_file(p)
    assert r.k_min == pytest.approx(1.0, abs=1e-6)
    assert r.delta_max == pytest.approx(0.5, abs=1e-6)
    assert r.k_min_hz == freqs[order.index(0)]
    assert r.delta_max_hz == freqs[order.index(1)]


def test_cli_prints_both_lines(tmp_path, wrdata_writer, root):
    p = sp_file(wrdata_writer, tmp_path / "sp.txt", [1e6, 2e9, 5e9], [LPAD, UNSTABLE, LPAD])
    out = subprocess.run([sys.executable, "-m", "brume_lna.stability", str(p)], cwd=root,
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["k_min", "delta_max"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0.78125, abs=1e-6)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(1.0307764064, abs=1e-6)


@pytest.mark.parametrize("content", [None, "", " frequency s_1_1 s_1_1\n 1e6 0.1 zz\n",
                                     " frequency s_1_1 s_1_1\n 1e6 0.1 0.0\n"],
                         ids=["missing", "empty", "garbled", "no_s21"])
def test_cli_fails_on_bad_input(tmp_path, root, content):
    p = tmp_path / "sp.txt"
    if content is not None:
        p.write_text(content)
    out = subprocess.run([sys.executable, "-m", "brume_lna.stability", str(p)], cwd=root,
                         capture_output=True, text=True)
    assert out.returncode != 0
    assert out.stdout == ""
    assert "error" in out.stderr


def test_unilateral_point_raises(tmp_path, wrdata_writer):
    p = sp_file(wrdata_writer, tmp_path / "sp.txt", [1e6, 2e6], [LPAD, ((0.1, 3.0, 0.0, 0.1), 0, 0)])
    with pytest.raises(ValueError, match="S12\\*S21 = 0"):
        stability_of_file(p)


def test_falling_frequency_raises(tmp_path, wrdata_writer):
    p = sp_file(wrdata_writer, tmp_path / "sp.txt", [2e6, 1e6], [LPAD, LPAD])
    with pytest.raises(ValueError, match="does not rise"):
        stability_of_file(p)
