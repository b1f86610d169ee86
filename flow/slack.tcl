# ------------------------------------------------------------------
# slack.tcl - sign-off slack of the routed trim register
# ------------------------------------------------------------------
# Sign-off slack of lna_ctrl after the stock flow, read by flow/run.sh in `openroad -no_init`: the
# routed 6_final.odb with its extracted 6_final.spef, both Liberty corners, and the project's own
# SDC (its 5% derate included). Prints the worst setup and hold slack of each corner, in ns.
foreach var {FLOW_RESULTS SLOW_LIB FAST_LIB LNA_SDC} {
  if {![info exists ::env($var)]} {
    puts stderr "slack.tcl: $var is not set"
    exit 1
  }
}
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(LNA_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef
foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
exit 0
