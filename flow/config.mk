# ------------------------------------------------------------------
# config.mk - stock flow settings for the trim register
# ------------------------------------------------------------------
# lna_ctrl through the kit's stock OpenROAD flow (ORFS), sky130hd. Read by flow/run.sh, which sets
# LNA_ROOT (the project's root) and works under build/flow.
export DESIGN_NAME = lna_ctrl
export DESIGN_NICKNAME = lna_ctrl
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LNA_ROOT)/rtl/lna_ctrl.sv
export SDC_FILE = $(LNA_ROOT)/flow/lna_ctrl.sdc

# The flow repairs and reports both sign-off corners: slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
# 1.95 V), the kit's sky130_fd_sc_hd Liberty.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repaired to 0.1 ns above zero, so that the derated sign-off keeps a margin.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The register's floorplan is fixed for the macro top (layout/brume_lna.tcl), which places it under
# the core's right half with hand coordinates: a fixed die and core, and every pin where
# flow/lna_ctrl_pins.tcl puts it (trim0..trim3 on the left edge towards the core's t0..t3 lines,
# pd and pdc on the top edge under the core's pdpin and pd, the host's pins on the bottom edge,
# the macro's own). Twelve rows, so that the kit's met5 power stripes (pitch 27.2 um, VSS at
# 13.6 um and VDD at 27.2 um up the core) both cross it; its met4 stripes cross it five times.
export DIE_AREA = 0 0 80.04 43.52
export CORE_AREA = 5.52 5.44 74.52 38.08
export IO_CONSTRAINTS = $(LNA_ROOT)/flow/lna_ctrl_pins.tcl
export PLACE_DENSITY = 0.35

# Magic's full rules flag licon.8a inside sky130_fd_sc_hd__clkdlybuf4s15_1, which the flow takes
# for its port buffers and hold fixes (the kit's KLayout deck passes it): the clock-delay buffers
# are not used, the whole family of them.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
    sky130_fd_sc_hd__dlygate4sd3_1
# sky130_fd_sc_hd__dlygate4sd3_1, which the flow took for four hold fixes, draws 0.62 uA of static
# current at the ss corner and 85 C whatever its input (its siblings dlygate4sd1_1, dlygate4sd2_1
# and dlymetal6s*: about 10 pA), so it is not used either: with it the macro's power-down current
# read 2.5 uA at ss_hot against 0.5 uA (design notes, 23).

# The clock tree from the kit's smallest clock buffers: five flip-flops at 50 MHz need no more,
# and CLK may run in power-down, where each buffer's input and output swing counts (R5).
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# One thread for every tool of the flow.
export NUM_CORES = 1
