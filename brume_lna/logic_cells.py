# ------------------------------------------------------------------
# logic_cells.py - routed trim register as kit cells for SPICE
# ------------------------------------------------------------------
"""The trim register lna_ctrl as the stock flow routed it, for SPICE: writes cells/lna_ctrl.spice.

Reads the flow's final netlist 6_final.v and its 6_final.def (flow/run.sh; the macro's build runs it
in build/ctrl, whose results are in results/sky130hd/lna_ctrl/base). Every instance of 6_final.v is
written with its nodes in the order of its cell's .subckt ports in the kit's SPICE netlist
(libs.ref/sky130_fd_sc_hd/spice), the power pins VPWR and VPB on vdd, VGND and VNB on vss, a pin
left open on a node of its own; an instance whose cell holds no device (fill, tap) is left out.
The DEF lists every cell in the routed layout: a cell there with devices and power pins only (a
decap) that the netlist lacks is added, and any other cell with devices that the netlist lacks is
an error, so that the written netlist holds every transistor of the GDS (the macro's LVS).

    python3 -m brume_lna.logic_cells --results DIR --out cells/lna_ctrl.spice     (make cells)

The written file holds instances of the kit's cells only; a deck gets their .subckt definitions
(and the sizes' scale, ngbehavior=hsa) from the kit.
"""

from __future__ import annotations

import argparse
import os
import re
import sys
import textwrap
from pathlib import Path

__all__ = ["CellsError", "subckt_ports", "subckt_devices", "read_verilog", "def_components",
           "spice_netlist", "generate", "main"]

TOP = "lna_ctrl"
# Ports: buses LSB first
PORTS = ["clk", "rst_n", "we", "lock", "pd", "d0", "d1", "d2", "d3",
         "trim0", "trim1", "trim2", "trim3", "locked", "pdc", "vdd", "vss"]
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
GENERATOR = "brume_lna/logic_cells.py (python3 -m brume_lna.logic_cells, or make cells)"


class CellsError(RuntimeError):
    """The flow's netlist cannot be written faithfully as kit cells."""


def _subckts(text: str) -> dict[str, tuple[list[str], int]]:
    """Each .subckt's ports, in order, and its count of device lines (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    cells: dict[str, tuple[list[str], int]] = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) >= 2:
            name = words[1]
            cells[name] = ([w for w in words[2:] if "=" not in w], 0)
        elif key.startswith(".ends"):
            name = None
        elif name and key[0] in "xmrcdq":
            ports, devices = cells[name]
            cells[name] = (ports, devices + 1)
    return cells


def subckt_ports(text: str) -> dict[str, list[str]]:
    """Each .subckt's name and ports, in order, from SPICE text."""
    return {name: ports for name, (ports, _) in _subckts(text).items()}


def subckt_devices(text: str) -> dict[str, int]:
    """Each .subckt's count of devices (instances and primitives) from SPICE text."""
    return {name: devices for name, (_, devices) in _subckts(text).items()}


# Verilog identifier, escaped or plain
_ID = r"(?:\\\S+|[A-Za-z_][\w$]*)"


def _name(ident: str) -> str:
    return ident[1:] if ident.startswith("\\") else ident


def read_verilog(text: str, top: str = TOP) -> tuple[list[str], list[tuple[str, str, dict]]]:
    """The port bits (buses as NAME[i], LSB first) and the instances (cell, name, {pin: net or
    None}) of module ``top`` in a flat structural netlist as the flow writes it. Raises CellsError
    on anything else in the module (assigns, constants, concatenations)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    found = re.search(r"\bmodule\s+" + re.escape(top) + r"\b(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise CellsError(f"the netlist has no module {top}")
    body = found.group(1)
    header, _, body = body.partition(";")
    ports: list[str] = []
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            decl = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)",
                                statement, re.S)
            if not decl:
                raise CellsError(f"cannot read '{statement}'")
            if decl.group(1) == "wire":
                continue
            names = [n.strip() for n in decl.group(4).split(",")]
            for n in names:
                if decl.group(2) is None:
                    ports.append(_name(n))
                else:
                    hi, lo = int(decl.group(2)), int(decl.group(3))
                    ports += [f"{_name(n)}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)]
            continue
        inst = re.fullmatch(r"(" + _ID + r")\s+(" + _ID + r")\s*\((.*)\)", statement, re.S)
        if not inst:
            raise CellsError(f"cannot read '{' '.join(words)}' as an instance")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", inst.group(3)):
            if net == "":
                pins[pin] = None
            elif re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?", net):
                pins[pin] = _name(net)
            else:
                raise CellsError(f"instance {_name(inst.group(2))}: pin {pin} on '{net}'")
        instances.append((inst.group(1), _name(inst.group(2)), pins))
    return ports, instances


def def_components(text: str) -> list[tuple[str, str]]:
    """The (name, cell) of every component in a DEF file, names unescaped."""
    section = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise CellsError("the DEF has no COMPONENTS section")
    comps = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(1), re.M)
    return [(re.sub(r"\\(.)", r"\1", name), cell) for name, cell in comps]


def _node(net: str) -> str:
    return "n_" + re.sub(r"[^A-Za-z0-9]+", "_", net).strip("_")


def spice_netlist(ports: list[str], instances: list[tuple[str, str, dict]],
                  ports_of: dict[str, list[str]], devices: dict[str, int],
                  components: list[tuple[str, str]] | None = None, top: str = TOP,
                  header: str = "") -> tuple[str, dict[str, int]]:
    """The .subckt of ``top`` from the netlist's port bits and instances (read_verilog), each
    instance's nodes ordered by its cell's SPICE ports; cells with no device left out. With
    ``components`` (def_components), a cell with devices and power pins only that the instances
    lack is added, and any other is refused. Returns the text and the count of each cell written.
    Raises CellsError on a missing cell, a pin the SPICE ports lack or the reverse, or ports other
    than PORTS."""
    port_nodes = {bit: re.sub(r"\[(\d+)\]$", r"\1", bit) for bit in ports}
    if sorted(list(port_nodes.values()) + ["vdd", "vss"]) != sorted(PORTS):
        raise CellsError(f"{top} has ports {list(port_nodes.values())}, not those of {PORTS}")
    cells = list(instances)
    if components is not None:
        named = {name for _, name, _ in instances}
        for name, kind in components:
            if name in named or not devices.get(kind):
                continue
            if kind in ports_of and all(p in POWER for p in ports_of[kind]):
                cells.append((kind, name, {}))
            else:
                raise CellsError(f"the layout's {name} ({kind}) has devices but is not in the netlist")
    lines = [header.rstrip("\n")] if header else []
    lines.append(f".subckt {top} " + " ".join(PORTS))
    counts: dict[str, int] = {}
    seen: dict[str, str] = {}
    for kind, name, pins in sorted(cells, key=lambda c: _natural(c[1])):
        if kind not in ports_of:
            raise CellsError(f"instance {name}: no .subckt {kind} in the kit's SPICE")
        if not devices.get(kind):
            continue
        spice_pins = ports_of[kind]
        signal = [p for p in spice_pins if p not in POWER]
        extra = sorted(set(pins) - set(signal))
        if extra:
            raise CellsError(f"instance {name} ({kind}): pins {extra} are not among {signal}")
        nodes = []
        for pin in spice_pins:
            net = pins.get(pin)
            if pin in POWER:
                nodes.append(POWER[pin])
            elif net is None:
                nodes.append(_node(f"{name}_{pin}"))     # a pin left open
            else:
                nodes.append(port_nodes.get(net) or _node(net))
        label = "X" + re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
        if label in seen:
            raise CellsError(f"instances {seen[label]} and {name} both become {label}")
        seen[label] = name
        lines.append(f"{label} " + " ".join(nodes) + f" {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", counts


def _natural(name: str) -> list:
    return [(0, int(t), "") if t.isdigit() else (1, 0, t) for t in re.split(r"(\d+)", name)]


def generate(results: Path, pdk_root: Path) -> str:
    """The text of cells/lna_ctrl.spice from the flow's results folder ``results``."""
    kit_spice = pdk_root / KIT_SPICE
    verilog, def_file = results / "6_final.v", results / "6_final.def"
    for path in (kit_spice, verilog, def_file):
        if not path.is_file():
            raise CellsError(f"no {path}")
    kit = kit_spice.read_text()
    ports, instances = read_verilog(verilog.read_text())
    body, counts = spice_netlist(ports, instances, subckt_ports(kit), subckt_devices(kit),
                                 def_components(def_file.read_text()))
    rule = "* " + "-" * 66
    header = "\n".join([
        rule,
        f"* {TOP}.spice - routed trim register as kit cells",
        rule,
        f"* Generated by {GENERATOR}",
        "* from the flow's 6_final.v and 6_final.def; do not edit.",
        "* Cells' .subckt from the kit's SPICE, under ngbehavior=hsa.",
    ] + [line.replace("~", " ") for line in textwrap.wrap(
        "Cells: " + ", ".join(f"{n}~{k.replace('sky130_fd_sc_hd__', '')}"
                              for k, n in sorted(counts.items())),
        width=96, initial_indent="* ", subsequent_indent="* ")])
    return header + "\n" + body


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--results", type=Path, required=True,
                        help="the flow's results folder (results/sky130hd/lna_ctrl/base)")
    parser.add_argument("--out", type=Path, required=True, help="the SPICE file to write")
    args = parser.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("logic_cells: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        text = generate(args.results, Path(pdk))
    except CellsError as err:
        print(f"logic_cells: {err}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
