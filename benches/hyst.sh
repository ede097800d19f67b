#!/usr/bin/env bash
# Run from the project's root by signoff, once a corner, in $SIGNOFF_DIR.
set -euo pipefail
root=$(pwd)
cd "$SIGNOFF_DIR"

# SWEEP THROUGH THE NETLIST THAT SIGNOFF GIVES
{
  echo "* hyst sweep: thresholds at the four codes from INP and Q"
  cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
  echo ".include $root/benches/hyst_rig.spice"
  cat "$root/benches/hyst_sweep.spice"
} > sweep.sp

# STATES ON THE SCHEMATIC BLOCKS
# Device probes do not survive extraction, so this run always includes the schematics.
{
  echo "* hyst states: operating point of each state at the four codes, schematic"
  cat "$SIGNOFF_HEADER"
  for block in bias hysdac schmitt steer outbuf; do
    echo ".include $root/blocks/$block.spice"
  done
  echo ".include $root/benches/hyst_rig.spice"
  cat "$root/benches/hyst_states.spice"
} > states.sp

for run in sweep states; do
  ngspice -b $run.sp > $run.log 2>&1 || { echo "hyst: ngspice failed on $run.sp" >&2; exit 1; }
  if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|Timestep too small|simulation\(s\) aborted' $run.log; then
    echo "hyst: ngspice reported errors in $run.log" >&2
    exit 1
  fi
done
python3 "$root/benches/hyst_post.py"
