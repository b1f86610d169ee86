* noise: brume-lna noise figure at 403 MHz from .noise, after trim; source resistance at 290 K
* ------------------------------------------------------------------
* noise.sp - noise figure at 403 MHz after trim
* ------------------------------------------------------------------
.include lib/die.spice
.include lib/drivers.spice
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

.control
.include lib/trim_search.ctl
* Gain from the EMF
ac lin 1 403e6 403e6
let hm = abs(v(rfout))/2
set hmv = "$&hm"
* Datasheet curve to 500 MHz
* ngspice leaves the integrated noise current: destroy it.
noise v(rfout) vsrc lin 41 300e6 500e6
destroy $curplot
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt inoise_spectrum
* KLU breaks .noise: default solver here.
* One point per summary keeps each generator.
noise v(rfout) vsrc lin 1 403e6 403e6 1
* Input-referred noise, source temperature
let inoise_emf = onoise_spectrum/$hmv
let rsrc_inoise_emf = onoise_rsrc/$hmv
wrdata noise.txt inoise_emf rsrc_inoise_emf onoise_spectrum inoise_spectrum
.endc
.end
