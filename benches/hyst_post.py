import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.hysteresis import (STATES, error_pct, hysteresis, hysteresis_eq16, read_states, read_sweep,
                              state_terms, threshold_shift, worst_code)


def read_supply(path):
    """Name and value a line, after a header line."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["name", "value"]:
        raise ValueError(f"{path}: header is not 'name value'")
    values = {}
    for fields in lines[1:]:
        if len(fields) != 2:
            raise ValueError(f"{path}: line {' '.join(fields)} is not a name and a value")
        value = float(fields[1])
        if fields[0] in values or not math.isfinite(value):
            raise ValueError(f"{path}: line {' '.join(fields)} is repeated or not finite")
        values[fields[0]] = value
    needed = ["unit_weight_pct"] + [f"{block}_{state}_ua" for block in ("schmitt", "hysdac") for state in STATES]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{path}: no {' '.join(missing)}")
    return values


def figures(sweep, states, supply):
    lines = []
    notes = []
    for code in range(4):
        name = f"{code:02b}"
        lines.append(f"vh{name}_mv = {sweep[code] * 1e3:.2f}")
        try:
            equation = hysteresis(states[code])
            for row in states[code]:
                b0, ih, id_branch, ratio = state_terms(row)
                lines.append(f"shift{name}_{row['state']}_mv = {threshold_shift(b0, ih, id_branch, ratio) * 1e3:.2f}")
                lines.append(f"r{name}_{row['state']} = {ratio:.3f}")
        except ValueError as error:
            notes.append(f"hyst: no equation at code {name}: {error} (a switching inverter's device is below threshold)")
            continue
        lines.append(f"eq{name}_mv = {equation * 1e3:.2f}")
        lines.append(f"eq16_{name}_mv = {hysteresis_eq16(states[code]) * 1e3:.2f}")
        lines.append(f"err{name}_pct = {error_pct(equation, sweep[code]):.2f}")

    # STATES AT THE DEFAULT CODE
    default = {row["state"]: row for row in states[1]}
    for state, row in default.items():
        lines.append(f"ih_{state}_ua = {row['ih_a'] * 1e6:.3f}")
        lines.append(f"id_{state}_ua = {row['id_a'] * 1e6:.3f}")
        lines.append(f"b0_{state}_v = {row['b0_v']:.4f}")
        lines.append(f"off_{state}_pct = {100 * row['off_a'] / row['ih_a']:.2f}")
        lines.append(f"unit_vds_{state}_v = {row['unit_vds_v']:.4f}")
        lines.append(f"b_{state}_v = {row['b_v']:.4f}")
        lines.append(f"tg_{state}_v = {row['tg_v']:.4f}")
        lines.append(f"swing_{state}_mv = {(row['b_v'] - row['tg_v']) * 1e3:.1f}")
    currents = [row["ih_a"] for row in default.values()]
    lines.append(f"ih_state_pct = {100 * (max(currents) / min(currents) - 1):.2f}")

    # WORST OVER EVERY CODE AND STATE
    rows = [row for code in range(4) for row in states[code]]
    lines.append(f"off_pct = {max(100 * row['off_a'] / row['ih_a'] for row in rows):.2f}")
    lines.append(f"unit_vds_v = {min(row['unit_vds_v'] for row in rows):.4f}")
    lines.append(f"unit_weight_pct = {supply['unit_weight_pct']:.2f}")
    lines.append(f"schmitt_ua = {max(supply[f'schmitt_{state}_ua'] for state in STATES):.2f}")
    lines.append(f"hysdac_ua = {max(supply[f'hysdac_{state}_ua'] for state in STATES):.2f}")

    lines.append(f"hyst_mv = {sweep[1] * 1e3:.2f}")
    if notes:
        notes.append("hyst: eq_err_pct is left out, since it is the worst of all four codes")
    else:
        _, worst = worst_code(sweep, states)
        lines.append(f"eq_err_pct = {worst:.2f}")
    return lines, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        sweep = read_sweep(os.path.join(folder, "hyst_sweep.txt"))
        states = read_states(os.path.join(folder, "hyst_states.txt"))
        supply = read_supply(os.path.join(folder, "hyst_supply.txt"))
        lines, notes = figures(sweep, states, supply)
    except (OSError, ValueError) as error:
        print(f"hyst: {error}", file=sys.stderr)
        return 1
    print("hyst: hyst_mv and vh*_mv come from INP and Q through the netlist given; the equation, currents, levels and")
    print("hyst: ratios come from operating points of the schematic blocks, so they are schematic figures")
    print("\n".join(notes + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
