* brume_lna, the macro top, at tt: the trim register as kit-cell transistors beside the core.
* Written by the project as a test input: tests/test_lna_ctrl_cells.py fills in the fields between
* at signs (the kit's model files for tt, the kit's sky130_fd_sc_hd SPICE, cells/brume_lna.spice,
* benches/lib/parts.spice) and runs it with ngbehavior=hsa.
* The supply is up from the start and rst_n is held low through the operating point (as in the
* whole bench); rst_n rises at 50 ns. Pins through 1 kohm with 1 ns edges, clock 50 MHz (rising at
* 10 + 20k ns). The host writes 5 with lock (inputs set at 80 ns, taken at 90 ns), then 10
* (set at 120 ns, taken at 130 ns), which the lock refuses.
* Figures: the code on trim0..trim3 and the locked pin, at the operating point (code_op,
* locked_op), in reset with the clock running (code_reset at 48 ns), after the write (code_written
* at 128 ns) and after the refused write (code_refused at 168 ns); the levels' worst distance from
* a rail over the checkpoints (level_margin_v, the least of VDD - v for ones and v for zeros).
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
Vrst rst_nd 0 pwl(0 0 50n 0 51n {vdd})
Vwe wed 0 pwl(0 0 80n 0 81n {vdd} 160n {vdd} 161n 0)
Vlock lockd 0 pwl(0 0 80n 0 81n {vdd} 120n {vdd} 121n 0)
* d: 5 (0101) from 80 ns, 10 (1010) from 120 ns
Vd0 d0d 0 pwl(0 0 80n 0 81n {vdd} 120n {vdd} 121n 0)
Vd1 d1d 0 pwl(0 0 120n 0 121n {vdd})
Vd2 d2d 0 pwl(0 0 80n 0 81n {vdd} 120n {vdd} 121n 0)
Vd3 d3d 0 pwl(0 0 120n 0 121n {vdd})
Vpd pdd 0 dc 0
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
tran 0.1n 180n
let half = 0.5*v(vdd)
let bit0 = v(trim0) gt half
let bit1 = v(trim1) gt half
let bit2 = v(trim2) gt half
let bit3 = v(trim3) gt half
let code = bit0 + 2*bit1 + 4*bit2 + 8*bit3
let lockb = v(locked) gt half
* each level's distance from the rail it should sit on
let margin = bit0*(v(vdd) - v(trim0)) + (1 - bit0)*v(trim0)
let margin = max(margin, bit1*(v(vdd) - v(trim1)) + (1 - bit1)*v(trim1))
let margin = max(margin, bit2*(v(vdd) - v(trim2)) + (1 - bit2)*v(trim2))
let margin = max(margin, bit3*(v(vdd) - v(trim3)) + (1 - bit3)*v(trim3))
let margin = max(margin, lockb*(v(vdd) - v(locked)) + (1 - lockb)*v(locked))
meas tran code_op find code at=0
meas tran locked_op find lockb at=0
meas tran code_reset find code at=48n
meas tran code_written find code at=128n
meas tran locked_written find lockb at=128n
meas tran code_refused find code at=168n
meas tran locked_refused find lockb at=168n
meas tran m1 find margin at=48n
meas tran m2 find margin at=128n
meas tran m3 find margin at=168n
let level_margin_v = max(max(m1, m2), m3)
echo code_op = $&code_op
echo locked_op = $&locked_op
echo code_reset = $&code_reset
echo code_written = $&code_written
echo locked_written = $&locked_written
echo code_refused = $&code_refused
echo locked_refused = $&locked_refused
echo level_margin_v = $&level_margin_v
.endc
.end
