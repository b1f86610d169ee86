# ------------------------------------------------------------------
# test_vterm.py - oxide bar on written raw files
# ------------------------------------------------------------------
"""brume_lna.vterm: the oxide bar over every thin-oxide device (findings R16 and R26).

The raw files here are written by the tests in ngspice's binary and ascii layouts, with known
waveforms, around a two-level netlist: the largest pair, its device and its time must be found,
a negative swing counts by its magnitude, thick-oxide devices are left out, and a missing or
garbled input fails.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from brume_lna import vterm

NETLIST = (Path(__file__).parent / "cases" / "two_levels.spice").read_text()


def write_raw(path, names, columns, ascii=False):
    """An ngspice raw file of a real transient: names (time first) and equal-length columns."""
    npts = len(columns[0])
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    for k, name in enumerate(names):
        kind = "time" if k == 0 else "voltage"
        head.append(f"\t{k}\t{name}\t{kind}")
    data = np.column_stack(columns)
    if ascii:
        lines = []
        for i, row in enumerate(data):
            lines.append(f" {i}\t{row[0]:.12e}")
            lines += [f"\t{v:.12e}" for v in row[1:]]
        path.write_text("\n".join(head) + "\nValues:\n" + "\n".join(lines) + "\n")
    else:
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


def waves(n=101):
    t = np.linspace(0, 1e-6, n)
    v_in = np.full(n, 1.8)
    v_g = np.zeros(n)
    v_g[60] = -2.4            # a negative spike on the gate at t[60]
    v_n1 = np.full(n, 0.9)
    v_mid = np.full(n, 1.0)
    v_vd = np.full(n, 1.8)
    return t, {"in": v_in, "g": v_g, "xmac.n1": v_n1, "xmac.xi.mid": v_mid, "vd": v_vd}


@pytest.fixture
def case(tmp_path):
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    t, v = waves()
    names = ["time"] + [f"v({k})" for k in v]
    raw = tmp_path / "whole.raw"
    write_raw(raw, names, [t] + list(v.values()))
    return tmp_path, net, raw


def test_expand_two_levels():
    subckts, top = vterm.parse_netlists([NETLIST])
    devices, thick = vterm.expand("xmac", subckts, top)
    paths = {d.path: d for d in devices}
    assert set(paths) == {"xmac.xi.x1", "xmac.xi.x2"}
    assert paths["xmac.xi.x1"].nets == {"d": "in", "g": "xmac.n1", "s": "0", "b": "0"}
    assert paths["xmac.xi.x2"].nets == {"d": "xmac.xi.mid", "g": "xmac.n1", "s": "in", "b": "vd"}
    assert thick == ["xmac.xi.xthick"]


def test_known_worst_device_pair_and_time(case, capsys):
    tmp_path, net, raw = case
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 0
    out = capsys.readouterr().out
    # x1 d-s 1.8 V; gate is n1
    assert "vterm_max_v = 1.8000" in out
    assert "vterm_devices = 2" in out
    assert "xmac.xi.x1" in out.splitlines()[2]


def test_negative_swing_counts_by_magnitude(tmp_path, capsys):
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    t, v = waves()
    v["xmac.n1"] = v["xmac.n1"].copy()
    v["xmac.n1"][60] = -2.4   # gate of both devices: 4.2 V to in, 4.4 V to x2's bulk
    v["vd"] = np.full(len(t), 2.0)
    raw = tmp_path / "whole.raw"
    write_raw(raw, ["time"] + [f"v({k})" for k in v], [t] + list(v.values()))
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 0
    out = capsys.readouterr().out
    assert "vterm_max_v = 4.4000" in out
    line = out.splitlines()[2]
    assert "xmac.xi.x2" in line and "g-b" in line and "0.6000 us" in line


def test_ascii_raw_reads_the_same(tmp_path):
    t, v = waves()
    names = ["time"] + [f"v({k})" for k in v]
    binary = tmp_path / "b.raw"
    text = tmp_path / "a.raw"
    write_raw(binary, names, [t] + list(v.values()))
    write_raw(text, names, [t] + list(v.values()), ascii=True)
    a = vterm.read_raw(text)
    b = vterm.read_raw(binary)
    assert set(a) == set(b) == {"time", "in", "g", "xmac.n1", "xmac.xi.mid", "vd"}
    for k in a:
        assert np.allclose(a[k], b[k], rtol=1e-9, atol=0)


def test_missing_raw_fails(tmp_path, capsys):
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    assert vterm.main([str(tmp_path / "none.raw"), "--netlist", str(net), "--top", "xmac"]) == 2


def test_truncated_raw_fails(case):
    tmp_path, net, raw = case
    raw.write_bytes(raw.read_bytes()[:-100])
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 2


def test_garbled_raw_fails(tmp_path):
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    raw = tmp_path / "whole.raw"
    raw.write_text("not a raw file\n")
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 2


def test_unsaved_terminal_fails(tmp_path):
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    t, v = waves()
    del v["xmac.xi.mid"]
    raw = tmp_path / "whole.raw"
    write_raw(raw, ["time"] + [f"v({k})" for k in v], [t] + list(v.values()))
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 2


def test_undefined_subcircuit_and_missing_top_fail(case):
    tmp_path, net, raw = case
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xnone"]) == 2
    bad = tmp_path / "bad.sp"
    bad.write_text(NETLIST.replace("Xi p n1 vss vdd_in inner", "Xi p n1 vss vdd_in inner_missing"))
    assert vterm.main([str(raw), "--netlist", str(bad), "--top", "xmac"]) == 2


def test_library_cells_expand(tmp_path, capsys):
    """A cell defined only in a --lib file (the kit's standard cells) is expanded from there."""
    lib = tmp_path / "lib.spice"
    lib.write_text(".subckt inner a b vss\nX1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    net = tmp_path / "run.sp"
    net.write_text(".subckt outer p q vss vdd_in\nXi p n1 vss inner\n.ends\nXmac in g 0 vd outer\n")
    t, v = waves()
    raw = tmp_path / "whole.raw"
    write_raw(raw, ["time"] + [f"v({k})" for k in v], [t] + list(v.values()))
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 2
    assert vterm.main([str(raw), "--netlist", str(net), "--lib", str(lib), "--top", "xmac"]) == 0
    assert "vterm_devices = 1" in capsys.readouterr().out


def test_parts_split_the_devices(tmp_path, capsys):
    """--part prints the largest figure over the devices with a net inside the instance given,
    by its schematic (x.n) and extracted (x_n) names alike."""
    net = tmp_path / "run.sp"
    net.write_text(NETLIST)
    t, v = waves()
    raw = tmp_path / "whole.raw"
    write_raw(raw, ["time"] + [f"v({k})" for k in v], [t] + list(v.values()))
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac",
                       "--part", "inner=xmac.xi"]) == 0
    out = capsys.readouterr().out
    # Only x2 inside xmac.xi
    assert "vterm_inner_v = 0.9000" in out   # x2: gate 0.9 V, source 1.8 V
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac",
                       "--part", "none=xmac.xq"]) == 2
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac", "--part", "bad"]) == 2
    assert vterm.in_part(vterm.Device("p", "m", {"d": "xmac.xi_mid", "g": "0", "s": "0",
                                                   "b": "0"}), "xmac.xi")


# vterm_own: kit cell beside own (R36)
OWN_NETLIST = """* the design's own device beside a kit standard cell
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt mine a b vss
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt top a b c y vss vdd
Xreg c vss vss vdd vdd y sky130_fd_sc_hd__inv_1
Xcore a b vss mine
.ends
Xmac a b c y 0 vdd top
.end
"""


def own_case(tmp_path, v_own, v_cell):
    """Raw file: the own device's drain a at v_own (its gate b, source and bulk at 0), the cell's
    output y at v_cell over its grounded source; the peaks at 0.3 us (own) and 0.7 us (cell)."""
    net = tmp_path / "run.sp"
    net.write_text(OWN_NETLIST)
    t = np.linspace(0, 1e-6, 101)
    a = np.full(101, 0.5)
    a[30] = v_own
    y = np.full(101, 0.5)
    y[70] = v_cell
    v = {"a": a, "b": np.zeros(101), "c": np.zeros(101), "y": y, "vdd": np.full(101, 1.8)}
    raw = tmp_path / "whole.raw"
    write_raw(raw, ["time"] + [f"v({k})" for k in v], [t] + list(v.values()))
    return net, raw


def figures(out):
    return {k.strip(): float(v) for k, v in
            (line.split("=", 1) for line in out.splitlines() if " = " in line)}


def test_own_leaves_standard_cells_out(tmp_path, capsys):
    net, raw = own_case(tmp_path, v_own=1.7, v_cell=2.3)
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 0
    out = capsys.readouterr().out
    fig = figures(out)
    # Kit cell's 2.3 V: not own
    assert fig["vterm_max_v"] == pytest.approx(2.3, abs=1e-9)
    assert fig["vterm_own_v"] == pytest.approx(1.7, abs=1e-9)
    line = next(x for x in out.splitlines() if x.startswith("vterm: own,"))
    assert "xmac.xcore.x1" in line and "1 devices outside" in line and "(1 inside)" in line
    assert "d-g" in line and "0.3000 us" in line


def test_own_follows_the_larger_in_either_order(tmp_path, capsys):
    net, raw = own_case(tmp_path, v_own=2.1, v_cell=1.6)
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 0
    fig = figures(capsys.readouterr().out)
    assert fig["vterm_own_v"] == pytest.approx(2.1, abs=1e-9)
    assert fig["vterm_max_v"] == pytest.approx(2.1, abs=1e-9)


def test_own_nested_inside_a_standard_cell_is_left_out():
    """A device two levels inside a kit cell is the cell's, whatever the inner subcircuit's name."""
    text = OWN_NETLIST.replace(
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "Xin Y A VGND VNB inner").replace(
        ".subckt mine", ".subckt inner d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                        ".ends\n.subckt mine")
    subckts, top = vterm.parse_netlists([text])
    devices, _ = vterm.expand("xmac", subckts, top)
    kinds = {d.path: vterm.own(d) for d in devices}
    assert kinds == {"xmac.xreg.xin.x0": False, "xmac.xcore.x1": True}


def test_own_fails_without_own_devices_or_input(tmp_path):
    net, raw = own_case(tmp_path, v_own=1.7, v_cell=2.3)
    only_cells = tmp_path / "cells.sp"
    only_cells.write_text(OWN_NETLIST.replace("Xcore a b vss mine", ""))
    assert vterm.main([str(raw), "--netlist", str(only_cells), "--top", "xmac"]) == 2
    assert vterm.main([str(tmp_path / "none.raw"), "--netlist", str(net), "--top", "xmac"]) == 2
    raw.write_bytes(raw.read_bytes()[:-64])
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 2


# Flat extraction: the schematic names cells
FLAT_SCHEMATIC = """* the schematic of the cell top
.subckt top a b c y vss vdd
Xreg c y vss vdd regblk
Xcore a b vss mine
.ends
.subckt regblk c y vss vdd
Xi1 c vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
Xi2 n1 vss vss vdd vdd y sky130_fd_sc_hd__buf_1
.ends
.subckt mine a b vss
X1 m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 a m 1k
.ends
"""
FLAT_EXTRACTED = """* top, extracted flat
.subckt top a b c y vss vdd
X0 xreg_n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 xreg_xi2_a_27_47 xreg_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 xcore_m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 vdd vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
Xmac a b c y 0 vdd top
.end
"""


def flat_case(tmp_path):
    """X0 (the inverter: only the register's nets) and X1 (the buffer's inner node) at 2.3 V,
    the core's X2 at 1.7 V, the decap-like X3 across vdd (1.8 V)."""
    (tmp_path / "top.spice").write_text(FLAT_SCHEMATIC)
    net = tmp_path / "cells.spice"
    net.write_text(FLAT_EXTRACTED)
    t = np.linspace(0, 1e-6, 101)
    v = {"a": np.zeros(101), "b": np.zeros(101), "c": np.zeros(101), "y": np.zeros(101),
         "vdd": np.full(101, 1.8), "xmac.xreg_n1": np.zeros(101),
         "xmac.xreg_xi2_a_27_47": np.zeros(101), "xmac.xcore_m": np.zeros(101)}
    v["xmac.xreg_n1"][20] = 2.3
    v["xmac.xreg_xi2_a_27_47"][40] = -2.3
    v["xmac.xcore_m"][60] = 1.7
    raw = tmp_path / "whole.raw"
    write_raw(raw, ["time"] + [f"v({k})" for k in v], [t] + list(v.values()))
    return net, raw


def test_flat_extraction_takes_the_cells_from_the_schematic(tmp_path, capsys):
    net, raw = flat_case(tmp_path)
    schem = tmp_path / "top.spice"
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac",
                       "--schematic", str(schem)]) == 0
    out = capsys.readouterr().out
    fig = figures(out)
    assert fig["vterm_max_v"] == pytest.approx(2.3, abs=1e-9)
    assert fig["vterm_own_v"] == pytest.approx(1.8, abs=1e-9)     # X3, vdd to vss
    line = next(x for x in out.splitlines() if x.startswith("vterm: own,"))
    assert "2 devices outside" in line and "(2 inside)" in line and "xmac.x3" in line
    # No schematic: every device counts
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac"]) == 0
    assert figures(capsys.readouterr().out)["vterm_own_v"] == pytest.approx(2.3, abs=1e-9)


def test_flat_scopes_and_a_broken_schematic(tmp_path):
    net, raw = flat_case(tmp_path)
    subckts, top = vterm.parse_netlists([FLAT_SCHEMATIC, FLAT_EXTRACTED])
    scopes = vterm.cell_scopes("xmac", subckts, top)
    assert scopes == {"xmac": False, "xmac.xreg": True, "xmac.xreg.xi1": True,
                      "xmac.xreg.xi2": True, "xmac.xcore": False}
    devices, _ = vterm.expand("xmac", *vterm.parse_netlists([FLAT_EXTRACTED]))
    assert {d.path: vterm.own(d, scopes) for d in devices} == {
        "xmac.x0": False, "xmac.x1": False, "xmac.x2": True, "xmac.x3": True}
    bad = tmp_path / "bad.spice"
    bad.write_text(FLAT_SCHEMATIC.replace("Xcore a b vss mine", "Xcore a b vss gone"))
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac",
                       "--schematic", str(bad)]) == 2
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac",
                       "--schematic", str(tmp_path / "none.spice")]) == 2
