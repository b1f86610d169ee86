# ------------------------------------------------------------------
# test_save_nets.py - nets saved for the oxide post
# ------------------------------------------------------------------
"""brume_lna.save_nets: the nets a transient saves for the oxide post.

Around the two-level netlist of the oxide post's tests: every terminal net of each thin-oxide
device below the named instance, and only those (not the other instance's, not a thick-oxide
device's alone, not ground), then the deck's own vectors; a missing input, an unknown subcircuit
or a word that can't stand in a save list fails and writes no file. One test runs ngspice on the
file: the deck that sources it saves those vectors and no others.
"""

from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

from brume_lna.save_nets import main, nets_of

NETLIST = (Path(__file__).parent / "cases" / "two_levels.spice").read_text()


def test_the_terminal_nets_below_the_instance():
    assert nets_of([NETLIST], [], "xmac") == ["in", "vd", "xmac.n1", "xmac.xi.mid"]


def test_a_cell_from_the_library(tmp_path):
    cells = ".subckt cell a y vgnd vpwr\nXp y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n" \
            "Xn y a x vgnd sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    top = "* top\nXc in out 0 vd cell\n"
    assert nets_of([top], [cells], "xc") == ["in", "out", "vd", "xc.x"]


def write(tmp_path, text=NETLIST):
    (tmp_path / "run.sp").write_text(text)
    return ["--netlist", str(tmp_path / "run.sp"), "--top", "xmac", "--out", str(tmp_path / "s.cmd")]


def test_the_file_sets_the_list(tmp_path):
    assert main(write(tmp_path) + ["--also", "i(vdd) v(out)"]) == 0
    text = (tmp_path / "s.cmd").read_text()
    assert "set save_nets = ( v(in) v(vd) v(xmac.n1) v(xmac.xi.mid) i(vdd) v(out) )" in text
    assert text.splitlines()[0].startswith("*")       # a title line: source takes it as a deck


@pytest.mark.parametrize("case", ["missing", "undefined", "no_device", "bad_also"])
def test_a_bad_input_fails_and_writes_nothing(tmp_path, case):
    args = write(tmp_path)
    if case == "missing":
        args[1] = str(tmp_path / "none.sp")
    elif case == "undefined":
        (tmp_path / "run.sp").write_text(NETLIST.replace("Xi p n1 vss vdd_in inner", "Xi p n1 vss vdd_in innr"))
    elif case == "no_device":
        (tmp_path / "run.sp").write_text("* none\n.subckt outer p q vss vdd_in\nR1 p q 1k\n.ends\n"
                                         "Xmac in g 0 vd outer\n")
    else:
        args += ["--also", "v(out) ; shell rm"]
    assert main(args) == 2
    assert not (tmp_path / "s.cmd").exists()


def test_ngspice_saves_the_list_and_no_more(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    netlist = """* a divider inside two levels, and a node outside
.subckt inner a b
R1 a mid 1k
R2 mid b 1k
.ends
.subckt outer p q
Xi p q inner
.ends
V1 in 0 pulse(0 1 0 1n 1n 5n 10n)
Xmac in out outer
R3 out 0 1k
Rx in side 1k
Cx side 0 1p
"""
    (tmp_path / "s.cmd").write_text("* the list\n.control\nset save_nets = ( v(xmac.xi.mid) v(out) i(v1) )\n"
                                    ".endc\n.end\n")
    deck = netlist + """.control
set num_threads=1
op
source s.cmd
remcirc
alias keep save
keep $save_nets
tran 0.1n 20n
display
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    out = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    vectors = sorted(line.split(":")[0].strip() for line in out.stdout.splitlines()
                     if ", real, " in line)
    assert vectors == ["out", "time", "v1#branch", "xmac.xi.mid"], out.stdout + out.stderr
