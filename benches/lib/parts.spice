* ------------------------------------------------------------------
* parts.spice - board, package and reference around the macro
* ------------------------------------------------------------------
* The only ideal parts

* Lext: the board's centring knob
.param lext = 54n
* Lext tolerance, Q kept
.param lext_scale = 1
* Lext (Q 30), bondwire, pad
.subckt board modin rfin gnd
Lext modin n1 {lext*lext_scale}
Rext n1 n2 {2*3.14159265*403e6*lext*lext_scale/30}
Lbw n2 n3 1n
Rbw n3 rfin 0.1
Cpad rfin gnd 0.25p
.ends board

* Host's PTAT IBIAS sink
.subckt ibias_sink ibias vb gnd
* 10 uA at 27 C
Bref vb nd I = 10u*(temper + 273.15)/300.15
* 1:1 mirror, real compliance
XMD nd nd gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO ibias nd gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ibias_sink
