"""The trim register as kit cells (brume_lna.logic_cells, cells/lna_ctrl.spice, cells/brume_lna.spice)
and the reset test of the logic bench.

- The writer orders each instance's nodes by the cell's SPICE ports, not by the netlist's pin
  order, puts the power pins on the rails, and refuses a netlist it cannot write faithfully.
- The committed cells/lna_ctrl.spice equals a fresh synthesis (Yosys and the kit needed).
- The macro top at tt (tests/cases/brume_lna_top.sp, transistors): code 8 and pdc high at the
  operating point with reset held; a code written with lock at 50 MHz while the amplifier runs,
  held off trim until PD rises; a later write refused; a reset while active raising pdc and
  setting code 8 at once.
- The reset test (benches/logic/lna_ctrl_reset_tb.sv) catches an output left out of the reset and a
  wrong reset code, on copies of the RTL.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from brume_lna import logic_cells
from brume_lna.logic_cells import CellsError, spice_netlist, subckt_ports
from conftest import ROOT, kit_header, run_ngspice

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SPICE = """* two cells
.subckt cell_a A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=1
.ends
.subckt cell_ff CLK D
+ RESET_B VGND VNB VPB VPWR Q
.ends
"""


def _netlist(cells):
    """A Yosys-style JSON netlist of lna_ctrl's ports (bits 2..16), with the given cells."""
    ports, bit = {}, 2
    for name, width, direction in [("clk", 1, "input"), ("rst_n", 1, "input"), ("we", 1, "input"),
                                   ("lock", 1, "input"), ("pd", 1, "input"), ("d", 4, "input"),
                                   ("trim", 4, "output"), ("locked", 1, "output"),
                                   ("pdc", 1, "output")]:
        ports[name] = {"direction": direction, "bits": list(range(bit, bit + width))}
        bit += width
    return {"modules": {"lna_ctrl": {"ports": ports, "cells": cells,
                                     "netnames": {"_20_": {"bits": [20]}}}}}


def test_subckt_ports_joins_continuations():
    ports = subckt_ports(SPICE)
    assert ports == {"cell_a": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
                     "cell_ff": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]}


def test_nodes_follow_the_spice_port_order():
    # The netlist lists the pins Y, B, A (Liberty's order): SPICE wants A B ... Y.
    cells = {"$u1": {"type": "cell_a", "connections": {"Y": [20], "B": [4], "A": [5]}},
             "$u0": {"type": "cell_ff",
                     "connections": {"Q": [12], "RESET_B": [3], "D": [20], "CLK": [2]}}}
    text = spice_netlist(_netlist(cells), subckt_ports(SPICE), header="* head")
    lines = text.splitlines()
    assert lines[0] == "* head"
    assert lines[1] == (".subckt lna_ctrl clk rst_n we lock pd d0 d1 d2 d3 trim0 trim1 trim2 "
                        "trim3 locked pdc vdd vss")
    # instances in name order; rst_n is bit 3, trim[1] bit 12
    assert lines[2] == "X0 clk n_20 rst_n vss vss vdd vdd trim1 cell_ff"
    assert lines[3] == "X1 lock we vss vss vdd vdd n_20 cell_a"
    assert lines[4] == ".ends lna_ctrl"


@pytest.mark.parametrize("cells, message", [
    ({"$u": {"type": "cell_x", "connections": {"A": [2]}}}, "no .subckt cell_x"),
    ({"$u": {"type": "cell_a", "connections": {"A": [2], "Y": [20]}}}, "pins"),
    ({"$u": {"type": "cell_a", "connections": {"A": [2], "B": ["1"], "Y": [20]}}}, "tied"),
    ({"$u": {"type": "cell_a", "connections": {"A": [2, 3], "B": [4], "Y": [20]}}}, "2 bits"),
])
def test_a_netlist_that_cannot_be_written_is_refused(cells, message):
    with pytest.raises(CellsError, match=message):
        spice_netlist(_netlist(cells), subckt_ports(SPICE))


def test_other_ports_are_refused():
    netlist = _netlist({})
    netlist["modules"]["lna_ctrl"]["ports"]["d"]["bits"] = [6, 7, 8]
    with pytest.raises(CellsError, match="ports"):
        spice_netlist(netlist, subckt_ports(SPICE))


def test_committed_cells_equal_a_fresh_synthesis(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit is needed"
    fresh = logic_cells.generate(ROOT, Path(pdk), tmp_path)
    committed = (ROOT / "cells" / "lna_ctrl.spice").read_text()
    assert committed == fresh, "cells/lna_ctrl.spice is stale: run make cells"
    # every instance is a kit cell on both rails, none from the dont_use families
    for line in committed.splitlines():
        if line.startswith("X"):
            assert re.search(r" vss vss vdd vdd .*sky130_fd_sc_hd__\w+$", line), line
            assert not re.search(r"lpflow|probe|clkdly|dlygate", line), line


def test_macro_top_resets_to_8_and_applies_a_locked_write_at_power_down(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit is needed"
    (tmp_path / "hdr.spice").write_text(kit_header("tt"))
    deck = (ROOT / "tests" / "cases" / "brume_lna_top.sp").read_text() \
        .replace("@HEADER@", str(tmp_path / "hdr.spice")) \
        .replace("@KITCELLS@", str(Path(pdk) / KIT_SPICE)) \
        .replace("@TOP@", str(ROOT / "cells" / "brume_lna.spice")) \
        .replace("@PARTS@", str(ROOT / "benches" / "lib" / "parts.spice"))
    figures, log = run_ngspice(tmp_path, deck, modcheck=False)
    assert not re.search(r"error|unable to open", log, re.I), log[-3000:]
    expected = {"code_op": 8, "locked_op": 0, "pdc_op": 1, "code_reset": 8,
                # written while active: held on trim, locked at once, the core running
                "code_held": 8, "locked_held": 1, "pdc_held": 0,
                # applied at the power-down
                "code_written": 5, "locked_written": 1,
                "code_refused": 5, "locked_refused": 1,
                # a reset while active: power-down and the reset code at once
                "code_reset_active": 8, "locked_reset_active": 0, "pdc_reset_active": 1}
    assert {k: figures.get(k) for k in expected} == expected, figures
    assert figures["level_margin_v"] < 0.05, figures


def _reset_test(tmp_path, rtl_text):
    """Run the logic bench's reset test on a copy of the RTL; return its figures and log."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus (iverilog, vvp) is not on PATH"
    rtl = tmp_path / "lna_ctrl.sv"
    rtl.write_text(rtl_text)
    out = tmp_path / "tb.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "lna_ctrl_reset_tb", "-o", str(out), str(rtl),
                    str(ROOT / "benches" / "logic" / "lna_ctrl_reset_tb.sv")], check=True,
                   timeout=60)
    run = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=60)
    figures = {k: int(v) for k, v in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M)}
    return figures, run.stdout


RTL = (ROOT / "rtl" / "lna_ctrl.sv").read_text()


def test_reset_test_passes_the_register(tmp_path):
    figures, log = _reset_test(tmp_path, RTL)
    assert figures == {"checks": 8, "unknown_outputs": 0, "reset_failures": 0}, log


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    broken = RTL.replace("      locked <= 1'b0;\n", "")
    assert broken != RTL
    figures, log = _reset_test(tmp_path, broken)
    # locked stays x through the three checks before the first write
    assert figures["unknown_outputs"] >= 3, log


def test_reset_test_counts_a_wrong_reset_code(tmp_path):
    broken = RTL.replace("4'b1000", "4'b0001")
    assert broken != RTL
    figures, log = _reset_test(tmp_path, broken)
    # every check that expects code 8 on trim: all but the one after PD applies the written 3
    assert figures["unknown_outputs"] == 0 and figures["reset_failures"] == 7, log
