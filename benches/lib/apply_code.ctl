* ------------------------------------------------------------------
* apply_code.ctl - trim code onto the pin drivers
* ------------------------------------------------------------------
* Code apply at level volts
let lv = $level*($apply - 2*floor($apply/2))
alter vt0 dc=$&lv
let lv = $level*(floor($apply/2) - 2*floor($apply/4))
alter vt1 dc=$&lv
let lv = $level*(floor($apply/4) - 2*floor($apply/8))
alter vt2 dc=$&lv
let lv = $level*floor($apply/8)
alter vt3 dc=$&lv
