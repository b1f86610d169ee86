# ------------------------------------------------------------------
# stability.py - Rollett K and |Delta| from S-parameters
# ------------------------------------------------------------------
"""Rollett stability of a two-port from ngspice S-parameters (``sp`` analysis, wrdata file).

The file holds ``frequency`` and the complex columns ``s_1_1``, ``s_2_1``, ``s_1_2``, ``s_2_2``
(port 1 the input, port 2 the output, 50 ohm). With Delta = S11 S22 - S12 S21,

    K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)

and the two-port is unconditionally stable where K > 1 and |Delta| < 1. Over the file's band the
least K and the greatest |Delta| are reported:

    python3 -m brume_lna.stability FILE
    k_min = <number>
    delta_max = <number>

The exit status is non-zero on any error. K has no value where S12 S21 = 0 (a unilateral or
disconnected two-port); that is an error rather than an infinite K.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np
import skrf

from .wrdata import WrdataError, read_wrdata, strictly_increasing

__all__ = ["Z0", "S_NAMES", "Stability", "network_from_wrdata", "rollett", "stability_of_file", "main"]

Z0 = 50.0
S_NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


@dataclass(frozen=True)
class Stability:
    k_min: float        # least Rollett K over the band
    k_min_hz: float     # where it is least
    delta_max: float    # greatest |Delta| over the band
    delta_max_hz: float # where it is greatest


def network_from_wrdata(path) -> skrf.Network:
    """A 2-port scikit-rf Network (z0 = 50 ohm) from a wrdata file of S-parameters."""
    data = read_wrdata(path, require=("frequency",) + S_NAMES)
    if data.scale_name != "frequency":
        raise WrdataError(f"{data.path}: first column is '{data.scale_name}', not 'frequency'")
    freq = strictly_increasing(data, "frequency")
    if freq[0] < 0:
        raise WrdataError(f"{data.path}: negative frequency {freq[0]:g} Hz")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    for name in S_NAMES:
        i, j = int(name[2]) - 1, int(name[4]) - 1
        s[:, i, j] = data[name]  # a real column (no imaginary part written) is taken as it is
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0,
                        name=str(data.path))


def rollett(network: skrf.Network) -> tuple[np.ndarray, np.ndarray]:
    """Rollett K and |Delta| at each frequency of a 2-port Network."""
    if network.nports != 2:
        raise ValueError(f"Rollett K needs a 2-port, not {network.nports} ports")
    s = network.s
    product = s[:, 0, 1] * s[:, 1, 0]
    if (product == 0).any():
        f = network.f[int(np.argmax(product == 0))]
        raise ValueError(f"S12*S21 = 0 at {f:.6g} Hz: Rollett K has no value there")
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - product)
    k = np.asarray(network.stability, dtype=float)
    if not (np.isfinite(k).all() and np.isfinite(delta).all()):
        raise ValueError("Rollett K or |Delta| is not finite")
    return k, delta


def stability_of_file(path) -> Stability:
    """Least K and greatest |Delta| over the band of a wrdata S-parameter file."""
    network = network_from_wrdata(path)
    k, delta = rollett(network)
    ik, idelta = int(np.argmin(k)), int(np.argmax(delta))
    return Stability(float(k[ik]), float(network.f[ik]), float(delta[idelta]),
                     float(network.f[idelta]))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m brume_lna.stability",
        description="Least Rollett K and greatest |Delta| over the band of a wrdata S-parameter file.",
    )
    parser.add_argument("file", help="wrdata file: frequency s_1_1 s_2_1 s_1_2 s_2_2")
    args = parser.parse_args(argv)
    try:
        result = stability_of_file(args.file)
    except (ValueError, OSError) as exc:
        print(f"stability: error: {exc}", file=sys.stderr)
        return 1
    print(f"k_min = {result.k_min:.9g}")
    print(f"delta_max = {result.delta_max:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
