# ------------------------------------------------------------------
# save_nets.py - terminal nets a transient saves for vterm
# ------------------------------------------------------------------
"""The nets a transient must save for the oxide post (brume_lna.vterm): every terminal net of
every thin-oxide MOS device below one top-level instance, as that post finds them in the netlists
the run simulates, plus the vectors the deck's own measures read.

    python3 -m brume_lna.save_nets --netlist cells.spice --netlist run.sp --top xmac
        [--lib F] [--also 'i(vddm) v(rfoutm)'] --out FILE

Run from a deck's .control block (`shell ...`) after its operating-point work and before its
transient. FILE is a control-only deck that sets the control variable save_nets to the list, one
vector a word (v(net) for each net, then the --also words); the deck sources it, removes the
circuit that `source` made of it (remcirc) and saves $save_nets. Saving these in place of every
node leaves out the models' inner body nodes and the other die. The file is written whole or not at all, so that a failure here stops the deck's
`source`; it exits non-zero when an input is missing or garbled or no thin-oxide device is found.
"""

from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from brume_lna.vterm import VtermError, load, read_texts

__all__ = ["nets_of", "control_file", "main"]

_WORD = re.compile(r"^[A-Za-z0-9_.#\[\]<>:/+-]+$")


def nets_of(netlists: list[str], libs: list[str], top: str) -> list[str]:
    """The terminal nets (not ground) of the thin-oxide devices below instance top, sorted."""
    devices = load(netlists, libs, top)[0]
    nets = {n for d in devices for n in d.nets.values() if n != "0"}
    for net in nets:
        if not _WORD.match(net):
            raise VtermError(f"net name {net!r} cannot stand in a save list")
    return sorted(nets)


def control_file(nets: list[str], also: list[str], top: str) -> str:
    """The control-only deck that sets save_nets."""
    words = [f"v({n})" for n in nets] + also
    lines = [f"* the vectors to save: {len(nets)} terminal nets of the thin-oxide devices below "
             f"{top} (brume_lna.save_nets), and {len(also)} that the deck reads",
             ".control",
             "set save_nets = ( " + " ".join(words) + " )",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m brume_lna.save_nets", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", type=Path, action="append", required=True,
                    help="a netlist the run simulates (cells.spice first, then the deck)")
    ap.add_argument("--lib", type=Path, action="append", default=[],
                    help="SPICE of cells not defined there (the kit's standard cells)")
    ap.add_argument("--top", required=True, help="the top-level instance (xmac)")
    ap.add_argument("--also", default="", help="more vectors to save, with spaces between")
    ap.add_argument("--out", type=Path, required=True)
    args = ap.parse_args(argv)
    also = args.also.split()
    try:
        for word in also:
            if not re.fullmatch(r"[vi]\([A-Za-z0-9_.#]+\)", word):
                raise VtermError(f"--also word {word!r} is not v(NODE) or i(SOURCE)")
        nets = nets_of(read_texts(args.netlist), read_texts(args.lib), args.top)
    except VtermError as err:
        print(f"save_nets: {err}", file=sys.stderr)
        return 2
    part = args.out.with_name(args.out.name + ".part")
    part.write_text(control_file(nets, also, args.top))
    os.replace(part, args.out)
    print(f"save_nets: {len(nets)} nets below {args.top} and {len(also)} more to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
