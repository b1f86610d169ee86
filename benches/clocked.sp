* clocked: brume-lna's supply current in power-down with CLK running at 50 MHz (ipd_clocked_ua,
* finding R5), on the macro (cells/brume_lna.spice: the core and the trim register as kit-cell
* transistors). A datasheet figure, held by no row: the port contract keeps CLK static in
* power-down but for the write, and the supply bench's ipd_ua is taken so.
* Counted as in the supply bench: the macro's VDD and the currents its input pins draw from their
* drivers (each as a magnitude); not counted: the bench's reference supply, the IBIAS sink, the
* source and the search die, which finds the code at the operating point (lib/trim_search.ctl).
* Sequence (pins through 1 kohm with 1 ns edges): PD high through the whole run; RST_N low through
* the operating point, rising at 0.1 us; the write at 0.3 us as in the supply bench (WE and LOCK
* high 0.29 to 0.31 us, CLK rising at 0.30, 0.32 and 0.34 us); CLK at 50 MHz from 0.5 us;
* ipd_clocked over 1.5 to 2.5 us, after 50 cycles, as the supply bench read it before (there at
* 7 to 8 us, 4 us after PD's rise: the core's tail, a few nanoamperes then, is absent here, where
* the core never wakes).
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
Vpdm pdmd 0 dc {vdd}
Vrstm rstmd 0 dc 0 pwl(0 0 0.1u 0 0.101u {vdd})
Vclkm clkmd 0 dc 0 pwl(0 0 0.3u 0 0.301u {vdd} 0.31u {vdd} 0.311u 0 0.32u 0 0.321u {vdd}
+ 0.33u {vdd} 0.331u 0 0.34u 0 0.341u {vdd} 0.35u {vdd} 0.351u 0 0.5u 0 0.501u {vdd} 0.51u {vdd}
+ 0.511u 0 0.52u 0 r=0.5u)
Vwem wemd 0 dc 0 pwl(0 0 0.29u 0 0.291u {vdd} 0.31u {vdd} 0.311u 0)
Vlockm lockmd 0 dc 0 pwl(0 0 0.29u 0 0.291u {vdd} 0.31u {vdd} 0.311u 0)
* D follows the search die's trim drivers (the code found), static through the run.
Bdm0 dm0d 0 V = v(t0d) > 0.5*{vdd} ? {vdd} : 0
Bdm1 dm1d 0 V = v(t1d) > 0.5*{vdd} ? {vdd} : 0
Bdm2 dm2d 0 V = v(t2d) > 0.5*{vdd} ? {vdd} : 0
Bdm3 dm3d 0 V = v(t3d) > 0.5*{vdd} ? {vdd} : 0

* KLU solves the macro's matrix; the step is the supply bench's old one (2 ns).
.option klu
.control
.include lib/trim_search.ctl
save i(vddm) i(vpdm) i(vclkm) i(vrstm) i(vwem) i(vlockm) i(vidm0) i(vidm1) i(vidm2) i(vidm3) v(trm0) v(trm1) v(trm2) v(trm3)
tran 2n 2.5u
let itot = -i(vddm) + abs(i(vpdm)) + abs(i(vclkm)) + abs(i(vrstm)) + abs(i(vwem)) + abs(i(vlockm)) + abs(i(vidm0)) + abs(i(vidm1)) + abs(i(vidm2)) + abs(i(vidm3))
meas tran ioffc avg itot from=1.5u to=2.5u
* The code the register holds (levels against half of vdd).
let tat = 1.4e-6
let half = 0.5*$vcorner
.include lib/pin_code.ctl
let written_code = code_at
echo written_code = $&written_code
let ipd_clocked_ua = 1e6*ioffc
echo ipd_clocked_ua = $&ipd_clocked_ua
.endc
.end
