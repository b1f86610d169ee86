# ------------------------------------------------------------------
# dplot.py - datasheet plot of the trim decision statistic
# ------------------------------------------------------------------
"""The datasheet's plot of the trim's decision statistic against the code, one curve a corner.

The match bench prints, at the corner's own temperature and supply after the search,
``d_code0 = ...`` to ``d_code15 = ...`` (D = (Re S11 + Im S11)/sqrt(2) at 403 MHz, S11 at the
module input), ``trim_code`` (the code the search found at 27 C and 1.8 V) and ``best_code`` (the
code of least |S11| at 403 MHz there). This reads them from each corner's run.log:

    python3 -m brume_lna.dplot RUN_DIR/spec/match --corners tt,ss_cold --out docs/img/d_code.png --run LABEL

A log that lacks any of the 16 values, or holds one twice, or a value that is not a number, is an
error: the exit status is non-zero and nothing is written.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

__all__ = ["MatchLog", "read_match_log", "main"]

_LINE = re.compile(r"^(d_code\d+|trim_code|best_code)\s*=\s*(\S+)\s*$")


class MatchLog:
    def __init__(self, d: np.ndarray, trim_code: int, best_code: int):
        self.d, self.trim_code, self.best_code = d, trim_code, best_code


def read_match_log(path) -> MatchLog:
    """D at the 16 codes, the code found and the best code, from one match run's log."""
    path = Path(path)
    values: dict[str, float] = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        m = _LINE.match(line.strip())
        if not m:
            continue
        name, text = m.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{n}: '{text}' is not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"{path}:{n}: {name} is not finite")
        if name in values and name.startswith("d_code"):
            raise ValueError(f"{path}:{n}: {name} printed twice")
        values[name] = value  # trim_code: the search prints it once; the last stands
    missing = [f"d_code{c}" for c in range(16) if f"d_code{c}" not in values]
    missing += [k for k in ("trim_code", "best_code") if k not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    d = np.array([values[f"d_code{c}"] for c in range(16)])
    return MatchLog(d, int(values["trim_code"]), int(values["best_code"]))


def _plot(logs: dict[str, MatchLog], out: Path, run: str) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    codes = np.arange(16)
    for corner, log in logs.items():
        (line,) = ax.plot(codes, log.d, marker=".", label=f"{corner} (found {log.trim_code}, best {log.best_code})")
        ax.plot([log.trim_code], [log.d[log.trim_code]], "o", mfc="none", color=line.get_color(), ms=9)
    ax.axhline(0, color="k", lw=0.8)
    ax.set_xlabel("trim code")
    ax.set_ylabel("D = (Re S11 + Im S11)/sqrt(2) at 403 MHz")
    ax.set_xticks(codes)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    import textwrap

    title = "D against code at each corner's own temperature and supply (circled: the code found)"
    ax.set_title(title + "\n" + "\n".join(textwrap.wrap(run, 90)), fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m brume_lna.dplot", description=__doc__.split("\n\n")[0])
    parser.add_argument("match_dir", help="the match bench's folder: one subfolder a corner, each with run.log")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--out", required=True, help="the PNG file")
    parser.add_argument("--run", required=True, help="the run that made the logs, for the title")
    args = parser.parse_args(argv)
    try:
        logs = {c: read_match_log(Path(args.match_dir) / c / "run.log") for c in args.corners.split(",")}
        _plot(logs, Path(args.out), args.run)
    except (ValueError, OSError) as exc:
        print(f"dplot: error: {exc}", file=sys.stderr)
        return 1
    for c, log in logs.items():
        print(f"dplot: {c}: found {log.trim_code}, best {log.best_code}, D from {log.d.min():+.3f} to {log.d.max():+.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
