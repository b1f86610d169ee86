# brume-lna: review table

One row for each finding R1 to R10 of the design review of the plan (the design review, its table),
with the test or run that shows it in this project and what it showed. Runs: `signoff run
signoff/brume_lna.toml` (all five corners, 20 mismatch samples at tt, the planted fault), and
`signoff sim signoff/brume_lna.toml ac --corner C --samples 0 --at force_code=15` for R1. The
figures of R1 to R10 are those of the first cut, schematic simulations of lna_core before it was
drawn; the second table (R11 to R25) has the present design's, simulated on the extracted core.

| id | finding | test or run | what it showed |
|---|---|---|---|
| R1 | The current-reuse stack does not fit the supply | `ac` prints hdr_vds (VDD - vcore) and m2_vds (vcore - out) at every corner; one run at each corner with code 15 forced | ss_cold, code 15: header 0.511 V, M2 0.481 V (header >= 0.4 V holds). Code 15 elsewhere: tt 0.688 / 0.442 V, ss_hot 0.672 / 0.384 V, ff_cold 0.721 / 0.487 V, ff_hot 0.884 / 0.383 V. |
| R2 | Power-down shorts the follower | row ipd at every corner; planted fault rb_to_vdd (Rb returned to VDD) | ipd 0.0004 to 0.0027 uA (worst ff_hot) against 0.5 uA. With the fault planted, ipd reads 304 to 587 uA at every corner, so the row fails: caught |
| R3 | The bias trim barely moves the match | `match` prints Re(Gamma) at codes 0, 8, 15 at every corner | tt -0.191 / -0.020 / +0.048; ss_cold -0.285 / -0.078 / +0.009; ss_hot -0.367 / -0.159 / -0.062 (never crosses: code 15, trim_end = 1); ff_cold -0.007 / +0.105 / +0.142; ff_hot -0.065 / +0.055 / +0.100. Monotonic at every corner. With M1 at L = 0.15 um it had been flat above code 8 (design notes, 3). tests/test_trim.py (later, on the present design's procedure): curves that never cross end out of range at code 0 and at 15, and reversed slopes are handled; the trim bench reported out of range on transistors at tt with Lext at 0.8x (code 15) and 1.2x (code 0) |
| R4 | The match is centred without its parasitics | trim_code at tt from `ac`; row idd; `match`'s working against simulation | tt trims to code 9 (S11 -30.7 dB); idd 0.531 mA at tt against 0.65 mA. Simulated Rin at g1 is 302 ohm at tt where (RF + ro)/(1 + gm ro) gives 202 ohm: the output pole. The complex-Zo working in `match` is still 200 to 243% off (stretch row working_rin, pending) |
| R5 | A running clock breaks power-down | row ipd with CLK static; the supply bench on the macro top (the register as kit-cell transistors) prints ipd_clocked_ua, PD high with CLK at 50 MHz (not a row) | ipd with CLK, WE and D static: 0.0021, 0.0029, 0.0036, 0.0023, 0.0052 uA (tt, ss_cold, ss_hot, ff_cold, ff_hot) against 0.5 uA. With CLK at 50 MHz: 3.8, 3.8, 4.0, 4.6, 6.0 uA (the plan's estimate: about 7 uA for 6 flip-flops; the register has 5), so the pin condition stands in the datasheet. The clocked figure comes from a transient with 1 ns clock edges; at tt it read 3.67 to 4.18 uA with the maximum step between 0.25 and 2 ns (extracted core; `signoff sim signoff/brume_lna.toml supply --corner C --samples 0`) |
| R6 | A pull-down on PD conducts in power-down | `supply` counts the PD and trim pins' driver currents with the IP's VDD | The PD pin has a weak pull-up (two pfets 0.42 / 20 um in series), which draws nothing with the pin high; ipd with the pins' currents counted is 0.0027 uA at ff_hot, and idd at tt (0.531 mA) includes the pull-up's current with the pin low |
| R7 | An S-parameter port loads RFOUT at DC | `ac` prints the supply current of the ported die B (port 2 through a 1 uF bench DC block) against die A with no port | idd_b_ma = idd_a_ma at every corner (0.531 mA at tt): the port draws no DC from the follower. The search, S11 and gain use die A, which has no port |
| R8 | Port 1 stood on the wrong side of Lext | S11 and trim_code of `ac` with Gamma taken at the module input | S11 -30.7 dB at tt, -11.1 dB worst (ff_hot); tt trims to code 9 |
| R9 | The IIP3 budget left out the follower | row iip3 at every corner; the model's cubic term | IIP3 -21.5 dBm (ss_cold, worst) to -17.5 dBm (ff_hot); -19.9 dBm at tt. The model (built later, on the drawn core) fits its cubic term from a block two-tone run: its IIP3 at the trimmed code reads 1.5 to 2.2 dB above the transistors' short run at every corner (docs/model-records.md) |
| R10 | The NF budget was optimistic | row nf at every corner, stretch row at tt | 2.94 dB at tt (stretch 2.5 dB missed), 2.27 ss_cold, 3.37 ss_hot, 3.17 ff_cold, 4.73 dB ff_hot (row missed, pending: the trim runs ff_hot at code 1; design notes, 5) |

## Review of the first cut (R11 to R20) and of the plan for the corners (R21 to R25)

Runs: each bench at each corner, `signoff sim signoff/brume_lna.toml BENCH --corner C --samples 0`
(BENCH ac, noise, twotone, supply, whole, match; C tt, ss_cold, ss_hot, ff_cold, ff_hot), with
lna_core's layout key, so on the extraction of the drawn core (`make gds`); `signoff sim
signoff/brume_lna.toml ac --corner tt --samples 20`; `make crossings`; `make mc`; `signoff run
signoff/lna_core.toml`; `python3 -m pytest -q tests`. Corners in the order tt, ss_cold, ss_hot,
ff_cold, ff_hot. R5, R20, R21, R24 and R25 add the model bench (`model`), the trim bench and
tests/test_trim.py, the logic bench (`logic`) and the supply bench on the macro top, each at the
five corners where it has corners; the planted faults ran in `signoff run signoff/brume_lna.toml`.

| id | finding | test or run | what it showed |
|---|---|---|---|
| R11 | The sign test lands on \|Z\| = 50 ohm | `benches/lib/trim_search.ctl` keeps the bit while D = (Re S11 + Im S11)/sqrt(2) < 0 at 403 MHz, S11 = v(modin) - 1 at the module input, in `.control` (no line, no port extension); every bench prints trim_code; `match` prints D at all 16 codes (d_code0 to d_code15) and d_reversals | codes 7, 7, 7, 6, 6 (first cut: 9, 15, 15, 1, 1); S11 -31.8, -19.6, -20.1, -21.2, -22.9 dB; D monotonic in the code at every corner (d_reversals 0) |
| R12 | The trimmed current ignores temperature | IBIAS a B-source of `temper` (10 uA x T/300.15 K) in `benches/lib/parts.spice`; the search prints ibias_trim_ua at its `option temp=27`, ac prints ibias_ua at the corner; `match` prints best_code (least \|S11\| at the corner's own temperature and supply) and code_gap | ibias_trim_ua 9.93 uA (9.90 ss, 9.97 ff: the mirror's error) at 27 C whatever the corner, so the source follows the search's temperature; ibias_ua 8.22 (ss_cold) to 12.03 uA (ff_hot). best_code 7, 8, 7, 8, 7: gap 0, 1, 0, 2, 1. ff_cold misses "within one" after three recorded attempts (pending: trim_best_code; design notes, 14) |
| R13 | No room for the layout's parasitics | the schematic carried estimated loads (Cw*) until the core was drawn; now every bench simulates the extraction (4022 fF of wiring); Cp re-centred by count (9 units) with Lext 54 nH; trim_code and idd at tt | tt trims to code 7, idd 0.518 mA against 0.65 mA (supply, extracted); the first drawing, before re-centring, trimmed to code 15 at 0.659 mA (design notes, Layout) |
| R14 | RFIN reaches thin gates with no clamp | tests/test_clamp.py: the clamp's lines of cells/lna_amp.spice alone (tests/cases/clamp_cap.sp); ac and noise with the clamp drawn and extracted; ipd at ff_hot | the clamp is now MOS (4 gate-grounded nfets, 4 gate-to-VDD pfets, w 2 l 0.5): 9.6 fF at g1 at tt, 8.7 to 10.6 fF over the corners, leakage under 1 nA. The kit diodes of the first clamp stalled the extracted transients (design notes, 10). Every ac and noise figure here is with the clamp; ipd at ff_hot 0.0035 uA |
| R15 | No run covers Lext's tolerance | `make crossings`: Lext 0.95x and 1.05x of 54 nH at tt, ss_hot and ff_hot (docs/crossings.md) | codes 9 / 5 (tt), 9 / 4 (ss_hot), 8 / 4 (ff_hot) at 0.95x / 1.05x; S11 -16.6 dB worst (ss_hot, 1.05x), NF 3.05 dB worst; every binding row met |
| R16 | Wake overshoots a thin gate | `whole` prints vterm_max_v, the largest gate-to-source, drain or bulk voltage of the devices on fg, g1, g2 and out over the whole transient, and the node pair in its log; project row vterm at most 1.95 V | 1.81, 1.72, 1.73, 1.90, 1.91 V (first cut 2.23 V at ff_cold); at ff the largest is fg to VSS in operation (VDD plus the tone). Fix: an ordered wake, fg held at VSS until about 1 us after the core wakes (design notes, 12); startup 0.75 to 1.64 us, wake 0.87 to 1.78 us |
| R17 | A device in a bin that fails the kit's check | PD pull-up w 0.42 l 12 (was l 20). tests/test_pd_modcheck.py runs tests/cases/lna_pd_modcheck.sp (lna_pd alone) at the five corners with a start-up file of its own that leaves ng_nomodcheck out | lna_pd: no error or warning at any corner; the pull-up draws 0.46, 0.33, 0.32, 0.64, 0.60 uA from a pin driven low; an open pin sits at 0.993 VDD or more. With l 20 the same deck stops at ss_cold and ss_hot: "Fatal: Pclm = -0.00102272 is not positive." (The whole core's deck was rerun that way on the schematic before the layout, with no Fatal line; not repeated on the extraction.) |
| R18 | The K and \|Delta\| sweep stops short of 5 GHz | ac appends a 5 GHz point to `sp dec 40 1e6 5e9` and prints sp_stop_ghz | sp_stop_ghz 5 at every corner; K 23.9, 22.4, 23.7, 24.9, 25.6; \|Delta\| 0.787, 0.804, 0.783, 0.791, 0.768 |
| R19 | NF rests on an undocumented ngspice behaviour | `noise` keeps the source resistor's own contribution, and its post prints rsrc_temp_k and fails unless it is 290 K within 0.5%; pytest cases in tests/test_noise.py (known answers and failing files) | rsrc_temp_k 290 at every corner; NF 2.35, 2.16, 2.76, 2.12, 2.74 dB |
| R20 | The working of Rin is reproduced at no frequency | `match`'s working from terminal runs (RF, Cf, ro and Cout at 250 and 650 MHz, gm from DC steps between codes; no device name, so it runs on the extraction), stretch rows working_rin and working_lift; the model bench (`model`) works the same equations from parameters fitted at 10 and 250 MHz with vcore held, at other codes than the one judged, and prints where the simple form holds | working_rin 0.58, 0.26, 0.51, 0.50, 0.71% (met). working_lift, in the specification's form Q = w Rin Cp at the gate: 0.14, 1.00 (0.999), 0.75, 0.33, 0.46 dB (met; the pad's Im/Re form gave 0.07 to 1.46 dB, design notes, 18). The model: Rin within 2.4, 3.3, 2.3, 2.7, 2.0% of the transistors' at 403 MHz, its lift within 0.10 to 0.21 dB, and sqrt(1 + Q^2) worked in the same form from its fitted parameters 0.30, 1.08, 0.90, 0.15, 0.24 dB off the transistors' lift (not a row); the simple form (RF + ro)/(1 + gm ro) holds at 10 MHz with vcore held, within 1.01, 0.97, 1.23, 0.85, 1.01% (`signoff sim signoff/brume_lna.toml model --corner C --samples 0`) |
| R21 | The reference plane applied twice or in the wrong direction | the decks compute D from S11 at the module input in `.control` with no line or port extension (R11's run); brume_lna/trim.py computes D itself from tester Touchstone files that must name their plane (`! plane: module input, fixture de-embedded`); tests/test_trim.py; the trim bench (a simulated tester at 27 C and 1.8 V writing one file a step) | test_r21_convention_and_rotated_planes: a synthetic trajectory at 47 degrees trims to code 9 with the convention and to 12, 10, 15 (out of range) and 7 with 0, -22.5, +45 and -90 degrees of extra rotation; files naming no plane, another plane or a line are refused (exit 2, nothing written). The trim bench picks 7, 7, 7, 6, 6, equal to the benches' search at every corner (extracted) |
| R22 | PTAT puts the hot corners near 1.2 mW | `supply` prints power_mw = VDD x the current counted in idd_ma; project row power at most 1.2 mW at tt | 0.932, 0.716, 1.045, 0.799, 1.162 mW; row met at tt (0.93 mW) |
| R23 | The corner and layout work is serial | the work was split: bench repairs and corners, the layout script, and the crossing and Monte Carlo records, each on its own branch, merged onto the drawn core | the layout began from the first cut's sizes and took the corner work's changes (RF 17.7 kohm, sink 18, Cp as a count, the MOS clamp, the ordered wake) by its variables; `make mc` and `make crossings` were rerun on the extraction |
| R24 | The working and the model would pass by construction | the model bench fits gm and ro at 10 MHz with vcore held by a bench capacitor at codes 0, 4, 11 and 15 (less the code found), Cgd, Cout, Cp and Cdc at 250 MHz, the buffer at 800 MHz, the cubic term from a block two-tone run; it predicts at 403 MHz at the trimmed code; tests/test_model.py plants a 20% gm error in the tt parameters | gain_err_db 0.29, 0.39, 0.30, 0.28, 0.21 dB (row model_gain, met). gm x 0.8: rin_error_pct 21.4%, gain_err_db 1.41 dB, caught. gm x 1.2: rin_error_pct 18.3% but gain_err_db 0.54 dB: caught on Rin only, a listed miss (strict xfail), since with Lext fixed the match's lift falls as the core's gain rises. Planted circuit fault rf_dropped_zero (RF drawn and netlisted 7 um long for 70 um): row nf fails at every corner (4.07 to 5.53 dB); the model bench on the patched copy at tt: fitted RF 16.7 to 2.17 kohm, code 7 to 0, model gain 24.25 to 18.62 dB, model NF 2.08 to 4.31 dB, gain_err_db 0.37 dB (the model follows the circuit) |
| R25 | A logic bench around the model cannot run in Icarus | the `logic` command bench: benches/logic.sp, in which d_cosim runs rtl/lna_ctrl.sv in Icarus (one input and one output vector) and drives the Verilog-A model's trim pins through dac_bridges, reading the code back from the model's supply current at 18 checkpoints (writes of 3, 12, 15, 0, 5 and 10 with lock, refused writes while locked and in reset, a reset between edges); a plain Icarus reset test counts unknown outputs; planted fault lock_input_for_state | failures 0, unknown_outputs 0 (rows logic_bench and logic_reset, met). The fault (the write enable tests the lock input, not the locked state) gives 8 failures: caught. tests/test_logic_bench.py: bits read reversed give 15 failures |

The 20 mismatch samples at tt (extracted): gain 24.35 to 24.62 dB (sigma 0.080 dB), S11 -32.8 to
-30.0 dB, codes 5 to 8; the bench's own IBIAS mirror draws mismatch too, which stands for the host
reference's tolerance. The 200-sample record (`make mc`, docs/mc.md): codes 5 to 10, gain sigma
0.077 dB, S11 -29.2 dB worst, NF 2.31 to 2.45 dB.

R2's planted fault (rb_to_vdd) is the slip in both views: Rb returned to VDD in the schematic, and
in the layout the strap from Rb's free end drawn one column too far, onto XI1's source line (vdd);
its build remakes the GDS (`make gds`), since every bench simulates the extraction. `signoff run
signoff/brume_lna.toml --only faults`: caught, ipd 23.5 to 34.2 uA over the five corners (34.2 uA
at ff_cold) against 0.5 uA. Before the fault carried the layout's half it patched the schematic
alone, and on the extracted core it caught nothing (design notes, 16).
