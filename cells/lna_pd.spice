* lna_pd: power-down driver of brume-lna.
* pdin (the register's pdc: the PD pin or a reset) -> pdb = not pdin -> pd = not pdb. Power-down
* is pdin high: pd high, pdb low. The PD pin itself (pdpin) goes to the register and carries the
* weak pull-up, so an open PD pin powers the macro down.
* Junction areas: xschem's finger formula, 0.29 um diffusion strips.
.subckt lna_pd pdin pdpin pd pdb vdd vss
* Pull-up on pdpin: one pfet, w=0.42 l=18, gate on vss (never switched), so that a floating pin
* powers down; a pin driven low draws 0.61 uA (0.42 to 0.86 uA over the corners), none in
* power-down (pin high, Vsd = 0). One device, no middle node: two in series left a node that
* swung past VDD at PD's fall (design review, R37). l=18 lies inside the kit's l 8 to 20.2 um
* bin, where the model passes BSIM's own parameter check at every corner (at l=20 the ss
* corner stops with 'Pclm is not positive').
XPU pdpin vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Input edge slowed: 18 kohm at tt (16.3 kohm at ff_cold) into inverter 1's gates, so that
* pdb's edge does not kick pd past VDD through their coupling (R37).
XRI pdin pdr vss sky130_fd_pr__res_high_po w=0.35 l=18
* Inverter 1 (pdb): drives the second inverter and about 2 pF of switch gates with 10-90% edges
* of 1.5 to 4.5 ns over the corners. The pfet is off in power-down with 1.89 V across it, so
* l=0.25 (l=0.15 would leak about 40 nA/um at ff_hot). pfet 3x the nfet: rise within
* 1.5x of fall.
XN1 pdb pdr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XP1 pdb pdr vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* Inverter 2 (pd): the same sizes for about 2 pF (the buffer's output hold, the nbias
* pull-down, ...). Its nfet is the one off in power-down: nfet_01v8 at l=0.15 leaks tens of pA.
* Whole cell in power-down at ff_hot: about 0.2 nA.
XN2 pd pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XP2 pd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
.ends lna_pd
