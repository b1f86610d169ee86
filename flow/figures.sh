#!/usr/bin/env bash
# ------------------------------------------------------------------
# figures.sh - flow bench figures from a finished run
# ------------------------------------------------------------------
# The flow bench's figures from a finished run of the stock flow in WORK (flow/run.sh):
#   violations      detailed-route violations (5_route_drc.rpt, one 'violation type' line each)
#                   + KLayout DRC markers (6_drc_count.rpt) + antenna net violations after routing
#                   (the last antenna check in the route log)
#   setup_slack_ns, hold_slack_ns   the worse of the slow and fast corners in WORK/slack.log
#                   (flow/slack.tcl), each corner's figure printed too
# Exits non-zero when a report is missing or holds no figure.
# Usage: flow/figures.sh WORK
set -euo pipefail
fail() {
  echo "flow: $*" >&2
  exit 1
}
[ $# -eq 1 ] || fail "usage: flow/figures.sh WORK"
work=$1
reports=$work/reports/sky130hd/lna_ctrl/base
route_log=$work/logs/sky130hd/lna_ctrl/base/5_2_route.log
for file in "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt" "$route_log" "$work/slack.log"; do
  [ -f "$file" ] || fail "no $file"
done

route_drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
drc=$(tr -d ' \n' < "$reports/6_drc_count.rpt")
[[ "$drc" =~ ^[0-9]+$ ]] || fail "6_drc_count.rpt holds no count"
antenna=$(sed -n -E 's/.*\[INFO ANT-0002\] Found ([0-9]+) net violations\./\1/p' "$route_log" | tail -n 1)
[ -n "$antenna" ] || fail "no antenna check in $route_log"

# slack NAME: the worse (lower) of the slow and fast corners' NAME_slack_CORNER_ns.
slack() {
  local values
  values=$(sed -n -E "s/^$1_slack_(slow|fast)_ns = ([-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)\$/\\2/p" \
    "$work/slack.log")
  [ "$(printf '%s\n' "$values" | grep -c .)" -eq 2 ] || fail "$1 slack not found once at each corner"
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
