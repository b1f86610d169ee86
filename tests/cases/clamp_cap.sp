* The secondary clamp at g1 alone (finding R14), for its capacitance
* ------------------------------------------------------------------
* clamp_cap.sp - g1 clamp alone for its capacitance
* ------------------------------------------------------------------
* A test input: tests/test_clamp.py fills in the fields between at signs: the kit's models at one
* corner, VDD, g1's operating level and the clamp's instance lines, copied from
* cells/lna_amp.spice with their nodes g1, vdd and vss. c_clamp_ff is the capacitance at g1 at 403 MHz, g_clamp_us its
* conductance, i_clamp_na its DC leakage.
.include @HEADER@
Vdd vdd 0 dc @VDD@
Vss vss 0 dc 0
Vg g1 0 dc @VG1@ ac 1
@CLAMP@
.control
op
let i_clamp_na = 1e9*abs(i(vg))
echo i_clamp_na = $&i_clamp_na
ac lin 1 403e6 403e6
let c_clamp_ff = 1e15*imag(-i(vg))/(2*pi*403e6)
let g_clamp_us = 1e6*real(-i(vg))
echo c_clamp_ff = $&c_clamp_ff
echo g_clamp_us = $&g_clamp_us
.endc
.end
