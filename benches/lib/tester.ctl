* ------------------------------------------------------------------
* tester.ctl - one production tester measurement
* ------------------------------------------------------------------
* Tester: 27 C, 1.8 V
option temp=27
alter vdd dc=1.8
set level = 1.8
.include apply_code.ctl
* Reference at the tester
op
let tester_ibias_ua = 1e6*i(vib)
echo tester_ibias_ua = $&tester_ibias_ua
* S11 sweep, 51 points
ac lin 51 401e6 406e6
* EMF 2: incident wave 1
let s11 = v(modin) - 1
* Frequency, complex S11 to wrfile
set wr_singlescale
set wr_vecnames
wrdata $wrfile s11
