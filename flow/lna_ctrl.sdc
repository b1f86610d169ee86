# ------------------------------------------------------------------
# lna_ctrl.sdc - trim register constraints, 50 MHz, 5% derate
# ------------------------------------------------------------------
# lna_ctrl's constraints: the host writes at 50 MHz.
current_design lna_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The host's logic beside the macro: 20% of the period each way, with 1 ns edges (the logic
# bench's drivers). rst_n is asynchronous at the register but timed as an input, so its release
# meets recovery and removal. pd is not: it is the PD pin, a level the host sets with no relation
# to clk (below).
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n we lock d[*]}]
set_input_transition 1.0 [all_inputs]
# locked goes to the host's logic beside the macro; trim[3:0] each drive four small gates of
# lna_dac's bit switch (about 6 fF) through a wire across the macro (up to about 300 um, near
# 40 fF), and pdc the core's power-down driver. 0.05 pF on every output covers them.
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports locked]
set_load 0.05 [all_outputs]

# pdc = pd | ~rst_n is the core's power-down and the enable of the four trim latches; no clock
# samples it (the core's power-down and wake take microseconds), so pd and rst_n to pdc and to the
# latches' enables are bounded by a max delay, not timed against clk.
set_max_delay 10.0 -from [get_ports {pd rst_n}] -to [get_ports pdc]
set_max_delay 10.0 -from [get_ports {pd rst_n}] -to [all_registers -level_sensitive -clock_pins]
# The latches are open only while pdc is high, the core powered down: a written code passes
# through to trim and the DAC's switches whenever it arrives, and the port contract has the host
# release PD only after its write, so a latch closes on a settled code. Their D pins (the code
# flip-flops) have no clock relation to the closing edge, which comes from PD or RST_N: a false
# path (the tools leave an unclocked latch's D untimed anyway; this says it is meant). From the
# latches to the trim pins, 10 ns.
set_false_path -to [all_registers -level_sensitive -data_pins]
set_max_delay 10.0 -to [get_ports {trim[*]}]

# 5% derate on every cell and net, early and late.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
