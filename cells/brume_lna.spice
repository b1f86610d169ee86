* brume_lna: the macro top. The drawn core lna_core and the trim register lna_ctrl (the stock
* flow's routed netlist as the kit's sky130_fd_sc_hd cells: cells/lna_ctrl.spice). The PD pin
* goes to the register and to the core's pull-up (pdpin), so a floating pin powers down; the
* register drives the core's power-down pd with PD or not RST_N (pdc), and the core's t0..t3
* from its latch, open only in power-down. trim0..trim3 are brought out as pins too (test and
* observation); locked tells the host that the code is frozen until the next reset. Both run
* from VDD and VSS. A deck that includes this file also needs the kit's sky130_fd_sc_hd SPICE
* (the cells' .subckt definitions), as from the configuration's [spice] include.
.include lna_core.spice
.include lna_ctrl.spice

.subckt brume_lna rfin rfout vdd vss ibias pd clk rst_n we lock d0 d1 d2 d3 trim0 trim1 trim2
+ trim3 locked
XCORE rfin rfout vdd vss ibias trim0 trim1 trim2 trim3 pdc pd lna_core
XCTRL clk rst_n we lock pd d0 d1 d2 d3 trim0 trim1 trim2 trim3 locked pdc vdd vss lna_ctrl
.ends brume_lna
