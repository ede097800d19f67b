"""Start-up time of the startup bench: the worse of the supply ramp and the forced dead states."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import read_columns, run_folder, run_post, settling_time  # noqa: E402

CASES = ("ramp", "low", "high")


def figures():
    folder, vdd = run_folder()
    times = {}
    for case in CASES:
        wave = read_columns(os.path.join(folder, f"startup_{case}.txt"), ["out"])
        times[case] = settling_time(wave["time"], wave["out"], vdd)
    return [(f"start_{case}_us", value * 1e6) for case, value in times.items()] + [("start_us", max(times.values()) * 1e6)]


if __name__ == "__main__":
    run_post("startup", figures)
