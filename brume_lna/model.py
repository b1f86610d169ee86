# ------------------------------------------------------------------
# model.py - command bench fitting the Verilog-A model
# ------------------------------------------------------------------
"""The command bench ``model``: fit the Verilog-A model of brume-lna (model/lna.va) to the
transistors at one corner, then let it predict what it is judged on (finding R24 of the review).

The transistor runs include signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted
lna_core when the configuration has its layout key) in the bench's own decks, run in $SIGNOFF_DIR:

0. ``search.sp``: the trim search alone, for the code found, so that the fits can leave it out.
1. ``fit.sp`` (AC, noise). Die A sits in the ac bench's surroundings (50 ohm source at 290 K,
   board, package, 0.3 pF on RFOUT) and runs the production trim search of
   benches/lib/trim_search.ctl (27 C, 1.8 V); at the code found, at the corner's temperature and
   supply, it gives the figures the model is judged against: the gain at 403 MHz (Va = Vs/2 to
   RFOUT), the impedance at the RFIN pin and at g1, S11 at 401 to 406 MHz and the noise at 403 MHz.
   Die B is a block bench: its RFIN is driven by a stiff source, vcore and g1 may each be held by a
   10 nF bench capacitor, and a 2 kohm bench load (through 10 nF) may be switched onto out. At the
   fit codes (0, 4, 11 and 15, less the code found), with vcore held, two runs a frequency (load
   off and on) give at g1 and out, by the node equations
       Y   = I(RFIN)/v(g1) = Yg + (1 - Av)*Yf,        Av = v(out)/v(g1)
       (1 - Av)*Yf = gm + Av*(Yo + YL),               YL the bench load (0 when off)
   the feedback admittance Yf = (Y0 - Y1)/(Av1 - Av0), then Yo = -Yf + Av1*YL/(Av0 - Av1),
   gm = (1 - Av0)*Yf - Av0*Yo and Yg = Y0 - (1 - Av0)*Yf:
     - at 10 MHz: gm = Re(gm), ro = 1/Re(Yo), RF = 1/Re(Yf); gm and ro against the header current
       as power laws (least squares in log-log over the fit codes);
     - at 250 MHz: Cgd = Im(Yf)/w, Cout = Im(Yo)/w, Cp = Im(Yg)/w, and Cdc from the drop across it,
       (v(RFIN) - v(g1))/I(RFIN) (the means over the fit codes);
     - at 800 MHz: the buffer's gain and pole, from A = v(RFOUT)/v(out) = a_buf/(1 + j f/f_buf);
     - the supply current at each fit code: i_unit (slope) and i_buf (the rest) by least squares.
   At the code found, die B gives the simulated input resistance at 10 MHz with vcore held, where
   the specification's simple form Rin = (RF + ro)/(1 + gm*ro) holds, and, at 250 MHz with g1 held
   and vcore as built, the output noise: the transimpedance from a current at out to RFOUT and the
   noise at RFOUT give the noise current at out, less RF's 4kT/RF: gamma_n = that/(4kT*gm).
2. ``tone.sp`` (a short two-tone transient at the code found): die C, RFIN driven by a stiff
   source with two 5 mV tones at 400 and 405 MHz, gives the cubic term, c3 = -(4/3)*r/A1^2, with
   r the worse IM3 against its fundamental at RFOUT and A1 the tone at g1 (taken compressive);
   die A, in the board's surroundings, with two -45 dBm tones at 400 and 405 MHz, gives the
   transistors' IIP3 from a short run (0.2 us window, one beat period; the twotone bench's run at
   401 and 402 MHz takes a 1 us window, too long here).
3. ``model.sp`` and ``model_tone.sp``: the compiled model (build/model/lna.osdi) with the fitted
   parameters, in die A's surroundings at the code found: gain, impedances, S11, NF at 403 MHz,
   IIP3 at 400/405 MHz (beside the transistors' short run) and at 401/402 MHz (one beat period
   after 0.1 us each).

Printed (stdout, figures only): gain_err_db = |model gain - transistor gain| at 403 MHz, and
rin_error_pct = |model Rin / simulated Rin - 1| at g1 at 403 MHz (Rin = 1/Re(I(RFIN)/v(g1))),
rin_simple_error_pct (the simple form against the simulated Rin at 10 MHz, vcore held),
lift_error_db and working_lift_error_db (the gate's lift |v(g1)|/Va from the model, and
sqrt(1 + Q^2) with the model's Q = w Rin Cp at the gate, Im(Y)/Re(Y) of its admittance at g1,
as the match bench works it, against the transistors'), the two sides' gain, Rin,
Zin at the pin, S11, NF, IIP3 and supply current, and the fitted parameters. The parameters and
the transistors' figures are written to model_params.json and figures.json in $SIGNOFF_DIR.

    python3 -m brume_lna.model [--osdi build/model/lna.osdi]

The exit status is non-zero when any simulation fails: an ngspice error, warning of a failed
analysis or measure in a log, a figure missing or not finite, or a fitted parameter that must be
positive and is not.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .noise import nf_from_output_noise
from .twotone import measure_twotone, tone_amplitudes

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

F0 = 403e6            # the judged frequency
F_LF = 10e6           # gm, ro, RF (vcore held)
F_CAP = 250e6         # Cgd, Cout, Cp, Cdc
F_BUF = 800e6         # the buffer's gain and pole
F_NOISE = 250e6       # the output noise current
FIT_CODES = (0, 4, 11, 15)
N_FIXED = 8
R_LOAD = 2e3          # the bench load switched onto out (through C_HOLD)
C_HOLD = 10e-9        # bench capacitors that hold vcore or g1, and couple the load
C_OFF = 1e-21         # a bench capacitor switched off
TONES_SHORT = (400e6, 405e6)   # the short two-tone runs: one beat period is 0.2 us
TONES_SPEC = (401e6, 402e6)    # the specification's tones
PIN_DBM = -45.0
BLOCK_TONE_V = 5e-3   # each tone at die C's RFIN: about the -45 dBm tones' level at g1
TIMEOUT_S = 600

# Log lines that void a run; ngspice exits 0 on most of them.
_BAD_LOG = re.compile(
    r"error|fail|abort|unable to open|no such vector|not found|singular|timestep too small|"
    r"cannot|could not|unknown|nan\b|inf\b", re.I)
# Harmless ngspice chatter
_HARMLESS = re.compile(r"^\s*$|Note: |gmin stepping|source stepping", re.I)


class BenchError(RuntimeError):
    """A simulation that failed, or a fit that cannot be made."""


# ---------------------------------------------------------------------------------------------
# decks

def _echo(name: str, expr: str) -> str:
    return f"let t_ = {expr}\necho {name} = $&t_\n"


def _echo_c(name: str, expr: str) -> str:
    return (f"let t_ = {expr}\nlet t_r = real(t_)\nlet t_i = imag(t_)\n"
            f"echo {name}_re = $&t_r\necho {name}_im = $&t_i\n")


def _apply(code: str) -> str:
    lib = ROOT / "benches" / "lib"
    return f"set apply = {code}\n.include {lib / 'apply_code.ctl'}\n"


def _die_a(netlist: Path, header: Path) -> str:
    """Die A: lib/die.spice's surroundings, with the signoff netlist in place of the schematic."""
    lib = ROOT / "benches" / "lib"
    return f"""\
.include {header}
.include {netlist}
.include {lib / 'parts.spice'}
.param force_code = -1
Vdd vdd 0 dc {{vdd}}
Vb vb 0 dc {{vdd}}
Vib ibias ibiasr dc 0
Xref ibiasr vb 0 ibias_sink
Rsrc src modin 50 temp={{16.85-27}}
Xbrd modin pad 0 board
Vpin pad rfin dc 0
Xdut rfin rfout vdd 0 ibias t0 t1 t2 t3 pd pd lna_core
Cl rfout 0 0.3p
Rt0 t0d t0 1k
Rt1 t1d t1 1k
Rt2 t2d t2 1k
Rt3 t3d t3 1k
Rpd pdd pd 1k
Vpd pdd 0 dc 0
Btemp ntemp 0 V=temper
Vforce nforce 0 dc {{force_code}}
Vt0 t0d 0 dc 0
Vt1 t1d 0 dc 0
Vt2 t2d 0 dc 0
Vt3 t3d 0 dc 0
"""


def _block_die(tag: str, rfin_source: str) -> str:
    """A block die with its own supply and reference; trim and PD pins follow die A's drivers."""
    return f"""\
Vdd{tag} vdd{tag} 0 dc {{vdd}}
Vb{tag} vb{tag} 0 dc {{vdd}}
Xref{tag} ibias{tag} vb{tag} 0 ibias_sink
{rfin_source}
Vpin{tag} in{tag} rfin{tag} dc 0
Xd{tag} rfin{tag} rfout{tag} vdd{tag} 0 ibias{tag} t0{tag} t1{tag} t2{tag} t3{tag} pd{tag} pd{tag} lna_core
Cl{tag} rfout{tag} 0 0.3p
Rt0{tag} t0d t0{tag} 1k
Rt1{tag} t1d t1{tag} 1k
Rt2{tag} t2d t2{tag} 1k
Rt3{tag} t3d t3{tag} 1k
Rpd{tag} pdd pd{tag} 1k
"""


def _g1(die: str, extracted: bool) -> str:
    """g1 of a die: the extraction flattens the amplifier's nets (xamp_g1)."""
    return f"{die}.xamp_g1" if extracted else f"{die}.xamp.g1"


def fit_deck(netlist: Path, header: Path, extracted: bool, fit_codes: list[int] | None) -> str:
    """The AC and noise deck. With fit_codes None it runs the search and echoes trim_code only."""
    lib = ROOT / "benches" / "lib"
    g1b = _g1("xdb", extracted)
    g1a = _g1("xdut", extracted)
    deck = "* model bench: trim search, judged figures (die A) and block fits (die B)\n"
    deck += _die_a(netlist, header)
    deck += _block_die("b", "Vinb inb 0 dc 0 ac 1")
    deck += f"""\
* die B's bench parts: vcore and g1 holds, the switched load on out, a test current into out
Cvh xdb.vcore 0 {C_OFF}
Cgh {g1b} 0 {C_OFF}
Rnl xdb.out nlb 1e12
Cnl nlb 0 {C_HOLD}
Iinj 0 xdb.out dc 0 ac 0
Vsrc src 0 dc 0 ac 2
"""
    c = ".control\n"
    c += f".include {lib / 'trim_search.ctl'}\n"
    c += "set found = $code\n"
    if fit_codes is None:
        c += "quit\n.endc\n.end\n"
        return deck + c
    # Die A: the judged figures
    c += "op\n" + _echo("idd_a", "-i(vdd)")
    c += "ac lin 1 403e6 403e6\n"
    c += _echo_c("a_out", "v(rfout)") + _echo_c("a_g1", f"v({g1a})")
    c += _echo_c("a_pin", "i(vpin)") + _echo_c("a_rfin", "v(rfin)") + _echo_c("a_modin", "v(modin)")
    c += "ac lin 51 401e6 406e6\nlet s11v = db(v(modin) - 1)\nmeas ac s11_max max s11v\n"
    c += _echo("a_s11_max", "s11_max")
    c += "noise v(rfout) vsrc lin 1 403e6 403e6 1\n"
    c += _echo("a_onoise", "onoise_spectrum")
    # Die B, fit codes
    c += f"alter cvh = {C_HOLD}\n"
    for code in fit_codes:
        c += _apply(str(code))
        c += "op\n" + _echo(f"b{code}_idd", "-i(vddb)")
        for fname, f in (("lf", F_LF), ("cap", F_CAP), ("buf", F_BUF)):
            for load, rl in ((0, 1e12), (1, R_LOAD)):
                tag = f"b{code}_{fname}{load}"
                c += f"alter rnl = {rl}\nac lin 1 {f} {f}\n"
                c += _echo_c(f"{tag}_g1", f"v({g1b})") + _echo_c(f"{tag}_out", "v(xdb.out)")
                c += _echo_c(f"{tag}_pin", "i(vpinb)") + _echo_c(f"{tag}_rfin", "v(rfinb)")
                c += _echo_c(f"{tag}_rfout", "v(rfoutb)")
    c += f"alter rnl = 1e12\n"
    # Die B: simple form's check
    c += _apply("$found") + "op\n" + _echo("bf_idd", "-i(vddb)")
    c += f"ac lin 1 {F_LF} {F_LF}\n"
    c += _echo_c("bf_lf_g1", f"v({g1b})") + _echo_c("bf_lf_out", "v(xdb.out)")
    c += _echo_c("bf_lf_pin", "i(vpinb)")
    # Output noise current, g1 held
    c += f"alter cvh = {C_OFF}\nalter cgh = {C_HOLD}\n"
    c += "alter vinb acmag = 0\nalter iinj acmag = 1\n"
    c += f"ac lin 1 {F_NOISE} {F_NOISE}\n" + _echo_c("bn_zt", "v(rfoutb)")
    c += "alter iinj acmag = 0\nalter vinb acmag = 1\n"
    c += f"noise v(rfoutb) vinb lin 1 {F_NOISE} {F_NOISE} 1\n"
    c += _echo("bn_onoise", "onoise_spectrum")
    c += ".endc\n.end\n"
    return deck + c


def tone_deck(netlist: Path, header: Path, extracted: bool, code: int) -> str:
    """Short two-tone transient at a forced code: die A in the board, die C driven stiffly."""
    f1, f2 = TONES_SHORT
    emf = 2 * math.sqrt(2 * 50 * 10 ** ((PIN_DBM - 30) / 10))
    g1c = _g1("xdc", extracted)
    deck = "* model bench: short two-tone runs (die A in the board, die C driven at RFIN)\n"
    deck += _die_a(netlist, header).replace(".param force_code = -1", f".param force_code = {code}")
    deck += f"Vsrc src s2 dc 0 sin(0 {emf:.6e} {f1:.6e})\nVsrc2 s2 0 dc 0 sin(0 {emf:.6e} {f2:.6e})\n"
    deck += _block_die("c", f"Vinc inc sc dc 0 sin(0 {BLOCK_TONE_V} {f1:.6e})\n"
                            f"Vinc2 sc 0 dc 0 sin(0 {BLOCK_TONE_V} {f2:.6e})")
    # KLU solves the two dies' matrix: a third faster than the sparse solver, the same waveforms
    # (within 2e-8 V at tt)
    deck += ".option klu\n"
    lib = ROOT / "benches" / "lib"
    c = ".control\n"
    c += f".include {lib / 'trim_search.ctl'}\n"
    c += f"save v(rfout) v(rfoutc) v({g1c})\n"
    c += "tran 20p 0.3u 0.09u 20p\n"
    c += "set wr_singlescale\nset wr_vecnames\n"
    c += f"wrdata tone.txt v(rfout) v(rfoutc) v({g1c})\n"
    c += ".endc\n.end\n"
    return deck + c


def _model_card(p: dict) -> str:
    keys = ["v_smooth", "i_unit", "n_fixed", "i_buf", "i_ref", "gm_ref", "gm_exp", "ro_ref",
            "ro_exp", "rf", "cgd", "cout", "cp", "cdc", "c3", "gamma_n", "a_buf", "f_buf"]
    body = "\n".join(f"+ {k}={p[k]:.8e}" for k in keys if k in p)
    return f".model lnamod lna_model\n{body}\n"


def model_deck(params: dict, vdd: float, temp: float, code: int, analysis: str) -> str:
    """The model in die A's surroundings at one code. ``analysis``: 'ac', or 'tone:F1:F2:STOP:PIN'
    for a transient to STOP with tones at F1 and F2 (F2 = 0: one tone) of PIN dBm each."""
    lib = ROOT / "benches" / "lib"
    bits = [vdd * ((code >> k) & 1) for k in range(4)]
    deck = f"""\
* model bench: the Verilog-A model of brume-lna in the board's surroundings, code {code}
.include {lib / 'parts.spice'}
.temp {temp}
Vdd vdd 0 dc {vdd}
Rsrc src modin 50 temp={{16.85-27}}
Xbrd modin pad 0 board
Vpin pad rfin dc 0
Nlna rfin rfout vdd 0 t0 t1 t2 t3 lnamod
Cl rfout 0 0.3p
Rt0 t0d t0 1k
Rt1 t1d t1 1k
Rt2 t2d t2 1k
Rt3 t3d t3 1k
Vt0 t0d 0 dc {bits[0]}
Vt1 t1d 0 dc {bits[1]}
Vt2 t2d 0 dc {bits[2]}
Vt3 t3d 0 dc {bits[3]}
"""
    deck += _model_card(params)
    c = ".control\n"
    if analysis == "ac":
        deck += "Vsrc src 0 dc 0 ac 2\n"
        c += "op\n" + _echo("m_idd", "-i(vdd)")
        c += "ac lin 1 403e6 403e6\n"
        c += _echo_c("m_out", "v(rfout)") + _echo_c("m_pin", "i(vpin)") + _echo_c("m_rfin", "v(rfin)")
        c += _echo_c("m_modin", "v(modin)")
        c += "ac lin 51 401e6 406e6\nlet s11v = db(v(modin) - 1)\nmeas ac s11_max max s11v\n"
        c += _echo("m_s11_max", "s11_max")
        c += "noise v(rfout) vsrc lin 1 403e6 403e6 1\n"
        c += _echo("m_onoise", "onoise_spectrum")
    else:
        _, f1, f2, stop, pin = analysis.split(":")
        emf = 2 * math.sqrt(2 * 50 * 10 ** ((float(pin) - 30) / 10))
        deck += f"Vsrc src s2 dc 0 sin(0 {emf:.6e} {float(f1):.6e})\n"
        deck += (f"Vsrc2 s2 0 dc 0 sin(0 {emf:.6e} {float(f2):.6e})\n" if float(f2) > 0
                 else "Vsrc2 s2 0 dc 0\n")
        c += f"tran 20p {stop} 0 20p\nset wr_singlescale\nset wr_vecnames\n"
        c += "wrdata model_tone.txt v(rfout)\n"
    c += ".endc\n.end\n"
    return deck + c


# ---------------------------------------------------------------------------------------------
# running ngspice

def check_log(log: str, where: str) -> None:
    for line in log.splitlines():
        if _HARMLESS.search(line) and not re.search(r"error", line, re.I):
            continue
        # Echoed figures, inf failing
        if re.match(r"^\w+ = [-+0-9.eE]+$", line.strip()):
            continue
        if _BAD_LOG.search(line):
            raise BenchError(f"{where}: {line.strip()}")


def run_ngspice(folder: Path, name: str, deck: str, osdi: Path | None = None) -> dict:
    """Run one deck in ``folder``; its 'name = number' lines, or BenchError."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchError("ngspice is not on PATH")
    init = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"]
    if osdi is not None:
        init.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    try:
        out = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT_S,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}.sp: ngspice ran past {TIMEOUT_S} s") from exc
    log = out.stdout + "\n" + out.stderr
    (folder / f"{name}.log").write_text(log)
    if out.returncode != 0:
        raise BenchError(f"{name}.sp: ngspice exited with {out.returncode} (see {name}.log)")
    check_log(log, f"{name}.log")
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)\s*$", out.stdout, re.M):
        try:
            figures[key] = float(value)
        except ValueError as exc:
            raise BenchError(f"{name}.log: {key} = {value} is not a number") from exc
    for key, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name}.log: {key} = {value}")
    return figures


def _need(fig: dict, key: str, where: str) -> float:
    if key not in fig:
        raise BenchError(f"{where}: no figure {key} (a run or measure did not complete)")
    return fig[key]


def _c(fig: dict, key: str, where: str) -> complex:
    return complex(_need(fig, key + "_re", where), _need(fig, key + "_im", where))


# ---------------------------------------------------------------------------------------------
# fits

def two_load_fit(v1_0, vo_0, i_0, v1_1, vo_1, i_1, y_load):
    """Yf, Yo, gm and Yg from the runs with the bench load off (0) and on (1)."""
    av0, av1 = vo_0 / v1_0, vo_1 / v1_1
    y0, y1 = i_0 / v1_0, i_1 / v1_1
    if abs(av1 - av0) < 1e-6 * abs(av0):
        raise BenchError("the bench load did not move the gain: no fit")
    yf = (y0 - y1) / (av1 - av0)
    yo = -yf + av1 * y_load / (av0 - av1)
    gm = (1 - av0) * yf - av0 * yo
    yg = y0 - (1 - av0) * yf
    return yf, yo, gm, yg


def power_law(x, y):
    """y = y_ref*(x/x_ref)^k by least squares in log-log, x_ref the geometric mean of x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if (x <= 0).any() or (y <= 0).any():
        raise BenchError(f"power law of non-positive values: {x}, {y}")
    x_ref = float(np.exp(np.mean(np.log(x))))
    k, ln_y = np.polyfit(np.log(x / x_ref), np.log(y), 1)
    return x_ref, float(np.exp(ln_y)), float(k)


def fit_parameters(fig: dict, codes: list[int], temp_c: float) -> dict:
    """The model's parameters from die B's runs (figures of fit.sp)."""
    w = "fit.log"
    y_load = {f: 1 / (R_LOAD + 1 / (2j * math.pi * f * C_HOLD)) for f in (F_LF, F_CAP, F_BUF)}
    idd, gm, ro, rf, cgd, cout, cp, cdc, abuf, fbuf = ([] for _ in range(10))
    for code in codes:
        idd.append(_need(fig, f"b{code}_idd", w))
        for fname, f in (("lf", F_LF), ("cap", F_CAP), ("buf", F_BUF)):
            r = {}
            for load in (0, 1):
                t = f"b{code}_{fname}{load}"
                r[load] = [_c(fig, f"{t}_{n}", w) for n in ("g1", "out", "pin", "rfin", "rfout")]
            yf, yo, g, yg = two_load_fit(r[0][0], r[0][1], r[0][2], r[1][0], r[1][1], r[1][2],
                                         y_load[f])
            om = 2 * math.pi * f
            if fname == "lf":
                gm.append(g.real)
                ro.append(1 / yo.real)
                rf.append(1 / yf.real)
            elif fname == "cap":
                cgd.append(yf.imag / om)
                cout.append(yo.imag / om)
                cp.append(yg.imag / om)
                zdc = (r[0][3] - r[0][0]) / r[0][2]
                cdc.append(-1 / (om * zdc.imag))
            else:
                inv = r[0][1] / r[0][4]     # 1/A = (1 + j f/f_buf)/a_buf
                abuf.append(1 / inv.real)
                fbuf.append(f * inv.real / inv.imag)
    codes_a = np.asarray(codes, float)
    slope, intercept = np.polyfit(codes_a + N_FIXED, np.asarray(idd), 1)
    i_unit, i_buf = float(slope), float(intercept)
    i_hdr = i_unit * (codes_a + N_FIXED)
    i_ref, gm_ref, gm_exp = power_law(i_hdr, gm)
    _, ro_ref, ro_k = power_law(i_hdr, ro)
    p = dict(v_smooth=0.05, i_unit=i_unit, n_fixed=float(N_FIXED), i_buf=i_buf, i_ref=i_ref,
             gm_ref=gm_ref, gm_exp=gm_exp, ro_ref=ro_ref, ro_exp=-ro_k,
             rf=float(np.mean(rf)), cgd=float(np.mean(cgd)), cout=float(np.mean(cout)),
             cp=float(np.mean(cp)), cdc=float(np.mean(cdc)), a_buf=float(np.mean(abuf)),
             f_buf=float(np.mean(fbuf)))
    for key in ("i_unit", "i_buf", "gm_ref", "ro_ref", "rf", "cgd", "cout", "cp", "cdc", "a_buf",
                "f_buf"):
        if not p[key] > 0:
            raise BenchError(f"fit: {key} = {p[key]:.4g} is not positive")
    p["fit_codes"] = [int(x) for x in codes]
    p["fit_points"] = {"code": [int(x) for x in codes], "idd": idd, "gm": gm, "ro": ro, "rf": rf,
                       "cgd": cgd, "cout": cout, "cp": cp, "cdc": cdc, "a_buf": abuf,
                       "f_buf": fbuf}
    return p


def gm_of(p: dict, code: float) -> float:
    return p["gm_ref"] * (p["i_unit"] * (p["n_fixed"] + code) / p["i_ref"]) ** p["gm_exp"]


def ro_of(p: dict, code: float) -> float:
    return p["ro_ref"] * (p["i_unit"] * (p["n_fixed"] + code) / p["i_ref"]) ** (-p["ro_exp"])


def noise_fit(fig: dict, p: dict, code: int, temp_c: float) -> float:
    """gamma_n from the noise at RFOUT with g1 held (250 MHz): in^2 = onoise^2/|Zt|^2 - 4kT/RF."""
    w = "fit.log"
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    zt = abs(_c(fig, "bn_zt", w))
    onoise = _need(fig, "bn_onoise", w)
    in2 = (onoise / zt) ** 2 - kt4 / p["rf"]
    if not in2 > 0:
        raise BenchError(f"noise fit: the noise current at out less RF's is {in2:.3g} A^2/Hz")
    return in2 / (kt4 * gm_of(p, code))


def cubic_fit(t, v_out, v_g1) -> tuple[float, float]:
    """c3 (1/V^2, taken compressive) and the tone at g1 from die C's two-tone run."""
    f1, f2 = TONES_SHORT
    start, stop = 0.1e-6, 0.3e-6
    beat = f2 - f1
    (a1, a2, alo, ahi), _ = tone_amplitudes(t, v_out, [f1, f2, 2 * f1 - f2, 2 * f2 - f1],
                                            start, stop, beat)
    (g1, g2), _ = tone_amplitudes(t, v_g1, [f1, f2], start, stop, beat)
    if not (min(a1, a2, g1, g2) > 0 and max(alo, ahi) > 0):
        raise BenchError("cubic fit: no tone at g1 or RFOUT, or no IM3 at RFOUT")
    r = max(alo / a1, ahi / a2)
    a_in = 0.5 * (g1 + g2)
    return -(4.0 / 3.0) * r / a_in ** 2, a_in


# ---------------------------------------------------------------------------------------------
# The model alone

def model_at_code(folder: Path, p: dict, vdd: float, temp_c: float, code: int,
                  osdi: Path) -> dict:
    """The model's small-signal figures at 403 MHz at one code, in die A's surroundings."""
    m = run_ngspice(folder, "model", model_deck(p, vdd, temp_c, code, "ac"), osdi)
    w0 = 2 * math.pi * F0
    out, pin, rfin = (_c(m, k, "model.log") for k in ("m_out", "m_pin", "m_rfin"))
    g1 = rfin - pin / (1j * w0 * p["cdc"])      # the drop across the model's Cdc
    ypad = pin / rfin
    s11 = _c(m, "m_modin", "model.log") - 1
    return {
        "gain_db": 20 * math.log10(abs(out)),
        "rin_ohm": 1 / (pin / g1).real,
        "zpin": rfin / pin,
        "lift_db": _lift_db(g1),
        "q_pad": ypad.imag / ypad.real,
        "q_g1": (pin / g1).imag / (pin / g1).real,
        "s11_db": 20 * math.log10(abs(s11)),
        "s11_max_db": _need(m, "m_s11_max", "model.log"),
        "nf_db": nf_from_output_noise(_need(m, "m_onoise", "model.log"), abs(out) / 2, 50.0),
        "idd": _need(m, "m_idd", "model.log"),
    }


def model_twotone(folder: Path, p: dict, vdd: float, temp_c: float, code: int, pin_dbm: float,
                  tones: tuple[float, float], osdi: Path):
    """The model's two-tone run (each tone pin_dbm available) over one beat period after 0.1 us."""
    f1, f2 = tones
    start = 0.1e-6
    stop = start + 1 / (f2 - f1)
    run_ngspice(folder, "model_tone",
                model_deck(p, vdd, temp_c, code, f"tone:{f1}:{f2}:{stop:.6e}:{pin_dbm}"), osdi)
    t, (v,) = _read_tone(folder / "model_tone.txt", 1)
    return measure_twotone(t, v, pin_dbm, start, stop, f1, f2)


def model_tone_gain_db(folder: Path, p: dict, vdd: float, temp_c: float, code: int,
                       pin_dbm: float, osdi: Path, f0: float = F0, periods: int = 31) -> float:
    """The model's large-signal gain (fundamental at RFOUT over Va) of one tone at f0."""
    start = 0.1e-6
    stop = start + periods / f0
    run_ngspice(folder, "model_tone",
                model_deck(p, vdd, temp_c, code, f"tone:{f0}:0:{stop:.6e}:{pin_dbm}"), osdi)
    t, (v,) = _read_tone(folder / "model_tone.txt", 1)
    (a,), _ = tone_amplitudes(t, v, [f0], start, stop, f0 / periods)
    va = math.sqrt(2 * 50 * 10 ** ((pin_dbm - 30) / 10))
    return 20 * math.log10(a / va)


# ---------------------------------------------------------------------------------------------
# the bench

def _read_tone(path: Path, columns: int):
    from .wrdata import read_wrdata
    data = read_wrdata(path)
    names = data.names
    if len(names) < columns + 1:
        raise BenchError(f"{path}: {len(names) - 1} columns where {columns} are needed")
    return data.scale, [data.real(n) for n in names[1:columns + 1]]


def _lift_db(v_g1: complex) -> float:
    # Lift is |v(g1)|
    return 20 * math.log10(abs(v_g1))


def run(folder: Path, netlist: Path, header: Path, osdi: Path, corner: str, vdd: float,
        temp_c: float) -> dict:
    text = netlist.read_text(errors="replace")
    if ".subckt lna_core" not in text.lower():
        raise BenchError(f"{netlist}: no lna_core in the netlist")
    head = "\n".join(text.splitlines()[:3]).lower()
    extracted = "extracted" in head
    view = "extracted" if extracted else "schematic"

    search = run_ngspice(folder, "search", fit_deck(netlist, header, extracted, None))
    code = int(round(_need(search, "trim_code", "search.log")))
    codes = [c for c in FIT_CODES if c != code]
    fig = run_ngspice(folder, "fit", fit_deck(netlist, header, extracted, codes))
    if int(round(_need(fig, "trim_code", "fit.log"))) != code:
        raise BenchError("fit.log: the search found another code than search.log")
    p = fit_parameters(fig, codes, temp_c)
    p["gamma_n"] = noise_fit(fig, p, code, temp_c)

    tone = run_ngspice(folder, "tone", tone_deck(netlist, header, extracted, code))
    if int(round(_need(tone, "trim_code", "tone.log"))) != code:
        raise BenchError("tone.log: the forced code was not applied")
    t, (v_a, v_c, v_g1c) = _read_tone(folder / "tone.txt", 3)
    p["c3"], tone_g1 = cubic_fit(t, v_c, v_g1c)
    tr_tone = measure_twotone(t, v_a, PIN_DBM, 0.1e-6, 0.3e-6, *TONES_SHORT)

    # Model at the code found
    mf = model_at_code(folder, p, vdd, temp_c, code, osdi)
    m_short = model_twotone(folder, p, vdd, temp_c, code, PIN_DBM, TONES_SHORT, osdi)
    m_spec = model_twotone(folder, p, vdd, temp_c, code, PIN_DBM, TONES_SPEC, osdi)

    # Transistors at 403 MHz
    a_out, a_g1 = _c(fig, "a_out", "fit.log"), _c(fig, "a_g1", "fit.log")
    a_pin, a_rfin = _c(fig, "a_pin", "fit.log"), _c(fig, "a_rfin", "fit.log")
    gain_tr = 20 * math.log10(abs(a_out))
    gain_m = mf["gain_db"]
    rin_sim = 1 / (a_pin / a_g1).real
    rin_m = mf["rin_ohm"]
    zpin_tr, zpin_m = a_rfin / a_pin, mf["zpin"]
    lift_tr, lift_m = _lift_db(a_g1), mf["lift_db"]
    # Specification's lift working
    lift_work = 10 * math.log10(1 + mf["q_g1"] ** 2)
    nf_tr = nf_from_output_noise(_need(fig, "a_onoise", "fit.log"), abs(a_out) / 2, 50.0)
    nf_m = mf["nf_db"]

    # Simple form at 10 MHz
    y_lf = _c(fig, "bf_lf_pin", "fit.log") / _c(fig, "bf_lf_g1", "fit.log")
    rin_lf_sim = 1 / y_lf.real
    gm_f, ro_f = gm_of(p, code), ro_of(p, code)
    rin_simple = (p["rf"] + ro_f) / (1 + gm_f * ro_f)

    out = {
        "trim_code": code,
        "gain_tr_db": gain_tr, "gain_model_db": gain_m, "gain_err_db": abs(gain_m - gain_tr),
        "rin_sim_ohm": rin_sim, "rin_model_ohm": rin_m,
        "rin_error_pct": 100 * abs(rin_m / rin_sim - 1),
        "rin_lf_sim_ohm": rin_lf_sim, "rin_simple_ohm": rin_simple,
        "rin_simple_error_pct": 100 * abs(rin_simple / rin_lf_sim - 1),
        "zpin_tr_re_ohm": zpin_tr.real, "zpin_tr_im_ohm": zpin_tr.imag,
        "zpin_model_re_ohm": zpin_m.real, "zpin_model_im_ohm": zpin_m.imag,
        "lift_tr_db": lift_tr, "lift_model_db": lift_m, "lift_error_db": abs(lift_m - lift_tr),
        "working_lift_db": lift_work, "working_lift_error_db": abs(lift_work - lift_tr),
        "s11_tr_db": _need(fig, "a_s11_max", "fit.log"),
        "s11_model_db": mf["s11_max_db"],
        "nf_tr_db": nf_tr, "nf_model_db": nf_m, "nf_err_db": abs(nf_m - nf_tr),
        "iip3_tr_short_dbm": tr_tone.iip3_dbm, "iip3_model_short_dbm": m_short.iip3_dbm,
        "iip3_err_short_db": abs(m_short.iip3_dbm - tr_tone.iip3_dbm),
        "iip3_model_dbm": m_spec.iip3_dbm,
        "idd_tr_ma": 1e3 * _need(fig, "idd_a", "fit.log"),
        "idd_model_ma": 1e3 * mf["idd"],
        "tone_g1_mv": 1e3 * tone_g1,
        # the fitted parameters
        "i_unit_ua": 1e6 * p["i_unit"], "i_buf_ma": 1e3 * p["i_buf"],
        "gm_ms": 1e3 * gm_f, "gm_exp": p["gm_exp"], "ro_kohm": 1e-3 * ro_f, "ro_exp": p["ro_exp"],
        "rf_kohm": 1e-3 * p["rf"], "cgd_ff": 1e15 * p["cgd"], "cout_ff": 1e15 * p["cout"],
        "cp_pf": 1e12 * p["cp"], "cdc_pf": 1e12 * p["cdc"], "c3_per_v2": p["c3"],
        "gamma_n": p["gamma_n"], "a_buf": p["a_buf"], "f_buf_ghz": 1e-9 * p["f_buf"],
    }
    meta = {"corner": corner, "vdd": vdd, "temp_c": temp_c, "code": code, "view": view,
            "run": f"signoff sim signoff/brume_lna.toml model --corner {corner} --samples 0"}
    (folder / "model_params.json").write_text(json.dumps({"meta": meta, "params": p}, indent=1))
    (folder / "figures.json").write_text(json.dumps({"meta": meta, "figures": out}, indent=1))
    return out


CASE_ABOUT = ("Written by the command bench model (brume_lna/model.py, `python3 -m brume_lna.model "
              "--store-case RUN_DIR OUT`) from the run named in meta.run: the fitted parameters and "
              "the transistors' figures, for tests/test_model.py. Regenerate, do not edit.")


def store_case(run_dir: Path, dest: Path) -> None:
    """Copy a run's fitted parameters and figures into one test case file."""
    params = json.loads((run_dir / "model_params.json").read_text())
    figures = json.loads((run_dir / "figures.json").read_text())
    case = {"about": CASE_ABOUT, "meta": params["meta"], "params": params["params"],
            "figures": figures["figures"]}
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(json.dumps(case, indent=1) + "\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--osdi", default=str(ROOT / "build" / "model" / "lna.osdi"))
    ap.add_argument("--store-case", nargs=2, metavar=("RUN_DIR", "OUT"),
                    help="write a run's parameters and figures to a test case file, and stop")
    args = ap.parse_args(argv)
    if args.store_case:
        store_case(Path(args.store_case[0]), Path(args.store_case[1]))
        return 0
    try:
        env = {k: os.environ[f"SIGNOFF_{k}"] for k in ("DIR", "HEADER", "NETLIST", "CORNER", "VDD",
                                                       "TEMP")}
    except KeyError as exc:
        print(f"model: {exc.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 2
    osdi = Path(args.osdi).resolve()
    if not osdi.is_file():
        print(f"model: no compiled model at {osdi} (make osdi)", file=sys.stderr)
        return 2
    try:
        figures = run(Path(env["DIR"]), Path(env["NETLIST"]), Path(env["HEADER"]), osdi,
                      env["CORNER"], float(env["VDD"]), float(env["TEMP"]))
    except (BenchError, ValueError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
