# brume-lna datasheet

SKY130 hard-macro low-noise amplifier for the 401 to 406 MHz MedRadio band (implantable and
body-worn telemetry receivers). Current-reuse resistive-feedback amplifier with an L-section input
match (off-chip series inductor, on-chip shunt MIM), 4-bit bias trim set once in production, NMOS
follower output for a 0.3 pF next stage, power-down pin, and a small trim register with lock.

Every figure below says where it comes from: **extracted** (the drawn core lna_core, extracted by
signoff from `layout/lna_core.tcl`'s GDS, with the register as the kit's sky130_fd_sc_hd cells as
transistors where the macro top is simulated), **schematic** (hand-written SPICE), or **model**
(the Verilog-A model `model/lna.va` with parameters fitted to the extracted core at that corner).
The run that made each table is named beside it. "The full run" is `signoff run
signoff/brume_lna.toml` on commit @COMMIT@ (the commit that adds this datasheet's figures,
@DATE@), which runs every bench at every corner that its rows name, 20 mismatch samples, and the
planted faults; it ended @VERDICT@.

## At a glance (typical: tt, 1.8 V, 27 C; extracted; the full run)

| | |
|---|---|
| band | 401 to 406 MHz |
| voltage gain at 403 MHz (available source voltage to RFOUT on 0.3 pF) | @G_TT@ dB |
| noise figure at 403 MHz | @NF_TT@ dB |
| S11, worst over the band | @S11_TT@ dB |
| IIP3 (two -45 dBm tones at 401 and 402 MHz) | @IIP3_TT@ dBm |
| supply current / power | @IDD_TT@ mA / @P_TT@ mW at 1.8 V |
| power-down current | @IPD_TT@ uA (CLK, WE and D static) |
| supply, temperature | 1.71 to 1.89 V, -20 to 85 C |
| core area | 222.00 x 278.15 um (0.0617 mm²), plus the trim register (5 flip-flops, 12 cells, 194 um² of cells) |

## Pins and port contract

The macro top is `cells/brume_lna.spice`: the drawn core lna_core and the synthesised trim
register lna_ctrl, both on VDD and VSS.

| pin | direction | function |
|---|---|---|
| RFIN | in | RF input, through the off-chip series inductor from the 50 ohm source; DC-blocked inside (40 pF) |
| RFOUT | out | RF output, NMOS follower, rests near VDD - 0.8 V; drives the next stage's 0.3 pF |
| VDD, VSS | supply | 1.71 to 1.89 V |
| IBIAS | in | reference current sink from the host's PTAT generator: 10 uA at 27 C, proportional to absolute temperature (8.4 uA at -20 C, 11.9 uA at 85 C) |
| PD | in | high or open: power-down (weak internal pull-up, 0.3 to 0.7 uA when driven low); low: active |
| CLK, RST_N, WE, LOCK, D0..D3 | in | the trim register's write port (below) |
| TRIM0..TRIM3, LOCKED | out | the code the register holds (the core's trim) and its lock flag, for test and observation |

Duties of the host:
- **IBIAS**: a PTAT sink, 10 uA at 27 C. Every bias in the macro scales with it, so the gain and
  match hold over temperature and the power follows it (table below). Its compliance: the pin sits
  at the reference diode's gate, 0.56 V (ss_cold) to 0.95 V (ff_hot) below VDD.
- **Trim code**: the register resets to code 8 (mid-scale) and keeps nothing across a reset. The
  host stores the code found in production in its own non-volatile memory and, after every reset
  and every supply loss, writes it with LOCK = 1 **while PD is high**, then releases PD. A write
  with lock freezes the code until the next reset. A code change while the amplifier runs kicks
  the DAC's bias line: at tt a step from 8 to 7 took the follower's gate to 2.05 V against the
  1.95 V oxide bar (design notes, 17); in power-down nothing moves, and the core wakes at the new
  code through its ordered wake.
- **CLK, WE and D static in power-down** except for the write itself (a few clock cycles). With
  CLK running at 50 MHz in power-down the register draws @IPDC_RANGE@ uA (supply bench,
  ipd_clocked_ua, extracted; finding R5) against @IPD_RANGE@ uA with the pins static.
- **Board inductor Lext**: 54 nH, Q 30 or better at 403 MHz, within +-5%; the trim absorbs the
  tolerance (S11 -16.6 dB or better over it at tt, ss_hot and ff_hot: the crossings record,
  docs/crossings.md, extracted).
- **RFIN pad**: the macro holds a secondary clamp at the gate (4 nfet and 4 pfet units, w 2 l 0.5,
  about 10 fF, inside Cp's budget); the pad's primary ESD protection is the chip's, outside the
  macro, and its capacitance together with the pad is budgeted at 0.25 pF at RFIN (the benches'
  pad model). More than that moves the match by about 2 codes per 0.1 pF.
- **Tester fixture** (production trim): S11 measured at the module input with the fixture
  de-embedded to it. D moves about 0.007 per ohm of series reactance, so one code is about 3 ohm:
  about 1 nH of socket, or 2.5% of Lext. The load board's inductor must be within 1%, or measured
  and de-embedded.

## Application circuit

```
 50 ohm source -- Lext 54 nH (Q >= 30, +-5%) -- bondwire ~1 nH -- RFIN pad (<= 0.25 pF with ESD)
                                                                    |
                                  brume_lna: Cdc 40 pF -- g1 (Cp 9 x 98 fF, clamp) -- M1/M2 stack, RF
                                                                                          |
                 next stage 0.3 pF  <-- RFOUT <-- Cc -- NMOS follower <--------------------'
 host: IBIAS (PTAT 10 uA sink), PD, CLK/RST_N/WE/LOCK/D[3:0] from the host's logic on VDD
```

The module input is the source side of Lext: S11 and the trim's measurements refer to it.

## Performance at every corner

@TABLE@

## S11 with the next stage and as a 50 ohm two-port

The rows judge S11 with RFOUT on its 0.3 pF next stage, as the macro is used. With RFOUT on a
50 ohm port (through a DC block) instead, the same die reads, worst over the band:
@S11_2PORT@ (ac bench's ported die, s11_2port_max_db, extracted; the full run). The Touchstone
files of that two-port (`make views`) are listed under Views.

## Trim codes and power per corner

@TRIMPOWER@

## Plots

![Gain and S11 against frequency at tt, extracted](img/gain_s11.png)

![Noise figure against frequency at tt, extracted](img/nf.png)

![D against the trim code at the five corners, extracted](img/d_code.png)

![Gain and IM3 against input level, model](img/model_power.png)

![Gain, S11, NF and current against code at the five corners, model](img/model_codes.png)

![The drawn core, the layout itself](img/layout.png)

Each plot's title names its run. Gain and S11: `make run` (the ac bench at tt, extracted). NF:
the noise bench at tt (extracted). D against code: `make dcode` (the match bench at the five
corners, extracted). IIP3 against input level and the 16 codes: `make model-records` (model,
fitted to the extracted core at each corner). Layout: `make layout` (no simulation).

## Production trim procedure

`brume_lna/trim.py` (Python: numpy, scipy, scikit-rf), run at the tester at 27 C and 1.8 V:

1. Start from code 0. For each bit from the MSB (8, 4, 2, 1): write the code with the bit set
   (through the register, with PD high, then release PD), measure S11 at the module input at
   403 MHz, and save it as a Touchstone one-port file with the comment lines
   `! plane: module input, fixture de-embedded`, `! code: N` (the trial code) and `! points: N`.
2. The procedure computes the decision statistic itself, D = Re(S11 exp(-j pi/4)) =
   (Re S11 + Im S11)/sqrt(2) at 403 MHz, and keeps the bit while D < 0. No line and no port
   extension are set anywhere: D is Re(Gamma) at a plane 22.5 degrees of lossless 50 ohm line
   ahead of the module input, computed, so that the sign test crosses the code's trajectory near
   its least |S11| (findings R11 and R21). `python3 -m brume_lna.trim next DIE_DIR` prints the
   next code to measure.
3. After four steps the code is fixed. A fifth file at the final code, 401 to 406 MHz, confirms:
   S11 at most -10 dB over the band.
4. An end code (0 or 15) is reported "out of range" where the fifth file's D has the sign of every
   step's: the crossing lies outside the code range (a die or a board out of tolerance).
5. `python3 -m brume_lna.trim report DIR... --out FILE` writes each die's code, the D of every
   step, the confirmed S11 and the worst die by it; it exits 0 when every die is trimmed and
   confirmed, 1 when a die is out of range or fails confirmation, 2 on a bad input file (missing,
   empty, truncated, garbled, no plane or another plane, no 403 MHz point or band, not one port),
   and then writes nothing.
6. The host stores the code (see the port contract).

The trim bench runs this procedure against a simulated tester at each corner (one ngspice run a
measurement, 27 C and 1.8 V, on the corner's process, extracted): @TRIMBENCH@

## Trim register

`rtl/lna_ctrl.sv`: asynchronous active-low reset to code 8 (4'b1000) and unlocked; on a rising CLK
with WE = 1 while unlocked, TRIM <= D and LOCKED <= LOCK; once locked, every write is refused until
the next reset. Synthesised onto sky130_fd_sc_hd (4 dfrtp_1, 1 dfstp_1, 4 mux2_1, 1 a21o_1,
1 nor2b_1). Through the kit's stock OpenROAD flow (`flow/run.sh`, sky130hd, CLK 50 MHz, 5% derate):
@FLOW@

## Model

`model/lna.va` (OpenVAF; `make osdi`), module `lna_model (rfin rfout vdd vss t0 t1 t2 t3)`: the
core's small-signal circuit about its operating point (Cdc, Cp, RF with Cgd, gm and ro as power
laws of the header current, Cout), the buffer as a gain with one pole into the 0.3 pF next stage, a
white noise current scaled with gm, one cubic term, and the trim bits decoded by a smooth
threshold; its supply current is the header's for the code decoded plus the rest. The model bench
(`model`) fits it at each corner away from where it is judged (finding R24) and compares it with
the transistors at the trimmed code:

@MODEL@

The model's IIP3 reads 1.5 to 2.2 dB above the transistors' short two-tone run at every corner:
read its large-signal records with that offset (docs/model-records.md).

## Views

`make views` collects under build/views: lna_core.gds and lna_core.lef (the drawn core), lna.osdi
(the compiled model), and lna_core_CORNER.s2p for tt, ss_cold, ss_hot, ff_cold and ff_hot (the ac
bench's ported die, extracted: port 1 at the module input, port 2 on RFOUT through a DC block with
the 0.3 pF across RFOUT; 1 MHz to 5 GHz, 50 ohm; written by scikit-rf, `brume_lna/views.py`). The
register's layout is the stock flow's (`flow/run.sh` leaves it under build/flow).

## What is not met

@NOTMET@
