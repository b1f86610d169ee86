# brume-lna: review table

One row for each finding R1 to R10 of the design review of the plan (the design review, its table),
with the test or run that shows it in this project and what it showed. Runs: `signoff run
signoff/brume_lna.toml` (all five corners, 20 mismatch samples at tt, the planted fault), and
`signoff sim signoff/brume_lna.toml ac --corner C --samples 0 --at force_code=15` for R1. All
figures are schematic simulations of lna_core (no layout exists yet).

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
