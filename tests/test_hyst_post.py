import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from hyst_post import figures, read_supply  # noqa: E402

SUPPLY = "name value\nunit_weight_pct 0.4\nschmitt_qhigh_ua 30\nhysdac_qhigh_ua 20\nschmitt_qlow_ua 32\nhysdac_qlow_ua 19\n"


def write(tmp_path, text):
    path = tmp_path / "hyst_supply.txt"
    path.write_text(text)
    return path


def state(code, name, ih, off, vds):
    return {"code": code, "state": name, "ih_a": ih, "id_a": 10e-6, "b0_v": 0.45, "in_a": 10e-6, "an_v": 0.25,
            "off_a": off, "unit_vds_v": vds, "b_v": 1.2, "tg_v": 0.85}


def table(ih_high, ih_low, off_worst, off_code):
    states = {}
    for code in range(4):
        off = off_worst if code == off_code else 1e-8
        states[code] = [state(code, "qlow", ih_low, 1e-8, 0.3), state(code, "qhigh", ih_high, off, 0.3 - 0.05 * code)]
    return states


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
    lines, _ = figures(sweep, table(11e-6, 10e-6, 1e-7, 2), supply)
    assert figure(lines, "ih_state_pct") == pytest.approx(10.0, abs=0.01)
    lines, _ = figures(sweep, table(10e-6, 11e-6, 1e-7, 2), supply)
    assert figure(lines, "ih_state_pct") == pytest.approx(10.0, abs=0.01)


def test_worst_off_device_and_unit_vds(tmp_path):
    supply = read_supply(write(tmp_path, SUPPLY))
    sweep = {code: 0.05 * (code + 1) for code in range(4)}
    for code in (0, 3):
        lines, _ = figures(sweep, table(10e-6, 10e-6, 4e-7, code), supply)
        assert figure(lines, "off_pct") == pytest.approx(4.0, abs=0.01)
    assert figure(lines, "unit_vds_v") == pytest.approx(0.15, abs=1e-4)
    assert figure(lines, "hyst_mv") == pytest.approx(100.0)
    assert figure(lines, "schmitt_ua") == pytest.approx(32.0)
    assert figure(lines, "hysdac_ua") == pytest.approx(20.0)


def test_equation_left_out_when_a_state_has_no_overdrive(tmp_path):
    supply = read_supply(write(tmp_path, SUPPLY))
    sweep = {code: 0.05 * (code + 1) for code in range(4)}
    states = table(10e-6, 10e-6, 1e-7, 0)
    states[3][1]["b0_v"] = -0.1
    lines, notes = figures(sweep, states, supply)
    assert not any(line.startswith("eq_err_pct") for line in lines)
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
