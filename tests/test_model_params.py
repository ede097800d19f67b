import math
import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
from measure import MeasureError  # noqa: E402
from model_params import noise_rms, parameters, read_table, transistor_carrier  # noqa: E402

SCRIPT = os.path.join(BENCHES, "model_params.py")
OUTPUTS = ("model_params.txt", "model_noise.txt", "model_transistor.txt")
SLOPES = [current / 4.2e-12 for current in (0.1e-6, 0.5e-6, 1.0e-6, 1.5e-6, 1.9e-6)]
RISES = [20e-9, 12e-9, 10e-9, 9e-9, 8e-9]
FALLS = [7e-9, 6e-9, 5.5e-9, 5.2e-9, 5e-9]
OUT_RISES = [-1.1e-9, -1.2e-9, -1.3e-9, -1.4e-9, -1.5e-9]
OUT_FALLS = [0.1e-9, 0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9]


def table(rows):
    return "name value\n" + "".join(f"{name} {value}\n" for name, value in rows)


def quantizer_rows():
    rows = [("up_sweep_v", 0.92), ("down_sweep_v", 0.80), ("up_static_v", 0.919), ("down_static_v", 0.801),
            ("i_fb_rig_a", 2e-6)]
    for index, values in enumerate(zip(SLOPES, RISES, FALLS, OUT_RISES, OUT_FALLS), start=1):
        names = ("slope", "rise", "fall", "out_rise", "out_fall")
        rows += [(f"{name}_{index}", value) for name, value in zip(names, values)]
    return rows


def square_wave(period, duty, periods, vdd=1.8, edge=20e-9, points=400):
    """OUT as a trapezoid wave starting low, with the supply beside it, as wrdata writes them."""
    times, levels = [], []
    for cycle in range(periods):
        start = cycle * period + period / 4
        times += [start, start + edge, start + duty * period, start + duty * period + edge]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.linspace(0, periods * period + period / 2, points * periods)
    out = np.interp(time, times, levels, left=0.0, right=0.0)
    return np.column_stack([time, out, time, np.full_like(time, vdd)])


def write_run(folder, **changes):
    """A complete set of block results; changes replace a file's text by name."""
    files = {
        "model_cap.txt": table([("c_int_f", 4.2e-12), ("c_pd_f", 2.0e-12), ("vcm_v", 0.86)]),
        "model_switch.txt": table([("i_fb_a", 1.998e-6), ("q_switch_c", -5e-17)]),
        "model_quantizer.txt": table(quantizer_rows()),
        "model_loop.txt": table([("ota_gain", 4500), ("ota_ugf_hz", 1.1e7)]),
    }
    frequency = np.logspace(0, 4, 81)
    spectrum = np.column_stack([frequency, np.full_like(frequency, 2e-12)])
    for name, text in files.items():
        (folder / name).write_text(changes.get(name, text))
    if "model_noise_spectrum.txt" in changes:
        (folder / "model_noise_spectrum.txt").write_text(changes["model_noise_spectrum.txt"])
    else:
        np.savetxt(folder / "model_noise_spectrum.txt", spectrum)
    if "model_transistor_wave.txt" in changes:
        (folder / "model_transistor_wave.txt").write_text(changes["model_transistor_wave.txt"])
    else:
        np.savetxt(folder / "model_transistor_wave.txt", square_wave(1e-6, 0.3, 9))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt_1v80_27C")
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, value = line.split(" = ")
            values[name] = [float(item) for item in value.split()]
    return values


# KNOWN ANSWERS
def test_flat_and_flicker_noise_rms():
    frequency = np.logspace(0, 4, 81)
    assert noise_rms(frequency, np.full(81, 3e-12)) == pytest.approx(3e-12 * math.sqrt(9999), rel=1e-9)
    flicker = np.sqrt(4e-22 / frequency)
    assert noise_rms(frequency, flicker) == pytest.approx(math.sqrt(4e-22 * math.log(1e4)), rel=1e-9)


def test_parameters_from_a_complete_run(tmp_path):
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = read_parameters(tmp_path / "model_params.txt")
    assert set(values) == {"c_int_f", "c_pd_f", "v_hyst_v", "i_fb_a", "q_switch_c", "ota_gain", "ota_ugf_hz",
                           "noise_rms_a", "delay_slope_v_per_s", "delay_rise_s", "delay_fall_s",
                           "out_lag_rise_s", "out_lag_fall_s"}
    assert values["v_hyst_v"][0] == pytest.approx(0.118, rel=1e-6)
    assert values["q_switch_c"][0] == pytest.approx(-5e-17)
    assert values["i_fb_a"][0] == pytest.approx(1.998e-6)
    assert values["noise_rms_a"][0] == pytest.approx(2e-12 * math.sqrt(9999), rel=1e-5)
    assert values["delay_slope_v_per_s"] == pytest.approx(SLOPES, rel=1e-5)
    assert values["delay_rise_s"] == pytest.approx(RISES, rel=1e-5)
    assert values["delay_fall_s"] == pytest.approx(FALLS, rel=1e-5)
    assert values["out_lag_rise_s"][0] == pytest.approx(-1.3e-9)
    assert values["out_lag_fall_s"][0] == pytest.approx(0.3e-9)

    noise = np.loadtxt(tmp_path / "model_noise.txt")
    assert noise.shape == (81, 2)
    assert noise[0, 0] == pytest.approx(1.0) and noise[-1, 0] == pytest.approx(1e4)

    transistor = read_parameters(tmp_path / "model_transistor.txt")
    assert transistor["fc_hz"][0] == pytest.approx(1e6, rel=1e-4)
    assert transistor["duty"][0] == pytest.approx(0.3, abs=1e-4)


def test_delay_rows_follow_the_slopes_in_any_order(tmp_path):
    rows = quantizer_rows()
    write_run(tmp_path, **{"model_quantizer.txt": table(rows[::-1])})
    model, _, _, _ = parameters(str(tmp_path))
    values = dict(model)
    assert values["delay_rise_s"] == pytest.approx(RISES)
    assert values["delay_fall_s"] == pytest.approx(FALLS)


def test_small_advance_is_kept_as_a_negative_delay(tmp_path):
    # -1.2 ns on the slowest ramp is a threshold 29 uV ahead of the static one
    write_run(tmp_path, **{"model_quantizer.txt": QUANTIZER.replace("fall_1 7e-09", "fall_1 -1.2e-09")})
    values = parameters(str(tmp_path))[0]
    assert dict(values)["delay_fall_s"][0] == pytest.approx(-1.2e-9)


def test_carrier_and_duty_of_high_and_low_duty(tmp_path):
    for duty in (0.3, 0.7):
        np.savetxt(tmp_path / "wave.txt", square_wave(0.8e-6, duty, 9))
        frequency, measured = transistor_carrier(str(tmp_path / "wave.txt"))
        assert frequency == pytest.approx(1.25e6, rel=1e-4)
        assert measured == pytest.approx(duty, abs=1e-4)


# GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.txt"), ["c_int_f"])


def test_failed_run_leaves_no_outputs(tmp_path):
    write_run(tmp_path)
    for name in OUTPUTS:
        (tmp_path / name).write_text("stale\n")
    os.remove(tmp_path / "model_loop.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not any((tmp_path / name).exists() for name in OUTPUTS)


CAP = table([("c_int_f", 4.2e-12), ("c_pd_f", 2.0e-12), ("vcm_v", 0.86)])
QUANTIZER = table(quantizer_rows())
WAVE_ROW = "1e-6 0.9 1e-6 1.8\n"


@pytest.mark.parametrize("name, text", [
    ("model_cap.txt", ""),
    ("model_cap.txt", CAP.split("\n", 1)[1]),
    ("model_cap.txt", CAP.replace("c_pd_f 2e-12\n", "")),
    ("model_cap.txt", CAP.replace("c_pd_f 2e-12", "c_pd_f")),
    ("model_cap.txt", CAP.replace("c_pd_f 2e-12", "c_pd_f junk")),
    ("model_cap.txt", CAP.replace("c_pd_f 2e-12", "c_pd_f nan")),
    ("model_cap.txt", CAP.replace("c_pd_f 2e-12", "c_pd_f inf")),
    ("model_cap.txt", CAP.replace("c_pd_f 2e-12", "c_pd_f -2e-12")),
    ("model_cap.txt", CAP + "c_int_f 4.3e-12\n"),
    ("model_switch.txt", table([("i_fb_a", 1.998e-6)])),
    ("model_quantizer.txt", QUANTIZER.replace("rise_3 1e-08\n", "")),
    ("model_quantizer.txt", QUANTIZER.replace("out_fall_3 3e-10\n", "")),
    ("model_quantizer.txt", QUANTIZER.replace("fall_2 6e-09", "fall_2 -6e-09")),
    ("model_quantizer.txt", QUANTIZER.replace("up_sweep_v 0.92", "up_sweep_v 0.79")),
    ("model_quantizer.txt", QUANTIZER.replace(f"slope_1 {SLOPES[0]}", f"slope_1 {SLOPES[1]}")),
    ("model_noise_spectrum.txt", "1 2e-12\n10 nan\n10000 2e-12\n"),
    ("model_noise_spectrum.txt", "1 2e-12\n100 2e-12\n10 2e-12\n10000 2e-12\n"),
    ("model_noise_spectrum.txt", "1 2e-12\n10 2e-12\n1000 2e-12\n"),
    ("model_noise_spectrum.txt", "1 2e-12 1\n10000 2e-12 1\n"),
    ("model_transistor_wave.txt", ""),
    ("model_transistor_wave.txt", WAVE_ROW * 3),
])
def test_garbled_input_fails(tmp_path, name, text):
    write_run(tmp_path, **{name: text})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert not any((tmp_path / output).exists() for output in OUTPUTS)


def test_too_few_settled_periods_fail(tmp_path):
    np.savetxt(tmp_path / "wave.txt", square_wave(1e-6, 0.5, 6))
    with pytest.raises(MeasureError):
        transistor_carrier(str(tmp_path / "wave.txt"))
