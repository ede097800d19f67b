#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/logic
mkdir -p "$out"

# BUILD
if ! iverilog -g2012 -Wall -o "$out/asdm_ctrl_tb.vvp" rtl/asdm_ctrl.sv tb/asdm_ctrl_tb.sv > "$out/build.log" 2>&1; then
  cat "$out/build.log" >&2
  exit 1
fi

# RUN
if ! timeout 600 vvp -n "$out/asdm_ctrl_tb.vvp" > "$out/run.log" 2>&1; then
  tail -n 20 "$out/run.log" >&2
  exit 1
fi

# TOTALS
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/run.log")
x_outputs=$(sed -n 's/^x_outputs = \([0-9][0-9]*\)$/\1/p' "$out/run.log")
if [ -z "$failures" ] || [ -z "$x_outputs" ]; then
  echo "the testbench ended without its totals, see $out/run.log" >&2
  exit 1
fi
grep '^FAIL' "$out/run.log" >&2 || true
echo "failures = $failures"
echo "x_outputs = $x_outputs"
