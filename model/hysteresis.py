"""Hysteresis of the self-biased differential Schmitt trigger, square law of Jani and Oza."""

import math

COLUMNS = ("code", "vh_v", "b0_v", "id_a", "ih_a")


def threshold_shift(b0, ih, id_branch):
    """Shift of one threshold from Eq. 9 and Eq. 10 without the series expansion.

    The NMOS of the switching inverter carries ID + IH against the PMOS's ID, so its
    overdrive is s = sqrt(1 + IH/ID) times the PMOS's, and the two overdrives share
    2 b0 between them.
    """
    if b0 <= 0 or id_branch <= 0 or ih < 0:
        raise ValueError("b0 and ID must be positive and IH not negative")
    s = math.sqrt(1.0 + ih / id_branch)
    return b0 * (s - 1.0) / (s + 1.0)


def hysteresis(b0, ih, id_branch):
    """Vh = 2 b0 (s - 1)/(s + 1), both thresholds shifted alike."""
    return 2.0 * threshold_shift(b0, ih, id_branch)


def hysteresis_eq16(b0, ih, id_branch):
    """Eq. 16 with R = 1 and the overdrive b0 in place of VP - VT: Vh = b0 IH / (2 ID)."""
    if b0 <= 0 or id_branch <= 0 or ih < 0:
        raise ValueError("b0 and ID must be positive and IH not negative")
    return b0 * ih / (2.0 * id_branch)


def error_pct(vh_equation, vh_sim):
    if vh_sim <= 0:
        raise ValueError("simulated hysteresis must be positive")
    return abs(vh_equation - vh_sim) / vh_sim * 100.0


def worst_code(rows):
    """Return (code, error in %) of the row whose equation is furthest from ngspice."""
    if not rows:
        raise ValueError("no codes")
    errors = [(row["code"], error_pct(hysteresis(row["b0_v"], row["ih_a"], row["id_a"]), row["vh_v"])) for row in rows]
    return max(errors, key=lambda item: item[1])


def read_codes(path):
    """Read the table that benches/hyst.sp writes: a header, then one row a code."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: row {' '.join(fields)} has {len(fields)} fields")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: row {' '.join(fields)} is not finite")
        row = dict(zip(COLUMNS, values))
        row["code"] = int(row["code"])
        rows.append(row)
    codes = sorted(row["code"] for row in rows)
    if codes != [0, 1, 2, 3]:
        raise ValueError(f"{path}: codes {codes}, expected 0 to 3")
    return rows
