import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.asdm import (Input, ParameterError, Parameters, carrier, read_noise, read_parameters, run, sampled,
                        shaped_noise, sndr)

C, VH, IFB = 4.2e-12, 0.12, 2e-6


def ideal(**changes):
    values = dict(c_int=C, v_hyst=VH, i_fb=IFB)
    values.update(changes)
    return Parameters(**values)


def steady(parameters, level, duration=100e-6):
    rises, falls = run(parameters, Input(level), duration)
    return carrier(rises, falls)


# IDEAL LOOP

@pytest.mark.parametrize("level", [0.2e-6, 1e-6, 1.7e-6])
def test_ideal_carrier_and_duty(level):
    duty = level / IFB
    frequency, measured = steady(ideal(), level)
    assert frequency == pytest.approx(IFB * duty * (1 - duty) / (C * VH), rel=0.005)
    assert measured == pytest.approx(duty, abs=1e-6)


@pytest.mark.parametrize("level", [0.0, IFB])
def test_stuck_loop_fails(level):
    with pytest.raises(ValueError):
        run(ideal(), Input(level), 100e-6)


def test_carrier_halves_with_twice_the_hysteresis():
    assert steady(ideal(v_hyst=2 * VH), 1e-6)[0] == pytest.approx(steady(ideal(), 1e-6)[0] / 2, rel=0.005)


# DELAYS, LAG AND GAIN

def test_delay_stretches_the_period():
    # Equal ramps s each way overshoot by s td at each threshold: T = 2 (Vh + 2 s td)/s.
    delay = 20e-9
    slope = 1e-6 / C
    frequency, duty = steady(ideal(delay_rise=(delay,), delay_fall=(delay,)), 1e-6)
    assert 1 / frequency == pytest.approx(2 * (VH + 2 * slope * delay) / slope, rel=0.002)
    assert duty == pytest.approx(0.5, abs=1e-6)


def test_negative_delay_shortens_the_period():
    # A ramp that pulls the threshold ahead acts as a negative delay: T = 2 (Vh - 2 s |td|)/s.
    delay = -2e-9
    slope = 1e-6 / C
    frequency, duty = steady(ideal(delay_rise=(delay,), delay_fall=(delay,)), 1e-6)
    assert 1 / frequency == pytest.approx(2 * (VH + 2 * slope * delay) / slope, rel=0.002)
    assert duty == pytest.approx(0.5, abs=1e-6)


def test_lag_acts_as_delay():
    ugf = 10e6
    lagged = steady(ideal(ota_ugf=ugf), 1e-6)[0]
    delayed = steady(ideal(delay_rise=(1 / (2 * math.pi * ugf),), delay_fall=(1 / (2 * math.pi * ugf),)), 1e-6)[0]
    assert lagged == pytest.approx(delayed, rel=1e-6)
    assert lagged < steady(ideal(), 1e-6)[0]


def test_finite_gain_adds_capacitance():
    gain, pd = 100.0, 2e-12
    frequency = steady(ideal(ota_gain=gain, c_pd=pd), 1e-6)[0]
    assert frequency == pytest.approx(IFB * 0.25 / ((C + (C + pd) / gain) * VH), rel=0.005)


def test_delay_follows_the_slope():
    parameters = ideal(delay_slope=(1e4, 1e6), delay_rise=(10e-9, 30e-9), delay_fall=(5e-9, 5e-9))
    assert parameters.delay(True, 1e5) == pytest.approx(20e-9)
    assert parameters.delay(True, 1e3) == pytest.approx(10e-9)
    assert parameters.delay(False, 1e5) == pytest.approx(5e-9)


# OUTPUT SKEW AND SWITCH CHARGE

@pytest.mark.parametrize("skew", [2e-9, -2e-9])
def test_skew_gives_duty_error_of_skew_times_carrier(skew):
    # OUT falls skew later than IFB turns off: the high time grows by skew.
    parameters = ideal(out_lag_rise=5e-9, out_lag_fall=5e-9 + skew)
    frequency, duty = steady(parameters, 1e-6)
    assert duty - 0.5 == pytest.approx(skew * frequency, rel=0.01)


def test_switch_charge_shifts_duty_by_charge_over_feedback():
    # Charge q into X every cycle takes q/IFB of high time less: d = (Iin/fc - q)/IFB fc.
    charge = 20e-15
    frequency, duty = steady(ideal(q_switch=charge), 1e-6)
    assert duty == pytest.approx(0.5 - charge * frequency / IFB, rel=1e-4)
    assert duty < 0.5


# SPECTRUM

def test_ideal_loop_reads_above_90_db():
    duration, rate = 20e-3, 32e6
    rises, falls = run(ideal(), Input(1e-6, 10 ** (-1 / 20) * 1e-6, 1e3), duration)
    value, _, _ = sndr(sampled(rises, falls, rate, duration), rate, 1e3, 10e3)
    assert value > 90


def test_sampled_averages_each_period():
    samples = sampled(np.array([0.25e-6, 1.5e-6]), np.array([0.75e-6, 2.0e-6]), 1e6, 3e-6)
    assert samples == pytest.approx([0.5, 0.5, 0.0])


@pytest.mark.parametrize("sigma", [1e-3, 1e-4])
def test_tone_in_white_noise(sigma):
    rate, count, tone, band = 1e6, 2 ** 16, 1e6 * 64 / 2 ** 16, 10e3
    amplitude = 0.5 * 10 ** (-1 / 20)
    time = np.arange(count) / rate
    samples = amplitude * np.sin(2 * math.pi * tone * time)
    samples += np.random.default_rng(3).normal(0, sigma, count)
    value, frequency, _ = sndr(samples, rate, tone, band)
    resolution = frequency[1]
    counted = int(band / resolution) - 3 * 8 - 1  # band less DC's and the tone's main lobes
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * counted * resolution / rate))
    assert value == pytest.approx(expected, abs=1.0)


def test_full_scale_tone_reads_zero_dbfs():
    rate, count = 1e6, 2 ** 14
    tone = rate * 40 / count
    samples = 0.5 * np.sin(2 * math.pi * tone * np.arange(count) / rate)
    _, _, level = sndr(samples, rate, tone, 10e3)
    assert level.max() == pytest.approx(0.0, abs=0.05)


def test_tone_too_close_to_dc_fails():
    with pytest.raises(ValueError):
        sndr(np.random.default_rng(1).normal(size=4096), 1e6, 1e6 * 8 / 4096, 10e3)


def test_shaped_noise_rms():
    frequency = np.array([1.0, 10e3])
    density = np.array([1e-11, 1e-11])
    noise = shaped_noise(frequency, density, 2 ** 18, 1e-6, 5)
    assert np.std(noise) == pytest.approx(1e-11 * math.sqrt(10e3), rel=0.05)


def test_noise_is_seeded():
    parameters = ideal(noise_frequency=np.array([1.0, 10e3]), noise_density=np.array([1e-11, 1e-11]))
    first = Input(1e-6, parameters=parameters, duration=1e-3, seed=4)
    again = Input(1e-6, parameters=parameters, duration=1e-3, seed=4)
    other = Input(1e-6, parameters=parameters, duration=1e-3, seed=5)
    assert first.charge(0.7e-3) == again.charge(0.7e-3) != other.charge(0.7e-3)


# PARAMETER FILES

GOOD = """# block runs
c_int_f = 4.2e-12
c_pd_f = 2e-12
v_hyst_v = 0.12
i_fb_a = 2e-6
q_switch_c = 1e-17
ota_gain = 1e4
ota_ugf_hz = 15e6
noise_rms_a = 2e-10
out_lag_rise_s = 1e-9
out_lag_fall_s = 1.1e-9
delay_slope_v_per_s = 1e4 1e5 1e6
delay_rise_s = 5e-9 4e-9 3e-9
delay_fall_s = 6e-9 5e-9 4e-9
"""


def write(tmp_path, text, name="model_params.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_small_negative_delay_is_read(tmp_path):
    parameters = read_parameters(write(tmp_path, GOOD.replace("delay_fall_s = 6e-9", "delay_fall_s = -2e-9")))
    assert parameters.delay_fall == (-2e-9, 5e-9, 4e-9)


def test_good_file(tmp_path):
    parameters = read_parameters(write(tmp_path, GOOD))
    assert parameters.c_int == 4.2e-12 and parameters.ota_ugf == 15e6
    assert parameters.delay_fall == (6e-9, 5e-9, 4e-9)
    assert parameters.c_effective == pytest.approx(4.2e-12 + 6.2e-12 / 1e4)


@pytest.mark.parametrize("broken", [
    GOOD.replace("v_hyst_v = 0.12\n", ""),
    GOOD.replace("i_fb_a = 2e-6", "i_fb_a = 2u"),
    GOOD.replace("i_fb_a = 2e-6", "i_fb_a 2e-6"),
    GOOD.replace("i_fb_a = 2e-6", "i_fb_a ="),
    GOOD.replace("ota_gain = 1e4", "ota_gain = nan"),
    GOOD.replace("ota_gain = 1e4", "ota_gain = -1e4"),
    GOOD.replace("delay_rise_s = 5e-9 4e-9 3e-9", "delay_rise_s = 5e-9 4e-9"),
    GOOD.replace("delay_slope_v_per_s = 1e4 1e5 1e6", "delay_slope_v_per_s = 1e6 1e5 1e4"),
    GOOD.replace("delay_fall_s = 6e-9 5e-9 4e-9", "delay_fall_s = 6e-9 5e-9 -1e-9"),
    GOOD.replace("c_int_f = 4.2e-12", "c_int_f = 4.2e-12 1e-12"),
    GOOD + "c_pd_f = 2e-12\n",
    "",
])
def test_broken_file_fails(tmp_path, broken):
    with pytest.raises(ParameterError):
        read_parameters(write(tmp_path, broken))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        read_parameters(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("text", ["", "1 2\n", "1 2\n2 x\n", "10 1e-11\n1 1e-11\n", "1 1e-11\n10 0\n",
                                  "1 1e-11 3\n10 1e-11 3\n"])
def test_broken_noise_fails(tmp_path, text):
    with pytest.raises(ParameterError):
        read_noise(write(tmp_path, text, "model_noise.txt"))
