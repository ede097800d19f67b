import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.hysteresis import (STATE_COLUMNS, TRIP_COLUMNS, node_currents, other_ratio, pmos_drive, read_states,
                              read_sweep, read_trips, shift_eq16, threshold_shift, trip_hysteresis, trip_shift,
                              trip_terms, worst_code)


# KNOWN ANSWERS
def test_shift_at_equal_currents_matched_inverter():
    assert threshold_shift(0.4, 2e-6, 2e-6, 1.0) == pytest.approx(0.1716 * 0.4, rel=1e-3)


def test_shift_at_equal_currents_ratio_two():
    assert threshold_shift(0.4, 2e-6, 2e-6, 2.0) == pytest.approx(0.1213 * 0.4, rel=1e-3)


def test_trip_form_at_equal_currents_matched_inverter():
    assert trip_shift(0.4, 2e-6, 2e-6, 1.0) == pytest.approx(0.2071 * 0.4, rel=1e-3)


def test_trip_form_equals_rest_form_once_b_has_lost_the_shift():
    b0, ih, id_branch, ratio = 0.45, 3e-6, 5e-6, 1.7
    s = math.sqrt(1 + ih / id_branch)
    b = b0 * (1 + ratio) / (s + ratio)
    assert trip_shift(b, ih, id_branch, ratio) == pytest.approx(threshold_shift(b0, ih, id_branch, ratio), rel=1e-9)
    assert b0 - b == pytest.approx(threshold_shift(b0, ih, id_branch, ratio), rel=1e-9)


def test_shift_solves_both_square_laws():
    b0, ih, id_branch, ratio = 0.45, 3e-6, 5e-6, 1.7
    kp = id_branch / b0**2
    kn = ratio**2 * kp
    an0 = b0 / ratio
    shift = threshold_shift(b0, ih, id_branch, ratio)
    assert kn * (an0 + shift) ** 2 == pytest.approx(kp * (b0 - shift) ** 2 * (1 + ih / id_branch), rel=1e-9)


def balance(excess, low, high):
    """Input at which an inverter's NMOS current equals its PMOS current plus its feed."""
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("vds", [1.0, 0.3])
def test_trip_form_solves_both_inverters_with_their_own_currents(vds):
    """Both inverters share VP, VN and VT, and each carries its own feedback current."""
    kp, kn = 40e-6, 150e-6
    vp, vn, vt = 1.7, 0.09, 0.4
    ih, feed = 9e-6, 1.5e-6
    switching = balance(lambda v: kn * (v - vn - vt) ** 2 - kp * pmos_drive(vp - v - vt, vds) - ih, vn + vt, vp - vt)
    other = balance(lambda v: kn * (v - vn - vt) ** 2 - kp * (vp - v - vt) ** 2 - feed, vn + vt, vp - vt)
    b = vp - switching - vt
    id_branch = kp * pmos_drive(b, vds)
    other_id = kp * (vp - other - vt) ** 2
    shift = trip_shift(b, ih, id_branch, math.sqrt(kn / kp), feed, other_id, vds)
    assert shift == pytest.approx(switching - other, rel=1e-6)


def test_triode_and_saturation_meet_at_vds_equal_b():
    assert pmos_drive(0.4, 0.4) == pytest.approx(0.16)
    assert pmos_drive(0.4, 1.0) == pytest.approx(0.16)
    assert pmos_drive(0.4, 0.2) == pytest.approx(0.12)
    assert trip_shift(0.4, 2e-6, 2e-6, 1.0, vds=0.2) < trip_shift(0.4, 2e-6, 2e-6, 1.0)


def test_small_signal_limit_is_eq16():
    assert threshold_shift(0.4, 1e-9, 2e-6, 2.0) == pytest.approx(shift_eq16(0.4, 1e-9, 2e-6, 2.0), rel=1e-3)
    assert shift_eq16(0.4, 2e-6, 2e-6, 2.0) > 1.3 * threshold_shift(0.4, 2e-6, 2e-6, 2.0)


def test_sign_follows_current():
    assert threshold_shift(0.4, 4e-6, 2e-6, 2.0) > threshold_shift(0.4, 2e-6, 2e-6, 2.0) > 0
    assert trip_shift(0.4, 4e-6, 2e-6, 2.0) > trip_shift(0.4, 2e-6, 2e-6, 2.0) > 0
    assert trip_shift(0.4, 2e-6, 2e-6, 2.0, feed=1e-6, id_other=2e-6) < trip_shift(0.4, 2e-6, 2e-6, 2.0)
    with pytest.raises(ValueError):
        threshold_shift(0.4, -1e-6, 2e-6, 2.0)
    with pytest.raises(ValueError):
        threshold_shift(0.4, 1e-6, 2e-6, 0.0)


@pytest.mark.parametrize("change", [dict(b=-0.05), dict(b=0.0), dict(id_branch=0.0), dict(ratio=0.0), dict(vds=0.0),
                                    dict(ih=-3e-6), dict(feed=-3e-6)])
def test_trip_form_refuses_a_device_out_of_its_region(change):
    terms = dict(b=0.4, ih=2e-6, id_branch=2e-6, ratio=2.0, feed=0.0, id_other=2e-6, vds=0.5)
    terms.update(change)
    with pytest.raises(ValueError):
        trip_shift(**terms)


# TRIP POINTS
def trip_row(code, state, b, ih, id_branch, ratio, feed=0.0, vds=1.0, limiter=0.0):
    """A trip row whose two inverters obey the square law exactly."""
    kp = id_branch / pmos_drive(b, vds)
    kn = ratio**2 * kp
    net = ih - limiter if state == "qlow" else ih
    s = math.sqrt(1 + net / id_branch)
    a = s * math.sqrt(pmos_drive(b, vds)) / ratio
    shift = 0.0
    for _ in range(100):
        other_id = kp * (b + shift) ** 2
        shift = trip_shift(b, net, id_branch, ratio, feed, other_id, vds)
    other_b = b + shift
    other_a = a - shift
    row = {"code": code, "state": state, "thr_v": shift + 0.003, "ih_a": ih, "off_a": feed, "id_a": id_branch,
           "b_v": b, "in_a": kn * a**2, "an_v": a, "limh_a": 0.0, "liml_a": 0.0, "vp_v": 1.6, "vn_v": 0.05,
           "ob_v": other_b, "oa_v": other_a, "oip_a": other_id, "oin_a": kn * other_a**2, "vds_v": vds,
           "vdso_v": 2.0, "node_b_v": 1.2, "node_tg_v": 0.85}
    if state == "qlow":
        row["limh_a"] = limiter
    else:
        row["off_a"], row["liml_a"] = 0.0, feed
    return row


def test_node_currents_follow_each_state():
    low = trip_row(1, "qlow", 0.4, 16e-6, 11e-6, 2.0, feed=0.6e-6, limiter=3.6e-6)
    assert node_currents(low) == pytest.approx((12.4e-6, 0.6e-6))
    high = trip_row(1, "qhigh", 0.35, 16e-6, 8e-6, 2.0, feed=2.5e-6)
    high["off_a"] = 0.4e-6
    assert node_currents(high) == pytest.approx((16e-6, 2.9e-6))


def test_ratio_from_the_other_inverter():
    for ratio in (1.0, 2.0, 2.6):
        row = trip_row(1, "qhigh", 0.35, 16e-6, 8e-6, ratio, feed=2.5e-6)
        assert other_ratio(row) == pytest.approx(ratio, rel=1e-9)


def test_trip_terms_give_the_shift_they_were_built_with():
    low = trip_row(1, "qlow", 0.42, 16e-6, 11e-6, 2.0, feed=0.6e-6, vds=0.38, limiter=3.6e-6)
    high = trip_row(1, "qhigh", 0.35, 16e-6, 8e-6, 2.1, feed=2.5e-6, vds=0.42)
    expected = low["thr_v"] + high["thr_v"] - 0.006
    assert trip_hysteresis([low, high]) == pytest.approx(expected, rel=1e-9)
    assert trip_hysteresis([high, low]) == pytest.approx(expected, rel=1e-9)
    assert trip_terms(low)[1] == pytest.approx(12.4e-6)


def equal_trips(code, vh_target):
    """Two equal states whose equation gives vh_target."""
    b = vh_target / (2 * trip_shift(1.0, 4e-6, 4e-6, 2.0))
    return [trip_row(code, "qlow", b, 4e-6, 4e-6, 2.0), trip_row(code, "qhigh", b, 4e-6, 4e-6, 2.0)]


def test_worst_code_in_both_orders():
    trips = {code: equal_trips(code, 0.1 * (code + 1)) for code in range(4)}
    exact = {code: 0.1 * (code + 1) for code in range(4)}
    sweep = {**exact, 0: exact[0] * 1.10, 1: exact[1] / 1.30}
    code, error = worst_code(sweep, trips)
    assert code == 1 and error == pytest.approx(30.0, rel=1e-6)
    sweep = {**exact, 0: exact[0] / 1.30, 1: exact[1] * 1.10}
    code, error = worst_code(sweep, trips)
    assert code == 0 and error == pytest.approx(30.0, rel=1e-6)


# READING THE BENCH'S TABLES
def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


SWEEP = "code vh_v\n" + "".join(f"{code} {0.06 * (code + 1)}\n" for code in range(4))
STATE_ROW = "{code} {state} 1.2e-05 1.1e-05 0.45 1.2e-05 0.25 3e-08 0.34 1.29 0.86 1.73 0.09\n"
STATES = " ".join(STATE_COLUMNS) + "\n" + "".join(
    STATE_ROW.format(code=code, state=name) for code in range(4) for name in ("qhigh", "qlow"))
TRIP_ROW = ("{code} {state} 0.0556 1.58e-05 6e-07 1.16e-05 0.426 2.37e-05 0.299 3.6e-06 1e-13 1.73 0.093 0.481 0.244 "
            "1.58e-05 1.62e-05 0.54 0.83 1.19 0.92\n")
TRIPS = " ".join(TRIP_COLUMNS) + "\n" + "".join(
    TRIP_ROW.format(code=code, state=name) for code in range(4) for name in ("qhigh", "qlow"))


def test_reads_good_tables(tmp_path):
    sweep = read_sweep(write(tmp_path, "sweep.txt", SWEEP))
    assert sweep[3] == pytest.approx(0.24)
    states = read_states(write(tmp_path, "states.txt", STATES))
    assert [row["state"] for row in states[2]] == ["qlow", "qhigh"]
    assert states[2][0]["ih_a"] == pytest.approx(1.2e-5)
    trips = read_trips(write(tmp_path, "trips.txt", TRIPS))
    assert [row["state"] for row in trips[1]] == ["qlow", "qhigh"]
    assert trips[1][0]["limh_a"] == pytest.approx(3.6e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_sweep(tmp_path / "absent.txt")
    with pytest.raises(OSError):
        read_states(tmp_path / "absent.txt")
    with pytest.raises(OSError):
        read_trips(tmp_path / "absent.txt")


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


@pytest.mark.parametrize("text", [
    "",
    TRIPS.split("\n", 1)[1],
    STATES,
    TRIPS.replace("2 qlow", "2 sideways"),
    TRIPS.replace("1 qhigh 0.0556", "1 qhigh junk"),
    TRIPS.replace("0 qlow 0.0556 1.58e-05", "0 qlow 0.0556"),
    TRIPS.replace("3 qhigh 0.0556", "3 qhigh nan"),
    TRIPS.replace("2 qhigh", "2 qlow"),
    "".join(line + "\n" for line in TRIPS.splitlines() if not line.startswith("1 qlow")),
])
def test_garbled_trips_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_trips(write(tmp_path, "trips.txt", text))
