* ------------------------------------------------------------------
* die.spice - one brume-lna die on its bench
* ------------------------------------------------------------------
* The deck adds Vdd, Vsrc (node src, ac 2), Vpd (node pdd) and the trim
* drivers at t0d..t3d; Vpin reads the current into the RFIN pin.
.include ../../cells/lna_core.spice
* Surroundings, shared with trim
.include around.spice
