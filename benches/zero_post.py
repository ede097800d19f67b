"""Slow carrier of the zero bench and the leakage that its duty cycle implies."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_columns, run_folder, run_post, slow_cycle  # noqa: E402

FEEDBACK_CURRENT = 2e-6
TOLERANCE = 0.005


def zero_figures(time, out, reference, vdd):
    duty, frequency, first, last, spread = slow_cycle(time, out, vdd, TOLERANCE)
    inside = (time >= first) & (time <= last)
    # The reference source delivers the diode's reverse current, so i(vref) is negative.
    diode = -np.trapezoid(reference[inside], time[inside]) / np.ptp(time[inside])
    if not diode > 0:
        raise MeasureError("the reference diode carries no reverse current")
    return [
        ("fc_khz", frequency / 1e3),
        ("duty_pct", 100 * duty),
        ("leak_na", 1e9 * duty * FEEDBACK_CURRENT),
        ("diode_na", 1e9 * diode),
        ("spread_pct", 100 * spread),
    ]


def figures():
    folder, vdd = run_folder()
    wave = read_columns(os.path.join(folder, "zero.txt"), ["out", "reference"])
    return zero_figures(wave["time"], wave["out"], wave["reference"], vdd)


if __name__ == "__main__":
    run_post("zero", figures)
