* twotone: brume-lna IIP3 from two -45 dBm tones at 401 and 402 MHz, after trim
* ------------------------------------------------------------------
* twotone.sp - IIP3 from two -45 dBm tones
* ------------------------------------------------------------------
* Each tone: 3.557 mV EMF
* KLU: 35% faster, same figures
.option klu
.include lib/die.spice
.include lib/drivers.spice
Vdd vdd 0 dc {vdd}
Vsrc src s2 dc 0 ac 2 sin(0 3.557m 401e6)
Vsrc2 s2 0 dc 0 sin(0 3.557m 402e6)
Vpd pdd 0 dc 0

.control
.include lib/trim_search.ctl
* Settle, then one beat period
save v(rfout)
tran 20p 1.3u 0.25u 20p
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(rfout)
.endc
.end
