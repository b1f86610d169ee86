* ------------------------------------------------------------------
* drivers.spice - static trim pin drivers
* ------------------------------------------------------------------
* Set by the trim search
Vt0 t0d 0 dc 0
Vt1 t1d 0 dc 0
Vt2 t2d 0 dc 0
Vt3 t3d 0 dc 0
