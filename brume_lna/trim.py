# ------------------------------------------------------------------
# trim.py - production trim by bisection on tester files
# ------------------------------------------------------------------
"""The production trim procedure of brume-lna: a 4-bit bisection on tester Touchstone files.

At the tester (27 C, 1.8 V) each die's trim code is found by bisection, MSB first from code 0:
set the next bit, measure S11 at 403 MHz, and keep the bit while the decision statistic

    D = Re(S11 * exp(-j*pi/4)) = (Re S11 + Im S11) / sqrt(2)

is negative. S11 is that of the module input (the source side of the board's series inductor, the
fixture de-embedded to it). D is Re(Gamma) at a plane a lossless 50 ohm line of 22.5 degrees ahead
of the module input; this module computes it from the module input's S11 and nothing else: the
files hold no line and no port extension, and the procedure adds none (one convention, finding R21
of the design review). Four measurements fix the code; a fifth, at the final code, confirms that
S11 is at most -10 dB over 401 to 406 MHz.

More code gives more current and a lower amplifier input resistance, which the L-section turns
into a higher real part at the module input, so D rises with the code. An end code is out of
range when the fifth file's D has the sign of every step's: code 15 with D still negative there
(the crossing lies above 15), or code 0 with D still non-negative there (it lies below 0). Code 0
with a negative D at the fifth measurement is in range: the crossing lies between codes 0 and 1.

The tester's files, one folder per die (or simulated corner), named after it:

    step1.s1p  step2.s1p  step3.s1p  step4.s1p  confirm.s1p

Each is a Touchstone 1.1 file of S11 against frequency, read here as that format defines it (the
writer below uses scikit-rf): UTF-8 text, lines ended by CR, LF or CRLF (the last needs none); '!'
starts a comment anywhere on a line; one option line before the data, its fields in any order and
case, each defaulting to GHz S MA R 50 when omitted (a bare '#' means GHz S MA R 50); frequencies
strictly increasing. The procedure takes S-parameters at 50 ohm only (its plane is a 50 ohm
system), in any of RI, MA and DB, one point a line. Comments say where and at which code the file
was measured, and how many points it has:

    ! plane: module input, fixture de-embedded
    ! code: 8
    ! points: 51
    # Hz S RI R 50

A key counts wherever a comment starts with it, on a line of its own or after the option line or a
data point; a plane counts wherever a comment names one ('plane:'). A file that names another
plane, none, or two, is refused; so is a second code or point count, a code other than the
bisection's next trial code (step 1 is always code 8), a point count other than the file's, another
port count (named from the extension or from the data's layout), a second option line, a magnitude
above 1 (the module input is passive: |S11| <= 1 + 1e-6), a step file with no point at 403 MHz
(within 1 kHz), and a fifth file that does not cover 401 to 406 MHz in steps of 0.5 MHz or less.
A file cut inside its last number, at no line break, reads as a shorter number: the point count
sees a cut at a line, not that one.

    python3 -m brume_lna.trim next DIR                  the file and code to measure next
    python3 -m brume_lna.trim report DIR... --out FILE  each die's code, and the worst by S11

`report` writes FILE only when every file of every folder was read, whole or not at all (renamed
into place), with the mode a plain open() gives a new file (0o666 less the umask); its exit status
is 0 when each die's code is in range and confirmed, 1 when the report was written and some die is
out of range or fails the confirmation, and 2 on an input error (a missing, empty, truncated,
garbled or unlabelled file, a wrong port count, a missing point or band, a magnitude above 1; an
output path that names a folder or lies in no folder, or a report that cannot be written), with
nothing written.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

__all__ = [
    "PLANE", "F_DECISION_HZ", "BAND_HZ", "S11_LIMIT_DB", "BITS", "STEP_FILES", "CONFIRM_FILE",
    "TrimFileError", "TesterFile", "Step", "CornerResult", "decision", "read_tester_file",
    "write_tester_file", "trial_code", "next_measurement", "evaluate_corner", "worst_corner",
    "format_report", "check_out_path", "write_report", "main",
]

# The one plane allowed
PLANE = "module input, fixture de-embedded"
F_DECISION_HZ = 403e6              # the decision frequency
BAND_HZ = (401e6, 406e6)           # the MedRadio band, confirmed by the fifth measurement
S11_LIMIT_DB = -10.0               # the specification's S11 row
FREQ_TOL_HZ = 1e3                  # a point "at" a frequency: within 1 kHz
MAX_BAND_STEP_HZ = 0.5e6           # the fifth file's largest step inside the band
Z0_OHM = 50.0
BITS = (8, 4, 2, 1)                # bisection order, MSB first
STEP_FILES = ("step1.s1p", "step2.s1p", "step3.s1p", "step4.s1p")
CONFIRM_FILE = "confirm.s1p"

PASSIVE_TOL = 1e-6                 # |S11| above 1 + this is refused
_NUMBER_RE = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
# Keys and planes in comments
_KEY_RE = re.compile(r"^\s*(plane|code|points)\s*:\s*(.*?)\s*$", re.IGNORECASE)
_PLANE_ANY_RE = re.compile(r"\bplane\s*:\s*(.*?)\s*$", re.IGNORECASE)
_LINE_BREAK_RE = re.compile(r"\r\n|\r|\n")      # Touchstone's line ends, and no others
_CONTROL_RE = re.compile(r"[\x00-\x08\x0b\x0c\x0e-\x1f\x7f]")
# Option line fields, defaults
_UNITS = {"HZ": ("Hz", 1.0), "KHZ": ("kHz", 1e3), "MHZ": ("MHz", 1e6), "GHZ": ("GHz", 1e9)}
_PARAMETERS = ("S", "Y", "Z", "H", "G")
_FORMATS = ("RI", "MA", "DB")
_PORTS_EXT_RE = re.compile(r"^\.s(\d+)p$", re.IGNORECASE)


class TrimFileError(ValueError):
    """A tester file that the procedure refuses, or a folder that lacks one."""


@dataclass(frozen=True)
class TesterFile:
    path: Path
    code: int              # the trim code it was measured at (its `! code:` line)
    f: np.ndarray          # frequency, Hz, strictly increasing
    s11: np.ndarray        # complex S11 at the module input, 50 ohm

    def s11_at(self, f0: float) -> complex:
        """S11 at the file's point at ``f0`` (within 1 kHz); an error if there is none."""
        near = int(np.argmin(np.abs(self.f - f0)))
        if abs(self.f[near] - f0) > FREQ_TOL_HZ:
            raise TrimFileError(f"{self.path}: no point at {f0 / 1e6:g} MHz (within "
                                f"{FREQ_TOL_HZ:g} Hz); its points run {self.f[0] / 1e6:g} to "
                                f"{self.f[-1] / 1e6:g} MHz")
        return complex(self.s11[near])

    def band_s11_db(self, band: tuple[float, float] = BAND_HZ) -> float:
        """Greatest 20 log10 |S11| over the band; an error unless the file covers it closely."""
        lo, hi = band
        if self.f[0] > lo + FREQ_TOL_HZ or self.f[-1] < hi - FREQ_TOL_HZ:
            raise TrimFileError(f"{self.path}: covers {self.f[0] / 1e6:g} to {self.f[-1] / 1e6:g} "
                                f"MHz, not the band {lo / 1e6:g} to {hi / 1e6:g} MHz")
        inside = (self.f >= lo - FREQ_TOL_HZ) & (self.f <= hi + FREQ_TOL_HZ)
        # Steps touching the band
        idx = np.flatnonzero(inside)
        if idx.size == 0:
            raise TrimFileError(f"{self.path}: no point inside the band {lo / 1e6:g} to "
                                f"{hi / 1e6:g} MHz")
        span = self.f[max(idx[0] - 1, 0): idx[-1] + 2]
        edges = np.clip(span, lo, hi)
        step = float(np.max(np.diff(edges))) if edges.size > 1 else math.inf
        if step > MAX_BAND_STEP_HZ:
            raise TrimFileError(f"{self.path}: a step of {step / 1e6:g} MHz inside the band; at "
                                f"most {MAX_BAND_STEP_HZ / 1e6:g} MHz is needed")
        # Floor: a perfect match prints
        return float(np.max(20.0 * np.log10(np.maximum(np.abs(self.s11[inside]), 1e-15))))


@dataclass(frozen=True)
class Step:
    name: str              # step1 .. step4
    code: int              # the trial code measured
    d: float               # the decision statistic at 403 MHz
    kept: bool             # D < 0: the bit stays set


@dataclass(frozen=True)
class CornerResult:
    name: str
    code: int
    steps: tuple[Step, ...]
    confirm_d: float       # D at 403 MHz in the fifth file, at the final code
    s11_confirm_db: float  # greatest S11 over 401 to 406 MHz in the fifth file
    out_of_range: bool

    @property
    def confirmed(self) -> bool:
        return self.s11_confirm_db <= S11_LIMIT_DB

    @property
    def trimmed(self) -> bool:
        """Confirmed, with the code inside the range: a die the procedure has trimmed."""
        return self.confirmed and not self.out_of_range


def decision(s11: complex) -> float:
    """D = Re(S11 exp(-j pi/4)) = (Re S11 + Im S11)/sqrt(2), S11 at the module input."""
    s11 = complex(s11)
    return (s11.real + s11.imag) / math.sqrt(2.0)


def trial_code(kept: list[bool] | tuple[bool, ...]) -> int:
    """The code to measure at the next step, given the kept flags of the steps so far."""
    if len(kept) >= len(BITS):
        raise ValueError("four steps already made: the code is fixed")
    code = sum(bit for bit, k in zip(BITS, kept) if k)
    return code + BITS[len(kept)]


def final_code(kept: list[bool] | tuple[bool, ...]) -> int:
    if len(kept) != len(BITS):
        raise ValueError("the code is fixed only after four steps")
    return sum(bit for bit, k in zip(BITS, kept) if k)


def _number(token: str) -> float | None:
    if not _NUMBER_RE.fullmatch(token):
        return None
    value = float(token)
    return value if math.isfinite(value) else None


@dataclass(frozen=True)
class _Option:
    unit: str              # the unit's name, as Hz or MHz
    scale: float           # Hz per unit
    form: str              # RI, MA or DB


def _read_option(path: Path, lineno: int, body: str) -> _Option:
    """Touchstone 1.1's option line: fields in any order and case, each defaulting to GHz S MA R 50."""
    fields = body[1:].split()
    found: dict[str, tuple[str, str]] = {}    # kind: (value, as written)
    i = 0
    while i < len(fields):
        token = fields[i]
        up = token.upper()
        if up in _UNITS:
            kind, value = "frequency unit", up
        elif up in _PARAMETERS:
            kind, value = "parameter", up
        elif up in _FORMATS:
            kind, value = "format", up
        elif up == "R":
            if i + 1 == len(fields) or _number(fields[i + 1]) is None:
                raise TrimFileError(f"{path}:{lineno}: option line '{body}': R with no reference "
                                    "resistance after it")
            i += 1
            kind, value, token = "reference", fields[i], f"R {fields[i]}"
        else:
            raise TrimFileError(f"{path}:{lineno}: option line '{body}': '{token}' is not a "
                                "Touchstone 1.1 option (a unit Hz, kHz, MHz or GHz; a parameter "
                                "S, Y, Z, H or G; a format RI, MA or DB; R and the reference)")
        if kind in found:
            raise TrimFileError(f"{path}:{lineno}: option line '{body}' gives two of the "
                                f"{kind}: '{found[kind][1]}' and '{token}'")
        found[kind] = (value, token)
        i += 1
    parameter = found.get("parameter", ("S", ""))[0]
    if parameter != "S":
        raise TrimFileError(f"{path}:{lineno}: {parameter}-parameters (option line '{body}'); the "
                            "procedure reads S11, an S-parameter")
    reference = found.get("reference", ("50", ""))[0]
    if float(reference) != Z0_OHM:
        raise TrimFileError(f"{path}:{lineno}: reference {reference} ohm (option line '{body}'); "
                            f"the procedure's plane is a {Z0_OHM:g} ohm system")
    unit, scale = _UNITS[found.get("frequency unit", ("GHZ", ""))[0]]
    return _Option(unit=unit, scale=scale, form=found.get("format", ("MA", ""))[0])


def _record_lines(ports: int) -> list[int]:
    """Numbers on each line of one frequency's record in a Touchstone 1.x file of ``ports`` ports.

    1- and 2-ports: one line (frequency and 1 or 4 pairs). 3 ports and more: each row of the matrix
    starts a line, at most 4 pairs a line, the frequency ahead of the first."""
    if ports <= 2:
        return [1 + 2 * ports * ports]
    lines = []
    for row in range(ports):
        for start in range(0, ports, 4):
            lines.append(2 * min(4, ports - start) + (1 if row == 0 and start == 0 else 0))
    return lines


def _port_count(counts: list[int]) -> int | None:
    """The fewest ports (2 or more) whose record layout the data lines' counts follow, or None."""
    for ports in range(2, 65):
        record = _record_lines(ports)
        want = (record * 2)[:min(len(counts), len(record) + 1)]   # a record and the next's start
        if counts[:len(want)] == want:
            return ports
    return None


def read_tester_file(path: str | Path, code: int | None = None) -> TesterFile:
    """Read and check one tester file; ``code``, if given, is the code it must say it holds."""
    path = Path(path)
    m = _PORTS_EXT_RE.match(path.suffix)
    if not m:
        raise TrimFileError(f"{path}: not a Touchstone 1-port file (.s1p)")
    if int(m.group(1)) != 1:
        raise TrimFileError(f"{path}: a {m.group(1)}-port file; the tester's S11 is a 1-port (.s1p)")
    if not path.is_file():
        raise TrimFileError(f"{path}: missing")
    raw = path.read_bytes()
    if not raw.strip():
        raise TrimFileError(f"{path}: empty")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise TrimFileError(f"{path}: garbled: not text, byte 0x{raw[exc.start]:02x} at offset "
                            f"{exc.start} is not UTF-8") from None
    bad = _CONTROL_RE.search(text)
    if bad:
        raise TrimFileError(f"{path}: garbled: not text, control character "
                            f"0x{ord(bad.group()):02x} at character {bad.start()}")
    text = text.removeprefix("\ufeff")           # a byte-order mark some editors write

    keys: dict[str, tuple[int, str]] = {}        # key: (line, value)
    planes: list[tuple[int, str]] = []           # every plane named, with its line
    opt: _Option | None = None
    rows: list[tuple[int, list[str], list[float]]] = []
    for lineno, line in enumerate(_LINE_BREAK_RE.split(text), 1):
        body, *comments = line.split("!")
        for comment in comments:
            pm = _PLANE_ANY_RE.search(comment)
            if pm:
                planes.append((lineno, pm.group(1)))
            km = _KEY_RE.match(comment)
            if km and km.group(1).lower() != "plane":
                key = km.group(1).lower()
                if key in keys:
                    raise TrimFileError(f"{path}:{lineno}: a second '{key}:' (the first is on "
                                        f"line {keys[key][0]})")
                keys[key] = (lineno, km.group(2))
        body = body.strip()
        if not body:
            continue
        if body.startswith("#"):
            if opt is not None:
                raise TrimFileError(f"{path}:{lineno}: a second option line")
            if rows:
                raise TrimFileError(f"{path}:{lineno}: the option line follows data")
            opt = _read_option(path, lineno, body)
            continue
        if body.startswith("["):
            raise TrimFileError(f"{path}:{lineno}: a Touchstone 2 keyword; the tester writes "
                                "version 1 files")
        tokens = body.split()
        values = [_number(t) for t in tokens]
        if any(v is None for v in values):
            bad_token = tokens[values.index(None)]
            raise TrimFileError(f"{path}:{lineno}: garbled: '{bad_token}' is not a finite number")
        rows.append((lineno, tokens, values))

    if not planes:
        raise TrimFileError(f"{path}: names no reference plane; it needs the comment line "
                            f"'! plane: {PLANE}'")
    if len(planes) > 1:
        named = ", ".join(f"'{v}' (line {n})" for n, v in planes)
        raise TrimFileError(f"{path}: names {len(planes)} planes, {named}; a file holds S11 at "
                            f"one, '{PLANE}'")
    plane = planes[0][1]
    if " ".join(plane.split()).lower() != PLANE:
        raise TrimFileError(f"{path}: plane '{plane}' refused: the procedure takes S11 at "
                            f"'{PLANE}' only, with no line and no port extension")
    for key in ("code", "points"):
        if key not in keys:
            raise TrimFileError(f"{path}: no '! {key}:' line")
        if not re.fullmatch(r"\d+", keys[key][1]):
            raise TrimFileError(f"{path}: '! {key}: {keys[key][1]}' is not a whole number")
    file_code, points = int(keys["code"][1]), int(keys["points"][1])
    if not 0 <= file_code <= 15:
        raise TrimFileError(f"{path}: code {file_code} is outside 0 to 15")
    if code is not None and file_code != code:
        raise TrimFileError(f"{path}: measured at code {file_code}; the procedure asked for "
                            f"code {code}")
    if opt is None:
        raise TrimFileError(f"{path}: no option line ('# Hz S RI R 50')")
    if not rows:
        raise TrimFileError(f"{path}: no data")
    counts = [len(values) for _, _, values in rows]
    if counts[0] != 3:
        ports = _port_count(counts)
        if ports is not None:
            span = len(_record_lines(ports))
            raise TrimFileError(f"{path}:{rows[0][0]}: the data are a {ports}-port's ({ports * ports} "
                                f"S-parameters a frequency, on {span} line{'s' * (span > 1)}); "
                                "the tester's S11 is a 1-port")
    for (lineno, _, values), n in zip(rows, counts):
        if n != 3:
            raise TrimFileError(f"{path}:{lineno}: {n} numbers where a 1-port line has 3 "
                                "(frequency and S11): truncated or garbled")
    if len(rows) != points:
        raise TrimFileError(f"{path}: truncated or padded: {len(rows)} points where its header "
                            f"says {points}")
    for (lineno, tokens, values), prev in zip(rows, [None] + rows[:-1]):
        if values[0] < 0:
            raise TrimFileError(f"{path}:{lineno}: frequency {tokens[0]} {opt.unit} is negative")
        if prev is not None and values[0] <= prev[2][0]:
            raise TrimFileError(f"{path}:{lineno}: the frequencies are not increasing: {tokens[0]} "
                                f"{opt.unit} after {prev[1][0]} {opt.unit} (Touchstone 1.1 needs "
                                "them strictly increasing)")

    data = np.array([values for _, _, values in rows], dtype=float)
    f = data[:, 0] * opt.scale
    a, b = data[:, 1], data[:, 2]
    if opt.form == "RI":
        s11 = a + 1j * b
    else:   # MA or DB: a magnitude, or 20 log10 of it, and an angle in degrees
        mag = a if opt.form == "MA" else 10.0 ** (a / 20.0)
        s11 = mag * np.exp(1j * np.deg2rad(b))
    if not (np.isfinite(f).all() and np.isfinite(s11).all()):
        raise TrimFileError(f"{path}: garbled: a value that is not finite")
    if len(f) > 1 and (np.diff(f) <= 0).any():   # distinct numbers that meet once scaled
        raise TrimFileError(f"{path}: the frequencies are not increasing once scaled to Hz")
    mags = np.abs(s11)
    above = np.flatnonzero(mags > 1.0 + PASSIVE_TOL)
    if above.size:
        worst = int(above[np.argmax(mags[above])])
        raise TrimFileError(f"{path}:{rows[worst][0]}: |S11| = {mags[worst]:.6g} at "
                            f"{f[worst] / 1e6:.9g} MHz, above 1 ({above.size} point"
                            f"{'s' * (above.size > 1)} above 1 + {PASSIVE_TOL:g}): the module "
                            "input is passive and reflects no more than it receives")
    return TesterFile(path=path, code=file_code, f=f, s11=s11)


def write_tester_file(path: str | Path, f_hz, s11, code: int, header: str = "") -> Path:
    """Write S11 at the module input as the procedure reads it (scikit-rf, RI, 50 ohm).

    The tester's side of the convention: S11 itself, with no line and no port extension; the
    plane, code and point count go in comment lines. ``header`` adds comment lines of its own."""
    path = Path(path)
    if path.suffix.lower() != ".s1p":
        raise ValueError(f"{path}: a tester file is a .s1p")
    f_hz = np.asarray(f_hz, dtype=float)
    s11 = np.asarray(s11, dtype=complex)
    if f_hz.shape != s11.shape or f_hz.ndim != 1 or f_hz.size == 0:
        raise ValueError("frequency and S11 must be equal non-empty 1-D arrays")
    if not 0 <= int(code) <= 15:
        raise ValueError(f"code {code} is outside 0 to 15")
    net = skrf.Network(frequency=skrf.Frequency.from_f(f_hz, unit="Hz"),
                       s=s11.reshape(-1, 1, 1), z0=Z0_OHM)
    lines = [line for line in header.splitlines() if line.strip()]
    lines += [f"plane: {PLANE}", f"code: {int(code)}", f"points: {f_hz.size}"]
    net.comments = "\n".join(" " + line for line in lines)
    path.parent.mkdir(parents=True, exist_ok=True)
    net.write_touchstone(str(path.with_suffix("")), form="ri")
    return path


def next_measurement(folder: str | Path) -> tuple[str, int] | None:
    """The file and code to measure next in a die's folder, or None when all five are there."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TrimFileError(f"{folder}: no such folder")
    kept: list[bool] = []
    for i, name in enumerate(STEP_FILES):
        want = trial_code(kept)
        if not (folder / name).exists():
            later = [n for n in STEP_FILES[i + 1:] + (CONFIRM_FILE,) if (folder / n).exists()]
            if later:
                raise TrimFileError(f"{folder}: {name} is missing but {later[0]} is there")
            return name, want
        tf = read_tester_file(folder / name, code=want)
        kept.append(decision(tf.s11_at(F_DECISION_HZ)) < 0)
    if not (folder / CONFIRM_FILE).exists():
        return CONFIRM_FILE, final_code(kept)
    return None


def evaluate_corner(folder: str | Path, name: str | None = None) -> CornerResult:
    """The bisection on a die's five files: the code, each step's D, and the confirmation."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TrimFileError(f"{folder}: no such folder")
    kept: list[bool] = []
    steps: list[Step] = []
    for file in STEP_FILES:
        want = trial_code(kept)
        tf = read_tester_file(folder / file, code=want)
        d = decision(tf.s11_at(F_DECISION_HZ))
        kept.append(d < 0)
        steps.append(Step(name=Path(file).stem, code=want, d=d, kept=d < 0))
    code = final_code(kept)
    confirm = read_tester_file(folder / CONFIRM_FILE, code=code)
    confirm_d = decision(confirm.s11_at(F_DECISION_HZ))
    s11_db = confirm.band_s11_db()
    # End codes out of range
    out_of_range = ((code == 15 and all(kept) and confirm_d < 0)
                    or (code == 0 and not any(kept) and confirm_d >= 0))
    return CornerResult(name=name or folder.name, code=code, steps=tuple(steps),
                        confirm_d=confirm_d, s11_confirm_db=s11_db, out_of_range=out_of_range)


def worst_corner(results: list[CornerResult]) -> CornerResult:
    """The die or corner with the highest confirmed S11 in the band (a tie: the first by name)."""
    if not results:
        raise ValueError("no corner to compare")
    return min(results, key=lambda r: (-r.s11_confirm_db, r.name))


def format_report(results: list[CornerResult], source: str = "") -> str:
    """A plain-text report: each corner's code and steps, and the worst corner by confirmed S11."""
    worst = worst_corner(results)
    lines = ["brume-lna trim report (brume_lna.trim)",
             f"decision: D = (Re S11 + Im S11)/sqrt(2) at {F_DECISION_HZ / 1e6:g} MHz, S11 at the "
             f"{PLANE}; keep each bit while D < 0",
             f"confirmation: S11 <= {S11_LIMIT_DB:g} dB over {BAND_HZ[0] / 1e6:g} to "
             f"{BAND_HZ[1] / 1e6:g} MHz at the final code"]
    if source:
        lines.append(f"source: {source}")
    lines.append("")
    lines.append(f"{'corner':<16s} {'code':>4s}  {'S11 max (dB)':>12s}  {'D confirm':>10s}  "
                 f"{'range':<12s} {'S11 ok':<6s}  steps (code: D, kept)")
    for r in sorted(results, key=lambda r: r.name):
        steps = "; ".join(f"{s.code}: {s.d:+.5f} {'kept' if s.kept else 'cleared'}" for s in r.steps)
        lines.append(f"{r.name:<16s} {r.code:>4d}  {r.s11_confirm_db:>12.2f}  {r.confirm_d:>+10.5f}  "
                     f"{'out of range' if r.out_of_range else 'in range':<12s} "
                     f"{'pass' if r.confirmed else 'fail':<6s}  {steps}")
    lines.append("")
    lines.append(f"worst corner: {worst.name}, S11 {worst.s11_confirm_db:.2f} dB at code {worst.code}")
    ordered = sorted(results, key=lambda r: r.name)
    failed = [r.name for r in ordered if not r.confirmed]
    outside = [r.name for r in ordered if r.out_of_range]
    lines.append("confirmation failed: " + (", ".join(failed) if failed else "none"))
    lines.append("out of range: " + (", ".join(outside) if outside else "none"))
    return "\n".join(lines) + "\n"


def _umask() -> int:
    """The process's umask (set and restored at once: the procedure runs in one thread)."""
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def check_out_path(out: str | Path) -> Path:
    """The report's path, refused (TrimFileError) unless it can name a file to write."""
    text = str(out)
    out = Path(out)
    if out.is_dir() or out.name in ("", ".", ".."):
        raise TrimFileError(f"{text}: a folder; --out names the report file, such as "
                            f"{out / 'trim_report.txt'}")
    if text.endswith(("/", os.sep)):
        raise TrimFileError(f"{text}: ends in '/', a folder's name; --out names the report file")
    if out.exists() and not out.is_file():
        raise TrimFileError(f"{text}: exists and is not a regular file")
    parent = out.parent
    if not parent.exists():
        raise TrimFileError(f"{text}: its folder {parent} does not exist")
    if not parent.is_dir():
        raise TrimFileError(f"{text}: {parent} is not a folder")
    return out


def write_report(results: list[CornerResult], out: str | Path, source: str = "") -> Path:
    """Write the report whole or not at all (a temporary file renamed into place), with the mode
    that a plain open() gives a new file: 0o666 less the umask (mkstemp's own is 0o600)."""
    out = check_out_path(out)
    text = format_report(results, source)
    fd, tmp = tempfile.mkstemp(prefix=f".{out.name}.", dir=out.parent)
    try:
        os.fchmod(fd, 0o666 & ~_umask())
        with os.fdopen(fd, "w", encoding="utf-8") as fh:
            fh.write(text)
            fh.flush()
            os.fsync(fh.fileno())
        os.replace(tmp, out)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return out


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # argparse's own exit status is 2 as well; keep its message short
        self.print_usage(sys.stderr)
        print(f"trim: error: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv: list[str] | None = None) -> int:
    parser = _Parser(prog="python3 -m brume_lna.trim",
                     description="The production trim procedure of brume-lna on tester files.")
    sub = parser.add_subparsers(dest="cmd", required=True)
    p_next = sub.add_parser("next", help="the file and code to measure next in a die's folder")
    p_next.add_argument("folder")
    p_rep = sub.add_parser("report", help="each folder's code and confirmation; the worst corner")
    p_rep.add_argument("folders", nargs="+", help="one folder per die or corner, named after it")
    p_rep.add_argument("--out", required=True, help="the report file (written only on success)")
    p_rep.add_argument("--source", default="", help="a line saying where the files came from")
    args = parser.parse_args(argv)
    try:
        if args.cmd == "next":
            nxt = next_measurement(args.folder)
            if nxt is None:
                print("done: all five files are there")
            else:
                print(f"file = {nxt[0]}")
                print(f"code = {nxt[1]}")
            return 0
        names = [Path(f).resolve().name for f in args.folders]
        dup = sorted({n for n in names if names.count(n) > 1})
        if dup:
            raise TrimFileError(f"two folders named {dup[0]}: each corner needs its own name")
        check_out_path(args.out)
        results = [evaluate_corner(f, n) for f, n in zip(args.folders, names)]
        write_report(results, args.out, args.source)
    except (TrimFileError, OSError) as exc:
        print(f"trim: error: {exc}", file=sys.stderr)
        return 2
    for r in sorted(results, key=lambda r: r.name):
        print(f"{r.name}: code {r.code}, S11 {r.s11_confirm_db:.2f} dB, "
              f"{'out of range' if r.out_of_range else 'in range'}, "
              f"confirmation {'pass' if r.confirmed else 'fail'}")
    worst = worst_corner(results)
    print(f"worst corner: {worst.name} (S11 {worst.s11_confirm_db:.2f} dB)")
    return 0 if all(r.trimmed for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
