"""Clamp level and recovery time of the overrange bench, for each photodiode capacitance."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import read_columns, run_folder, run_post, settling_time  # noqa: E402

CAPACITANCES = ("0p5", "2p", "5p")
RELEASE = 20e-6


def figures():
    folder, vdd = run_folder()
    lines, lowest, slowest = [], [], []
    for index, name in enumerate(CAPACITANCES, 1):
        wave = read_columns(os.path.join(folder, f"overrange_{index}.txt"), ["out", "x"])
        during = (wave["time"] > 1e-6) & (wave["time"] < RELEASE)
        after = wave["time"] >= RELEASE
        lowest.append(wave["x"][during].min())
        slowest.append(settling_time(wave["time"][after] - RELEASE, wave["out"][after], vdd))
        lines += [(f"x_min_{name}_v", lowest[-1]), (f"recovery_{name}_us", slowest[-1] * 1e6)]
    return lines + [("x_min_v", min(lowest)), ("recovery_us", max(slowest) * 1e6)]


if __name__ == "__main__":
    run_post("overrange", figures)
