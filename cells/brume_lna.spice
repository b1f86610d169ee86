* ------------------------------------------------------------------
* brume_lna.spice - macro top: drawn core and trim register
* ------------------------------------------------------------------
* The including deck also needs the kit's sky130_fd_sc_hd SPICE.
.include lna_core.spice
.include lna_ctrl.spice

.subckt brume_lna rfin rfout vdd vss ibias pd clk rst_n we lock d0 d1 d2 d3 trim0 trim1 trim2
+ trim3 locked
XCORE rfin rfout vdd vss ibias trim0 trim1 trim2 trim3 pdc pd lna_core
XCTRL clk rst_n we lock pd d0 d1 d2 d3 trim0 trim1 trim2 trim3 locked pdc vdd vss lna_ctrl
.ends brume_lna
