* ------------------------------------------------------------------
* lna_buf.spice - AC-coupled NMOS follower into 0.3 pF
* ------------------------------------------------------------------
* No DC current in either state; power-down holds fg and RFOUT at VSS.
.subckt lna_buf in out vdd vss nbias pd pdb

* Cc: 6% signal loss
XCc in fg sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Rb: 60 kohm to pdbl
XRb fg pdbl vss sky130_fd_pr__res_high_po w=0.35 l=60

* Ordered wake (finding R16): XFH holds fg at VSS until pdl falls,
* about 0.5 us after wake, so out's settling cannot lift fg past VDD.
* One pull-up device: a node between two long pfets floats (finding R26).
XDU1 nw pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN nw pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCW vss nw vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Minimum inverters, pfet l 0.25
XI1N pdl nw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P pdl nw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N pdbl pdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P pdbl pdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fg hold, w 4: reset wake (R37)
XFH fg pdl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Follower: 1.3 GHz pole
XMF vdd fg out vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16
+ ad=13.92 as=15.66 pd=100.64 ps=113.22
* Sink: 18 units, sets IIP3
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
* nbias filter: 10 MHz pole
XCN1 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCN2 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCN3 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCN4 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* RFOUT hold: under 2 fF
XMH out pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lna_buf
