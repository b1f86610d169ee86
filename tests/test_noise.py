# ------------------------------------------------------------------
# test_noise.py - noise figure on known answers
# ------------------------------------------------------------------
"""Noise figure with known answers: k = 1.380649e-23 J/K, T0 = 290 K, Rs = 50 ohm.

4 k T0 Rs = 8.0077642e-19 V^2/Hz, so a noiseless amplifier reads inoise = 8.94861e-10 V/sqrt(Hz)
(0 dB), and twice that noise power reads 10 log10(2) = 3.0103 dB.
"""

import math
import subprocess
import sys

import numpy as np
import pytest

from brume_lna.noise import nf_from_input_noise, nf_from_output_noise, nf_of_file

SOURCE_290 = 8.0077642e-19  # 4 k T0 Rs, V^2/Hz, for 50 ohm (typed from the constants above)
RS = 50.0


def test_noiseless_amplifier_is_0_db():
    assert nf_from_input_noise(math.sqrt(SOURCE_290), RS) == pytest.approx(0.0, abs=1e-6)


def test_doubled_noise_power_is_3_01_db():
    assert nf_from_input_noise(math.sqrt(2 * SOURCE_290), RS) == pytest.approx(3.0103, abs=1e-4)


def test_arrays_and_factor_of_ten():
    nf = nf_from_input_noise(np.sqrt(SOURCE_290 * np.array([1.0, 2.0, 10.0])), RS)
    np.testing.assert_allclose(nf, [0.0, 3.0103, 10.0], atol=1e-4)


def test_from_output_noise_and_gain():
    gain = 6.3 * np.exp(0.7j)  # complex gain: only its magnitude counts
    onoise = 6.3 * math.sqrt(2 * SOURCE_290)
    assert nf_from_output_noise(onoise, gain, RS) == pytest.approx(3.0103, abs=1e-4)
    assert nf_from_output_noise(onoise, 6.3 / 2, RS) == pytest.approx(10 * math.log10(8), abs=1e-4)


def test_source_simulated_at_another_temperature():
    # Rs simulated at 358.15 K: its noise is 358.15/290 of the T0 value; a noiseless amplifier is
    # still 0 dB, and an amplifier adding the T0 source noise again is still 3.01 dB.
    hot = SOURCE_290 * 358.15 / 290
    assert nf_from_input_noise(math.sqrt(hot), RS, 358.15) == pytest.approx(0.0, abs=1e-6)
    assert nf_from_input_noise(math.sqrt(hot + SOURCE_290), RS, 358.15) == \
        pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("inoise, rs", [(math.sqrt(SOURCE_290) * 0.9, RS), (1e-9, 0.0),
                                        (1e-9, -50.0), (float("nan"), RS), (-1e-9, RS)])
def test_impossible_inputs_raise(inoise, rs):
    with pytest.raises(ValueError):
        nf_from_input_noise(inoise, rs)


def test_zero_gain_raises():
    with pytest.raises(ValueError, match="gain"):
        nf_from_output_noise(1e-8, 0.0, RS)


def noise_file(writer, path):
    freq = np.array([401e6, 402e6, 404e6, 406e6])
    power = SOURCE_290 * np.array([2.0, 2.0, 4.0, 8.0])  # 3.01, 3.01, 6.02, 9.03 dB
    return writer(path, {"frequency": freq, "inoise_spectrum": np.sqrt(power),
                         "onoise_spectrum": 5 * np.sqrt(power)})


def test_file_at_a_point_and_between_points(tmp_path, wrdata_writer):
    p = noise_file(wrdata_writer, tmp_path / "noise.txt")
    assert nf_of_file(p, RS, 402e6) == pytest.approx(3.0103, abs=1e-4)
    assert nf_of_file(p, RS, 403e6) == pytest.approx(10 * math.log10(3), abs=1e-4)


def test_cli(tmp_path, wrdata_writer, root):
    p = noise_file(wrdata_writer, tmp_path / "noise.txt")
    out = subprocess.run([sys.executable, "-m", "brume_lna.noise", str(p), "--rs", "50"],
                         cwd=root, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    name, value = out.stdout.strip().split(" = ")
    assert name == "nf_db" and float(value) == pytest.approx(4.7712, abs=1e-4)


@pytest.mark.parametrize("args", [["--at", "500e6"], ["--vec", "v(out)"], ["--rs", "500"]],
                         ids=["outside_band", "no_column", "below_source"])
def test_cli_fails(tmp_path, wrdata_writer, root, args):
    p = noise_file(wrdata_writer, tmp_path / "noise.txt")
    out = subprocess.run([sys.executable, "-m", "brume_lna.noise", str(p), "--rs", "50", *args],
                         cwd=root, capture_output=True, text=True)
    assert out.returncode != 0 and out.stdout == ""


@pytest.mark.parametrize("content", [None, "", " frequency inoise_spectrum\n 4.03e8 8.9e-1O\n"],
                         ids=["missing", "empty", "garbled"])
def test_cli_fails_on_bad_file(tmp_path, root, content):
    p = tmp_path / "noise.txt"
    if content is not None:
        p.write_text(content)
    out = subprocess.run([sys.executable, "-m", "brume_lna.noise", str(p), "--rs", "50"],
                         cwd=root, capture_output=True, text=True)
    assert out.returncode != 0 and "error" in out.stderr


# The source resistor's noise temperature read back from its own input-referred contribution:
# 4 k T Rs, so SOURCE_290 is 290 K and twice that power is 580 K.

from brume_lna.noise import noise_temperature_k  # noqa: E402


def test_source_temperature_known_answers():
    assert noise_temperature_k(math.sqrt(SOURCE_290), RS) == pytest.approx(290.0, rel=1e-6)
    assert noise_temperature_k(math.sqrt(2 * SOURCE_290), RS) == pytest.approx(580.0, rel=1e-6)
    # the same density against 25 ohm is twice as hot
    assert noise_temperature_k(math.sqrt(SOURCE_290), RS / 2) == pytest.approx(580.0, rel=1e-6)


@pytest.mark.parametrize("inoise, rs", [(0.0, RS), (float("nan"), RS), (-1e-9, RS), (1e-9, 0.0)])
def test_source_temperature_impossible_inputs_raise(inoise, rs):
    with pytest.raises(ValueError):
        noise_temperature_k(inoise, rs)


def source_file(writer, path, source_k):
    freq = np.array([402e6, 404e6])
    total = SOURCE_290 * np.array([2.0, 2.0])  # 3.01 dB
    source = SOURCE_290 * source_k / 290 * np.ones(2)
    return writer(path, {"frequency": freq, "inoise_emf": np.sqrt(total),
                         "rsrc_inoise_emf": np.sqrt(source)})


def run_noise(root, path, *args):
    return subprocess.run([sys.executable, "-m", "brume_lna.noise", str(path), "--rs", "50",
                           "--vec", "inoise_emf", "--source-vec", "rsrc_inoise_emf", *args],
                          cwd=root, capture_output=True, text=True)


def test_cli_source_temperature_at_290_k(tmp_path, wrdata_writer, root):
    out = run_noise(root, source_file(wrdata_writer, tmp_path / "noise.txt", 290.0))
    assert out.returncode == 0, out.stderr
    figures = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert list(figures) == ["nf_db", "rsrc_temp_k"]
    assert float(figures["nf_db"]) == pytest.approx(3.0103, abs=1e-4)
    assert float(figures["rsrc_temp_k"]) == pytest.approx(290.0, abs=1e-3)


@pytest.mark.parametrize("source_k", [317.0, 291.6, 288.4, 145.0, 580.0],
                         ids=["offset_27k", "plus_0p55pct", "minus_0p55pct", "half", "double"])
def test_cli_source_temperature_off_fails(tmp_path, wrdata_writer, root, source_k):
    out = run_noise(root, source_file(wrdata_writer, tmp_path / "noise.txt", source_k))
    assert out.returncode != 0 and out.stdout == "" and "K" in out.stderr


def test_cli_source_temperature_within_tolerance_passes(tmp_path, wrdata_writer, root):
    out = run_noise(root, source_file(wrdata_writer, tmp_path / "noise.txt", 291.3))  # +0.45%
    assert out.returncode == 0, out.stderr


@pytest.mark.parametrize("content", [None, " frequency inoise_emf\n 4.03e8 1.2e-9\n",
                                     " frequency inoise_emf rsrc_inoise_emf\n 4.03e8 1.2e-9 8.9e-1O\n"],
                         ids=["missing", "no_source_column", "garbled"])
def test_cli_source_temperature_bad_file_fails(tmp_path, root, content):
    p = tmp_path / "noise.txt"
    if content is not None:
        p.write_text(content)
    out = run_noise(root, p, "--at", "4.03e8")
    assert out.returncode != 0 and out.stdout == "" and "error" in out.stderr
