* lna_amp: the current-reuse resistive-feedback amplifier of brume-lna.
* M1 (nfet) and M2 (pfet) carry the same header current; at RF both gates see the input, so
* gm = gmn + gmp and Rin = (RF + Zo)/(1 + gm*Zo), Zo = ro1 || ro2 || 1/(jw*Cout).
* M1 is self-biased through RF (out = g1 = Vgs1 at DC). M2's gate is AC-coupled from g1 by Cg2 and
* held at VSS by Rg2, so vcore = Vsg2 (about 1.1 V at tt) and the stack fits 1.71 V.
* With the off-chip series inductor, Cp closes the L-section: Rin/(1 + Q^2) near 50 ohm less the
* inductor's loss, Q = w*Rin*Cg1. Figures below are at tt after the trim (code 7), from
* `signoff sim signoff/brume_lna.toml match --corner tt --samples 0` unless they name another run.
* gmn, gmp and RF were first read on the schematic; the extracted core reads gmn 6.98 mS, gmp
* 4.19 mS and RF 17.9 kohm at the same run. The NF history beside RF is schematic (design notes, 13).
* Junction areas: finger formula with 0.29 um diffusion strips. The core is drawn
* (layout/lna_core.tcl): its wire loads come from the extraction, so no estimated ones stand here.
.subckt lna_amp rfin out vcore vdd vss

* M1: W 320 um (32 x 10 um), L 0.2 um: gm/Id about 21 (moderate inversion), gmn 7.0 mS at
* code 7 (about 0.33 mA). L a little above the minimum raises ro1, so that Zo is
* set more by the output capacitance than by ro and Rin follows 1/gm, which gives the trim its
* reach; L = 0.25 um gave a wider reach but 0.3 dB more noise figure (its gamma in the kit's model
* is 1.67 against 1.25).
XM1 out g1 vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.2 nf=32
+ ad=46.4 as=49.3 pd=329.28 ps=349.86
* M2: L 0.5 um for |Vt| near 1 V, so vcore = Vsg2 stands above out by M2's Vds: 0.43 V at tt,
* 0.37 V at ss_hot and ff_hot (extracted, trimmed code), saturated with about 0.2 V to spare;
* W 320 um (32 x 10 um) for gm/Id about 12.5 (moderate inversion): gmp 4.2 mS at code 7, Cgg2
* 0.79 pF. 480 um (with a fourth Cg2 unit) gained only 0.04 dB of NF and cost 0.65 dB of gain.
XM2 out g2 vcore vcore sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=32
+ ad=46.4 as=49.3 pd=329.28 ps=349.86

* RF: about 17.7 kohm (49.6 squares at w 1.41 um, plus heads; 17.7 kohm read back by the match
* bench from terminal runs). At 403 MHz Zo is set by the output capacitance (about 1 kohm), so
* the core gain, about gm*Zo, hardly depends on RF, while Rin = (RF + Zo)/(1 + gm*Zo) rises with
* it (429 ohm): the match lifts the gate more and the transistors' noise, referred to the
* source, falls as 1/(gm*Rin). NF at tt 2.98 dB with 4.9 kohm, 2.27 dB with 17.7 kohm, IIP3
* unchanged (design notes). Its own noise is 4% of the source's.
XRF out g1 vss sky130_fd_pr__res_high_po w=1.41 l=70

* Cg2: 5.45 pF (3 x 30 x 30 um), 7x Cgg2, so M2's gate sees 87% of the input.
XCg2a g1 g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg2b g1 g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg2c g1 g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rg2: about 118 kohm (w 0.35 um, 338 squares) holds g2 at VSS; corner with Cg2 at 0.25 MHz,
* and its noise at g1 is divided by Cg2 against Rg2 (under 0.1 dB of NF).
XRg2 g2 vss vss sky130_fd_pr__res_high_po w=0.35 l=118

* Cp: 9 unit cells of 7 x 7 um (98 fF each, 0.88 pF), top plate on g1, met3 bottom on VSS.
* A counted unit (one unit moves the crossing by about two codes), so that re-centring changes a
* count, not a geometry. Re-centred on the extraction (whose wiring at g1, mostly across Cdc's
* plates, stands in for the estimates the schematic once held): with Lext 54 nH the drawn core
* trims to code 7 at tt, 7 / 7 / 6 / 6 at ss_cold / ss_hot / ff_cold / ff_hot, S11 -19.6 dB or
* better (extracted, `signoff sim signoff/brume_lna.toml ac --corner C --samples 0`).
XCp01 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp02 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp03 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp04 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp05 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp06 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp07 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp08 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp09 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Secondary clamp at g1 (finding R14), behind Cdc (which limits the charge a fast edge at RFIN
* brings): 4 gate-grounded nfet units to VSS and 4 gate-to-VDD pfet units to VDD, each w 2 l 0.5.
* Off in operation; a swing of g1 below VSS or above VDD turns the channel on (besides the drain
* junction), so g1 and g2 stay within about a threshold of the rails. l 0.5 keeps the pfets' leak
* at pA with 1.89 V across them in power-down (at l 0.15 a pfet_01v8 leaks about 40 nA/um at
* ff_hot). Capacitance at g1 about 9.6 fF at tt (8.7 to 10.6 fF over the corners, flat over
* g1 = 0.55 to 0.70 V; tests/cases/clamp_cap.sp), absorbed into Cp. MOS, not the kit's diodes:
* the diode subcircuits carry a series resistance of about 1e-9 ohm (rs_int), whose internal node
* held every transient at picosecond steps, and an extracted netlist cannot set it to zero
* (design notes, 10). The pad's primary protection is outside the macro, in the 0.25 pF pad model.
XCLN1 g1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLN2 g1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLN3 g1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLN4 g1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP1 g1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP2 g1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP3 g1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP4 g1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cdc: on-chip DC block, 40 pF (10 ohm at 403 MHz): 11 m3_1 cells (met3 bottom on the g1 side,
* where Cp absorbs its parasitic) under 11 m3_2 cells on the same area, in parallel.
XCdc1a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc2a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc3a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc4a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc5a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc6a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc7a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc8a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc9a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc10a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc11a rfin g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdc1b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc2b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc3b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc4b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc5b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc6b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc7b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc8b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc9b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc10b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCdc11b g1 rfin sky130_fd_pr__cap_mim_m3_2 w=30 l=30

* Decap: vcore is M2's AC ground, since the header is a current source. 12 nfet gates of
* 10 x 10 um (about 10 pF in inversion at 1.09 V): 40 ohm at 403 MHz against M2's 1/gm of 220 ohm.
XCd1 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd2 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd3 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd4 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd5 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd6 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd7 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd8 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd9 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd10 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd11 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCd12 vss vcore vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends lna_amp
