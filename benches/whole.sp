* whole: the whole brume-lna macro in one transient, from supply ramp to tone
* ------------------------------------------------------------------
* whole.sp - the whole macro from supply ramp to tone
* ------------------------------------------------------------------
* Two dies: the search die finds the code; the host writes it into Xmac.
.include ../cells/brume_lna.spice
.include lib/around.spice
.include lib/drivers.spice
* Gear (design notes, 15)
.option method=gear
* KLU: a sixth faster
.option klu
* Search die: supply, source, PD
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

* Macro: supply ramp, tone source
.include lib/macro.spice
Vddm vddm 0 dc {vdd} pwl(0 0 1u {vdd})
Vsrcm srcm 0 dc 0 sin(0 1m 403e6 12.1u)
* Host pins: two writes
Vpdm pdmd 0 dc 0 pwl(0 0 3.4u 0 3.401u {vdd} 4.2u {vdd} 4.201u 0 9.5u 0 9.501u {vdd} 10u {vdd}
+ 10.001u 0)
Vrstm rstmd 0 dc 0 pwl(0 0 1.2u 0 1.201u {vdd} 7u {vdd} 7.001u 0 7.05u 0 7.051u {vdd})
Vclkm clkmd 0 dc 0 pwl(0 0 3.9u 0 3.901u {vdd} 3.91u {vdd} 3.911u 0 3.92u 0 3.921u {vdd}
+ 3.93u {vdd} 3.931u 0 3.94u 0 3.941u {vdd} 3.95u {vdd} 3.951u 0 9u 0 9.001u {vdd} 9.01u {vdd}
+ 9.011u 0 9.02u 0 9.021u {vdd} 9.03u {vdd} 9.031u 0 9.04u 0 9.041u {vdd} 9.05u {vdd} 9.051u 0)
Vwem wemd 0 dc 0 pwl(0 0 3.89u 0 3.891u {vdd} 3.91u {vdd} 3.911u 0 8.99u 0 8.991u {vdd} 9.01u {vdd}
+ 9.011u 0)
Vlockm lockmd 0 dc 0 pwl(0 0 3.89u 0 3.891u {vdd} 3.91u {vdd} 3.911u 0 8.99u 0 8.991u {vdd}
+ 9.01u {vdd} 9.011u 0)
* D: the code found
Bdm0 dm0d 0 V = v(t0d) > 0.5*{vdd} ? v(vddm) : 0
Bdm1 dm1d 0 V = v(t1d) > 0.5*{vdd} ? v(vddm) : 0
Bdm2 dm2d 0 V = v(t2d) > 0.5*{vdd} ? v(vddm) : 0
Bdm3 dm3d 0 V = v(t3d) > 0.5*{vdd} ? v(vddm) : 0

.control
.include lib/trim_search.ctl
* `source` loads the list as a circuit: remcirc drops it.
* keep: a save line would be read at load, unset.
shell PYTHONPATH=$ROOT python3 -m brume_lna.save_nets --netlist cells.spice --netlist run.sp --lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice --top xmac --also "i(vddm) v(rfoutm) v(lockedm) v(trm0) v(trm1) v(trm2) v(trm3)" --out whole_save.cmd
source whole_save.cmd
remcirc
alias keep save
keep $save_nets
* Supply from 0 V
alter vddm dc=0
* 10 ns step (notes 27)
tran 1n 12.35u 0 10n
set filetype=binary
write whole.raw
* Settled levels
let idd = -i(vddm)
meas tran idd_r avg idd from=3.0u to=3.4u
meas tran vo_r avg v(rfoutm) from=3.0u to=3.4u
meas tran idd_w avg idd from=6.6u to=7.0u
meas tran vo_w avg v(rfoutm) from=6.6u to=7.0u
meas tran ipd_tail avg idd from=3.6u to=3.85u
meas tran idd_t avg idd from=11.7u to=12.1u
* Start-up at reset code
let ei = abs(idd/idd_r - 1)
let ev = abs(v(rfoutm)/vo_r - 1)
let err = (ei + ev + abs(ei - ev))/2
meas tran tsettle when err=0.02 cross=last from=0.95u to=3.4u
let startup_us = (tsettle - 0.95e-6)*1e6
* Settling after the write
let eiw = abs(idd/idd_w - 1)
let evw = abs(v(rfoutm)/vo_w - 1)
let errw = (eiw + evw + abs(eiw - evw))/2
meas tran twake when errw=0.02 cross=last from=4.2u to=7.0u
let write_settle_us = (twake - 4.2e-6)*1e6
* Wake ends 8.95 us: WE's edge at 8.99 us spikes the supply.
meas tran trwake when err=0.02 cross=last from=7.05u to=8.95u
let reset_wake_us = (trwake - 7.05e-6)*1e6
* Trim pins at five times
let half = 0.5*$vcorner
foreach tag 33 41 75 93 98
  let tat = $tag*1e-7
  .include lib/pin_code.ctl
  set code_$tag = "$&code_at"
end
meas tran vlk find v(lockedm) at=4.1u
let reset_code = $code_33
let written_code = $code_41
let reset_active_code = $code_75
let held_code = $code_93
let applied_code = $code_98
let locked = vlk gt half
let written_ok = written_code eq $code
* Active write: held, then applied
let active_write_ok = (held_code eq 8) * (applied_code eq $code)
* Tone gain, last 90 cycles
let tend = 12.35e-6
.include lib/tone_gain.ctl
echo gain_pp_db = $&gain_pp_db
let idd_ma_whole = idd_w*1000
let idd_ma_tone = idd_t*1000
let idd_ma_reset = idd_r*1000
* Entry tail, not settled (R40)
let ipd_tail_ua_whole = ipd_tail*1e6
echo reset_code = $&reset_code
echo startup_us = $&startup_us
echo written_code = $&written_code
echo written_ok = $&written_ok
echo locked = $&locked
echo write_settle_us = $&write_settle_us
echo reset_active_code = $&reset_active_code
echo reset_wake_us = $&reset_wake_us
echo held_code = $&held_code
echo applied_code = $&applied_code
echo active_write_ok = $&active_write_ok
echo gain_db = $&gain_db
echo idd_ma_reset = $&idd_ma_reset
echo idd_ma_whole = $&idd_ma_whole
echo idd_ma_tone = $&idd_ma_tone
echo ipd_tail_ua_whole = $&ipd_tail_ua_whole
.endc
.end
