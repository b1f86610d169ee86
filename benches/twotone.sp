* twotone: brume-lna IIP3 from two -45 dBm tones at 401 and 402 MHz, after trim
* Each tone's available power is -45 dBm into 50 ohm: Va = sqrt(2*50*10^(-7.5)) = 1.778 mV, so
* its EMF is 3.557 mV. The tones start at t = 0 from the trimmed operating point; the DFT window
* (0.3 to 1.3 us, one whole 1 MHz beat period) starts after the input network has settled.
* KLU solves the matrix: 35% faster than the sparse solver at tt, the same figures to 5 digits.
.option klu
.include lib/die.spice
.include lib/drivers.spice
Vdd vdd 0 dc {vdd}
Vsrc src s2 dc 0 ac 2 sin(0 3.557m 401e6)
Vsrc2 s2 0 dc 0 sin(0 3.557m 402e6)
Vpd pdd 0 dc 0

.control
.include lib/trim_search.ctl
save v(rfout)
tran 20p 1.3u 0.25u 20p
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(rfout)
.endc
.end
