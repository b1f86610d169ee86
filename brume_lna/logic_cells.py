"""The synthesised trim register lna_ctrl as kit cells, for SPICE: writes cells/lna_ctrl.spice.

Yosys maps rtl/lna_ctrl.sv onto sky130_fd_sc_hd at its typical Liberty (tt, 25 C, 1.80 V):
read_liberty -lib, read_slang, synth, dfflibmap and abc with the low-power, probe, clock-delay and
delay-gate cells as dont_use, hilomap, rename -enumerate, then a JSON netlist. Each instance's
nodes are then written in the order of its cell's .subckt ports in the kit's SPICE netlist
(libs.ref/sky130_fd_sc_hd/spice), the power pins VPWR and VPB on vdd, VGND and VNB on vss.

    python3 -m brume_lna.logic_cells --out cells/lna_ctrl.spice     (make cells)

The written file holds instances of the kit's cells only; a deck gets their .subckt definitions
(and the sizes' scale, ngbehavior=hsa) from the kit.
"""

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

__all__ = ["CellsError", "subckt_ports", "spice_netlist", "synthesise", "generate", "main"]

TOP = "lna_ctrl"
# The subcircuit's ports: the architecture's lna_ctrl ports, buses bit by bit (LSB first), then
# the supplies.
PORTS = ["clk", "rst_n", "we", "lock", "pd", "d0", "d1", "d2", "d3",
         "trim0", "trim1", "trim2", "trim3", "locked", "pdc", "vdd", "vss"]
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
DONT_USE = ["*lpflow*", "*probe*", "*clkdly*", "*dlygate*"]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
GENERATOR = "brume_lna/logic_cells.py (python3 -m brume_lna.logic_cells, or make cells)"


class CellsError(RuntimeError):
    """Synthesis failed, or its netlist cannot be written as kit cells."""


def subckt_ports(text: str) -> dict[str, list[str]]:
    """Each .subckt's name and ports, in order, from SPICE text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def _bit_names(module: dict) -> dict[int, str]:
    """SPICE node names for the netlist's bits: ports first (d[3] as d3), then the other nets."""
    names: dict[int, str] = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int):
                names[bit] = f"{port}{i}" if len(bits) > 1 else port
    for net, info in sorted(module["netnames"].items()):
        bits = info["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                stem = re.sub(r"[^A-Za-z0-9]+", "_", net).strip("_")
                names[bit] = f"n_{stem}" + (f"_{i}" if len(bits) > 1 else "")
    return names


def spice_netlist(netlist: dict, ports_of: dict[str, list[str]], top: str = TOP,
                  header: str = "") -> str:
    """The .subckt of ``top`` from a Yosys JSON netlist, each instance's nodes ordered by its cell's
    SPICE ports. Raises CellsError on a missing cell, a pin the SPICE ports lack or the reverse, a
    constant on a pin, a multi-bit pin, or subcircuit ports other than PORTS."""
    try:
        module = netlist["modules"][top]
    except KeyError as err:
        raise CellsError(f"the netlist has no module {top}") from err
    names = _bit_names(module)
    port_nodes = [names[b] for info in module["ports"].values() for b in info["bits"]
                  if isinstance(b, int)]
    if sorted(port_nodes + ["vdd", "vss"]) != sorted(PORTS):
        raise CellsError(f"{top} has ports {port_nodes}, not those of {PORTS}")
    lines = [header.rstrip("\n")] if header else []
    lines.append(f".subckt {top} " + " ".join(PORTS))
    cells = sorted(module["cells"].items(), key=lambda kv: _natural(kv[0]))
    for index, (name, cell) in enumerate(cells):
        kind = cell["type"]
        if kind not in ports_of:
            raise CellsError(f"instance {name}: no .subckt {kind} in the kit's SPICE")
        pins = {p: bits for p, bits in cell["connections"].items()}
        spice_pins = ports_of[kind]
        signal = [p for p in spice_pins if p not in POWER]
        if sorted(signal) != sorted(pins):
            raise CellsError(f"instance {name} ({kind}): pins {sorted(pins)}, SPICE ports {signal}")
        nodes = []
        for pin in spice_pins:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            bits = pins[pin]
            if len(bits) != 1:
                raise CellsError(f"instance {name} ({kind}): pin {pin} has {len(bits)} bits")
            if not isinstance(bits[0], int):
                raise CellsError(f"instance {name} ({kind}): pin {pin} is tied to '{bits[0]}'")
            nodes.append(names[bits[0]])
        lines.append(f"X{index} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def _natural(name: str) -> list:
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def synthesise(rtl: Path, liberty: Path, work: Path) -> dict:
    """Run Yosys on ``rtl``; return its JSON netlist. Its log stays in ``work``."""
    yosys = shutil.which("yosys")
    if not yosys:
        raise CellsError("yosys is not on PATH")
    dont_use = " ".join(f"-dont_use {c}" for c in DONT_USE)
    out = work / f"{TOP}.json"
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {rtl}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        "rename -enumerate",
        f"write_json {out}",
    ]) + "\n"
    (work / "synth.ys").write_text(script)
    log = work / "yosys.log"
    run = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(work / "synth.ys")],
                         capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not out.is_file():
        raise CellsError(f"yosys failed ({log}):\n{run.stdout}{run.stderr}")
    return json.loads(out.read_text())


def generate(root: Path, pdk_root: Path, work: Path) -> str:
    """The text of cells/lna_ctrl.spice, synthesised from ``root``/rtl/lna_ctrl.sv."""
    liberty = pdk_root / LIBERTY
    kit_spice = pdk_root / KIT_SPICE
    for path in (liberty, kit_spice):
        if not path.is_file():
            raise CellsError(f"the kit has no {path}")
    netlist = synthesise(root / "rtl" / f"{TOP}.sv", liberty, work)
    counts: dict[str, int] = {}
    for cell in netlist["modules"][TOP]["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    header = "\n".join([
        f"* {TOP}: the trim register (rtl/{TOP}.sv) synthesised onto the kit's sky130_fd_sc_hd cells.",
        f"* Generated by {GENERATOR}; do not edit.",
        "* Yosys at the typical Liberty (tt_025C_1v80); nodes in each cell's .subckt port order from the",
        "* kit's SPICE; VPWR and VPB on vdd, VGND and VNB on vss. The cells' .subckt definitions come",
        "* from the kit (libs.ref/sky130_fd_sc_hd/spice, sizes under ngbehavior=hsa).",
        "* Cells: " + ", ".join(f"{n} {k.replace('sky130_fd_sc_hd__', '')}"
                                for k, n in sorted(counts.items())),
    ])
    return spice_netlist(netlist, subckt_ports(kit_spice.read_text()), header=header)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True, help="the SPICE file to write")
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[1])
    args = parser.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("logic_cells: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        with tempfile.TemporaryDirectory(prefix="lna_ctrl_cells.") as tmp:
            text = generate(args.root, Path(pdk), Path(tmp))
    except CellsError as err:
        print(f"logic_cells: {err}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
