# brume-lna: review table

One row for each finding R1 to R10 of the design review of the plan (the design review, its table),
with the test or run that shows it in this project and what it showed. Runs: `signoff run
signoff/brume_lna.toml` (all five corners, 20 mismatch samples at tt, the planted fault), and
`signoff sim signoff/brume_lna.toml ac --corner C --samples 0 --at force_code=15` for R1. All
figures are schematic simulations of lna_core (no layout exists yet). The figures of R1 to R10 are
those of the first cut; the second table (R11 to R22) has the present design's.

| id | finding | test or run | what it showed |
|---|---|---|---|
| R1 | The current-reuse stack does not fit the supply | `ac` prints hdr_vds (VDD - vcore) and m2_vds (vcore - out) at every corner; one run at each corner with code 15 forced | ss_cold, code 15: header 0.511 V, M2 0.481 V (header >= 0.4 V holds). Code 15 elsewhere: tt 0.688 / 0.442 V, ss_hot 0.672 / 0.384 V, ff_cold 0.721 / 0.487 V, ff_hot 0.884 / 0.383 V. |
| R2 | Power-down shorts the follower | row ipd at every corner; planted fault rb_to_vdd (Rb returned to VDD) | ipd 0.0004 to 0.0027 uA (worst ff_hot) against 0.5 uA. With the fault planted, ipd reads 304 to 587 uA at every corner, so the row fails: caught |
| R3 | The bias trim barely moves the match | `match` prints Re(Gamma) at codes 0, 8, 15 at every corner | tt -0.191 / -0.020 / +0.048; ss_cold -0.285 / -0.078 / +0.009; ss_hot -0.367 / -0.159 / -0.062 (never crosses: code 15, trim_end = 1); ff_cold -0.007 / +0.105 / +0.142; ff_hot -0.065 / +0.055 / +0.100. Monotonic at every corner. With M1 at L = 0.15 um it had been flat above code 8 (design notes, 3). trim.py's tests on curves that never cross or slope the other way: not built yet (pending: trim_procedure) |
| R4 | The match is centred without its parasitics | trim_code at tt from `ac`; row idd; `match`'s working against simulation | tt trims to code 9 (S11 -30.7 dB); idd 0.531 mA at tt against 0.65 mA. Simulated Rin at g1 is 302 ohm at tt where (RF + ro)/(1 + gm ro) gives 202 ohm: the output pole. The complex-Zo working in `match` is still 200 to 243% off (stretch row working_rin, pending) |
| R5 | A running clock breaks power-down | row ipd with CLK static; the whole bench's clocked figure | The logic is not built yet: ipd is measured on lna_core alone, which has no clock. The clocked figure waits for the register (pending: clocked_pd) |
| R6 | A pull-down on PD conducts in power-down | `supply` counts the PD and trim pins' driver currents with the IP's VDD | The PD pin has a weak pull-up (two pfets 0.42 / 20 um in series), which draws nothing with the pin high; ipd with the pins' currents counted is 0.0027 uA at ff_hot, and idd at tt (0.531 mA) includes the pull-up's current with the pin low |
| R7 | An S-parameter port loads RFOUT at DC | `ac` prints the supply current of the ported die B (port 2 through a 1 uF bench DC block) against die A with no port | idd_b_ma = idd_a_ma at every corner (0.531 mA at tt): the port draws no DC from the follower. The search, S11 and gain use die A, which has no port |
| R8 | Port 1 stood on the wrong side of Lext | S11 and trim_code of `ac` with Gamma taken at the module input | S11 -30.7 dB at tt, -11.1 dB worst (ff_hot); tt trims to code 9 |
| R9 | The IIP3 budget left out the follower | row iip3 at every corner; the model's cubic term | IIP3 -21.5 dBm (ss_cold, worst) to -17.5 dBm (ff_hot); -19.9 dBm at tt. The model is not built yet |
| R10 | The NF budget was optimistic | row nf at every corner, stretch row at tt | 2.94 dB at tt (stretch 2.5 dB missed), 2.27 ss_cold, 3.37 ss_hot, 3.17 ff_cold, 4.73 dB ff_hot (row missed, pending: the trim runs ff_hot at code 1; design notes, 5) |

## Review of the first cut (R11 to R20) and of the plan for the corners (R21 to R25)

Runs: each bench at each corner, `signoff sim signoff/brume_lna.toml BENCH --corner C --samples 0`
(BENCH ac, noise, twotone, supply, whole, match; C tt, ss_cold, ss_hot, ff_cold, ff_hot), and
`signoff sim signoff/brume_lna.toml ac --corner tt --samples 20`; `python3 -m pytest -q tests`.
Corners in the order tt, ss_cold, ss_hot, ff_cold, ff_hot. Schematic, with the estimated loads.
R20 and R23 to R25 belong to the model and the logic and have no row here yet; R21's own tests
are trim.py's, not built yet (pending: trim_procedure).

| id | finding | test or run | what it showed |
|---|---|---|---|
| R11 | The sign test lands on \|Z\| = 50 ohm | `benches/lib/trim_search.ctl` keeps the bit while D = (Re S11 + Im S11)/sqrt(2) < 0 at 403 MHz, S11 = v(modin) - 1 at the module input, in `.control` (no line, no port extension); every bench prints trim_code; `match` prints D at all 16 codes (d_code0 to d_code15) and d_reversals | codes 7, 7, 7, 6, 6 (first cut: 9, 15, 15, 1, 1); S11 -32.6, -19.3, -19.5, -20.3, -22.2 dB; D monotonic in the code at every corner (d_reversals 0) |
| R12 | The trimmed current ignores temperature | IBIAS a B-source of `temper` (10 uA x T/300.15 K) in `benches/lib/parts.spice`; the search prints ibias_trim_ua at its `option temp=27`, ac prints ibias_ua at the corner; `match` prints best_code (least \|S11\| at the corner's own temperature and supply) and code_gap | ibias_trim_ua 9.93 uA (9.90 ss, 9.97 ff: the mirror's error) at 27 C whatever the corner, so the source follows the search's temperature; ibias_ua 8.22 (ss_cold) to 12.03 uA (ff_hot). best_code 7, 8, 7, 8, 7: gap 0, 1, 0, 2, 1. ff_cold misses "within one" (pending: trim_best_code; design notes, 14) |
| R13 | No room for the layout's parasitics | Cdc's met3 plates (0.19 pF on g1), Cg2's (51 fF on g2), Cc's (10 fF on fg) and the wiring of M1, M2 and out as Cw* estimates with their basis (the kit's Magic extraction rules) in lna_amp and lna_buf; trim_code and idd at tt | tt trims to code 7, idd 0.518 mA against 0.65 mA (supply). The extracted core is not built yet (pending: layout, extracted_rows) |
| R14 | RFIN reaches thin gates with no clamp | tests/test_clamp.py: the clamp's lines of cells/lna_amp.spice alone (tests/cases/clamp_cap.sp) at tt, ss_hot, ff_cold, g1 at 0.55 and 0.70 V; ac and noise with the clamp; ipd at ff_hot | 17 fF at tt, 19 fF ss_hot, 14 fF ff_cold, within 0.3 fF over g1 0.55 to 0.70 V, leakage under 1 nA: the cell's comment now says so (it had said 25 fF). Every ac and noise figure here is with the clamp; ipd at ff_hot 0.0027 uA. The kit diodes' 1e-9 ohm series node had made the transient crawl: rs_int=0 (design notes, 10) |
| R15 | No run covers Lext's tolerance | the crossings belong to another part of the work; here hand copies of the ac deck with Lext at 0.95x and 1.05x of 54 nH at the four outer corners | 0.95x: codes 10 (ss) and 8 (ff), S11 -23.5 to -18.7 dB (ff_cold the worst); 1.05x: codes 5 (ss) and 4 (ff), S11 -16.1 dB (ss_cold) or better. Not the crossings' record (pending: crossings) |
| R16 | Wake overshoots a thin gate | `whole` prints vterm_max_v, the largest gate-to-source, drain or bulk voltage of the devices on fg, g1, g2 and out over the whole transient, and the node pair in its log; project row vterm at most 1.95 V | 1.82, 1.72, 1.73, 1.90, 1.91 V (first cut 2.23 V at ff_cold); the largest is fg to VSS in operation (VDD plus the tone). Fix: an ordered wake, fg held at VSS until about 1 us after the core wakes (design notes, 12); startup 0.72 to 1.57 us |
| R17 | A device in a bin that fails the kit's check | PD pull-up w 0.42 l 12 (was l 20). tests/test_pd_modcheck.py runs tests/cases/lna_pd_modcheck.sp (lna_pd alone) at the five corners with a start-up file of its own that leaves ng_nomodcheck out; the ac deck of the whole core (run.sp and cells.spice as `signoff sim` left them) was rerun by hand the same way at the five corners | lna_pd: no error or warning at any corner; the pull-up draws 0.46, 0.33, 0.32, 0.64, 0.60 uA from a pin driven low, an open pin sits at 0.993 VDD or more. With l 20 the same deck stops at ss_cold and ss_hot: "Fatal: Pclm = -0.00102272 is not positive." The whole core ran to the end at every corner with no Fatal line; ngspice printed warnings of the check for logic-size bins: 192 "Pscbe2 = -1.96e-09 is not positive" and 240 "Eta0 ... is negative" at each ss corner, 264 "Eta0" and 24 "Pdibl2 ... is negative" at each ff corner, none at tt; trim codes and gain equal to those of the signoff runs |
| R18 | The K and \|Delta\| sweep stops short of 5 GHz | ac appends a 5 GHz point to `sp dec 40 1e6 5e9` and prints sp_stop_ghz | sp_stop_ghz 5 at every corner; K 20.9, 19.6, 20.9, 21.5, 22.3; \|Delta\| 0.783, 0.800, 0.778, 0.789, 0.765 |
| R19 | NF rests on an undocumented ngspice behaviour | `noise` keeps the source resistor's own contribution (one point per summary), and its post prints rsrc_temp_k and fails unless it is 290 K within 0.5%; pytest cases in tests/test_noise.py (290 K and 580 K known answers, 317, 291.6, 288.4, 145 and 580 K fail, 291.3 K passes, missing, garbled and column-less files fail); a hand copy of the tt noise deck with Rsrc's instance temp=16.85 | rsrc_temp_k 290.000 at every corner; with temp=16.85 the post read 317.00 K and failed (no nf_db printed) |
| R22 | PTAT puts the hot corners near 1.2 mW | `supply` prints power_mw = VDD x the current counted in idd_ma; project row power at most 1.2 mW at tt | 0.932, 0.718, 1.047, 0.797, 1.160 mW; row met at tt (0.93 mW) |

`match` works on an extracted core too: it reads gm (DC steps between codes), RF, Cf, ro and
Cout (terminal runs at 250 and 650 MHz) and no device name. Its stretch rows: working_rin 0.90,
0.54, 0.77, 0.90, 1.08% (met); working_lift 0.67, 1.54, 1.35, 0.12, 0.06 dB (missed at ss;
pending: working_lift). The 20 mismatch samples at tt: gain 26.00 to 26.29 dB (sigma 0.084 dB),
S11 -33.2 to -29.7 dB, codes 5 to 8; the bench's own IBIAS mirror draws mismatch too (9.08 to
10.77 uA), which stands for the host reference's tolerance.

R2's planted fault (rb_to_vdd) follows the buffer's new Rb line (now to pdbl): in power-down Rb
then conducts from VDD into fg's hold. In a copy of the project with the patch applied, `signoff
sim signoff/brume_lna.toml supply --samples 0` read ipd 29.5 uA (tt), 26.0 uA (ss_cold) and
33.9 uA (ff_hot) against 0.5 uA: caught.
