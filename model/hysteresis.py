"""Hysteresis of the self-biased differential Schmitt trigger, square law of Jani and Oza."""

import math

SWEEP_COLUMNS = ("code", "vh_v")
STATE_COLUMNS = ("code", "state", "ih_a", "id_a", "b0_v", "in_a", "an_v", "off_a", "unit_vds_v", "b_v", "tg_v", "vp_v",
                 "vn_v")
TRIP_COLUMNS = ("code", "state", "thr_v", "ih_a", "off_a", "id_a", "b_v", "in_a", "an_v", "limh_a", "liml_a", "vp_v",
                "vn_v", "ob_v", "oa_v", "oip_a", "oin_a", "vds_v", "vdso_v", "node_b_v", "node_tg_v")
STATES = ("qlow", "qhigh")


def threshold_shift(b0, ih, id_branch, ratio=1.0):
    """Shift of one threshold from Eq. 9 and Eq. 10 without the series expansion.

    The NMOS of the switching inverter carries ID + IH against the PMOS's ID, so its
    current grows by s^2 = 1 + IH/ID. Solving both square laws for the input that
    balances them, with the inverter ratio R = sqrt(Kn/Kp), moves the trip point by
    b0 (s - 1)/(s + R), where b0 is the PMOS overdrive.
    """
    if b0 <= 0 or id_branch <= 0 or ih < 0 or ratio <= 0:
        raise ValueError("b0, ID and R must be positive and IH not negative")
    s = math.sqrt(1.0 + ih / id_branch)
    return b0 * (s - 1.0) / (s + ratio)


def shift_eq16(b0, ih, id_branch, ratio=1.0):
    """One state's term of Eq. 16, with the overdrive b0 in place of VP - VT."""
    if b0 <= 0 or id_branch <= 0 or ih < 0 or ratio <= 0:
        raise ValueError("b0, ID and R must be positive and IH not negative")
    return b0 * ih / (2.0 * id_branch * (ratio + 1.0))


def pmos_drive(b, vds):
    """Square-law PMOS current over Kp: b^2 in saturation, 2 b Vds - Vds^2 once Vds falls under b."""
    if vds >= b:
        return b * b
    return 2.0 * b * vds - vds * vds


def trip_shift(b, ih, id_branch, ratio=1.0, feed=0.0, id_other=1.0, vds=math.inf):
    """Shift of one threshold from the switching inverter's overdrive b at the trip.

    Eq. 13 and Eq. 15 without the series expansion, each inverter with its own feedback
    current: the switching inverter's NMOS carries s^2 = 1 + IH/ID times its PMOS's
    current, the other inverter's NMOS t^2 = 1 + feed/id_other times its own (a limiter
    or the pair's off device), and both share VP, VN and the threshold. The PMOS current
    follows pmos_drive, so a switching PMOS pushed into triode is carried, not dropped.
    With t = 1 and the PMOS saturated this is b (s - 1)/(1 + R).
    """
    if b <= 0 or id_branch <= 0 or id_other <= 0 or ratio <= 0 or vds <= 0:
        raise ValueError("b, ID, R and Vds must be positive")
    if ih <= -id_branch or feed <= -id_other:
        raise ValueError("feedback current reverses an inverter's NMOS")
    s = math.sqrt(1.0 + ih / id_branch)
    t = math.sqrt(1.0 + feed / id_other)
    return (s * math.sqrt(pmos_drive(b, vds)) - t * b) / (ratio + t)


def node_currents(row):
    """Net current into the switching inverter's output and into the other's, at the trip.

    With Q low IH enters B, where the upper limiter takes part of it, and the off device
    feeds TG. With Q high IH enters TG, and B gets the off device and the lower limiter.
    """
    into_b = row["liml_a"] - row["limh_a"]
    if row["state"] == "qlow":
        return row["ih_a"] + into_b, row["off_a"]
    return row["ih_a"], row["off_a"] + into_b


def other_ratio(row):
    """R = sqrt(Kn/Kp) from the inverter that is not switching, whose devices stay in their region."""
    _, feed = node_currents(row)
    if row["ob_v"] <= 0 or row["oa_v"] <= 0 or row["oip_a"] <= 0 or row["oin_a"] <= 0 or row["vdso_v"] <= 0:
        raise ValueError("the other inverter's overdrives, currents and Vds must be positive")
    return math.sqrt(row["oin_a"] / row["oip_a"] * pmos_drive(row["ob_v"], row["vdso_v"])) / row["oa_v"]


def trip_terms(row):
    """(b, IH, ID, R, feed, other ID, Vds) of one state at its trip point."""
    into_switching, feed = node_currents(row)
    return (row["b_v"], into_switching, row["id_a"], other_ratio(row), feed, row["oip_a"], row["vds_v"])


def trip_hysteresis(trips):
    """Sum of the two states' shifts, each from its own trip point."""
    return sum(trip_shift(*trip_terms(row)) for row in trips)


def error_pct(vh_equation, vh_sim):
    if vh_sim <= 0:
        raise ValueError("simulated hysteresis must be positive")
    return abs(vh_equation - vh_sim) / vh_sim * 100.0


def worst_code(sweep, trips):
    """Return (code, error in %) of the code whose equation is furthest from ngspice."""
    if not sweep:
        raise ValueError("no codes")
    errors = [(code, error_pct(trip_hysteresis(trips[code]), vh)) for code, vh in sorted(sweep.items())]
    return max(errors, key=lambda item: item[1])


def _read_table(path, columns):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != columns:
        raise ValueError(f"{path}: header is not {' '.join(columns)}")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(columns):
            raise ValueError(f"{path}: row {' '.join(fields)} has {len(fields)} fields")
        row = dict(zip(columns, fields))
        for name in columns:
            if name == "state":
                if row[name] not in STATES:
                    raise ValueError(f"{path}: state {row[name]} is not one of {' '.join(STATES)}")
                continue
            value = float(row[name])
            if not math.isfinite(value):
                raise ValueError(f"{path}: row {' '.join(fields)} is not finite")
            row[name] = value
        row["code"] = int(row["code"])
        rows.append(row)
    return rows


def read_sweep(path):
    """Hysteresis a code from the triangle run: {code: vh_v}, codes 0 to 3."""
    rows = _read_table(path, SWEEP_COLUMNS)
    sweep = {row["code"]: row["vh_v"] for row in rows}
    if sorted(sweep) != [0, 1, 2, 3] or len(rows) != 4:
        raise ValueError(f"{path}: codes {sorted(row['code'] for row in rows)}, expected 0 to 3 once each")
    return sweep


def read_states(path, columns=STATE_COLUMNS):
    """Operating points a code and state: {code: [row of qlow, row of qhigh]}."""
    rows = _read_table(path, columns)
    states = {}
    for row in rows:
        states.setdefault(row["code"], {})
        if row["state"] in states[row["code"]]:
            raise ValueError(f"{path}: code {row['code']} state {row['state']} twice")
        states[row["code"]][row["state"]] = row
    if sorted(states) != [0, 1, 2, 3] or any(len(pair) != 2 for pair in states.values()):
        raise ValueError(f"{path}: every code 0 to 3 needs both states")
    return {code: [pair[name] for name in STATES] for code, pair in states.items()}


def read_trips(path):
    """Trip points a code and state, in the same shape as read_states."""
    return read_states(path, TRIP_COLUMNS)
