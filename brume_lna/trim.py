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

Each is a Touchstone 1-port file of S11 against frequency (any of RI, MA and DB; reference 50
ohm), whose comment lines say where and at which code it was measured, and how many points it has:

    ! plane: module input, fixture de-embedded
    ! code: 8
    ! points: 51
    # Hz S RI R 50

A file that names another plane, or none, is refused; so is a code other than the bisection's
next trial code (step 1 is always code 8), a point count other than the file's, a step file with
no point at 403 MHz (within 1 kHz), and a fifth file that does not cover 401 to 406 MHz in steps
of 0.5 MHz or less.

    python3 -m brume_lna.trim next DIR                  the file and code to measure next
    python3 -m brume_lna.trim report DIR... --out FILE  each die's code, and the worst by S11

`report` writes FILE only when every file of every folder was read; its exit status is 0 when each
die's code is in range and confirmed, 1 when the report was written and some die is out of range
or fails the confirmation, and 2 on an input error (a missing, empty, truncated, garbled or
unlabelled file, a wrong port count, a missing point or band), with nothing written.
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
    "format_report", "write_report", "main",
]

# The one plane a tester file may name: the module input, with the fixture de-embedded to it.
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

_NUMBER_RE = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_KEY_RE = re.compile(r"^!\s*(plane|code|points)\s*:\s*(.*?)\s*$", re.IGNORECASE)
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
        # the steps that touch the band, counting those that enter it from outside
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
        # |S11| floored at 1e-15 (-300 dB), so that a perfect match prints a number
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
        text = raw.decode("ascii")
    except UnicodeDecodeError as exc:
        raise TrimFileError(f"{path}: garbled: a byte that is not ASCII text at offset {exc.start}")
    if not text.endswith("\n"):
        raise TrimFileError(f"{path}: truncated: the last line has no line break")

    keys: dict[str, str] = {}
    option: str | None = None
    rows: list[tuple[float, float, float]] = []
    for lineno, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("!"):
            km = _KEY_RE.match(stripped)
            if km:
                key = km.group(1).lower()
                if key in keys:
                    raise TrimFileError(f"{path}:{lineno}: a second '{key}' line")
                keys[key] = km.group(2)
            continue
        body = stripped.split("!", 1)[0].strip()
        if body.startswith("#"):
            if option is not None:
                raise TrimFileError(f"{path}:{lineno}: a second option line")
            if rows:
                raise TrimFileError(f"{path}:{lineno}: the option line follows data")
            option = body
            continue
        if body.startswith("["):
            raise TrimFileError(f"{path}:{lineno}: a Touchstone 2 keyword; the tester writes "
                                "version 1 files")
        tokens = body.split()
        values = [_number(t) for t in tokens]
        if any(v is None for v in values):
            bad = tokens[values.index(None)]
            raise TrimFileError(f"{path}:{lineno}: garbled: '{bad}' is not a finite number")
        if len(values) != 3:
            n = len(values) - 1
            ports = math.isqrt(n // 2) if n > 0 and n % 2 == 0 else 0
            if ports > 1 and 2 * ports * ports == n:
                raise TrimFileError(f"{path}:{lineno}: {n // 2} S-parameters on a line, a "
                                    f"{ports}-port; the tester's S11 is a 1-port")
            raise TrimFileError(f"{path}:{lineno}: {len(values)} numbers where a 1-port line "
                                "has 3 (frequency and S11): truncated or garbled")
        rows.append((values[0], values[1], values[2]))

    if "plane" not in keys:
        raise TrimFileError(f"{path}: names no reference plane; it needs the comment line "
                            f"'! plane: {PLANE}'")
    plane = " ".join(keys["plane"].split())
    if plane.lower() != PLANE:
        raise TrimFileError(f"{path}: plane '{keys['plane']}' refused: the procedure takes S11 at "
                            f"'{PLANE}' only, with no line and no port extension")
    for key in ("code", "points"):
        if key not in keys:
            raise TrimFileError(f"{path}: no '! {key}:' line")
        if not re.fullmatch(r"\d+", keys[key]):
            raise TrimFileError(f"{path}: '! {key}: {keys[key]}' is not a whole number")
    file_code, points = int(keys["code"]), int(keys["points"])
    if not 0 <= file_code <= 15:
        raise TrimFileError(f"{path}: code {file_code} is outside 0 to 15")
    if code is not None and file_code != code:
        raise TrimFileError(f"{path}: measured at code {file_code}; the procedure asked for "
                            f"code {code}")
    if option is None:
        raise TrimFileError(f"{path}: no option line ('# Hz S RI R 50')")
    opt = option[1:].upper().split()
    units = {"HZ", "KHZ", "MHZ", "GHZ"}
    if (len(opt) != 5 or opt[0] not in units or opt[1] != "S" or opt[2] not in ("RI", "MA", "DB")
            or opt[3] != "R" or _number(opt[4]) is None):
        raise TrimFileError(f"{path}: option line '{option}' is not '# <unit> S <RI|MA|DB> R 50'")
    if float(opt[4]) != Z0_OHM:
        raise TrimFileError(f"{path}: reference {opt[4]} ohm; the procedure takes 50 ohm")
    if not rows:
        raise TrimFileError(f"{path}: no data")
    if len(rows) != points:
        raise TrimFileError(f"{path}: truncated or padded: {len(rows)} points where its header "
                            f"says {points}")
    freqs = np.array([r[0] for r in rows])
    if freqs[0] <= 0 or (np.diff(freqs) <= 0).any():
        raise TrimFileError(f"{path}: garbled: frequencies not positive and strictly increasing")

    try:
        net = skrf.Network(str(path))
    except Exception as exc:  # scikit-rf raises several kinds on a file it cannot read
        raise TrimFileError(f"{path}: garbled: scikit-rf cannot read it ({exc})") from None
    if net.nports != 1:
        raise TrimFileError(f"{path}: {net.nports} ports; the tester's S11 is a 1-port")
    f = np.asarray(net.f, dtype=float)
    s11 = np.asarray(net.s[:, 0, 0], dtype=complex)
    if len(f) != points:
        raise TrimFileError(f"{path}: scikit-rf reads {len(f)} points where the header says {points}")
    if not (np.isfinite(f).all() and np.isfinite(s11).all()):
        raise TrimFileError(f"{path}: garbled: a value that is not finite")
    if f[0] <= 0 or (np.diff(f) <= 0).any():
        raise TrimFileError(f"{path}: garbled: frequencies not positive and strictly increasing")
    if not np.allclose(net.z0, Z0_OHM):
        raise TrimFileError(f"{path}: reference impedance is not 50 ohm")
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
    # An end code is out of range when the fifth D has the sign of every step's: all kept (D < 0)
    # and still negative at 15, or none kept and still non-negative at 0.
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


def write_report(results: list[CornerResult], out: str | Path, source: str = "") -> Path:
    """Write the report whole or not at all (a temporary file renamed into place)."""
    out = Path(out)
    text = format_report(results, source)
    fd, tmp = tempfile.mkstemp(prefix=f".{out.name}.", dir=out.parent if str(out.parent) else ".")
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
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
        if not Path(args.out).resolve().parent.is_dir():
            raise TrimFileError(f"{args.out}: its folder does not exist")
        results = [evaluate_corner(f, n) for f, n in zip(args.folders, names)]
    except (TrimFileError, OSError) as exc:
        print(f"trim: error: {exc}", file=sys.stderr)
        return 2
    write_report(results, args.out, args.source)
    for r in sorted(results, key=lambda r: r.name):
        print(f"{r.name}: code {r.code}, S11 {r.s11_confirm_db:.2f} dB, "
              f"{'out of range' if r.out_of_range else 'in range'}, "
              f"confirmation {'pass' if r.confirmed else 'fail'}")
    worst = worst_corner(results)
    print(f"worst corner: {worst.name} (S11 {worst.s11_confirm_db:.2f} dB)")
    return 0 if all(r.trimmed for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
