# ------------------------------------------------------------------
# records.py - Monte Carlo and crossings records from signoff sim
# ------------------------------------------------------------------
"""The Monte Carlo and crossings records of brume-lna, written from what `signoff sim` leaves.

    python3 -m brume_lna.records mc CASE_DIR --config CONFIG --samples N --out docs/mc.md
    python3 -m brume_lna.records crossings CASE_DIR... --out docs/crossings.md

`make mc` and `make crossings` run the simulations and then this writer; nothing here runs a
simulation or judges a row. Each CASE_DIR is one `signoff sim` call, as the Makefile leaves it:

    command   the command line, one line (its --out is CASE_DIR/sim)
    stdout    what the command printed, both streams
    exit      its exit code
    seconds   its wall time in seconds
    sim/      its --out folder: spec/values.csv (row, where, value, unit, netlist) and one folder
              a run, spec/BENCH/POINT/ with run.log (ngspice) and post.log (the bench's post)

signoff's verdict on each row is taken as it printed it (`row NAME, STATUS: TEXT`), and its value
from values.csv; a run's figures from the summary line that signoff printed for it or, for the
samples of the Monte Carlo, from each run's logs (`name = number` lines). The limits, the
corners a row is held at, and which netlist lna_core is simulated from are read from the
configuration (a layout, extracted, parasitics or netlist key on lna_core means it is not the
schematic).

A file that is missing, a line that can't be read, a figure that is not a number, a row or a run
that the command's output does not account for: each raises RecordError, and no record is written.
A run that signoff itself reports as failed is written into the record as failed, and makes the
command exit 1, as does a missed row.
"""

from __future__ import annotations

import argparse
import csv
import math
import re
import shlex
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

__all__ = ["RecordError", "Case", "read_case", "read_config", "netlist_of", "log_figures",
           "spread", "worst_case", "mc_record", "crossings_record", "main"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_ROW_LINE = re.compile(r"^row ([\w.+-]+), ([a-z ]+): (.*)$")
_BENCH_LINE = re.compile(r"^(\w+) ([^:]+?)( mismatch)?: (.*)$")
_SUMMARY_PART = re.compile(rf"^(\w+)=(none|{NUMBER}(?:\.\.{NUMBER}\(sigma [^)]*\))?)$")
_FAILED_RUNS = re.compile(r"^(\d+) of (\d+) runs failed: ")
_STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?$")
FOOTER = "Not a sign-off. "
THE_CELL = "lna_core"
NETLIST_KEYS = ("layout", "extracted", "parasitics", "netlist")


class RecordError(ValueError):
    """An input of a record that is missing, garbled, or disagrees with another."""


# ---------------------------------------------------------------- inputs

def _text(path: Path, what: str) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RecordError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise RecordError(f"{path}: {what} cannot be read ({exc})") from None


def _number(word: str, where: str) -> float:
    if not re.fullmatch(NUMBER, word):
        raise RecordError(f"{where}: '{word}' is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise RecordError(f"{where}: '{word}' is not finite")
    return value


def read_config(path: str | Path) -> dict:
    """A signoff configuration with its includes (paths from the project's root, the current folder):
    lists of tables add up, tables merge."""
    path = Path(path)
    try:
        data = tomllib.loads(_text(path, "configuration"))
    except tomllib.TOMLDecodeError as exc:
        raise RecordError(f"{path}: not TOML ({exc})") from None
    merged: dict = {}
    includes = data.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        _merge(merged, read_config(name))
    _merge(merged, data)
    return merged


def _merge(into: dict, more: dict) -> None:
    for key, value in more.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            _merge(into[key], value)
        else:
            into[key] = value


def netlist_of(config: dict, cell: str = THE_CELL) -> str:
    """'schematic', or 'extracted' where the cell has a layout key (or extracted, parasitics,
    netlist: what signoff simulates in its place)."""
    keys = [key for key in NETLIST_KEYS if key in config.get("library", {})]
    keys += [key for entry in config.get("cell", []) if entry.get("name") == cell
             for key in NETLIST_KEYS if key in entry]
    return f"extracted ({', '.join(dict.fromkeys(keys))} key)" if keys else "schematic"


def log_figures(path: Path) -> dict[str, list[str]]:
    """Every `name = value` line of a log, in order: {lower-case name: [value words]}."""
    found: dict[str, list[str]] = {}
    for line in _text(path, "log").splitlines():
        if match := _FIGURE_LINE.match(line):
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def one_figure(figures: dict[str, list[str]], name: str, where: str) -> float:
    """The figure printed once (or always the same) under name; else RecordError."""
    words = figures.get(name)
    if not words:
        raise RecordError(f"{where}: no line '{name} = number'")
    values = {_number(word, f"{where}, {name}") for word in words}
    if len(values) > 1:
        raise RecordError(f"{where}: {name} printed {len(words)} different values")
    return values.pop()


@dataclass
class Bench:
    """What signoff printed for one bench at one point: its figures, or why its runs failed."""
    figures: dict = field(default_factory=dict)   # name -> the word signoff printed
    fault: str = ""
    failed_runs: int = 0
    runs: int = 1


@dataclass
class RowResult:
    name: str
    status: str          # met, missed, measured, not measured (with ' on the schematic')
    text: str            # signoff's words: the worst value and where, or why there is none
    values: list = field(default_factory=list)   # (where, value, unit, netlist) from values.csv


@dataclass
class Case:
    folder: Path
    command: str
    argv: list
    exit: int
    seconds: float
    ran: bool                   # signoff reached its closing line
    closing: str                # that line, or the output's last line
    benches: dict = field(default_factory=dict)   # (bench, point, mismatch) -> Bench
    rows: list = field(default_factory=list)      # RowResult, in signoff's order

    @property
    def name(self) -> str:
        return self.folder.name

    def option(self, flag: str, default: str = "") -> str:
        return self.argv[self.argv.index(flag) + 1] if flag in self.argv[:-1] else default

    def options(self, flag: str) -> list[str]:
        return [self.argv[i + 1] for i, word in enumerate(self.argv[:-1]) if word == flag]

    @property
    def config(self) -> str:
        return self.argv[2] if len(self.argv) > 2 else ""

    def bench(self, name: str, mismatch: bool = False) -> Bench:
        found = [one for (bench, _, seeded), one in self.benches.items() if bench == name and seeded == mismatch]
        if len(found) != 1:
            raise RecordError(f"{self.folder}/stdout: {len(found)} summary lines for bench {name}"
                              + " (mismatch)" * mismatch + ", where one is needed")
        return found[0]


def _summary(text: str, where: str) -> Bench:
    parts = text.split(", ")
    if parts and (tail := re.fullmatch(r"(.*) and \d+ more", parts[-1])):
        parts[-1] = tail[1]
    matches = [_SUMMARY_PART.match(part) for part in parts]
    if text and all(matches):
        return Bench(figures={match[1].lower(): match[2] for match in matches})
    if not text:
        raise RecordError(f"{where}: an empty summary")
    if failed := _FAILED_RUNS.match(text):
        return Bench(fault=text, failed_runs=int(failed[1]), runs=int(failed[2]))
    return Bench(fault=text, failed_runs=1)


def read_values(path: Path) -> dict[str, list[tuple]]:
    """signoff's values.csv: {row: [(where, value, unit, netlist)]}."""
    text = _text(path, "values.csv")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RecordError(f"{path}: the first line is not row,where,value,unit,netlist")
    found: dict[str, list[tuple]] = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != 5 or not line[0] or not line[1]:
            raise RecordError(f"{path}, line {number}: {len(line)} fields where 5 are needed")
        found.setdefault(line[0], []).append(
            (line[1], _number(line[2], f"{path}, line {number}"), line[3], line[4]))
    return found


def read_case(folder: str | Path, benches: list[str]) -> Case:
    """One `signoff sim` call as the Makefile leaves it (see the module's text)."""
    folder = Path(folder)
    command = _text(folder / "command", "command").strip()
    if not command or "\n" in command:
        raise RecordError(f"{folder}/command: one line is needed")
    argv = shlex.split(command)
    if argv[1:2] != ["sim"] or Path(argv[argv.index("--out") + 1] if "--out" in argv else "") != folder / "sim":
        raise RecordError(f"{folder}/command: not a `signoff sim ... --out {folder}/sim` command: {command}")
    exit_word = _text(folder / "exit", "exit code").strip()
    if not re.fullmatch(r"\d+", exit_word):
        raise RecordError(f"{folder}/exit: '{exit_word}' is not an exit code")
    seconds = _number(_text(folder / "seconds", "run time").strip(), f"{folder}/seconds")
    lines = [line for line in _text(folder / "stdout", "output").splitlines() if line.strip()]
    closing = [line for line in lines if line.startswith(FOOTER)]
    case = Case(folder, command, argv, int(exit_word), seconds, bool(closing),
                closing[-1] if closing else (lines[-1] if lines else "(no output)"))
    if not case.ran:
        if case.exit == 0:
            raise RecordError(f"{folder}: exit 0 but no closing line '{FOOTER}...'")
        return case
    for line in lines:
        if row := _ROW_LINE.match(line):
            if not _STATUS.match(row[2]):
                raise RecordError(f"{folder}/stdout: a row line with an unknown status: {line!r}")
            case.rows.append(RowResult(row[1], row[2], row[3]))
        elif (bench := _BENCH_LINE.match(line)) and bench[1] in benches:
            key = (bench[1], bench[2], bool(bench[3]))
            if key in case.benches:
                raise RecordError(f"{folder}/stdout: two summary lines for {bench[1]} {bench[2]}")
            case.benches[key] = _summary(bench[4], f"{folder}/stdout")
    if missing := [name for name in benches if not any(key[0] == name for key in case.benches)]:
        raise RecordError(f"{folder}/stdout: no summary line for bench {', '.join(missing)}")
    values = read_values(folder / "sim" / "spec" / "values.csv")
    names = [row.name for row in case.rows]
    if unknown := sorted(set(values) - set(names)):
        raise RecordError(f"{folder}: values.csv has rows that the output never judged: {', '.join(unknown)}")
    for row in case.rows:
        row.values = values.get(row.name, [])
        if (row.status != "not measured") != bool(row.values):
            raise RecordError(f"{folder}: row {row.name} is '{row.status}' with {len(row.values)} values in values.csv")
    return case


def check_exit(case: Case, rows: dict) -> None:
    """signoff sim exits 1 when a run failed or a binding row (as it ran them) was missed, else 0."""
    if not case.ran:
        return
    for row in case.rows:
        if row.name not in rows:
            raise RecordError(f"{case.folder}: row {row.name} is not in {case.config}")
    bad = any(bench.fault for bench in case.benches.values()) or any(
        row.status != "measured" and not row.status.startswith("met") and not rows[row.name].get("stretch")
        for row in case.rows)
    if bad != (case.exit != 0):
        raise RecordError(f"{case.folder}: exit {case.exit}, although "
                          + ("a run failed or a row was missed" if bad else "every run gave figures and every row was met"))


def netlist_checked(config: dict, cases: list[Case]) -> str:
    """The netlist that the configuration names, checked against what signoff says it simulated."""
    netlist = netlist_of(config)
    for case in cases:
        if case.ran:
            said = "schematic" if f"Schematic of {THE_CELL}" in case.closing else "extracted"
            if said != netlist.split(" ")[0]:
                raise RecordError(f"{case.folder}: the configuration gives a {netlist} {THE_CELL}, "
                                  f"and signoff said: {case.closing}")
            for row in case.rows:
                marks = {value[3] for value in row.values}
                if marks - {"schematic" if said == "schematic" else "configured"}:
                    raise RecordError(f"{case.folder}: row {row.name} has netlist {sorted(marks)} in values.csv")
    return netlist


# ---------------------------------------------------------------- figures

def spread(values: list[float]) -> dict:
    """n, least, greatest, mean and sigma (sample standard deviation) of two or more values."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(map(math.isfinite, values)):
        raise RecordError(f"a spread needs two or more finite values, not {values[:5]}")
    return {"n": len(values), "min": min(values), "max": max(values),
            "mean": statistics.fmean(values), "sigma": statistics.stdev(values)}


def margin(row: dict, value: float) -> float:
    """How far value lies inside the row's limits (negative: outside)."""
    bars = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    if not bars:
        raise RecordError(f"row {row.get('name', '?')} has no limit, so no case is its worst")
    return min(bars)


def worst_case(row: dict, found: list[tuple[str, float]]) -> tuple[str, float]:
    """(case, value) with the least margin to the row's limits; the first such in a tie."""
    if not found:
        raise RecordError(f"row {row.get('name', '?')}: no value to pick a worst from")
    return min(found, key=lambda pair: margin(row, pair[1]))


def limit_text(row: dict) -> str:
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"{sign} {row[key]:g}{unit}" for key, sign in (("min", ">="), ("max", "<=")) if key in row]
    return " and ".join(words) or "no limit"


def _g(value: float, digits: int = 4) -> str:
    return f"{value:.{digits}g}"


def _rows_of(config: dict) -> dict:
    return {row["name"]: row for row in config.get("spec", [])}


def _applies(row: dict, corner: str) -> str:
    """'' where the row binds at this corner, else why it doesn't."""
    if row.get("stretch"):
        return "stretch row: printed, gates nothing"
    if row.get("corners") and corner not in row["corners"]:
        return f"held at {', '.join(row['corners'])} only"
    return ""


# ---------------------------------------------------------------- Monte Carlo

MC_FIGURES = (  # (name in the record, bench, log, figure, decimals)
    ("trim code", "ac", "run.log", "trim_code", 0),
    ("gain at 403 MHz (dB)", "ac", "run.log", "gain_db", 3),
    ("S11, worst over 401 to 406 MHz (dB)", "ac", "run.log", "s11_max_db", 2),
    ("noise figure at 403 MHz (dB)", "noise", "post.log", "nf_db", 3),
)
NOMINAL_ROW = {"gain_db": "gain", "s11_max_db": "s11", "nf_db": "nf"}  # the plain run's row
MC_CHECKED = {"gain_db": "gain_mismatch", "s11_max_db": "s11_mismatch"}  # figure -> row in values.csv


def _point_folder(point: str) -> str:
    return re.sub(r"[^\w.+-]", "_", point)


def mc_record(case: Case, config: dict, samples: int) -> tuple[str, bool]:
    """(the text of docs/mc.md, whether every run gave its figures and every binding row was met)."""
    netlist = netlist_checked(config, [case])
    if not case.ran:
        raise RecordError(f"{case.folder}: the command stopped before any run: {case.closing}")
    corner = case.option("--corner")
    if case.option("--samples") != str(samples) or not corner:
        raise RecordError(f"{case.folder}/command: not --corner C --samples {samples}: {case.command}")
    rows = _rows_of(config)
    check_exit(case, rows)
    spec = case.folder / "sim" / "spec"
    per_sample: dict[str, dict[int, float]] = {figure: {} for _, _, _, figure, _ in MC_FIGURES}
    noise_codes: dict[int, float] = {}
    failed: dict[str, list[int]] = {"ac": [], "noise": []}
    for bench in ("ac", "noise"):
        told = case.bench(bench, mismatch=True)
        if told.runs != 1 and told.runs != samples:
            raise RecordError(f"{case.folder}/stdout: {bench} has {told.runs} runs, not {samples}")
        for sample in range(1, samples + 1):
            folder = spec / bench / _point_folder(f"{corner} sample {sample}")
            where = f"{bench} sample {sample}"
            try:
                logs = {log: log_figures(folder / log) for log in ("run.log", "post.log")}
                got = {figure: one_figure(logs[log], figure, where)
                       for _, source, log, figure, _ in MC_FIGURES if source == bench}
                code = one_figure(logs["run.log"], "trim_code", where)
            except RecordError:
                if not told.fault:
                    raise
                failed[bench].append(sample)
                continue
            for figure, value in got.items():
                per_sample[figure][sample] = value
            if bench == "noise":
                noise_codes[sample] = code
        if len(failed[bench]) != told.failed_runs:
            raise RecordError(f"{case.folder}: signoff reports {told.failed_runs} failed {bench} runs, "
                              f"and {len(failed[bench])} lack their figures")
    values = {row.name: row for row in case.rows}
    for figure, row_name in MC_CHECKED.items():
        if row_name not in values:
            raise RecordError(f"{case.folder}/stdout: no row {row_name}")
        csv_values = {int(re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where)[1]): value
                      for where, value, _, _ in values[row_name].values
                      if re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where)}
        for sample, value in per_sample[figure].items():
            if sample not in csv_values or not math.isclose(csv_values[sample], value, rel_tol=1e-9, abs_tol=1e-12):
                raise RecordError(f"{case.folder}: {figure} of sample {sample} is {value} in its log "
                                  f"and {csv_values.get(sample)} in values.csv ({row_name})")

    ok = not any(failed.values())
    lines = [
        "# brume-lna: Monte Carlo record (mismatch at typical)",
        "",
        "Generated by `make mc` (brume_lna/records.py, from the files that signoff sim left in "
        "build/mc/); not edited by hand. Rerun `make mc` to renew it.",
        "",
        f"- Command: `{case.command}`",
        f"- Netlist: {netlist} lna_core ({'no layout key on lna_core in ' + case.config if netlist == 'schematic' else 'from ' + case.config}); "
        f"signoff said: \"{case.closing.split(';')[0]}\".",
        f"- Corner {corner}; {samples} fixed-seed mismatch samples (signoff's samples 1 to {samples}, "
        f"--seed {case.option('--seed', 'not given')}; device mismatch drawn per instance from the kit's "
        "mismatch sections); each run does its bench's own trim search on its own sample, then measures.",
        f"- Run time: {case.seconds:.0f} s of wall time, at most {case.option('-j', '(all cores)')} ngspice "
        f"runs at once (-j), one thread each; exit code {case.exit}.",
        "",
        "## Spread over the samples",
        "",
        "| figure | bench | samples | min | max | mean | sigma | nominal (no mismatch) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, bench, _, figure, decimals in MC_FIGURES:
        found = list(per_sample[figure].values())
        if len(found) < 2:
            lines.append(f"| {name} | {bench} | {len(found)} | | | | | |")
            continue
        got = spread(found)
        if figure == "trim_code":
            plain = case.bench("ac").figures.get("trim_code", "")
        else:
            plain = next((f"{value:.{decimals}f}" for where, value, _, _ in values[NOMINAL_ROW[figure]].values
                          if where == corner), "") if NOMINAL_ROW[figure] in values else ""
        fmt = f".{decimals}f"
        lines.append(f"| {name} | {bench} | {got['n']} | {got['min']:{fmt}} | {got['max']:{fmt}} | "
                     f"{got['mean']:.{decimals + 2}f} | {got['sigma']:.{max(decimals, 1) + 1}f} | {plain} |")
    codes = per_sample["trim_code"]
    lines += ["", "## Trim codes found", "",
              "The ac bench's search on each sample (code: samples).", "",
              "| code | " + " | ".join(str(code) for code in range(16)) + " |",
              "|---" * 17 + "|",
              "| samples | " + " | ".join(str(sum(1 for value in codes.values() if value == code))
                                         for code in range(16)) + " |", ""]
    others = [value for value in codes.values() if value not in range(16)]
    if others:
        lines.append(f"Codes outside 0 to 15: {sorted(set(others))} (a fault of the search).")
    ends = sum(1 for value in codes.values() if value in (0, 15))
    lines.append(f"Samples whose search ended on code 0 or 15 (out of range, or at the end): {ends} of {len(codes)}.")
    same = sum(1 for sample, value in noise_codes.items() if codes.get(sample) == value)
    lines += ["", f"The noise bench's own search, on the sample with the same seed, found the same code in "
              f"{same} of {len(noise_codes)} samples"
              + (": the two benches' samples of one seed are not always the same die, so each spread above "
                 "is its own bench's." if same < len(noise_codes) else "."), ""]
    lines += ["## Rows judged in this run", "",
              "As signoff printed them (--samples sets every sample row to "
              f"{samples}); the rows with no samples ran once at {corner} without mismatch.", "",
              "| row | limit | signoff's verdict | worst, and where |", "|---|---|---|---|"]
    for row in case.rows:
        entry = rows.get(row.name, {})
        extra = f" ({entry['statistic']})" if entry.get("statistic") else ""
        lines.append(f"| {row.name}{extra} | {limit_text(entry)} | {row.status}"
                     f"{' (stretch)' * bool(entry.get('stretch'))} | {row.text} |")
    if not ok:
        lines += ["", "## Failed runs", ""]
        for bench, numbers in failed.items():
            if numbers:
                lines.append(f"- {bench}: {len(numbers)} of {samples} runs gave no figures (samples "
                             f"{', '.join(map(str, numbers[:20]))}{' ...' * (len(numbers) > 20)}): "
                             f"{case.bench(bench, True).fault}")
    missed = [row for row in case.rows if row.status.split(" on ")[0] in ("missed", "not measured")
              and not rows[row.name].get("stretch")]
    if missed:
        lines += ["", "## Rows missed", ""]
        lines += [f"- {row.name}: {row.status}, {row.text} (limit {limit_text(rows[row.name])})" for row in missed]
    return "\n".join(lines) + "\n", ok and not missed


# ---------------------------------------------------------------- crossings

def _about(case: Case, config: dict) -> str:
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    name = case.option("--corner")
    if name not in corners:
        raise RecordError(f"{case.folder}/command: corner '{name}' is not in {case.config}")
    corner = dict(corners[name])
    changes = dict(one.split("=", 1) for words in case.options("--at") for one in [words])
    for key in ("vdd", "temp"):
        if key in changes:
            corner[key] = float(changes.pop(key))
    words = [f"{corner['process']}", f"res {corner.get('res', 'typical')}", f"cap {corner.get('cap', 'typical')}",
             f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    words += [f"{key} = {value}" for key, value in changes.items()]
    return f"{name}: " + ", ".join(words)


def crossings_record(cases: list[Case], config_of, benches: list[str]) -> tuple[str, bool]:
    """(the text of docs/crossings.md, whether every run ran and every row that binds was met).

    config_of(path) reads the configuration that a case's command names."""
    configs = {case.config: config_of(case.config) for case in cases}
    netlists = {netlist_checked(configs[case.config], [case]) for case in cases}
    if len(netlists) != 1:
        raise RecordError(f"the cases ran on different netlists: {sorted(netlists)}")
    netlist = netlists.pop()
    total = sum(case.seconds for case in cases)
    lines = [
        "# brume-lna: crossings record",
        "",
        "Generated by `make crossings` (brume_lna/records.py, from the files that signoff sim left "
        "in build/crossings/); not edited by hand. Rerun `make crossings` to renew it.",
        "",
        "Each case is one `signoff sim` of the benches at one point outside the five locked corners "
        "(the specification's crossings: slow and cold; fast and hot at low supply; passives "
        "against transistors; and the board inductor's tolerance, Lext at 0.95x and 1.05x, finding "
        "R15 of the design review). The crossings of process with R and C are corners of "
        "crossings/brume_lna.crossings.toml, which includes signoff/brume_lna.toml, so the "
        "benches and rows are the project's own; the others are --at runs of the locked corners. "
        "signoff judges every row at the point that --corner gives, including the rows that the "
        "specification holds at fewer corners: those are marked and left out of the verdicts.",
        "",
        f"Netlist: {netlist} lna_core. Run time: {total:.0f} s of wall time in all, one case at a "
        f"time, at most {', '.join(sorted({case.option('-j', '(all cores)') for case in cases}))} ngspice "
        "runs at once (-j), one thread each.",
        "",
        "## Cases",
        "",
        f"| case | point | trim codes ({', '.join(benches)}) | rows met | rows missed | runs failed | wall time |",
        "|---|---|---|---|---|---|---|",
    ]
    table, misses, values_by_row = [], [], {}
    all_ok = True
    for case in cases:
        config = configs[case.config]
        rows = _rows_of(config)
        check_exit(case, rows)
        about = _about(case, config)
        corner = case.option("--corner")
        if not case.ran:
            all_ok = False
            lines.append(f"| {case.name} | {about} | | | | the command stopped | {case.seconds:.0f} s |")
            misses.append(f"- {case.name}: the command stopped before any run (exit {case.exit}): {case.closing}")
            continue
        codes, failed, ended = [], [], []
        for bench in benches:
            told = case.bench(bench)
            codes.append(told.figures.get("trim_code", "-"))
            if told.fault:
                failed.append(bench)
                misses.append(f"- {case.name}, {bench}: the run failed: {told.fault}")
            elif told.figures.get("trim_end") not in (None, "0"):
                ended.append(f"{bench} (code {told.figures.get('trim_code')})")
        if ended:
            misses.append(f"- {case.name}: the trim search ended at an end of its range (trim_end = 1) in "
                          f"{', '.join(ended)}: the crossing lies at or past the end of the trim's reach")
        met = missed = 0
        for row in case.rows:
            entry = rows[row.name]
            bench = entry["figure"].split(".")[0]
            why_not = _applies(entry, corner)
            lacking = f"none: the {bench} run failed" if bench in failed else row.text
            shown = "; ".join(f"{_g(value, 5)}" for _, value, _, _ in row.values) or lacking
            status = row.status.replace(" on the schematic", "")
            if why_not:
                status = f"{status} ({why_not})"
            elif status == "met":
                met += 1
            elif status in ("missed", "not measured"):
                missed += 1
                misses.append(f"- {case.name}, {bench}: row {row.name} {status} (limit {limit_text(entry)}): "
                              f"{'; '.join(f'{_g(value, 5)} {unit}'.strip() for _, value, unit, _ in row.values) or lacking}")
            if not why_not and row.values:
                values_by_row.setdefault(row.name, []).extend((case.name, value) for _, value, _, _ in row.values)
            table.append(f"| {case.name} | {bench} | {entry['figure'].split('.')[1]} | {shown} | "
                         f"{row.name} | {limit_text(entry)} | {status} |")
        all_ok &= not failed and not missed
        lines.append(f"| {case.name} | {about} | {', '.join(codes)} | {met} | {missed} | "
                     f"{', '.join(failed) or 0} | {case.seconds:.0f} s |")
    lines += ["", "## What missed or stopped working", ""]
    lines += misses or ["Nothing: every run gave its figures, every row that binds was met, and every trim "
                        "search ended inside the range."]
    lines += ["", "## Worst case of each row over the crossings", "",
              "| row | limit | worst | case |", "|---|---|---|---|"]
    rows_all = {name: row for config in configs.values() for name, row in _rows_of(config).items()}
    if not values_by_row:
        lines.append("| (none: no row that binds gave a value) | | | |")
    for name, found in values_by_row.items():
        where, value = worst_case(rows_all[name], found)
        shown = f"{_g(value, 5)} {rows_all[name].get('unit', '')}".strip()
        lines.append(f"| {name} | {limit_text(rows_all[name])} | {shown} | {where} |")
    lines += ["", "## Each figure", "",
              "Value as values.csv holds it; limit and verdict from the row as signoff judged it.", "",
              "| case | bench | figure | value | row | limit | verdict |", "|---|---|---|---|---|---|---|",
              *table]
    lines += ["", "## Commands and every figure printed", ""]
    for case in cases:
        lines += [f"### {case.name}", "", f"`{case.command}` (exit {case.exit}, {case.seconds:.0f} s)", ""]
        for (bench, point, _), told in case.benches.items():
            body = told.fault or ", ".join(f"{name} = {value}" for name, value in told.figures.items())
            lines.append(f"- {bench} at {point}: {body}")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n", all_ok


# ---------------------------------------------------------------- command line

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brume_lna.records", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="record", required=True)
    mc = sub.add_parser("mc", help="the Monte Carlo record")
    mc.add_argument("case")
    mc.add_argument("--samples", type=int, required=True)
    mc.add_argument("--out", required=True)
    cross = sub.add_parser("crossings", help="the crossings record")
    cross.add_argument("cases", nargs="+")
    cross.add_argument("--benches", default="ac,noise,supply,whole")
    cross.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.record == "mc":
            case = read_case(args.case, ["ac", "noise"])
            text, ok = mc_record(case, read_config(case.config), args.samples)
        else:
            cases = [read_case(folder, args.benches.split(",")) for folder in args.cases]
            text, ok = crossings_record(cases, read_config, args.benches.split(","))
    except RecordError as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"records: wrote {args.out}" + ("" if ok else "; a run failed or a row was missed (see the record)"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
