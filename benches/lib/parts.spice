* Bench parts of brume-lna: board and package around the macro. These are the only ideal
* elements around the IP (the board's inductor, bondwire, pad, the reference and the next stage).

* Module input to the RFIN pad: off-chip series inductor Lext, lumped with Q = 30 at 403 MHz
* (series R = w0*L/30), then the bondwire (1 nH, 0.1 ohm) and the pad (0.25 pF at RFIN).
* Lext = 54 nH resonates the chip's input (53.4 - j150.8 ohm at the RFIN pin, with Cpad across it;
* tt, code 7; `signoff sim signoff/brume_lna.toml match --corner tt --samples 0`, extracted). Its value stays a
* single .param, the board's one centring knob beside Cp's unit count.
.param lext = 54n
* lext_scale: the board part's tolerance (1 nominal; the crossings run it at 0.95 and 1.05, with Q
* still 30, so the series R follows the scaled value).
.param lext_scale = 1
.subckt board modin rfin gnd
Lext modin n1 {lext*lext_scale}
Rext n1 n2 {2*3.14159265*403e6*lext*lext_scale/30}
Lbw n2 n3 1n
Rbw n3 rfin 0.1
Cpad rfin gnd 0.25p
.ends board

* IBIAS reference: the host's PTAT sink (port contract), 10 uA at 27 C and proportional to absolute
* temperature (11.9 uA at 85 C, 8.4 uA at -20 C), an NMOS mirror with real compliance, fed from the
* bench's own reference supply vb (not the IP's VDD); a 1:1 pair of w 2 l 1 nfets. Bref reads the
* simulation's temperature, so during the trim search (`option temp=27`) it gives 10 uA, as the
* host's generator does at the tester.
.subckt ibias_sink ibias vb gnd
Bref vb nd I = 10u*(temper + 273.15)/300.15
XMD nd nd gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO ibias nd gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ibias_sink
