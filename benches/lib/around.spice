* The surroundings of one brume-lna die, without the core: 50 ohm source resistance (at 290 K,
* as noise figure is defined: see Rsrc), board and package, the 0.3 pF next stage on RFOUT, the
* IBIAS sink on the bench's reference supply vb, and the 1 kohm in series with each logic pin.
* lib/die.spice includes it after the schematic core; the command bench trim includes it after
* signoff's netlist of the core ($SIGNOFF_NETLIST), so that both run the same surroundings.
* The includer adds Vdd (the die's supply), Vsrc (the source's EMF at node src, `ac 2`), Vpd (the
* PD driver at node pdd) and the trim drivers Vt0..Vt3 at nodes t0d..t3d (lib/drivers.spice, or
* its own). Vpin carries the current into the RFIN pin.
.include parts.spice
.param force_code = -1
Vb vb 0 dc {vdd}
* Vib carries the IBIAS pin's current (the host's PTAT sink), read as i(vib).
Vib ibias ibiasr dc 0
Xref ibiasr vb 0 ibias_sink
* Rsrc at 290 K at every corner. ngspice 45 makes a resistor's noise at (instance temp + 27 C),
* whatever the circuit's temperature (a 50 ohm resistor with temp=16.85 gave 4kTR at 43.85 C at
* -20, 27 and 85 C), so temp = 16.85 - 27 puts it at 16.85 C = 290 K.
Rsrc src modin 50 temp={16.85-27}
Xbrd modin rfinb 0 board
Vpin rfinb rfin dc 0
Xdut rfin rfout vdd 0 ibias t0 t1 t2 t3 pd pd lna_core
Cl rfout 0 0.3p
Rt0 t0d t0 1k
Rt1 t1d t1 1k
Rt2 t2d t2 1k
Rt3 t3d t3 1k
Rpd pdd pd 1k
Btemp ntemp 0 V=temper
Vforce nforce 0 dc {force_code}
