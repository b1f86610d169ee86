# brume-lna: design notes

Each design failure met while building the circuit, with its cause and its fix (or why it is still
open). Figures are schematic simulations; each names the run that gave it. `signoff sim` below is
short for `signoff sim signoff/brume_lna.toml BENCH --corner CORNER --samples 0`. Four kinds of run
were made by hand and are not kept in the project: the noise bench's deck rerun from its run folder
with a noise summary (`noise ... 1`, `print all`), a one-resistor `.noise` deck, a sizing deck of
the amplifier alone (an ideal header current, an ideal Cp, the real lna_buf) that swept the header
current, and (notes 9 to 14) copies of a bench's run deck as `signoff sim` left it (run.sp and
cells.spice) with one change applied (a Cp count, Lext, a device line), run with ngspice from the
same start-up file; figures from them say "hand copy". All figures are schematic.

## 1. Noise figure read 0.4 dB high: the source resistor was at 43.85 C
- Seen: `signoff sim ... noise --corner tt` read NF 4.27 dB where the noise summary of the same
  deck put the source resistor at 41% of the output noise, i.e. 3.9 dB.
- Cause: in ngspice 45 a resistor's instance `temp=16.85` gave the noise 4kTR of 43.85 C at circuit
  temperatures of -20, 27 and 85 C (the one-resistor deck): the instance value is taken
  as an offset from 27 C. The source was 27 K too hot, so the measured NF was low by
  10 log10(317/290) on the source's share, and the reported one, which assumes 290 K, high.
- Fix: `Rsrc ... temp={16.85-27}` in `benches/lib/die.spice`, which gave 16.85 C at all three
  temperatures; NF then read 4.12 dB at tt for the first amplifier (below).

## 2. First amplifier: NF 4.12 dB at tt, over the 4 dB row
- Seen: M1 160 um / 0.15 um, M2 160 um / 0.5 um, RF 2.5 kohm (l = 10 um): `signoff sim ... noise
  --corner tt` 4.12 dB. Noise summary of that deck, relative to the source: M1 0.65, M2 0.32, RF 0.23, follower 0.12, the follower's
  sink units 0.10, the nbias reference 0.09, Lext 0.07.
- Cause: RF's own term RF(1 + gm Rs')^2 / [Rs' (gm RF - 1)^2] and the transistors' term both fall
  as RF rises; 2.5 kohm was the gain-first choice. The buffer's noise is referred through only
  about 21 dB of EMF-to-RFOUT gain, so its sink and reference noise were not small.
- Fix: RF 4.9 kohm (l = 20 um), M1 and M2 320 um wide (more gm per current), nbias filtered by
  3 pF of MOS gate in `lna_buf` (pole near 10 MHz), sink units w 1 / l 3 um in strong inversion
  (one third of the sink's gm), follower 96 um. NF at tt: 2.94 dB (`signoff sim ... noise --corner tt`).
  The first cut's follower was 48 um wide; 96 um for less noise at RFOUT.

## 3. The trim barely moved the match above mid-code (finding R3 met in simulation)
- Seen (sizing deck, tt): with M1 at L = 0.15 um, Re(Z) at the pad rose only from 46.6 to 48.2 ohm
  between 0.36 and 0.52 mA of header current (codes 8 and 15); with RF at 4.9 kohm (l = 20 um) the search's
  Re(Gamma) was not even monotonic (`signoff sim ... match --corner tt`: -0.001 at code 8, -0.013
  at code 15).
- Cause: the gate capacitance at g1 rose with the current (2.85 to 2.97 pF) as fast as Rin fell
  (289 to 247 ohm); with Q near 2, Re = Rin/(1 + Q^2) then stays flat. At L = 0.15 um, ro1
  (2.8 kohm) is below RF, so Zo and with it Rin follow the current only weakly
  (d ln Rin / d ln I about -0.43 instead of -a).
- Fix: M1 at L = 0.2 um (0.25 um reached further but cost about 0.3 dB of NF in the sizing deck;
  a single 320 um nfet at 0.36 mA and 27 C, its drain noise over 4kT gm, gives gamma 1.25 at
  0.15 um and 1.67 at 0.25 um in the kit's model, by hand). At tt Re(Gamma) now runs -0.17 (code 0),
  -0.01 (code 8), +0.05 (code 15): monotonic, with the crossing near code 9 (`signoff sim ... match`).

## 4. The working of Rin: the simple formula is 50% off, and the complex one was not yet right
- Seen: simulated Rin at g1 is 300 ohm at tt where (RF + ro)/(1 + gm ro) gives 202 ohm.
- Cause: the output pole (finding R4): at 403 MHz Zo is set by the output capacitance, not ro.
- Open: the `match` bench's complex-Zo working, with Zo taken from the simulated core gain, is
  still about 200% off (row working_rin, a stretch row). At tt the core gain is Av = -4.3 + j9.5
  (the output pole lags it by 66 degrees), so RF/(1 - Av) gives only 1.08 mS of the 3.31 mS of
  input conductance at g1; the rest, 2.2 mS, is the Miller current of Cgd (about 93 fF for M1 and
  M2 together) through the imaginary part of Av. The working needs (RF || 1/jwCgd) with Cgd from
  a terminal measurement, as the plan's formula has it.
- Now: `match` reads no device names (an extraction renumbers them). gmn and gmp come from the
  operating points at the codes either side of the one found (the header's current step over the
  step of v(g1), and of v(vcore) - v(g2)); RF and Cf (g1 to out) from Re Y at g1 at 250 and
  650 MHz; ro and Cout from out's node equation there. A first try fitted gm, ro and Cout from
  the two frequencies alone: it predicted Rin within 0.14% but gave gm 2.3 mS and ro -10.9 kohm,
  since with Av known the node equation only fixes (gm - Yf)/(Yo + Yf): gm has to come from
  elsewhere (the DC steps). With them, at 403 MHz the working is within 0.5 to 1.1% at the five
  corners (working_rin), and ro comes out 5.8 to 6.6 kohm, Cout 0.33 pF, Cf 94 fF at tt.
- gmn, gmp and RF in cells/lna_amp.spice were first read on the schematic; the extracted core
  reads gmn 6.98 mS, gmp 4.19 mS and RF 17.9 kohm at tt, code 7 (`signoff sim ... match`).

## 5. At ff_hot the trim starved the amplifier: NF 4.73 dB (closed, note 7)
- Seen: `noise` at ff_hot trims to code 1 and reads 4.73 dB; forced to code 4, 6 and 8 it reads
  4.13, 3.85 and 3.64 dB (`signoff sim ... noise --corner ff_hot --at force_code=N`).
- Cause: at the fast corners the MIM capacitance is low (-11%), RF low (-15%) and gm high, and all
  three raise the real part at the pad; the search answers by lowering the current. Hot, the
  transistors' noise is up (gamma 1.63 at 85 C against 1.25 at 27 C for M1), so the low current
  costs more there than at ff_cold (3.17 dB at code 1).
- Centring tt at code 11 instead of 9 (Cp 22.7 um) moved ff_hot only to code 3 (4.33 dB) and took
  idd at tt to 0.574 mA, so the centre stays at code 9 as the plan asks. The row is pending.
- Closed by the trim's new decision statistic and the PTAT reference (notes 7 and 8): ff_hot now
  trims to code 6 and reads 3.50 dB with RF 4.9 kohm, 2.68 dB in the present design.

## 6. Trim search in ngspice control: vectors do not cross plots
- Seen: the first search lost its code after the first `ac` (`&trial: no such variable`).
- Cause: a `let` vector lives in the plot that was current; each analysis makes a new plot.
- Fix: the search keeps its state in control variables (`set code = ...`).

## 7. The sign test found |Z| = 50 ohm, not the best match (findings R11, R21)
- Seen (review): Re(Gamma) < 0 is |Z| < 50 ohm; Gamma moves along a slanted line as the code
  steps, so ff_hot stopped at code 1 and the ss corners ran to 15.
- Fix: `benches/lib/trim_search.ctl` keeps the bit while D = (Re S11 + Im S11)/sqrt(2) < 0, S11 =
  v(modin) - 1 at the module input, computed in `.control`. With the PTAT reference (note 8)
  and the estimated layout loads (note 9), codes were tt 9, ss_cold 9, ss_hot 9, ff_cold 8,
  ff_hot 8 (`signoff sim ... ac` at each corner, Cp 20 units, Lext 45.6 nH).

## 8. IBIAS did not follow temperature (finding R12)
- Fix: the bench's reference is a B-source of `temper`, 10 uA x T/300.15 K, in
  `benches/lib/parts.spice`. The search prints ibias_trim_ua at its `option temp=27` and ac prints
  ibias_ua at the corner: 9.93 uA at 27 C (the 1:1 mirror's error), 8.22 uA at ss_cold, 11.76 uA
  at ss_hot, 12.03 uA at ff_hot, so the source follows the search's temperature.

## 9. No room for the layout's parasitics (finding R13)
- The MIM model holds no bottom plate. Estimated from the kit's Magic extraction rules (met3 to
  substrate 12.4 aF/um2, 41 aF/um of edge): Cdc's 11 met3 plates 0.19 pF on g1, Cg2's 3 plates
  51 fF on g2, Cc's 10 fF on fg; wiring estimates raised to 25 fF (g1), 15 fF (g2), 40 fF (out),
  30 fF (vcore). Every one is a Cw* capacitor with its basis in a comment.
- Seen: with them, Cp 20 units and Lext 45.6 nH, ss_cold and ss_hot read S11 -11.4 and -11.5 dB
  (`signoff sim ... ac`), though still trimmed to code 9.
- Fix (hand copies of the ac deck over Cp 14 to 23 units and Lext 38 to 53 nH): Cp 16 units and
  Lext 47.5 nH gave codes 8, 9, 9, 6, 6 and S11 -17.4 dB or better at the five corners; NF then
  2.98 dB at tt, 3.46 dB at ss_hot, 3.50 dB at ff_hot (`signoff sim ... noise`).

## 10. The clamp diodes held the transient at picosecond steps
- Seen: `signoff sim ... whole --corner ff_cold` ran for 25 minutes without ending; a hand copy
  of 0.1 us of it took 154 s and 19834 points, with 2 to 3 mV of broadband ripple at out and RFOUT
  that tightening reltol from 1e-4 to 1e-6 cut to 0.56 mV: numerical, not a circuit signal.
- Cause: the kit's diode subcircuits (diode_pw2nd_05v5, diode_pd2nw_05v5) set a series resistance
  rs_int of about 1e-9 ohm, an internal node of about 1e9 S per diode at g1.
- Fix: rs_int=0 on the clamp's 8 units, as the kit's own ESD diode wrappers set it. The same 0.1 us
  then took 0.66 s and 108 points with no ripple, and the whole bench takes about 6 s a corner. The
  clamp's capacitance is 17 fF at tt (14 to 19 fF over the corners), from tests/cases/clamp_cap.sp.
- Seen again on the drawn core: the extraction writes the diodes as the kit's subcircuits with
  area and perim only, so rs_int fell back to its default and the extracted `supply` bench at tt
  ran for over 20 minutes without ending; the same extracted deck with rs_int=0 added by hand
  to its eight diode lines ran in 8 s (idd 0.518 mA).
- Fix: the clamp is now MOS (4 gate-grounded nfets to VSS, 4 gate-to-VDD pfets to VDD, each
  w 2 l 0.5), which clamps by its channel as well as its drain junction and has no such node:
  9.6 fF at g1 at tt, 8.7 to 10.6 fF over the corners (tests/test_clamp.py).

## 11. The whole bench started from a powered circuit
- Seen: the transient's operating point took Vdd's dc value ({vdd}, left by the search), so the
  circuit began powered, and the supply dropped to 0 V at the first step before its ramp.
- Fix: `alter vdd dc=0` before the transient in `benches/whole.sp`, so the ramp starts from 0 V.

## 12. Waking overstressed the follower's gate (finding R16)
- Seen: whole now prints vterm_max_v, the largest gate-to-source, drain or bulk voltage of the
  devices on fg, g1, g2 and out. First cut (Rb 60 kohm to pdb): 2.23 V at ff_cold, fg to VSS,
  0.2 us after PD's release: out overshoots to 1.05 V while the amplifier's self-bias settles,
  and Cc passes the step to fg, already at VDD.
- Tried (hand copies of the whole deck at ff_cold, RF 4.9 kohm): pbias decap x2 and x4, 2.18 and
  2.21 V (the header only wakes later); Rb 10 kohm, 2.08 V; Rb 150, 200 and 300 kohm (a slower
  fg), 1.97, 1.90 and 1.90 V. Rb 300 kohm held at RF 4.9 kohm, but with RF 17.7 kohm (note 13) the
  self-bias settles through RF into Cdc and the source, out rises to 1.7 V (near vcore) for about
  0.1 us, and fg read 1.96 V at tt (RF 9.7 kohm: 1.96 V at ss_cold): a race between two time
  constants, not a design.
- Tried: Rb returned to a late copy of pdb (about 1 us later) with no hold: fg stays at VSS during
  the overshoot, but out's fall afterwards pulls fg 0.4 V below VSS (fg to VDD 2.29 V at tt).
- Fix: an ordered wake in lna_buf. fg is held at VSS by a switch (XFH, w 2 um) until pdl falls,
  about 1 us after PD's release or the supply's ramp (a 0.45 uA pull-up charging 0.8 pF of gate,
  emptied at once in power-down), and Rb returns to pdbl; out's steps reach fg some 30-fold
  smaller. vterm_max_v: 1.82 V at tt, 1.72 and 1.73 V at ss, 1.90 and 1.91 V at ff (there it is
  fg to VSS in operation, VDD plus the tone); startup 0.72 to 1.57 us, wake 0.83 to 1.70 us; gain
  unchanged (`signoff sim ... whole` at each corner).

## 13. The noise figure's stretch row, 2.5 dB at tt
- Seen: 2.98 dB at tt after note 9 (Cp 16, Lext 47.5 nH, RF 4.9 kohm). Noise summary (hand copy
  of the noise deck), relative to the source: M1 0.43, M2 0.23, RF 0.12, the follower 0.09, Lext's
  loss 0.085, the sink 0.027. Forcing codes 4, 8, 12 and 15 at tt gave 3.39, 2.98, 2.72 and
  2.57 dB: current alone (0.66 mA at code 15) does not reach 2.5 dB within the supply row.
- Attempt 1 (hand copies of ac and noise, re-centred): M2 480 um wide with a fourth Cg2 unit,
  Cp 13, Lext 48.5 nH: 2.94 dB at tt, 0.65 dB less gain. Not kept.
- Attempt 2: RF longer. l 24 um (5.9 kohm), Cp 15, Lext 49.5: 2.83 dB, IIP3 -19.8 dBm; l 28 um
  (6.9 kohm), Cp 13, Lext 50: 2.65 dB, IIP3 -20.0 dBm at tt (the IIP3 stretch row at its limit).
  At 403 MHz Zo is set by the output capacitance, so RF lifts Rin (and the match's lift) while
  the core gain hardly moves: the transistors' noise referred to the source falls as 1/(gm*Rin).
- Attempt 3: the buffer's sink 18 units instead of 15 (IIP3 at tt -20.0 to -18.4 dBm, RF 6.9
  kohm, idd +0.03 mA), then RF l 32, 40, 50 and 70 um: 2.56, 2.44, 2.34 and 2.23 dB at tt, IIP3
  -18.6 to -19.0 dBm, S11 -17.7 dB or better at every corner. With Lext at 0.95x and 1.05x of
  54 nH the trim still reached S11 -16.1 dB or better (hand copies of ac, four outer corners).
- Kept: RF l 70 um (17.7 kohm), sink 18 units, Cp 10 units, Lext 54 nH (note 14). NF 2.27 dB at
  tt, 2.06 to 2.68 dB at the other corners (`signoff sim ... noise`); the stretch row is met at
  tt. Noise summary at tt now: M1 0.28, M2 0.17, Lext's loss 0.10, the follower 0.06, RF 0.04.

## 14. The code found lies up to 3 codes from the best one (finding R12's check)
- Seen: `match` prints best_code, the code of least |S11| at the corner's own temperature and
  supply. With RF 17.7 kohm, Cp 10 and Lext 53 nH the gaps were 0, 1, 0, 3, 2 (tt, ss_cold,
  ss_hot, ff_cold, ff_hot); with the RF 4.9 kohm design of note 9 they had been 1, 3, 1, 2, 2.
- Cause: D's sign test is the line through the origin at 135 degrees; it meets Gamma's trajectory
  at its point of least |Gamma| only where the trajectory runs at 45 degrees. The trajectories (a
  hand copy of match printing S11 at all codes) run at 63 degrees at tt, 48 to 52 at ss and 72 to
  75 at ff, and miss the origin by |Gamma| 0.06 to 0.09 at the outer corners, so at ff the
  crossing falls two codes short. The temperature's own share is at most one code (PTAT).
- Tried (hand copies of match, five corners): Cp 10 with Lext 52, 53.5 and 54 nH, Cp 9 with 54
  and 56, Cp 11 with 51.5, 52.3, 53 and 55: the largest gap is 2 at best. Kept Cp 10, Lext 54 nH:
  gaps 0, 1, 0, 2, 1, S11 -19.3 dB or better at the code found, tt at code 7.
- On the extraction (Cp 9 units, Lext 54 nH; `signoff sim ... match`, five corners): gaps 0, 1,
  0, 2, 1, S11 -19.6 dB or better at the code found. After these three attempts (RF 4.9 against
  17.7 kohm, the schematic's Cp and Lext, the extraction's Cp) the gap at ff_cold is 2 at best:
  pending (trim_best_code), S11 -21.2 dB at the code found there.

## 15. The wake figure never settled at ss_cold on the drawn core
- Seen: `signoff sim signoff/brume_lna.toml whole --corner ss_cold --samples 0` on the extracted
  core stopped with "the measure twake found nothing", and every row of the bench went unmeasured.
- Cause: after PD's release the supply current through the ideal source alternated sample to
  sample by +-2.7% (0.406 and 0.429 mA at 1 ns steps from 8.5 us on, a hand copy of the deck
  writing i(vdd)), while before PD it held within 0.01%: the trapezoidal rule's undamped ringing
  on a capacitive current into an ideal source. The 2% wake criterion could not be met; RFOUT
  itself had settled to 0.1% by 9.0 us.
- Fix: `.option method=gear` in `benches/whole.sp`. The same deck then gave wake 1.51 us at
  ss_cold and the ripple under 0.02%; at tt the tone's gain reads 24.19 dB against 24.39 dB with
  the trapezoidal rule (gear's damping of the 403 MHz tone; ac gives 24.55 dB), and the bench
  ran in 31 s against 40 s.

## 16. The planted fault rb_to_vdd caught nothing on the drawn core
- Seen: the CI run of the drawn core (`make test` on a fresh clone) ended SIGNOFF FAIL with
  "rb_to_vdd: no item of spec:ipd went from pass to fail": the patch changed Rb's line in
  cells/lna_buf.spice, but every bench now simulates the extraction of the GDS, which the patch
  did not touch.
- Fix: the patch makes the slip in the layout too (the strap from Rb's free end drawn onto XI1's
  source line, vdd, in place of XI2's drains), and the fault's entry in signoff/brume_lna.toml
  remakes the GDS in the copy (build = "make gds"). `signoff run signoff/brume_lna.toml --only
  faults`: caught, ipd 23.5 to 34.2 uA over the five corners.

## 17. A trim write while active overstressed the follower's gate
- Seen: the whole bench on the macro top, with the host's write (code 7 over the reset code 8,
  with lock, three 50 MHz clock edges) made while the amplifier ran: `signoff sim
  signoff/brume_lna.toml whole --corner tt --samples 0` (extracted core, register as kit cells)
  missed vterm with 2.05 V, fg to VSS, 70 ns after the write. A hand copy of that run's deck
  writing the DAC's nodes: pbias rose from 0.742 to 0.830 V within 10 ns of the clock edge, the
  supply current fell from 0.54 to 0.23 mA, out fell from 0.655 to 0.067 V and rebounded to
  0.81 V, and Cc carried the rebound onto fg, which sits at VDD.
- Cause: turning a bit on joins its gate line, at VDD, to pbias through the transmission gate;
  the line's charge (bits 0 to 2: 7 unit gates, 0.8 V) lands on pbias, whose only restoring
  current is the 10 uA reference, so every header unit, the fixed ones too, loses most of its
  current for some 100 ns. g1, held by Cdc, Cp and Cg2 through RF (about 0.8 us), cannot follow,
  and out swings with the current. More pbias decap in proportion (about 10 times, to keep the
  kick near 10 mV) would slow the wake tenfold; spreading the charge over a microsecond needs
  switches of megohms.
- Fix: the port contract. The host writes the code with PD high (the core's gate lines then all
  sit at VDD with pbias, so the write moves nothing), and the core wakes at the new code through
  the ordered wake of note 12. The whole bench now writes in power-down: vterm 1.82 V at tt,
  written code 7, locked, and the settling after the write (PD's fall to 2%) 1.23 us.

## 18. The working of the match's lift missed at ss (stretch row working_lift)
- Seen: the match bench's working of the gate's lift, sqrt(1 + Q^2) with Q = Im(Y)/Re(Y) of the
  chip's admittance at the pad, stood 1.46 and 1.22 dB off the simulated lift (|v(g1)|/Va) at
  ss_cold and ss_hot, 0.07 to 0.64 dB elsewhere (`signoff sim signoff/brume_lna.toml match
  --corner C --samples 0`, extracted, before this note).
- Cause: sqrt(1 + Q^2) is the lift of a matched, lossless section whose Q is the one that turns
  Rin into the source's 50 ohm. The pad's own Im/Re counts the pad-side reactance that Lext and
  the bondwire resonate, not the transformation, and at ss the trimmed chip's series-form
  resistance at the pad is not 50 ohm.
- Three forms of the working, each run at the five corners with the same runs:
  1. Q = Im(Y)/Re(Y) at the pad (the first form): 0.07 to 1.46 dB, missed at ss_cold and ss_hot.
  2. The L-section's Q from Rin/(1 + Q^2) = 50 ohm, Rin the parallel-form resistance at the pad:
     0.92 to 1.004 dB, a near-constant offset (Lext's Q of 30, the bondwire and Cdc take about
     0.9 dB that the lossless working leaves out), missed at ss_cold by 0.004 dB.
  3. The specification's own form, Q = w*Rin*Cp at the gate: Im(Y)/Re(Y) of the admittance at g1
     behind Cdc (the core's Rin in parallel with Cp, the clamp and the Miller capacitance):
     0.14 (tt), 1.00 (ss_cold: 0.999), 0.75 (ss_hot), 0.33 (ff_cold) and 0.46 dB (ff_hot).
- Fix: the bench now works the lift in the third form, the specification's, and prints the other
  two beside it (lift_work_lsec_db, lift_work_ypad_db). The row is met at every corner, at
  ss_cold with 0.0007 dB to spare: a stretch row, it gates nothing, and a draw of mismatch or a
  crossing may put it either side of 1 dB. The model bench's working of the same lift from its
  fitted parameters is printed beside its own (working_lift_error_db).

## 19. The model, the trim bench and the logic: failures met while building them
Each seen in a run of its own bench (`signoff sim signoff/brume_lna.toml BENCH --corner tt
--samples 0`, extracted, unless it says otherwise), and mended before the figures in the
datasheet were taken.
- Trim bench: `--at lext_scale=0.8` at tt printed code 7 and -31.831 dB, the nominal figures.
  Cause: the tester's deck included signoff's header before the surroundings, so
  parts.spice's later `.param lext_scale = 1` won. Fix: the header last; the same run then
  gave code 15, out of range.
- Model bench: die A (the transistors the model is compared with) trimmed to code 0 with S11
  -0.6 dB and 10.6 dB of gain against the ac bench's 24.55 dB. Cause: its board node `rfinb`
  was die B's RFIN. Fix: die A's node renamed.
- Model bench: the model's NF echoed a stale number (-0.61, the S11 figure). Cause: `destroy
  $curplot` after a one-point `.noise` without pts_per_summary left another plot current.
  Fix: one-point noise with pts_per_summary 1, as the noise bench does; the log check fails on
  any Error line, since ngspice still exits 0.
- Model bench: "device already exists": the bench's load Clb clashed with die B's 0.3 pF (Cl
  with tag b). Fix: renamed.
- Model: its IIP3 reads 1.5 to 2.2 dB above the transistors' short two-tone run at every corner
  (the cubic term is fitted on a block run with RFIN driven stiffly). Not mended: the record
  and the datasheet state the offset. A planted gm error of +20% moves the model's gain by only
  0.54 dB (the match's lift falls as the core's gain rises); it stays in tests/test_model.py as
  a listed miss.
- Flow: the first `flow` run exited 1 with "setup slack not found at both corners": the script's
  pattern missed the printed names (setup_slack_slow_ns). Fix: the pattern; tests cover it.
- Logic bench: `pre_osdi` in a start-up file is "no such command", and the run then stopped
  with "Unable to find definition of model lnamod". Fix: `osdi PATH`, as signoff writes it.
- Logic bench: with no .vvp, ngspice's d_cosim never exits and only logs "Unable to open".
  Fix: benches/logic.sh runs it under a 120 s timeout and reads its log.
- Whole bench on the macro top: signoff renames a probe such as xdut.xbuf.fg to the
  extraction's xdut.xbuf_fg only below an lna_core instanced in the deck itself; below the
  macro's xcore it did not, and every vterm measure found no vector. Fix: the deck names the
  extraction's nets (xmac.xcore.xbuf_fg), so it runs on the extracted core and not with
  --schematic; the deck says so.

## 20. A floating node in the ordered wake (finding R26)
- Seen (the review of the extracted macro, its whole bench with every device's terminals): the
  wake delay's pull-up, two pfets w 0.42 l 12 in series with both gates on pd, left their shared
  node nd1 alone between two devices switched at their gates; at PD's fall it reached -5.9 V,
  7.7 V across XDU1 at tt. The vterm row watched seven pairs on signal nodes and never saw it.
- Cause: BSIM4's quasi-static charge partition puts a gate's channel charge on its source and
  drain at once; on a node with a few femtofarads and no other path it swings volts outside the
  rails.
- Fix: one pull-up pfet (w 0.42 l 12, the bin the PD pin's pull-up uses), nw its drain; the
  delay halves to about 0.5 us, still five times the 0.1 us that out takes to settle. The layout
  drops the second device and runs XDU1's drain to the nw line above it (LVS matches). The
  whole bench's post (brume_lna/vterm.py) now lists every thin-oxide MOS device of the macro from
  the netlists that run simulates and takes the largest voltage across any pair of its terminals
  over the whole transient. On the extracted core beside the register's schematic cells
  (`signoff sim signoff/brume_lna.toml whole --corner tt --samples 0`), the core's 422 devices
  peak at 1.93 V (a DAC bit inverter's output at the code change in power-down), no node of the
  wake delay among the highest.

## 21. Code changes while the amplifier runs (findings R30 and R31)
- Seen (the review): a write of 7 over 8 while active took the follower's gate to 2.06 V at tt
  (note 17), and a reset of 50 ns while active to 2.11 V, the supply current swinging 0.25 to
  1.04 mA: the reset code turns bit 3's eight units on at once. Note 17's fix was a sentence of
  the port contract.
- Fix: rtl/lna_ctrl.sv drives trim[3:0] from four latches open only while pdc = PD or not RST_N
  is high, and pdc is the core's power-down (the core's pd port; the PD pin keeps its weak
  pull-up on the core's new pdpin port, so a floating pin still powers down). A write while
  active is held and applied at the next power-down; a reset powers the core down, the code goes
  to 8 there, and the core wakes through the ordered wake. The whole bench adds both: at tt
  (extracted core, register as schematic cells) the trim pins hold 8 after the active write and
  show the written 7 after the next power-down, the reset while active leaves 8 on the pins and
  the core back within 2% of code 8's current and level 0.77 us after RST_N's rise (the full
  run on commit 3726b0e; a first reading of 1.94 us at every corner was WE's edge of the next
  write, which the measure now stops short of), and the
  tone's gain is 24.19 dB.

## 22. The oxide bar over every device: the register's kit cells swing outside the rails
- Seen: with the bar taken over every thin-oxide MOS device of the macro (note 20), the whole
  bench on the extracted macro reads 2.20 V at tt and 2.13 to 2.24 V over the five corners
  (`signoff run signoff/brume_lna.toml` on commit 3726b0e, brume_lna's layout key), every time
  inside the trim register's sky130_fd_sc_hd cells: a node between two stacked devices of a
  flip-flop, latch or mux swings 0.3 to 0.5 V beyond a rail at the cell's own clock, reset or
  enable edge (tt, the first whole run on the macro, `signoff sim ... whole --corner tt`: a
  dfrtp_1's inner node at -0.40 V while its neighbour stands at 1.81 V, 2.8 ns after RST_N's
  fall; such nodes reached -0.53 V and 2.13 V). In the same full run the core's own 398 devices
  read 1.91 V at tt, 1.85 and 1.81 V at ss_cold and ss_hot, 2.00 and 1.99 V at ff_cold and
  ff_hot: lna_pd's output pdi and the PD pull-up's middle node overshoot VDD by about 0.1 V on
  the register's pdc edge (0.2 ns) and on the PD pin's.
- Cause: the kit's cell netlists charge those inner nodes with BSIM4's quasi-static partition of
  the channel charge (the mechanism of note 20), and the nodes' junctions clamp them near half a
  volt past the rail. The cells are the kit's; the register's function needs flip-flops, latches
  and a write mux, and every sky130_fd_sc_hd cell of those kinds has such stacks.
- Three recorded attempts, each leaving the register above 1.95 V at tt:
  1. The register as Yosys mapped it (15 cells, the kit's schematics, no buffers): 2.27 V
     (`signoff sim ... whole --corner tt`, extracted core beside the cells).
  2. The stock flow's mapping (40 cells, port buffers and clock tree), drawn and extracted with
     the macro: 2.20 V.
  3. The host's pin edges slowed from 1 to 10 ns (a deck of the register alone, its flow netlist
     as the kit's schematics, the whole bench's pin sequence, ngspice with signoff's start-up
     file; hand copy): 2.32 V against 2.35 V with 1 ns edges. The port buffers and the cells'
     own inverters make the inner edges whatever the pins do.
- Not mended: the row vterm keeps its limit and stands in signoff/pending with these three
  attempts as its out_of_reach (finding R36), each a record file in docs/records/vterm/. Written
  first as three sentences, they made signoff report "there is no file" for each (the CI run on
  066450c; the row stayed open): out_of_reach names record files. Fixed in commit ad3f8bd;
  `signoff run signoff/brume_lna.toml --only spec` then read the row open with no error. The whole bench prints the core's and the
  register's figures apart (vterm_core_v, vterm_ctrl_v) beside the row's, and vterm_own_v over
  every device outside the kit's standard cells, which the row vterm_own holds at 1.95 V (note 25).

## 23. The power-down current at ss: a hold buffer of the kit that leaks
- Seen: the first full run on the drawn macro (`signoff run signoff/brume_lna.toml`, brume_lna's
  layout key, the flow's register of 40 cells) missed ipd at ss_hot with 2.48 uA, and read
  0.39 uA at ss_cold (tt 0.0029, ff_hot 0.0087 uA). The operating point in power-down drew the
  same 2.47 uA from VDD, so it was no settling tail. The register alone in power-down, its flow
  netlist as the kit's schematics (a hand deck at the ss corner, 1.71 V): 2.47 uA at 85 C and
  1.08 uA at 27 C, against 0.4 to 0.7 nA at tt.
- Cause: each of the four sky130_fd_sc_hd__dlygate4sd3_1 cells that the flow had put in for hold
  draws 0.62 uA at ss and 85 C whatever its input, in the kit's models; every other cell of the
  register, and the other delay cells (dlygate4sd1_1, dlygate4sd2_1, dlymetal6s2s_1 to 6s6s_1),
  about 10 pA (one op run of each cell alone, inputs high and low).
- Fix: dlygate4sd3_1 in the flow's DONT_USE_CELLS; the hold fixes are now buf_2 cells (hold
  slack 0.87 ns slow, 0.11 ns fast; setup 4.02 and 5.10 ns), the register alone at ss and 85 C
  draws 0.42 nA, and cells/lna_ctrl.spice and the macro's layout follow (make cells, make gds).

## 24. Failures met building the macro's benches
Each seen in a run of its own bench (`signoff sim signoff/brume_lna.toml BENCH --corner tt
--samples 0`, extracted) and mended before the full run.
- whole: the save list for every device terminal, written by a script and read with `source`
  in .control, made ngspice load the file as a new, empty circuit, and the transient then ran
  on it. Fix: the deck saves every node (ngspice's default) and writes whole.raw; the post reads
  the terminals it needs (613 MB at tt on the extracted macro, full run on 3726b0e).
- whole: reset_wake_us read 1.94 us at every corner. Cause: its window ran to 9.0 us, and WE's
  edge at 8.99 us draws a spike of the register's supply current. Fix: the window ends at
  8.95 us; 0.63 to 1.09 us in the full run.
- The fault rb_to_vdd was refused by signoff ("must say in its first lines that it is a
  deliberate test bug"): regenerating the patch for the one-device wake had written its diff
  over its own opening lines. Fix: the lines restored; caught in the full run.

## 25. The core's own devices past the oxide bar at the fast corners (findings R36, R37)
- Seen: in the full run on 3726b0e the core's devices read 2.00 V at ff_cold and 1.99 V at
  ff_hot. At every wake lna_pd's first inverter drove pdb up in 0.165 ns and its edge kicked pd
  (pdi at the core) through 8.5 fF of wire coupling and the overlap capacitance to 2.001 V for
  59 ps; at PD's fall the pull-up's middle node, between two series l=12 pfets, reached 1.98 to
  1.99 V for about 0.9 ns, the structure note 20 removed from the wake delay.
- Fix, in the schematic and the layout alike (commit 927b3b6): the PD pull-up is one pfet, w 0.42
  l 18 (no middle node; 0.61 uA from a pin driven low at tt, 0.42 to 0.86 uA over the corners;
  l 20 stops the ss model with 'Pclm is not positive'); 18 kohm of res_high_po in series with
  lna_pd's input slows its edge (0.69 to 0.97 ns more wake delay, 0.55 to 0.78 ns more on entry,
  no standby current); pdb's line runs 2.8 um from pd's with a vss shield between (8.5 to 1.0 fF).
  pd then peaks at 1.927 V at ff_cold.
- Three more causes came to the top once pd was mended (`signoff sim signoff/brume_lna.toml
  whole --corner C --samples 0`, the five corners, each round):
  - the DAC's g0 line rose 85 mV over VDD at the reset while active, kicked through 29 fF from g1
    beside it at 0.24 um. Fix: the channel lines in the order g0, pbias, g1, nbias, g2, g3, so that
    g0 and g1 each lie between slow lines;
  - each bit's t_b overshot VDD by 70 mV on the register's sub-nanosecond trim edge. Fix: a
    2 x 1 um nfet gate (about 20 fF) on each t_b;
  - IBIAS was pulled 72 mV under VSS in power-down by TRIM3's line in the macro top. Fix: a vss
    shield between them;
  - with those, the reset's wake took the follower's gate 73 mV under VSS at ff_cold, 1.963 V from
    XMF's drain. Fix: XFH, the gate's hold, w 2 to w 4.
- An attempt that failed: 26 kohm in series with each trim input, routed on parallel met4
  tracks: the high-impedance tracks coupled to each other and raised t0r's figure to 2.16 V.
  Removed.
- Since: vterm_own 1.856, 1.768, 1.764, 1.944 and 1.942 V at tt, ss_cold, ss_hot, ff_cold and
  ff_hot (the merged main's whole bench, `signoff sim signoff/brume_lna.toml whole --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`). The worst is a DAC pfet whose gate is the trim2
  line, which the register's port buffer drives 58 mV under VSS at the write in power-down: 6 mV
  inside the bar at ff_cold. The follower's gate-to-drain in the reset while active, read from
  the same bench's transients on commit 927b3b6 before the merge: 1.805, 1.716, 1.715, 1.937 and
  1.895 V.
- Failures met on the way: LVS shorted vdd and vss once lna_pd's new code reused the Tcl variable
  xr, which the core's placement reads later (new names); the via2/via3 stacks of the new lines
  missed met3's minimum area (0.7 x 0.36 um met3 pads); vterm_own first counted the register's
  devices, since the macro's extraction is flat and keeps no kit-cell subcircuit (the post reads
  the macro's schematic and places each extracted device by its nets' names; a device whose nets
  all lie at the macro's top level, such as the core's dummies and the register's decaps, counts
  as own, the strict side).

## 26. The macro's LEF let a chip's router in (finding R38)
- Seen: the LEF obstructed li1, met1 and met2 only below y = 215.5 um, so a router could run
  wires under Cdc, Cp and g1, the amplifier's input; met4 was open over the buffer and RFOUT and
  met5 right of x = 180.2 um; every pin was INOUT, and rfin, rfout and ibias USE SIGNAL.
- Fix: layout/brume_lna.tcl paints the kit's obstruction layers (obsli, obsm1 to obsm5) over the
  whole outline, each port's box cut out on its layer, in a cell placed after the GDS is written,
  so no obstruction reaches the GDS; each port carries its class and use. Three failures on the
  way: painting did nothing, since the kit's tech locks those layers (`tech unlock`); `lef write`
  wrote the obstruction cell, which `getcell` had selected (`select clear`); `-hide` left spacing
  halos round the pins, so the outline was not closed (`-pinonly`). tests/test_lef.py
  (`make leftest`, after `make gds`) checks the built LEF.

## 27. CI over its time budget, and `make run` failing on a pending row (findings R39, R40, R42)
- Seen: CI took 2062 s and 131 CPU-minutes on 8 cores. supply carried a clocked power-down window
  (100 CLK cycles, no row) at a 2 ns step, 441 s at tt, and the fault rb_to_vdd reran it at five
  corners; whole wrote 610 MB a corner, ngspice's default save keeping each BSIM4 device's three
  inner body nodes (3768 of 4158 vectors) and the search die; whole's 1 ns step took about 1000
  points a microsecond in settled stretches.
- Fix: the clocked window is a bench of its own (clocked, no row, `make clocked`); supply ends at
  6 us with a 10 ns maximum step and KLU (57 to 68 s a corner, the same windows); whole saves only
  the terminal nets of the macro's thin-oxide devices (brume_lna/save_nets.py lists them from the
  netlists the run simulates) and the vectors its measures read (230 vectors, 15 MB), with a
  10 ns maximum step and KLU (257 s at tt, was 522 s); twotone and the model's two-tone run with
  KLU. Figures before and after at tt (and whole at ss_cold): the same to the fourth digit but
  gain_pp_db (-0.02 dB, from KLU) and ipd_ua (below).
- A sourced save list ran the transient on an empty circuit: `source` of a control-only file
  loads it as a new circuit (note 24). Fix: `remcirc` after `source`, and the list saved through
  the alias `keep`.
- ipd_ua moves a few percent with the step or the solver (2.76, 2.86 and 2.68 nA at tt; 8.87 and
  9.08 nA at ff_hot): the trapezoidal rule rings the supply current by about 11 uA sample to
  sample in power-down and the pins' currents, counted as magnitudes, rectify part of it. That is
  the figure's uncertainty against the 0.5 uA limit; the method is kept.
- whole's ipd_ua_whole was read 0.2 to 0.45 us after PD's rise, on a tail (117 to 47 nA at tt):
  now named ipd_tail_ua_whole, the entry tail; the settled figure is supply's ipd_ua (R40).
- `make run` ended in an error because vterm, a row on the pending list, was missed: the recipe
  failed on signoff sim's exit status, which is 1 for any miss. Fix: brume_lna/run_verdict.py
  judges the misses against signoff/pending (R42).
- `make run` took 5 min 40 s from a fresh clone on 8 cores (commit 3b17538, before this fix): the
  register's flow (112 s with the core's benches beside it) and then whole (224 s), whose tone,
  0.4 us from 12.1 us, took 4681 of its 8239 time points at gear's error control. The tone's gain
  settles within five cycles: over 30-cycle windows from 5 to 70 cycles after its start it moves
  by 0.003 dB at most at every corner (the five corners' whole transients of the merged main).
  Fix: the tone runs 100 cycles (12.1 to 12.35 us), its gain still over the last 90; the core's
  benches in `make run` run at a lower priority (nice), so that the flow and whole keep their cores.
- `make -n run` ran the benches for real: GNU make executes recipe lines that hold $(MAKE) even
  under -n.

## Layout

The core is drawn by one Magic Tcl script, `layout/lna_core.tcl`, from the kit's device
generators placed by hand coordinates: four block cells (lna_amp, lna_dac, lna_buf, lna_pd, as in
the schematic) under the top cell lna_core, wires as boxes and vias. Every count (Cp, Cdc and Cg2
units, clamp units, decap and filter gates, fingers, header units, sink units, resistor segments)
is a variable at the top of the script; the floorplan follows them (tried on copies: Cp 9 to 25,
Cdc 13 with Cg2 4, fixed header units 7 and 9, sink 18, decap 15 all passed DRC and LVS), and the
few it does not stretch for stop the script with a message. `make layout` writes
build/layout/lna_core.gds and .lef (about 2 s) and redraws `docs/img/layout.png` with
`layout/png.py`; `make test` builds the GDS and LEF (`make gds`) before `signoff run`. The drawn
core has no estimated wire loads any more: the Cw* capacitors are gone from cells/lna_amp.spice
and cells/lna_buf.spice (the schematic alone at tt now trims to code 8, not 9).

![Drawn core, the layout itself (no simulation): make layout, layout/png.py on build/layout/lna_core.gds from layout/lna_core.tcl as committed with the picture](img/layout.png)

- Size 222.00 x 278.15 um, 0.0617 mm² (budget 0.09). The amp takes the left: the Cdc array (11
  stacked pairs, 4 x 3) at the top with rfin on its met4 bus, under it the g1 met4 bus, Cp (9
  units) and the Cg2 row, then M1, RF (two segments of 35 um in
  series between dummies, so that both heads lie at its top, by M1's gate bar), the
  clamp (4 nfet and 4 pfet units of w 2 l 0.5, each in its ring, the rings abutting), M2, Rg2 and
  the decap. The DAC lies under the amp's left half, the buffer (with its ordered-wake devices)
  right of the amp with its input at the height of the amp's out, the pd block under the buffer.
- Matching: the header is a common-centroid array of 5 x 5 slots (one 9-finger unit each; the
  Iref diode and the nbias copy split in halves of 2 fingers in one point-symmetric pair of
  slots), every group point-symmetric about the middle slot, which takes bit 0; a dummy unit
  closes each row at both ends, all in one n-well ring with an n-tap strip in each channel. The
  script prints the map (rows top first: g3 pbias g1 g3 pbias / g2 g2 refb g3 g3 / pbias pbias g0
  pbias pbias / g3 g3 refa g2 g2 / pbias g3 g1 pbias g3). M1, M2 and the follower each have a
  shorted dummy finger at both ends; RF, Rg2 (8 segments of 14.75 um) and Rb (4 of 15 um) have a
  dummy segment at both ends on their ring; every device sits in a guard ring.
- Stacked Cdc: each m3_1 unit (met3 g1 under met4 rfin) carries a mirrored m3_2 (met4 rfin under
  met5 g1) set 2.275 um west, so that its capm2 lies 0.2 um off the m3_1's capm and 1.36 um from
  the m3_1's bottom-plate strip (cap2m.11 asks 1.34 um; an exact stack gives 1.16). Each m5 plate
  drops through via4 onto its unit's strip, which carries g1.
- `signoff run signoff/lna_core.toml` (about 20 s): SIGNOFF PASS. DRC no violation, LVS match
  (148 devices and 11 ports on commit 3726b0e, with the single wake pull-up and pdpin; 149 and 10
  before), the LEF check passed (222 by 278.15 um); row core_gain on
  the extraction 24.55 dB (tt) to 24.28 dB (ff_hot) against 16 dB; lna_core.wiring_fF 4022 fF.
- Planted fault header_bit0_on_g1 (`tests/faults/header_bit0_on_g1.patch`: bit 0's unit drawn on
  the bit-1 gate line), applied by the same run to a copy: caught by lvs ("pfet_01v8: 30 in the
  layout, 31 in the schematic ... unmatched nets of the schematic: vcore, xdac/g0, xdac/g1").
- The extraction moves the match: of the wiring at g1, most lies across Cdc (Magic's plate
  parasitics on its 40 pF), with Cdc's met3 bottom plates over the substrate and Magic's addition
  on Cp to vss. The first drawing (Cp 20 units, Lext 45.6 nH, the schematic's estimated loads
  removed) trimmed to code 15 at tt with S11 -13.3 dB and idd 0.659 mA; re-centring by count on
  copies (Cp 16, 15, 14, 13: codes 13, 11, 8, 6) then with the noise work of note 13 (RF 17.7
  kohm, Lext 54 nH) settled on Cp 9 units. The extracted core now trims to codes 7, 7, 7, 6, 6
  (tt, ss_cold, ss_hot, ff_cold, ff_hot) with idd 0.518 mA at tt (the README's table).

The macro top is drawn by `layout/brume_lna.tcl` (cells/brume_lna.spice): the drawn core
lna_core and the trim register lna_ctrl as the stock flow routed it (flow/run.sh, its 6_final.gds
copied to build/layout/lna_ctrl.gds), both read as GDS and copied to the output unchanged, placed
by hand coordinates and joined by hand-drawn wires, every port of brume_lna on the macro's boundary
and labelled in the top cell; no router. It runs in build/layout after lna_core.tcl:
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
../../layout/brume_lna.tcl`, writing brume_lna.gds and brume_lna.lef.

- Floorplan: the core (222 x 278.15) at (6, 49.52); the register (its die, 80.04 x 43.52) under
  the core at (105.69, 0), right of the core's t0..t3 and ibias, its bottom edge on the macro's;
  the macro 228 x 327.67. The script checks each block against what it expects: the core's fixed
  box, the register's drawing from its die's lower left corner up to its top edge's pins.
- The core's pins (its own um, from layout/lna_core.tcl): met2 stubs 0.36 wide on its bottom edge
  (y 0 to 0.5), rfout met3 at its right edge, rfin met4 at its top left, vdd (met4) and vss (met3)
  on its left edge. The register's pins: their boxes on the macro from the flow's own pin
  constraint file (flow/lna_ctrl_pins.tcl).
- trim0..trim3 and ibias: met2 lines from the core's t0..t3 and ibias straight down, left of the
  register, to the macro's bottom edge; the register's trim pins (its left edge) reach them on
  met3. A vss shield runs between ibias and trim3 down to the VSS met5 wire (note 25: trim3's
  edges kicked ibias 72 mV under VSS in power-down).
- pdc: the register's pin up to the core's pd (one met2 box over both); the register's pd up to
  the core's pdpin (met2); PD from the bottom edge right of the register, met2 up and met3 across
  to that line.
- clk, rst_n, we, lock, d0..d3 and locked: the register's own pins, on the bottom edge, labelled
  in the top cell.
- VSS (met3) and VDD (met4): the core's rails (left edge, y 70.5 to 73.5 of the core) out to the
  macro's left edge, then down its left side (VSS at x 0 to 2, VDD at 3 to 5) to met5 wires onto
  the register's met5 stripes (VSS 19.04 um and VDD 32.64 um up its die), via3 and via4 for VSS,
  via4 for VDD; the two labels on boxes of their own (failure 12 below).
- rfin: carried to the left edge on met4; rfout: the core's pin, already on the right edge.
- The LEF's obstructions (note 26): a cell of the kit's obstruction layers (li1 and met1 to met5)
  over the whole outline, each port's box cut out on its own layer, placed after the GDS is
  written, so that none of it reaches the GDS; the LEF is closed to a chip's router but for the
  ports.

Failures met while drawing, each mended:

1. Header units drawn 9 times too wide. Cause: the generator's w is the finger's width, and the
   first cells were given the schematic's total (w 18 for nf 9); the units overlapped (KLayout
   poly.2, licon, npc). Fix: w 2 for the 2 um fingers (the schematic keeps w as the total).
2. Header array: nwell.2a, nwell.4 and LU.3 (a p-diffusion more than 15 um from an n-tap).
   Cause: each generated unit had its own n-well and no tap. Fix: one n-well under the kit's
   guard-ring routine round the array, and an n-tap strip in every channel between rows.
3. m2.2 at the header ring: a via stack on the ring's side came 0.1 um from a row's vdd line.
   Fix: the ring meets each row's vdd line with a via1 where the line crosses it.
4. LVS of the DAC: 26 pfets against 21 and five stray nets. Cause: the rows' vdd lines stopped
   short of the right-end dummies' last stripe. Fix: the lines run past it.
5. met3.6 (minimum area) on the DAC's via2 pads while its rails were not drawn yet; gone with
   the rails.
6. LVS of the buffer: out shorted to pdb, and the follower's gate to its source. Cause: Rb drawn
   as 2 segments of 30 um (its count not yet the planned 4 of 15 um) reached down over the
   follower's out line, and its pdb strap crossed that line. Fix: 4 segments; Rb now stands above
   the sink column, whatever its count.
7. LVS of the buffer: "the device reaches the rest of its net only through the well or
   substrate". Cause: the via2 from the sink's ring ladder to the vss trunk was 0.26 um high, and
   the kit's via routine only warned and drew nothing. Fix: a 0.28 um via2; the script's via
   helper now stops with an error on any via under its minimum.
8. met1.2 in lna_pd: the inverter's gate riser 0.1 um from the pfet's source via. Fix: the riser
   0.25 um further out.
9. Counts tried on copies: with Cp at 9 units the vss trunk, kept 1.6 um inside the Cp sheet,
   moved left of RF's ring and the ring's stub no longer reached its via (met1.2 at the gap); at
   6 units the trunk fell among the clamps' wiring. Fix: the stub spans ring and trunk from
   either side; below 9 units the script stops with a message.
10. The clamp redrawn as MOS units (note 10): the extracted diodes lost rs_int=0 and stalled the
    transients. Each unit is now a w 2 l 0.5 device in its own ring, at a pitch of 2.1 um so
    that the rings abut.
11. The core's LEF: its vdd pin had no direction and no use. Cause: the vss (met3) and vdd
    (met4) labels stood on one box at the core's left edge (and at lna_amp's), and Magic's `port
    use` takes the single label under the box, so it failed with "Exactly one label may be
    present" and the script went on. Fix: each label on a box of its own over the same metal
    (`make gds`: no such message; `signoff run signoff/lna_core.toml --only drc,lvs,lef` passes,
    the LEF's vdd USE POWER).
12. The macro top (layout/brume_lna.tcl): the same shared-box trap for its vss and vdd labels,
    avoided there the same way; the flow's `place_pin -force_to_die_boundary` reports PPL-0070
    for every pin even where none moves, so the pin file gives each pin's centre inside the die
    and flow/run.sh fails if a pin lands elsewhere.

## Sizes and the figures behind the sources' comments

The cells' and benches' comments name each device's reason or each step in a few words; the
working and the figures behind them stand here, as the comments stated them. Figures are at tt
after the trim (code 7), from `signoff sim signoff/brume_lna.toml match --corner tt --samples 0`
unless another run is named; those marked extracted are on the drawn core.

- lna_amp, M1: W 320 um (32 x 10 um), L 0.2 um, gm/Id about 21 (moderate inversion), gmn 7.0 mS
  at code 7 (about 0.33 mA). L a little above the minimum raises ro1, so Zo is set by the output
  capacitance more than by ro and Rin follows 1/gm, which gives the trim its reach (note 3).
- lna_amp, M2: L 0.5 um for |Vt| near 1 V, so vcore = Vsg2 stands above out by M2's Vds: 0.43 V at
  tt, 0.37 V at ss_hot and ff_hot (extracted, trimmed code), about 0.2 V above saturation; W 320
  um for gm/Id about 12.5, gmp 4.2 mS, Cgg2 0.79 pF. A 480 um M2 is note 13's attempt 1.
- lna_amp, the extracted core at the same run: gmn 6.98 mS, gmp 4.19 mS, RF 17.9 kohm.
- lna_amp, RF: 17.7 kohm (49.6 squares at w 1.41 um plus heads), read back by the match bench. At
  403 MHz Zo (about 1 kohm) is set by the output capacitance, so the core gain, about gm*Zo,
  hardly moves with RF while Rin = (RF + Zo)/(1 + gm*Zo) rises with it (429 ohm): the match lifts
  the gate more and the transistors' noise referred to the source falls as 1/(gm*Rin). RF's own
  noise is 4% of the source's (note 13).
- lna_amp, Cg2: 5.45 pF (3 x 30 x 30 um), 7x Cgg2, so M2's gate sees 87% of the input. Rg2: about
  118 kohm (338 squares at w 0.35 um), corner with Cg2 at 0.25 MHz, under 0.1 dB of NF.
- lna_amp, Cp: 9 units of 7 x 7 um (98 fF each, 0.88 pF); one unit moves the crossing by about two
  codes, so re-centring changes a count, not a geometry (notes 9 and 14, Layout).
- lna_amp, clamp: 4 gate-grounded nfets and 4 gate-to-VDD pfets, w 2 l 0.5, off in operation; l 0.5
  keeps the pfets' leak at pA with 1.89 V across them in power-down. About 9.6 fF at g1 (note 10).
  The pad's primary protection is outside the macro, in the 0.25 pF pad model.
- lna_amp, Cdc: 40 pF (10 ohm at 403 MHz), 11 m3_1 cells with met3 bottom on g1 (Cp absorbs it)
  under 11 m3_2 cells. Decap: 12 nfet gates of 10 x 10 um, about 10 pF at 1.09 V, 40 ohm at
  403 MHz against M2's 1/gm of 220 ohm.
- lna_buf, Cc: 0.98 pF (22 x 22 um), about 17x fg's capacitance (Cgd, the bootstrapped Cgs, Rb and
  wire), so about 6% of the signal is lost; with Rb (about 60 kohm, 171 squares) the corner is
  2.7 MHz. RFOUT rests near VDD - Vgs(0.18 mA), about 1.0 V.
- lna_buf, ordered wake: XFH (about 2 kohm) attenuates out's steps at fg some 30-fold; the delay
  pull-up (w 0.42 l 12, about 0.9 uA) charges XCW (10 x 10 um, about 0.8 pF) in about 0.5 us, and
  XDN empties it at once in power-down, so the delay holds from a supply ramp as from PD (notes
  12 and 20). XFH, w 2 um, adds about 3 fF to fg and leaks pA to nA at ff_hot.
- lna_buf, follower: W 96 um (16 x 6 um), L 0.15 um, gm about 3.3 mS at 0.17 mA, output pole near
  1.3 GHz with 0.4 pF (note 2). Sink: 18 units of w 1 l 3, 0.18 mA at 27 C, Vov about 0.45 V, so
  its gm and noise at RFOUT stay low; it sets the follower's IM3 through x = w*CL*Vout/Isink
  (note 13, attempt 3). nbias filter: 4 gates of 10 x 10 um (about 3 pF) with the diode's 1/gm
  (about 5 kohm), a pole near 10 MHz. RFOUT's hold: w 1 um, under 2 fF.
- lna_dac: IBIAS flows from the pfet diode (4 unit fingers, Vsg 0.94 V at ff_hot to 1.15 V at
  ss_cold) through an nfet switch (Vgs 0.9 V or more, l 0.5 for a pA leak); a pfet half would be
  off at ss_cold. The header is 8 fixed + 1, 2, 4, 8 units of 9 fingers (w 2 l 0.5): 22.5 uA a unit
  at equal Vsd, 21.5 uA at tt (vcore 1.15 V), 0.17, 0.34 and 0.50 mA at codes 0, 8 and 15; the 23
  gates near 1.5 pF, ro about 0.45 Mohm a unit; at ss_cold, code 15, the current at Vsd 0.4 V is
  96% of that at 0.7 V. The pbias decap (92 x 4 um, about 2 pF) puts the pole near 7 MHz, the
  reference's noise 40 dB down at 403 MHz; 10 uA refills it at wake (99% in 0.27 us). The pull-up
  takes the header under 1% in 35 ns or less. Logic pfets at l 0.25 leak a few pA/um (40 nA/um at
  l 0.15, ff_hot). pbias sits mid-rail (0.56 to 0.95 V), hence the transmission gates.
- lna_pd: pdin (the register's pdc: the PD pin or a reset) -> pdb = not pdin -> pd = not pdb;
  power-down is pdin high. The PD pin itself (pdpin) goes to the register and carries the weak
  pull-up, so an open PD pin powers the macro down. The pull-up XPU is one pfet, w 0.42 l 18, gate
  on vss (never switched): a pin driven low draws 0.61 uA (0.42 to 0.86 uA over the corners), none
  in power-down (pin high, Vsd = 0); l 18 lies inside the kit's l 8 to 20.2 um bin, where the
  model passes BSIM's own parameter check at every corner (note 25). XRI, 18 kohm at tt (16.3
  kohm at ff_cold) into inverter 1's gates, slows its input so that pdb's edge does not kick pd
  past VDD through their coupling (note 25). Inverter 1 (pdb) drives the second inverter and
  about 2 pF of switch gates with 10-90% edges of 1.5 to 4.5 ns over the corners; its pfet is off
  in power-down with 1.89 V across it, hence l 0.25 (l 0.15 would leak about 40 nA/um at ff_hot),
  and 3x the nfet, so the rise is within 1.5x of the fall. Inverter 2 (pd) has the same sizes for
  about 2 pF (the buffer's output hold, the nbias pull-down, ...); its nfet is the one off in
  power-down, tens of pA at l 0.15. The whole cell in power-down at ff_hot: about 0.2 nA. Junction
  areas: xschem's finger formula, 0.29 um diffusion strips.
- lna_core: the ports as in the architecture's table, and pdpin. pd is the core's power-down (high
  = power-down; in the macro the register's pdc: PD or a reset), decoded inside by lna_pd into
  pdi/pdbi for every switch; pdpin is the PD pin's node, which carries lna_pd's pull-up. A bench
  of the core alone ties both to its PD driver.
- ac: die A is searched and then measured, gain at 403 MHz from Va = Vs/2 to RFOUT on its 0.3 pF
  and S11 from 401 to 406 MHz at the module input, with nothing but the next stage on RFOUT. Die B
  is the same core at the same code with S-parameter ports (port 1 at the module input, port 2 on
  RFOUT through a bench DC block), its own supply and reference, for K and |Delta| and the
  datasheet's two-port S11 (s11_2port_max_db, beside die A's s11_max_db). A decade grid from
  1 MHz ends at 4.73 GHz, so the 5 GHz point is a second sweep appended to sp.txt and the deck
  prints sp_stop_ghz.
- noise: ngspice leaves the integrated noise as the current plot after the spectrum, so the deck
  destroys it before writing the datasheet's curve. The input-referred noise is taken against the
  source's EMF (|EMF to RFOUT| from a one-point ac run), and the source resistor's own share,
  referred the same way, gives back its noise temperature (rsrc_temp_k), which must be 290 K.
- twotone: each tone's available power is -45 dBm into 50 ohm, Va = sqrt(2*50*10^(-7.5)) =
  1.778 mV, an EMF of 3.557 mV. The tones start at t = 0 from the trimmed operating point; the
  DFT window (0.3 to 1.3 us, one whole 1 MHz beat period) starts after the input network settles.
- match: prints d_code0 to d_code15 (D at each code), best_code (least |S11| at 403 MHz at the
  corner's own temperature and supply), code_gap and d_reversals (steps of code that lower D);
  then at the code found rin_error_pct and lift_error_db (note 4, note 18), the fitted figures
  (rf_fit_kohm, cf_fit_ff, gmn_ms, gmp_ms, ro_fit_kohm, cout_fit_ff), rin_simple_ohm = (RF + ro)/
  (1 + gm*ro), and the chip's impedance at the RFIN pin (zpad_re_ohm, zpad_im_ohm, q_pad; Cpad,
  a board part, not included). The fits read terminal runs only, none at 403 MHz, since a fit
  there would reproduce Rin by construction; gm at M2 counts k = (v(g2) - v(vcore))/v(g1), the
  divider of Cg2 and vcore's decap.
- logic (benches/logic.sp, logic.sh): d_cosim runs the RTL through the wrapper
  benches/logic/lna_ctrl_cosim.sv in Icarus; its trim outputs drive the model's t0..t3 through
  bridges at the supply level, and the host's writes and PD come from benches/logic/vectors.txt
  through 1 kohm drivers with 1 ns edges, the clock at 50 MHz the same way. At each checkpoint,
  18 ns after its row (8 ns after the edge that takes it), the deck reads the code back from the
  model's supply current, code = (I - i_buf)/i_unit - n_fixed, with the decoding's constants set
  in the deck (8 fixed units of 21.5 uA, 0.15 mA), and counts a failure where the code is not the
  one last legally written as of the last time pdc was high (within a quarter unit: an unknown
  output sits at half the supply and reads 7.5), or locked or pdc is wrong. The RTL has no
  corner: 1.8 V, ngspice's default temperature. logic.sh runs the plain Icarus reset test first
  (unknown_outputs, reset_failures) and prints on stdout only the figures; a missing tool, a
  failed compile, an ngspice error or a figure not found is a non-zero exit.
- lna_ctrl (rtl/lna_ctrl.sv): rst_n low (asynchronous) sets code 4'b1000, the DAC's mid-scale,
  and unlocks; nothing is kept across a reset. A rising clk with we while unlocked takes code <= d
  and locked <= lock; once locked, every write is refused until reset. pdc = pd | ~rst_n, and
  trim follows the code through a latch open only while pdc is high (note 21). Five flip-flops,
  four latches and the power-down gate.
- macro (benches/macro.sp, row macro_gain of signoff/brume_macro.toml): the drawn macro alone,
  extracted (cells/brume_lna.spice: the core and the register from one layout). An operating
  point alone would leave the register's state undefined, so PD is high and RST_N low through
  the operating point; RST_N rises at 0.1 us and PD falls at 0.2 us (1 ns edges), and the core
  wakes at the reset code 8. trim0..trim3 are read on the pins at 2.5 us (reset_code, expected 8);
  the tone starts at 2.6 us, and its gain from the available source voltage to RFOUT with its
  0.3 pF is taken over the last 90 cycles before 3.0 us. Around the macro (lib/macro.spice): its
  reference sink, the 50 ohm source, board and package, the next stage, and 1 kohm in series with
  each input pin.
- supply (benches/supply.sp): the supply current on the macro (cells/brume_lna.spice: the core and
  the trim register as kit-cell transistors), active after trim (idd_ma, and power_mw at the
  corner's VDD) and in power-down (ipd_ua, CLK static: the datasheet's pin condition), from one
  transient; the power-down current with CLK running (finding R5) is the clocked bench's. Counted:
  the macro's VDD and the currents its input pins draw from their drivers (PD, CLK, RST_N, WE,
  LOCK, D0 to D3, each as a magnitude). Not counted: the bench's reference supply and the IBIAS
  sink (the PTAT current comes from the IP's VDD through its diode and is in I(VDD) already), the
  source, and the search die, which finds the code at the operating point (lib/trim_search.ctl);
  the host writes it into the macro through the pins, D following the search die's trim drivers.
  Sequence (pins through 1 kohm with 1 ns edges): PD high and RST_N low through the operating
  point; RST_N rises at 0.1 us; the write at 0.3 us (D holds the code, WE and LOCK high 0.29 to
  0.31 us, CLK rising at 0.30, 0.32 and 0.34 us), in power-down as the port contract asks; PD
  falls at 0.5 us; idd over 2 to 3 us; PD rises at 3 us; ipd over 5 to 6 us with CLK, WE and D
  static, 2 us after PD's rise, on the power-down current's last tail (at tt 72 nA over 3.2 to
  3.45 us, 4.0 nA over 4.5 to 5 us, 3.1 and 2.6 nA over the window's two halves). The code the
  register holds is read on its pins at 2.5 us (written_code). Time step at most 10 ns (2 ns
  before): every edge is a breakpoint of its source and the step control resolves it; idd_ma the
  same to 5 digits at tt and ff_hot. ipd_ua moves a few percent with the step or the solver (note
  27; with gear integration 2.28 nA at tt). KLU solves the macro's matrix (the sparse solver is a
  fifth slower).
- clocked (benches/clocked.sp, `make clocked`): the supply current in power-down with CLK running
  at 50 MHz (ipd_clocked_ua, finding R5), on the same macro. A datasheet figure, held by no row:
  the port contract keeps CLK static in power-down but for the write, and supply's ipd_ua is taken
  so. Counted as in supply. Sequence: PD high through the whole run; RST_N low through the
  operating point, rising at 0.1 us; the write at 0.3 us as in supply; CLK at 50 MHz from 0.5 us;
  ipd_clocked over 1.5 to 2.5 us, after 50 cycles, as supply read it before (there at 7 to 8 us, 4
  us after PD's rise: the core's tail, a few nanoamperes then, is absent here, where the core never
  wakes). The code the register holds is read at 1.4 us. KLU, and supply's old 2 ns step.
- whole (benches/whole.sp): the whole macro in one transient: a 1 us supply ramp with reset held,
  start-up at the register's reset code, the trimmed code written through the pins with lock while
  PD is high, the wake at that code, then a 403 MHz tone. Two dies: the search die (lib/around.spice:
  lna_core with its trim pins on the bench's drivers, its own supply, reference and source, nothing
  on its RFOUT but the next stage) runs the production search at the operating point
  (lib/trim_search.ctl, 27 C and 1.8 V) and stays at the corner's supply and the code found. The
  measured die is the macro Xmac on its own supply vddm, reference, source and board: its register
  drives the core's trim, and it learns the code only through its pins, as the host writes it (D
  at vddm's present level where the bit is 1, static through the run; WE and LOCK high for each of
  the two writes). The transient's operating point takes Vddm's dc value, so the deck alters it to
  0 V and the pwl ramps it. Sequence (pins through 1 kohm with 1 ns edges):
  - 0 to 1 us: supply ramp 0 -> vdd; RST_N low through the operating point and the ramp, so the
    core is powered down (the register's pdc: PD or a reset);
  - 1.2 us: RST_N rises: the core wakes at the register's reset code, 8;
  - 3.0 to 3.4 us: settled at code 8: startup_us, from the supply reaching 95% (0.95 us) until the
    supply current and RFOUT's level stay within 2% of their values here; it includes the 0.25 us
    to RST_N's rise, before which the core is powered down;
  - 3.4 to 4.2 us: PD high: ipd_tail_ua_whole over 3.6 to 3.85 us, the power-down current's entry
    tail 0.2 us after PD's rise (finding R40: still falling there, from about 120 to 50 nA at tt;
    the settled power-down current is supply's ipd_ua, read 2 us after PD's rise). The host's write
    at 3.9 us, as the port contract recommends: D holds the code found, WE and LOCK high 3.89 to
    3.91 us, CLK at 50 MHz for three cycles (rising 3.90, 3.92, 3.94 us), static before and after;
    written_code and locked read on the pins at 4.1 us;
  - 4.2 us: PD falls: write_settle_us, from PD's fall until the supply current and RFOUT's level
    stay within 2% of their values at 6.6 to 7.0 us (the trimmed code);
  - 7.0 to 7.05 us: a reset while the amplifier runs (finding R31): the core powers down and the
    code goes to 8 in power-down; reset_active_code on the pins at 7.5 us; reset_wake_us from
    RST_N's rise until the current and level are back within 2% of code 8's, read up to 8.95 us
    (WE's edge at 8.99 us draws a spike of the register's supply current);
  - 9.0 us: a write while the amplifier runs (finding R30): the code found, with LOCK; the trim
    pins still hold 8 at 9.3 us (held_code);
  - 9.5 to 10.0 us: PD high: the latch opens and the written code reaches the DAC (applied_code at
    9.8 us); PD falls at 10.0 us and the core wakes at that code;
  - 12.1 to 12.35 us: the tone (Va = 0.5 mV, -56 dBm); gain over the last 90 cycles, after 10.7
    cycles (settled within 0.003 dB after 5 at every corner: note 27).

  The oxide bar (findings R16 and R26): the post (brume_lna.vterm) lists every thin-oxide MOS
  device of the macro Xmac from the netlists the run simulates (signoff's cells.spice, the deck
  and, for the register's cells where they are not extracted, the kit's standard-cell SPICE) and
  takes the largest voltage across any pair of terminals over the whole transient (vterm_max_v),
  naming the device in its log; it fails when a terminal's voltage was not saved. vterm_own_v is
  the same over the devices outside the kit's standard cells (finding R36). The transient saves
  just those terminal nets (brume_lna.save_nets lists them from the same netlists, after the
  search) and the vectors the measures read, and writes them to whole.raw (note 27). save_nets
  writes a control-only deck that sets save_nets; `source` loads it as a circuit of its own, which
  remcirc removes again; a failed listing leaves no file, and the failed source stops the run.
  `keep` is `save` under another name: ngspice takes the save lines of a .control block at load,
  before save_nets is set. Gear integration: note 15; KLU solves the two dies' matrix, at tt a sixth
  faster than the sparse solver with the same figures. Step at most 10 ns (1 ns before): every edge
  is a breakpoint of its source and the step control resolves it (the tone's window takes 4680
  points at either); the settled stretches need no finer grid (3451 points before the tone, 13700
  at 1 ns). At tt and ss_cold the same figures: codes, gains and currents to 4 digits, the settling
  times within 1.4 ns, the oxide figures within 0.7 mV; 40% of the time (ss_cold: 264 s against
  681 s).
- Bench library (benches/lib): die.spice is one die with its surroundings (around.spice: the 50 ohm
  source resistance at 290 K, note 1; board and package; the 0.3 pF next stage; the IBIAS sink on
  the bench's supply vb; 1 kohm in series with each logic pin), the trim drivers from drivers.spice
  or the deck's own. parts.spice holds the only ideal elements around the IP: at the module input
  Lext, lumped with Q = 30 at 403 MHz (series R = w0*L/30), then the bondwire (1 nH, 0.1 ohm) and
  the pad (0.25 pF at RFIN). Lext = 54 nH resonates the chip's input (53.4 - j150.8 ohm at the
  RFIN pin with Cpad across it; tt, code 7, extracted, `signoff sim ... match --corner tt`); it
  stays a single .param, the board's one centring knob beside Cp's unit count, and lext_scale is
  its tolerance (1 nominal; the crossings run 0.95 and 1.05 with Q still 30). The IBIAS reference
  is the host's PTAT sink of the port contract, 10 uA at 27 C (11.9 uA at 85 C, 8.4 uA at -20 C),
  a 1:1 mirror of w 2 l 1 nfets with real compliance, fed from the bench's own supply vb, not VDD;
  Bref reads the simulation's temperature, so at the trim search's 27 C it gives 10 uA, as the
  host's generator does at the tester.
- around.spice is one die's surroundings without its core: lib/die.spice includes it after the
  schematic core, the command bench trim after signoff's netlist of the core ($SIGNOFF_NETLIST),
  so that both run the same surroundings. The includer adds Vdd (the die's supply), Vsrc (the
  source's EMF at node src, `ac 2`), Vpd (the PD driver at node pdd) and the trim drivers Vt0..Vt3
  at nodes t0d..t3d (lib/drivers.spice, or its own). Vib carries the IBIAS pin's current (the
  host's PTAT sink), read as i(vib); Vpin the current into the RFIN pin. Rsrc's temp is
  16.85 - 27 since ngspice 45 makes a resistor's noise at its instance temp + 27 C, whatever the
  circuit's temperature (note 1).
- macro.spice is the surroundings of the measured macro (cells/brume_lna.spice) in the whole,
  supply and clocked benches, beside the search die of around.spice: its reference sink on its own
  bench supply vbm (the host's PTAT generator), the 50 ohm source from node srcm through the board
  and package, the 0.3 pF next stage on RFOUT, and 1 kohm in series with each input pin. The
  includer adds Vddm (the macro's supply, node vddm), Vsrcm (the source's EMF at srcm) and the pin
  drivers at nodes pdmd, rstmd, clkmd, wemd, lockmd and dm0d..dm3d. Vidm0..Vidm3 carry the D
  drivers' currents; the other drivers' currents are their own sources'.
- trim_search.ctl: the production search (brume_lna/trim.py) in a bench's .control, on the bench's
  own die (its supply and PTAT reference, no port on RFOUT), at the tester's 27 C and 1.8 V: MSB
  first from code 0, each bit kept while D = (Re S11 + Im S11)/sqrt(2) at 403 MHz at the module
  input is negative (note 7), then the corner's temperature and supply restored and the code
  applied at the corner's logic level. trim_end is 1 where the search ended on code 0 or 15 (at
  15 D was still negative: out of range; at 0 the crossing lies at or below code 1). A force_code
  of 0 to 15 skips the search (a review run, not a sign-off figure).
- tester.ctl: one measurement of the simulated production tester, in a deck that the command bench
  trim writes (brume_lna/trim_bench.py): 27 C and 1.8 V (the corner's process, res and cap stay),
  the pins at the code in apply driven at 1.8 V, S11 at the module input in 51 points from 401 to
  406 MHz (403 MHz among them) to the wrdata file wrfile, from which scikit-rf makes the Touchstone
  file. S11 = v(modin) - 1: the source's EMF is 2 V, so the incident wave is 1; no line and no port
  extension (one convention). apply_code.ctl drives Vt0..Vt3 (t0 the LSB) with the code in apply
  at the level in volts; pin_code.ctl reads trm0..trm3 at time tat against half into code_at
  (whole, supply, macro); tone_gain.ctl gives the rms of v(rfoutm) less its mean over the last 90
  cycles before tend against Va = 0.5 mV (EMF 1 mV) as gain_db, and the same from peak to peak as
  gain_pp_db (whole, macro).
- Makefile: `make run` is the main job (the typical corner's benches, the results tables, the
  verdict and the datasheet's plots of gain, S11 and NF); `make test` is what CI runs (tests, the
  layout built from source, then signoff on each configuration, then the list of what is not yet
  met); `make layout` builds the layout and redraws docs/img/layout.png and docs/img/macro.png
  from the GDS (klayout's Python, $PYTHON_EXE); `make osdi` compiles the Verilog-A model (OpenVAF,
  model/lna.va to build/model/lna.osdi, under a second), which every simulation of
  signoff/brume_lna.toml loads; `make model-records` writes the model's records. `make run`: every
  bench of signoff/brume_lna.toml that a row reads, at the typical corner, in two `signoff sim`
  runs, one thread an ngspice run, RUN_JOBS runs at once in all: the core's benches (RUN_JOBS - 2
  at once, at a lower priority) start as soon as the core is drawn, while the register's flow and
  the macro top are built; supply and whole (two at once) follow on the macro. The verdict
  (brume_lna.run_verdict) prints each missed row that stands in signoff/pending as OPEN, with the
  list's reason, as `signoff run` does; a crash, a failed run or any other miss makes it fail
  (note 27). `make gds` (core-gds, then macro-gds: `make run` starts the core's benches between
  the two): Magic runs layout/lna_core.tcl in build/layout (its .mag files stay there) and writes
  lna_core.gds and lna_core.lef; then the register through the stock flow (about 80 s; a failed
  run leaves no results behind) in a work folder of its own, build/ctrl (the flow bench empties
  build/flow), only when its results are missing or older than the RTL and the flow's files; then
  layout/brume_lna.tcl places both and writes brume_lna.gds and brume_lna.lef. The macro's LVS
  compares the layout with cells/lna_ctrl.spice, the kit's sky130_fd_sc_hd cells that the flow
  placed and routed as SPICE instances in each cell's .subckt port order (brume_lna/logic_cells.py),
  so the build fails unless that file equals the netlist made from this flow's results (`make
  cells` renews it). `make leftest` checks the built macro's LEF: every routing layer closed over
  the outline but for the pins, each pin's direction and use. Records outside CI (`make mc`: 200
  fixed-seed mismatch samples of ac and noise at tt, then docs/mc.md; `make crossings`: ac, noise,
  supply and whole at each crossing, then docs/crossings.md) each renew their record from scratch,
  one `signoff sim` at a time, at most SIM_JOBS ngspice runs at once; sim_case leaves beside each
  run what brume_lna.records reads: command, stdout (both streams), exit and seconds. The
  crossings are NAME:CONFIG:CORNER:AT: process against R and C needs corners of its own
  (crossings/brume_lna.crossings.toml); supply and Lext against the locked corners are --at runs of
  the project's configuration. `make views`: the macro's GDS and LEF, its behavioural Verilog
  (views/brume_lna.v), the core's GDS and LEF, the compiled model, and a Touchstone .s2p of the
  extracted core at each corner, written by brume_lna.views (scikit-rf) from the ac bench's
  S-parameters (port 1 at the module input, port 2 on RFOUT through a DC block, the 0.3 pF next
  stage across RFOUT). `make dcode`: the datasheet's plot of D against the code, the match bench at
  the five corners. `make model-records`: the command bench model at each corner fits the model to
  the extracted core (one `signoff sim` a corner, in turn), then brume_lna.model_records runs the
  model alone from those parameters: all 16 codes at every corner, and P1dB and IIP3 against input
  level; it writes docs/model-records.md and its plots in docs/img.
- signoff/brume_lna.toml: the implementation's part of the sign-off configuration; the
  specification's corners and rows stand in the locked copy it includes, and it lists the cells
  and the benches. Every bench simulates the extractions of the drawn core and the drawn macro
  (`make gds`): the core's where a bench holds lna_core alone, the macro's (the core and the
  register's cells from one layout) in whole, supply and clocked. The Verilog-A model (`make osdi`)
  is loaded in every simulation that signoff starts (the logic bench around the model); the
  command bench model loads it in its own decks. noise: its post fails (the run is void) unless
  the source resistor's noise, read back from its own contribution, is that of 290 K within 0.5%
  (rsrc_temp_k). supply: ipd_ua is taken as printed, in uA: the core leaks well under a nanoampere
  in power-down at most corners. clocked: a datasheet figure that no row reads, so `signoff run`
  leaves the bench out; `make clocked` runs it at every corner (6 minutes a corner). whole: its
  post takes the oxide bar over every thin-oxide device of the macro (findings R16, R26) from
  whole.raw, the log naming the device; vterm_own_v is the same over the devices outside the
  kit's standard cells (R36), which the macro's schematic tells apart in its flat extraction.
  trim: the production procedure (brume_lna/trim.py) against a simulated tester, at 27 C and
  1.8 V on the corner's process, one ngspice run per measurement (four bisection steps and the
  fifth, confirming one) on the netlist signoff gives, Touchstone files written by scikit-rf; it
  prints the code (row trim_code), the confirmed S11, out_of_range, and the benches' own search
  code on the same netlist (search_code). logic (finding R25): benches/logic.sp runs the RTL in
  Icarus through d_cosim around the Verilog-A model, and a reset test runs in plain Icarus. flow:
  lna_ctrl through the kit's stock OpenROAD flow (flow/run.sh): routed, DRC, slack at slow and
  fast. model: the Verilog-A model fitted to the extracted core at each corner, away from where it
  is judged, then its gain at 403 MHz at the trimmed code against the transistors' (finding R24;
  brume_lna/model.py says which run gives which parameter). The project's own rows answer
  findings R16 and R22; vterm covers every device, the register's kit cells included (R36), whose
  inner nodes swing past the rails at their own edges in the kit's models (note 22). Its faults:
  rb_to_vdd (finding R2), the buffer's Rb returned to VDD, not pdbl, in the schematic and the
  layout alike, so that in power-down Rb conducts into the hold on the follower's gate (the GDS
  is remade, since the benches simulate the extraction); rf_dropped_zero, the specification's
  planted fault in a circuit that must move a figure of the model: RF's length typed as 7 um in
  place of 70 um in the schematic and the layout alike, so that nf misses its row at ss_hot and
  the model bench's fitted rf_kohm, trim code and model gain move with it (tt, on a patched copy:
  rf_kohm 16.7 to 2.2, code 7 to 0, model gain 24.3 to 18.6 dB; the GDS is remade, the model
  compiled if the copy lacks it); lock_input_for_state, the write enable testing the lock input,
  not the locked state, so that a write with lock set is refused and writes after it are taken.
- crossings/brume_lna.crossings.toml (`make crossings`, outside CI): the crossings of process
  with resistance and capacitance that the specification's ranges allow and its five corners
  leave out. It includes the project's configuration, so the benches, the cells and the rows are
  the project's own and judged here as there; it only adds corners. The crossings of supply,
  temperature and Lext with the locked corners need no corner of their own: `make crossings`
  runs them with --at.
- signoff/lna_core.toml and signoff/brume_macro.toml: each the implementation's part of its
  kind-analog configuration; the corners and the rows (core_gain, macro_gain) stand in the locked
  copy it includes. The register's SPICE is made from the stock flow's final netlist
  (brume_lna/logic_cells.py) and must equal the one `make gds` writes. The faults: in the header
  map the bit-0 unit given the bit-1 gate line, so the middle unit of the common-centroid array is
  drawn on the wrong node (header_bit0_on_g1); the register's trim outputs joined to the core's
  trim lines in reverse bit order, trim0 onto t3 (trim_bits_reversed). LVS must fail in each.
- layout/lna_core.tcl, the generator cells' geometry it draws to (um from the cell's origin): the
  Cp unit (7 x 7 um m3_1) capm -4.23 to 2.77, top met4 -4.035 to 2.575 (y within 3.305), the
  bottom-plate strip's met4 x 3.93 to 4.41 (y within 3.64), met3 within 4.43 by 3.7; the 30 x 30
  um unit (Cg2, Cdc) capm -15.73 to 14.27, top met4 -15.535 to 14.075 (within 14.805), strip 15.43
  to 15.91, met3 within 15.93 by 15.2; Cc (22 x 22 um) capm -11.73 to 10.27, top met4 -11.535 to
  10.075 (within 10.805), met3 within 11.93 by 11.2. The Cp sheet spans three columns at least, so
  that below 13 units the floorplan stays put; past three columns Cg2, M2, Rg2 and the decap follow
  its right edge. The header array's columns follow its unit count, and all right of it follows its
  width; its odd unit (bit 0) takes the middle slot where the slots are odd in number, else it
  pairs with a dummy, and each further pair of slots goes to the group with the largest share still
  to place. Each bit switch is one column: t_b high joins g_b to pbias (XTbN/XTbP), t_b low pulls
  it to vdd (XUb), XIbN/XIbP invert t_b; the gates in one met1 chain, met2 lines pbias, vdd and vss
  at the column's left and tbb and g_b at its right, met3 rails below. Each clamp unit has its
  source stripe tied to its ring, its top gate pad on the ring's top side and its drain on the
  row's g1 line; the rings' bottom sides run to vss (the trunk right of M1) and vdd (the riser at
  the left). The buffer's ordered-wake row lies above Cc and Rb, its met3 rails (vss below, vdd
  above) fed by met2 risers at the block's right; lna_buf's pdb port drives nothing in the layout
  (Rb returns to pdbl, the late copy).
  The script's lengths from the schematic are the resistors' total l, the pull-ups' l (lna_buf's
  wake, pd_pu at L_PU; lna_pd's PD pin, pd_pu1 at L_PDU) and lna_pd's input resistor (L_RI). In
  lna_pd the rails are met3 (vss below, vdd above); the pull-up (one pfet, w 0.42, l L_PDU) has
  its gate on vss (a via1 on its top pad), its source (right stripe) on its ring and vdd, its
  drain (left stripe) on pdpin; the input resistor (res_high_po w 0.35, l L_RI) lies along the
  block under the pull-up, pdin up to its left head, its right head on to the first inverter, its
  ring's lower side (met1) on the gate's vss line; the two inverters (pdin -> pdb -> pd; nfet w 2
  in 2 fingers, pfet w 12 in 6 fingers of 2 um) have their gate pads (nfet: finger 1 top, 0
  bottom; pfet: 1 3 5 top, 0 2 4 bottom) joined by a met1 riser at the left, the nfet's sources
  (outer stripes) and the pfet's (even stripes) on the rails and their rings, the drains (the
  nfet's middle stripe, the pfet's odd ones) on a met2 riser at the right. pdb's line to the DAC
  runs 2.8 um from pd's with a vss shield between, up to the pd block's rail under the pull-up's
  gate (8.5 to 1.0 fF, note 25); the DAC's g0 and g1 lines each lie between slow lines (29 fF
  gone, note 25).
