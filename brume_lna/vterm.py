# ------------------------------------------------------------------
# vterm.py - oxide bar over a transient's MOS devices
# ------------------------------------------------------------------
"""The oxide bar over every thin-oxide device of a circuit (findings R16 and R26 of the design
review): the largest voltage across any pair of a MOS device's four terminals over a transient.

The deck writes its transient as an ngspice raw file with the devices' terminal nets saved
(`write FILE`, binary or ascii; brume_lna.save_nets lists them); this module reads the netlists that the run simulated (the deck run.sp and signoff's
cells.spice, and the kit's standard-cell SPICE for cells that those do not define), expands the
instance named on the command line (the macro, Xmac) down to its leaf devices, and for each
thin-oxide MOS (the kit's nfet_01v8 and pfet_01v8 families: thick-oxide g5v0 devices are left
out, and named in the log) takes max over time of |V(a) - V(b)| for each of the six pairs of
drain, gate, source and bulk. Node names follow ngspice's expansion: an inner net n of instance
x1 inside xmac is xmac.x1.n; a port takes its parent's net.

    python3 -m brume_lna.vterm RAW --netlist cells.spice --netlist run.sp --top xmac [--lib F]

The first definition of a subcircuit wins, so signoff's cells.spice (the extraction) goes before
the deck, which may still carry schematic copies of the cells. It prints `vterm_max_v = V` and
`vterm_devices = N` (the figures) and, as plain lines for the log, the device, pair and time of
the largest voltage and the next devices below it; with --part, the same figure over one part's
devices (a device with a net inside the part's instance), vterm_NAME_v. It also prints
`vterm_own_v`, the same figure over the devices that lie in no kit standard cell (none of the
subcircuits enclosing the device is a sky130_fd_sc_* cell: the core's devices),
with a log line naming its device, pair and time. It exits non-zero when an input is missing or
garbled, the instance or a subcircuit is not found, no thin-oxide device is found (or none outside
the standard cells), or a device's terminal has no saved voltage.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

__all__ = ["VtermError", "Subckt", "Device", "read_raw", "parse_netlists", "expand", "worst",
           "in_part", "own", "main", "read_texts", "load"]

THIN = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?$")
THICK = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_g5v0")
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
GROUND = {"0", "gnd"}
STD_CELL = re.compile(r"^sky130_fd_sc_")


class VtermError(RuntimeError):
    """A missing or garbled input, or a device whose voltages were not saved."""


@dataclass
class Subckt:
    name: str
    ports: list[str]
    body: list[tuple[str, list[str], str]]   # (instance name, nodes, subcircuit or model)


@dataclass
class Device:
    path: str            # xmac.xcore.xbuf.xdu1
    model: str
    nets: dict[str, str]  # terminal (d, g, s, b) -> full net name
    within: tuple[str, ...] = ()   # the subcircuits enclosing it, outermost first


def _lines(text: str) -> list[str]:
    """SPICE logical lines: continuations joined, comments and inline '$' or ';' comments gone."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if out:
                out[-1] += " " + line[1:]
            continue
        out.append(line)
    return out


def _nodes_and_target(words: list[str]) -> tuple[list[str], str]:
    """An X line's nodes and its subcircuit name: the last word before the first parameter."""
    plain = [w for w in words[1:] if "=" not in w]
    # Spaced '=' refused, not misread
    if not plain:
        raise VtermError(f"instance {words[0]} has no subcircuit name")
    return [w.lower() for w in plain[:-1]], plain[-1].lower()


def parse_netlists(texts: list[str]) -> tuple[dict[str, Subckt], list[tuple[str, list[str], str]]]:
    """Every .subckt (name -> Subckt) and the top level's X and M instances of SPICE texts."""
    subckts: dict[str, Subckt] = {}
    top: list[tuple[str, list[str], str]] = []
    for text in texts:
        current: Subckt | None = None
        for line in _lines(text):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if len(words) < 2:
                    raise VtermError(f"a .subckt line with no name: {line!r}")
                current = Subckt(words[1].lower(),
                                 [w.lower() for w in words[2:] if "=" not in w], [])
                continue
            if key == ".ends":
                if current is not None:
                    subckts.setdefault(current.name, current)
                current = None
                continue
            if key[0] in "xm":
                if key[0] == "m":
                    if len(words) < 6:
                        raise VtermError(f"a MOS line with under four terminals: {line!r}")
                    entry = (key, [w.lower() for w in words[1:5]], words[5].lower())
                else:
                    nodes, target = _nodes_and_target(words)
                    entry = (key, nodes, target)
                (current.body if current is not None else top).append(entry)
    return subckts, top


def expand(top: str, subckts: dict[str, Subckt], top_level: list[tuple[str, list[str], str]],
           libs: dict[str, Subckt] | None = None) -> tuple[list[Device], list[str]]:
    """The leaf MOS devices below the top-level instance named top: thin-oxide ones as Devices,
    and the paths of thick-oxide ones (left out of the bar)."""
    libs = libs or {}
    found = [e for e in top_level if e[0] == top.lower()]
    if len(found) != 1:
        raise VtermError(f"instance {top} found {len(found)} times at the top level")
    devices: list[Device] = []
    thick: list[str] = []

    def walk(path: str, nodes: list[str], target: str, depth: int,
             within: tuple[str, ...]) -> None:
        if depth > 30:
            raise VtermError(f"{path}: subcircuits nested deeper than 30 levels")
        if THIN.match(target):
            if len(nodes) != 4:
                raise VtermError(f"{path}: {target} with {len(nodes)} terminals")
            devices.append(Device(path, target, dict(zip("dgsb", nodes)), within))
            return
        if THICK.match(target):
            thick.append(path)
            return
        sub = subckts.get(target) or libs.get(target)
        if sub is None:
            if target.startswith("sky130_fd_pr__"):
                return          # a kit device that is not a MOS (resistor, MIM, diode)
            raise VtermError(f"{path}: subcircuit {target} is not defined")
        if len(sub.ports) != len(nodes):
            raise VtermError(f"{path}: {target} has {len(sub.ports)} ports, the instance "
                             f"{len(nodes)} nodes")
        mapping = dict(zip(sub.ports, nodes))

        def net(n: str) -> str:
            if n in mapping:
                return mapping[n]
            if n in GROUND:
                return "0"
            return f"{path}.{n}"

        for name, inner, inner_target in sub.body:
            child = f"{path}.{name}"
            walk(child, [net(n) for n in inner], inner_target, depth + 1, within + (target,))

    name, nodes, target = found[0]
    walk(name, ["0" if n in GROUND else n for n in nodes], target, 0, ())
    return devices, thick


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """An ngspice raw file of a real analysis (binary or ascii): vector name -> values. Voltage
    names are lowercased, with any v( ) taken off."""
    try:
        data = path.read_bytes()
    except OSError as err:
        raise VtermError(f"{path}: {err.strerror}") from None
    header_end = None
    for marker in (b"Binary:\n", b"Values:\n"):
        at = data.find(marker)
        if at >= 0 and (header_end is None or at < header_end[0]):
            header_end = (at, marker)
    if header_end is None:
        raise VtermError(f"{path}: no 'Binary:' or 'Values:' section (not an ngspice raw file)")
    at, marker = header_end
    try:
        header = data[:at].decode("ascii")
    except UnicodeDecodeError:
        raise VtermError(f"{path}: the header is not text") from None
    fields: dict[str, str] = {}
    names: list[str] = []
    in_vars = False
    for line in header.splitlines():
        if in_vars and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3:
                raise VtermError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
            continue
        in_vars = False
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
            if key.strip().lower() == "variables":
                in_vars = True
    try:
        nvar = int(fields["no. variables"])
        npts = int(fields["no. points"])
    except (KeyError, ValueError):
        raise VtermError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("flags", "").lower():
        raise VtermError(f"{path}: a complex analysis, not a transient")
    if len(names) != nvar or nvar < 2 or npts < 2:
        raise VtermError(f"{path}: {len(names)} variables listed for {nvar}, {npts} points")
    body = data[at + len(marker):]
    if marker == b"Binary:\n":
        need = nvar * npts * 8
        if len(body) < need:
            raise VtermError(f"{path}: truncated ({len(body)} bytes of data for {need})")
        values = np.frombuffer(body[:need], dtype="<f8").reshape(npts, nvar)
    else:
        numbers = body.decode("ascii", errors="replace").split()
        values_list: list[float] = []
        try:
            i = 0
            for _ in range(npts):
                i += 1                          # the point's index
                for _ in range(nvar):
                    values_list.append(float(numbers[i]))
                    i += 1
        except (IndexError, ValueError):
            raise VtermError(f"{path}: truncated or garbled ascii values") from None
        values = np.array(values_list).reshape(npts, nvar)
    if not np.all(np.isfinite(values)):
        raise VtermError(f"{path}: values that are not finite")
    out: dict[str, np.ndarray] = {}
    for k, name in enumerate(names):
        key = name.lower()
        m = re.fullmatch(r"v\((.*)\)", key)
        if m:
            key = m.group(1)
        out[key] = values[:, k]
    return out


@dataclass
class Stress:
    volts: float
    device: Device
    pair: tuple[str, str]
    time: float


def worst(devices: list[Device], vectors: dict[str, np.ndarray],
          time_name: str = "time") -> list[Stress]:
    """Each device's largest terminal-pair voltage over the run, largest first."""
    if time_name not in vectors:
        raise VtermError("the raw file has no time vector")
    t = vectors[time_name]
    zero = np.zeros_like(t)
    missing = sorted({n for d in devices for n in d.nets.values()
                      if n != "0" and n not in vectors})
    if missing:
        raise VtermError(f"no saved voltage for {len(missing)} device nodes, such as "
                         + ", ".join(missing[:5]))
    result = []
    for dev in devices:
        best = None
        for a, b in PAIRS:
            va = zero if dev.nets[a] == "0" else vectors[dev.nets[a]]
            vb = zero if dev.nets[b] == "0" else vectors[dev.nets[b]]
            diff = np.abs(va - vb)
            k = int(np.argmax(diff))
            if best is None or diff[k] > best.volts:
                best = Stress(float(diff[k]), dev, (a, b), float(t[k]))
        result.append(best)
    result.sort(key=lambda s: -s.volts)
    return result


def in_part(device: Device, prefix: str) -> bool:
    """A device of the part whose nets lie under prefix (prefix.n, or prefix_n once extracted)."""
    return any(n.startswith(prefix + ".") or n.startswith(prefix + "_")
               for n in device.nets.values())


def cell_scopes(top: str, subckts: dict[str, Subckt],
                top_level: list[tuple[str, list[str], str]],
                libs: dict[str, Subckt] | None = None) -> dict[str, bool]:
    """Every subcircuit instance below the top-level instance top, in the schematic given (path
    -> True where it is a kit standard cell or holds MOS devices only inside such cells)."""
    libs = libs or {}
    found = [e for e in top_level if e[0] == top.lower()]
    if len(found) != 1:
        raise VtermError(f"instance {top} found {len(found)} times at the top level")
    scopes: dict[str, bool] = {}

    def walk(path: str, target: str, depth: int) -> bool | None:
        """True: standard cells only; False: a device of the design's own; None: no MOS."""
        if depth > 30:
            raise VtermError(f"{path}: subcircuits nested deeper than 30 levels")
        if STD_CELL.match(target):
            scopes[path] = True
            return True
        if THIN.match(target) or THICK.match(target):
            return False
        sub = subckts.get(target) or libs.get(target)
        if sub is None:
            if target.startswith("sky130_fd_pr__"):
                return None
            raise VtermError(f"{path}: subcircuit {target} is not in the schematic")
        kinds = [walk(f"{path}.{name}", inner, depth + 1) for name, _, inner in sub.body]
        scopes[path] = False not in kinds
        return False if False in kinds else (True if True in kinds else None)

    walk(found[0][0], found[0][2], 0)
    return scopes


def own(device: Device, scopes: dict[str, bool] | None = None) -> bool:
    """A device of the design's own: none of its enclosing subcircuits is a kit standard cell.
    In a flat extraction (the macro's), where the devices' enclosing cells are gone, scopes (the
    schematic's, from cell_scopes) stand in: a net named after a schematic instance inside the
    extracted cell (x1.x2.n extracted as x1_x2_n) lies in that instance, and the device lies in
    the deepest instance that any of its nets names. Only a device whose nets all lie above
    every cell (such as a decap across vdd and vss) stays counted as the design's own."""
    if any(STD_CELL.match(cell) for cell in device.within):
        return False
    base = device.path.rpartition(".")[0]
    best = ""
    for path in (scopes or {}):
        if not path.startswith(base + ".") or len(path) <= len(best):
            continue
        flat = path[len(base) + 1:].replace(".", "_") + "_"
        if any(net.startswith(f"{base}.{flat}") for net in device.nets.values()):
            best = path
    return not best or not scopes[best]


def _where(s: Stress) -> str:
    return (f"{s.device.path} ({s.device.model}), {s.pair[0]}-{s.pair[1]}: "
            f"{s.device.nets[s.pair[0]]} to {s.device.nets[s.pair[1]]}, at {s.time * 1e6:.4f} us")


def read_texts(paths: list[Path]) -> list[str]:
    """Each file's text; a file that can't be read is a VtermError."""
    texts = []
    for p in paths:
        try:
            texts.append(p.read_text(errors="replace"))
        except OSError as err:
            raise VtermError(f"{p}: {err.strerror}") from None
    return texts


def load(texts: list[str], lib_texts: list[str], top: str):
    """The thin-oxide devices below instance top, the thick ones left out, and the parsed
    netlists (subcircuits, top level, library cells); none below top is a VtermError."""
    subckts, top_level = parse_netlists(texts)
    libs: dict[str, Subckt] = {}
    for text in lib_texts:
        libs.update(parse_netlists([text])[0])
    devices, thick = expand(top, subckts, top_level, libs)
    if not devices:
        raise VtermError(f"no thin-oxide MOS device below {top}")
    return devices, thick, subckts, top_level, libs


def _devices(args: argparse.Namespace) -> tuple[list[Device], list[str], dict[str, bool]]:
    devices, thick, subckts, top_level, libs = load(
        read_texts(args.netlist), read_texts(args.lib), args.top)
    scopes: dict[str, bool] = {}
    if args.schematic:
        texts = []
        for p in args.schematic:
            texts += _with_includes(p)
        schem, _ = parse_netlists(texts)
        for name, sub in subckts.items():
            schem.setdefault(name, sub)
        scopes = cell_scopes(args.top, schem, top_level, libs)
    return devices, thick, scopes


def _with_includes(path: Path, depth: int = 0) -> list[str]:
    """A SPICE file's text and those of the files it .includes (relative to its folder)."""
    if depth > 10:
        raise VtermError(f"{path}: .include nested deeper than 10 levels")
    try:
        text = path.read_text(errors="replace")
    except OSError as err:
        raise VtermError(f"{path}: {err.strerror}") from None
    texts = [text]
    for m in re.finditer(r"^\.include\s+(\S+)", text, re.M | re.I):
        texts += _with_includes(path.parent / m.group(1).strip("'\""), depth + 1)
    return texts


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m brume_lna.vterm", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("raw", type=Path)
    ap.add_argument("--netlist", type=Path, action="append", required=True,
                    help="a netlist the run simulated (repeat: the deck, cells.spice)")
    ap.add_argument("--lib", type=Path, action="append", default=[],
                    help="SPICE of cells not defined there (the kit's standard cells)")
    ap.add_argument("--top", required=True, help="the top-level instance to cover (xmac)")
    ap.add_argument("--schematic", type=Path, action="append", default=[],
                    help="the schematic of the top's cell (its .includes followed), which tells "
                         "the kit's standard cells apart inside a flat extraction")
    ap.add_argument("--show", type=int, default=5, help="devices listed below the worst")
    ap.add_argument("--part", action="append", default=[], metavar="NAME=PREFIX",
                    help="also print vterm_NAME_v over the devices with a net under PREFIX "
                         "(xmac.xcore: xmac.xcore.n in a schematic, xmac.xcore_n extracted)")
    args = ap.parse_args(argv)
    parts = []
    for item in args.part:
        name, _, prefix = item.partition("=")
        if not re.fullmatch(r"[a-z][a-z0-9]*", name) or not prefix:
            print(f"vterm: --part {item!r} is not NAME=PREFIX", file=sys.stderr)
            return 2
        parts.append((name, prefix.lower()))
    try:
        devices, thick, scopes = _devices(args)
        stresses = worst(devices, read_raw(args.raw))
    except VtermError as err:
        print(f"vterm: {err}", file=sys.stderr)
        return 2
    top = stresses[0]
    print(f"vterm_max_v = {top.volts:.4f}")
    print(f"vterm_devices = {len(devices)}")
    print(f"vterm: largest across {_where(top)}")
    for s in stresses[1:1 + args.show]:
        print(f"vterm: next {s.volts:.4f} V across {s.device.path}, {s.pair[0]}-{s.pair[1]}, "
              f"at {s.time * 1e6:.4f} us")
    for name, prefix in parts:
        mine = [st for st in stresses if in_part(st.device, prefix)]
        if not mine:
            print(f"vterm: no device under {prefix}", file=sys.stderr)
            return 2
        print(f"vterm_{name}_v = {mine[0].volts:.4f}")
        print(f"vterm: {name}, {len(mine)} devices, largest across {_where(mine[0])}")
    mine = [st for st in stresses if own(st.device, scopes)]
    if not mine:
        print("vterm: no thin-oxide device outside the kit's standard cells", file=sys.stderr)
        return 2
    print(f"vterm_own_v = {mine[0].volts:.4f}")
    print(f"vterm: own, {len(mine)} devices outside the kit's standard cells "
          f"({len(stresses) - len(mine)} inside), largest across {_where(mine[0])}")
    for s in mine[1:1 + args.show]:
        print(f"vterm: own, next {s.volts:.4f} V across {s.device.path}, {s.pair[0]}-{s.pair[1]}, "
              f"at {s.time * 1e6:.4f} us")
    if thick:
        print(f"vterm: {len(thick)} thick-oxide devices left out, such as {thick[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
