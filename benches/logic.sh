#!/usr/bin/env bash
# ------------------------------------------------------------------
# logic.sh - trim register's reset test and cosim bench
# ------------------------------------------------------------------
# ngspice and vvp exit 0 whatever they found: their logs are read.
set -euo pipefail
dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"

# Error exit
fail() {
  echo "logic: $*" >&2
  exit 1
}
# NAME's number in LOG, once
figure() {
  local values
  values=$(sed -n -E "s/^$1 = ([-+0-9.eE]+)\$/\\1/p" "$2")
  [ "$(printf '%s\n' "$values" | grep -c .)" -eq 1 ] || fail "$1 not found once in $2"
  printf '%s\n' "$values"
}

# Tools on PATH
for tool in iverilog vvp ngspice timeout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# ---- 1. reset test ----
iverilog -g2012 -Wall -s lna_ctrl_reset_tb -o "$dir/reset_tb.vvp" rtl/lna_ctrl.sv \
  benches/logic/lna_ctrl_reset_tb.sv > "$dir/iverilog_reset.log" 2>&1 ||
  fail "the reset test does not compile (see $dir/iverilog_reset.log)"
timeout 60 vvp -n "$dir/reset_tb.vvp" > "$dir/reset_tb.log" 2>&1 ||
  fail "vvp stopped on the reset test (see $dir/reset_tb.log)"
grep -q '\$finish called' "$dir/reset_tb.log" || fail "the reset test did not finish"
unknown=$(figure unknown_outputs "$dir/reset_tb.log")
reset_failures=$(figure reset_failures "$dir/reset_tb.log")
[ "$(figure checks "$dir/reset_tb.log")" -eq 8 ] || fail "the reset test made other than 8 checks"

# ---- 2. cosim deck ----
iverilog -g2012 -Wall -s lna_ctrl_cosim -o "$dir/lna_ctrl_cosim.vvp" rtl/lna_ctrl.sv \
  benches/logic/lna_ctrl_cosim.sv > "$dir/iverilog_cosim.log" 2>&1 ||
  fail "the d_cosim wrapper does not compile (see $dir/iverilog_cosim.log)"
cp benches/logic.sp benches/logic/vectors.txt "$dir/"
# ngspice hangs when d_cosim cannot open the .vvp.
(cd "$dir" && timeout 120 ngspice -b logic.sp > ngspice.log 2>&1) ||
  fail "ngspice stopped (see $dir/ngspice.log)"
if grep -q -i -E 'error|unable to open|aborted|interrupted|no such command|cannot open' \
  "$dir/ngspice.log"; then
  grep -i -E 'error|unable to open|aborted|interrupted|no such command|cannot open' \
    "$dir/ngspice.log" | head -5 >&2
  fail "ngspice reported a problem (see $dir/ngspice.log)"
fi
cosim_failures=$(figure failures "$dir/ngspice.log")
[ "$(figure checkpoints "$dir/ngspice.log")" -eq 21 ] || fail "the deck read other than 21 checkpoints"

# Figures only on stdout
echo "failures = $((cosim_failures + reset_failures))"
echo "unknown_outputs = $unknown"
echo "cosim_failures = $cosim_failures"
echo "reset_failures = $reset_failures"
