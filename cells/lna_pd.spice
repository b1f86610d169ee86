* lna_pd: power-down driver of brume-lna.
* pdin (the register's pdc: the PD pin or a reset) -> pdb = not pdin -> pd = not pdb. Power-down
* is pdin high: pd high, pdb low. The PD pin itself (pdpin) goes to the register and carries the
* weak pull-up, so an open PD pin powers the macro down.
* Junction areas: xschem's finger formula, 0.29 um diffusion strips.
.subckt lna_pd pdin pdpin pd pdb vdd vss
* Pull-up on pdpin: two pfets in series, w=0.42 l=12 each (gates on vss, never switched, so
* their middle node follows the pin), so that a floating pin powers down and a driven one sees
* a fraction of a microamp. l=12 lies inside the kit's l 8 to 20.2 um
* bin, where the model passes BSIM's own parameter check at every corner (at l=20 the ss corner
* stops with 'Pclm is not positive': its output conductance would mean nothing). No current in
* power-down (pin high, Vsd = 0).
XPU1 pum vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 pdpin vss pum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Inverter 1 (pdb): drives the second inverter and about 2 pF of switch gates with 10-90% edges
* of 1.5 to 4.5 ns over the corners. The pfet is off in power-down with 1.89 V across it, so
* l=0.25 (l=0.15 would leak about 40 nA/um at ff_hot). pfet 3x the nfet: rise within
* 1.5x of fall.
XN1 pdb pdin vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XP1 pdb pdin vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* Inverter 2 (pd): the same sizes for about 2 pF (the buffer's output hold, the nbias
* pull-down, ...). Its nfet is the one off in power-down: nfet_01v8 at l=0.15 leaks tens of pA.
* Whole cell in power-down at ff_hot: about 0.2 nA.
XN2 pd pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XP2 pd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
.ends lna_pd
