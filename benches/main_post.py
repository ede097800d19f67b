"""Figures of the main bench from the waveforms that the deck wrote."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import duty_cycle, edge_skew, read_columns, read_scalar, run_folder, run_post  # noqa: E402

FEEDBACK_CURRENT = 2e-6


def figures():
    folder, vdd = run_folder()
    iin = read_scalar(os.path.join(folder, "main_iin.txt"))
    wave = read_columns(os.path.join(folder, "main.txt"), ["out", "vint", "ivdd"])
    duty, frequency, first, last = duty_cycle(wave["time"], wave["out"], vdd)
    skew = edge_skew(wave["time"], wave["out"], wave["vint"], vdd, first, last)

    # SUPPLY POWER OVER WHOLE PERIODS
    inside = (wave["time"] >= first) & (wave["time"] <= last)
    charge = np.trapezoid(-wave["ivdd"][inside], wave["time"][inside])
    power = vdd * charge / (wave["time"][inside][-1] - wave["time"][inside][0])

    return [
        ("duty_pct", 100 * duty),
        ("duty_err_pct", 100 * abs(duty - iin / FEEDBACK_CURRENT)),
        ("fc_mhz", frequency / 1e6),
        ("skew_ns", skew * 1e9),
        ("power_uw", power * 1e6),
    ]


if __name__ == "__main__":
    run_post("main", figures)
