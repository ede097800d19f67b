import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import (  # noqa: E402
    MeasureError, crossings, duty_cycle, edge_skew, endpoint_fit, read_columns, read_scalar, settled_start,
    run_post, settling_time,
)

VDD = 1.8


def square_wave(periods, duty, step=1e-9):
    """OUT as a square wave with the given periods (seconds) and duty cycle, sharp edges."""
    edges, start = [], 0.0
    for period in periods:
        edges.append((start, start + duty * period))
        start += period
    time = np.arange(0, start, step)
    out = np.zeros_like(time)
    for rise, fall in edges:
        out[(time >= rise) & (time < fall)] = VDD
    return time, out


def modulator(duty, period, count, on_delay, off_delay, step=0.2e-9):
    """OUT and VINT of an ideal loop whose current switches on_delay after OUT rises and off_delay after it falls."""
    time = np.arange(0, count * period, step)
    phase = np.mod(time, period)
    out = np.where(phase < duty * period, VDD, 0.0)
    fall_rate, rise_rate = -(1 - duty) / period, duty / period
    current_on = (phase >= on_delay) & (phase < duty * period + off_delay)
    vint = 0.9 + np.cumsum(np.where(current_on, fall_rate, rise_rate)) * step
    return time, out, vint


# EDGES

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, -1) == pytest.approx([1.75])


def test_settling_skips_the_slow_start():
    rises = np.cumsum([0, 1.5e-6, 1.2e-6, 1.05e-6, 1e-6, 1e-6, 1e-6, 1e-6])
    assert settled_start(rises) == 3


def test_settling_that_never_comes_fails():
    rises = np.cumsum([0, 1.0, 1.1, 1.2, 1.3, 1.4])
    with pytest.raises(MeasureError):
        settled_start(rises)


# DUTY CYCLE

def test_duty_and_carrier_of_a_known_wave():
    time, out = square_wave([2e-6, 1.5e-6] + [1e-6] * 8, 0.3)
    duty, frequency, first, last = duty_cycle(time, out, VDD)
    assert duty == pytest.approx(0.3, abs=2e-3)
    assert frequency == pytest.approx(1e6, rel=2e-3)
    assert first == pytest.approx(3.5e-6, abs=2e-9)


def test_inverted_wave_gives_the_complement():
    time, out = square_wave([1e-6] * 10, 0.3)
    duty, *_ = duty_cycle(time, VDD - out, VDD)
    assert duty == pytest.approx(0.7, abs=2e-3)


def test_too_short_a_record_fails():
    time, out = square_wave([1e-6] * 4, 0.5)
    with pytest.raises(MeasureError):
        duty_cycle(time, out, VDD)


# EDGE SKEW

@pytest.mark.parametrize("on_delay, off_delay", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_skew_has_its_size_and_sign(on_delay, off_delay):
    time, out, vint = modulator(0.5, 1e-6, 8, on_delay, off_delay)
    skew = edge_skew(time, out, vint, VDD, 1e-6, 7e-6)
    assert skew == pytest.approx(off_delay - on_delay, abs=0.1e-9)


def test_equal_delays_give_no_skew():
    time, out, vint = modulator(0.3, 1e-6, 8, 4e-9, 4e-9)
    assert abs(edge_skew(time, out, vint, VDD, 1e-6, 7e-6)) < 0.1e-9


def test_vint_without_kinks_fails():
    time, out, _ = modulator(0.5, 1e-6, 8, 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        edge_skew(time, out, 0.9 + 1e3 * time, VDD, 1e-6, 7e-6)


# ENDPOINT FIT

LEVELS = [0.05, 0.20, 0.35, 0.50, 0.65, 0.80, 0.95]


def test_straight_line_has_offset_and_gain_but_no_inl():
    duties = [0.01 + 1.02 * x for x in LEVELS]
    inl, offset, gain = endpoint_fit(LEVELS, duties)
    assert inl == pytest.approx(0, abs=1e-9)
    assert offset == pytest.approx(1.0)
    assert gain == pytest.approx(2.0)


@pytest.mark.parametrize("bump", [+0.001, -0.003])
def test_inl_is_the_largest_deviation_either_sign(bump):
    duties = list(LEVELS)
    duties[2] += 0.0005
    duties[4] += bump
    inl, _, _ = endpoint_fit(LEVELS, duties)
    assert inl == pytest.approx(100 * abs(bump))


def test_order_of_levels_does_not_matter():
    duties = [x + 0.002 * x * (1 - x) for x in LEVELS]
    forward = endpoint_fit(LEVELS, duties)
    backward = endpoint_fit(LEVELS[::-1], duties[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(100 * 0.002 * (0.25 - 0.05 * 0.95))


@pytest.mark.parametrize("inputs, duties", [
    (LEVELS, [0.05] * 6),
    (LEVELS, LEVELS[:-1] + [float("nan")]),
    ([0.5] * 7, LEVELS),
])
def test_garbled_levels_fail(inputs, duties):
    with pytest.raises(MeasureError):
        endpoint_fit(inputs, duties)


# FILES

def test_reading_waveforms(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    wave = read_columns(path, ["a", "b"])
    assert wave["b"] == pytest.approx([2, 2.5])


@pytest.mark.parametrize("text", ["0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 3\n", ""])
def test_garbled_waveforms_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_columns(path, ["a", "b"])


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", ["a"])
    with pytest.raises(MeasureError):
        read_scalar(tmp_path / "absent.txt")


def test_reading_a_scalar(tmp_path):
    path = tmp_path / "level.txt"
    path.write_text("-1.0e-03  1.5e-06\n")
    assert read_scalar(path) == pytest.approx(1.5e-6)


# WINDOWS AND START-UP

def test_duty_inside_a_window_takes_every_whole_period():
    time, out = square_wave([1e-6] * 6 + [0.5e-6] * 10, 0.5)
    duty, frequency, first, last = duty_cycle(time, out, VDD, cycles=None, start=5.9e-6)
    assert frequency == pytest.approx(2e6, rel=2e-3)
    assert (first, last) == pytest.approx((6e-6, 10.5e-6), abs=2e-9)


def test_settling_time_is_the_last_period_outside_the_band():
    time, out = square_wave([3e-6, 2e-6, 1.2e-6, 1.05e-6] + [1e-6] * 6, 0.5)
    assert settling_time(time, out, VDD) == pytest.approx(6.2e-6, abs=2e-9)


def test_a_carrier_still_moving_has_no_settling_time():
    time, out = square_wave([2e-6, 1.8e-6, 1.6e-6, 1.4e-6, 1.2e-6, 1.0e-6, 0.8e-6], 0.5)
    with pytest.raises(MeasureError):
        settling_time(time, out, VDD)


def test_a_scalar_written_over_a_scale(tmp_path):
    path = tmp_path / "level.txt"
    path.write_text("0 2e-6\n1e-9 2e-6\n2e-9 2e-6\n")
    assert read_scalar(path) == pytest.approx(2e-6)
    path.write_text("0 2e-6\n1e-9 3e-6\n")
    with pytest.raises(MeasureError):
        read_scalar(path)


# POST SCRIPTS

def test_post_prints_its_figures(capsys):
    run_post("bench", lambda: [("fc_mhz", 0.77), ("skew_ns", -0.2)])
    assert capsys.readouterr().out == "fc_mhz = 0.77\nskew_ns = -0.2\n"


def test_post_that_cannot_measure_prints_nothing_and_fails(capsys):
    def figures():
        raise MeasureError("no edges")
    with pytest.raises(SystemExit) as stop:
        run_post("bench", figures)
    assert stop.value.code == "bench: no edges"
    assert capsys.readouterr().out == ""
