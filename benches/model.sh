#!/usr/bin/env bash
# Run from the project's root by signoff, once a corner, in $SIGNOFF_DIR.
set -euo pipefail
root=$(pwd)
cd "$SIGNOFF_DIR"

# DECKS ON THE NETLIST THAT SIGNOFF GIVES
deck() {
  local name=$1 title=$2
  shift 2
  {
    echo "* model $name: $title"
    cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    for line in "$@"; do
      echo "$line"
    done
    cat "$root/benches/model_$name.spice"
  } > "model_$name.sp"
}

deck cap "capacitance of cint and of the photodiode junction at VCM"
deck switch "feedback current and net switch charge into X at 1 MHz"
deck quantizer "hysteresis, static thresholds and loop delays at five input slopes"
deck loop "integrator loop gain and unity-gain frequency, Tian probe" \
  ".include $root/benches/loop_rig.spice"
deck noise "input-referred current noise, loop balanced at 2 uA" \
  ".include $root/benches/noise_rig.spice"
deck transistor "whole loop at mid-scale, six settled carrier periods" \
  "$(sed -n '/^\.subckt asdm /,/^\.ends/p' "$root/blocks/asdm.spice")" \
  ".include $root/benches/normal_mode.spice"

# RUNS
for name in cap switch quantizer loop noise transistor; do
  ngspice -b "model_$name.sp" > "model_$name.log" 2>&1 || { echo "model: ngspice failed on model_$name.sp" >&2; exit 1; }
  if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|failed!|checkvalid|Timestep too small|simulation\(s\) aborted' "model_$name.log"; then
    echo "model: ngspice reported errors in model_$name.log" >&2
    exit 1
  fi
done

# PARAMETERS AND FIGURES
python3 "$root/benches/model_params.py"
python3 "$root/benches/model_post.py"
