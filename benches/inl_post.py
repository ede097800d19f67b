"""Endpoint-fit linearity of the inl bench from the waveforms that the deck wrote."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import duty_cycle, endpoint_fit, read_columns, read_scalar, run_folder, run_post  # noqa: E402

FEEDBACK_CURRENT = 2e-6
LEVELS = 7


def figures():
    folder, vdd = run_folder()
    inputs, duties, lines = [], [], []
    for index in range(1, LEVELS + 1):
        wave = read_columns(os.path.join(folder, f"inl_{index}.txt"), ["out"])
        duty, frequency, _, _ = duty_cycle(wave["time"], wave["out"], vdd)
        inputs.append(read_scalar(os.path.join(folder, f"inl_{index}_iin.txt")) / FEEDBACK_CURRENT)
        duties.append(duty)
        lines += [(f"level_{index}_duty_pct", 100 * duty), (f"level_{index}_fc_mhz", frequency / 1e6)]
    inl, offset, gain = endpoint_fit(inputs, duties)
    return lines + [("inl_pct", inl), ("offset_pct", offset), ("gain_err_pct", gain)]


if __name__ == "__main__":
    run_post("inl", figures)
