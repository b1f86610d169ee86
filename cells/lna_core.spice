* lna_core: the drawn core of brume-lna (amplifier, trim DAC with header, output buffer,
* power-down driver). Ports as in the architecture's table, and pdpin: `pd` is the core's
* power-down (high = power-down; in the macro the register's pdc, PD or a reset), decoded inside by
* lna_pd into pdi/pdbi for every switch; `pdpin` is the PD pin's node, which carries lna_pd's weak
* pull-up (a floating pin powers down). A bench of the core alone ties both to its PD driver.
.include lna_amp.spice
.include lna_dac.spice
.include lna_buf.spice
.include lna_pd.spice

.subckt lna_core rfin rfout vdd vss ibias t0 t1 t2 t3 pd pdpin
XPD pd pdpin pdi pdbi vdd vss lna_pd
XDAC vdd vss ibias t0 t1 t2 t3 pdi pdbi vcore nbias lna_dac
XAMP rfin out vcore vdd vss lna_amp
XBUF out rfout vdd vss nbias pdi pdbi lna_buf
.ends lna_core
