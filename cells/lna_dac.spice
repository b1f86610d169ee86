* lna_dac: 4-bit bias trim DAC and PMOS header of brume-lna (first cut)
* IBIAS (the host's PTAT sink, 10 uA at 27 C) flows from a pfet diode (pbias) through a switch
* that opens in power-down. The header is 8 fixed + 1, 2, 4, 8 switched unit pfets, sources on vdd,
* drains on vcore (the amplifier's supply node): about 21.5 uA a unit at tt (vcore 1.15 V),
* 0.17 / 0.34 / 0.50 mA at codes 0 / 8 / 15. Segments switch at their gates only (transmission
* gate to pbias, or a pfet to vdd), nothing in the current path. nbias: a pfet copy of Iref
* into one nfet unit (w=1 l=3).
* Power-down (pd high, pdb low): the IBIAS switch opens, pbias and so every header gate goes to
* vdd, nbias is pulled to vss.
* Mirror devices (diode, header units, nbias copy) share one finger (w 2 um, l 0.5 um) and set
* their ratios by finger count, for a common-centroid array.
* Logic-level pfets use l=0.25: at l=0.15 a pfet_01v8 leaks about 40 nA/um at ff_hot
* (1.89 V, 85 C), at l=0.25 a few pA/um. Junction areas: xschem's finger formula, 0.29 um strips.
.subckt lna_dac vdd vss ibias t0 t1 t2 t3 pd pdb vcore nbias
* Reference diode: 4 fingers of the unit finger, 10 uA, Vsg 0.94 V (ff_hot) to 1.15 V (ss_cold).
XD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* IBIAS switch: nfet with its gate on pdb; pbias sits at 0.56 V (ss_cold) to 0.95 V (ff_hot), so
* its Vgs stays 0.9 V or more; l=0.5 for a pA-level leak when open. No pfet half: with its gate at
* 0 V and its source at pbias it would be off at ss_cold.
XSW pbias pdb ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Power-down pull-up on pbias: takes the bias line, every closed gate line and the decap to vdd
* (header under 1% in 35 ns or less); l=0.5 keeps its off-state leak into the diode at pA level.
XPU pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pbias decap: pfet, gate on pbias, the rest on vdd, so that pbias follows vdd (Vsg held across
* supply steps). 92 um x 4 um at about 5.3 fF/um2 near threshold: about 2 pF. With the header
* gates the pbias pole is near 7 MHz: the diode's and Iref's noise reaches the header 40 dB
* down at 403 MHz. Only 10 uA discharges it at wake: 99% of the header current in 0.27 us.
XCD vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=4 nf=8 ad=13.34 as=16.67 pd=94.32 ps=117.9
* Header: 23 unit pfets, sources on vdd, drains on vcore, each its own instance so that
* mismatch draws per unit. Unit w=18 l=0.5 nf=9 (9 fingers of 2 um), the diode 4 of the
* same fingers: 9/4 x 10 uA = 22.5 uA a unit at equal Vsd; 21.5 uA at tt with vcore at
* 1.15 V, since the unit's Vsd (0.65 V) is under the diode's (1.06 V). L=0.5: the shortest
* the plan allows, which keeps the 23 gates near 1.5 pF for settling; ro about 0.45 Mohm a
* unit. 2 um fingers keep the unit in moderate inversion (Vsg 0.94 to 1.15 V): at ss_cold,
* code 15, the current at Vsd 0.4 V is 96% of that at 0.7 V (the ro slope, no triode).
* 8 fixed units (code 0 = 0.18 mA), gates on pbias
XH00 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH01 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH02 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH03 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH04 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH05 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH06 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH07 vcore pbias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* bit 0: 1 unit on gate line g0
XH08 vcore g0 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* bit 1: 2 units on gate line g1
XH09 vcore g1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH10 vcore g1 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* bit 2: 4 units on gate line g2
XH11 vcore g2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH12 vcore g2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH13 vcore g2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH14 vcore g2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* bit 3: 8 units on gate line g3
XH15 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH16 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH17 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH18 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH19 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH20 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH21 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
XH22 vcore g3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
* Bit switches: all near minimum size, since the gate lines carry no DC current and the
* trim is static (a line settles in tens of ns); inverter pfet twice the nfet; every
* pfet l=0.25 for leakage (see above). The transmission gate is needed: pbias sits
* mid-rail, 0.56 to 0.95 V. XCb: about 20 fF on t_b (nfet gate), so that the register's
* sub-nanosecond t edge does not kick t_b past VDD through the inverter (R37: 70 mV at ff_cold).
* bit 0 switch: t0 high joins g0 to pbias (transmission gate), t0 low pulls g0 to vdd.
XI0N t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT0N g0 t0 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT0P g0 t0b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU0 g0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0 vss t0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1 switch: t1 high joins g1 to pbias (transmission gate), t1 low pulls g1 to vdd.
XI1N t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1N g1 t1 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P g1 t1b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU1 g1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 vss t1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2 switch: t2 high joins g2 to pbias (transmission gate), t2 low pulls g2 to vdd.
XI2N t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2N g2 t2 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P g2 t2b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU2 g2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 vss t2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 3 switch: t3 high joins g3 to pbias (transmission gate), t3 low pulls g3 to vdd.
XI3N t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3P t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT3N g3 t3 pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P g3 t3b pbias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XU3 g3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 vss t3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nbias: a 4-finger copy of the diode (10 uA) into ONE nfet unit, the unit of the buffer's sink
* (15 of them for 0.15 mA). nbias feeds gates only. The unit (w 1, l 3) runs in strong
* inversion (Vov about 0.45 V), so the sink's gm and its noise at RFOUT stay low.
XCP nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XND nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nbias pull-down in power-down: small, l=0.5 so it does not load nbias when off.
XNPD nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_dac
