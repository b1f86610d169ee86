* apply_code.ctl: drives the trim pin sources Vt0..Vt3 (t0 the LSB) with the 4-bit code in the
* control variable `apply`, at the logic level in the control variable `level` (volts). Included
* by trim_search.ctl and by benches that step the code themselves.
let lv = $level*($apply - 2*floor($apply/2))
alter vt0 dc=$&lv
let lv = $level*(floor($apply/2) - 2*floor($apply/4))
alter vt1 dc=$&lv
let lv = $level*(floor($apply/4) - 2*floor($apply/8))
alter vt2 dc=$&lv
let lv = $level*floor($apply/8)
alter vt3 dc=$&lv
