* supply: brume-lna supply current, active after trim (idd_ma, and power_mw at the corner's VDD)
* and in power-down (ipd_ua), from a transient. Counted: the IP's VDD and the currents its input
* pins draw from their drivers (PD and the trim pins, each as a magnitude). Not counted: the
* bench's reference supply vb and the IBIAS sink (the PTAT current comes from the IP's VDD through
* its diode and is in I(VDD) already), the source.
* PD rises at 2 us with a 1 ns edge; the logic's clock is static (the datasheet's pin condition).
.include lib/die.spice
.include lib/drivers.spice
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0 pwl(0 0 2u 0 2.001u {vdd})

.control
.include lib/trim_search.ctl
tran 2n 6u
let itot = -i(vdd) + abs(i(vpd)) + abs(i(vt0)) + abs(i(vt1)) + abs(i(vt2)) + abs(i(vt3))
meas tran iact avg itot from=1u to=2u
meas tran ioff avg itot from=5u to=6u
let idd_ma = 1000*iact
let ipd_ua = 1e6*ioff
echo idd_ma = $&idd_ma
* Power: the corner's VDD times the current counted in idd_ma (the IP's VDD and its pins' drivers).
let power_mw = $vcorner*idd_ma
echo power_mw = $&power_mw
echo ipd_ua = $&ipd_ua
.endc
.end
