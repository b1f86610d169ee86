# lna_ctrl's constraints: the host writes at 50 MHz.
current_design lna_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The host's logic beside the macro: 20% of the period each way, with 1 ns edges (the logic
# bench's drivers). rst_n is asynchronous at the register but timed as an input, so its release
# meets recovery and removal.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [all_inputs -no_clocks]
set_input_transition 1.0 [all_inputs]
# trim[3:0] each drive four small gates of lna_dac's bit switch (about 6 fF) through a wire across
# the macro (up to about 300 um, near 40 fF); locked goes to the host's logic beside the macro.
# 0.05 pF on every output covers both.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.05 [all_outputs]

# 5% derate on every cell and net, early and late.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
