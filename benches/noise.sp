* noise: brume-lna noise figure at 403 MHz from .noise, after trim; source resistance at 290 K
.include lib/die.spice
.include lib/drivers.spice
Vdd vdd 0 dc {vdd}
Vsrc src 0 dc 0 ac 2
Vpd pdd 0 dc 0

.control
.include lib/trim_search.ctl
* Transfer from the source's EMF to RFOUT (the EMF is 2, so this is |v(rfout)|/2).
ac lin 1 403e6 403e6
let hm = abs(v(rfout))/2
set hmv = "$&hm"
* The datasheet's curve first: input-referred noise from 300 to 500 MHz (NF in the plot script);
* ngspice leaves the integrated noise as the current plot, just after the spectrum; dropping it
* makes the spectrum current.
noise v(rfout) vsrc lin 41 300e6 500e6
destroy $curplot
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt inoise_spectrum
* The default sparse solver (KLU breaks .noise). Every resistor, poly ones included, is noisy.
* One point per summary, so that each noise generator's contribution is kept (onoise_rsrc is the
* source resistor's).
noise v(rfout) vsrc lin 1 403e6 403e6 1
* Input-referred noise against the source's EMF: output noise over |EMF -> RFOUT| (the post turns
* it into NF with Rs = 50 ohm at 290 K). The source resistor's own share, referred the same way
* (it is in series with the EMF), gives its noise temperature back (rsrc_temp_k, from the post),
* which must be 290 K.
let inoise_emf = onoise_spectrum/$hmv
let rsrc_inoise_emf = onoise_rsrc/$hmv
wrdata noise.txt inoise_emf rsrc_inoise_emf onoise_spectrum inoise_spectrum
.endc
.end
