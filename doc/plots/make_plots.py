"""Datasheet plots from the waveforms of a main run and an inl run.

Usage: python3 doc/plots/make_plots.py MAIN_RUN_FOLDER INL_RUN_FOLDER
(the folders that signoff sim leaves under build/signoff/*/spec/BENCH/CORNER).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
from measure import duty_cycle, read_columns, read_scalar  # noqa: E402

HERE = os.path.dirname(__file__)
VDD = 1.8
FEEDBACK_CURRENT = 2e-6


def main_waveform(folder):
    wave = read_columns(os.path.join(folder, "main.txt"), ["out", "vint", "ivdd"])
    _, frequency, first, _ = duty_cycle(wave["time"], wave["out"], VDD)
    window = (wave["time"] >= first) & (wave["time"] <= first + 3 / frequency)
    time = (wave["time"][window] - first) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6))
    top.plot(time, wave["vint"][window])
    top.set_ylabel("VINT (V)")
    bottom.plot(time, wave["out"][window])
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "main_waveform.png"), dpi=90)


def duty_error(folder):
    levels, errors = [], []
    for index in range(1, 8):
        wave = read_columns(os.path.join(folder, f"inl_{index}.txt"), ["out"])
        duty, *_ = duty_cycle(wave["time"], wave["out"], VDD)
        level = read_scalar(os.path.join(folder, f"inl_{index}_iin.txt")) / FEEDBACK_CURRENT
        levels.append(100 * level)
        errors.append(100 * (duty - level))
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(levels, errors, "o-")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("input (% of 2 uA)")
    axes.set_ylabel("duty - input (% FS)")
    axes.set_xticks(np.arange(0, 101, 10))
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "duty_error.png"), dpi=90)


if __name__ == "__main__":
    main_waveform(sys.argv[1])
    duty_error(sys.argv[2])
