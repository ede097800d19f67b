#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export PROJECT_ROOT=$PWD
# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
work=$PROJECT_ROOT/build/flow
design=sky130hd/asdm_ctrl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# STOCK FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  exit 1
fi

# STATIC TIMING
if ! RESULTS_DIR="$work/results/$design" \
  SLOW_LIB="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
  FAST_LIB="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
  openroad -no_init -no_splash -exit "$PROJECT_ROOT/flow/sta.tcl" > sta.log 2>&1; then
  tail -n 40 sta.log >&2
  exit 1
fi

# FIGURES
python3 - "logs/$design/5_2_route.json" sta.log <<'PY'
import json
import re
import sys

route = json.load(open(sys.argv[1]))
violations = route["detailedroute__route__drc_errors"] + route["detailedroute__antenna__violating__nets"]
slacks = dict(
    (corner, (float(setup), float(hold)))
    for corner, setup, hold in re.findall(r"^worst (\w+) setup (\S+) hold (\S+)$", open(sys.argv[2]).read(), re.M)
)
print(f"route_violations = {violations}")
for corner in ("slow", "fast"):
    setup, hold = slacks[corner]
    print(f"setup_{corner}_ns = {setup:.3f}")
    print(f"hold_{corner}_ns = {hold:.3f}")
PY
