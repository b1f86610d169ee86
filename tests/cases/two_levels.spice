* ------------------------------------------------------------------
* two_levels.spice - netlist for the oxide post's tests
* ------------------------------------------------------------------
.subckt inner a b vss vdd_in
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 mid b a vdd_in sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ nf=1
R1 a mid 1k
Xthick a b lone vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt outer p q vss vdd_in
Xi p n1 vss vdd_in inner
Rq n1 q 1k
.ends
Xmac in g 0 vd outer
Xother in2 g2 0 0 outer
.end
