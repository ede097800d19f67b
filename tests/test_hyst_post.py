import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
from hyst_post import figures, main, read_supply, sweep_figures  # noqa: E402
from test_hysteresis import trip_row  # noqa: E402

SUPPLY = "name value\nunit_weight_pct 0.4\nschmitt_qhigh_ua 30\nhysdac_qhigh_ua 20\nschmitt_qlow_ua 32\nhysdac_qlow_ua 19\n"


def write(tmp_path, text):
    path = tmp_path / "hyst_supply.txt"
    path.write_text(text)
    return path


def state(code, name, ih, off, vds):
    return {"code": code, "state": name, "ih_a": ih, "id_a": 10e-6, "b0_v": 0.45, "in_a": 10e-6, "an_v": 0.25,
            "off_a": off, "unit_vds_v": vds, "b_v": 1.2, "tg_v": 0.85, "vp_v": 1.7, "vn_v": 0.09}


def table(ih_high, ih_low, off_worst, off_code):
    states = {}
    for code in range(4):
        off = off_worst if code == off_code else 1e-8
        states[code] = [state(code, "qlow", ih_low, 1e-8, 0.3), state(code, "qhigh", ih_high, off, 0.3 - 0.05 * code)]
    return states


def scaled_trip(code, state, shift, id_branch, **currents):
    """A trip row whose equation gives shift; the shift grows with b at fixed currents."""
    unit = trip_row(code, state, 1.0, 16e-6, id_branch, 2.0, **currents)
    return trip_row(code, state, shift / (unit["thr_v"] - 0.003), 16e-6, id_branch, 2.0, **currents)


def trips(shift_low=0.05, shift_high=0.06):
    return {code: [scaled_trip(code, "qlow", shift_low, 11e-6, limiter=3e-6),
                   scaled_trip(code, "qhigh", shift_high, 8e-6, feed=2e-6)] for code in range(4)}


def figure(lines, name):
    for line in lines:
        key, value = line.split(" = ")
        if key == name:
            return float(value)
    raise KeyError(name)


# KNOWN ANSWERS
def test_state_currents_apart_in_both_orders(tmp_path):
    supply = read_supply(write(tmp_path, SUPPLY))
    sweep = {code: 0.05 * (code + 1) for code in range(4)}
    lines, _ = figures(sweep, table(11e-6, 10e-6, 1e-7, 2), supply, trips())
    assert figure(lines, "ih_state_pct") == pytest.approx(10.0, abs=0.01)
    lines, _ = figures(sweep, table(10e-6, 11e-6, 1e-7, 2), supply, trips())
    assert figure(lines, "ih_state_pct") == pytest.approx(10.0, abs=0.01)


def test_worst_off_device_and_unit_vds(tmp_path):
    supply = read_supply(write(tmp_path, SUPPLY))
    sweep = {code: 0.05 * (code + 1) for code in range(4)}
    for code in (0, 3):
        lines, _ = figures(sweep, table(10e-6, 10e-6, 4e-7, code), supply, trips())
        assert figure(lines, "off_pct") == pytest.approx(4.0, abs=0.01)
    assert figure(lines, "unit_vds_v") == pytest.approx(0.15, abs=1e-4)
    assert figure(sweep_figures(sweep), "hyst_mv") == pytest.approx(100.0)
    assert figure(lines, "schmitt_ua") == pytest.approx(32.0)
    assert figure(lines, "hysdac_ua") == pytest.approx(20.0)


def test_least_pmos_overdrive_in_either_state(tmp_path):
    supply = read_supply(write(tmp_path, SUPPLY))
    sweep = {code: 0.05 * (code + 1) for code in range(4)}
    for name in ("qlow", "qhigh"):
        states = table(10e-6, 10e-6, 1e-7, 2)
        for row in states[3]:
            if row["state"] == name:
                row["b0_v"] = 0.035
        lines, _ = figures(sweep, states, supply, trips())
        assert figure(lines, "b0_min_v") == pytest.approx(0.035, abs=1e-4)


def rising_sweep_figures(tmp_path, states=None, rows=None):
    """Figures of the default tables, with the states or trip rows given in their place."""
    supply = read_supply(write(tmp_path, SUPPLY))
    sweep = {code: 0.05 * (code + 1) for code in range(4)}
    lines, _ = figures(sweep, states or table(10e-6, 10e-6, 1e-7, 2), supply, rows or trips())
    return lines


def test_least_overdrive_taken_over_rest_and_trip(tmp_path):
    rows = trips()
    rows[2][1]["b_v"] = 0.08
    lines = rising_sweep_figures(tmp_path, rows=rows)
    assert figure(lines, "b0_trip_min_v") == pytest.approx(0.08, abs=1e-4)
    assert figure(lines, "b0_rest_min_v") == pytest.approx(0.45, abs=1e-4)
    assert figure(lines, "b0_min_v") == pytest.approx(0.08, abs=1e-4)


def test_trip_ratio_larger_over_smaller_in_both_orders(tmp_path):
    for upper, lower in ((11e-6, 8e-6), (8e-6, 11e-6)):
        rows = trips()
        rows[1][0]["id_a"], rows[1][1]["id_a"] = upper, lower
        for code in (0, 2, 3):
            rows[code][0]["id_a"], rows[code][1]["id_a"] = 10e-6, 9e-6
        lines = rising_sweep_figures(tmp_path, rows=rows)
        assert figure(lines, "trip_ratio") == pytest.approx(1.375, abs=1e-3)
        assert figure(lines, "trip_ratio01") == pytest.approx(1.375, abs=1e-3)
        assert figure(lines, "trip_ratio11") == pytest.approx(1.111, abs=1e-3)


def test_trip_with_no_pmos_current_fails(tmp_path):
    rows = trips()
    rows[3][1]["id_a"] = 0.0
    with pytest.raises(ValueError):
        rising_sweep_figures(tmp_path, rows=rows)


def test_code_span_of_ih(tmp_path):
    states = table(10e-6, 10e-6, 1e-7, 2)
    for row in states[3]:
        row["ih_a"] = 15e-6
    lines = rising_sweep_figures(tmp_path, states=states)
    assert figure(lines, "ih_span") == pytest.approx(1.5, abs=1e-3)


def test_equation_from_the_trip_points(tmp_path):
    supply = read_supply(write(tmp_path, SUPPLY))
    sweep = {code: 0.1 for code in range(4)}
    sweep[2] = 0.11 / 1.2
    lines, notes = figures(sweep, table(10e-6, 10e-6, 1e-7, 0), supply, trips(0.05, 0.06))
    assert figure(lines, "eq01_mv") == pytest.approx(110.0, rel=1e-6)
    assert figure(lines, "shift01_qlow_mv") == pytest.approx(50.0, abs=0.01)
    assert figure(lines, "shift01_qhigh_mv") == pytest.approx(60.0, abs=0.01)
    assert figure(lines, "err01_pct") == pytest.approx(10.0, abs=0.01)
    assert figure(lines, "eq_err_pct") == pytest.approx(20.0, abs=0.01)
    assert figure(lines, "lim01_qlow_ua") == pytest.approx(3.0)
    assert figure(lines, "lim01_qhigh_ua") == pytest.approx(2.0)
    assert figure(lines, "r01_qhigh") == pytest.approx(2.0)
    assert figure(lines, "s01_qlow") == pytest.approx(math.sqrt(1 + 13 / 11), abs=1e-3)
    assert figure(lines, "dvp01_qlow_mv") == pytest.approx(-100.0)
    assert figure(lines, "dvn01_qhigh_mv") == pytest.approx(-40.0)
    assert not notes


def test_triode_is_noted_and_still_carried(tmp_path):
    supply = read_supply(write(tmp_path, SUPPLY))
    sweep = {code: 0.1 for code in range(4)}
    rows = trips()
    rows[3][1]["vds_v"] = 0.5 * rows[3][1]["b_v"]
    lines, notes = figures(sweep, table(10e-6, 10e-6, 1e-7, 0), supply, rows)
    assert figure(lines, "eq11_mv") < figure(lines, "eq10_mv")
    assert any("code 11 qhigh" in note and "triode" in note for note in notes)
    assert any(line.startswith("eq_err_pct") for line in lines)


def test_equation_left_out_when_a_state_has_no_overdrive(tmp_path):
    supply = read_supply(write(tmp_path, SUPPLY))
    sweep = {code: 0.05 * (code + 1) for code in range(4)}
    rows = trips()
    rows[3][1]["b_v"] = -0.1
    lines, notes = figures(sweep, table(10e-6, 10e-6, 1e-7, 0), supply, rows)
    assert not any(line.startswith("eq_err_pct") for line in lines)
    assert not any(line.startswith("eq11_mv") for line in lines)
    assert any("code 11" in note for note in notes)


# GARBLED INPUT
def test_missing_supply_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_supply(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    SUPPLY.split("\n", 1)[1],
    SUPPLY.replace("unit_weight_pct 0.4\n", ""),
    SUPPLY.replace("schmitt_qlow_ua 32", "schmitt_qlow_ua"),
    SUPPLY.replace("hysdac_qlow_ua 19", "hysdac_qlow_ua junk"),
    SUPPLY.replace("hysdac_qlow_ua 19", "hysdac_qlow_ua nan"),
    SUPPLY + "unit_weight_pct 0.5\n",
])
def test_garbled_supply_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_supply(write(tmp_path, text))


# SWEEP APART FROM THE STATES RUN
def bench_folder(tmp_path, with_states=True):
    (tmp_path / "hyst_sweep.txt").write_text("code vh_v\n" + "".join(f"{code} {0.05 * (code + 1)}\n" for code in range(4)))
    if with_states:
        (tmp_path / "hyst_supply.txt").write_text(SUPPLY)
    return tmp_path


def test_hysteresis_printed_without_the_states_run_but_the_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path, with_states=False)))
    assert main() == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert figure(lines, "hyst_mv") == pytest.approx(100.0)
    assert not any(line.startswith(("eq_err_pct", "ih_state_pct", "off_pct")) for line in lines)


def test_garbled_sweep_fails_the_bench(tmp_path, monkeypatch):
    folder = bench_folder(tmp_path)
    (folder / "hyst_sweep.txt").write_text("code vh_v\n0 0.05\n1 junk\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert main() == 1
