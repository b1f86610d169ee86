* whole: the whole brume-lna on transistors in one transient: a 1 us supply ramp, the trim code
* applied, PD entry and wake, then a 403 MHz tone in the last 0.4 us.
* Sequence: supply 0 -> vdd over 0..1 us (the trim pins and the reference ramp with it); settled
* figures taken over 5.5..6 us; PD high 6..7 us (1 ns edges); the tone (Va = 0.5 mV, -56 dBm)
* from 9.6 us; gain over the last 90 cycles. The trim code is found at the operating point by the
* production search and driven on the pins (the trim register joins this bench when it exists).
* startup_us: from the supply reaching 95% (0.95 us) until supply current and RFOUT's level stay
* within 2% of their settled values; wake_us likewise from PD's fall at 7 us.
.include lib/die.spice
* Gear integration: the trapezoidal rule left the supply current ringing sample to sample
* (+-2.7% at ss_cold) after PD's release, through the ideal supply into the core's capacitance,
* and the wake figure never settled to 2% (design notes).
.option method=gear
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vsrc src 0 dc 0 ac 2 sin(0 1m 403e6 9.6u)
Vpd pdd 0 dc 0 pwl(0 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0)
* Trim drivers: Vt0..Vt3 hold the code's levels (set by the search at the operating point, at the
* corner's vdd after it); Bt0..Bt3 drive vdd's present level where the bit is 1, so the pins
* ramp with the supply.
Vt0 t0c 0 dc 0
Vt1 t1c 0 dc 0
Vt2 t2c 0 dc 0
Vt3 t3c 0 dc 0
Bt0 t0d 0 V = v(t0c) > 0.5*v(vdd) ? v(vdd) : 0
Bt1 t1d 0 V = v(t1c) > 0.5*v(vdd) ? v(vdd) : 0
Bt2 t2d 0 V = v(t2c) > 0.5*v(vdd) ? v(vdd) : 0
Bt3 t3d 0 V = v(t3c) > 0.5*v(vdd) ? v(vdd) : 0

.control
.include lib/trim_search.ctl
* The transient starts from the supply at 0 V: its operating point takes Vdd's dc value, which
* the search left at the corner's supply, so it is set to 0 first (the pwl then ramps it).
alter vdd dc=0
save v(rfout) i(vdd) v(vdd) v(xdut.xbuf.fg) v(xdut.xamp.g1) v(xdut.xamp.g2) v(xdut.out) v(xdut.vcore)
tran 1n 10u 0 1n
let idd = -i(vdd)
meas tran idd_f avg idd from=5.5u to=6u
meas tran vo_f avg v(rfout) from=5.5u to=6u
meas tran idd_w avg idd from=9.3u to=9.6u
meas tran vo_w avg v(rfout) from=9.3u to=9.6u
meas tran ipd_whole avg idd from=6.5u to=7u
let ei = abs(idd/idd_f - 1)
let ev = abs(v(rfout)/vo_f - 1)
let err = (ei + ev + abs(ei - ev))/2
meas tran tsettle when err=0.02 cross=last from=0.95u to=6u
let startup_us = (tsettle - 0.95e-6)*1e6
let eiw = abs(idd/idd_w - 1)
let evw = abs(v(rfout)/vo_w - 1)
let errw = (eiw + evw + abs(eiw - evw))/2
meas tran twake when errw=0.02 cross=last from=7u to=9.6u
let wake_us = (twake - 7e-6)*1e6
* Tone: rms of RFOUT less its mean over the last 90 cycles, against Va = 0.5 mV.
let t0 = 10e-6 - 90/403e6
meas tran vavg avg v(rfout) from=$&t0 to=10u
let vtone = v(rfout) - vavg
meas tran vrms rms vtone from=$&t0 to=10u
meas tran vpp pp vtone from=$&t0 to=10u
let gain_db = 20*log10(vrms*sqrt(2)/0.5e-3)
let gain_pp_db = 20*log10(vpp/2/0.5e-3)
echo gain_pp_db = $&gain_pp_db
let idd_ma_whole = idd_f*1000
let ipd_ua_whole = ipd_whole*1e6
echo startup_us = $&startup_us
* Oxide stress (finding R16): the largest voltage across a thin-oxide device's gate and its
* source, drain or bulk, for the devices on fg (the follower: drain vdd, source RFOUT, bulk VSS),
* g1 (M1: source and bulk VSS, drain out) and g2 (M2: source and bulk vcore, drain out), over the
* whole transient (ramp, PD entry and wake, tone); out is the drain of M1 and M2.
let vt_fg_rfout = abs(v(xdut.xbuf.fg) - v(rfout))
let vt_fg_vdd = abs(v(xdut.xbuf.fg) - v(vdd))
let vt_fg_vss = abs(v(xdut.xbuf.fg))
let vt_g1_vss = abs(v(xdut.xamp.g1))
let vt_g1_out = abs(v(xdut.xamp.g1) - v(xdut.out))
let vt_g2_vcore = abs(v(xdut.xamp.g2) - v(xdut.vcore))
let vt_g2_out = abs(v(xdut.xamp.g2) - v(xdut.out))
set vtmax = 0
set vtpair = none
foreach pair fg_rfout fg_vdd fg_vss g1_vss g1_out g2_vcore g2_out
  meas tran pk_$pair max vt_$pair
  let pkv = pk_$pair
  if pkv > $vtmax
    set vtmax = "$&pkv"
    set vtpair = $pair
  end
end
echo vterm_max_v = $vtmax
echo vterm_max is across $vtpair
echo wake_us = $&wake_us
echo gain_db = $&gain_db
echo idd_ma_whole = $&idd_ma_whole
echo ipd_ua_whole = $&ipd_ua_whole
.endc
.end
