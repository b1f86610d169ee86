* ------------------------------------------------------------------
* lna_amp.spice - current-reuse resistive-feedback amplifier
* ------------------------------------------------------------------
* M2's gate is AC-coupled and held at VSS, so the stack fits 1.71 V.
.subckt lna_amp rfin out vcore vdd vss

* M1: gm/Id 21, trim reach
XM1 out g1 vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.2 nf=32
+ ad=46.4 as=49.3 pd=329.28 ps=349.86
* M2: L 0.5 for |Vt|
XM2 out g2 vcore vcore sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=32
+ ad=46.4 as=49.3 pd=329.28 ps=349.86

* RF: high Rin, low NF
XRF out g1 vss sky130_fd_pr__res_high_po w=1.41 l=70

* Cg2: 7x M2's gate
XCg2a g1 g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg2b g1 g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCg2c g1 g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Rg2: holds g2 at VSS
XRg2 g2 vss vss sky130_fd_pr__res_high_po w=0.35 l=118

* Cp: counted units for centring
XCp01 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp02 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp03 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp04 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp05 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp06 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp07 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp08 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp09 g1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* g1 clamp (finding R14): MOS units, l 0.5 for pA leak.
* Not the kit's diodes: their rs_int node stalls every transient.
XCLN1 g1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLN2 g1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLN3 g1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLN4 g1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP1 g1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP2 g1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP3 g1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLP4 g1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cdc: 40 pF DC block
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

* vcore decap: M2's AC ground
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
