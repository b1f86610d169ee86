# ------------------------------------------------------------------
# trim_bench.py - trim procedure against a simulated tester
# ------------------------------------------------------------------
"""The command bench `trim` of brume-lna: the production procedure against a simulated tester.

signoff runs it once for each corner from the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER
(the corner's models, temperature and vdd) and $SIGNOFF_NETLIST (lna_core, extracted when the
configuration has its layout key) set:

    python3 -m brume_lna.trim_bench

The simulated tester is one ngspice run per measurement, each a deck written here that includes
the header, the netlist, the die's surroundings (benches/lib/around.spice: the 50 ohm source,
board, package, PTAT reference, the 0.3 pF next stage, 1 kohm on each logic pin) and
benches/lib/tester.ctl: at 27 C and 1.8 V, at the corner's process, res and cap, it sweeps S11 at
the module input over 401 to 406 MHz at the code asked for. scikit-rf writes each sweep as the
tester's Touchstone file (brume_lna.trim.write_tester_file), into $SIGNOFF_DIR/tester/CORNER/,
and the procedure (brume_lna.trim) asks for the next code from the files already there: four
bisection steps, then the fifth, confirming measurement at the final code. Its report goes to
$SIGNOFF_DIR/trim_report.txt. One more run, on the same netlist, is the benches' own search
(benches/lib/trim_search.ctl), for comparison.

It prints only figures:
    code            the code the procedure picks (stretch row trim_code)
    s11_confirm_db  the greatest S11 over 401 to 406 MHz in the fifth measurement
    out_of_range    1 where the code is an end code with the crossing beyond it, else 0
    search_code     the code that benches/lib/trim_search.ctl finds on the same netlist

The exit status is non-zero, with the reason on stderr, when a simulation fails (ngspice's exit
status, its log, a missing or short output) or the procedure refuses a file.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import trim
from .wrdata import WrdataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib"
NGSPICE_TIMEOUT_S = 600
SWEEP_POINTS = 51                  # tester.ctl: ac lin 51 401e6 406e6

# Log lines that void a run; ngspice exits 0 after many of them.
_LOG_FAILURE_RE = re.compile(
    r"error|abort|singular|too small|converge|not found|unknown|can't|cannot|fatal|fail|"
    r"warning|unable", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable output."""


def _deck(title: str, header: Path, netlist: Path, control: list[str]) -> str:
    # Header last: the later .param wins, so --at values hold.
    lines = [f"* {title} (written by brume_lna.trim_bench)",
             f".include {netlist}",
             f".include {LIB / 'around.spice'}",
             f".include {LIB / 'drivers.spice'}",
             f".include {header}",
             "Vdd vdd 0 dc {vdd}",
             "Vsrc src 0 dc 0 ac 2",
             "Vpd pdd 0 dc 0",
             ".control",
             *control,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(work: Path, name: str, deck: str) -> str:
    """Run deck ``name``.sp in ``work``; return its log, or raise SimulationError."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on PATH")
    sp, log_path = work / f"{name}.sp", work / f"{name}.log"
    sp.write_text(deck)
    try:
        # One thread, OpenMP too
        proc = subprocess.run([ngspice, "-b", sp.name], cwd=work, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=NGSPICE_TIMEOUT_S,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{sp}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    log_path.write_text(proc.stdout)
    if proc.returncode != 0:
        raise SimulationError(f"{sp}: ngspice exited {proc.returncode} (log {log_path})")
    bad = [line for line in proc.stdout.splitlines() if _LOG_FAILURE_RE.search(line)]
    if bad:
        raise SimulationError(f"{sp}: the log reports '{bad[0].strip()}' (log {log_path})")
    return proc.stdout


def _figure(log: str, name: str, path: Path) -> float:
    found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"{path}: {len(found)} lines '{name} = ...' where one is expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{path}: {name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise SimulationError(f"{path}: {name} = {found[0]} is not finite")
    return value


def measure(work: Path, header: Path, netlist: Path, folder: Path, file: str, code: int,
            corner: str) -> Path:
    """One tester measurement at ``code``: an ngspice run, then the Touchstone file ``file``."""
    step = Path(file).stem
    wrfile = f"{step}_s11.txt"
    (work / wrfile).unlink(missing_ok=True)
    deck = _deck(f"brume-lna simulated tester, {corner}: {step} at code {code}", header, netlist,
                 [f"set apply = {code}", f"set wrfile = {wrfile}", f".include {LIB / 'tester.ctl'}"])
    log = run_ngspice(work, step, deck)
    _figure(log, "tester_ibias_ua", work / f"{step}.log")
    try:
        data = read_wrdata(work / wrfile, require=("frequency", "s11"))
    except WrdataError as exc:
        raise SimulationError(f"{step}: {exc}") from None
    f, s11 = data["frequency"], data["s11"]
    if len(f) != SWEEP_POINTS or not np.iscomplexobj(s11):
        raise SimulationError(f"{work / wrfile}: {len(f)} points of "
                              f"{'complex' if np.iscomplexobj(s11) else 'real'} S11; expected "
                              f"{SWEEP_POINTS} complex points")
    return trim.write_tester_file(
        folder / file, f, s11, code,
        header=f"brume-lna simulated tester (brume_lna.trim_bench): corner {corner}, 27 C, 1.8 V\n"
               f"netlist: {netlist}")


def search_code(work: Path, header: Path, netlist: Path, corner: str) -> int:
    """The code that the benches' search (benches/lib/trim_search.ctl) finds on this netlist."""
    deck = _deck(f"brume-lna trim search of the benches, {corner}", header, netlist,
                 [f".include {LIB / 'trim_search.ctl'}"])
    log = run_ngspice(work, "search", deck)
    value = _figure(log, "trim_code", work / "search.log")
    if value != int(value) or not 0 <= value <= 15:
        raise SimulationError(f"{work / 'search.log'}: trim_code = {value} is not a code")
    return int(value)


def main() -> int:
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    except KeyError as exc:
        print(f"trim_bench: error: {exc.args[0]} is not set (signoff runs this bench)",
              file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    work = Path(env["SIGNOFF_DIR"]).resolve()
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    folder = work / "tester" / corner
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        while (nxt := trim.next_measurement(folder)) is not None:
            file, code = nxt
            measure(work, header, netlist, folder, file, code, corner)
        result = trim.evaluate_corner(folder, corner)
        trim.write_report([result], work / "trim_report.txt",
                          source=f"simulated tester (brume_lna.trim_bench) on {netlist}")
        found = search_code(work, header, netlist, corner)
    except (SimulationError, trim.TrimFileError, OSError) as exc:
        print(f"trim_bench: error: {exc}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"s11_confirm_db = {result.s11_confirm_db:.4f}")
    print(f"out_of_range = {int(result.out_of_range)}")
    print(f"search_code = {found}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
