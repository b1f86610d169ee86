# ------------------------------------------------------------------
# noise.py - noise figure from ngspice .noise spectra
# ------------------------------------------------------------------
"""Noise figure from ngspice ``.noise`` spectra (wrdata file of the ``noise1`` plot).

With the source resistance Rs at T0 = 290 K, the noise factor is the total input-referred noise
power against that of Rs alone:

    F = inoise^2 / (4 k T0 Rs),        NF = 10 log10(F)

where ``inoise`` (V/sqrt(Hz)) is referred to the source's open-circuit voltage. From the output
noise and the voltage gain G from that source to the output, inoise = onoise / |G|. ngspice gives
Rs the noise of the temperature it is simulated at, Ts; the source's part is then put back at T0:

    F = 1 + (inoise^2 - 4 k Ts Rs) / (4 k T0 Rs)

which is the first form when Ts = T0 (the default).

    python3 -m brume_lna.noise FILE --rs 50 [--at 403e6] [--vec inoise_spectrum] [--source-temp-k 290]
    nf_db = <number>

The spectrum is read at ``--at`` (a file point, or linear in noise power between the two points
around it). The exit status is non-zero on any error, including a noise below the source's own
thermal noise (a wrong Rs or column).

The source resistor's own temperature is read back from its contribution to the noise, so that NF
does not rest on how the simulator sets a resistor's noise temperature. With ``--source-vec`` the
file's column of that name is the source resistor's share of the input-referred noise (its output
noise contribution over the same gain), and

    Ts = inoise_source^2 / (4 k Rs)

is printed as ``rsrc_temp_k``; the run fails unless Ts is ``--source-temp-k`` within
``--source-temp-tol`` (0.5%).

    python3 -m brume_lna.noise FILE --rs 50 --vec inoise_emf --source-vec rsrc_inoise_emf
    nf_db = <number>
    rsrc_temp_k = <number>
"""

from __future__ import annotations

import argparse
import sys

import numpy as np
from scipy.constants import k as BOLTZMANN

from .wrdata import WrdataError, read_wrdata, strictly_increasing

__all__ = ["T0", "BOLTZMANN", "SOURCE_TEMP_TOL", "nf_from_input_noise", "nf_from_output_noise",
           "nf_of_file", "noise_temperature_k", "source_temperature_of_file", "main"]

T0 = 290.0
SOURCE_TEMP_TOL = 0.005  # relative: the source resistor's read-back temperature against T0
_BELOW_SOURCE_TOLERANCE = 1e-6  # relative: rounding, not physics, below the source's own noise


def _check_positive(name: str, value) -> np.ndarray:
    value = np.asarray(value, dtype=float)
    if not np.isfinite(value).all() or (value <= 0).any():
        raise ValueError(f"{name} must be finite and positive, not {value}")
    return value


def nf_from_input_noise(inoise, rs: float, source_temp_k: float = T0):
    """NF in dB from input-referred noise density (V/sqrt(Hz)) and source resistance (ohm)."""
    inoise = np.asarray(inoise, dtype=float)
    if not np.isfinite(inoise).all() or (inoise < 0).any():
        raise ValueError("input noise density must be finite and not negative")
    rs = float(_check_positive("source resistance", rs))
    ts = float(_check_positive("source temperature", source_temp_k))
    source = 4 * BOLTZMANN * ts * rs
    factor = 1 + (inoise**2 - source) / (4 * BOLTZMANN * T0 * rs)
    if (inoise**2 < source * (1 - _BELOW_SOURCE_TOLERANCE)).any():
        worst = float(np.min(inoise**2 / source))
        raise ValueError(
            f"input noise power is {worst:.4g} times that of the {rs:g} ohm source at {ts:g} K: "
            "below the source's own noise (wrong Rs, temperature or column)"
        )
    nf = 10 * np.log10(np.maximum(factor, 1.0 - _BELOW_SOURCE_TOLERANCE))
    return float(nf) if nf.ndim == 0 else nf


def nf_from_output_noise(onoise, gain, rs: float, source_temp_k: float = T0):
    """NF in dB from output noise density (V/sqrt(Hz)) and source-to-output voltage gain (V/V)."""
    onoise = np.asarray(onoise, dtype=float)
    if not np.isfinite(onoise).all() or (onoise < 0).any():
        raise ValueError("output noise density must be finite and not negative")
    g = np.abs(np.asarray(gain))
    if not np.isfinite(g).all() or (g == 0).any():
        raise ValueError("gain must be finite and not zero")
    return nf_from_input_noise(onoise / g, rs, source_temp_k)


def nf_of_file(path, rs: float, at_hz: float = 403e6, vec: str = "inoise_spectrum",
               source_temp_k: float = T0) -> float:
    """NF in dB at ``at_hz`` from the input-referred noise column ``vec`` of a wrdata file."""
    data = read_wrdata(path, require=(vec,))
    if data.scale_name != "frequency":
        raise WrdataError(f"{data.path}: first column is '{data.scale_name}', not 'frequency'")
    freq = strictly_increasing(data, "frequency")
    power = data.real(vec) ** 2
    if not np.isfinite(at_hz) or at_hz < freq[0] or at_hz > freq[-1]:
        raise ValueError(
            f"{data.path}: {at_hz:g} Hz is outside the file's {freq[0]:g} to {freq[-1]:g} Hz"
        )
    density = float(np.sqrt(np.interp(at_hz, freq, power)))
    try:
        return nf_from_input_noise(density, rs, source_temp_k)
    except ValueError as exc:
        raise ValueError(f"{data.path}: {vec} at {at_hz:g} Hz: {exc}") from None


def noise_temperature_k(inoise, rs: float) -> float:
    """Noise temperature (K) of a resistor ``rs`` (ohm) whose open-circuit noise is ``inoise``."""
    inoise = float(np.asarray(inoise, dtype=float))
    if not np.isfinite(inoise) or inoise <= 0:
        raise ValueError(f"source noise density must be finite and positive, not {inoise}")
    rs = float(_check_positive("source resistance", rs))
    return inoise**2 / (4 * BOLTZMANN * rs)


def _density_at(path, vec: str, at_hz: float) -> float:
    data = read_wrdata(path, require=(vec,))
    if data.scale_name != "frequency":
        raise WrdataError(f"{data.path}: first column is '{data.scale_name}', not 'frequency'")
    freq = strictly_increasing(data, "frequency")
    if not np.isfinite(at_hz) or at_hz < freq[0] or at_hz > freq[-1]:
        raise ValueError(
            f"{data.path}: {at_hz:g} Hz is outside the file's {freq[0]:g} to {freq[-1]:g} Hz"
        )
    return float(np.sqrt(np.interp(at_hz, freq, data.real(vec) ** 2)))


def source_temperature_of_file(path, rs: float, at_hz: float = 403e6,
                               vec: str = "rsrc_inoise_emf") -> float:
    """The source resistor's noise temperature (K) from its input-referred contribution ``vec``."""
    density = _density_at(path, vec, at_hz)
    try:
        return noise_temperature_k(density, rs)
    except ValueError as exc:
        raise ValueError(f"{path}: {vec} at {at_hz:g} Hz: {exc}") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m brume_lna.noise",
        description="Noise figure from the input-referred noise of a wrdata .noise file.",
    )
    parser.add_argument("file", help="wrdata file: frequency and the input-referred noise")
    parser.add_argument("--rs", type=float, required=True, help="source resistance, ohm")
    parser.add_argument("--at", type=float, default=403e6, help="frequency, Hz (403e6)")
    parser.add_argument("--vec", default="inoise_spectrum", help="input-referred noise column")
    parser.add_argument("--source-temp-k", type=float, default=T0,
                        help="temperature the source resistor was simulated at, K (290)")
    parser.add_argument("--source-vec", default=None,
                        help="column of the source resistor's input-referred noise: its "
                             "temperature is read back and checked")
    parser.add_argument("--source-temp-tol", type=float, default=SOURCE_TEMP_TOL,
                        help="relative tolerance of that check (0.005)")
    args = parser.parse_args(argv)
    try:
        nf = nf_of_file(args.file, args.rs, args.at, args.vec, args.source_temp_k)
        ts = None
        if args.source_vec is not None:
            ts = source_temperature_of_file(args.file, args.rs, args.at, args.source_vec)
            if not abs(ts / args.source_temp_k - 1) <= args.source_temp_tol:
                raise ValueError(
                    f"the source resistor's noise is that of {ts:.2f} K, not "
                    f"{args.source_temp_k:g} K within {100 * args.source_temp_tol:g}%: "
                    "the noise figure does not hold"
                )
    except (ValueError, OSError) as exc:
        print(f"noise: error: {exc}", file=sys.stderr)
        return 1
    print(f"nf_db = {nf:.4f}")
    if ts is not None:
        print(f"rsrc_temp_k = {ts:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
