"""Hysteresis of the self-biased differential Schmitt trigger, square law of Jani and Oza."""

import math

SWEEP_COLUMNS = ("code", "vh_v")
STATE_COLUMNS = ("code", "state", "ih_a", "id_a", "b0_v", "in_a", "an_v", "off_a", "unit_vds_v", "b_v", "tg_v")
STATES = ("qlow", "qhigh")


def inverter_ratio(b0, an, ip, i_n):
    """R = sqrt(Kn/Kp) from one inverter's operating point.

    With Kn an^2 = In and Kp b0^2 = Ip, the ratio follows from the two overdrives and
    the two currents, so it holds whether or not the NMOS also carries IH.
    """
    if b0 <= 0 or an <= 0 or ip <= 0 or i_n <= 0:
        raise ValueError("overdrives and currents must be positive")
    return (b0 / an) * math.sqrt(i_n / ip)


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


def state_terms(row):
    """(b0, IH, ID, R) of one state's switching inverter."""
    ratio = inverter_ratio(row["b0_v"], row["an_v"], row["id_a"], row["in_a"])
    return row["b0_v"], row["ih_a"], row["id_a"], ratio


def hysteresis(states):
    """Sum of the two states' threshold shifts, each with its own b0, IH, ID and R."""
    return sum(threshold_shift(*state_terms(row)) for row in states)


def hysteresis_eq16(states):
    return sum(shift_eq16(*state_terms(row)) for row in states)


def error_pct(vh_equation, vh_sim):
    if vh_sim <= 0:
        raise ValueError("simulated hysteresis must be positive")
    return abs(vh_equation - vh_sim) / vh_sim * 100.0


def worst_code(sweep, states):
    """Return (code, error in %) of the code whose equation is furthest from ngspice."""
    if not sweep:
        raise ValueError("no codes")
    errors = [(code, error_pct(hysteresis(states[code]), vh)) for code, vh in sorted(sweep.items())]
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


def read_states(path):
    """Operating points a code and state: {code: [row of qlow, row of qhigh]}."""
    rows = _read_table(path, STATE_COLUMNS)
    states = {}
    for row in rows:
        states.setdefault(row["code"], {})
        if row["state"] in states[row["code"]]:
            raise ValueError(f"{path}: code {row['code']} state {row['state']} twice")
        states[row["code"]][row["state"]] = row
    if sorted(states) != [0, 1, 2, 3] or any(len(pair) != 2 for pair in states.values()):
        raise ValueError(f"{path}: every code 0 to 3 needs both states")
    return {code: [pair[name] for name in STATES] for code, pair in states.items()}
