* macro: the drawn macro brume_lna alone, extracted, at its reset code (row macro_gain)
* ------------------------------------------------------------------
* macro.sp - extracted macro's tone gain at reset code
* ------------------------------------------------------------------
* An op leaves the register's state undefined: reset under PD first.
.include ../cells/brume_lna.spice
.include lib/parts.spice
* Gear (design notes, 15)
.option method=gear
* Sink, source, board, next stage
.include lib/macro.spice
* Supply; tone from 2.6 us
Vddm vddm 0 dc {vdd}
Vsrcm srcm 0 dc 0 sin(0 1m 403e6 2.6u)
* Reset, then wake
Vpdm pdmd 0 dc {vdd} pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Vrstm rstmd 0 dc 0 pwl(0 0 0.1u 0 0.101u {vdd})
* Idle host pins
Vclkm clkmd 0 dc 0
Vwem wemd 0 dc 0
Vlockm lockmd 0 dc 0
Vdm0 dm0d 0 dc 0
Vdm1 dm1d 0 dc 0
Vdm2 dm2d 0 dc 0
Vdm3 dm3d 0 dc 0

.control
set num_threads=1
save v(rfoutm) i(vddm) v(vddm) v(trm0) v(trm1) v(trm2) v(trm3)
tran 1n 3u 0 1n
* Reset code at 2.5 us
let half = 0.5*v(vddm)[0]
let tat = 2.5e-6
.include lib/pin_code.ctl
let reset_code = code_at
* Supply before the tone
meas tran iddm avg i(vddm) from=2.2u to=2.6u
let idd_ma = -1000*iddm
* Tone gain before 3 us
let tend = 3e-6
.include lib/tone_gain.ctl
echo reset_code = $&reset_code
echo idd_ma = $&idd_ma
echo gain_db = $&gain_db
.endc
.end
