import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.hysteresis import (STATES, error_pct, read_states, read_sweep, read_trips, shift_eq16, trip_shift,
                              trip_terms, worst_code)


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


def trip_lines(name, trip, rest):
    """Shift, Eq. 16's term and the figures of one state at its trip point."""
    state = trip["state"]
    b, ih, id_branch, ratio, feed, id_other, vds = trip_terms(trip)
    shift = trip_shift(b, ih, id_branch, ratio, feed, id_other, vds)
    eq16 = shift_eq16(b, ih, id_branch, ratio)
    limiter = trip["limh_a"] if state == "qlow" else trip["liml_a"]
    tag = f"{name}_{state}"
    return shift, eq16, [
        f"thr{tag}_mv = {trip['thr_v'] * 1e3:.2f}",
        f"b{tag}_v = {b:.4f}",
        f"ih{tag}_ua = {trip['ih_a'] * 1e6:.3f}",
        f"lim{tag}_ua = {limiter * 1e6:.3f}",
        f"id{tag}_ua = {id_branch * 1e6:.3f}",
        f"r{tag} = {ratio:.3f}",
        f"s{tag} = {math.sqrt(1 + ih / id_branch):.3f}",
        f"t{tag} = {math.sqrt(1 + feed / id_other):.3f}",
        f"vds{tag}_v = {vds:.4f}",
        f"vp{tag}_v = {trip['vp_v']:.4f}",
        f"vn{tag}_v = {trip['vn_v']:.4f}",
        f"dvp{tag}_mv = {(trip['vp_v'] - rest['vp_v']) * 1e3:.1f}",
        f"dvn{tag}_mv = {(trip['vn_v'] - rest['vn_v']) * 1e3:.1f}",
        f"shift{tag}_mv = {shift * 1e3:.2f}",
    ]


def trip_ratio(trips):
    """Worst ratio, larger over smaller, of the two trips' switching-PMOS currents over the codes."""
    ratios = []
    for code in sorted(trips):
        currents = [row["id_a"] for row in trips[code]]
        if min(currents) <= 0:
            raise ValueError(f"code {code:02b} has a switching PMOS with no current at its trip")
        ratios.append(max(currents) / min(currents))
    return max(ratios)


def sweep_figures(sweep):
    lines = [f"vh{code:02b}_mv = {sweep[code] * 1e3:.2f}" for code in range(4)]
    lines.append(f"hyst_mv = {sweep[1] * 1e3:.2f}")
    return lines


def figures(sweep, states, supply, trips):
    lines = []
    notes = []
    for code in range(4):
        name = f"{code:02b}"
        lines.append(f"vhs{name}_mv = {sum(row['thr_v'] for row in trips[code]) * 1e3:.2f}")
        try:
            equation = 0.0
            eq16 = 0.0
            for trip, rest in zip(trips[code], states[code]):
                if trip["b_v"] <= 0:
                    raise ValueError(f"{trip['state']} has its switching PMOS off at the trip (b {trip['b_v']:.3f} V)")
                shift, shift16, state_lines = trip_lines(name, trip, rest)
                equation += shift
                eq16 += shift16
                lines.extend(state_lines)
                if trip["vds_v"] < trip["b_v"]:
                    notes.append(f"hyst: code {name} {trip['state']}: the switching PMOS has Vds {trip['vds_v']:.3f} V "
                                 f"under its overdrive b {trip['b_v']:.3f} V at the trip, so the equation takes it in triode")
        except ValueError as error:
            notes.append(f"hyst: no equation at code {name}: {error}")
            continue
        lines.append(f"eq{name}_mv = {equation * 1e3:.2f}")
        lines.append(f"eq16_{name}_mv = {eq16 * 1e3:.2f}")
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
    trip_rows = [row for code in range(4) for row in trips[code]]
    lines.append(f"b0_rest_min_v = {min(row['b0_v'] for row in rows):.4f}")
    lines.append(f"b0_trip_min_v = {min(row['b_v'] for row in trip_rows):.4f}")
    lines.append(f"b0_min_v = {min(min(row['b0_v'] for row in rows), min(row['b_v'] for row in trip_rows)):.4f}")
    for code in range(4):
        lines.append(f"trip_ratio{code:02b} = {trip_ratio({code: trips[code]}):.3f}")
    lines.append(f"trip_ratio = {trip_ratio(trips):.3f}")
    span = sum(row["ih_a"] for row in states[3]) / sum(row["ih_a"] for row in states[0])
    lines.append(f"ih_span = {span:.3f}")
    lines.append(f"unit_weight_pct = {supply['unit_weight_pct']:.2f}")
    lines.append(f"schmitt_ua = {max(supply[f'schmitt_{state}_ua'] for state in STATES):.2f}")
    lines.append(f"hysdac_ua = {max(supply[f'hysdac_{state}_ua'] for state in STATES):.2f}")

    if any("no equation" in note for note in notes):
        notes.append("hyst: eq_err_pct is left out, since it is the worst of all four codes")
    else:
        _, worst = worst_code(sweep, trips)
        lines.append(f"eq_err_pct = {worst:.2f}")
    return lines, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        sweep = read_sweep(os.path.join(folder, "hyst_sweep.txt"))
    except (OSError, ValueError) as error:
        print(f"hyst: {error}", file=sys.stderr)
        return 1

    # The sweep's figures are printed even when the states run failed, but the bench
    # still fails then, since signoff voids a command bench that ran a failed simulation.
    failed = False
    try:
        states = read_states(os.path.join(folder, "hyst_states.txt"))
        supply = read_supply(os.path.join(folder, "hyst_supply.txt"))
        trips = read_trips(os.path.join(folder, "hyst_trip.txt"))
        lines, notes = figures(sweep, states, supply, trips)
    except (OSError, ValueError) as error:
        print(f"hyst: no schematic figures: {error}", file=sys.stderr)
        lines, notes = [], [f"hyst: no schematic figures: {error}"]
        failed = True
    print("hyst: hyst_mv and vh*_mv come from INP and Q through the netlist given; the equation, the thresholds found")
    print("hyst: by bisection, the currents, levels and ratios come from the schematic blocks, so they are schematic figures")
    print("\n".join(notes + sweep_figures(sweep) + lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
