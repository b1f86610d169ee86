* supply: brume-lna supply current on the macro (cells/brume_lna.spice: the core and the trim register as
* kit-cell transistors), active after trim (idd_ma, and power_mw at the corner's VDD) and in
* power-down (ipd_ua, CLK static: the datasheet's pin condition), from one transient. The
* power-down current with CLK running (finding R5) is the clocked bench's.
* Counted: the macro's VDD and the currents its input pins draw from their drivers (PD, CLK, RST_N,
* WE, LOCK, D0 to D3, each as a magnitude). Not counted: the bench's reference supply and the
* IBIAS sink (the PTAT current comes from the IP's VDD through its diode and is in I(VDD)
* already), the source, and the search die.
* The search die (lib/around.spice, its own supply, reference and source) finds the code at the
* operating point (lib/trim_search.ctl); the host writes it into the macro through the pins.
* Sequence (pins through 1 kohm with 1 ns edges): PD high and RST_N low through the operating
* point; RST_N rises at 0.1 us; the write at 0.3 us (D holds the code, WE and LOCK high 0.29 to
* 0.31 us, CLK rising at 0.30, 0.32 and 0.34 us), in power-down as the port contract asks; PD
* falls at 0.5 us; idd over 2 to 3 us; PD rises at 3 us (1 ns edge); ipd over 5 to 6 us with CLK,
* WE and D static, 2 us after PD's rise, on the power-down current's last tail (at tt 72 nA over
* 3.2 to 3.45 us, 4.0 nA over 4.5 to 5 us, 3.1 and 2.6 nA over the window's two halves).
* Time step: at most 10 ns (2 ns before). Every edge is a breakpoint of its source, and the step
* control resolves it; the settled windows need no finer grid: idd_ma the same to 5 digits at tt
* and ff_hot. ipd_ua is the average of a supply current that the trapezoidal rule rings by about
* +-11 uA sample to sample in power-down (the pins' currents counted as magnitudes rectify part
* of it), so it moves a few percent with the step or the solver: 2.76 nA at tt before, 2.86 with
* KLU at 2 ns, 2.68 now; at ff_hot 8.87 nA at 2 ns, 9.08 now (gear integration: 2.28 nA at tt).
* KLU solves the macro's matrix (the sparse solver is a fifth slower).
.include ../cells/brume_lna.spice
.include lib/around.spice
.include lib/drivers.spice
* The search die's supply, source and PD driver.
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

* The measured macro (lib/macro.spice): its own supply; the source at rest.
.include lib/macro.spice
Vddm vddm 0 dc {vdd}
Vsrcm srcm 0 dc 0
Vpdm pdmd 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3u 0 3.001u {vdd})
Vrstm rstmd 0 dc 0 pwl(0 0 0.1u 0 0.101u {vdd})
Vclkm clkmd 0 dc 0 pwl(0 0 0.3u 0 0.301u {vdd} 0.31u {vdd} 0.311u 0 0.32u 0 0.321u {vdd}
+ 0.33u {vdd} 0.331u 0 0.34u 0 0.341u {vdd} 0.35u {vdd} 0.351u 0)
Vwem wemd 0 dc 0 pwl(0 0 0.29u 0 0.291u {vdd} 0.31u {vdd} 0.311u 0)
Vlockm lockmd 0 dc 0 pwl(0 0 0.29u 0 0.291u {vdd} 0.31u {vdd} 0.311u 0)
* D follows the search die's trim drivers (the code found), static through the run.
Bdm0 dm0d 0 V = v(t0d) > 0.5*{vdd} ? {vdd} : 0
Bdm1 dm1d 0 V = v(t1d) > 0.5*{vdd} ? {vdd} : 0
Bdm2 dm2d 0 V = v(t2d) > 0.5*{vdd} ? {vdd} : 0
Bdm3 dm3d 0 V = v(t3d) > 0.5*{vdd} ? {vdd} : 0

.option klu
.control
.include lib/trim_search.ctl
save i(vddm) i(vpdm) i(vclkm) i(vrstm) i(vwem) i(vlockm) i(vidm0) i(vidm1) i(vidm2) i(vidm3) v(trm0) v(trm1) v(trm2) v(trm3)
tran 10n 6u
let itot = -i(vddm) + abs(i(vpdm)) + abs(i(vclkm)) + abs(i(vrstm)) + abs(i(vwem)) + abs(i(vlockm)) + abs(i(vidm0)) + abs(i(vidm1)) + abs(i(vidm2)) + abs(i(vidm3))
meas tran iact avg itot from=2u to=3u
meas tran ioff avg itot from=5u to=6u
* The code the register holds while idd is measured (levels against half of vdd).
let tat = 2.5e-6
let half = 0.5*$vcorner
.include lib/pin_code.ctl
let written_code = code_at
echo written_code = $&written_code
let idd_ma = 1000*iact
let ipd_ua = 1e6*ioff
echo idd_ma = $&idd_ma
* Power: the corner's VDD times the current counted in idd_ma (the IP's VDD and its pins' drivers).
let power_mw = $vcorner*idd_ma
echo power_mw = $&power_mw
echo ipd_ua = $&ipd_ua
.endc
.end
