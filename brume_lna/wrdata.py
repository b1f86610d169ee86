# ------------------------------------------------------------------
# wrdata.py - strict reader of ngspice wrdata files
# ------------------------------------------------------------------
"""Reader for ngspice ``wrdata`` files written with ``wr_singlescale`` and ``wr_vecnames``.

The first line names the columns. The first column is the scale (time or frequency). A complex
vector takes two adjacent columns under the same name, real part then imaginary part; a name that
stands alone is a real vector. Every defect raises :class:`WrdataError` with the file, line and
column: a missing or empty file, a line with another number of columns, a blank line between
rows (a second block), a token that is not a number, NaN or infinity, a name used twice apart,
and a column asked for that the file does not hold.
"""

from __future__ import annotations

import re
from pathlib import Path

import numpy as np

__all__ = ["WrdataError", "Wrdata", "read_wrdata", "strictly_increasing"]

# ngspice's plain decimal number
_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NUMBER_RE = re.compile(_NUMBER)
# First token not a number
_BAD_TOKEN_RE = re.compile(r"(?<!\S)(?!" + _NUMBER + r"(?!\S))\S+")
_NON_FINITE = {"nan", "-nan", "+nan", "inf", "-inf", "+inf", "infinity", "-infinity", "+infinity"}


class WrdataError(ValueError):
    """A wrdata file that cannot be read, or lacks what was asked of it."""


class Wrdata:
    """Named columns of one wrdata file: real ``float64`` or ``complex128`` arrays."""

    def __init__(self, path: Path, columns: dict[str, np.ndarray]):
        self.path = path
        self._columns = columns
        self.names = list(columns)
        self.scale_name = self.names[0]

    @property
    def scale(self) -> np.ndarray:
        """The first column: time or frequency."""
        return self._columns[self.scale_name]

    def __contains__(self, name: object) -> bool:
        return name in self._columns

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self._columns:
            raise WrdataError(
                f"{self.path}: no column '{name}'; the file holds: {', '.join(self.names)}"
            )
        return self._columns[name]

    def real(self, name: str) -> np.ndarray:
        """A column that must be real (one column in the file)."""
        col = self[name]
        if np.iscomplexobj(col):
            raise WrdataError(f"{self.path}: column '{name}' is complex where a real one is needed")
        return col

    def __len__(self) -> int:
        return len(self.scale)

    def __repr__(self) -> str:
        return f"Wrdata({str(self.path)!r}, {len(self)} rows, {self.names})"


def _describe_token(token: str) -> str:
    if token.lower() in _NON_FINITE:
        return f"'{token}' is not a finite number"
    return f"'{token}' is not a number"


def read_wrdata(path: str | Path, require: tuple[str, ...] | list[str] = ()) -> Wrdata:
    """Read ``path``; ``require`` lists names that must be present (else :class:`WrdataError`)."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii", errors="strict")
    except FileNotFoundError:
        raise WrdataError(f"{path}: file not found") from None
    except IsADirectoryError:
        raise WrdataError(f"{path}: is a directory, not a wrdata file") from None
    except UnicodeDecodeError as exc:
        raise WrdataError(f"{path}: not a text file ({exc.reason} at byte {exc.start})") from None
    except OSError as exc:
        raise WrdataError(f"{path}: cannot be read ({exc.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WrdataError(f"{path}: empty file")

    names = lines[0].split()
    if _NUMBER_RE.fullmatch(names[0]) or names[0].lower() in _NON_FINITE:
        raise WrdataError(
            f"{path}: line 1 holds numbers, not column names (write with 'set wr_vecnames')"
        )
    ncol = len(names)
    body = lines[1:]
    if not body:
        raise WrdataError(f"{path}: no data rows under the column names")

    # Repeated name: complex column
    groups: list[tuple[str, int, bool]] = []  # (name, first column, is complex)
    seen: set[str] = set()
    i = 0
    while i < ncol:
        name = names[i]
        if name in seen:
            raise WrdataError(
                f"{path}: column name '{name}' appears again at column {i + 1}, not beside its pair"
            )
        seen.add(name)
        if i + 1 < ncol and names[i + 1] == name:
            if i + 2 < ncol and names[i + 2] == name:
                raise WrdataError(f"{path}: column name '{name}' appears three times in a row")
            if i == 0:
                raise WrdataError(
                    f"{path}: the scale '{name}' takes two columns (write with 'set wr_singlescale')"
                )
            groups.append((name, i, True))
            i += 2
        else:
            groups.append((name, i, False))
            i += 1

    for lineno, line in enumerate(body, start=2):
        n = len(line.split())
        if n != ncol:
            if n == 0:
                raise WrdataError(
                    f"{path}: line {lineno} is blank between rows; a file of several blocks "
                    "(a sweep or several plots) is not read"
                )
            raise WrdataError(
                f"{path}: line {lineno} has {n} columns where the names give {ncol}"
            )

    joined = "\n".join(body)
    bad = _BAD_TOKEN_RE.search(joined)
    if bad:
        lineno = joined.count("\n", 0, bad.start()) + 2
        column = len(joined[joined.rfind("\n", 0, bad.start()) + 1 : bad.start()].split()) + 1
        raise WrdataError(
            f"{path}: line {lineno}, column {column} ('{names[column - 1]}'): "
            f"{_describe_token(bad.group())}"
        )

    table = np.array(joined.split(), dtype=np.float64).reshape(len(body), ncol)
    finite = np.isfinite(table)
    if not finite.all():
        row, col = np.argwhere(~finite)[0]
        token = body[row].split()[col]
        raise WrdataError(
            f"{path}: line {row + 2}, column {col + 1} ('{names[col]}'): "
            f"'{token}' is out of the range of a finite number"
        )

    columns: dict[str, np.ndarray] = {}
    for name, first, is_complex in groups:
        if is_complex:
            columns[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            columns[name] = table[:, first].copy()

    data = Wrdata(path, columns)
    for name in require:
        data[name]  # raises with the list of names held
    return data


def strictly_increasing(data: Wrdata, what: str) -> np.ndarray:
    """The scale, checked to rise strictly from row to row."""
    scale = data.real(data.scale_name)
    steps = np.diff(scale)
    if steps.size and not (steps > 0).all():
        k = int(np.argmax(~(steps > 0)))
        raise WrdataError(
            f"{data.path}: {what} '{data.scale_name}' does not rise at line {k + 3} "
            f"({scale[k]:.10e} then {scale[k + 1]:.10e})"
        )
    return scale
