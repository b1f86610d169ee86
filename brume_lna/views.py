# ------------------------------------------------------------------
# views.py - Touchstone view from the ac bench
# ------------------------------------------------------------------
"""Touchstone view of brume-lna: a .s2p file from the ac bench's S-parameters at one corner.

The ac bench's ported die (port 1 at the module input, source side of the 54 nH board inductor,
bondwire and pad; port 2 on RFOUT through the bench's DC block, with the 0.3 pF next stage across
RFOUT) writes ``sp.txt`` (wrdata: frequency, s_1_1, s_2_1, s_1_2, s_2_2; 1 MHz to 5 GHz, 50 ohm).
This writes it as a Touchstone file through scikit-rf, with comment lines that say what it is:

    python3 -m brume_lna.views SP_TXT OUT.s2p --corner tt --run "signoff sim ... ac --corner tt"

The exit status is non-zero, and nothing is written, on a missing or garbled input.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import skrf

from .stability import network_from_wrdata
from .wrdata import WrdataError

__all__ = ["header_lines", "write_s2p", "main"]


def header_lines(corner: str, run: str, code: str | None) -> list[str]:
    """The comment lines of the .s2p file: what the two ports are, where the figures come from."""
    lines = [
        f"brume-lna, corner {corner}: S-parameters of the extracted lna_core with its board parts",
        "port 1: the module input (50 ohm source side of Lext 54 nH Q 30, bondwire 1 nH, pad 0.25 pF)",
        "port 2: RFOUT through a DC block, with the 0.3 pF next stage across RFOUT",
        f"run: {run}",
    ]
    if code is not None:
        lines.append(f"trim code: {code} (the bench's search at 27 C and 1.8 V)")
    lines.append("written by brume_lna.views from the bench's sp.txt (scikit-rf)")
    return lines


def write_s2p(sp_txt, out, corner: str, run: str, code: str | None = None) -> Path:
    """Reads the wrdata file and writes ``out`` (a .s2p path); returns the path written."""
    network = network_from_wrdata(sp_txt)
    out = Path(out)
    if out.suffix != ".s2p":
        raise ValueError(f"{out}: the output must end in .s2p")
    out.parent.mkdir(parents=True, exist_ok=True)
    network.name = out.stem
    network.comments = "\n".join(header_lines(corner, run, code))
    tmp = out.with_name(out.stem + ".part.s2p")
    network.write_touchstone(str(tmp), skrf_comment=False, form="ri")
    tmp.replace(out)
    # Read back the same two-port
    back = skrf.Network(str(out))
    if back.nports != 2 or len(back.f) != len(network.f):
        out.unlink()
        raise ValueError(f"{out}: the Touchstone file does not read back as the same two-port")
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brume_lna.views",
                                     description="A .s2p file from the ac bench's sp.txt.")
    parser.add_argument("sp_txt")
    parser.add_argument("out")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the command that made sp.txt")
    parser.add_argument("--code", help="the trim code of that run")
    args = parser.parse_args(argv)
    try:
        path = write_s2p(args.sp_txt, args.out, args.corner, args.run, args.code)
    except (ValueError, OSError, WrdataError) as exc:
        print(f"views: error: {exc}", file=sys.stderr)
        return 1
    print(f"views: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
