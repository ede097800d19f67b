"""Duty cycle of OUT over the controller's first gate in the testmode bench."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from measure import MeasureError, duty_cycle, read_columns  # noqa: E402

CLOCK = 62.5e-9
TEST_RISE = 1e-6
SYNC, WAIT, GATE = 2, 192, 256


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    wave = read_columns(os.path.join(folder, "testmode.txt"), ["out"])
    start = TEST_RISE + (SYNC + WAIT) * CLOCK
    duty, frequency, _, _ = duty_cycle(wave["time"], wave["out"], vdd, cycles=None, start=start, stop=start + GATE * CLOCK)
    print(f"duty_pct = {100 * duty:.4f}")
    print(f"fc_mhz = {frequency / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"testmode: {error}")
