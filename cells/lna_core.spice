* lna_core: the drawn core of brume-lna (amplifier, trim DAC with header, output buffer,
* power-down driver). Ports as in the architecture's table; `pd` is the PD pin (high or floating =
* power-down), decoded inside by lna_pd into pdi/pdbi for every switch.
.include lna_amp.spice
.include lna_dac.spice
.include lna_buf.spice
.include lna_pd.spice

.subckt lna_core rfin rfout vdd vss ibias t0 t1 t2 t3 pd
XPD pd pdi pdbi vdd vss lna_pd
XDAC vdd vss ibias t0 t1 t2 t3 pdi pdbi vcore nbias lna_dac
XAMP rfin out vcore vdd vss lna_amp
XBUF out rfout vdd vss nbias pdi pdbi lna_buf
.ends lna_core
