"""Duty cycle of OUT over the controller's first gate in the testmode bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import duty_cycle, read_columns, run_folder, run_post  # noqa: E402

CLOCK = 62.5e-9
TEST_RISE = 1e-6
SYNC, WAIT, GATE = 2, 192, 256


def figures():
    folder, vdd = run_folder()
    wave = read_columns(os.path.join(folder, "testmode.txt"), ["out"])
    start = TEST_RISE + (SYNC + WAIT) * CLOCK
    duty, frequency, _, _ = duty_cycle(wave["time"], wave["out"], vdd, cycles=None, start=start, stop=start + GATE * CLOCK)
    return [("duty_pct", 100 * duty), ("fc_mhz", frequency / 1e6)]


if __name__ == "__main__":
    run_post("testmode", figures)
