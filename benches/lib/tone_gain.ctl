* ------------------------------------------------------------------
* tone_gain.ctl - 403 MHz tone gain at rfoutm
* ------------------------------------------------------------------
* Last 90 cycles before tend
let t0 = tend - 90/403e6
meas tran vavg avg v(rfoutm) from=$&t0 to=$&tend
let vtone = v(rfoutm) - vavg
meas tran vrms rms vtone from=$&t0 to=$&tend
meas tran vpp pp vtone from=$&t0 to=$&tend
* Against Va = 0.5 mV
let gain_db = 20*log10(vrms*sqrt(2)/0.5e-3)
let gain_pp_db = 20*log10(vpp/2/0.5e-3)
