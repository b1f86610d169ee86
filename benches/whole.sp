* whole: the whole brume-lna macro (cells/brume_lna.spice: the core and the trim register as kit-cell
* transistors) in one transient: a 1 us supply ramp with reset held, start-up at the register's reset
* code, the trimmed code written through the pins with lock while PD is high, the wake at that code,
* then a 403 MHz tone.
*
* Two dies. The search die (lib/around.spice: lna_core with its trim pins on the bench's drivers,
* its own supply, reference and source, nothing on its RFOUT but the next stage) runs the
* production search at the operating point (lib/trim_search.ctl, 27 C and 1.8 V) and stays at the
* corner's supply and the code found. The measured die is the macro Xmac on its own supply vddm,
* reference, source and board: its register drives the core's trim, and it learns the code only
* through its pins, as the host writes it.
* Sequence (pins through 1 kohm with 1 ns edges):
*   0 to 1 us      supply ramp 0 -> vdd; RST_N low through the operating point and the ramp
*   1.2 us         RST_N rises: the register holds its reset code, 8
*   3.5 to 3.95 us settled at code 8: startup_us, from the supply reaching 95% (0.95 us) until the
*                  supply current and RFOUT's level stay within 2% of their values here
*   4 to 6 us      PD high: ipd_ua_whole over 4.5 to 4.95 us. The host's write at 5 us: D holds the
*                  code found, WE and LOCK high 4.99 to 5.01 us, CLK at 50 MHz for three cycles
*                  (rising 5.00, 5.02, 5.04 us), static before and after; written_code and locked
*                  read on the pins at 5.5 us. The code is written in power-down (the port
*                  contract): a code change while active kicks the DAC's bias line and overstresses
*                  the follower's gate (design notes, 17)
*   6 us           PD falls: write_settle_us, from PD's fall until the supply current and RFOUT's
*                  level stay within 2% of their values at 9.3 to 9.6 us (the wake at the new code)
*   9.6 to 10 us   the tone (Va = 0.5 mV, -56 dBm); gain over the last 90 cycles
* The macro top (which includes lna_core), then the search die's surroundings around an
* lna_core of its own (lib/around.spice, the same as lib/die.spice's but for the core's include).
.include ../cells/brume_lna.spice
.include lib/around.spice
.include lib/drivers.spice
* Gear integration: the trapezoidal rule left the supply current ringing sample to sample
* (+-2.7% at ss_cold) after PD's release, through the ideal supply into the core's capacitance,
* and the wake figure never settled to 2% (design notes).
.option method=gear
* The search die's supply, source and PD driver.
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

* The measured macro (lib/macro.spice): its own supply ramps, its source carries the tone.
.include lib/macro.spice
Vddm vddm 0 dc {vdd} pwl(0 0 1u {vdd})
Vsrcm srcm 0 dc 0 sin(0 1m 403e6 9.6u)
* Pin drivers. D follows the search die's trim drivers (the code found), at vddm's present level
* where the bit is 1, static through the run.
Vpdm pdmd 0 dc 0 pwl(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0)
Vrstm rstmd 0 dc 0 pwl(0 0 1.2u 0 1.201u {vdd})
Vclkm clkmd 0 dc 0 pwl(0 0 5u 0 5.001u {vdd} 5.01u {vdd} 5.011u 0 5.02u 0 5.021u {vdd}
+ 5.03u {vdd} 5.031u 0 5.04u 0 5.041u {vdd} 5.05u {vdd} 5.051u 0)
Vwem wemd 0 dc 0 pwl(0 0 4.99u 0 4.991u {vdd} 5.01u {vdd} 5.011u 0)
Vlockm lockmd 0 dc 0 pwl(0 0 4.99u 0 4.991u {vdd} 5.01u {vdd} 5.011u 0)
Bdm0 dm0d 0 V = v(t0d) > 0.5*{vdd} ? v(vddm) : 0
Bdm1 dm1d 0 V = v(t1d) > 0.5*{vdd} ? v(vddm) : 0
Bdm2 dm2d 0 V = v(t2d) > 0.5*{vdd} ? v(vddm) : 0
Bdm3 dm3d 0 V = v(t3d) > 0.5*{vdd} ? v(vddm) : 0

.control
.include lib/trim_search.ctl
* The transient's operating point takes Vddm's dc value: the supply starts at 0 V (the pwl ramps it).
alter vddm dc=0
save v(rfoutm) i(vddm) v(vddm) v(xmac.xcore.xbuf_fg) v(xmac.xcore.xamp_g1) v(xmac.xcore.xamp_g2) v(xmac.xcore.out) v(xmac.xcore.vcore) v(trm0) v(trm1) v(trm2) v(trm3) v(lockedm)
tran 1n 10u 0 1n
let idd = -i(vddm)
meas tran idd_r avg idd from=3.5u to=3.95u
meas tran vo_r avg v(rfoutm) from=3.5u to=3.95u
meas tran idd_w avg idd from=9.3u to=9.6u
meas tran vo_w avg v(rfoutm) from=9.3u to=9.6u
meas tran ipd_whole avg idd from=4.5u to=4.95u
* Start-up at the reset code.
let ei = abs(idd/idd_r - 1)
let ev = abs(v(rfoutm)/vo_r - 1)
let err = (ei + ev + abs(ei - ev))/2
meas tran tsettle when err=0.02 cross=last from=0.95u to=3.95u
let startup_us = (tsettle - 0.95e-6)*1e6
* The code on the register's outputs and its locked flag before the write (3.9 us) and after it
* (5.5 us), levels against half of vdd.
meas tran vtr0 find v(trm0) at=5.5u
meas tran vtr1 find v(trm1) at=5.5u
meas tran vtr2 find v(trm2) at=5.5u
meas tran vtr3 find v(trm3) at=5.5u
meas tran vlk find v(lockedm) at=5.5u
meas tran vtr0r find v(trm0) at=3.9u
meas tran vtr1r find v(trm1) at=3.9u
meas tran vtr2r find v(trm2) at=3.9u
meas tran vtr3r find v(trm3) at=3.9u
let half = 0.5*$vcorner
let written_code = (vtr0 gt half) + 2*(vtr1 gt half) + 4*(vtr2 gt half) + 8*(vtr3 gt half)
let reset_code = (vtr0r gt half) + 2*(vtr1r gt half) + 4*(vtr2r gt half) + 8*(vtr3r gt half)
let locked = vlk gt half
let written_ok = written_code eq $code
* Settling after the write: from PD's fall at 6 us, against the trimmed code's settled values.
let eiw = abs(idd/idd_w - 1)
let evw = abs(v(rfoutm)/vo_w - 1)
let errw = (eiw + evw + abs(eiw - evw))/2
meas tran twake when errw=0.02 cross=last from=6u to=9.6u
let write_settle_us = (twake - 6e-6)*1e6
* Tone: rms of RFOUT less its mean over the last 90 cycles, against Va = 0.5 mV.
let t0 = 10e-6 - 90/403e6
meas tran vavg avg v(rfoutm) from=$&t0 to=10u
let vtone = v(rfoutm) - vavg
meas tran vrms rms vtone from=$&t0 to=10u
meas tran vpp pp vtone from=$&t0 to=10u
let gain_db = 20*log10(vrms*sqrt(2)/0.5e-3)
let gain_pp_db = 20*log10(vpp/2/0.5e-3)
echo gain_pp_db = $&gain_pp_db
let idd_ma_whole = idd_w*1000
let idd_ma_reset = idd_r*1000
let ipd_ua_whole = ipd_whole*1e6
echo reset_code = $&reset_code
echo startup_us = $&startup_us
echo written_code = $&written_code
echo written_ok = $&written_ok
echo locked = $&locked
echo write_settle_us = $&write_settle_us
* The probes name the core's inner nets as its extraction does (xbuf_fg for the schematic's
* xbuf.fg): signoff renames such paths only below an lna_core instanced in the deck itself, not
* below one inside the macro, so this deck runs on the extracted core (the configuration's layout
* key), not with --schematic.
* Oxide stress (finding R16): the largest voltage across a thin-oxide device's gate and its
* source, drain or bulk, for the devices on fg (the follower: drain vdd, source RFOUT, bulk VSS),
* g1 (M1: source and bulk VSS, drain out) and g2 (M2: source and bulk vcore, drain out), over the
* whole transient (ramp, reset, PD entry, write, wake, tone); out is the drain of M1 and M2.
let vt_fg_rfout = abs(v(xmac.xcore.xbuf_fg) - v(rfoutm))
let vt_fg_vdd = abs(v(xmac.xcore.xbuf_fg) - v(vddm))
let vt_fg_vss = abs(v(xmac.xcore.xbuf_fg))
let vt_g1_vss = abs(v(xmac.xcore.xamp_g1))
let vt_g1_out = abs(v(xmac.xcore.xamp_g1) - v(xmac.xcore.out))
let vt_g2_vcore = abs(v(xmac.xcore.xamp_g2) - v(xmac.xcore.vcore))
let vt_g2_out = abs(v(xmac.xcore.xamp_g2) - v(xmac.xcore.out))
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
echo gain_db = $&gain_db
echo idd_ma_reset = $&idd_ma_reset
echo idd_ma_whole = $&idd_ma_whole
echo ipd_ua_whole = $&ipd_ua_whole
.endc
.end
