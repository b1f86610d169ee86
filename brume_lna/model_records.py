# ------------------------------------------------------------------
# model_records.py - model records too long for the transistors
# ------------------------------------------------------------------
"""The model's records (``make model-records``): what is too long to run on the transistors.

Each folder given is one `signoff sim signoff/brume_lna.toml model --corner C --samples 0` run,
made by the Makefile's sim_case (command, stdout, exit, seconds, and the run under sim/), whose
command bench fitted the Verilog-A model (model/lna.va) to the extracted core at that corner and
wrote model_params.json. From those parameters alone, the compiled model then gives, in the ac
bench's surroundings (50 ohm source, board, package, 0.3 pF on RFOUT):

- at every code 0 to 15 and every corner: the gain at 403 MHz, S11 at 403 MHz and its worst over
  401 to 406 MHz, the noise figure at 403 MHz and the supply current;
- at the corner's trimmed code: the gain of one 403 MHz tone against its level (P1dB, the input
  level where the gain is 1 dB under its small-signal value) and IIP3 from two tones at 401 and
  402 MHz (the specification's) against their level.

    python3 -m brume_lna.model_records FOLDER... --osdi build/model/lna.osdi --out docs/model-records.md --img docs/img

Every figure written is labelled model. A run that failed, or a folder without its parameters,
is written into the record and makes the command exit non-zero.
"""

from __future__ import annotations

import argparse
import json
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from .model import (BenchError, F0, TONES_SPEC, model_at_code, model_tone_gain_db,
                    model_twotone)

CODES = list(range(16))
P1DB_LEVELS = [float(x) for x in np.arange(-50.0, -9.5, 1.0)]
P1DB_STOP_DB = 2.0    # the sweep stops past this much compression: a lone cubic means nothing there
IIP3_LEVELS = [-60.0, -55.0, -50.0, -45.0, -40.0, -35.0]   # below P1dB by 7 dB or more per tone
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def _load(folder: Path) -> tuple[dict | None, str]:
    """A run's parameters and transistor figures, or None with the reason."""
    exit_file = folder / "exit"
    if not exit_file.is_file():
        return None, f"{folder}: no exit file (the run did not complete)"
    if exit_file.read_text().strip() != "0":
        return None, f"{folder}: the run exited with {exit_file.read_text().strip()}"
    found = sorted(folder.glob("sim/spec/model/*/model_params.json"))
    if len(found) != 1:
        return None, f"{folder}: {len(found)} model_params.json files where one is needed"
    params = json.loads(found[0].read_text())
    figures = json.loads((found[0].parent / "figures.json").read_text())
    command = (folder / "command").read_text().strip() if (folder / "command").is_file() else "?"
    return {"meta": params["meta"], "params": params["params"], "figures": figures["figures"],
            "command": command}, ""


def p1db_of(levels, gains) -> float:
    """Input level (dBm) where the gain falls 1 dB under its value at the lowest level."""
    levels, gains = np.asarray(levels, float), np.asarray(gains, float)
    if levels.size < 2 or levels.shape != gains.shape:
        raise ValueError("P1dB needs two levels or more, each with its gain")
    if not (np.isfinite(levels).all() and np.isfinite(gains).all()):
        raise ValueError("a level or gain is not finite")
    if (np.diff(levels) <= 0).any():
        raise ValueError("levels must rise")
    drop = gains[0] - gains
    above = np.nonzero(drop >= 1.0)[0]
    if above.size == 0:
        return float("nan")
    k = int(above[0])
    x0, x1, d0, d1 = levels[k - 1], levels[k], drop[k - 1], drop[k]
    return float(x0 + (1.0 - d0) * (x1 - x0) / (d1 - d0))


def corner_record(run: dict, osdi: Path, work: Path) -> dict:
    meta, p = run["meta"], run["params"]
    vdd, temp, code = meta["vdd"], meta["temp_c"], meta["code"]
    codes = []
    for c in CODES:
        f = model_at_code(work, p, vdd, temp, c, osdi)
        codes.append({"code": c, "gain_db": f["gain_db"], "s11_db": f["s11_db"],
                      "s11_max_db": f["s11_max_db"], "nf_db": f["nf_db"],
                      "idd_ma": 1e3 * f["idd"]})
    levels, gains = [], []
    for pin in P1DB_LEVELS:
        levels.append(pin)
        gains.append(model_tone_gain_db(work, p, vdd, temp, code, pin, osdi))
        if gains[0] - gains[-1] > P1DB_STOP_DB:
            break
    tones = [model_twotone(work, p, vdd, temp, code, pin, TONES_SPEC, osdi) for pin in IIP3_LEVELS]
    return {"meta": meta, "command": run["command"], "figures": run["figures"], "codes": codes,
            "p1db_levels": levels, "p1db_gains": gains, "p1db_dbm": p1db_of(levels, gains),
            "iip3_levels": IIP3_LEVELS, "iip3_dbm": [t.iip3_dbm for t in tones],
            "im3_dbc": [max(t.im3_lo_dbc, t.im3_hi_dbc) for t in tones]}


def _fmt(x: float, nd: int = 2) -> str:
    return "n/a" if x is None or not math.isfinite(x) else f"{x:.{nd}f}"


def write_markdown(records: dict, failures: list[str], out: Path, img: Path | None) -> None:
    corners = [c for c in CORNER_ORDER if c in records] + sorted(set(records) - set(CORNER_ORDER))
    lines = [
        "# brume-lna: records of the Verilog-A model",
        "",
        "Generated by `make model-records` (brume_lna/model_records.py); regenerate, do not edit.",
        "Every figure here is **model**: model/lna.va compiled by OpenVAF, with the parameters that the",
        "command bench `model` fitted to the **extracted** core at each corner (one run a corner,",
        "named below), simulated alone in the ac bench's surroundings (50 ohm source, Lext with Q 30,",
        "bondwire, pad, 0.3 pF on RFOUT). The transistor figures beside them are the same bench's",
        "(extracted). What the model leaves out: it is small-signal about one operating point with one",
        "cubic term (no fifth order, so compression past P1dB is not to be read), its noise is one",
        "white current at the core's output scaled with gm, and the header's current is ideal (no",
        "headroom limit at code 15).",
        "",
    ]
    if failures:
        lines += ["## Runs that failed", ""] + [f"- {f}" for f in failures] + [""]
    lines += ["## Runs", "", "| corner | command | trim code | view |", "|---|---|---|---|"]
    for c in corners:
        r = records[c]
        lines.append(f"| {c} | `{r['command']}` | {r['meta']['code']} | {r['meta']['view']} |")
    lines += ["", "## Model against transistors at the trimmed code (403 MHz)", "",
              "| corner | gain, transistors (dB) | gain, model (dB) | error (dB) | Rin error (%) | "
              "NF, transistors (dB) | NF, model (dB) | IIP3, transistors, short run (dBm) | "
              "IIP3, model, same tones (dBm) |", "|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        f = records[c]["figures"]
        lines.append(f"| {c} | {_fmt(f['gain_tr_db'])} | {_fmt(f['gain_model_db'])} | "
                     f"{_fmt(f['gain_err_db'])} | {_fmt(f['rin_error_pct'], 1)} | "
                     f"{_fmt(f['nf_tr_db'])} | {_fmt(f['nf_model_db'])} | "
                     f"{_fmt(f['iip3_tr_short_dbm'], 1)} | {_fmt(f['iip3_model_short_dbm'], 1)} |")
    d_iip3 = [records[c]["figures"]["iip3_model_short_dbm"] - records[c]["figures"]["iip3_tr_short_dbm"]
              for c in corners]
    lines += ["", "The transistors' IIP3 here is the bench's short run (tones at 400 and 405 MHz, "
              "-45 dBm each, a 0.2 us window), not the twotone bench's. The model's IIP3 reads "
              f"{min(d_iip3):.1f} to {max(d_iip3):.1f} dB above it. Its one cubic term is fitted on a "
              "block run with RFIN driven by a stiff source; the gap is thought to be what the "
              "matched input network adds to the third-order products in the whole chain, which a "
              "memoryless cubic at gm does not hold (no run has shown the cause). Read the model's "
              "IIP3 and P1dB below with that offset in mind.", ""]
    for title, key, nd in (("Gain at 403 MHz (dB), model", "gain_db", 2),
                           ("S11 at 403 MHz (dB), model", "s11_db", 1),
                           ("S11, worst over 401 to 406 MHz (dB), model", "s11_max_db", 1),
                           ("Noise figure at 403 MHz (dB), model", "nf_db", 2),
                           ("Supply current (mA), model", "idd_ma", 3)):
        lines += [f"## {title}", "", "| code | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for k in CODES:
            cells = []
            for c in corners:
                v = _fmt(records[c]["codes"][k][key], nd)
                cells.append(f"**{v}**" if k == records[c]["meta"]["code"] else v)
            lines.append(f"| {k} | " + " | ".join(cells) + " |")
        lines += ["", "Bold: the code that the trim search found at that corner.", ""]
    lines += ["## Large signal at the trimmed code, model", "",
              "| corner | P1dB, input (dBm) | IIP3 at " + ", ".join(f"{x:g}" for x in IIP3_LEVELS)
              + " dBm per tone (dBm) |", "|---|---|---|"]
    for c in corners:
        r = records[c]
        lines.append(f"| {c} | {_fmt(r['p1db_dbm'], 1)} | "
                     + ", ".join(_fmt(x, 1) for x in r["iip3_dbm"]) + " |")
    lines += ["", f"P1dB from one 403 MHz tone, from {P1DB_LEVELS[0]:g} dBm in 1 dB steps until the "
              f"gain is {P1DB_STOP_DB:g} dB compressed; IIP3 from two tones at 401 and 402 MHz, the "
              "worse side.", ""]
    if img is not None:
        lines += ["![Gain, S11, NF and current against code, model](img/model_codes.png)", "",
                  "![Gain and IM3 against input level, model](img/model_power.png)", ""]
    out.write_text("\n".join(lines))


def write_plots(records: dict, img: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = [c for c in CORNER_ORDER if c in records]
    note = "model (Verilog-A, fitted per corner to the extracted core): make model-records"
    fig, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=80)
    for c in corners:
        r = records[c]
        k = [x["code"] for x in r["codes"]]
        for ax, key in zip(axes.flat, ("gain_db", "s11_max_db", "nf_db", "idd_ma")):
            line, = ax.plot(k, [x[key] for x in r["codes"]], marker=".", label=c)
            code = r["meta"]["code"]
            ax.plot([code], [r["codes"][code][key]], "o", color=line.get_color(), mfc="none")
    for ax, label in zip(axes.flat, ("gain at 403 MHz (dB)", "S11, 401 to 406 MHz (dB)",
                                      "NF at 403 MHz (dB)", "supply current (mA)")):
        ax.set_xlabel("trim code")
        ax.set_ylabel(label)
        ax.grid(True, alpha=0.3)
    axes[0, 0].legend(fontsize=7)
    fig.suptitle("brume-lna against trim code (circle: code found)\n" + note, fontsize=9)
    fig.tight_layout()
    fig.savefig(img / "model_codes.png")
    plt.close(fig)

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=80)
    for c in corners:
        r = records[c]
        a1.plot(r["p1db_levels"], np.asarray(r["p1db_gains"]) - r["p1db_gains"][0],
                marker=".", label=f"{c} (P1dB {_fmt(r['p1db_dbm'], 1)} dBm)")
        a2.plot(r["iip3_levels"], r["im3_dbc"], marker=".", label=c)
    a1.axhline(-1, color="k", lw=0.5)
    a1.set_xlabel("input, one tone at 403 MHz (dBm)")
    a1.set_ylabel("gain change (dB)")
    a2.set_xlabel("input, each of two tones at 401, 402 MHz (dBm)")
    a2.set_ylabel("IM3, worse side (dBc)")
    for ax in (a1, a2):
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    fig.suptitle("brume-lna at the trimmed code: " + note, fontsize=9)
    fig.tight_layout()
    fig.savefig(img / "model_power.png")
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("folders", nargs="+")
    ap.add_argument("--osdi", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--img")
    args = ap.parse_args(argv)
    osdi = Path(args.osdi).resolve()
    records, failures = {}, []
    with tempfile.TemporaryDirectory() as tmp:
        for folder in args.folders:
            run, why = _load(Path(folder))
            if run is None:
                failures.append(why)
                continue
            corner = run["meta"]["corner"]
            try:
                records[corner] = corner_record(run, osdi, Path(tmp))
            except (BenchError, ValueError, OSError) as exc:
                failures.append(f"{folder}: the model's records at {corner} failed: {exc}")
    img = Path(args.img) if args.img else None
    if img is not None and records:
        img.mkdir(parents=True, exist_ok=True)
        write_plots(records, img)
    write_markdown(records, failures, Path(args.out), img)
    for f in failures:
        print(f"model-records: {f}", file=sys.stderr)
    print(f"model-records: {len(records)} corners written to {args.out}")
    return 1 if failures or not records else 0


if __name__ == "__main__":
    sys.exit(main())
