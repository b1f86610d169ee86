# ------------------------------------------------------------------
# test_trim.py - production trim on written tester files
# ------------------------------------------------------------------
"""The production trim procedure (brume_lna.trim) on tester files that these tests write.

Every input is made here, in pytest's tmp_path: hand-typed Touchstone text for the reader, and
synthetic dies for the bisection, each measured as the tester does (brume_lna.trim.next_measurement
names the file and code, write_tester_file writes S11 there). A synthetic die is S11 against the
code, flat over 401 to 406 MHz.

Known answers:
- D = (Re S11 + Im S11)/sqrt(2): S11 = 0.3 - 0.1j gives 0.2/sqrt(2) = 0.1414214 (a factor of 2,
  /2 for /sqrt(2), or Re - Im gives another number).
- |S11| = 0.2 is -13.9794 dB (20 log10; 10 log10 would give -6.99).
- A die with D(c) = 0.02 (c - k - 0.5) crosses between k and k + 1: code k, MSB first from 0.
- Finding R21's trajectory: Gamma(c) = 0.1 exp(j 137 deg) + 0.04 (c - 9.5) exp(j 47 deg), a line at
  47 degrees whose least |Gamma| is at code 9.5. With the convention (D = Re(S11 exp(-j 45 deg)))
  the code is 9. Turning the decision's plane by theta instead of -45 degrees, worked by hand
  (D(c) = Re(Gamma(c) exp(j theta)), crossing where D changes sign):
      theta    0      (Re S11 alone, the |Z| = 50 ohm test of finding R11)       code 12
      theta  -22.5    (scikit-rf's delay of 155 ps)                             code 10
      theta  +45      (a tester port extension of +155 ps)  D < 0 at every code, code 15, out of range
      theta  -90      (the plane applied twice: tester and procedure)           code 7
  The files for theta hold Gamma exp(j (theta + 45 deg)), which the procedure turns by -45 deg.
- Touchstone 1.1's option-line defaults are GHz S MA R 50: '0.403 0.5 -30' under a bare '#' is
  403 MHz and 0.5 at -30 degrees, 0.4330 - 0.25j.

Finding R27 of the design review (edge inputs) has one test each at the end: the output path, a
plane named anywhere, the report's mode under the umask, Touchstone 1.1's legal forms, messages
that name what is wrong, and a magnitude above 1. One refusal is a listed miss (strict xfail): a
file cut inside its last number, at no line break, reads as a legal file whose last number is
shorter, since Touchstone 1.1 does not need a final line break.
"""

import math
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from brume_lna import trim
from brume_lna.trim import TrimFileError

BAND = np.linspace(401e6, 406e6, 51)
SQRT2 = math.sqrt(2.0)


def s11_with_d(d: float, other: float = 0.05) -> complex:
    """An S11 whose decision statistic is ``d`` (``other`` along the line D = 0)."""
    return (d + 1j * other) * np.exp(1j * np.pi / 4)


def measure_die(folder: Path, gamma_of_code, freqs=BAND) -> Path:
    """Measure a synthetic die as the tester does: the file and code the procedure asks for."""
    folder.mkdir(parents=True, exist_ok=True)
    while (nxt := trim.next_measurement(folder)) is not None:
        name, code = nxt
        trim.write_tester_file(folder / name, freqs, np.full(len(freqs), gamma_of_code(code)), code)
    return folder


def crossing_die(k_half: float):
    """D(c) = 0.02 (c - k_half): rising with the code, zero at k_half."""
    return lambda c: s11_with_d(0.02 * (c - k_half))


def r21_gamma(c: int) -> complex:
    return 0.1 * np.exp(1j * np.deg2rad(137)) + 0.04 * (c - 9.5) * np.exp(1j * np.deg2rad(47))


def run_cli(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "brume_lna.trim", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True,
                          env={"PYTHONPATH": str(Path(__file__).resolve().parents[1]),
                               "PATH": "/usr/bin:/bin"})


TEXT_RI = """! plane: module input, fixture de-embedded
! code: 8
! points: 3
# MHz S RI R 50
401 0.1 0.2
403 0.3 -0.1
406 -0.05 0.0
"""


# ---- the decision statistic and the reader: known values ----

def test_decision_known_value():
    assert trim.decision(0.3 - 0.1j) == pytest.approx(0.2 / SQRT2, abs=1e-12)
    assert trim.decision(-0.1 + 0.3j) == pytest.approx(0.2 / SQRT2, abs=1e-12)
    assert trim.decision(0.3 + 0.1j) == pytest.approx(0.4 / SQRT2, abs=1e-12)
    assert trim.decision(0.1 - 0.3j) == pytest.approx(-0.2 / SQRT2, abs=1e-12)


def test_reader_ri_in_mhz(tmp_path):
    p = tmp_path / "step1.s1p"
    p.write_text(TEXT_RI)
    tf = trim.read_tester_file(p, code=8)
    np.testing.assert_allclose(tf.f, [401e6, 403e6, 406e6])
    np.testing.assert_allclose(tf.s11, [0.1 + 0.2j, 0.3 - 0.1j, -0.05], atol=1e-12)
    assert tf.s11_at(403e6) == pytest.approx(0.3 - 0.1j, abs=1e-12)
    assert tf.code == 8


@pytest.mark.parametrize("form,a,b", [("MA", 0.5, -30.0), ("DB", 20 * math.log10(0.5), -30.0)])
def test_reader_ma_and_db(tmp_path, form, a, b):
    """0.5 at -30 degrees is 0.4330 - 0.25j: a swapped Re and Im or angle sign reads otherwise."""
    p = tmp_path / "step1.s1p"
    p.write_text(f"! plane: module input, fixture de-embedded\n! code: 8\n! points: 1\n"
                 f"# Hz S {form} R 50\n403000000 {a} {b}\n")
    s = trim.read_tester_file(p).s11_at(403e6)
    assert s == pytest.approx(0.5 * np.exp(-1j * np.pi / 6), abs=1e-9)
    assert trim.decision(s) == pytest.approx((0.5 * math.cos(math.pi / 6) - 0.25) / SQRT2, abs=1e-9)


def test_writer_round_trip(tmp_path):
    s = np.linspace(0.1, 0.2, 51) * np.exp(1j * np.linspace(-3, 3, 51))
    p = trim.write_tester_file(tmp_path / "confirm.s1p", BAND, s, 11)
    text = p.read_text()
    assert "! plane: module input, fixture de-embedded" in text
    tf = trim.read_tester_file(p, code=11)
    np.testing.assert_allclose(tf.s11, s, rtol=0, atol=1e-12)
    np.testing.assert_allclose(tf.f, BAND, rtol=0, atol=1e-3)


def test_band_s11_db_known(tmp_path):
    s = np.full(51, 0.05 + 0j)
    s[37] = -0.2j  # |S11| 0.2 at 404.7 MHz: -13.9794 dB
    tf = trim.read_tester_file(trim.write_tester_file(tmp_path / "confirm.s1p", BAND, s, 3))
    assert tf.band_s11_db() == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert tf.band_s11_db() == pytest.approx(-13.9794, abs=1e-4)


# ---- the bisection ----

@pytest.mark.parametrize("k", range(15))
def test_known_code_on_synthetic_curve(tmp_path, k):
    r = trim.evaluate_corner(measure_die(tmp_path / "die", crossing_die(k + 0.5)))
    assert r.code == k
    assert not r.out_of_range
    assert r.confirmed and r.trimmed
    # MSB first from 0: each step's code is the code so far plus the next bit
    code, expect = 0, []
    for bit in (8, 4, 2, 1):
        expect.append(code + bit)
        if 0.02 * (code + bit - k - 0.5) < 0:
            code += bit
    assert [s.code for s in r.steps] == expect
    assert [s.kept for s in r.steps] == [c <= k for c in expect]


def test_step_d_values_are_the_files(tmp_path):
    """Code 6: steps 8 (cleared), 4, 6 (kept), 7 (cleared), each D the file's at 403 MHz."""
    r = trim.evaluate_corner(measure_die(tmp_path / "die", crossing_die(6.5)))
    assert [s.code for s in r.steps] == [8, 4, 6, 7]
    np.testing.assert_allclose([s.d for s in r.steps], [0.03, -0.05, -0.01, 0.01], atol=1e-12)
    assert r.confirm_d == pytest.approx(-0.01, abs=1e-12)


def test_r21_convention_and_rotated_planes(tmp_path):
    r = trim.evaluate_corner(measure_die(tmp_path / "convention", r21_gamma))
    assert (r.code, r.out_of_range) == (9, False)
    expected = {0.0: (12, False), -22.5: (10, False), 45.0: (15, True), -90.0: (7, False)}
    for theta, want in expected.items():
        turn = np.exp(1j * np.deg2rad(theta + 45.0))
        rr = trim.evaluate_corner(measure_die(tmp_path / f"theta_{theta:+g}",
                                              lambda c, t=turn: r21_gamma(c) * t))
        assert (rr.code, rr.out_of_range) == want, theta
        assert rr.code != 9


def test_r21_convention_is_near_least_gamma(tmp_path):
    """The code found with the convention is within one of the code of least |Gamma| (9 or 10)."""
    r = trim.evaluate_corner(measure_die(tmp_path / "die", r21_gamma))
    best = min(range(16), key=lambda c: abs(r21_gamma(c)))
    assert abs(r.code - best) <= 1
    assert r.s11_confirm_db == pytest.approx(20 * math.log10(abs(r21_gamma(9))), abs=1e-9)


def test_never_crosses_below(tmp_path):
    """D > 0 at every code: the crossing lies below code 0."""
    r = trim.evaluate_corner(measure_die(tmp_path / "die", crossing_die(-3.0)))
    assert (r.code, r.out_of_range) == (0, True)
    assert all(not s.kept for s in r.steps)


def test_never_crosses_above(tmp_path):
    """D < 0 at every code: the crossing lies above code 15."""
    r = trim.evaluate_corner(measure_die(tmp_path / "die", crossing_die(19.0)))
    assert (r.code, r.out_of_range) == (15, True)
    assert all(s.kept for s in r.steps)


def test_code_0_with_crossing_inside_is_in_range(tmp_path):
    r = trim.evaluate_corner(measure_die(tmp_path / "die", crossing_die(0.5)))
    assert (r.code, r.out_of_range) == (0, False)


def test_code_15_with_d_flipped_at_confirmation_is_in_range(tmp_path):
    """Code 15 reached with D < 0 at step 4, but D >= 0 at the fifth file: not out of range."""
    folder = measure_die(tmp_path / "die", crossing_die(19.0))
    s = np.full(51, s11_with_d(+0.001))
    trim.write_tester_file(folder / trim.CONFIRM_FILE, BAND, s, 15)
    r = trim.evaluate_corner(folder)
    assert (r.code, r.out_of_range) == (15, False)


@pytest.mark.parametrize("cross,code", [(5.5, 15), (10.5, 0)])
def test_reversed_slope_is_out_of_range(tmp_path, cross, code):
    """D falling with the code: the bisection runs to an end code and reports it out of range."""
    r = trim.evaluate_corner(measure_die(tmp_path / "die", lambda c: s11_with_d(-0.02 * (c - cross))))
    assert (r.code, r.out_of_range) == (code, True)
    assert r.confirmed and not r.trimmed   # |S11| 0.05: confirmed, but no crossing found


def test_confirmation_fails_above_minus_10_db(tmp_path):
    """|S11| 0.35 (-9.12 dB) at one band point fails; 0.3 (-10.46 dB) passes."""
    for mag, ok in ((0.35, False), (0.3, True)):
        folder = measure_die(tmp_path / f"die_{mag}", crossing_die(6.5))
        s = np.full(51, s11_with_d(-0.01))
        s[50] = mag
        trim.write_tester_file(folder / trim.CONFIRM_FILE, BAND, s, 6)
        r = trim.evaluate_corner(folder)
        assert r.s11_confirm_db == pytest.approx(20 * math.log10(mag), abs=1e-9)
        assert r.confirmed is ok and r.trimmed is ok
        p = run_cli("report", folder, "--out", tmp_path / f"report_{mag}.txt")
        assert p.returncode == (0 if ok else 1), p.stderr
        text = (tmp_path / f"report_{mag}.txt").read_text()
        assert ("confirmation failed: none" in text) is ok


# ---- the worst corner and the report ----

def make_corners(base: Path) -> list[Path]:
    """Three dies with confirmed |S11| 0.05, 0.2 and 0.1 (worst: 'mid', -13.98 dB)."""
    folders = []
    for name, mag in (("alpha", 0.05), ("mid", 0.2), ("zeta", 0.1)):
        folder = measure_die(base / name, crossing_die(6.5))
        s = np.full(51, s11_with_d(-0.01))
        s[20] = mag * np.exp(1j * 0.3)
        trim.write_tester_file(folder / trim.CONFIRM_FILE, BAND, s, 6)
        folders.append(folder)
    return folders


def test_worst_corner_either_order(tmp_path):
    folders = make_corners(tmp_path)
    results = [trim.evaluate_corner(f) for f in folders]
    assert trim.worst_corner(results).name == "mid"
    assert trim.worst_corner(results[::-1]).name == "mid"
    assert trim.worst_corner(results).s11_confirm_db == pytest.approx(-13.9794, abs=1e-4)
    out1, out2 = tmp_path / "r1.txt", tmp_path / "r2.txt"
    p1 = run_cli("report", *folders, "--out", out1)
    p2 = run_cli("report", *folders[::-1], "--out", out2)
    assert p1.returncode == 0 and p2.returncode == 0, p1.stderr + p2.stderr
    assert out1.read_text() == out2.read_text()
    assert "worst corner: mid, S11 -13.98 dB at code 6" in out1.read_text()


def test_worst_corner_tie_is_order_free(tmp_path):
    results = [trim.evaluate_corner(f) for f in make_corners(tmp_path)]
    tied = [trim.CornerResult(r.name, r.code, r.steps, r.confirm_d, -20.0, False) for r in results]
    assert trim.worst_corner(tied).name == trim.worst_corner(tied[::-1]).name == "alpha"


def test_report_exit_1_when_out_of_range(tmp_path):
    good = measure_die(tmp_path / "tt", crossing_die(7.5))
    bad = measure_die(tmp_path / "ss", crossing_die(19.0))
    out = tmp_path / "report.txt"
    p = run_cli("report", good, bad, "--out", out)
    assert p.returncode == 1, p.stderr
    text = out.read_text()
    assert "out of range: ss" in text and "confirmation failed: none" in text


def test_next_cli_walks_the_bisection(tmp_path):
    folder = tmp_path / "die"
    folder.mkdir()
    die = crossing_die(10.5)   # code 10: 8 kept, 12 cleared, 10 kept, 11 cleared
    seen = []
    while True:
        p = run_cli("next", folder)
        assert p.returncode == 0, p.stderr
        if p.stdout.startswith("done"):
            break
        lines = dict(line.split(" = ") for line in p.stdout.splitlines())
        seen.append((lines["file"], int(lines["code"])))
        trim.write_tester_file(folder / lines["file"], BAND, np.full(51, die(int(lines["code"]))),
                               int(lines["code"]))
    assert seen == [("step1.s1p", 8), ("step2.s1p", 12), ("step3.s1p", 10), ("step4.s1p", 11),
                    ("confirm.s1p", 10)]


# ---- refused inputs: a clear error, exit 2, nothing written ----

def _missing(folder):
    (folder / "step3.s1p").unlink()


def _empty(folder):
    (folder / "step2.s1p").write_bytes(b"")


def _truncated_mid_line(folder):
    p = folder / "confirm.s1p"
    p.write_bytes(p.read_bytes()[:-12])


def _truncated_at_line(folder):
    p = folder / "step4.s1p"
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(lines[:-5]))


def _garbled_token(folder):
    p = folder / "step1.s1p"
    lines = p.read_text().splitlines(keepends=True)
    lines[-20] = lines[-20].replace(".", "x", 1)
    p.write_text("".join(lines))


def _garbled_bytes(folder):
    p = folder / "step2.s1p"
    data = bytearray(p.read_bytes())
    data[len(data) // 2: len(data) // 2 + 8] = b"\x00\xff\xfe\x13\x88\x00\x01\x02"
    p.write_bytes(bytes(data))


def _garbled_order(folder):
    p = folder / "step3.s1p"
    lines = p.read_text().splitlines(keepends=True)
    lines[-3], lines[-2] = lines[-2], lines[-3]
    p.write_text("".join(lines))


def _two_port(folder):
    p = folder / "step1.s1p"
    p.write_text("! plane: module input, fixture de-embedded\n! code: 8\n! points: 51\n"
                 "# Hz S RI R 50\n" + "".join(
                     f"{f:.1f} 0.01 0.02 0.5 0.1 0.01 0.0 0.2 0.1\n" for f in BAND))


def _unlabelled(folder):
    p = folder / "step1.s1p"
    p.write_text("".join(l for l in p.read_text().splitlines(keepends=True) if "plane" not in l))


def _other_plane(folder):
    p = folder / "step1.s1p"
    p.write_text(p.read_text().replace("plane: module input, fixture de-embedded",
                                       "plane: module input, port extension 155 ps"))


def _line_plane(folder):
    p = folder / "step2.s1p"
    p.write_text(p.read_text().replace("plane: module input, fixture de-embedded",
                                       "plane: 22.5 degree line ahead of the module input"))


def _no_403(folder):
    f = np.linspace(401.05e6, 405.95e6, 50)   # 0.1 MHz steps that step over 403 MHz
    trim.write_tester_file(folder / "step1.s1p", f, np.full(50, 0.1 + 0j), 8)


def _no_band(folder):
    f = np.linspace(401e6, 405e6, 41)
    trim.write_tester_file(folder / "confirm.s1p", f, np.full(41, s11_with_d(-0.01)), 6)


def _coarse_band(folder):
    f = np.array([401e6, 403e6, 406e6])
    trim.write_tester_file(folder / "confirm.s1p", f, np.full(3, s11_with_d(-0.01)), 6)


def _band_from_outside_points(folder):
    f = np.array([300e6, 400e6, 403e6, 407e6])
    trim.write_tester_file(folder / "confirm.s1p", f, np.full(4, s11_with_d(-0.01)), 6)


def _wrong_code(folder):
    p = folder / "step2.s1p"
    p.write_text(p.read_text().replace("! code: 4", "! code: 12"))


def _reference_75(folder):
    p = folder / "step1.s1p"
    p.write_text(p.read_text().replace("R 50.0", "R 75.0"))


def _truncated_last_token(folder):
    """Cut inside the last line, at its last token: two numbers are left."""
    p = folder / "confirm.s1p"
    data = p.read_bytes()
    p.write_bytes(data[:data.rstrip(b"\n").rindex(b" ")])


def _plane_on_option_line(folder):
    p = folder / "step2.s1p"
    p.write_text(p.read_text().replace("# Hz S RI R 50.0", "# Hz S RI R 50 ! plane: pad"))


def _descending(folder):
    p = folder / "step3.s1p"
    lines = p.read_text().splitlines(keepends=True)
    head = [l for l in lines if l.lstrip()[:1] in ("!", "#")]
    data = [l for l in lines if l.lstrip()[:1] not in ("!", "#")]
    p.write_text("".join(head + data[::-1]))


def _four_port(folder):
    p = folder / "step1.s1p"
    p.write_text("! plane: module input, fixture de-embedded\n! code: 8\n! points: 51\n"
                 "# Hz S RI R 50\n" + "".join(
                     f"{f:.1f} 0.1 0 0.2 0 0.3 0 0.4 0\n" + " 0.1 0 0.2 0 0.3 0 0.4 0\n" * 3
                     for f in BAND))


def _above_unity(folder):
    s = np.full(51, s11_with_d(-0.01))
    s[30] = 1.01 * np.exp(0.4j)             # 404 MHz
    trim.write_tester_file(folder / "confirm.s1p", BAND, s, 6)


def _not_text(folder):
    p = folder / "step4.s1p"
    p.write_bytes(p.read_bytes().replace(b"! code:", b"! op\xe9rateur: Zo\xeb\n! code:"))


REFUSALS = {
    "missing": (_missing, "step3.s1p: missing"),
    "empty": (_empty, "step2.s1p: empty"),
    "truncated_mid_line": (_truncated_mid_line, "truncated"),
    "truncated_at_line": (_truncated_at_line, "truncated or padded: 46 points where its header says 51"),
    "garbled_token": (_garbled_token, "garbled"),
    "garbled_bytes": (_garbled_bytes, "garbled"),
    "garbled_order": (_garbled_order, "strictly increasing"),
    "two_port": (_two_port, "a 2-port"),
    "unlabelled": (_unlabelled, "names no reference plane"),
    "other_plane": (_other_plane, "plane 'module input, port extension 155 ps' refused"),
    "line_plane": (_line_plane, "refused"),
    "no_403_mhz": (_no_403, "no point at 403 MHz"),
    "no_band": (_no_band, "not the band 401 to 406 MHz"),
    "coarse_band": (_coarse_band, "a step of 3 MHz inside the band"),
    "band_from_outside_points": (_band_from_outside_points, "a step of 3 MHz inside the band"),
    "wrong_code": (_wrong_code, "measured at code 12; the procedure asked for code 4"),
    "reference_75_ohm": (_reference_75, "reference 75.0 ohm"),
    "truncated_last_token": (_truncated_last_token, "2 numbers where a 1-port line has 3"),
    "plane_on_option_line": (_plane_on_option_line, "names 2 planes"),
    "descending": (_descending, "the frequencies are not increasing"),
    "four_port": (_four_port, "the data are a 4-port's"),
    "above_unity": (_above_unity, "|S11| = 1.01 at 404 MHz, above 1"),
    "not_text": (_not_text, "not text, byte 0xe9"),
}

# Listed misses: cases the procedure cannot refuse, kept in as strict xfails.
MISSES = {
    "truncated_mid_line": "a cut inside the last number, at no line break, leaves three numbers: "
                          "Touchstone 1.1 needs no final line break, so the file reads as legal "
                          "with a shorter last number",
}


@pytest.mark.parametrize("case", [
    pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=MISSES[c])) if c in MISSES else c
    for c in sorted(REFUSALS)])
def test_refused_file(tmp_path, case):
    spoil, says = REFUSALS[case]
    good = measure_die(tmp_path / "tt", crossing_die(6.5))
    bad = measure_die(tmp_path / "ss", crossing_die(6.5))
    spoil(bad)
    out = tmp_path / "report.txt"
    p = run_cli("report", good, bad, "--out", out)
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert says in p.stderr, p.stderr
    assert p.stdout == ""
    assert not out.exists()
    assert sorted(x.name for x in tmp_path.iterdir()) == ["ss", "tt"]   # no stray temporary file
    with pytest.raises(TrimFileError):
        trim.evaluate_corner(bad)


def test_refused_s2p_extension(tmp_path):
    p = tmp_path / "step1.s2p"
    p.write_text(TEXT_RI)
    with pytest.raises(TrimFileError, match="a 2-port file"):
        trim.read_tester_file(p)


def test_missing_folder_refused(tmp_path):
    out = tmp_path / "report.txt"
    p = run_cli("report", tmp_path / "nowhere", "--out", out)
    assert p.returncode == 2 and "no such folder" in p.stderr
    assert not out.exists()


# ---- finding R27: the edge inputs, one test each ----

@pytest.mark.parametrize("kind", ["existing folder", "trailing slash", "no parent", "parent a file"])
def test_r27_1_output_path_is_a_bad_input(tmp_path, kind):
    """An --out that cannot be the report file: exit 2, a message naming it, nothing written."""
    die = measure_die(tmp_path / "tt", crossing_die(6.5))
    (tmp_path / "reports").mkdir()
    out, says = {
        "existing folder": (tmp_path / "reports", "a folder; --out names the report file"),
        "trailing slash": (f"{tmp_path / 'new'}/", "ends in '/', a folder's name"),
        "no parent": (tmp_path / "nowhere" / "r.txt", f"its folder {tmp_path / 'nowhere'} does "
                                                      "not exist"),
        "parent a file": (die / "step1.s1p" / "r.txt", "step1.s1p is not a folder"),
    }[kind]
    before = sorted(str(x) for x in tmp_path.rglob("*"))
    p = run_cli("report", die, "--out", out)
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert says in p.stderr and "Traceback" not in p.stderr, p.stderr
    assert p.stdout == ""
    assert sorted(str(x) for x in tmp_path.rglob("*")) == before     # nothing written anywhere
    with pytest.raises(TrimFileError):
        trim.check_out_path(out)


@pytest.mark.parametrize("where,line", [
    ("option line", "# Hz S RI R 50 ! plane: pad\n"),
    ("data line", "403000000 0.3 -0.1 ! plane: pad\n"),
    ("inside a comment", "! reference plane: pad\n"),
    ("after a key", "! code: 8 ! plane: pad\n"),
], ids=["option line", "data line", "inside a comment", "after a key"])
def test_r27_2_a_plane_named_anywhere_counts(tmp_path, where, line):
    """A file naming the module input and, anywhere else, a second plane names two: refused."""
    head = "! plane: module input, fixture de-embedded\n! points: 1\n"
    body = {"option line": "! code: 8\n" + line + "403000000 0.3 -0.1\n",
            "data line": "! code: 8\n# Hz S RI R 50\n" + line,
            "inside a comment": "! code: 8\n" + line + "# Hz S RI R 50\n403000000 0.3 -0.1\n",
            "after a key": line + "# Hz S RI R 50\n403000000 0.3 -0.1\n"}[where]
    p = tmp_path / "step1.s1p"
    p.write_text(head + body)
    with pytest.raises(TrimFileError, match=r"names 2 planes, 'module input, fixture "
                                            r"de-embedded' \(line 1\), 'pad' \(line \d\)"):
        trim.read_tester_file(p)
    # the same file with 'pad' renamed to the one plane still names it twice
    p.write_text(head + body.replace("plane: pad", f"plane: {trim.PLANE}"))
    with pytest.raises(TrimFileError, match="names 2 planes"):
        trim.read_tester_file(p)
    # the review's case through the command line: exit 2, nothing written
    die = measure_die(tmp_path / "tt", crossing_die(6.5))
    _plane_on_option_line(die)
    out = tmp_path / "report.txt"
    cli = run_cli("report", die, "--out", out)
    assert cli.returncode == 2 and "step2.s1p: names 2 planes" in cli.stderr, cli.stderr
    assert not out.exists()


@pytest.mark.parametrize("mask,mode", [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)],
                         ids=["umask 022", "umask 077", "umask 002"])
def test_r27_3_report_mode_follows_umask(tmp_path, mask, mode):
    """The report gets 0o666 less the umask, as a plain open() would, written and replaced alike."""
    die = measure_die(tmp_path / "tt", crossing_die(6.5))
    result = trim.evaluate_corner(die)
    old = os.umask(mask)
    try:
        out = trim.write_report([result], tmp_path / "report.txt")
        assert stat.S_IMODE(out.stat().st_mode) == mode
        out.chmod(0o600 if mode != 0o600 else 0o644)            # an old report of another mode
        p = run_cli("report", die, "--out", out)                  # the child inherits the umask
        assert p.returncode == 0, p.stderr
        assert stat.S_IMODE(out.stat().st_mode) == mode
        with open(tmp_path / "plain.txt", "w"):
            pass
        assert stat.S_IMODE((tmp_path / "plain.txt").stat().st_mode) == mode
    finally:
        os.umask(old)
    assert sorted(x.name for x in tmp_path.iterdir()) == ["plain.txt", "report.txt", "tt"]


KEYS = "! plane: module input, fixture de-embedded\n! code: 8\n! points: 3\n"
DATA_MHZ_RI = "401 0.1 0.2\n403 0.3 -0.1\n406 -0.05 0.0\n"
LEGAL_FORMS = {
    "as written": TEXT_RI,
    "no final newline": TEXT_RI.rstrip("\n"),
    "fields in another order and case": KEYS + "# r 50 ri s mhz\n" + DATA_MHZ_RI,
    "R omitted": KEYS + "# MHz S RI\n" + DATA_MHZ_RI,
    "parameter and R omitted": KEYS + "# RI MHz\n" + DATA_MHZ_RI,
    "non-ASCII comments": KEYS.replace("! code", "! opérateur: Zoë, 25 °C, Ω, µs\n! code")
                          + "# MHz S RI R 50 ! réglé\n" + DATA_MHZ_RI.replace("\n", " ! ½\n", 1),
    "byte-order mark": "\ufeff" + TEXT_RI,
    "CRLF": TEXT_RI.replace("\n", "\r\n"),
    "CR only (old Mac)": TEXT_RI.replace("\n", "\r"),
    "CR only, no final CR": TEXT_RI.replace("\n", "\r").rstrip("\r"),
    "tabs": TEXT_RI.replace(" 0", "\t0").replace(" -", "\t-"),
}


@pytest.mark.parametrize("form", sorted(LEGAL_FORMS))
def test_r27_4_touchstone_11_legal_forms(tmp_path, form):
    """Each legal spelling of TEXT_RI reads as TEXT_RI does (UTF-8 text, any line end)."""
    p = tmp_path / "step1.s1p"
    p.write_bytes(LEGAL_FORMS[form].encode("utf-8"))
    tf = trim.read_tester_file(p, code=8)
    np.testing.assert_allclose(tf.f, [401e6, 403e6, 406e6], rtol=0, atol=1e-6)
    np.testing.assert_allclose(tf.s11, [0.1 + 0.2j, 0.3 - 0.1j, -0.05], rtol=0, atol=1e-12)


@pytest.mark.parametrize("option,data", [
    ("#", "0.403 0.5 -30"),                        # GHz S MA R 50
    ("# S", "0.403 0.5 -30"),
    ("# R 50", "0.403 0.5 -30"),
    ("# ma", "0.403 0.5 -30"),
    ("# Hz", "403e6 0.5 -30"),
    ("# db", f"0.403 {20 * math.log10(0.5)!r} -30"),
    ("# khz DB r 50.0", f"403000 {20 * math.log10(0.5)!r} -30"),
])
def test_r27_4_option_defaults(tmp_path, option, data):
    """Omitted fields default to GHz S MA R 50: 0.5 at -30 degrees at 403 MHz."""
    p = tmp_path / "step1.s1p"
    p.write_text(KEYS.replace("points: 3", "points: 1") + option + "\n" + data)
    tf = trim.read_tester_file(p)
    assert tf.f[0] == pytest.approx(403e6, abs=1e-3)
    assert tf.s11_at(403e6) == pytest.approx(0.5 * np.exp(-1j * np.pi / 6), abs=1e-12)


@pytest.mark.parametrize("content,says", [
    ((KEYS + "# MHz Y RI R 50\n" + DATA_MHZ_RI).encode(), "Y-parameters"),
    ((KEYS + "# MHz S RI R 75\n" + DATA_MHZ_RI).encode(), "reference 75 ohm"),
    ((KEYS + "# R 75\n" + DATA_MHZ_RI).encode(), "50 ohm system"),
    ((KEYS + "# MHz S RI R\n" + DATA_MHZ_RI).encode(), "R with no reference resistance"),
    ((KEYS + "# MHz S XY R 50\n" + DATA_MHZ_RI).encode(), "'XY' is not a Touchstone 1.1 option"),
    ((KEYS + "# MHz GHz RI\n" + DATA_MHZ_RI).encode(), "two of the frequency unit: 'MHz' and 'GHz'"),
    ((KEYS + "# MHz RI\n# MHz RI\n" + DATA_MHZ_RI).encode(), "a second option line"),
    (TEXT_RI.encode().replace(b"! code", "! opérateur\n! code".encode("latin-1")),
     "garbled: not text, byte 0xe9 at offset"),
    (TEXT_RI.encode().replace(b"401 ", b"\x00401 "), "garbled: not text, control character 0x00"),
], ids=["Y", "R 75", "R 75 alone", "R without value", "unknown field", "two units",
        "two option lines", "Latin-1 comment", "NUL byte"])
def test_r27_4_refused_with_the_reason(tmp_path, content, says):
    """A parameter other than S, a reference other than 50 ohm, a bad field, a file not text."""
    p = tmp_path / "step1.s1p"
    p.write_bytes(content)
    with pytest.raises(TrimFileError, match=re.escape(says)):
        trim.read_tester_file(p)


@pytest.mark.parametrize("name,text,says", [
    ("step1.s1p", KEYS + "# MHz RI\n" + "406 0.1 0.2\n403 0.3 -0.1\n401 -0.05 0.0\n",
     "step1.s1p:6: the frequencies are not increasing: 403 MHz after 406 MHz (Touchstone 1.1 "
     "needs them strictly increasing)"),
    ("step1.s1p", KEYS + "# MHz RI\n" + "401 0.1 0.2\n403 0.3 -0.1\n403 -0.05 0.0\n",
     "step1.s1p:7: the frequencies are not increasing: 403 MHz after 403 MHz"),
    ("step1.s1p", KEYS.replace("points: 3", "points: 1") + "# MHz RI\n403 1 0 0 0 0 0 0 0\n"
     + " 0 0 1 0 0 0 0 0\n 0 0 0 0 1 0 0 0\n 0 0 0 0 0 0 1 0\n",
     "step1.s1p:5: the data are a 4-port's (16 S-parameters a frequency, on 4 lines)"),
    ("step1.s1p", KEYS.replace("points: 3", "points: 1") + "# MHz RI\n403 1 0 0 0 0 0\n"
     + " 0 0 1 0 0 0\n 0 0 0 0 1 0\n", "the data are a 3-port's (9 S-parameters a frequency"),
    ("step1.s1p", KEYS.replace("points: 3", "points: 2") + "# MHz RI\n"
     + "403 1 0 0 0 0 0 1 0\n404 1 0 0 0 0 0 1 0\n", "the data are a 2-port's (4 S-parameters a "
     "frequency, on 1 line)"),
    ("step1.s4p", TEXT_RI, "a 4-port file; the tester's S11 is a 1-port (.s1p)"),
], ids=["descending", "repeated", "4-port .s1p", "3-port .s1p", "2-port .s1p", ".s4p"])
def test_r27_5_messages_name_what_is_wrong(tmp_path, name, text, says):
    """Descending frequencies, another port count (from the data's layout or the extension)."""
    p = tmp_path / name
    p.write_text(text)
    with pytest.raises(TrimFileError, match=re.escape(says)):
        trim.read_tester_file(p)


def test_r27_5_cr_line_ends_read_through_the_procedure(tmp_path):
    """A die whose files all have CR-only line ends trims as the same die with LF."""
    lf = measure_die(tmp_path / "lf", crossing_die(10.5))
    cr = tmp_path / "cr"
    cr.mkdir()
    for f in lf.iterdir():
        (cr / f.name).write_bytes(f.read_bytes().replace(b"\n", b"\r"))
    a, b = trim.evaluate_corner(lf), trim.evaluate_corner(cr, "lf")
    assert a.code == 10
    assert (b.code, b.steps, b.s11_confirm_db) == (a.code, a.steps, a.s11_confirm_db)
    p = run_cli("report", cr, "--out", tmp_path / "r.txt")
    assert p.returncode == 0 and "cr: code 10" in p.stdout, p.stderr


def test_r27_6_magnitude_above_1_refused(tmp_path):
    """|S11| 1.01 at 404 MHz is refused naming both (exit 2); 1 + 1e-7 is within the tolerance."""
    folder = measure_die(tmp_path / "ss", crossing_die(6.5))
    s = np.full(51, s11_with_d(-0.01))
    s[30] = 1.0 + 1e-7
    trim.write_tester_file(folder / trim.CONFIRM_FILE, BAND, s, 6)
    assert trim.evaluate_corner(folder).s11_confirm_db == pytest.approx(0.0, abs=1e-5)
    s[30] = 1.01 * np.exp(0.4j)
    s[40] = 1.002
    trim.write_tester_file(folder / trim.CONFIRM_FILE, BAND, s, 6)
    out = tmp_path / "report.txt"
    p = run_cli("report", folder, "--out", out)
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert "confirm.s1p:38: |S11| = 1.01 at 404 MHz, above 1 (2 points above 1 + 1e-06)" \
        in p.stderr, p.stderr
    assert p.stdout == "" and not out.exists()
    # in dB as well: +0.1 dB is |S11| 1.011579
    q = tmp_path / "step1.s1p"
    q.write_text(KEYS.replace("points: 3", "points: 1") + "# MHz S DB R 50\n403 0.1 -90\n")
    with pytest.raises(TrimFileError, match=r"\|S11\| = 1.01158 at 403 MHz, above 1"):
        trim.read_tester_file(q)
