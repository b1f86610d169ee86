* ------------------------------------------------------------------
* lna_pd.spice - power-down driver and PD pin pull-up
* ------------------------------------------------------------------
* pdin high powers down: pd high, pdb low.
.subckt lna_pd pdin pdpin pd pdb vdd vss
* Pull-up, l 18: 0.6 uA, open pin powers down
* One device: a middle node swung past VDD (R37).
* Not l 20: the ss model stops there ('Pclm is not positive').
XPU pdpin vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Input R, 18 kohm: slower edge (R37)
XRI pdin pdr vss sky130_fd_pr__res_high_po w=0.35 l=18
* Inverter 1 (pdb): 2 pF
* pfet: l 0.25 for leak, 3x
XN1 pdb pdr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XP1 pdb pdr vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* Inverter 2 (pd): same sizes
XN2 pd pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XP2 pd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
.ends lna_pd
