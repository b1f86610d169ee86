# ------------------------------------------------------------------
# plots.py - datasheet curves from the ac and noise benches
# ------------------------------------------------------------------
"""The datasheet's curves, from the files that the ac and noise benches write at one corner.

    python3 -m brume_lna.plots --ac AC_DIR --noise NOISE_DIR --out docs/img --run "LABEL"

AC_DIR holds ``ac_sweep.txt`` (die A, 300 to 500 MHz: v(modin) and v(rfout) with the source's EMF
at 2, so the incident wave and the available source voltage are both 1):

    S11  = 20 log10 |v(modin) - 1|          (Gamma at the module input)
    gain = 20 log10 |v(rfout)|              (available source voltage to the loaded output)

NOISE_DIR holds ``noise_sweep.txt`` (input-referred noise against the source's EMF, Rs = 50 ohm at
290 K), turned into NF by :func:`brume_lna.noise.nf_from_input_noise`. Each figure's title names
the run (LABEL) that made it; the figures are schematic simulations unless LABEL says otherwise.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from .noise import nf_from_input_noise
from .wrdata import WrdataError, read_wrdata, strictly_increasing

__all__ = ["s11_db", "gain_db", "main"]

BAND = (401e6, 406e6)


def s11_db(v_modin) -> np.ndarray:
    """|Gamma| in dB at the module input, from its voltage with an incident wave of 1."""
    return 20 * np.log10(np.abs(np.asarray(v_modin) - 1))


def gain_db(v_out) -> np.ndarray:
    """Gain in dB from an available source voltage of 1."""
    return 20 * np.log10(np.abs(np.asarray(v_out)))


def _plot(args) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    written = []

    ac = read_wrdata(Path(args.ac) / "ac_sweep.txt", require=("v(modin)", "v(rfout)"))
    f = strictly_increasing(ac, "frequency") / 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(f, gain_db(ac["v(rfout)"]), color="C0")
    top.set_ylabel("gain (dB)")
    top.axhline(16, color="gray", ls="--", lw=0.8)
    bottom.plot(f, s11_db(ac["v(modin)"]), color="C1")
    bottom.axhline(-10, color="gray", ls="--", lw=0.8)
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (MHz)")
    for axis in (top, bottom):
        axis.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="C2", alpha=0.15)
        axis.grid(alpha=0.3)
    top.set_title(f"Gain and S11 after trim\n{args.run}", fontsize=8)
    fig.tight_layout()
    path = out / "gain_s11.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    written.append(path)

    noise = read_wrdata(Path(args.noise) / "noise_sweep.txt", require=("inoise_spectrum",))
    f = strictly_increasing(noise, "frequency") / 1e6
    nf = nf_from_input_noise(noise.real("inoise_spectrum"), 50.0)
    fig, axis = plt.subplots(figsize=(6, 3))
    axis.plot(f, nf, color="C3")
    axis.axhline(4, color="gray", ls="--", lw=0.8)
    axis.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="C2", alpha=0.15)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(alpha=0.3)
    axis.set_title(f"Noise figure after trim (.noise, Rs 50 ohm at 290 K)\n{args.run}", fontsize=8)
    fig.tight_layout()
    path = out / "nf.png"
    fig.savefig(path, dpi=90)
    plt.close(fig)
    written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brume_lna.plots", description=__doc__.split("\n\n")[0])
    parser.add_argument("--ac", required=True, help="folder of the ac bench's run (ac_sweep.txt)")
    parser.add_argument("--noise", required=True, help="folder of the noise bench's run (noise_sweep.txt)")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="the run that made the data, for the titles")
    args = parser.parse_args(argv)
    try:
        for path in _plot(args):
            print(f"wrote {path}")
    except (WrdataError, ValueError) as error:
        print(f"brume_lna.plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
