"""Resettling of the testfall bench after TEST falls, with the test-mode state that it starts from."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (  # noqa: E402
    MeasureError, crossings, duty_cycle, read_columns, read_scalar, resettle_time, run_folder, run_post,
)

FEEDBACK_CURRENT = 2e-6
DUTY_TOLERANCE = 0.002  # the INL row's size, as a fraction of full scale


def fall_figures(time, out, test, pd, x, vdd, iin):
    falls = crossings(time, test, vdd / 2, -1)
    if len(falls) != 1 or np.any(crossings(time, test, vdd / 2, +1) > 0):
        raise MeasureError(f"TEST must fall once and never rise, found {len(falls)} falls")
    fall = falls[0]

    # TEST-MODE STATE
    test_duty, test_frequency, _, _ = duty_cycle(time, out, vdd, cycles=None, stop=fall)
    last = (time >= fall - 1 / test_frequency) & (time <= fall)
    if last.sum() < 2:
        raise MeasureError("no samples in the last test-mode period")
    offset = np.trapezoid((pd - x)[last], time[last]) / np.ptp(time[last])

    resettle, period, duty = resettle_time(time, out, vdd, fall, duty_tolerance=DUTY_TOLERANCE)
    return [
        ("resettle_us", 1e6 * resettle),
        ("duty_pct", 100 * duty),
        ("duty_err_pct", 100 * abs(duty - iin / FEEDBACK_CURRENT)),
        ("fc_mhz", 1e-6 / period),
        ("test_duty_pct", 100 * test_duty),
        ("pd_offset_mv", 1e3 * offset),
    ]


def figures():
    folder, vdd = run_folder()
    iin = read_scalar(os.path.join(folder, "testfall_iin.txt"))
    wave = read_columns(os.path.join(folder, "testfall.txt"), ["out", "test", "pd", "x"])
    return fall_figures(wave["time"], wave["out"], wave["test"], wave["pd"], wave["x"], vdd, iin)


if __name__ == "__main__":
    run_post("testfall", figures)
