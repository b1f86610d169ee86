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
"""

import math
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
}


@pytest.mark.parametrize("case", sorted(REFUSALS))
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
