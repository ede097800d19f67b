import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from hyschange_post import code_steps, hysteresis_figures  # noqa: E402
from measure import MeasureError, edge_train, resettle_time, run_post, slow_cycle  # noqa: E402
from testfall_post import fall_figures  # noqa: E402
from zero_post import zero_figures  # noqa: E402

VDD = 1.8
EDGE = 1e-9


def pulse_train(rises, falls, stop, high=False):
    """OUT from zero time with 1 ns linear edges at the given instants."""
    marks = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])
    level = VDD if high else 0.0
    time, value = [0.0], [level]
    for instant, new in marks:
        time += [instant - EDGE / 2, instant + EDGE / 2]
        value += [level, new]
        level = new
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


def resample(time, value, grid):
    return np.interp(grid, time, value)


# EDGE TRAIN

def test_edge_train_orders_both_kinds_inside_the_window():
    time, out = pulse_train([1e-6, 3e-6], [2e-6, 4e-6], 5e-6)
    edges, kinds = edge_train(time, out, VDD, start=1.5e-6, stop=3.5e-6)
    assert edges == pytest.approx([2e-6, 3e-6], abs=1e-12)
    assert list(kinds) == [-1, +1]


# RESETTLING

def carrier(start, intervals):
    """Rising and falling edges in turn, the first rising, one at the end of each interval from start on."""
    instants = list(start + np.cumsum(intervals))
    return instants[0::2], instants[1::2]


def settled_after(fall, first, disturbed, count=6, high=0.3e-6, low=5.7e-6):
    """A slow carrier after a fall: the first interval ends `first` after it, then `disturbed` lows, then settled ones."""
    intervals = [first]
    for low_length in disturbed:
        intervals += [high, low_length]
    intervals += [high, low] * count
    return carrier(fall, intervals)


def test_resettle_at_the_first_edge_of_an_undisturbed_loop():
    rises, falls = settled_after(7e-6, 0.4e-6, [])
    time, out = pulse_train(rises, falls, 50e-6)
    resettle, period, duty = resettle_time(time, out, VDD, 7e-6)
    assert resettle == pytest.approx(0.4e-6, abs=2e-9)
    assert period == pytest.approx(6e-6, rel=1e-4)
    assert duty == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("disturbed, expected", [
    ([6.0e-6, 5.7e-6], 0.4e-6 + 6.3e-6),
    ([5.7e-6, 6.0e-6], 0.4e-6 + 6.0e-6 + 6.3e-6),
])
def test_resettle_follows_the_last_disturbed_period(disturbed, expected):
    rises, falls = settled_after(7e-6, 0.4e-6, disturbed)
    time, out = pulse_train(rises, falls, 60e-6)
    resettle, _, _ = resettle_time(time, out, VDD, 7e-6)
    assert resettle == pytest.approx(expected, abs=2e-9)


def test_a_duty_error_alone_is_not_settled():
    # The first period is right, but its high pulse is 20 ns long: a duty error of 0.33% of full scale.
    fall = 7e-6
    intervals = [0.4e-6, 0.32e-6, 5.68e-6] + [0.3e-6, 5.7e-6] * 6
    rises, falls = carrier(fall, intervals)
    time, out = pulse_train(rises, falls, 50e-6)
    resettle, _, _ = resettle_time(time, out, VDD, fall)
    assert resettle == pytest.approx(0.4e-6 + 0.32e-6, abs=2e-9)


def test_a_carrier_still_moving_has_no_resettling():
    intervals = [0.4e-6]
    for low in np.linspace(5.0e-6, 6.0e-6, 8):
        intervals += [0.3e-6, low]
    rises, falls = carrier(7e-6, intervals)
    time, out = pulse_train(rises, falls, 60e-6)
    with pytest.raises(MeasureError):
        resettle_time(time, out, VDD, 7e-6)


def test_too_few_edges_after_the_fall_fail():
    rises, falls = settled_after(7e-6, 0.4e-6, [], count=2)
    time, out = pulse_train(rises, falls, 30e-6)
    with pytest.raises(MeasureError):
        resettle_time(time, out, VDD, 7e-6)


# TESTFALL FIGURES

def fall_wave(fall=7.05e-6, offset=2e-3):
    # 50% at 1 MHz in test mode, then 5% at 166.7 kHz
    rises = [0.5e-6 + k * 1e-6 for k in range(7) if 0.5e-6 + k * 1e-6 < fall]
    falls = [1e-6 + k * 1e-6 for k in range(7) if 1e-6 + k * 1e-6 < fall]
    after_rises, after_falls = settled_after(fall, 0.4e-6, [], count=5)
    time, out = pulse_train(rises + after_rises, falls + after_falls, 45e-6)
    grid = np.union1d(time, np.arange(0, 45e-6, 10e-9))
    out = resample(time, out, grid)
    test = np.where(grid < fall, VDD, 0.0)
    x = np.full_like(grid, 0.86)
    pd = np.where(grid < fall, 0.86 + offset, 0.86)
    return grid, out, test, pd, x


@pytest.mark.parametrize("offset", [+2e-3, -3e-3])
def test_testfall_figures(offset):
    time, out, test, pd, x = fall_wave(offset=offset)
    lines = dict(fall_figures(time, out, test, pd, x, VDD, 0.1e-6))
    assert lines["resettle_us"] == pytest.approx(0.4, abs=0.02)
    assert lines["duty_pct"] == pytest.approx(5.0, abs=0.01)
    assert lines["duty_err_pct"] == pytest.approx(0.0, abs=0.01)
    assert lines["fc_mhz"] == pytest.approx(1 / 6, rel=1e-3)
    assert lines["test_duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert lines["pd_offset_mv"] == pytest.approx(1e3 * offset, rel=1e-3)


def test_testfall_without_a_fall_fails():
    time, out, test, pd, x = fall_wave()
    with pytest.raises(MeasureError):
        fall_figures(time, out, np.full_like(time, VDD), pd, x, VDD, 0.1e-6)


def test_testfall_with_an_unsettled_test_mode_fails():
    time, out, test, pd, x = fall_wave(fall=2.05e-6)
    with pytest.raises(MeasureError):
        fall_figures(time, out, test, pd, x, VDD, 0.1e-6)


# SLOW CARRIER

def slow_wave(lows, high=0.2e-6, start=1e-6):
    """OUT that falls at start and then gives a high pulse after each low interval."""
    rises, falls, now = [], [start], start
    for low in lows:
        rises.append(now + low)
        now += low + high
        falls.append(now)
    return pulse_train(rises, falls, now + 50e-6, high=True)


def test_slow_cycle_of_a_known_carrier():
    time, out = slow_wave([399.8e-6, 399.8e-6])
    duty, frequency, first, last, spread = slow_cycle(time, out, VDD, 0.005)
    assert duty == pytest.approx(5e-4, rel=1e-3)
    assert frequency == pytest.approx(2.5e3, rel=1e-4)
    assert (first, last) == pytest.approx((1e-6, 801e-6), abs=1e-9)
    assert spread == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("lows", [[300e-6, 399.8e-6, 401.8e-6], [500e-6, 401.8e-6, 399.8e-6]])
def test_slow_cycle_takes_the_first_periods_that_agree(lows):
    time, out = slow_wave(lows)
    _, frequency, _, _, spread = slow_cycle(time, out, VDD, 0.01)
    assert frequency == pytest.approx(2 / (802e-6), rel=1e-4)
    assert spread == pytest.approx(2e-6 / 400e-6, rel=1e-3)


def test_one_whole_period_is_not_enough():
    time, out = slow_wave([399.8e-6])
    with pytest.raises(MeasureError):
        slow_cycle(time, out, VDD, 0.005)


def test_zero_figures_give_the_leakage_from_the_duty():
    time, out = slow_wave([399.8e-6, 399.8e-6])
    reference = np.full_like(time, -0.95e-9)
    lines = dict(zero_figures(time, out, reference, VDD))
    assert lines["fc_khz"] == pytest.approx(2.5, rel=1e-4)
    assert lines["duty_pct"] == pytest.approx(0.05, rel=1e-3)
    assert lines["leak_na"] == pytest.approx(1.0, rel=1e-3)
    assert lines["diode_na"] == pytest.approx(0.95, rel=1e-6)


def test_zero_with_a_reference_of_the_wrong_sign_fails():
    time, out = slow_wave([399.8e-6, 399.8e-6])
    with pytest.raises(MeasureError):
        zero_figures(time, out, np.full_like(time, 0.95e-9), VDD)


# HYSTERESIS STEPS

SLOPE = 0.24e6  # V/s at 1 uA into 4.2 pF
LADDER = {"00": 0.07, "01": 0.14, "10": 0.21, "11": 0.28}


def ideal_loop(schedule, stop, iin=1e-6, freeze=None):
    """Edges of an ideal loop whose thresholds follow the code schedule [(time, code), ...].

    VINT rises at Iin/C while OUT is low and falls at (Ifb - Iin)/C while it is high,
    between thresholds at +/- Vh/2, and OUT switches at once. freeze = {index: duration}
    stops VINT for that long at the step into schedule[index].
    """
    up, down = SLOPE * iin / 1e-6, SLOPE * (2e-6 - iin) / 1e-6
    steps = [instant for instant, _ in schedule[1:]] + [stop]
    now, vint, high, rises, falls = 0.0, -LADDER[schedule[0][1]] / 2, False, [], []
    index = 0
    while now < stop:
        threshold = LADDER[schedule[index][1]] / 2
        reach = (threshold - vint) / up if not high else (vint + threshold) / down
        if reach <= 0 or now + reach <= steps[index]:
            if reach > 0:
                now += reach
                vint = threshold if not high else -threshold
            high = not high
            (rises if high else falls).append(now)
        else:
            vint += (steps[index] - now) * (up if not high else -down)
            now = steps[index]
            index += 1
            now += (freeze or {}).get(index, 0.0)
    return [t for t in rises if t < stop], [t for t in falls if t < stop]


def pins(schedule, grid, lead=2e-9):
    """HYS1 and HYS0 for the schedule, each step `lead` before the loop sees it."""
    hys1, hys0 = np.zeros_like(grid), np.zeros_like(grid)
    for instant, code in schedule:
        after = grid >= instant - lead
        hys1[after] = VDD * int(code[0])
        hys0[after] = VDD * int(code[1])
    return hys1, hys0


SCHEDULE = [(0.0, "01"), (8.1e-6, "00"), (13.2e-6, "11"), (28.3e-6, "00"), (33.4e-6, "10"), (44.5e-6, "01")]


def hysteresis_wave(schedule=SCHEDULE, stop=52e-6, iin=1e-6, edit=None):
    rises, falls = ideal_loop(schedule, stop, iin)
    if edit:
        rises, falls = edit(rises, falls)
    time, out = pulse_train(rises, falls, stop)
    grid = np.union1d(time, np.arange(0, stop, 5e-9))
    out = resample(time, out, grid)
    hys1, hys0 = pins(schedule, grid)
    return grid, out, hys1, hys0


def test_code_steps_merge_pins_that_move_together():
    time, out, hys1, hys0 = hysteresis_wave()
    bounds, codes = code_steps(time, hys1, hys0, VDD)
    assert codes == ["01", "00", "11", "00", "10", "01"]
    assert bounds[1:-1] == pytest.approx([8.1e-6, 13.2e-6, 28.3e-6, 33.4e-6, 44.5e-6], abs=5e-9)


def test_ideal_loop_has_its_half_periods_and_no_stall_or_double_edge():
    time, out, hys1, hys0 = hysteresis_wave()
    lines = dict(hysteresis_figures(time, out, hys1, hys0, VDD, 1e-6))
    for code, vh in LADDER.items():
        assert lines[f"half_{code}_us"] == pytest.approx(1e6 * vh / SLOPE, rel=2e-3)
        assert lines[f"duty_{code}_pct"] == pytest.approx(50.0, abs=0.05)
    assert lines["duty_err_pct"] == pytest.approx(0.0, abs=0.05)
    assert 0.5 < lines["stall_ratio"] <= 1.0 + 2e-3
    assert lines["pulse_min_ns"] == pytest.approx(1e9 * LADDER["00"] / SLOPE, rel=2e-3)
    assert lines["pulse_ratio"] == pytest.approx(1.0, abs=2e-3)
    # The step to 00 at 8.1 us finds VINT past the new threshold, and OUT turns at once.
    assert lines["first_err_pct"] == pytest.approx(0.0, abs=0.2)


def test_a_step_down_at_the_old_threshold_lasts_one_old_half_period():
    # 11 to 00 just before VINT reaches the old lower threshold: the interval is a whole old one.
    schedule = [(0.0, "11"), (8 * LADDER["11"] / SLOPE - 1e-9, "00")]
    time, out, hys1, hys0 = hysteresis_wave(schedule, stop=16e-6)
    lines = dict(hysteresis_figures(time, out, hys1, hys0, VDD, 1e-6))
    assert lines["stall_ratio"] == pytest.approx(1.0, abs=2e-3)


def spanning(freeze, index):
    """The interval of the ideal loop that spans the step into SCHEDULE[index]."""
    rises, falls = ideal_loop(SCHEDULE, 52e-6, freeze=freeze)
    edges, step = np.sort(rises + falls), SCHEDULE[index][0]
    return edges[edges > step][0] - edges[edges <= step][-1]


@pytest.mark.parametrize("freeze, worst", [({2: 3e-6, 4: 1e-6}, 2), ({2: 1e-6, 4: 3e-6}, 4)])
def test_the_longest_stall_is_caught_at_either_step(freeze, worst):
    # The loop stops after the steps to 11 and to 10, whose bounds are H_11 and H_10.
    time, out = pulse_train(*ideal_loop(SCHEDULE, 52e-6, freeze=freeze), 52e-6)
    grid = np.union1d(time, np.arange(0, 52e-6, 5e-9))
    hys1, hys0 = pins(SCHEDULE, grid)
    lines = dict(hysteresis_figures(grid, resample(time, out, grid), hys1, hys0, VDD, 1e-6))
    bound = {2: LADDER["11"] / SLOPE, 4: LADDER["10"] / SLOPE}
    ratios = {index: spanning(freeze, index) / bound[index] for index in bound}
    assert max(ratios, key=ratios.get) == worst
    assert lines["stall_ratio"] == pytest.approx(ratios[worst], rel=2e-3)
    assert lines["stall_ratio"] > 2.5


def test_a_double_edge_after_a_step_is_caught():
    def glitch(rises, falls):
        inside = [t for t in rises if t > 13.2e-6][0] + 0.2e-6
        return sorted(rises + [inside + 5e-9]), sorted(falls + [inside])
    time, out, hys1, hys0 = hysteresis_wave(edit=glitch)
    lines = dict(hysteresis_figures(time, out, hys1, hys0, VDD, 1e-6))
    assert lines["pulse_min_ns"] == pytest.approx(5.0, abs=0.5)
    assert lines["pulse_ratio"] == pytest.approx(5e-9 / (LADDER["00"] / SLOPE), rel=0.1)


def test_an_early_edge_after_a_step_up_is_caught():
    # The quantizer acts 1 ns after the step to 11, where the ideal loop holds on to 00's ramp.
    step = 13.2e-6
    schedule = [(0.0, "01"), (8.1e-6, "00"), (step, "11")]
    rises, falls = ideal_loop(schedule, 24e-6)
    edges = np.sort(rises + falls)
    last, due = edges[edges <= step][-1], edges[edges > step][0]

    def early(rises, falls):
        return ([step + 1e-9 if t == due else t for t in rises], [step + 1e-9 if t == due else t for t in falls])
    time, out, hys1, hys0 = hysteresis_wave(schedule, stop=24e-6, edit=early)
    lines = dict(hysteresis_figures(time, out, hys1, hys0, VDD, 1e-6))
    assert lines["pulse_ratio"] == pytest.approx((step + 1e-9 - last) / (LADDER["00"] / SLOPE), rel=0.01)
    assert lines["pulse_ratio"] < 0.9
    # A step up never skips its first edge, so the long interval after the early one is judged.
    following = edges[edges > step][1]
    assert lines["first_err_pct"] == pytest.approx(100 * ((following - step - 1e-9) / (LADDER["11"] / SLOPE) - 1),
                                                   rel=0.01)


def nudge(moves):
    """Edit that moves the second edge after the step into SCHEDULE[index] by a fraction of that code's half-period."""
    def edit(rises, falls):
        edges = np.sort(rises + falls)
        shifted = {}
        for index, fraction in moves.items():
            step, code = SCHEDULE[index]
            second = edges[edges > step][1]
            shifted[second] = second + fraction * LADDER[code] / SLOPE
        return [shifted.get(t, t) for t in rises], [shifted.get(t, t) for t in falls]
    return edit


@pytest.mark.parametrize("fraction", [0.2, -0.2])
def test_a_long_or_short_first_interval_after_a_step(fraction):
    time, out, hys1, hys0 = hysteresis_wave(edit=nudge({2: fraction}))
    lines = dict(hysteresis_figures(time, out, hys1, hys0, VDD, 1e-6))
    assert lines["first_err_pct"] == pytest.approx(20.0, abs=0.3)


@pytest.mark.parametrize("moves, worst", [({2: 0.12, 4: -0.25}, 25.0), ({2: -0.25, 4: 0.12}, 25.0),
                                          ({2: 0.25, 4: 0.12}, 25.0), ({2: 0.12, 4: 0.25}, 25.0)])
def test_the_first_interval_figure_takes_the_worst_step(moves, worst):
    time, out, hys1, hys0 = hysteresis_wave(edit=nudge(moves))
    lines = dict(hysteresis_figures(time, out, hys1, hys0, VDD, 1e-6))
    assert lines["first_err_pct"] == pytest.approx(worst, abs=0.3)


def test_a_step_without_a_whole_interval_after_it_fails():
    # The last step comes so late that OUT changes once after it.
    schedule = SCHEDULE[:-1] + [(52e-6 - 0.9 * LADDER["01"] / SLOPE, "01")]
    time, out, hys1, hys0 = hysteresis_wave(schedule)
    with pytest.raises(MeasureError):
        hysteresis_figures(time, out, hys1, hys0, VDD, 1e-6)


@pytest.mark.parametrize("first, last", [(1.0e-6, 1.02e-6), (1.02e-6, 1.0e-6)])
def test_duty_of_a_code_is_its_worse_segment(first, last):
    schedule = [(0.0, "01"), (8.1e-6, "00"), (13.2e-6, "01")]
    segments = [(0.0, 8.1e-6, first), (8.1e-6, 13.2e-6, 1e-6), (13.2e-6, 22e-6, last)]
    rises, falls = [], []
    for start, stop, iin in segments:
        code = [held for instant, held in schedule if instant == start][0]
        part_rises, part_falls = ideal_loop([(0.0, code)], stop - start, iin)
        rises += [start + t for t in part_rises]
        falls += [start + t for t in part_falls]
    time, out = pulse_train(rises, falls, 22e-6)
    grid = np.union1d(time, np.arange(0, 22e-6, 5e-9))
    hys1, hys0 = pins(schedule, grid)
    lines = dict(hysteresis_figures(grid, resample(time, out, grid), hys1, hys0, VDD, 1e-6))
    assert lines["duty_01_pct"] == pytest.approx(51.0, abs=0.05)
    assert lines["duty_err_pct"] == pytest.approx(1.0, abs=0.05)


def test_pins_that_never_move_fail():
    time, out, hys1, hys0 = hysteresis_wave()
    with pytest.raises(MeasureError):
        hysteresis_figures(time, out, np.zeros_like(time), np.full_like(time, VDD), VDD, 1e-6)


# POST SCRIPTS

@pytest.mark.parametrize("module", ["hyschange_post", "testfall_post", "zero_post"])
def test_a_post_script_without_its_files_fails(module, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post = __import__(module)
    with pytest.raises(SystemExit) as stop:
        run_post(module, post.figures)
    assert stop.value.code
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("module, name, columns", [
    ("hyschange_post", "hyschange.txt", 4),
    ("testfall_post", "testfall.txt", 6),
    ("zero_post", "zero.txt", 6),
])
def test_a_post_script_with_garbled_columns_fails(module, name, columns, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    row = " ".join(["1e-9", "0.5"] * (columns // 2))
    (tmp_path / name).write_text(f"{row}\n{row}\n")
    for scalar in ("hyschange_iin.txt", "testfall_iin.txt"):
        (tmp_path / scalar).write_text("0 1e-6\n")
    post = __import__(module)
    with pytest.raises(SystemExit) as stop:
        run_post(module, post.figures)
    assert stop.value.code
    assert capsys.readouterr().out == ""
