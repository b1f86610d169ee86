* ------------------------------------------------------------------
* lna_dac.spice - 4-bit trim DAC and PMOS header
* ------------------------------------------------------------------
* Logic pfets at l 0.25: at l 0.15 they leak 40 nA/um at ff_hot.
.subckt lna_dac vdd vss ibias t0 t1 t2 t3 pd pdb vcore nbias
* Reference diode: 4 unit fingers
XD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* IBIAS switch: nfet, l 0.5
* No pfet half: it would be off at ss_cold.
XSW pbias pdb ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pbias pull-up in power-down
XPU pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pbias decap: 7 MHz pole
XCD vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=4 nf=8 ad=13.34 as=16.67 pd=94.32 ps=117.9
* Fixed units, moderate inversion
XH00 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH01 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH02 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH03 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH04 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH05 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH06 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH07 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* bit 0: 1 unit
XH08 vcore g0 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* bit 1: 2 units
XH09 vcore g1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH10 vcore g1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* bit 2: 4 units
XH11 vcore g2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH12 vcore g2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH13 vcore g2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH14 vcore g2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* bit 3: 8 units
XH15 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH16 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH17 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH18 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH19 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH20 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH21 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH22 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* bit 0: TG, pbias mid-rail
XI0N t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT0N g0 t0 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT0P g0 t0b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0 g0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t0b load, 20 fF: edge overshoot (R37)
XC0 vss t0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1 switch
XI1N t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1N g1 t1 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P g1 t1b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1 g1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t1b load, 20 fF: edge overshoot (R37)
XC1 vss t1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2 switch
XI2N t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2N g2 t2 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P g2 t2b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2 g2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t2b load, 20 fF: edge overshoot (R37)
XC2 vss t2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 3 switch
XI3N t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT3N g3 t3 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P g3 t3b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU3 g3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* t3b load, 20 fF: edge overshoot (R37)
XC3 vss t3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nbias: one sink unit
XCP nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XND nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nbias pull-down, l 0.5
XNPD nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_dac
