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
*   0 to 1 us       supply ramp 0 -> vdd; RST_N low through the operating point and the ramp, so
*                   the core is powered down (the register's pdc: PD or a reset)
*   1.2 us          RST_N rises: the core wakes at the register's reset code, 8
*   3.0 to 3.4 us   settled at code 8: startup_us, from the supply reaching 95% (0.95 us) until the
*                   supply current and RFOUT's level stay within 2% of their values here; it
*                   includes the 0.25 us to RST_N's rise, before which the core is powered down
*   3.4 to 4.2 us   PD high: ipd_tail_ua_whole over 3.6 to 3.85 us, the power-down current's entry
*                   tail 0.2 us after PD's rise (finding R40: still falling there, from about 120 to
*                   50 nA at tt; the settled power-down current is the supply bench's ipd_ua, read
*                   2 us after PD's rise). The host's write at 3.9 us, as the
*                   port contract recommends: D holds the code found, WE and LOCK high 3.89 to
*                   3.91 us, CLK at 50 MHz for three cycles (rising 3.90, 3.92, 3.94 us), static
*                   before and after; written_code and locked read on the pins at 4.1 us
*   4.2 us          PD falls: write_settle_us, from PD's fall until the supply current and RFOUT's
*                   level stay within 2% of their values at 6.6 to 7.0 us (the trimmed code)
*   7.0 to 7.05 us  a reset while the amplifier runs (finding R31): the core powers down and the
*                   code goes to 8 in power-down; reset_active_code on the pins at 7.5 us;
*                   reset_wake_us from RST_N's rise until the current and level are back within 2%
*                   of code 8's (read up to 8.95 us)
*   9.0 us          a write while the amplifier runs (finding R30): the code found, with LOCK; the
*                   trim pins still hold 8 at 9.3 us (held_code)
*   9.5 to 10.0 us  PD high: the latch opens and the written code reaches the DAC (applied_code
*                   at 9.8 us); PD falls at 10.0 us and the core wakes at that code
*   12.1 to 12.35 us the tone (Va = 0.5 mV, -56 dBm); gain over the last 90 cycles, after
*                   10.7 cycles (settled within 0.003 dB after 5 at every corner: design notes, 27)
* The oxide bar (findings R16 and R26): the post (brume_lna.vterm) lists every thin-oxide MOS
* device of the macro Xmac from the netlists this run simulates (signoff's cells.spice, this deck
* and, for the register's cells where they are not extracted, the kit's standard-cell SPICE) and
* takes the largest voltage across any pair of terminals over the whole transient (vterm_max_v),
* naming the device in its log; it fails when a terminal's voltage was not saved. The transient
* saves just those terminal nets (brume_lna.save_nets lists them from the same netlists, after
* the search) and the vectors the measures read, and writes them to whole.raw: saving every
* node, as ngspice does by default, kept each MOS model's three inner body nodes and the search
* die too (4158 vectors and 610 MB at tt; 230 vectors and 15 MB now).
* vterm_own_v is the same over the devices outside the kit's standard cells (finding R36).
* The macro top (which includes lna_core), then the search die's surroundings around an
* lna_core of its own (lib/around.spice, the same as lib/die.spice's but for the core's include).
.include ../cells/brume_lna.spice
.include lib/around.spice
.include lib/drivers.spice
* Gear integration: the trapezoidal rule left the supply current ringing sample to sample
* (+-2.7% at ss_cold) after PD's release, through the ideal supply into the core's capacitance,
* and the wake figure never settled to 2% (design notes).
.option method=gear
* KLU solves the two dies' matrix: at tt a sixth faster than the sparse solver, the same figures.
.option klu
* The search die's supply, source and PD driver.
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

* The measured macro (lib/macro.spice): its own supply ramps, its source carries the tone.
.include lib/macro.spice
Vddm vddm 0 dc {vdd} pwl(0 0 1u {vdd})
Vsrcm srcm 0 dc 0 sin(0 1m 403e6 12.1u)
* Pin drivers. D follows the search die's trim drivers (the code found), at vddm's present level
* where the bit is 1, static through the run; WE and LOCK go high for each of the two writes.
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
Bdm0 dm0d 0 V = v(t0d) > 0.5*{vdd} ? v(vddm) : 0
Bdm1 dm1d 0 V = v(t1d) > 0.5*{vdd} ? v(vddm) : 0
Bdm2 dm2d 0 V = v(t2d) > 0.5*{vdd} ? v(vddm) : 0
Bdm3 dm3d 0 V = v(t3d) > 0.5*{vdd} ? v(vddm) : 0

.control
.include lib/trim_search.ctl
* The vectors to save: save_nets writes a control-only deck that sets save_nets; `source` loads it
* as a circuit of its own, which remcirc removes again. A failed listing leaves no file, and the
* failed source stops the run. `keep` is `save` under another name: ngspice takes the save lines
* of a .control block at load, before save_nets is set.
shell PYTHONPATH=$ROOT python3 -m brume_lna.save_nets --netlist cells.spice --netlist run.sp --lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice --top xmac --also "i(vddm) v(rfoutm) v(lockedm) v(trm0) v(trm1) v(trm2) v(trm3)" --out whole_save.cmd
source whole_save.cmd
remcirc
alias keep save
keep $save_nets
* The transient's operating point takes Vddm's dc value: the supply starts at 0 V (the pwl ramps it).
alter vddm dc=0
* Step: at most 10 ns (1 ns before): every edge is a breakpoint of its source and the step control
* resolves it (the tone's window takes 4680 points at either); the settled stretches need no
* finer grid (3451 points before the tone, 13700 at 1 ns). At tt and ss_cold the same figures:
* codes, gains and currents to 4 digits, the settling times within 1.4 ns, the oxide figures
* within 0.7 mV; 40% of the time (ss_cold: 264 s against 681 s).
tran 1n 12.35u 0 10n
set filetype=binary
write whole.raw
let idd = -i(vddm)
meas tran idd_r avg idd from=3.0u to=3.4u
meas tran vo_r avg v(rfoutm) from=3.0u to=3.4u
meas tran idd_w avg idd from=6.6u to=7.0u
meas tran vo_w avg v(rfoutm) from=6.6u to=7.0u
meas tran ipd_tail avg idd from=3.6u to=3.85u
meas tran idd_t avg idd from=11.7u to=12.1u
* Start-up at the reset code.
let ei = abs(idd/idd_r - 1)
let ev = abs(v(rfoutm)/vo_r - 1)
let err = (ei + ev + abs(ei - ev))/2
meas tran tsettle when err=0.02 cross=last from=0.95u to=3.4u
let startup_us = (tsettle - 0.95e-6)*1e6
* Settling after the write in power-down: from PD's fall at 4.2 us, against the trimmed code.
let eiw = abs(idd/idd_w - 1)
let evw = abs(v(rfoutm)/vo_w - 1)
let errw = (eiw + evw + abs(eiw - evw))/2
meas tran twake when errw=0.02 cross=last from=4.2u to=7.0u
let write_settle_us = (twake - 4.2e-6)*1e6
* The wake after the reset while active: from RST_N's rise at 7.05 us, against code 8's levels,
* up to 8.95 us (WE's edge at 8.99 us draws a spike of the register's supply current).
meas tran trwake when err=0.02 cross=last from=7.05u to=8.95u
let reset_wake_us = (trwake - 7.05e-6)*1e6
* The code on the register's trim pins (levels against half of vdd): at the reset code (3.3 us),
* after the write in power-down (4.1 us), after the reset while active (7.5 us), after the write
* while active (9.3 us, still in operation) and after the power-down that applies it (9.8 us).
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
* The write while active: held at code 8 in operation, applied at the next power-down.
let active_write_ok = (held_code eq 8) * (applied_code eq $code)
* The tone's gain over its last 90 cycles.
let tend = 12.35e-6
.include lib/tone_gain.ctl
echo gain_pp_db = $&gain_pp_db
let idd_ma_whole = idd_w*1000
let idd_ma_tone = idd_t*1000
let idd_ma_reset = idd_r*1000
* The power-down current's entry tail, 0.2 to 0.45 us after PD's rise (not settled: finding R40).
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
