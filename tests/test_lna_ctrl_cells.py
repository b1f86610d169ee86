# ------------------------------------------------------------------
# test_lna_ctrl_cells.py - trim register as kit cells
# ------------------------------------------------------------------
"""The trim register as kit cells (brume_lna.logic_cells, cells/lna_ctrl.spice, cells/brume_lna.spice)
and the reset test of the logic bench.

- The writer reads the stock flow's final netlist (tests/cases/flow: a small one in its form),
  orders each instance's nodes by the cell's SPICE ports, not by the netlist's pin order, puts the
  power pins on the rails, gives a pin left open a node of its own, leaves out cells with no
  device, adds the layout's decaps from the DEF, and refuses a netlist it cannot write faithfully
  (a cell of the layout with devices missing from the netlist among them).
- The committed cells/lna_ctrl.spice holds kit cells only, none of those the flow does not use. That
  it equals a fresh netlist from the flow's results is checked by `make gds`, which runs the flow
  first when its results are missing and fails the build on a difference (the flow takes over a
  minute; the macro's layout needs its results anyway).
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

from brume_lna.logic_cells import (CellsError, def_components, generate, read_verilog,
                                   spice_netlist, subckt_devices, subckt_ports)
from conftest import ROOT, kit_header, run_ngspice

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CASES = ROOT / "tests" / "cases" / "flow"

SPICE = """* three cells
.subckt cell_a A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=1
.ends
.subckt cell_ff CLK D
+ RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB nfet w=1
.ends
.subckt cell_fill VGND VNB VPB VPWR
.ends
.subckt cell_decap VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB nfet w=1
.ends
"""
PORT_BITS = ["clk", "lock", "locked", "pd", "pdc", "rst_n", "we", "d[0]", "d[1]", "d[2]", "d[3]",
             "trim[0]", "trim[1]", "trim[2]", "trim[3]"]


def _write(instances, components=None):
    return spice_netlist(PORT_BITS, instances, subckt_ports(SPICE), subckt_devices(SPICE),
                         components, header="* head")


def test_subckts_join_continuations_and_count_devices():
    assert subckt_ports(SPICE)["cell_ff"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert subckt_devices(SPICE) == {"cell_a": 1, "cell_ff": 1, "cell_fill": 0, "cell_decap": 1}


def test_read_verilog_takes_the_flows_netlist():
    ports, instances = read_verilog((CASES / "6_final.v").read_text())
    assert ports == PORT_BITS
    named = {name: (cell, pins) for cell, name, pins in instances}
    assert named["code[0]$_DFFE_PN0P_"] == ("sky130_fd_sc_hd__dfrtp_1",
                                           {"D": "d[0]", "Q": "code[0]", "RESET_B": "rst_n",
                                            "CLK": "clk"})
    assert named["clkload0"] == ("sky130_fd_sc_hd__clkbuf_1", {"A": "clk"})
    assert named["TAP_1"] == ("sky130_fd_sc_hd__tapvpwrvgnd_1", {})
    assert len(instances) == 8


def test_def_components_unescapes_names():
    comps = def_components((CASES / "6_final.def").read_text())
    assert ("code[0]$_DFFE_PN0P_", "sky130_fd_sc_hd__dfrtp_1") in comps
    assert len(comps) == 10


def test_nodes_follow_the_spice_port_order():
    # the netlist lists the pins Y, B, A (Liberty's order): SPICE wants A B ... Y
    instances = [("cell_a", "u1", {"Y": "n1", "B": "we", "A": "lock"}),
                 ("cell_ff", "code[0]$_DFF", {"Q": "trim[1]", "RESET_B": "rst_n", "D": "n1",
                                              "CLK": "clk"})]
    text, counts = _write(instances)
    lines = text.splitlines()
    assert lines[0] == "* head"
    assert lines[1] == (".subckt lna_ctrl clk rst_n we lock pd d0 d1 d2 d3 trim0 trim1 trim2 "
                        "trim3 locked pdc vdd vss")
    # instances in name order, bus bits as port names, other nets as n_...
    assert lines[2] == "Xcode_0_DFF clk n_n1 rst_n vss vss vdd vdd trim1 cell_ff"
    assert lines[3] == "Xu1 lock we vss vss vdd vdd n_n1 cell_a"
    assert lines[4] == ".ends lna_ctrl"
    assert counts == {"cell_a": 1, "cell_ff": 1}


def test_open_pins_fills_and_decaps():
    instances = [("cell_a", "u1", {"A": "lock", "B": "we"}),     # Y left open
                 ("cell_fill", "FILL_0", {})]
    components = [("u1", "cell_a"), ("FILL_0", "cell_fill"), ("FILL_1", "cell_fill"),
                  ("DECAP_0", "cell_decap")]
    text, counts = _write(instances, components)
    assert "Xu1 lock we vss vss vdd vdd n_u1_Y cell_a" in text
    assert "XDECAP_0 vss vss vdd vdd cell_decap" in text
    assert "FILL" not in text
    assert counts == {"cell_a": 1, "cell_decap": 1}


@pytest.mark.parametrize("instances, components, message", [
    ([("cell_x", "u", {"A": "clk"})], None, "no .subckt cell_x"),
    ([("cell_a", "u", {"A": "clk", "C": "we"})], None, "not among"),
    ([("cell_a", "u", {"A": "clk"})], [("u", "cell_a"), ("v", "cell_a")], "not in the netlist"),
    ([("cell_a", "u[0]", {"A": "clk"}), ("cell_a", "u_0", {"A": "we"})], None, "both become"),
])
def test_a_netlist_that_cannot_be_written_is_refused(instances, components, message):
    with pytest.raises(CellsError, match=message):
        _write(instances, components)


def test_constants_and_other_ports_are_refused():
    text = (CASES / "6_final.v").read_text()
    with pytest.raises(CellsError, match="pin B on"):
        read_verilog(text.replace(".B(rst_n)", ".B(1'b1)"))
    ports, instances = read_verilog(text.replace("input [3:0] d;", "input [2:0] d;"))
    with pytest.raises(CellsError, match="ports"):
        spice_netlist(ports, instances, subckt_ports(SPICE), subckt_devices(SPICE))


def test_generate_from_the_flows_files(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit is needed"
    text = generate(CASES, Path(pdk))
    assert text.startswith("* " + "-" * 66 + "\n* lna_ctrl.spice - routed trim register as kit cells\n")
    body = [line for line in text.splitlines() if line.startswith("X")]
    assert "Xclkload0 clk vss vss vdd vdd n_clkload0_X sky130_fd_sc_hd__clkbuf_1" in body
    assert "X12 pd rst_n vss vss vdd vdd pdc sky130_fd_sc_hd__nand2b_1" in body
    assert "XDECAP_0 vss vss vdd vdd sky130_fd_sc_hd__decap_3" in body
    assert not any("tapvpwrvgnd" in line or "fill" in line for line in body)
    assert len(body) == 7


def test_committed_cells_are_kit_cells_from_the_flow():
    committed = (ROOT / "cells" / "lna_ctrl.spice").read_text()
    assert "from the flow's 6_final.v and 6_final.def" in committed
    instances = [line for line in committed.splitlines() if line.startswith("X")]
    assert len(instances) > 20
    # every instance a kit cell on both rails, none of those the flow is told not to use
    for line in instances:
        assert re.search(r" vss vss vdd vdd .*sky130_fd_sc_hd__\w+$|^X\S+ vss vss vdd vdd "
                         r"sky130_fd_sc_hd__decap", line), line
        assert not re.search(r"lpflow|probe|clkdlybuf4s", line), line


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
