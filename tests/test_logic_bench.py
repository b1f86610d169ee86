# ------------------------------------------------------------------
# test_logic_bench.py - logic bench command on known answers
# ------------------------------------------------------------------
"""The logic bench's command (benches/logic.sh with benches/logic.sp) on known answers.

Each case runs the command on a copy of what it reads (rtl/, benches/logic*), in a run folder whose
start-up file loads a stand-in of the model's trim interface (tests/cases/trim_current.va), so the
bench's machinery is tested apart from the model's fit:
- the register as written: no failure, no unknown output;
- the stand-in weighing the bits in reverse: a failure at each of the 17 checkpoints whose code
  reads differently reversed (all but the 15 and the three 0s);
- the planted slip of tests/faults/lock_input_for_state.patch: the deck's count as measured here;
- two slips against the power-down rules, on copies of the RTL: trim following the code with no
  latch (a write while active lands at once), and pdc left without the reset (pdc = pd): the counts
  as measured here;
- RTL that does not compile, the vectors missing, the model missing: an error, no figures.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

# The checkpoints' expected codes in benches/logic.sp (the codes applied).
CODES = [8, 8, 8, 8, 8, 12, 15, 0, 0, 0, 5, 5, 5, 5, 5, 8, 8, 8, 10, 10, 10]


def _reverse(code):
    return int(f"{code:04b}"[::-1], 2)


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    out = tmp_path_factory.mktemp("osdi") / "trim_current.osdi"
    subprocess.run([openvaf, str(ROOT / "tests" / "cases" / "trim_current.va"), "-o", str(out)],
                   check=True, capture_output=True, timeout=60)
    return out


def _project(tmp_path, osdi):
    """A copy of what the command reads, and its run folder with a start-up file loading osdi."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", project / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", project / "benches" / "logic")
    for name in ("logic.sh", "logic.sp"):
        shutil.copy2(ROOT / "benches" / name, project / "benches" / name)
    run = tmp_path / "run"
    run.mkdir()
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    if osdi:
        lines.append(f"osdi '{osdi}'")
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")
    return project, run


def _run(project, run):
    env = dict(os.environ, SIGNOFF_DIR=str(run))
    env.pop("SPICE_USERINIT_DIR", None)
    out = subprocess.run(["bash", "benches/logic.sh"], cwd=project, env=env, capture_output=True,
                         text=True, timeout=300)
    figures = {k: int(v) for k, v in re.findall(r"^(\w+) = (\d+)$", out.stdout, re.M)}
    return out.returncode, figures, out.stdout + out.stderr


def test_the_register_passes(tmp_path, stand_in):
    project, run = _project(tmp_path, stand_in)
    code, figures, log = _run(project, run)
    assert code == 0, log
    assert figures == {"failures": 0, "unknown_outputs": 0, "cosim_failures": 0,
                       "reset_failures": 0}, log


def test_bits_read_in_reverse_fail_where_the_code_reads_differently(tmp_path, stand_in):
    project, run = _project(tmp_path, stand_in)
    deck = project / "benches" / "logic.sp"
    text = deck.read_text()
    assert "n_fixed={n_fixed} i_buf={i_buf})" in text
    deck.write_text(text.replace("n_fixed={n_fixed} i_buf={i_buf})",
                                 "n_fixed={n_fixed} i_buf={i_buf} reversed=1)"))
    expected = sum(1 for c in CODES if _reverse(c) != c)
    assert expected == 17
    code, figures, log = _run(project, run)
    assert code == 0, log
    assert figures["cosim_failures"] == expected, log
    assert figures["failures"] == expected and figures["unknown_outputs"] == 0, log


def test_the_planted_lock_slip_is_counted(tmp_path, stand_in):
    project, run = _project(tmp_path, stand_in)
    patch = ROOT / "tests" / "faults" / "lock_input_for_state.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True,
                   capture_output=True, timeout=60)
    code, figures, log = _run(project, run)
    assert code == 0, log
    # the write of 5 with lock is refused (taken at 190 ns: unlocked at 198 ns, code 0 at 218 ns)
    # and the write of 10 after it taken (5 to 10 from 238 to 298 ns); the write of 10 with lock
    # refused and the write of 5 after it taken (378 to 418 ns): 9 checkpoints. The reset test sees
    # the write of 3 with lock refused: unlocked while active, and 8 at the power-down: 2
    assert figures["cosim_failures"] == 9 and figures["reset_failures"] == 2, log
    assert figures["failures"] == 11 and figures["unknown_outputs"] == 0, log


def _rtl_slip(project, old, new):
    rtl = project / "rtl" / "lna_ctrl.sv"
    text = rtl.read_text()
    assert old in text
    rtl.write_text(text.replace(old, new))


def test_a_code_applied_while_active_is_counted(tmp_path, stand_in):
    project, run = _project(tmp_path, stand_in)
    _rtl_slip(project, "  always_latch begin\n    if (pdc) trim <= code;\n  end\n",
              "  assign trim = code;\n")
    code, figures, log = _run(project, run)
    assert code == 0, log
    # the writes of 3 and 12 while active (78, 98 ns) and of 5 with lock (198 ns) reach trim at
    # once; the reset test's write of 3 with lock while active: 1
    assert figures["cosim_failures"] == 3 and figures["reset_failures"] == 1, log
    assert figures["failures"] == 4 and figures["unknown_outputs"] == 0, log


def test_a_reset_that_does_not_power_down_is_counted(tmp_path, stand_in):
    project, run = _project(tmp_path, stand_in)
    _rtl_slip(project, "assign pdc = pd | ~rst_n;", "assign pdc = pd;")
    code, figures, log = _run(project, run)
    assert code == 0, log
    # pdc low in reset (18, 38, 318, 338 ns); trim unknown (7.5) until PD first rises (18 to
    # 98 ns); the reset while active leaves 5 on trim (318 to 358 ns): 8 checkpoints. The reset
    # test: pdc and trim unknown in reset with PD unknown (two checks, 5 bits each), trim unknown
    # until the first power-down (two checks, 4 bits), 7 checks with a wrong output
    assert figures["cosim_failures"] == 8 and figures["reset_failures"] == 7, log
    assert figures["failures"] == 15 and figures["unknown_outputs"] == 18, log


def test_rtl_that_does_not_compile_is_an_error(tmp_path, stand_in):
    project, run = _project(tmp_path, stand_in)
    rtl = project / "rtl" / "lna_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    code, figures, log = _run(project, run)
    assert code != 0 and not figures, log
    assert "does not compile" in log


def test_missing_vectors_are_an_error(tmp_path, stand_in):
    project, run = _project(tmp_path, stand_in)
    (project / "benches" / "logic" / "vectors.txt").unlink()
    code, figures, log = _run(project, run)
    assert code != 0 and not figures, log


def test_a_missing_model_is_an_error(tmp_path):
    project, run = _project(tmp_path, None)
    code, figures, log = _run(project, run)
    assert code != 0 and not figures, log
    assert "logic: ngspice" in log
