* lna_buf: output buffer of brume-lna, an AC-coupled NMOS source follower into the 0.3 pF next
* stage. The amplifier's out sits at Vgs1 (about 0.65 V), too low to drive a follower, so Cc
* couples it to the follower gate fg, which Rb holds at pdb (VDD when active, VSS in power-down;
* no DC current). RFOUT rests near VDD - Vgs(0.15 mA), about 1.0 V at tt. In power-down fg falls
* to VSS through Rb, then the hold transistor (gate pd) pulls RFOUT to VSS, so nothing conducts.
.subckt lna_buf in out vdd vss nbias pd pdb

* Cc: 0.98 pF (22 x 22 um), about 17x the capacitance at fg (the follower's Cgd to VDD, its
* bootstrapped Cgs, Rb and wire), so about 6% of the signal is lost across it; with Rb the
* high-pass corner is 2.7 MHz.
XCc in fg sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rb: about 60 kohm (w 0.35 um, 171 squares), above the plan's floor of 50 kohm.
XRb fg pdb vss sky130_fd_pr__res_high_po w=0.35 l=60

* Follower: W 96 um (16 x 6 um), L 0.15 um: gm 3.0 mS at 0.144 mA (tt), for an output pole
* near 1.2 GHz with 0.4 pF; twice the first cut's 48 um for less noise at RFOUT. Its Cgs is
* bootstrapped by the follower's gain.
XMF vdd fg out vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16
+ ad=13.92 as=15.66 pd=100.64 ps=113.22
* Sink: 15 units of the nbias unit (w 1, l 3), 15 x 10 uA = 0.15 mA, each its own instance so
* that mismatch draws per unit. Strong inversion (Vov about 0.45 V; RFOUT sits 0.3 V or more
* above that) keeps the sink's gm, and so its noise current into RFOUT, near 0.55 mS in all.
* x = w*CL*Vout/Isink is about 0.2 at 34 mV per tone (tt), inside the IIP3 row's margin.
XMS1 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS11 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS12 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS13 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS14 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS15 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nbias filter: 4 nfet gates of 10 x 10 um (about 3 pF) on nbias, with the diode's 1/gm (about
* 5 kohm) a pole near 10 MHz, so the reference's noise does not reach RFOUT through the sink.
XCN1 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCN2 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCN3 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCN4 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Hold: pulls RFOUT to VSS in power-down; W 1 um is enough for a node with no current source
* left on it, and adds under 2 fF to RFOUT.
XMH out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_buf
