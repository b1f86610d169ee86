* ------------------------------------------------------------------
* pin_code.ctl - code on the macro's trim pins
* ------------------------------------------------------------------
* In: tat, half; out: code_at
meas tran vb0 find v(trm0) at=$&tat
meas tran vb1 find v(trm1) at=$&tat
meas tran vb2 find v(trm2) at=$&tat
meas tran vb3 find v(trm3) at=$&tat
* trm0 the LSB
let code_at = (vb0 gt half) + 2*(vb1 gt half) + 4*(vb2 gt half) + 8*(vb3 gt half)
