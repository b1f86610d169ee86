* macro: the drawn macro brume_lna alone, extracted (cells/brume_lna.spice: the core and the
* trim register from one layout), in a short transient at its reset code (row macro_gain of
* signoff/brume_macro.toml). An operating point alone would leave the register's state undefined,
* so the register is reset with PD high, both are released, the core wakes at code 8, and a
* 403 MHz tone gives the gain from the available source voltage to RFOUT with its 0.3 pF.
* Around the macro (lib/macro.spice): its reference sink, the 50 ohm source, board and package,
* the next stage, and 1 kohm in series with each input pin.
* Sequence (1 ns edges): PD high and RST_N low through the operating point; RST_N rises at
* 0.1 us; PD falls at 0.2 us (the wake); the tone from 2.6 us, its gain over the last 90 cycles
* before 3.0 us. trim0..trim3 are read on the pins at 2.5 us (reset_code, expected 8).
.include ../cells/brume_lna.spice
.include lib/parts.spice
* Gear integration, as in the whole bench (design notes, 15).
.option method=gear
.include lib/macro.spice
Vddm vddm 0 dc {vdd}
Vsrcm srcm 0 dc 0 sin(0 1m 403e6 2.6u)
Vpdm pdmd 0 dc {vdd} pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Vrstm rstmd 0 dc 0 pwl(0 0 0.1u 0 0.101u {vdd})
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
let half = 0.5*v(vddm)[0]
let tat = 2.5e-6
.include lib/pin_code.ctl
let reset_code = code_at
meas tran iddm avg i(vddm) from=2.2u to=2.6u
let idd_ma = -1000*iddm
let tend = 3e-6
.include lib/tone_gain.ctl
echo reset_code = $&reset_code
echo idd_ma = $&idd_ma
echo gain_db = $&gain_db
.endc
.end
