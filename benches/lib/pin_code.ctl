* pin_code.ctl: the 4-bit code on the measured macro's trim pins trm0..trm3 (trm0 the LSB) at the
* time in the vector tat, each level against the vector half; leaves it in the vector code_at.
* Included in .control after a transient by whole, supply and macro.
meas tran vb0 find v(trm0) at=$&tat
meas tran vb1 find v(trm1) at=$&tat
meas tran vb2 find v(trm2) at=$&tat
meas tran vb3 find v(trm3) at=$&tat
let code_at = (vb0 gt half) + 2*(vb1 gt half) + 4*(vb2 gt half) + 8*(vb3 gt half)
