"""Datasheet plots from the run folders of one signoff run."""

import csv
import os
import re
import sys
import tomllib
from contextlib import contextmanager

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..", "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from measure import MeasureError, crossings, duty_cycle, read_columns, read_scalar, settling_time  # noqa: E402
from model.hysteresis import read_sweep  # noqa: E402

CORNERS = {"tt_1v80_27C": 1.8, "ss_1v70_m20C": 1.7, "ff_1v90_85C": 1.9}  # name: supply (V)
TYPICAL = "tt_1v80_27C"
PHOTODIODES = ("0.5p", "5p")
FEEDBACK_CURRENT = 2e-6
INL_LEVELS = 7
BAND_EDGE = 10e3
SPECTRUM_TOP = 5e6
SIZE = (6, 3)
TWO_PANELS = (6, 3.6)
DPI = 90


def bench_folder(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


@contextmanager
def reducing(path):
    """Name the file when a measurement on its waveform fails."""
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# WAVEFORMS AT TT

def main_waveform(run, name):
    vdd = CORNERS[TYPICAL]
    path = os.path.join(bench_folder(run, "main", TYPICAL), "main.txt")
    wave = read_columns(path, ["out", "vint", "ivdd"])
    with reducing(path):
        _, frequency, first, _ = duty_cycle(wave["time"], wave["out"], vdd)
    window = (wave["time"] >= first) & (wave["time"] <= first + 3 / frequency)
    time = (wave["time"][window] - first) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=TWO_PANELS)
    top.plot(time, wave["vint"][window])
    top.set_ylabel("VINT (V)")
    top.set_title(f"Mid-scale waveforms, {TYPICAL}, run {name}")
    bottom.plot(time, wave["out"][window])
    bottom.set_ylabel("OUT (V)")
    bottom.set_xlabel("time (us)")
    return figure


def startup(run, name):
    vdd = CORNERS[TYPICAL]
    path = os.path.join(bench_folder(run, "startup", TYPICAL), "startup_wave.txt")
    wave = read_columns(path, ["vdd", "vint", "out"])
    with reducing(path):
        settled = settling_time(wave["time"], wave["out"], vdd)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(wave["time"] * 1e6, wave["out"], linewidth=0.6, label="OUT")
    axes.plot(wave["time"] * 1e6, wave["vint"], linewidth=0.8, label="VINT")
    axes.plot(wave["time"] * 1e6, wave["vdd"], "--", label="VDD")
    axes.axvline(settled * 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate(f"settled {settled * 1e6:.1f} us", (settled * 1e6, 0.5 * vdd), xytext=(4, 0),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Start-up from a supply ramp, {TYPICAL}, run {name}")
    axes.legend(loc="upper left", fontsize=8)
    return figure


# TRANSFER AT THREE CORNERS

def inl_levels(run, corner):
    """Input, duty cycle and carrier of each inl level, inputs as fractions of full scale."""
    folder = bench_folder(run, "inl", corner)
    inputs, duties, carriers = [], [], []
    for index in range(1, INL_LEVELS + 1):
        path = os.path.join(folder, f"inl_{index}.txt")
        wave = read_columns(path, ["out"])
        with reducing(path):
            duty, frequency, _, _ = duty_cycle(wave["time"], wave["out"], CORNERS[corner])
        inputs.append(read_scalar(os.path.join(folder, f"inl_{index}_iin.txt")) / FEEDBACK_CURRENT)
        duties.append(duty)
        carriers.append(frequency)
    return np.array(inputs), np.array(duties), np.array(carriers)


def duty_error(levels, name):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (inputs, duties, _) in levels.items():
        axes.plot(100 * inputs, 100 * (duties - inputs), "o-", markersize=3, label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("input (% of 2 uA)")
    axes.set_ylabel("duty - input (% FS)")
    axes.set_xticks(np.arange(0, 101, 10))
    axes.set_title(f"Duty-cycle error, inl bench, run {name}")
    axes.legend(fontsize=8)
    return figure


def carrier(levels, name):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (inputs, _, carriers) in levels.items():
        axes.plot(100 * inputs, carriers / 1e6, "o-", markersize=3, label=corner)
    axes.set_xlabel("input (% of 2 uA)")
    axes.set_ylabel("carrier (MHz)")
    axes.set_xticks(np.arange(0, 101, 10))
    axes.set_ylim(bottom=0)
    axes.set_title(f"Carrier frequency, inl bench, run {name}")
    axes.legend(fontsize=8)
    return figure


def hysteresis(run, name):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        sweep = read_sweep(os.path.join(bench_folder(run, "hyst", corner), "hyst_sweep.txt"))
        axes.plot(range(4), [1e3 * sweep[code] for code in range(4)], "o-", markersize=4, label=corner)
    axes.set_xticks(range(4), [f"{code:02b}" for code in range(4)])
    axes.set_xlabel("code (HYS1 HYS0)")
    axes.set_ylabel("hysteresis (mV)")
    axes.set_title(f"Quantizer hysteresis, hyst bench, run {name}")
    axes.legend(fontsize=8)
    return figure


def loop_gain(run, name):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=TWO_PANELS)
    for index, corner in enumerate(CORNERS):
        for capacitance, style in zip(PHOTODIODES, ("-", "--")):
            path = os.path.join(bench_folder(run, "loop", f"{corner}_cpd_{capacitance}"), "loop_gain.txt")
            data = read_columns(path, ["db", "deg"])
            frequency = data["time"]
            unity = crossings(frequency, data["db"], 0.0, -1)
            if len(unity) == 0:
                raise ValueError(f"{path}: the loop gain never falls through 0 dB")
            label = f"{corner}, {capacitance}F"
            gain.semilogx(frequency, data["db"], style, color=f"C{index}", linewidth=0.9, label=label)
            phase.semilogx(frequency, data["deg"], style, color=f"C{index}", linewidth=0.9)
            gain.plot(unity[0], 0, "o", color=f"C{index}", markersize=4)
            phase.plot(unity[0], np.interp(unity[0], frequency, data["deg"]), "o", color=f"C{index}", markersize=4)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("gain (dB)")
    gain.set_title(f"Integrator loop gain, loop bench, run {name}")
    phase.legend(*gain.get_legend_handles_labels(), loc="lower left", fontsize=6, ncol=2)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    return figure


# MODEL

def model_spectrum(run, name):
    path = os.path.join(bench_folder(run, "model", TYPICAL), "model_spectrum.txt")
    with open(path) as handle:
        first = handle.readline()
    match = re.fullmatch(r"#\s*sndr_db\s*=\s*(\S+)\s*", first)
    if not match:
        raise ValueError(f"{path}: first line is not '# sndr_db = VALUE'")
    sndr = float(match.group(1))
    spectrum = read_columns(path, ["level"])
    shown = (spectrum["time"] > 0) & (spectrum["time"] <= SPECTRUM_TOP)
    if not np.any(shown):
        raise ValueError(f"{path} holds no frequency between 0 and {SPECTRUM_TOP:g} Hz")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(spectrum["time"][shown], spectrum["level"][shown], linewidth=0.6)
    axes.axvline(BAND_EDGE, color="grey", linestyle="--", linewidth=0.8)
    axes.annotate(f"{BAND_EDGE / 1e3:g} kHz", (BAND_EDGE, 1), xycoords=("data", "axes fraction"), xytext=(3, -10),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"Model spectrum, SNDR {sndr:.1f} dB in {BAND_EDGE / 1e3:g} kHz, run {name}")
    return figure


# MISMATCH

def testmode_code(run, name):
    limits = os.path.join(ROOT, "signoff", "asdm.limits.toml")
    with open(limits, "rb") as handle:
        row = next((spec for spec in tomllib.load(handle)["spec"] if spec["name"] == "testmode_code"), None)
    if row is None:
        raise ValueError(f"{limits} has no testmode_code row")
    path = os.path.join(run, "spec", "values.csv")
    codes = {corner: [] for corner in CORNERS}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            corner, _, sample = line["where"].partition(" sample ")
            if line["row"] == "testmode_code" and corner in codes and sample:
                try:
                    codes[corner].append(float(line["value"]))
                except ValueError:
                    raise ValueError(f"{path}: testmode_code at {line['where']} is {line['value']!r}") from None
    for corner, values in codes.items():
        if len(values) != row["samples"]:
            raise ValueError(f"{path}: {len(values)} testmode_code samples at {corner}, expected {row['samples']}")

    figure, axes = plt.subplots(figsize=SIZE)
    for index, (corner, values) in enumerate(codes.items()):
        # Spread the samples sideways, since many share a code.
        offsets = np.linspace(-0.2, 0.2, len(values))
        axes.plot(index + offsets, values, "o", color=f"C{index}", markersize=4)
    for limit in (row["min"], row["max"]):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(codes)), list(codes))
    axes.set_xlim(-0.6, len(codes) - 0.4)
    axes.set_ylim(0, row["max"] + 4)
    axes.set_ylabel(f"CODE (window {row['min']} to {row['max']})")
    axes.set_title(f"Test-mode code, {row['samples']} mismatch samples a corner, run {name}")
    return figure


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python3 doc/plots/make_plots.py RUN_FOLDER RUN_NAME [OUTPUT_FOLDER]")
    run, name = sys.argv[1], sys.argv[2]
    output = sys.argv[3] if len(sys.argv) == 4 else HERE

    # Every figure is drawn before any is saved, so a bad input leaves the old set whole.
    try:
        levels = {corner: inl_levels(run, corner) for corner in CORNERS}
        figures = {
            "main_waveform": main_waveform(run, name),
            "duty_error": duty_error(levels, name),
            "carrier": carrier(levels, name),
            "hysteresis": hysteresis(run, name),
            "model_spectrum": model_spectrum(run, name),
            "loop_gain": loop_gain(run, name),
            "startup": startup(run, name),
            "testmode_code": testmode_code(run, name),
        }
    except (OSError, ValueError) as error:
        sys.exit(f"make_plots: {error}")

    os.makedirs(output, exist_ok=True)
    for stem, figure in figures.items():
        figure.tight_layout()
        figure.savefig(os.path.join(output, f"{stem}.png"), dpi=DPI)
        print(os.path.join(output, f"{stem}.png"))


if __name__ == "__main__":
    main()
