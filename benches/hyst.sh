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
  echo ".include $root/benches/hyst_triangle.spice"
  cat "$root/benches/hyst_sweep.spice"
} > sweep.sp

# STATES ON THE SCHEMATIC BLOCKS
# Device probes do not survive extraction, so this run always includes the schematics.
{
  echo "* hyst states: rest and trip points of each state at the four codes, schematic"
  cat "$SIGNOFF_HEADER"
  for block in bias hysdac schmitt steer outbuf; do
    echo ".include $root/blocks/$block.spice"
  done
  echo ".include $root/benches/hyst_rig.spice"
  cat "$root/benches/hyst_states.spice"
} > states.sp

# ngspice's exit status, and the errors it reports only in its log
run() {
  ngspice -b "$1.sp" > "$1.log" 2>&1 &&
    ! grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|Timestep too small|simulation\(s\) aborted' "$1.log"
}

run sweep || { echo "hyst: ngspice failed or reported errors on sweep.sp, see sweep.log" >&2; exit 1; }

# A failed states run removes its tables: the post script then prints the sweep's
# figures for the log and fails the bench.
if ! run states; then
  echo "hyst: ngspice failed or reported errors on states.sp, see states.log" >&2
  rm -f hyst_states.txt hyst_trip.txt hyst_supply.txt
fi
python3 "$root/benches/hyst_post.py"
