"""Clamp level and recovery time of the overrange bench, for each photodiode capacitance."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from measure import MeasureError, read_columns, settling_time  # noqa: E402

CAPACITANCES = ("0p5", "2p", "5p")
RELEASE = 20e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    lowest, slowest = [], []
    for index, name in enumerate(CAPACITANCES, 1):
        wave = read_columns(os.path.join(folder, f"overrange_{index}.txt"), ["out", "x"])
        during = (wave["time"] > 1e-6) & (wave["time"] < RELEASE)
        after = wave["time"] >= RELEASE
        x_min = wave["x"][during].min()
        recovery = settling_time(wave["time"][after] - RELEASE, wave["out"][after], vdd)
        print(f"x_min_{name}_v = {x_min:.4f}")
        print(f"recovery_{name}_us = {recovery * 1e6:.3f}")
        lowest.append(x_min)
        slowest.append(recovery)
    print(f"x_min_v = {min(lowest):.4f}")
    print(f"recovery_us = {max(slowest) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"overrange: {error}")
