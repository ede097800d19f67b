import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.hysteresis import (STATE_COLUMNS, hysteresis, hysteresis_eq16, inverter_ratio, read_states, read_sweep,
                              shift_eq16, threshold_shift, worst_code)


# KNOWN ANSWERS
def test_shift_at_equal_currents_matched_inverter():
    assert threshold_shift(0.4, 2e-6, 2e-6, 1.0) == pytest.approx(0.1716 * 0.4, rel=1e-3)


def test_shift_at_equal_currents_ratio_two():
    assert threshold_shift(0.4, 2e-6, 2e-6, 2.0) == pytest.approx(0.1213 * 0.4, rel=1e-3)


def test_shift_solves_both_square_laws():
    b0, ih, id_branch, ratio = 0.45, 3e-6, 5e-6, 1.7
    kp = id_branch / b0**2
    kn = ratio**2 * kp
    an0 = b0 / ratio
    shift = threshold_shift(b0, ih, id_branch, ratio)
    assert kn * (an0 + shift) ** 2 == pytest.approx(kp * (b0 - shift) ** 2 * (1 + ih / id_branch), rel=1e-9)


def test_ratio_from_operating_point():
    kp, kn = 2e-5, 7e-5
    b0, an = 0.4, 0.3
    assert inverter_ratio(b0, an, kp * b0**2, kn * an**2) == pytest.approx(math.sqrt(kn / kp), rel=1e-9)


def test_small_signal_limit_is_eq16():
    assert threshold_shift(0.4, 1e-9, 2e-6, 2.0) == pytest.approx(shift_eq16(0.4, 1e-9, 2e-6, 2.0), rel=1e-3)
    assert shift_eq16(0.4, 2e-6, 2e-6, 2.0) > 1.3 * threshold_shift(0.4, 2e-6, 2e-6, 2.0)


def test_sign_follows_current():
    assert threshold_shift(0.4, 4e-6, 2e-6, 2.0) > threshold_shift(0.4, 2e-6, 2e-6, 2.0) > 0
    with pytest.raises(ValueError):
        threshold_shift(0.4, -1e-6, 2e-6, 2.0)
    with pytest.raises(ValueError):
        threshold_shift(0.4, 1e-6, 2e-6, 0.0)


# STATES
def state(name, b0, ih, id_branch, ratio):
    an = 0.3
    i_n = id_branch * (ratio * an / b0) ** 2
    return {"code": 1, "state": name, "ih_a": ih, "id_a": id_branch, "b0_v": b0, "in_a": i_n, "an_v": an,
            "off_a": 0.0, "unit_vds_v": 0.3, "b_v": 1.0, "tg_v": 0.8}


def test_hysteresis_adds_each_state_with_its_own_values():
    low = state("qlow", 0.45, 10e-6, 11e-6, 2.0)
    high = state("qhigh", 0.30, 10e-6, 5e-6, 1.8)
    expected = threshold_shift(0.45, 10e-6, 11e-6, 2.0) + threshold_shift(0.30, 10e-6, 5e-6, 1.8)
    assert hysteresis([low, high]) == pytest.approx(expected, rel=1e-9)
    assert hysteresis([high, low]) == pytest.approx(expected, rel=1e-9)
    assert hysteresis_eq16([low, high]) > hysteresis([low, high])


def equal_states(vh_target):
    """Two equal states whose equation gives vh_target."""
    ratio, id_branch, ih = 2.0, 4e-6, 4e-6
    b0 = vh_target / (2 * threshold_shift(1.0, ih, id_branch, ratio))
    return [state("qlow", b0, ih, id_branch, ratio), state("qhigh", b0, ih, id_branch, ratio)]


def test_worst_code_in_both_orders():
    states = {code: equal_states(0.1 * (code + 1)) for code in range(4)}
    exact = {code: 0.1 * (code + 1) for code in range(4)}
    sweep = {**exact, 0: exact[0] * 1.10, 1: exact[1] / 1.30}
    code, error = worst_code(sweep, states)
    assert code == 1 and error == pytest.approx(30.0, rel=1e-6)
    sweep = {**exact, 0: exact[0] / 1.30, 1: exact[1] * 1.10}
    code, error = worst_code(sweep, states)
    assert code == 0 and error == pytest.approx(30.0, rel=1e-6)


# READING THE BENCH'S TABLES
def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


SWEEP = "code vh_v\n" + "".join(f"{code} {0.06 * (code + 1)}\n" for code in range(4))
STATE_ROW = "{code} {state} 1.2e-05 1.1e-05 0.45 1.2e-05 0.25 3e-08 0.34 1.29 0.86\n"
STATES = " ".join(STATE_COLUMNS) + "\n" + "".join(
    STATE_ROW.format(code=code, state=name) for code in range(4) for name in ("qhigh", "qlow"))


def test_reads_good_tables(tmp_path):
    sweep = read_sweep(write(tmp_path, "sweep.txt", SWEEP))
    assert sweep[3] == pytest.approx(0.24)
    states = read_states(write(tmp_path, "states.txt", STATES))
    assert [row["state"] for row in states[2]] == ["qlow", "qhigh"]
    assert states[2][0]["ih_a"] == pytest.approx(1.2e-5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_sweep(tmp_path / "absent.txt")
    with pytest.raises(OSError):
        read_states(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "0 0.06\n",
    SWEEP.replace("2 0.18", "2"),
    SWEEP.replace("2 0.18", "2 junk"),
    SWEEP.replace("2 0.18", "2 nan"),
    SWEEP.replace("2 0.18", "1 0.18"),
    "code vh_v\n0 0.06\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_sweep(write(tmp_path, "sweep.txt", text))


@pytest.mark.parametrize("text", [
    "",
    STATES.split("\n", 1)[1],
    STATES.replace("3 qlow", "3 sideways"),
    STATES.replace("2 qhigh 1.2e-05", "2 qhigh junk"),
    STATES.replace("1 qlow 1.2e-05 1.1e-05", "1 qlow 1.2e-05"),
    STATES.replace("0 qhigh 1.2e-05", "0 qhigh inf"),
    STATES.replace("3 qhigh", "3 qlow"),
    "".join(line + "\n" for line in STATES.splitlines() if not line.startswith("3 qhigh")),
])
def test_garbled_states_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_states(write(tmp_path, "states.txt", text))
