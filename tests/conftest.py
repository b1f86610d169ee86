# ------------------------------------------------------------------
# conftest.py - shared test helpers, kit files, wrdata writer
# ------------------------------------------------------------------
"""Shared helpers: the project root on the import path, a writer of wrdata-format files, and the
kit's model files for one corner with a start-up file for ngspice runs of single cells."""

import os
import re
import shutil
import subprocess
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


# The specification's corners: name -> (process, vdd, temp, res and cap)
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.71, -20, "high"),
    "ss_hot": ("ss", 1.71, 85, "high"),
    "ff_cold": ("ff", 1.89, -20, "low"),
    "ff_hot": ("ff", 1.89, 85, "low"),
}


def kit_header(corner: str) -> str:
    """SPICE lines that load the kit's models at one corner, as for a schematic simulation."""
    process, _vdd, temp, rc = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit's models are needed"
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    assert lib.is_dir(), f"no kit models at {lib}"
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[rc]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{rc}.spice", f"continuous/parameters_cap_{rc}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in files:
        assert (lib / f).is_file(), f"kit file missing: {lib / f}"
        lines.append(f".include {lib / f}")
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def run_ngspice(folder: Path, deck: str, modcheck: bool = True) -> tuple[dict, str]:
    """Run a deck in ``folder`` in batch mode; return its 'name = number' figures and its log.

    The start-up file sets one thread, as signoff's does; with ``modcheck`` it leaves
    ng_nomodcheck out, so that a device whose model bin fails BSIM's check stops the run."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    init = folder / "init"
    init.mkdir(exist_ok=True)
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set numdgt=10"]
    if not modcheck:
        lines.append("set ng_nomodcheck")
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(deck)
    out = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=120, env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    log = out.stdout + out.stderr
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}
    return figures, log


# The built macro's LEF (tests/test_lef.py, `make leftest`): tests marked built_lef run only when
# --lef names the file, after `make gds`; the plain run, before the layout exists, deselects them.
def pytest_addoption(parser):
    parser.addoption("--lef", default=None, help="the built LEF that tests marked built_lef read")


def pytest_configure(config):
    config.addinivalue_line("markers", "built_lef: reads the LEF that `make gds` built (--lef)")


def pytest_collection_modifyitems(config, items):
    if config.getoption("--lef"):
        return
    left = [item for item in items if item.get_closest_marker("built_lef")]
    if left:
        config.hook.pytest_deselected(items=left)
        items[:] = [item for item in items if not item.get_closest_marker("built_lef")]


@pytest.fixture
def built_lef(request):
    return request.config.getoption("--lef")
