* tone_gain.ctl: the gain of the 403 MHz tone at the measured macro's RFOUT (node rfoutm), from
* a source of Va = 0.5 mV (EMF 1 mV): the rms of v(rfoutm) less its mean over the last 90 cycles
* before the time in the vector tend (gain_db), and the same from its peak to peak (gain_pp_db).
* Included in .control after a transient by whole and macro.
let t0 = tend - 90/403e6
meas tran vavg avg v(rfoutm) from=$&t0 to=$&tend
let vtone = v(rfoutm) - vavg
meas tran vrms rms vtone from=$&t0 to=$&tend
meas tran vpp pp vtone from=$&t0 to=$&tend
let gain_db = 20*log10(vrms*sqrt(2)/0.5e-3)
let gain_pp_db = 20*log10(vpp/2/0.5e-3)
