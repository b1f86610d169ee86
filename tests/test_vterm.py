"""brume_lna.vterm: the oxide bar over every thin-oxide device (findings R16 and R26).

The raw files here are written by the tests in ngspice's binary and ascii layouts, with known
waveforms, around a two-level netlist: the largest pair, its device and its time must be found,
a negative swing counts by its magnitude, thick-oxide devices are left out, and a missing or
garbled input fails.
"""

from __future__ import annotations

import numpy as np
import pytest

from brume_lna import vterm

NETLIST = """* two levels
.subckt inner a b vss vdd_in
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 mid b a vdd_in sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ nf=1
R1 a mid 1k
Xthick a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt outer p q vss vdd_in
Xi p n1 vss vdd_in inner
Rq n1 q 1k
.ends
Xmac in g 0 vd outer
Xother in g 0 0 outer
.end
"""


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
    # x1: d (1.8) to s (0) is 1.8 V; x2: s (1.8) to d (1.0) 0.8 V; the gate is n1, not g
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
    # x1's nets: in, xmac.n1, 0; x2's: xmac.xi.mid: only x2 is inside xmac.xi
    assert "vterm_inner_v = 0.9000" in out   # x2: gate 0.9 V, source 1.8 V
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac",
                       "--part", "none=xmac.xq"]) == 2
    assert vterm.main([str(raw), "--netlist", str(net), "--top", "xmac", "--part", "bad"]) == 2
    assert vterm.in_part(vterm.Device("p", "m", {"d": "xmac.xi_mid", "g": "0", "s": "0",
                                                   "b": "0"}), "xmac.xi")
