#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh - trim register through the stock OpenROAD flow
# ------------------------------------------------------------------
# flow: lna_ctrl through the kit's stock OpenROAD flow ($FLOW_HOME; flow/config.mk: sky130hd, slang,
# corners slow and fast; flow/lna_ctrl.sdc: 50 MHz, 5% derate), then the slack of each corner read
# with sta::worst_slack on 6_final.odb and its extraction (flow/slack.tcl, into slack.log), then
# the figures of rows flow_violations, flow_setup and flow_hold (flow/figures.sh).
# Works under WORK (build/flow unless given; emptied first: the macro's build gives its own); the
# flow's own output goes to WORK/flow.log, so its 'name = number' lines are not read as figures.
# The register's pins are fixed (flow/lna_ctrl_pins.tcl) where the macro top's wires meet them: a
# pin that the flow moves is a failure. Exits non-zero when a tool is missing, the flow fails, a
# pin moved, or a figure is not found.
# Usage: flow/run.sh [WORK [layout]]
# layout: the routed layout and netlist only, for the macro's build (no DRC, slack or figures:
# the flow bench reads those from its own run).
set -euo pipefail
root=$(pwd)
work=$root/${1:-build/flow}
mode=${2:-full}
log=$work/flow.log

fail() {
  echo "flow: $*" >&2
  exit 1
}
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME has no stock flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT has no sky130A"
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

rm -rf "$work"
mkdir -p "$work"
case $mode in
  full) targets="finish drc"; skip=0 ;;
  layout) targets="finish"; skip=1 ;;
  *) fail "unknown mode '$mode' (full or layout)" ;;
esac
timeout 1800 make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" LNA_ROOT="$root" SKIP_REPORT_METRICS=$skip $targets > "$log" 2>&1 ||
  fail "the stock flow stopped (see $log)"

results=$work/results/sky130hd/lna_ctrl/base
if grep -r -l 'PPL-0070' "$work/logs" > /dev/null; then
  fail "the flow moved a pin off flow/lna_ctrl_pins.tcl (PPL-0070 in $work/logs)"
fi
[ -f "$results/6_final.odb" ] && [ -f "$results/6_final.spef" ] ||
  fail "the flow wrote no 6_final.odb and 6_final.spef (see $log)"
if [ "$mode" = layout ]; then
  for file in 6_final.gds 6_final.v 6_final.def; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file (see $log)"
  done
  echo "flow: routed layout and netlist in $results (layout only: no DRC or slack read)"
  exit 0
fi
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
FLOW_RESULTS=$results SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib LNA_SDC=$root/flow/lna_ctrl.sdc \
  timeout 300 openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 ||
  fail "openroad stopped reading the slack (see $work/slack.log)"
if grep -q -E '\[ERROR|Error' "$work/slack.log"; then
  fail "openroad reported an error (see $work/slack.log)"
fi
flow/figures.sh "$work"
