* ------------------------------------------------------------------
* lna_core.spice - the drawn core of brume-lna
* ------------------------------------------------------------------
* pd: the core's power-down, decoded by lna_pd.
* pdpin: the PD pin, with lna_pd's pull-up; a core-alone bench ties it to pd.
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
