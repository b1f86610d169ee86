# ------------------------------------------------------------------
# twotone.py - input IP3 from a two-tone transient
# ------------------------------------------------------------------
"""Input IP3 from a two-tone transient (ngspice ``tran``, wrdata file).

Two equal tones, f1 = 401 MHz and f2 = 402 MHz, each of available power P_in at the module input,
give third-order products at 2f1 - f2 = 400 MHz and 2f2 - f1 = 403 MHz. Their amplitudes at the
output node are found by a DFT over the window [start, stop], which must be a whole number of beat
periods 1/(f2 - f1) = 1 us: then every tone and product sits on a bin. ngspice's time step is not
uniform, so the window is first resampled onto a uniform grid by a cubic spline through the
simulator's points, at no less than 32 samples per period of the highest product (harmonics up to
about the 30th stay clear of the bins by aliasing). A slow drift of the node, such as a coupling
capacitor still settling, would leak into the bins; two windows keep it out:

- ``rect`` (default, any whole number of periods): the line that joins the window's two ends is
  removed, then a plain DFT (amplitude = 2 |X| / n). A periodic signal has equal ends, so the
  line is zero and the tones are read exactly; a drift loses its net change across the window,
  the step at the wrap-around that would leak into every bin as 1/k.
- ``hann`` (two periods or more): a periodic Hann window, which reads on-bin tones exactly when
  they are at least two bins apart (amplitude = 2 |X| / sum(w)).

For each side, with P_fund the fundamental on the same side (f1 for 400 MHz, f2 for 403 MHz):

    IM3 (dBc) = 20 log10(A_IM3 / A_fund)
    IIP3 (dBm) = P_in + (P_fund - P_IM3) / 2 = P_in - IM3 / 2

and the worse (lower) side is reported:

    python3 -m brume_lna.twotone FILE --node v(rfout) --pin -45 --start 0.3e-6 --stop 1.3e-6
    iip3_dbm = <number>
    im3_lo_dbc = <number>
    im3_hi_dbc = <number>

The exit status is non-zero on any error: a window not held by the file or not a whole number of
beat periods, a simulator step too coarse to resample, a fundamental too small to read or not the
main content of the node, unequal fundamentals (more than 3 dB apart), or no IM3 at all.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .wrdata import WrdataError, read_wrdata

__all__ = ["F1", "F2", "TwoTone", "tone_amplitudes", "measure_twotone", "twotone_of_file", "main"]

F1 = 401e6
F2 = 402e6
SAMPLES_PER_PERIOD = 32     # uniform grid: samples per period of the highest product
MIN_POINTS_PER_PERIOD = 8   # simulator points per period of the highest product, at the least
MIN_AMPLITUDE = 1e-9        # V: a fundamental below this is not read
MIN_SHARE_OF_RMS = 0.1      # each fundamental against the rms of the node's AC content
MAX_IMBALANCE_DB = 3.0      # two equal input tones give fundamentals this close, or the run is wrong


@dataclass(frozen=True)
class TwoTone:
    a_f1: float          # V peak at f1
    a_f2: float          # V peak at f2
    a_lo: float          # V peak at 2 f1 - f2
    a_hi: float          # V peak at 2 f2 - f1
    im3_lo_dbc: float    # 20 log10(a_lo / a_f1)
    im3_hi_dbc: float    # 20 log10(a_hi / a_f2)
    iip3_lo_dbm: float
    iip3_hi_dbm: float
    iip3_dbm: float      # the lower of the two sides
    periods: int         # beat periods in the window


def _whole_periods(start: float, stop: float, f1: float, f2: float) -> tuple[float, int]:
    if not (np.isfinite(f1) and np.isfinite(f2) and 0 < f1 < f2):
        raise ValueError(f"tones must satisfy 0 < f1 < f2 (f1 = {f1:g}, f2 = {f2:g})")
    beat = f2 - f1
    ratio = f1 / beat
    if ratio < 1 or abs(ratio - round(ratio)) > 1e-6 * ratio:
        raise ValueError(
            f"f1 = {f1:g} Hz is not a whole multiple of the beat {beat:g} Hz: "
            "no window holds every tone and product on a bin"
        )
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError(f"window start {start:g} s, stop {stop:g} s: stop must follow start")
    periods = (stop - start) * beat
    n = round(periods)
    if n < 1 or abs(periods - n) > 1e-6 * max(n, 1):
        raise ValueError(
            f"window {start:g} to {stop:g} s is {periods:.6g} beat periods of {1 / beat:g} s; "
            "it must be a whole number of them"
        )
    return beat, int(n)


def tone_amplitudes(t, v, freqs, start: float, stop: float, beat: float,
                    window: str = "rect") -> tuple[np.ndarray, float]:
    """Peak amplitudes of ``v(t)`` at ``freqs`` over [start, stop], and the rms of its AC part.

    [start, stop] must be a whole number of periods of ``beat`` and every frequency a multiple of
    ``beat``. ``t`` must not fall; points repeated at one time keep the last value.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise ValueError("time and signal must be 1-D, of one length, at least 4 points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("time or signal is not finite")
    steps = np.diff(t)
    if (steps < 0).any():
        k = int(np.argmax(steps < 0))
        raise ValueError(f"time falls from {t[k]:.10e} to {t[k + 1]:.10e} s")
    keep = np.append(steps > 0, True)  # of points at one time, keep the last
    t, v = t[keep], v[keep]

    span = stop - start
    slack = 1e-9 * span
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(
            f"window {start:g} to {stop:g} s is not inside the file's {t[0]:g} to {t[-1]:g} s"
        )
    if window not in ("hann", "rect"):
        raise ValueError(f"window '{window}' is neither 'hann' nor 'rect'")
    if window == "hann" and round(span * beat) < 2:
        raise ValueError("a Hann window needs at least two beat periods (or use 'rect')")

    # Window points, spline margin
    lo = max(int(np.searchsorted(t, start, side="right")) - 2, 0)
    hi = min(int(np.searchsorted(t, stop, side="left")) + 2, t.size)
    ts, vs = t[lo:hi], v[lo:hi]
    fmax = float(freqs.max())
    coarsest = float(np.diff(ts).max())
    if coarsest > 1.0 / (MIN_POINTS_PER_PERIOD * fmax):
        raise ValueError(
            f"simulator step up to {coarsest:.3g} s in the window, coarser than "
            f"1/({MIN_POINTS_PER_PERIOD} x {fmax:g} Hz); set a smaller maximum step in .tran"
        )

    inside = int(np.count_nonzero((ts >= start) & (ts <= stop)))
    n = max(int(np.ceil(SAMPLES_PER_PERIOD * fmax * span)), 2 * inside)
    grid = start + span * np.arange(n) / n
    spline = CubicSpline(ts, vs)
    x = spline(grid)

    rel = grid - start
    if window == "hann":
        w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
        xw = w * (x - x.mean())
    else:
        w = np.ones(n)
        step = float(spline(stop)) - x[0]  # zero for a periodic signal; a drift's net change
        xw = x - x.mean() - step * (rel / span - 0.5)
    amplitudes = np.array([2.0 * abs(np.exp(-2j * np.pi * f * rel) @ xw) for f in freqs]) / w.sum()
    rms = float(np.sqrt(np.mean((x - x.mean()) ** 2)))
    return amplitudes, rms


def measure_twotone(t, v, pin_dbm: float, start: float, stop: float, f1: float = F1,
                    f2: float = F2, window: str = "rect") -> TwoTone:
    """IM3 on both sides and the worse input IP3 of a two-tone output ``v(t)``."""
    if not np.isfinite(pin_dbm):
        raise ValueError("input power is not finite")
    beat, periods = _whole_periods(start, stop, f1, f2)
    freqs = np.array([f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    (a1, a2, alo, ahi), rms = tone_amplitudes(t, v, freqs, start, stop, beat, window)
    for name, f, a in (("f1", f1, a1), ("f2", f2, a2)):
        if a < MIN_AMPLITUDE:
            raise ValueError(f"fundamental {name} ({f:g} Hz) is {a:.3g} V, too small to read")
        if a < MIN_SHARE_OF_RMS * rms:
            raise ValueError(
                f"fundamental {name} ({f:g} Hz) is {a:.3g} V against {rms:.3g} V rms on the node: "
                "not the node's main content"
            )
    imbalance = abs(20 * np.log10(a1 / a2))
    if imbalance > MAX_IMBALANCE_DB:
        raise ValueError(
            f"fundamentals differ by {imbalance:.2f} dB (f1 {a1:.3g} V, f2 {a2:.3g} V): "
            "not two equal tones"
        )
    for name, f, a in (("2f1-f2", 2 * f1 - f2, alo), ("2f2-f1", 2 * f2 - f1, ahi)):
        if not a > 0:
            raise ValueError(f"no third-order product at {name} ({f:g} Hz) to read")
    im3_lo = 20 * np.log10(alo / a1)
    im3_hi = 20 * np.log10(ahi / a2)
    iip3_lo = pin_dbm - im3_lo / 2
    iip3_hi = pin_dbm - im3_hi / 2
    return TwoTone(float(a1), float(a2), float(alo), float(ahi), float(im3_lo), float(im3_hi),
                   float(iip3_lo), float(iip3_hi), float(min(iip3_lo, iip3_hi)), periods)


def twotone_of_file(path, node: str, pin_dbm: float, start: float, stop: float,
                    f1: float = F1, f2: float = F2, window: str = "rect") -> TwoTone:
    """:func:`measure_twotone` on column ``node`` of a wrdata transient file."""
    data = read_wrdata(path, require=(node,))
    if data.scale_name != "time":
        raise WrdataError(f"{data.path}: first column is '{data.scale_name}', not 'time'")
    try:
        return measure_twotone(data.scale, data.real(node), pin_dbm, start, stop, f1, f2, window)
    except WrdataError:
        raise
    except ValueError as exc:
        raise ValueError(f"{data.path}: {node}: {exc}") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m brume_lna.twotone",
        description="Worse-side input IP3 from a two-tone transient in a wrdata file.",
    )
    parser.add_argument("file", help="wrdata file: time and the output node")
    parser.add_argument("--node", required=True, help="output column, e.g. v(rfout)")
    parser.add_argument("--pin", type=float, required=True,
                        help="available power of each tone at the module input, dBm")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True,
                        help="window stop, s (a whole number of beat periods after start)")
    parser.add_argument("--f1", type=float, default=F1, help="lower tone, Hz (401e6)")
    parser.add_argument("--f2", type=float, default=F2, help="upper tone, Hz (402e6)")
    parser.add_argument("--window", choices=("rect", "hann"), default="rect",
                        help="rect: line removed, any whole number of periods (default); "
                        "hann: two periods or more")
    args = parser.parse_args(argv)
    try:
        r = twotone_of_file(args.file, args.node, args.pin, args.start, args.stop,
                            args.f1, args.f2, args.window)
    except (ValueError, OSError) as exc:
        print(f"twotone: error: {exc}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {r.iip3_dbm:.4f}")
    print(f"im3_lo_dbc = {r.im3_lo_dbc:.4f}")
    print(f"im3_hi_dbc = {r.im3_hi_dbc:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
