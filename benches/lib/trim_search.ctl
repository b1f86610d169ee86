* ------------------------------------------------------------------
* trim_search.ctl - production trim search on the bench's die
* ------------------------------------------------------------------
* The deck gives Vdd (node vdd), Vsrc (ac 2), Vib, Btemp (V=temper), Vt0..Vt3
* (dc 0) and optionally Vforce at force_code (-1 searches, 0 to 15 forces).
* Prints ibias_trim_ua, trim_code, trim_end; leaves code, vcorner, tcorner.
op
let tc = v(ntemp)
let vc = v(vdd)
let fc = v(nforce)
set tcorner = "$&tc"
set vcorner = "$&vc"
set forced = "$&fc"
* Start: code 0, step 8
set code = 0
set step = 8
* Tester: 27 C, 1.8 V
option temp=27
alter vdd dc=1.8
if $forced < 0
  op
  let ibias_trim_ua = 1e6*i(vib)
  echo ibias_trim_ua = $&ibias_trim_ua
  * Bisection, MSB first
  repeat 4
    let trial = $code + $step
    set trialv = "$&trial"
    set apply = $trialv
    set level = 1.8
    .include apply_code.ctl
    ac lin 1 403e6 403e6
    let s11t = v(modin) - 1
    * D = Re(S11 exp(-j pi/4))
    let dt = (real(s11t) + imag(s11t))/sqrt(2)
    * Bit kept while D negative
    if dt < 0
      set code = $trialv
    end
    let nstep = $step/2
    set step = "$&nstep"
  end
  * End code 0 or 15
  let endcode = 0
  if $code = 15
    let endcode = 1
  end
  if $code = 0
    let endcode = 1
  end
  echo trim_end = $&endcode
else
  set code = $forced
  echo forced_code = $code
end
echo trim_code = $code
* Back at the corner
option temp=$tcorner
alter vdd dc=$vcorner
set apply = $code
set level = $vcorner
.include apply_code.ctl
