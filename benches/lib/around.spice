* ------------------------------------------------------------------
* around.spice - one die's surroundings, without its core
* ------------------------------------------------------------------
* The includer adds Vdd, Vsrc (src), Vpd (pdd) and Vt0..Vt3 (t0d..t3d).
.include parts.spice
.param force_code = -1
Vb vb 0 dc {vdd}
* IBIAS pin current: i(vib)
Vib ibias ibiasr dc 0
Xref ibiasr vb 0 ibias_sink
* Rsrc at 290 K: ngspice adds 27 C to an instance temp.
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
