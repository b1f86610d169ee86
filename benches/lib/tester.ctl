* tester.ctl: one measurement of brume-lna's simulated production tester, inside the .control
* block of a deck that the command bench trim writes (brume_lna/trim_bench.py). As at the tester,
* the die runs at 27 C and 1.8 V (the corner's process, res and cap stay) with its trim pins at the
* code in the control variable `apply`, driven at 1.8 V; the PTAT reference reads 10 uA at 27 C.
* It sweeps S11 at the module input (the source side of Lext) from 401 to 406 MHz in 0.1 MHz
* steps, 51 points with 403 MHz among them, and writes frequency and complex S11 to the wrdata
* file named in the control variable `wrfile`; scikit-rf makes the Touchstone file from it.
* S11 = v(modin) - 1: the 50 ohm source's EMF is 2 V (`Vsrc src 0 dc 0 ac 2`), so the incident
* wave is 1. S11 of the module input itself: no line and no port extension (one convention).
option temp=27
alter vdd dc=1.8
set level = 1.8
.include apply_code.ctl
op
let tester_ibias_ua = 1e6*i(vib)
echo tester_ibias_ua = $&tester_ibias_ua
ac lin 51 401e6 406e6
let s11 = v(modin) - 1
set wr_singlescale
set wr_vecnames
wrdata $wrfile s11
