#!/usr/bin/env bash
# flow: lna_ctrl through the kit's stock OpenROAD flow ($FLOW_HOME; flow/config.mk: sky130hd, slang,
# corners slow and fast; flow/lna_ctrl.sdc: 50 MHz, 5% derate), then its figures (rows
# flow_violations, flow_setup, flow_hold):
#   violations      detailed-route violations (5_route_drc.rpt) + KLayout DRC markers (6_drc_count.rpt)
#                   + antenna violations after routing (the last check in the route log)
#   setup_slack_ns, hold_slack_ns   the worse of the slow and fast corners, each read with
#                   sta::worst_slack on 6_final.odb and its extraction (flow/slack.tcl)
# Works under build/flow (emptied first); the flow's own output goes to build/flow/flow.log, so its
# 'name = number' lines are not read as figures. Exits non-zero when a tool is missing, the flow
# fails, or a figure is not found.
set -euo pipefail
root=$(pwd)
work=$root/build/flow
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
timeout 1800 make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" LNA_ROOT="$root" finish drc > "$log" 2>&1 ||
  fail "the stock flow stopped (see $log)"

results=$work/results/sky130hd/lna_ctrl/base
reports=$work/reports/sky130hd/lna_ctrl/base
route_log=$work/logs/sky130hd/lna_ctrl/base/5_2_route.log
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
  "$reports/6_drc_count.rpt" "$route_log"; do
  [ -f "$file" ] || fail "the flow wrote no $file"
done

route_drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
drc=$(tr -d ' \n' < "$reports/6_drc_count.rpt")
[[ "$drc" =~ ^[0-9]+$ ]] || fail "6_drc_count.rpt holds no count"
antenna=$(sed -n -E 's/.*\[INFO ANT-0002\] Found ([0-9]+) net violations\./\1/p' "$route_log" | tail -n 1)
[ -n "$antenna" ] || fail "no antenna check in $route_log"

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
FLOW_RESULTS=$results SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib LNA_SDC=$root/flow/lna_ctrl.sdc \
  timeout 300 openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 ||
  fail "openroad stopped reading the slack (see $work/slack.log)"
grep -q -E '\[ERROR|Error' "$work/slack.log" && fail "openroad reported an error (see $work/slack.log)"

# slack NAME: the worse of the slow and fast corners' figure NAME.
slack() {
  local values
  values=$(sed -n -E "s/^$1_slack_(slow|fast)_ns = ([-+0-9.eE]+)\$/\\2/p" "$work/slack.log")
  [ "$(printf '%s\n' "$values" | grep -c .)" -eq 2 ] || fail "$1 slack not found at both corners"
  printf '%s\n' "$values" | sort -g | head -n 1
}
setup=$(slack setup)
hold=$(slack hold)

echo "violations = $((route_drc + drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
grep -E '^(setup|hold)_slack_(slow|fast)_ns = ' "$work/slack.log"
echo "route_drc_violations = $route_drc"
echo "klayout_drc_violations = $drc"
echo "antenna_violations = $antenna"
