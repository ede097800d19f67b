"""Figures of the loop model from the model bench's block runs."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.asdm import FULL_SCALE, Input, ParameterError, carrier, read_parameters, run, sampled, sndr  # noqa: E402

# SPECTRUM RECORD
# 20 ms holds exactly 20 periods of the 1 kHz tone at 50 Hz a bin. The Kaiser window's
# main lobe spans 7 bins each side, so this is the shortest coherent record in which
# the tone's lobe (bins 13 to 27) clears DC's (bins 0 to 7); the ideal loop then reads
# 115 dB. OUT is averaged over each 31.25 ns sample, a box filter whose nulls fall on
# every alias of the band.
TONE_HZ = 1e3
BAND_HZ = 10e3
RECORD_S = 20e-3
RATE_HZ = 32e6
AMPLITUDE = 10 ** (-1 / 20) * FULL_SCALE / 2  # -1 dBFS
MID_SCALE_S = 200e-6
SEED = 1


def read_transistor(path):
    """fc_hz from the short transistor run."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, equals, value = line.partition("=")
                if equals:
                    values[name.strip()] = float(value)
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    if not math.isfinite(values.get("fc_hz", math.nan)) or values["fc_hz"] <= 0:
        raise ParameterError(f"{path}: no finite fc_hz")
    return values["fc_hz"]


def spectrum_lines(frequency, level, sndr_db, band_hz=BAND_HZ):
    """Every bin up to twice the band, then the highest bin of each 1/200 decade."""
    lines = [f"# sndr_db = {sndr_db:.3f}"]
    near = frequency <= 2 * band_hz
    lines += [f"{f:.6g} {v:.3f}" for f, v in zip(frequency[near][1:], level[near][1:])]
    edges = np.logspace(math.log10(2 * band_hz), math.log10(frequency[-1]), 200 * 4)
    groups = np.digitize(frequency[~near], edges)
    for group in np.unique(groups):
        members = np.nonzero(groups == group)[0]
        top = members[np.argmax(level[~near][members])]
        lines.append(f"{frequency[~near][top]:.6g} {level[~near][top]:.3f}")
    return lines


def figures(folder):
    parameters = read_parameters(os.path.join(folder, "model_params.txt"), os.path.join(folder, "model_noise.txt"))
    transistor_hz = read_transistor(os.path.join(folder, "model_transistor.txt"))

    # MID-SCALE CARRIER
    source = Input(FULL_SCALE / 2, parameters=parameters, duration=MID_SCALE_S, seed=SEED)
    model_hz, duty = carrier(*run(parameters, source, MID_SCALE_S))

    # SINE
    source = Input(FULL_SCALE / 2, AMPLITUDE, TONE_HZ, parameters, RECORD_S, SEED)
    rises, falls = run(parameters, source, RECORD_S)
    sndr_db, frequency, level = sndr(sampled(rises, falls, RATE_HZ, RECORD_S), RATE_HZ, TONE_HZ, BAND_HZ)
    with open(os.path.join(folder, "model_spectrum.txt"), "w") as handle:
        handle.write("\n".join(spectrum_lines(frequency, level, sndr_db)) + "\n")

    notes = [
        f"model: mid-scale carrier {model_hz / 1e6:.4f} MHz against {transistor_hz / 1e6:.4f} MHz on transistors,"
        f" duty {100 * duty:.4f}%",
        f"model: IFB {parameters.i_fb * 1e6:.4f} uA, Vh {parameters.v_hyst * 1e3:.2f} mV,"
        f" C {parameters.c_effective * 1e12:.4f} pF with the OTA's gain, lag {parameters.lag * 1e9:.2f} ns,"
        f" noise {parameters.noise_rms * 1e9:.3f} nA rms (.noise estimate)",
    ]
    return notes, [
        ("sndr_db", sndr_db),
        ("fc_model_mhz", model_hz / 1e6),
        ("fc_transistor_mhz", transistor_hz / 1e6),
        ("fc_err_pct", 100 * abs(model_hz / transistor_hz - 1)),
    ]


if __name__ == "__main__":
    try:
        notes, lines = figures(os.environ.get("SIGNOFF_DIR", "."))
    except (ParameterError, ValueError) as error:
        sys.exit(f"model: {error}")
    print("\n".join(notes))
    for name, value in lines:
        print(f"{name} = {value:.6g}")
