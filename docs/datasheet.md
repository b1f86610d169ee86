# brume-lna datasheet

SKY130 hard-macro low-noise amplifier for the 401 to 406 MHz MedRadio band (implantable and
body-worn telemetry receivers). Current-reuse resistive-feedback amplifier with an L-section input
match (off-chip series inductor, on-chip shunt MIM), 4-bit bias trim set once in production, NMOS
follower output for a 0.3 pF next stage, power-down pin, and a small trim register with lock that
applies its code only in power-down; drawn whole as one macro.

Every figure below says where it comes from: **extracted (core)** (the drawn core lna_core,
extracted by signoff from the GDS of `layout/lna_core.tcl`, in the benches that hold the core
alone), **extracted (macro)** (the drawn macro brume_lna, extracted by signoff from the GDS of
`layout/brume_lna.tcl`: the core and the trim register's routed kit cells from one layout, in the
benches that hold the macro), **schematic** (hand-written SPICE), or **model** (the Verilog-A
model `model/lna.va` with parameters fitted to the extracted core at that corner). The run that
made each table is named beside it. The main run is **the CI run on 066450c**: `bash .ci/run` on
a fresh clone of commit 066450c (2026-12-24), 8 cores, an empty HOME, exit 0 in 855 s of wall
time. Its `make test` ran `signoff run signoff/brume_lna.toml`, which runs every bench at every
corner that its rows name, 20 mismatch samples, and the planted faults; it ended **SIGNOFF OPEN**
on the row vterm alone (21 of 22 spec items met; vterm missed at every corner, out of reach and
pending; see section 12, "What is not met"). signoff labels every row of that run "configured":
the layout keys' extractions. "The macro run" is `signoff run signoff/brume_macro.toml` and "the
core run" `signoff run signoff/lna_core.toml`, both in the same CI run, both SIGNOFF PASS. Where a
figure comes from an older run it says so: "the full run on 3726b0e" is `signoff run
signoff/brume_lna.toml` on commit 3726b0e, before the core's oxide mend (design notes, 25).

## 1. At a glance (typical: tt, 1.8 V, 27 C; the CI run on 066450c)

The macro's main figures at the typical corner:

| | |
|---|---|
| band | 401 to 406 MHz |
| voltage gain at 403 MHz (available source voltage to RFOUT on 0.3 pF) | 24.52 dB (extracted (core)) |
| noise figure at 403 MHz | 2.35 dB (extracted (core)) |
| S11, worst over the band | -31.9 dB (extracted (core)) |
| IIP3 (two -45 dBm tones at 401 and 402 MHz) | -17.8 dBm (extracted (core)) |
| supply current / power | 0.516 mA / 0.93 mW at 1.8 V (extracted (macro)) |
| power-down current | 0.0026 uA, CLK, WE and D static, settled (extracted (macro)) |
| supply, temperature | 1.71 to 1.89 V, -20 to 85 C |
| macro | 228.00 x 327.67 um (74,709 um², 0.0747 mm²): the core 222.00 x 278.15 um and the trim register's die 80.04 x 43.52 um (38 kit cells, the stock flow's routing) |
| pins | 19, on the macro's left, right and bottom edges (met2 to met4), each with its direction and use; the LEF obstructs li1 to met5 over the whole outline but for the pins (map in section 2) |
| port contract | IBIAS a 10 uA PTAT sink; PD high or open powers down; the host writes the stored trim code with lock after every reset, with PD high as the recommended sequence (a write while active is held until the next power-down) |
| oxide bar, the macro's own devices (vterm_own) | met: 1.856 V at tt, 1.944 V at ff_cold the worst, against 1.95 V (extracted (macro)) |
| oxide bar, every device (vterm) | **missed**, out of reach: 2.19 V at tt across a device inside the register's kit flip-flops, against 1.95 V (extracted (macro); three records in docs/records/vterm/; pending) |

## 2. Pins and port contract

The macro top is `cells/brume_lna.spice`: the drawn core lna_core and the trim register lna_ctrl,
both on VDD and VSS, drawn as one layout (`layout/brume_lna.tcl`, LEF build/layout/brume_lna.lef).
Its pins, each with its direction and use as the macro's LEF gives them (build/layout/brume_lna.lef,
checked against the LEF that the CI run on 066450c built), and its function:

| pin | direction | use | function |
|---|---|---|---|
| RFIN | INPUT | ANALOG | RF input, through the off-chip series inductor from the 50 ohm source; DC-blocked inside (40 pF) |
| RFOUT | OUTPUT | ANALOG | RF output, NMOS follower, rests near VDD - 0.8 V; drives the next stage's 0.3 pF |
| IBIAS | INPUT | ANALOG | reference current sink from the host's PTAT generator: 10 uA at 27 C, proportional to absolute temperature (8.4 uA at -20 C, 11.9 uA at 85 C) |
| VDD | INOUT | POWER | supply, 1.71 to 1.89 V |
| VSS | INOUT | GROUND | ground |
| PD | INPUT | SIGNAL | high or open: power-down (a weak pull-up on the core's pdpin, one pfet w 0.42 l 18: 0.61 uA from a pin driven low at tt, 0.42 to 0.86 uA over the corners; design notes, 25); low: active unless RST_N is low |
| CLK, RST_N, WE, LOCK, D0 to D3 | INPUT | SIGNAL | the trim register's write port (below); RST_N low also powers the core down |
| TRIM0 to TRIM3, LOCKED | OUTPUT | SIGNAL | the code applied to the core's trim and the register's lock flag, for test and observation |

The LEF obstructs every routing layer, li1 to met5, over the whole outline but for the pins, so a
chip's router runs no wire over the amplifier's input or its buffer (finding R38;
tests/test_lef.py, `make leftest`, 1 passed in the CI run on 066450c). Pin map, from the same LEF
(um from the macro's lower left corner):

| pin | edge | layer | x or y range (um) |
|---|---|---|---|
| RFIN | left | met4 | y 325.82 to 327.52 |
| VSS | left | met3 | y 120.02 to 121.32 |
| VDD | left | met4 | y 121.72 to 123.02 |
| RFOUT | right | met3 | y 166.81 to 167.81 |
| TRIM0 | bottom | met2 | x 78.82 to 79.18 |
| TRIM1 | bottom | met2 | x 85.42 to 85.78 |
| TRIM2 | bottom | met2 | x 92.02 to 92.38 |
| TRIM3 | bottom | met2 | x 98.62 to 98.98 |
| IBIAS | bottom | met2 | x 102.47 to 102.83 |
| CLK | bottom | met2 | x 115.90 to 116.18 |
| RST_N | bottom | met2 | x 120.96 to 121.24 |
| WE | bottom | met2 | x 126.02 to 126.30 |
| LOCK | bottom | met2 | x 131.08 to 131.36 |
| D0 | bottom | met2 | x 136.14 to 136.42 |
| D1 | bottom | met2 | x 141.20 to 141.48 |
| D2 | bottom | met2 | x 146.26 to 146.54 |
| D3 | bottom | met2 | x 151.32 to 151.60 |
| LOCKED | bottom | met2 | x 156.38 to 156.66 |
| PD | bottom | met2 | x 189.82 to 190.18 |

Duties of the host:
- **IBIAS**: a PTAT sink, 10 uA at 27 C. Every bias in the macro scales with it, so the gain and
  match hold over temperature and the power follows it (table below). The pin sits at the
  reference diode's gate, 0.56 V (ss_cold) to 0.95 V (ff_hot) above VSS (the DAC's schematic
  comments, from its corner runs); the host's sink needs that much compliance.
- **Trim code**: the register resets to code 8 (mid-scale) and keeps nothing across a reset. The
  host stores the code found in production in its own non-volatile memory and, after every reset
  and every supply loss, writes it with LOCK = 1. A write with lock freezes the code until the
  next reset. The recommended sequence writes **while PD is high**, then releases PD; the core
  then wakes at the new code through its ordered wake, within 0.63 to 1.10 us of PD's fall when
  the core has run before that power-down (the whole bench: at code 8, then PD high for 0.8 us;
  extracted (macro), the CI run on 066450c). The first wake after a supply ramp with PD held high
  through it is slower: more than 1.10 us at ss_cold, in a run on the extracted macro outside the
  project's benches. No bench of the project times that wake, nor one after a longer power-down.
  It is no longer a condition of safety, as it was before the latch, when a code step on a running
  core kicked the DAC's bias line (a write took the follower's gate to 2.05 V, a reset to 2.11 V
  at tt: design notes, 17 and 21). The register's trim outputs follow the written code through a
  latch open only while the core's power-down pdc = PD or not RST_N is high, so:
  - a write while the amplifier runs is held: the trim pins keep the old code (8 at every corner
    in the whole bench) until the next power-down, which applies it (the code found, 7 or 6, at
    every corner);
  - a reset while the amplifier runs powers the core down, the code goes to 8 there, and the core
    wakes through the ordered wake when RST_N rises: code 8 on the pins at every corner, the
    supply current and RFOUT's level back within 2% of code 8's 0.63 to 1.09 us after RST_N's
    rise (whole bench, extracted (macro), the CI run on 066450c). Through that reset the
    follower's gate-to-drain reads 1.805, 1.716, 1.715, 1.937 and 1.895 V at tt, ss_cold,
    ss_hot, ff_cold and ff_hot, 13 mV under the 1.95 V bar at ff_cold the closest (the whole
    bench's transients on commit 927b3b6, extracted (macro); not reread in the CI run).
- **CLK, WE and D static in power-down** except for the write itself (a few clock cycles). With
  CLK running at 50 MHz in power-down the macro draws 12.794 uA at tt (the clocked bench,
  ipd_clocked_ua, `signoff sim signoff/brume_lna.toml clocked --corner tt --samples 0` on commit
  7ada73f, extracted (macro); finding R5) and 12.0 to 14.1 uA over the five corners in the
  supply bench of the full run on 3726b0e, before the core's mend (extracted (macro)), against
  0.0026 to 0.0083 uA with the pins static (the CI run on 066450c): the stock flow's port
  buffers and clock tree switch with CLK.
- **Board inductor Lext**: 54 nH, Q 30 or better at 403 MHz, within +-5%; the trim absorbs the
  tolerance (S11 -16.6 dB or better over it at tt, ss_hot and ff_hot: the crossings record,
  docs/crossings.md, extracted (core), made before the macro was drawn and not rerun).
- **RFIN pad**: the macro holds a secondary clamp at the gate (4 nfet and 4 pfet units, w 2 l 0.5,
  about 10 fF, inside Cp's budget); the pad's primary ESD protection is the chip's, outside the
  macro, and its capacitance together with the pad is budgeted at 0.25 pF at RFIN (the benches'
  pad model). More capacitance there moves the trim's crossing; no run beyond 0.25 pF was made.
- **Tester fixture** (production trim): S11 measured at the module input with the fixture
  de-embedded to it. Near the crossing D changes by about 0.025 a code at tt (match bench,
  extracted (core), the D plot below); the plan's hand estimate of 0.007 per ohm of series
  reactance (not simulated here) makes one code about 3 to 4 ohm: about 1 nH of socket, or 2.5%
  of Lext. So the load board's inductor must be within 1%, or measured and de-embedded, and the
  socket's inductance de-embedded.

## 3. Application circuit

```
 50 ohm source -- Lext 54 nH (Q >= 30, +-5%) -- bondwire ~1 nH -- RFIN pad (<= 0.25 pF with ESD)
                                                                    |
                                  brume_lna: Cdc 40 pF -- g1 (Cp 9 x 98 fF, clamp) -- M1/M2 stack, RF
                                                                                          |
                 next stage 0.3 pF  <-- RFOUT <-- Cc -- NMOS follower <--------------------'
 host: IBIAS (PTAT 10 uA sink), PD, CLK/RST_N/WE/LOCK/D[3:0] from the host's logic on VDD
```

The module input is the source side of Lext: S11 and the trim's measurements refer to it.

## 4. Performance at every corner

From the CI run on 066450c, each bench after its own trim search as the production procedure does
it. "extracted (core)": the extracted lna_core with the bench's parts; "extracted (macro)": the
extracted brume_lna, the core and the register's 38 kit cells from one layout; "RTL / stock
flow": the register's own benches (its RTL around the model, and the flow's Liberty timing).
Worst margin: the distance from the limit of the worst corner (or sample). Rows at tt only are so
in the specification (idd, power and the stretch rows). Every row at each corner:

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst margin | from | bench |
|---|---|---|---|---|---|---|---|---|---|---|
| s11 | S11, worst 401 to 406 MHz (dB) | <= -10 | -31.93 | -19.57 | -20.11 | -21.18 | -22.87 | 9.57 | extracted (core) | ac |
| gain | gain at 403 MHz (dB) | >= 16 | 24.52 | 24.25 | 24.42 | 24.19 | 24.25 | 8.19 | extracted (core) | ac |
| nf | noise figure at 403 MHz (dB) | <= 4 | 2.35 | 2.16 | 2.76 | 2.12 | 2.74 | 1.24 | extracted (core) | noise |
| iip3 | IIP3, two -45 dBm tones (dBm) | >= -25 | -17.8 | -19.6 | -17.6 | -18.4 | -16.5 | 5.4 | extracted (core) | twotone |
| idd | supply current (mA) | <= 0.65 at tt | 0.516 |  |  |  |  | 0.134 | extracted (macro) | supply |
| ipd | power-down current, pins static, settled (uA) | <= 0.5 | 0.0026 | 0.0039 | 0.0041 | 0.0029 | 0.0083 | 0.4917 | extracted (macro) | supply |
| k | Rollett K, 1 MHz to 5 GHz | > 1 | 24.0 | 22.5 | 23.8 | 25.0 | 25.7 | 21.5 | extracted (core) | ac |
| delta | \|Delta\|, 1 MHz to 5 GHz | < 1 | 0.787 | 0.804 | 0.783 | 0.791 | 0.768 | 0.196 | extracted (core) | ac |
| function | whole circuit: tone gain after ramp, reset, writes and a reset while active (dB) | >= 16 | 24.17 | 23.86 | 24.04 | 23.87 | 23.94 | 7.86 | extracted (macro) | whole |
| startup | start-up at the reset code (us) | <= 5 | 1.14 | 1.44 | 1.38 | 1.11 | 0.95 | 3.56 | extracted (macro) | whole |
| model_gain | \|model gain - transistor gain\| (dB) | <= 1 | 0.29 | 0.39 | 0.30 | 0.28 | 0.21 | 0.61 | model against extracted (core) | model |
| power | power (mW), project row | <= 1.2 at tt | 0.93 |  |  |  |  | 0.27 | extracted (macro) | supply |
| vterm | largest voltage across a thin-oxide device of the macro, all 833, whole transient (V), project row | <= 1.95 | **2.19** | **2.19** | **2.13** | **2.23** | **2.16** | -0.28, missed, out of reach (pending) | extracted (macro) | whole |
| vterm_own | the same over the macro's own 425 devices, outside the kit's standard cells (V), project row | <= 1.95 | 1.856 | 1.768 | 1.764 | 1.944 | 1.942 | 0.006 | extracted (macro) | whole |
| | of vterm, the register's 408 devices (vterm_ctrl_v, not a row) | | 2.19 | 2.19 | 2.13 | 2.23 | 2.16 | | extracted (macro) | whole |
| | of vterm_own, the core's 400 devices (vterm_core_v, not a row) | | 1.856 | 1.768 | 1.764 | 1.944 | 1.942 | | extracted (macro) | whole |
| nf_stretch | NF, stretch (dB) | <= 2.5 at tt | 2.35 |  |  |  |  | 0.15 | extracted (core) | noise |
| iip3_stretch | IIP3, stretch (dBm) | >= -20 at tt | -17.8 |  |  |  |  | 2.2 | extracted (core) | twotone |
| trim_code | trim code, production procedure (stretch, no limit) |  | 7 | 7 | 7 | 6 | 6 |  | extracted (core) | trim |
| working_rin | working of Rin (%), stretch | <= 15 | 0.57 | 0.25 | 0.50 | 0.50 | 0.71 | 14.29 | extracted (core) | match |
| working_lift | working of the lift (dB), stretch | <= 1 | 0.151 | **1.012** | 0.762 | 0.318 | 0.450 | -0.012, missed at ss_cold (stretch, gates nothing) | extracted (core) | match |
| gain_mismatch | gain, 20 mismatch samples at tt (dB) | >= 16 | 24.29 to 24.62 | | | | | 8.29 | extracted (core) | ac |
| s11_mismatch | S11, 20 mismatch samples at tt (dB) | <= -10 | -32.65 to -29.66 | | | | | 19.66 | extracted (core) | ac |
| gain_spread | post-trim gain sigma over the 20 samples (dB), stretch | | 0.089 | | | | | | extracted (core) | ac |
| logic_bench | logic bench failures (RTL around the model) | 0 | 0 | | | | | 0 | RTL / stock flow | logic |
| logic_reset | unknown outputs after reset (Icarus) | 0 | 0 | | | | | 0 | RTL / stock flow | logic |
| flow_violations | flow: routing and DRC violations | 0 | 0 | | | | | 0 | RTL / stock flow | flow |
| flow_setup | flow: worst setup slack, slow and fast, 5% derate (ns) | >= 0 | 4.023 | | | | | 4.023 | RTL / stock flow | flow |
| flow_hold | flow: worst hold slack (ns) | >= 0 | 0.1082 | | | | | 0.1082 | RTL / stock flow | flow |

The stretch row working_lift read 1.012 dB at ss_cold against 1 dB in the CI run on 066450c, a
stretch miss that gates nothing; it read 0.999 dB in the full run on 3726b0e (design notes, 18).

Beside the rows, the whole bench on the macro (extracted (macro), the CI run on 066450c) at every
corner:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code on the trim pins at the reset code / after the write in power-down (reset_code, written_code) | 8 / 7 | 8 / 7 | 8 / 7 | 8 / 6 | 8 / 6 |
| LOCKED after the write | 1 | 1 | 1 | 1 | 1 |
| reset while active: code on the pins after it (reset_active_code) | 8 | 8 | 8 | 8 | 8 |
| reset while active: wake to within 2% of code 8, from RST_N's rise (reset_wake_us, us) | 0.77 | 0.96 | 1.09 | 0.66 | 0.63 |
| write while active: code on the pins while active (held_code) | 8 | 8 | 8 | 8 | 8 |
| write while active: code after the next power-down (applied_code) | 7 | 7 | 7 | 6 | 6 |
| active_write_ok (held, then applied) | 1 | 1 | 1 | 1 | 1 |
| supply current at the reset code / trimmed / through the tone (idd_ma_reset, idd_ma_whole, idd_ma_tone; mA) | 0.536 / 0.517 / 0.517 | 0.432 / 0.418 / 0.418 | 0.632 / 0.610 / 0.611 | 0.458 / 0.422 / 0.422 | 0.667 / 0.614 / 0.614 |
| power-down entry tail, 0.2 to 0.45 us after PD's rise (ipd_tail_ua_whole, uA; not settled) | 0.074 | 0.081 | 0.110 | 0.055 | 0.078 |

The whole bench's power-down figure, ipd_tail_ua_whole, is the entry tail: the mean supply
current from 0.2 to 0.45 us after PD's rise at 3.4 us, while the current still decays (finding
R40). It is not a settled figure; the settled power-down current is the supply bench's row ipd
above. The whole bench's tone runs 100 cycles (12.1 to 12.35 us), its gain read over the last 90
(design notes, 27).

The oxide bar is two rows, both taken by the whole bench's post, `brume_lna/vterm.py`, every pair
of terminals of every thin-oxide MOS device counted, over the whole transient. Row vterm takes all
833 devices of the extracted macro (the core's 400, the register's 408, and 25 whose terminals all
lie on the macro's top-level nets). At every corner its largest is drain to source of a device
inside a dfrtp_1 flip-flop of the register (LOCKED's at tt, ff_cold and ff_hot, code bit 2's at
ss_cold and ss_hot), 1.8 to 3.2 ns after RST_N's fall at 7.0 us (the reset while active). The
kit's flip-flops, and its latches and muxes of sky130_fd_sc_hd, swing a node between two stacked
devices 0.3 to 0.5 V past a rail at their own clock, reset or enable edge, as the kit's BSIM4
models charge it (design notes, 22); three recorded attempts on the register (docs/records/vterm/)
each leave it above 1.95 V, so vterm is out of reach and pending. Row vterm_own takes the macro's
own 425 devices, those the post places outside the kit's standard cells (the core's 400, and the
25 at the top level, counted as own on the strict side): they hold the bar at every corner. Its largest is a DAC pfet's
gate on the trim2 line against its source at the write in power-down (3.90 us) at tt, ss_cold,
ss_hot and ff_cold, 1.944 V at ff_cold, 6 mV inside the bar; at ff_hot the buffer's wake node nw
against VDD at RST_N's rise at 7.05 us (design notes, 25). brume_lna ends SIGNOFF OPEN on vterm
alone.

The IIP3 row holds on the extracted core (the specification asks for the schematic). The
mismatch rows draw the kit's per-instance mismatch at tt with 20 fixed seeds (codes 5 to 9).
`make mc` (200 samples, docs/mc.md, extracted (core), made before the macro was drawn and not
rerun) gave codes 5 to 10, gain sigma 0.077 dB, S11 -29.2 dB worst, NF 2.31 to 2.45 dB. The
crossings of the specification's ranges (slow and cold with low R and C, fast and hot at 1.71 V
with high R and C, Lext at 0.95x and 1.05x) are in docs/crossings.md (`make crossings`,
extracted (core), made before the register joined the supply and whole benches and not rerun):
every binding row met, S11 -16.6 dB and NF 3.05 dB at worst (ss_hot, Lext 1.05x).

The drawn macro alone (the macro run, extracted (macro)): DRC no violation; LVS 560 devices and
19 ports matched against cells/brume_lna.spice; the LEF's 19 pins, its size (228 by 327.67 um)
and its cover (no metal outside a pin or obstruction) checked; cells/lna_ctrl.spice equal to the
netlist rebuilt from the flow's results; 4498 fF of extracted wiring. Row macro_gain
(benches/macro.sp: PD high and RST_N low through the operating point, RST_N released, PD
released, the wake at code 8, then a 403 MHz tone): 24.41 dB at tt, 24.11 dB at ss_cold and
24.41 dB at ff_hot against 16 dB, code 8 on the trim pins at each. The layout fault
trim_bits_reversed (the register's trim0..trim3 drawn onto the core's t3..t0) was caught by LVS
(the header's bit units' widths swapped). The core alone (the core run, extracted (core)): DRC no
violation, LVS 152 devices and 11 ports matched, 4023 fF of extracted wiring, core_gain 24.52,
24.25 and 24.25 dB at tt, ss_cold and ff_hot, the fault header_bit0_on_g1 caught by LVS.

## 5. S11 with the next stage and as a 50 ohm two-port

The rows judge S11 with RFOUT on its 0.3 pF next stage, as the macro is used. With RFOUT on a
50 ohm port (through a DC block) instead, the same die reads, worst over the band:
-27.0 dB at tt, -17.7 at ss_cold, -18.9 at ss_hot, -20.0 at ff_cold and -22.1 dB at ff_hot,
against -31.9, -19.6, -20.1, -21.2 and -22.9 dB with the 0.3 pF alone (ac bench's ported die,
s11_2port_max_db, extracted (core); the CI run on 066450c). The Touchstone files of that two-port
(`make views`) are listed in section 11, "Views".

## 6. Trim codes and power per corner

The code found, the supply current and the power at each corner, from the CI run on 066450c but
for the clocked row (its sources below the table):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply, temperature | 1.8 V, 27 C | 1.71 V, -20 C | 1.71 V, 85 C | 1.89 V, -20 C | 1.89 V, 85 C |
| trim code (production procedure, trim bench) | 7 | 7 | 7 | 6 | 6 |
| trim code (each bench's own search) | 7 | 7 | 7 | 6 | 6 |
| code of least \|S11\| at the corner's own temperature and supply (match) | 7 | 8 | 7 | 8 | 7 |
| supply current, active (mA) | 0.516 | 0.417 | 0.607 | 0.423 | 0.614 |
| power, active (mW) | 0.93 | 0.71 | 1.04 | 0.80 | 1.16 |
| power-down current, pins static, settled (uA; supply bench) | 0.0026 | 0.0039 | 0.0041 | 0.0029 | 0.0083 |
| power-down entry tail, 0.2 to 0.45 us after PD's rise (uA; whole bench, not settled) | 0.074 | 0.081 | 0.110 | 0.055 | 0.078 |
| power-down current, CLK at 50 MHz (uA, not a row) | 12.794 (clocked bench, 7ada73f) | 12.0 (supply bench, 3726b0e) | 12.2 (3726b0e) | 13.5 (3726b0e) | 14.1 (3726b0e) |
| start-up from a 1 us ramp at the reset code (us) | 1.14 | 1.44 | 1.38 | 1.11 | 0.95 |
| write in power-down after the core ran at code 8: settling after PD's fall (us) | 0.77 | 0.97 | 1.10 | 0.72 | 0.63 |
| wake after a reset while active, from RST_N's rise (us) | 0.77 | 0.96 | 1.09 | 0.66 | 0.63 |
| header's Vds (VDD - vcore) / M2's Vds (vcore - out) at the trimmed code (V) | 0.72 / 0.43 | 0.55 / 0.46 | 0.70 / 0.37 | 0.77 / 0.47 | 0.91 / 0.37 |

The CI run on 066450c: supply and whole benches extracted (macro), ac, match and trim benches
extracted (core). The clocked row: at tt `signoff sim signoff/brume_lna.toml clocked --corner tt
--samples 0` on commit 7ada73f (the clocked bench, `make clocked`, extracted (macro)); at the
other corners the supply bench of the full run on 3726b0e (extracted (macro)), which then carried
the clocked window, before the core's mend of design notes 25; the CI run does not run the
clocked bench, and `make clocked` has not been run at the five corners. The entry tail is no
settled figure (finding R40). The header's and M2's Vds are the ac bench's operating point (hdr_vds, m2_vds), as the
design notes give them (the figures behind the sources' comments, lna_amp, M2). The supply current counts the macro's VDD and its input
pins' drivers; the code is the one the search found at the tester's 27 C and 1.8 V, written into
the register through the pins. The power follows the PTAT reference (the specification's 1.2 mW
is its typical figure). The clocked power-down figure is a transient estimate; the step-size
check made on the earlier register (3.67 to 4.18 uA at tt with maximum steps from 0.25 to 2 ns)
has not been repeated on the flow's netlist. The start-up figure counts from the supply reaching
95% and includes the 0.25 us until RST_N's rise, through which the core is held in power-down.

## 7. Plots

![Gain and S11 against frequency at tt, extracted (core), make run, committed in f28b005](img/gain_s11.png)

![Noise figure against frequency at tt, extracted (core), make run, committed in f28b005](img/nf.png)

![D against the trim code at the five corners, extracted (core), make dcode, committed in fb575e0](img/d_code.png)

![Gain and IM3 against input level, model, make model-records, committed in c859ec0](img/model_power.png)

![Gain, S11, NF and current against code at the five corners, model, make model-records, committed in c859ec0](img/model_codes.png)

![The drawn macro, make layout on the layouts of commit 927b3b6, the layout itself](img/macro.png)

![The drawn core, make layout on the layouts of commit 927b3b6, the layout itself](img/layout.png)

Each plot's title names its run. Gain and S11: `make run` (the ac bench at tt, extracted
(core)), committed in f28b005. NF: the noise bench at tt in the same `make run` (extracted
(core)), committed in f28b005. D against code: `make dcode` (the match bench at the five
corners, extracted (core)), committed in fb575e0. IIP3 against input level and the 16 codes:
`make model-records` (model, fitted to the extracted core at each corner), committed in c859ec0.
Layout: `make layout` (no simulation). The curves were not redrawn for this datasheet: they were
made before the wake's single pull-up (commit 65dbc5d), before the full run on 3726b0e and before
the CI run on 066450c. The two layout pictures were redrawn by `make layout` from the layouts of
commit 927b3b6 (committed in c4af5b3); the layout scripts have changed since only in their
comments, so they show the layout of the CI run on 066450c.

## 8. Production trim procedure

`brume_lna/trim.py` (Python: numpy, and scikit-rf, which only writes the files; no scipy), run at
the tester at 27 C and 1.8 V:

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
   confirmed, 1 when a die is out of range or fails confirmation, and 2 on a bad input, with
   nothing written (the report is written whole to a temporary file and renamed into place).
   Bad inputs: an `--out` that names a folder (or ends in '/') or lies in no folder, or a report
   that cannot be written; a file missing, empty, truncated at a line (more or fewer points than
   its `! points:` line), garbled, or not text (not UTF-8, or a control character: the message
   gives the byte and its offset); no plane, another plane, or two planes named (a plane named in
   any comment counts, on the option line or after a data point too); another code than the
   bisection's; a port count other than one, named from the extension or from the data's layout
   (a 4-port's data are called a 4-port's); frequencies not strictly increasing (the message
   names the line and both values); a parameter other than S or a reference other than 50 ohm;
   |S11| above 1 (+1e-6) at any point (the module input is passive; the message names the
   frequency and the magnitude); no point at 403 MHz (within 1 kHz) in a step file, or a fifth
   file that does not cover 401 to 406 MHz in steps of 0.5 MHz or less.
6. The host stores the code (see the port contract).

The files are read as Touchstone 1.1 defines them, by the procedure's own reader: UTF-8 text
(non-ASCII comments allowed), lines ended by LF, CRLF or CR, no final line end needed; `!` starts
a comment anywhere on a line; one option line, its fields in any order and case, each omitted
field taking its default, GHz S MA R 50 (a bare `#` means GHz S MA R 50); data in RI, MA or DB.
The report file takes the mode a plain open() gives a new file, 0666 less the umask (644 under
umask 022). One cut is not caught: a file cut inside its last number, at no line break, reads as
a legal file with a shorter last number (a listed miss in the tests below).

The trim bench runs this procedure, with the reader described above, against a simulated tester
at each corner (one ngspice run a measurement, 27 C and 1.8 V, on the corner's process,
extracted (core); the CI run on 066450c): codes 7, 7, 7, 6, 6 at tt, ss_cold, ss_hot, ff_cold,
ff_hot, equal to the benches' search at each; confirmed S11 -31.9, -20.2, -20.2, -21.5, -21.5 dB (at the
tester's 27 C and 1.8 V, so the ss and ff pairs read alike); none out of range. With Lext off its
tolerance at tt (0.8x, 1.2x) the procedure reported out of range at code 15 and at code 0 (trim
bench, `--at lext_scale`, extracted (core)); those two runs predate the reader of finding R27 and
were not repeated with it.
tests/test_trim.py holds the procedure's tests: a known code on a synthetic curve for each code,
finding R21's trajectory at 47 degrees against rotated planes, the same worst die with the dies in
either order, curves that never cross or slope the other way, 23 spoiled files through the
command line (22 refused with exit 2 and nothing written; the cut inside the last number a listed
strict xfail), and one test for each edge input of finding R27 (the output path, a plane named
anywhere, the report's mode under three umasks, Touchstone 1.1's legal forms and option-line
defaults, messages that name the port count and the frequency order, |S11| above 1): 105 passed
and 1 listed xfail (`python3 -m pytest -q tests/test_trim.py`, no simulation).

## 9. Trim register

`rtl/lna_ctrl.sv`: asynchronous active-low reset to code 8 (4'b1000) and unlocked; on a rising CLK
with WE = 1 while unlocked, the code <= D and LOCKED <= LOCK; once locked, every write is refused
until the next reset. The core's power-down is pdc = PD or not RST_N (the core's pd port; the PD
pin itself also reaches the core's pdpin, which carries the weak pull-up). TRIM0..TRIM3 follow the
code through four latches open only while pdc is high, so a code reaches the DAC only in
power-down (findings R30 and R31).

Through the kit's stock OpenROAD flow (`flow/run.sh`, sky130hd, CLK 50 MHz, 5% derate), on a
fixed die of 80.04 x 43.52 um with every pin where `flow/lna_ctrl_pins.tcl` puts it (the flow
fails on a moved pin), the clock-delay buffers and dlygate4sd3_1 not used (Magic's licon.8a, and
dlygate4sd3_1's 0.62 uA at ss and 85 C: design notes, 23): routed with 0 violations (route DRC,
KLayout DRC, antenna); worst setup slack 4.02 ns at slow (ss, 100 C, 1.60 V) and 5.10 ns at fast
(ff, -40 C, 1.95 V), worst hold slack 0.87 ns at slow and 0.11 ns at fast (the flow bench, which
runs the whole flow, in the CI run on 066450c). `make gds` runs the same flow in its layout mode
(`flow/run.sh build/ctrl layout`: the routed layout and netlist, no DRC or slack read). The register's SPICE, `cells/lna_ctrl.spice`, is the flow's final netlist on the kit's
cells, 38 of them: the logic (4 dfrtp_1, 1 dfstp_1, 4 dlxtp_1, 4 mux2_2, 1 a21o_2, 1 nor2b_4, and
a nand2b_1 for pdc), the port buffers (14 buf_1), the clock tree (3 clkbuf_2, 1 clkbuf_1) and the
hold buffers (4 buf_2). The macro's LVS compares the layout with it, and the macro run checks it
equal to the one rebuilt from the flow that drew the layout.

The logic bench (`logic`: the RTL in Icarus through d_cosim, driving the model's trim pins, the
code read back from the model's supply current at 21 checkpoints, each against the code last
written as of the last time pdc was high) counted 0 failures, and the plain Icarus reset test 0
unknown outputs (the CI run on 066450c). On the extracted macro at every corner (whole bench,
the same run) the register held code 8 through the operating point with reset held, took the code found
at 50 MHz with lock in power-down and reported LOCKED, held a write made while the amplifier ran
until the next power-down, and took code 8 on a reset while the amplifier ran (the table in
section 4, "Performance at every corner").

## 10. Model

`model/lna.va` (OpenVAF; `make osdi`), module `lna_model (rfin rfout vdd vss t0 t1 t2 t3)`: the
core's small-signal circuit about its operating point (Cdc, Cp, RF with Cgd, gm and ro as power
laws of the header current, Cout), the buffer as a gain with one pole into the 0.3 pF next stage, a
white noise current scaled with gm, one cubic term, and the trim bits decoded by a smooth
threshold; its supply current is the header's for the code decoded plus the rest. The model bench
(`model`) fits it at each corner away from where it is judged (finding R24) and compares it with
the transistors at the trimmed code (the CI run on 066450c, model against extracted (core), but
for the P1dB row):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain, transistors / model (dB) | 24.52 / 24.22 | 24.25 / 23.86 | 24.42 / 24.12 | 24.19 / 23.91 | 24.25 / 24.04 |
| gain_err_db (row model_gain, <= 1 dB) | 0.29 | 0.39 | 0.30 | 0.28 | 0.21 |
| Rin at g1, model against transistors (%) | 2.4 | 3.3 | 2.4 | 2.7 | 2.0 |
| (RF + ro)/(1 + gm ro) at 10 MHz, vcore held (%) | 1.01 | 0.97 | 1.23 | 0.85 | 1.01 |
| NF, transistors / model (dB) | 2.35 / 2.08 | 2.16 / 1.91 | 2.76 / 2.47 | 2.12 / 1.85 | 2.74 / 2.42 |
| IIP3, transistors (short run) / model (dBm) | -17.5 / -15.7 | -19.4 / -17.8 | -17.1 / -15.0 | -18.4 / -16.8 | -16.1 / -13.8 |
| P1dB at the input, model (dBm) | -26.4 | -28.2 | -25.6 | -27.4 | -24.5 |

Model against extracted (core), the model bench of the CI run on 066450c; P1dB from `make
model-records` (docs/model-records.md, model, committed in c859ec0, made before the macro was
drawn and not rerun). The transistors'
IIP3 here is the model bench's short two-tone run (400 and 405 MHz, 0.2 us window); the twotone
bench's full figures are in the performance table. Across the 16 codes at tt the model gives 21.6
to 25.7 dB of gain and 0.367 to 0.688 mA (docs/model-records.md, the same record).

The model's IIP3 reads 1.5 to 2.2 dB above the transistors' short two-tone run at every corner:
read its large-signal records with that offset (docs/model-records.md).

## 11. Views

`make views` collects under build/views: brume_lna.gds and brume_lna.lef (the drawn macro,
`layout/brume_lna.tcl`: the LEF with its 19 pins and obstructions), brume_lna.v (the macro's
behavioural Verilog, `views/brume_lna.v`: the register's function on the pins, reset code 8, lock,
the code applied only while PD is high or RST_N low, a floating PD read as power-down; the analog
pins and the supplies as wires; its Icarus test in tests/test_views.py), lna_core.gds and
lna_core.lef (the drawn core), lna.osdi (the compiled model), and lna_core_CORNER.s2p for tt,
ss_cold, ss_hot, ff_cold and ff_hot (the ac bench's ported die, extracted (core): port 1 at the
module input, port 2 on RFOUT through a DC block with the 0.3 pF across RFOUT; 1 MHz to 5 GHz,
50 ohm; written by scikit-rf, `brume_lna/views.py`). `make views` was not run for this datasheet.

## 12. What is not met

`signoff run signoff/brume_lna.toml` ends **SIGNOFF OPEN** in the CI run on 066450c, on the row
vterm alone: every binding row of the specification is met at every corner, on the extracted core
and the extracted macro, and so is the project's row vterm_own; the project's row vterm is missed
at every corner, out of reach, and stands in signoff/pending; the product is not signed off.
`signoff run signoff/brume_macro.toml` (DRC, LVS, LEF, the register's netlist rebuilt,
macro_gain, the fault trim_bits_reversed) and `signoff run signoff/lna_core.toml` (DRC, LVS, LEF,
core_gain, the fault header_bit0_on_g1) end SIGNOFF PASS. Open, as signoff/pending lists them:

- **The oxide bar over every thin-oxide device of the macro** (row vterm, findings R16, R26 and
  R36): 2.13 to 2.23 V over the five corners (2.19 V at tt) against 1.95 V (extracted (macro),
  the CI run on 066450c). At every corner the largest lies inside the register's sky130_fd_sc_hd
  cells, at a dfrtp_1 flip-flop's own reset edge. The kit's flip-flops, and its latches and muxes
  of sky130_fd_sc_hd, swing an inner node between two stacked devices 0.3 to 0.5 V past the rails
  at their own edges in the kit's models; the cells are the foundry's. Three recorded attempts on
  the register, docs/records/vterm/ (Yosys's mapping, 2.27 V; the flow's mapping drawn and
  extracted, 2.20 V in the full run on 3726b0e; the host's edges slowed tenfold, 2.32 V; all at
  tt; design notes, 22), each left it above 1.95 V: the row is out of reach, printed unmet with
  its best figure. The CI run reported "there is no file" for the row's out_of_reach, which then
  named the attempts as sentences (the row stayed open and pending); commit ad3f8bd names the
  three record files, and `signoff run signoff/brume_lna.toml --only spec` on it reads the row open with no such error (SIGNOFF PARTIAL, 21 of 22 spec items, vterm 2.2344 V at ff_cold).
- **The trim's code against the best code at ff_cold** (finding R12 asks for within one code): the
  code found at 27 C (6) is 2 codes from the code of least |S11| at ff_cold's own -20 C and 1.89 V
  (8); the other corners are within one. S11 at the code found is -21.2 dB there, so no row is at
  stake. Three recorded attempts (design notes, 14) left a gap of 2 at best.
- The receiver mixer behind the amplifier (the specification's later work) is not built.

Met, beside the open row: the macro's own devices hold the oxide bar (row vterm_own, finding
R36): its 425 thin-oxide devices outside the kit's standard cells reach 1.856, 1.768, 1.764, 1.944
and 1.942 V at tt, ss_cold, ss_hot, ff_cold and ff_hot (extracted (macro), the CI run on 066450c),
6 mV inside the bar at ff_cold, with the core's mend of design notes 25 (finding R37).

Known limits, written down here rather than as rows:
- The working of the match's lift (stretch row working_lift) is missed at ss_cold: 1.012 dB
  against 1 dB in the CI run on 066450c (it read 0.999 dB in the full run on 3726b0e); a stretch
  row, it gates nothing (design notes, 18).
- The model's IIP3 reads 1.5 to 2.2 dB better than the transistors'; a planted gm error of +20%
  moves its gain by only 0.54 dB (caught on Rin, a listed miss in tests/test_model.py).
- With CLK running in power-down the macro draws 12.794 uA at tt (the clocked bench on commit
  7ada73f) and 12.0 to 14.1 uA over the corners (the supply bench of the full run on 3726b0e),
  against the 0.5 uA row with the pins static: the port contract keeps CLK static in power-down
  but for the write.
- The whole bench's power-down figure, ipd_tail_ua_whole, is the entry tail 0.2 to 0.45 us after
  PD's rise, not a settled figure (finding R40); the row ipd is the supply bench's settled one.
- The records `make mc`, `make crossings`, `make model-records` and `make dcode`, and the gain,
  S11 and NF curves, were made before the macro was drawn whole and have not been rerun; the
  layout pictures were redrawn from the layouts of commit 927b3b6, the CI run's but for comments.
  `make views` and `make clocked` were not run for this datasheet.
