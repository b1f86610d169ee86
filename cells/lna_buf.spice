* lna_buf: output buffer of brume-lna, an AC-coupled NMOS source follower into the 0.3 pF next
* stage. The amplifier's out sits at Vgs1 (about 0.65 V), too low to drive a follower, so Cc
* couples it to the follower gate fg, which Rb holds at pdbl (a late copy of pdb: VDD when
* active, VSS in power-down; no DC current). RFOUT rests near VDD - Vgs(0.18 mA), about 1.0 V at tt. In power-down fg falls
* to VSS (XFH and Rb), and the hold transistor (gate pd) pulls RFOUT to VSS, so nothing conducts.
.subckt lna_buf in out vdd vss nbias pd pdb

* Cc: 0.98 pF (22 x 22 um), about 17x the capacitance at fg (the follower's Cgd to VDD, its
* bootstrapped Cgs, Rb and wire), so about 6% of the signal is lost across it; with Rb the
* high-pass corner is 2.7 MHz.
XCc in fg sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rb: about 60 kohm (w 0.35 um, 171 squares), above the plan's floor of 50 kohm. It returns to
* pdbl, the late copy of pdb below, not to pdb itself.
XRb fg pdbl vss sky130_fd_pr__res_high_po w=0.35 l=60

* Ordered wake (finding R16). As the core wakes (PD released, or the supply ramped), out swings
* by up to 1 V for about 0.1 us before the amplifier's self-bias settles (RF charges g1 and Cdc),
* and Cc passes every fast step of out to fg. With fg already at VDD (or held at VSS only through
* Rb) that put fg up to 0.35 V outside the rails: 2.23 V at ff_cold. So fg is held at VSS by a
* switch (XFH, about 1 kohm: out's steps reach fg attenuated some 60-fold) until about 0.5 us
* after the core was told to wake, and only then does Rb take it to VDD. The delay: one weak
* pfet (w 0.42 l 12, the PD pin's pull-up geometry, about 0.9 uA) charges the gate of a 10 x 10 um
* nfet (about 0.8 pF) on nw from VSS in about 0.5 us, and XDN empties it at once in power-down,
* so the delay holds from a supply ramp as well as from PD; two inverters give pdl (high while
* held) and pdbl. No current flows in either state; in power-down XFH, like Rb, holds fg at VSS.
* One device, not two in series (finding R26): a node between two long pfets switched at their
* gates floats, and at PD's fall their channel charge took it to -5.9 V in the extracted macro.
XDU1 nw pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN nw pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCW vss nw vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Inverters at minimum size (they drive only XFH's gate and Rb); pfets l=0.25 for leakage.
XI1N pdl nw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P pdl nw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N pdbl pdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P pdbl pdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fg's hold: w 4 um adds about 6 fF to fg; off in operation (leaks pA to nA at ff_hot). At w 2
* the reset's wake took fg 73 mV under VSS at ff_cold, 1.963 V from XMF's drain (R37).
XFH fg pdl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Follower: W 96 um (16 x 6 um), L 0.15 um: gm about 3.3 mS at 0.17 mA (tt), for an output pole
* near 1.3 GHz with 0.4 pF; twice the first cut's 48 um for less noise at RFOUT. Its Cgs is
* bootstrapped by the follower's gain.
XMF vdd fg out vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16
+ ad=13.92 as=15.66 pd=100.64 ps=113.22
* Sink: 18 units of the nbias unit (w 1, l 3), 18 x 10 uA = 0.18 mA at 27 C (PTAT), each its own
* instance so that mismatch draws per unit. Strong inversion (Vov about 0.45 V; RFOUT sits 0.3 V
* or more above that) keeps the sink's gm, and so its noise current into RFOUT, low. The sink
* sets the follower's IM3 through x = w*CL*Vout/Isink; with the higher-Rin match (RF 17 kohm)
* the tones at RFOUT are larger, and 18 units rather than 15 took IIP3 at tt from -20.0 to
* -18.4 dBm (RF 6.9 kohm, design notes).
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
XMS16 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS17 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS18 out nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
