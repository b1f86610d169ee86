* match: brume-lna's trim decision over all 16 codes, and the L-section working against simulation
* ------------------------------------------------------------------
* match.sp - trim decision over all codes, match working
* ------------------------------------------------------------------
* Read at terminals only, so it runs on an extraction.
.include lib/die.spice
.include lib/drivers.spice
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

.control
.include lib/trim_search.ctl
* Decision statistic at every code
set found = $code
set level = $vcorner
set bestc = -1
set bestm = 10
set dprev = -10
set reversals = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set apply = $c
  .include lib/apply_code.ctl
  ac lin 1 403e6 403e6
  let s11c = v(modin) - 1
  let dc = (real(s11c) + imag(s11c))/sqrt(2)
  let mc = abs(s11c)
  echo d_code$c = $&dc
  if dc < $dprev
    let nrev = $reversals + 1
    set reversals = "$&nrev"
  end
  set dprev = "$&dc"
  if mc < $bestm
    set bestm = "$&mc"
    set bestc = $c
  end
end
let gap = abs($found - $bestc)
echo best_code = $bestc
echo code_gap = $&gap
echo d_reversals = $reversals
set apply = $found
.include lib/apply_code.ctl

* gmn, gmp from DC steps
let clo = $found - 1
let chi = $found + 1
if $found = 0
  let clo = 0
end
if $found = 15
  let chi = 15
end
set codelo = "$&clo"
set codehi = "$&chi"
set apply = $codelo
.include lib/apply_code.ctl
op
let t = -i(vdd)
set ilo = "$&t"
let t = v(xdut.xamp.g1)
set vnlo = "$&t"
let t = v(xdut.vcore) - v(xdut.xamp.g2)
set vplo = "$&t"
set apply = $codehi
.include lib/apply_code.ctl
op
let t = -i(vdd)
set ihi = "$&t"
let t = v(xdut.xamp.g1)
set vnhi = "$&t"
let t = v(xdut.vcore) - v(xdut.xamp.g2)
set vphi = "$&t"
let gmn = ($ihi - $ilo)/($vnhi - $vnlo)
let gmp = ($ihi - $ilo)/($vphi - $vplo)
set gmnv = "$&gmn"
set gmpv = "$&gmp"
set apply = $found
.include lib/apply_code.ctl

* Fits at 250, 650 MHz
ac lin 1 250e6 250e6
let y = i(vpin)/v(xdut.xamp.g1)
let av = v(xdut.out)/v(xdut.xamp.g1)
let k2 = (v(xdut.xamp.g2) - v(xdut.vcore))/v(xdut.xamp.g1)
let w = 2*pi*250e6
set w1 = "$&w"
let t = real(y)
set gy1 = "$&t"
let t = real(av)
set ar1 = "$&t"
let t = imag(av)
set ai1 = "$&t"
let t = real(k2)
set kr1 = "$&t"
let t = imag(k2)
set ki1 = "$&t"
ac lin 1 650e6 650e6
let y = i(vpin)/v(xdut.xamp.g1)
let av = v(xdut.out)/v(xdut.xamp.g1)
let k2 = (v(xdut.xamp.g2) - v(xdut.vcore))/v(xdut.xamp.g1)
let w = 2*pi*650e6
set w2 = "$&w"
let t = real(y)
set gy2 = "$&t"
let t = real(av)
set ar2 = "$&t"
let t = imag(av)
set ai2 = "$&t"
let t = real(k2)
set kr2 = "$&t"
let t = imag(k2)
set ki2 = "$&t"
* RF and Cf: Cramer's rule
let det = (1 - $ar1)*$w2*$ai2 - $w1*$ai1*(1 - $ar2)
let gf = ($gy1*$w2*$ai2 - $w1*$ai1*$gy2)/det
let cf = ((1 - $ar1)*$gy2 - (1 - $ar2)*$gy1)/det
set gfv = "$&gf"
set cfv = "$&cf"
* ro and Cout from out
let av1 = $ar1 + j($ai1)
let av2 = $ar2 + j($ai2)
let yo1 = (($gfv + j($w1*$cfv))*(1 - av1) - ($gmnv + $gmpv*($kr1 + j($ki1))))/av1
let yo2 = (($gfv + j($w2*$cfv))*(1 - av2) - ($gmnv + $gmpv*($kr2 + j($ki2))))/av2
let go = (real(yo1) + real(yo2))/2
let co = (imag(yo1)/$w1 + imag(yo2)/$w2)/2
set gov = "$&go"
set cov = "$&co"
let kr = ($kr1 + $kr2)/2
let ki = ($ki1 + $ki2)/2
set krv = "$&kr"
set kiv = "$&ki"
let rf_fit_kohm = 1e-3/$gfv
let cf_fit_ff = 1e15*$cfv
let gmn_ms = 1e3*$gmnv
let gmp_ms = 1e3*$gmpv
let ro_fit_kohm = 1e-3/$gov
let cout_fit_ff = 1e15*$cov
echo rf_fit_kohm = $&rf_fit_kohm
echo cf_fit_ff = $&cf_fit_ff
echo gmn_ms = $&gmn_ms
echo gmp_ms = $&gmp_ms
echo ro_fit_kohm = $&ro_fit_kohm
echo cout_fit_ff = $&cout_fit_ff
let gmsum = $gmnv + $gmpv
let rin_simple_ohm = (1/$gfv + 1/$gov)/(1 + gmsum/$gov)
echo rin_simple_ohm = $&rin_simple_ohm

* Rin, lift at 403 MHz
ac lin 1 403e6 403e6
let w = 2*pi*403e6
let yf = $gfv + j(w*$cfv)
let yo = $gov + j(w*$cov)
let gmw = $gmnv + $gmpv*($krv + j($kiv))
let zin_work = (1/yf + 1/yo)/(1 + gmw/yo)
let yg = i(vpin)/v(xdut.xamp.g1)
let rin_sim_ohm = 1/real(yg)
let rin_work_ohm = 1/real(1/zin_work)
let rin_error_pct = 100*abs(rin_work_ohm/rin_sim_ohm - 1)
let ypad = i(vpin)/v(rfin)
let qp = imag(ypad)/real(ypad)
let q_g1 = imag(yg)/real(yg)
let lift_work = 10*log10(1 + q_g1^2)
let rp_pad = 1/real(ypad)
let q_lsec = sqrt(abs(rp_pad/50 - 1))
let lift_work_lsec_db = 10*log10(1 + q_lsec^2)
let lift_work_ypad_db = 10*log10(1 + qp^2)
echo q_g1 = $&q_g1
echo lift_work_db = $&lift_work
echo q_lsec = $&q_lsec
echo lift_work_lsec_db = $&lift_work_lsec_db
echo lift_work_ypad_db = $&lift_work_ypad_db
let lift_sim = 20*log10(abs(v(xdut.xamp.g1)))
let lift_error_db = abs(lift_sim - lift_work)
echo lift_sim_db = $&lift_sim
let zpad = 1/ypad
let zpad_re_ohm = real(zpad)
let zpad_im_ohm = imag(zpad)
let q_pad = qp
echo zpad_re_ohm = $&zpad_re_ohm
echo zpad_im_ohm = $&zpad_im_ohm
echo q_pad = $&q_pad
echo rin_sim_ohm = $&rin_sim_ohm
echo rin_work_ohm = $&rin_work_ohm
echo rin_error_pct = $&rin_error_pct
echo lift_error_db = $&lift_error_db
.endc
.end
