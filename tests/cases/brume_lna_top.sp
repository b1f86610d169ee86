* brume_lna, the macro top, at tt: the trim register as kit-cell transistors beside the core.
* ------------------------------------------------------------------
* brume_lna_top.sp - macro top at tt with kit-cell register
* ------------------------------------------------------------------
* Written by the project as a test input: tests/test_lna_ctrl_cells.py fills in the fields between
* at signs (the kit's model files for tt, the kit's sky130_fd_sc_hd SPICE, cells/brume_lna.spice,
* benches/lib/parts.spice) and runs it with ngbehavior=hsa.
* The supply is up from the start and rst_n is held low through the operating point (as in the
* whole bench), PD low; rst_n rises at 50 ns. Pins through 1 kohm with 1 ns edges, clock 50 MHz
* (rising at 10 + 20k ns). The register's rules: pdc = PD or not RST_N, and trim follows the
* written code only while pdc is high. The host writes 5 with lock while the amplifier runs
* (inputs set at 80 ns, taken at 90 ns): trim holds 8 until PD rises at 140 ns, then takes 5. It
* writes 10 in power-down (set at 170 ns, taken at 190 ns), which the lock refuses. PD falls at
* 220 ns; a reset while active (rst_n low from 240 ns) raises pdc and sets trim to 8 at once.
* Figures: the code on trim0..trim3, the locked pin and pdc at the operating point (code_op,
* locked_op, pdc_op), in reset with the clock running (code_reset at 48 ns), after the write
* while active (code_held, locked_held, pdc_held at 128 ns), after the power-down (code_written,
* locked_written at 168 ns), after the refused write (code_refused, locked_refused at 208 ns) and
* after the reset while active (code_reset_active, locked_reset_active, pdc_reset_active at
* 248 ns); the levels' worst distance from a rail over the checkpoints (level_margin_v, the least
* of VDD - v for ones and v for zeros, trim, locked and pdc).
.include @HEADER@
.include @KITCELLS@
.include @TOP@
.include @PARTS@
.param vdd = 1.8
Vdd vdd 0 dc {vdd}
Vb vb 0 dc {vdd}
Xref ibias vb 0 ibias_sink
Rsrc rfin 0 50
Cl rfout 0 0.3p
Vclk clkd 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
Vrst rst_nd 0 pwl(0 0 50n 0 51n {vdd} 240n {vdd} 241n 0)
Vwe wed 0 pwl(0 0 80n 0 81n {vdd} 100n {vdd} 101n 0 170n 0 171n {vdd})
Vlock lockd 0 pwl(0 0 80n 0 81n {vdd} 100n {vdd} 101n 0)
* d: 5 (0101) from 80 ns, 10 (1010) from 170 ns
Vd0 d0d 0 pwl(0 0 80n 0 81n {vdd} 170n {vdd} 171n 0)
Vd1 d1d 0 pwl(0 0 170n 0 171n {vdd})
Vd2 d2d 0 pwl(0 0 80n 0 81n {vdd} 170n {vdd} 171n 0)
Vd3 d3d 0 pwl(0 0 170n 0 171n {vdd})
Vpd pdd 0 pwl(0 0 140n 0 141n {vdd} 220n {vdd} 221n 0)
Rclk clkd clk 1k
Rrst rst_nd rst_n 1k
Rwe wed we 1k
Rlock lockd lock 1k
Rd0 d0d d0 1k
Rd1 d1d d1 1k
Rd2 d2d d2 1k
Rd3 d3d d3 1k
Rpd pdd pd 1k
XTOP rfin rfout vdd 0 ibias pd clk rst_n we lock d0 d1 d2 d3 trim0 trim1 trim2 trim3 locked
+ brume_lna

.control
set num_threads=1
save vdd trim0 trim1 trim2 trim3 locked xtop.pdc
tran 0.1n 260n
let half = 0.5*v(vdd)
let bit0 = v(trim0) gt half
let bit1 = v(trim1) gt half
let bit2 = v(trim2) gt half
let bit3 = v(trim3) gt half
let code = bit0 + 2*bit1 + 4*bit2 + 8*bit3
let lockb = v(locked) gt half
let pdcb = v(xtop.pdc) gt half
* each level's distance from the rail it should sit on
let margin = bit0*(v(vdd) - v(trim0)) + (1 - bit0)*v(trim0)
let margin = max(margin, bit1*(v(vdd) - v(trim1)) + (1 - bit1)*v(trim1))
let margin = max(margin, bit2*(v(vdd) - v(trim2)) + (1 - bit2)*v(trim2))
let margin = max(margin, bit3*(v(vdd) - v(trim3)) + (1 - bit3)*v(trim3))
let margin = max(margin, lockb*(v(vdd) - v(locked)) + (1 - lockb)*v(locked))
let margin = max(margin, pdcb*(v(vdd) - v(xtop.pdc)) + (1 - pdcb)*v(xtop.pdc))
meas tran code_op find code at=0
meas tran locked_op find lockb at=0
meas tran pdc_op find pdcb at=0
meas tran code_reset find code at=48n
meas tran code_held find code at=128n
meas tran locked_held find lockb at=128n
meas tran pdc_held find pdcb at=128n
meas tran code_written find code at=168n
meas tran locked_written find lockb at=168n
meas tran code_refused find code at=208n
meas tran locked_refused find lockb at=208n
meas tran code_reset_active find code at=248n
meas tran locked_reset_active find lockb at=248n
meas tran pdc_reset_active find pdcb at=248n
meas tran m1 find margin at=48n
meas tran m2 find margin at=128n
meas tran m3 find margin at=168n
meas tran m4 find margin at=208n
meas tran m5 find margin at=248n
let level_margin_v = max(max(max(m1, m2), max(m3, m4)), m5)
echo code_op = $&code_op
echo locked_op = $&locked_op
echo pdc_op = $&pdc_op
echo code_reset = $&code_reset
echo code_held = $&code_held
echo locked_held = $&locked_held
echo pdc_held = $&pdc_held
echo code_written = $&code_written
echo locked_written = $&locked_written
echo code_refused = $&code_refused
echo locked_refused = $&locked_refused
echo code_reset_active = $&code_reset_active
echo locked_reset_active = $&locked_reset_active
echo pdc_reset_active = $&pdc_reset_active
echo level_margin_v = $&level_margin_v
.endc
.end
