"""Start-up time of the startup bench: the worse of the supply ramp and the forced dead states."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from measure import MeasureError, read_columns, settling_time  # noqa: E402

CASES = ("ramp", "low", "high")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    times = []
    for case in CASES:
        wave = read_columns(os.path.join(folder, f"startup_{case}.txt"), ["out"])
        start = settling_time(wave["time"], wave["out"], vdd)
        print(f"start_{case}_us = {start * 1e6:.3f}")
        times.append(start)
    print(f"start_us = {max(times) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"startup: {error}")
