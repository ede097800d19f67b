"""Figures of the main bench from the waveforms that the deck wrote."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from measure import MeasureError, duty_cycle, edge_skew, read_columns, read_scalar  # noqa: E402

FEEDBACK_CURRENT = 2e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    iin = read_scalar(os.path.join(folder, "main_iin.txt"))
    wave = read_columns(os.path.join(folder, "main.txt"), ["out", "vint", "ivdd"])
    duty, frequency, first, last = duty_cycle(wave["time"], wave["out"], vdd)
    skew = edge_skew(wave["time"], wave["out"], wave["vint"], vdd, first, last)

    # SUPPLY POWER OVER WHOLE PERIODS
    inside = (wave["time"] >= first) & (wave["time"] <= last)
    charge = np.trapezoid(-wave["ivdd"][inside], wave["time"][inside])
    power = vdd * charge / (wave["time"][inside][-1] - wave["time"][inside][0])

    print(f"duty_pct = {100 * duty:.4f}")
    print(f"duty_err_pct = {100 * abs(duty - iin / FEEDBACK_CURRENT):.4f}")
    print(f"fc_mhz = {frequency / 1e6:.4f}")
    print(f"skew_ns = {skew * 1e9:.4f}")
    print(f"power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"main: {error}")
