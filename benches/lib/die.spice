* The bench around one brume-lna die: 50 ohm source resistance (at 290 K, as noise figure is
* defined: see Rsrc), board and package, lna_core, the 0.3 pF next stage on RFOUT, the IBIAS sink
* on the bench's reference supply vb, and the 1 kohm in series with each logic pin. The deck adds
* Vdd (the die's supply), Vsrc (the source's EMF at node src, `ac 2`), Vpd (the PD driver at node
* pdd) and the trim drivers Vt0..Vt3 at nodes t0d..t3d (lib/drivers.spice, or its own). Vpin
* carries the current into the RFIN pin.
.include ../../cells/lna_core.spice
* everything around the core (shared with the command bench trim)
.include around.spice
