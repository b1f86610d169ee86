* Trim pin drivers: static logic levels, set by the trim search (alter Vt0..Vt3 dc).
Vt0 t0d 0 dc 0
Vt1 t1d 0 dc 0
Vt2 t2d 0 dc 0
Vt3 t3d 0 dc 0
