# ------------------------------------------------------------------
# run_verdict.py - make run's verdict against signoff/pending
# ------------------------------------------------------------------
"""The verdict of `make run`: the rows that its `signoff sim` runs missed, against signoff/pending.

    python3 -m brume_lna.run_verdict LOG... --table TABLE... --pending signoff/pending --name brume_lna

Each LOG is what one `signoff sim` printed (both streams), each TABLE its spec/table.md, in the
same order. signoff sim judges every row it runs and prints `row NAME, STATUS: TEXT` for each, then a closing line that starts
`Not a sign-off.`; this module only compares those verdicts with the open items of signoff/pending
(keys NAME:spec:ROW, or NAME:spec for every row, with * in NAME and ROW), as `signoff run` does
for its OPEN verdict. It prints each missed row that stands on the list plainly, with the
list's reason, and exits

    0  when every missed row stands on the list (or none is missed),
    1  when a row is missed and not on the list, a row is not measured (a run that failed), a
       bench's run failed, or signoff sim did not reach its closing line (a crash),
    2  when an input is missing or garbled: no row lines, a status it does not know, a table
       whose rows or statuses disagree with the log.
"""

from __future__ import annotations

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass
from pathlib import Path

__all__ = ["VerdictError", "Row", "read_rows", "read_table", "read_pending", "failed_runs",
           "judge", "main"]

CLOSING = "Not a sign-off."
_ROW = re.compile(r"^row ([\w.+-]+), ([a-z ]+): (.*)$")
_STATUS = re.compile(r"^(met|missed|measured|not measured)( on the schematic)?$")
# Bench line: figures or reason
_BENCH = re.compile(r"^([a-z]\w*) ([^:]+?)( mismatch)?: (.*)$")
_FIGURE = re.compile(r"^\w+=\S+$")
_TABLE_STATUS = re.compile(r"^((?:met|missed|measured|not measured)(?: on the schematic)?)"
                           r"( \(stretch\))?$")


class VerdictError(ValueError):
    """A missing or garbled input."""


@dataclass
class Row:
    name: str
    status: str          # met, missed, measured, not measured
    schematic: bool      # signoff's ' on the schematic'
    text: str            # signoff's words after the status
    stretch: bool = False  # a stretch row (the table says so), which gates nothing


def _text(path: Path, what: str) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise VerdictError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise VerdictError(f"{path}: {what} cannot be read ({exc})") from None


def read_rows(log: str) -> tuple[list[Row], bool]:
    """The row lines of signoff sim's output, in order, and whether it reached its closing line
    (its last line that is not empty)."""
    rows = []
    for line in log.splitlines():
        if match := _ROW.match(line):
            status = _STATUS.match(match[2])
            if not status:
                raise VerdictError(f"row {match[1]}: status '{match[2]}' is not one signoff prints")
            rows.append(Row(match[1], status[1], bool(status[2]), match[3]))
    lines = [line for line in log.splitlines() if line.strip()]
    closed = bool(lines) and lines[-1].startswith(CLOSING)
    return rows, closed


def failed_runs(log: str) -> list[str]:
    """The summary lines of benches whose runs failed: a bench line that is not a list of
    name=value figures."""
    failed = []
    for line in log.splitlines():
        if line.startswith("row ") or line.startswith(CLOSING):
            continue
        match = _BENCH.match(line)
        if not match:
            continue
        parts = match[4].split(", ")
        if parts and (tail := re.fullmatch(r"(.*) and \d+ more", parts[-1])):
            parts[-1] = tail[1]
        if not all(_FIGURE.match(part) for part in parts):
            failed.append(line)
    return failed


def _cells(line: str) -> list[str]:
    """A Markdown table line's cells; an escaped pipe (\\|) stays inside its cell."""
    inner = line.strip()
    if not (inner.startswith("|") and inner.endswith("|")):
        raise VerdictError(f"not a table line: {line!r}")
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", inner[1:-1])]


def read_table(text: str) -> list[tuple[str, bool]]:
    """The Status column of signoff's table.md, row by row: (the status as the log prints it,
    whether the row is a stretch row, which gates nothing)."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise VerdictError("the table has no header")
    head = _cells(lines[0])
    if "Status" not in head:
        raise VerdictError("the table has no Status column")
    at = head.index("Status")
    statuses = []
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(head):
            raise VerdictError(f"a table line with {len(cells)} cells for {len(head)}: {line!r}")
        match = _TABLE_STATUS.match(cells[at])
        if not match:
            raise VerdictError(f"a status the table should not hold: {cells[at]!r}")
        statuses.append((match[1], bool(match[2])))
    return statuses


def read_pending(text: str) -> dict[str, str]:
    """signoff/pending's keys with colons (NAME:CHECK or NAME:CHECK:ITEM), each with its reason."""
    keys = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if ":" in key:
            keys[key] = reason.strip()
    return keys


def pending_reason(row: str, name: str, pending: dict[str, str]) -> str | None:
    """The reason of the pending key that covers spec row `row` of configuration `name`."""
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) not in (2, 3) or parts[1] != "spec":
            continue
        if not fnmatch.fnmatchcase(name, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def judge(runs: list[tuple[str, str]], pending: str, name: str) -> tuple[int, list[str]]:
    """(exit status, lines to print) for the outputs of signoff sim runs, each (log, table)."""
    if not runs:
        raise VerdictError("no signoff sim run to judge")
    rows: list[Row] = []
    out = []
    status = 0
    for k, (log, table) in enumerate(runs, 1):
        mine, closed = read_rows(log)
        if not closed:
            out.append(f"make run: signoff sim (run {k}) did not reach its closing line "
                       "(a crash or an error)")
            return 1, out
        if not mine:
            raise VerdictError(f"no row lines in signoff sim's output (run {k})")
        statuses = read_table(table)
        printed = [row.status + " on the schematic" * row.schematic for row in mine]
        if [status for status, _ in statuses] != printed:
            raise VerdictError(f"the table's {len(statuses)} statuses disagree with the log's "
                               f"{len(mine)} row lines (run {k})")
        for row, (_, stretch) in zip(mine, statuses):
            row.stretch = stretch
        for line in failed_runs(log):
            out.append(f"FAIL: a run failed: {line}")
            status = 1
        rows += mine
    keys = read_pending(pending)
    for row in rows:
        if row.status == "not measured":
            out.append(f"FAIL: row {row.name} not measured: {row.text}")
            status = 1
        elif row.status == "missed" and row.stretch:
            out.append(f"stretch row {row.name} missed (it gates nothing): {row.text}")
        elif row.status == "missed":
            reason = pending_reason(row.name, name, keys)
            if reason is None:
                out.append(f"FAIL: row {row.name} missed and not on signoff/pending: {row.text}")
                status = 1
            else:
                out.append(f"OPEN: row {row.name} missed: {row.text}")
                out.append(f"      pending {name}:spec:{row.name}: {reason}")
    missed = sum(row.status == "missed" and not row.stretch for row in rows)
    if status:
        out.append("make run: FAIL (a run failed, or a miss is not on signoff/pending)")
    elif missed:
        out.append(f"make run: OPEN ({missed} of {len(rows)} rows missed, each on signoff/pending; "
                   "SIGNOFF OPEN is signoff run's word for it)")
    else:
        out.append(f"make run: every one of {len(rows)} rows met or measured")
    return status, out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m brume_lna.run_verdict", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("log", type=Path, nargs="+", help="a signoff sim's output, both streams")
    ap.add_argument("--table", type=Path, nargs="+", required=True,
                    help="its spec/table.md, in the logs' order")
    ap.add_argument("--pending", type=Path, required=True, help="signoff/pending")
    ap.add_argument("--name", required=True, help="the configuration's name (brume_lna)")
    args = ap.parse_args(argv)
    if len(args.log) != len(args.table):
        print(f"make run: FAIL: {len(args.log)} logs for {len(args.table)} tables")
        return 2
    try:
        runs = []
        for log_path, table_path in zip(args.log, args.table):
            log = _text(log_path, "signoff sim's output")
            _rows, closed = read_rows(log)
            runs.append((log, _text(table_path, "results table") if closed else ""))
        status, lines = judge(runs, _text(args.pending, "pending list"), args.name)
    except VerdictError as err:
        print(f"make run: FAIL: {err}")
        return 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
