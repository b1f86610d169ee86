* trim_search.ctl: the production trim search of brume-lna, run inside a bench's .control block
* (`.include lib/trim_search.ctl`). It bisects the 4-bit code MSB first from 0: set the next bit,
* measure S11 at 403 MHz at the module input (source side of Lext), and keep the bit while the
* decision statistic
*     D = Re(S11*exp(-j*pi/4)) = (Re S11 + Im S11)/sqrt(2)
* is negative. D is Re(Gamma) at a plane a lossless 50 ohm line of 22.5 degrees ahead of the module
* input; it is computed here from the module input's S11, with no line and no port extension, the
* one convention of the production procedure. Its sign test crosses the code's trajectory near
* the point of least |Gamma|, where Re(S11) alone (|Z| = 50 ohm) would not.
* It runs as the tester does, at 27 C and 1.8 V, on the bench's own die (the lna_core that the
* bench then measures, with its own supply and PTAT reference and no port on RFOUT), then restores
* the corner's temperature and supply and applies the code at the corner's logic level.
* The deck provides:
*   Vdd      the die's supply source (dc {vdd}); node vdd
*   Vsrc     the 50 ohm source's EMF, `ac 2`, so that S11 = v(modin) - 1 (incident wave 1)
*   Vib      the IBIAS pin's current (lib/die.spice)
*   Btemp    `Btemp ntemp 0 V=temper`, which reads the corner's temperature
*   Vt0..Vt3 the trim pin drivers (dc 0), each through 1 kohm to its pin
* Optional: `Vforce nforce 0 {force_code}` with force_code = -1 by default; 0 to 15 skips the
* search and applies that code (a review run, not a sign-off figure).
* It prints ibias_trim_ua (the PTAT reference at the search's 27 C), trim_code and trim_end (1
* where the search ended on code 0 or 15: at 15 D was still negative, so the code is out of
* range; at 0 the crossing lies at or below code 1), and leaves the control variables code,
* vcorner and tcorner.
op
let tc = v(ntemp)
let vc = v(vdd)
let fc = v(nforce)
set tcorner = "$&tc"
set vcorner = "$&vc"
set forced = "$&fc"
set code = 0
set step = 8
option temp=27
alter vdd dc=1.8
if $forced < 0
  op
  let ibias_trim_ua = 1e6*i(vib)
  echo ibias_trim_ua = $&ibias_trim_ua
  repeat 4
    let trial = $code + $step
    set trialv = "$&trial"
    set apply = $trialv
    set level = 1.8
    .include apply_code.ctl
    ac lin 1 403e6 403e6
    let s11t = v(modin) - 1
    let dt = (real(s11t) + imag(s11t))/sqrt(2)
    if dt < 0
      set code = $trialv
    end
    let nstep = $step/2
    set step = "$&nstep"
  end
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
option temp=$tcorner
alter vdd dc=$vcorner
set apply = $code
set level = $vcorner
.include apply_code.ctl
