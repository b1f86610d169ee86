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

# Five flip-flops and a few gates: a fixed die, large enough for the kit's met4 and met5 power
# stripes (27.1 and 27.2 um pitch) to cross the core twice.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# One thread for every tool of the flow.
export NUM_CORES = 1
