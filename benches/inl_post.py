"""Endpoint-fit linearity of the inl bench from the waveforms that the deck wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from measure import MeasureError, duty_cycle, endpoint_fit, read_columns, read_scalar  # noqa: E402

FEEDBACK_CURRENT = 2e-6
LEVELS = 7


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    inputs, duties = [], []
    for index in range(1, LEVELS + 1):
        wave = read_columns(os.path.join(folder, f"inl_{index}.txt"), ["out"])
        duty, frequency, _, _ = duty_cycle(wave["time"], wave["out"], vdd)
        inputs.append(read_scalar(os.path.join(folder, f"inl_{index}_iin.txt")) / FEEDBACK_CURRENT)
        duties.append(duty)
        print(f"level_{index}_duty_pct = {100 * duty:.4f}")
        print(f"level_{index}_fc_mhz = {frequency / 1e6:.4f}")
    inl, offset, gain = endpoint_fit(inputs, duties)
    print(f"inl_pct = {inl:.4f}")
    print(f"offset_pct = {offset:.4f}")
    print(f"gain_err_pct = {gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"inl: {error}")
