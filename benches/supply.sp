* supply: brume-lna's supply current on the macro, active and in power-down
* ------------------------------------------------------------------
* supply.sp - macro supply current, active and power-down
* ------------------------------------------------------------------
* Counted: VDD and input pins
.include ../cells/brume_lna.spice
.include lib/around.spice
.include lib/drivers.spice
* Search die: supply, source, PD
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

* Measured macro, source at rest
.include lib/macro.spice
Vddm vddm 0 dc {vdd}
Vsrcm srcm 0 dc 0
* Reset, write, wake, power-down
Vpdm pdmd 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 0.501u 0 3u 0 3.001u {vdd})
Vrstm rstmd 0 dc 0 pwl(0 0 0.1u 0 0.101u {vdd})
Vclkm clkmd 0 dc 0 pwl(0 0 0.3u 0 0.301u {vdd} 0.31u {vdd} 0.311u 0 0.32u 0 0.321u {vdd}
+ 0.33u {vdd} 0.331u 0 0.34u 0 0.341u {vdd} 0.35u {vdd} 0.351u 0)
Vwem wemd 0 dc 0 pwl(0 0 0.29u 0 0.291u {vdd} 0.31u {vdd} 0.311u 0)
Vlockm lockmd 0 dc 0 pwl(0 0 0.29u 0 0.291u {vdd} 0.31u {vdd} 0.311u 0)
* D: the code found
Bdm0 dm0d 0 V = v(t0d) > 0.5*{vdd} ? {vdd} : 0
Bdm1 dm1d 0 V = v(t1d) > 0.5*{vdd} ? {vdd} : 0
Bdm2 dm2d 0 V = v(t2d) > 0.5*{vdd} ? {vdd} : 0
Bdm3 dm3d 0 V = v(t3d) > 0.5*{vdd} ? {vdd} : 0

* KLU for the macro
.option klu
.control
.include lib/trim_search.ctl
save i(vddm) i(vpdm) i(vclkm) i(vrstm) i(vwem) i(vlockm) i(vidm0) i(vidm1) i(vidm2) i(vidm3) v(trm0) v(trm1) v(trm2) v(trm3)
tran 10n 6u
let itot = -i(vddm) + abs(i(vpdm)) + abs(i(vclkm)) + abs(i(vrstm)) + abs(i(vwem)) + abs(i(vlockm)) + abs(i(vidm0)) + abs(i(vidm1)) + abs(i(vidm2)) + abs(i(vidm3))
* Active, then power-down
meas tran iact avg itot from=2u to=3u
* ipd_ua moves a few percent with the step or solver (design notes, 27).
meas tran ioff avg itot from=5u to=6u
* Code held during idd
let tat = 2.5e-6
let half = 0.5*$vcorner
.include lib/pin_code.ctl
let written_code = code_at
echo written_code = $&written_code
let idd_ma = 1000*iact
let ipd_ua = 1e6*ioff
echo idd_ma = $&idd_ma
* Power at corner VDD
let power_mw = $vcorner*idd_ma
echo power_mw = $&power_mw
echo ipd_ua = $&ipd_ua
.endc
.end
