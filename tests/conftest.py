"""Shared helpers: the project root on the import path, and a writer of wrdata-format files."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def write_wrdata(path: Path, columns: dict) -> Path:
    """Write columns as ngspice wrdata does: names first, complex columns as real then imaginary."""
    names, cols = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            cols += [values.real, values.imag]
        else:
            names.append(name)
            cols.append(values.astype(float))
    lines = [" " + "".join(f"{n:<18s}" for n in names)]
    for row in np.column_stack(cols):
        lines.append(" " + "".join(f"{x: .10e}  " for x in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def wrdata_writer():
    return write_wrdata


@pytest.fixture
def root():
    return ROOT
