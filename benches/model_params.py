"""Parameters of the loop model from the block runs that the model bench made."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, duty_cycle, read_columns  # noqa: E402

INTEGRATING_CAPACITANCE = 4.2e-12
SLOPE_CURRENTS = (0.1e-6, 0.5e-6, 1.0e-6, 1.5e-6, 1.9e-6)
MID_SCALE_SLOPE = 3  # 1 uA, where the transistor run is taken
NOISE_BAND = (1.0, 10e3)
SETTLED_PERIODS = 6
# A delay may be negative where the ramp pulls a threshold ahead through the input
# devices' capacitance (about 30 uV at tt on the slowest ramp). An advance, slope
# times delay, beyond this is taken as a failed run.
ADVANCE_LIMIT = 0.5e-3

PARAMETER_FILE = "model_params.txt"
NOISE_FILE = "model_noise.txt"
TRANSISTOR_FILE = "model_transistor.txt"

TABLES = {
    "model_cap.txt": ["c_int_f", "c_pd_f", "vcm_v"],
    "model_switch.txt": ["i_fb_a", "q_switch_c"],
    "model_quantizer.txt": ["up_sweep_v", "down_sweep_v", "up_static_v", "down_static_v", "i_fb_rig_a"]
    + [f"{name}_{index}" for index in range(1, len(SLOPE_CURRENTS) + 1)
       for name in ("slope", "rise", "fall", "out_rise", "out_fall")],
    "model_loop.txt": ["ota_gain", "ota_ugf_hz"],
}
POSITIVE = ["c_int_f", "c_pd_f", "vcm_v", "i_fb_a", "i_fb_rig_a", "ota_gain", "ota_ugf_hz"]


# INPUT TABLES

def read_table(path, names):
    """Read a "name value" table that a deck wrote; every name exactly once, every value finite."""
    try:
        with open(path) as table:
            lines = [line.split() for line in table if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["name", "value"]:
        raise MeasureError(f"{path} does not begin with its 'name value' header")
    values = {}
    for fields in lines[1:]:
        if len(fields) != 2:
            raise MeasureError(f"{path}: garbled row {' '.join(fields)!r}")
        name, text = fields
        if name in values:
            raise MeasureError(f"{path}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number ({text!r})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values


# NOISE

def read_spectrum(path):
    """Frequency and input-referred density over the noise band, from ngspice's wrdata."""
    data = read_columns(path, ["density"])
    frequency, density = data["time"], data["density"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies are not positive and ascending")
    if not (math.isclose(frequency[0], NOISE_BAND[0], rel_tol=1e-6)
            and math.isclose(frequency[-1], NOISE_BAND[1], rel_tol=1e-6)):
        raise MeasureError(f"{path} spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not the noise band")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: a density is not positive")
    return frequency, density


def noise_rms(frequency, density):
    """RMS of a density spectrum, each interval integrated as a power law between its ends."""
    power = density**2
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        exponent = math.log(s2 / s1) / math.log(ratio)
        if math.isclose(exponent, -1.0, abs_tol=1e-9):
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(total)


# TRANSISTOR RUN

def transistor_carrier(path):
    """Carrier frequency and duty cycle of OUT over every settled whole period, six at least."""
    wave = read_columns(path, ["out", "vdd"])
    vdd = wave["vdd"][0]
    if vdd <= 0 or np.ptp(wave["vdd"]) > 1e-3 * vdd:
        raise MeasureError(f"{path}: the supply is not steady")
    duty, frequency, first, last = duty_cycle(wave["time"], wave["out"], vdd, cycles=None)
    periods = round((last - first) * frequency)
    if periods < SETTLED_PERIODS:
        raise MeasureError(f"{path} holds {periods} settled periods, {SETTLED_PERIODS} needed")
    return frequency, duty


# REDUCTION

def parameters(folder):
    """The model's parameters, its noise spectrum and the transistor run's carrier and duty."""
    values = {}
    for name, keys in TABLES.items():
        values.update(read_table(os.path.join(folder, name), keys))
    for name in POSITIVE:
        if values[name] <= 0:
            raise MeasureError(f"{name} is not positive ({values[name]:.6g})")

    # THRESHOLDS
    if values["up_sweep_v"] <= values["down_sweep_v"]:
        raise MeasureError("the triangle's upper threshold is not above its lower one")
    if values["up_static_v"] <= values["down_static_v"]:
        raise MeasureError("the upper static threshold is not above the lower one")

    # DELAYS IN THE ORDER OF THE SLOPES
    slopes, rises, falls = [], [], []
    for index, current in enumerate(SLOPE_CURRENTS, start=1):
        slope = values[f"slope_{index}"]
        if not math.isclose(slope, current / INTEGRATING_CAPACITANCE, rel_tol=1e-4):
            raise MeasureError(f"slope_{index} is {slope:.6g} V/s, not {current:.2g} A into 4.2 pF")
        rise, fall = values[f"rise_{index}"], values[f"fall_{index}"]
        if min(rise, fall) * slope < -ADVANCE_LIMIT:
            raise MeasureError(f"a delay at slope {slope:.6g} V/s puts the threshold more than "
                               f"{ADVANCE_LIMIT * 1e3:.1f} mV ahead of the static one")
        slopes.append(slope)
        rises.append(rise)
        falls.append(fall)

    frequency, density = read_spectrum(os.path.join(folder, "model_noise_spectrum.txt"))
    carrier, duty = transistor_carrier(os.path.join(folder, "model_transistor_wave.txt"))

    model = [
        ("c_int_f", values["c_int_f"]),
        ("c_pd_f", values["c_pd_f"]),
        # The delays run from the static thresholds, so the gap between them is the
        # hysteresis; the triangle's wider gap would count its overshoot twice.
        ("v_hyst_v", values["up_static_v"] - values["down_static_v"]),
        ("i_fb_a", values["i_fb_a"]),
        ("q_switch_c", values["q_switch_c"]),
        ("ota_gain", values["ota_gain"]),
        ("ota_ugf_hz", values["ota_ugf_hz"]),
        ("noise_rms_a", noise_rms(frequency, density)),
        ("delay_slope_v_per_s", slopes),
        ("delay_rise_s", rises),
        ("delay_fall_s", falls),
        ("out_lag_rise_s", values[f"out_rise_{MID_SCALE_SLOPE}"]),
        ("out_lag_fall_s", values[f"out_fall_{MID_SCALE_SLOPE}"]),
    ]
    notes = [
        f"VCM {values['vcm_v']:.6g} V",
        f"triangle thresholds {values['up_sweep_v']:.6g} V and {values['down_sweep_v']:.6g} V",
        f"static thresholds {values['up_static_v']:.6g} V and {values['down_static_v']:.6g} V",
        f"IFB in the quantizer rig {values['i_fb_rig_a']:.6g} A",
    ]
    return model, notes, (frequency, density), (carrier, duty)


def format_value(value):
    if isinstance(value, list):
        return " ".join(f"{item:.6g}" for item in value)
    return f"{value:.6g}"


def write_outputs(folder, model, notes, spectrum, transistor):
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    with open(os.path.join(folder, PARAMETER_FILE), "w") as out:
        out.write(f"# loop model parameters at {corner}, from block runs on the netlist that signoff gives\n")
        for note in notes:
            out.write(f"# {note}\n")
        for name, value in model:
            out.write(f"{name} = {format_value(value)}\n")
    with open(os.path.join(folder, NOISE_FILE), "w") as out:
        out.write("# frequency_hz density_a_per_rthz\n")
        for frequency, density in zip(*spectrum):
            out.write(f"{frequency:.6e} {density:.6e}\n")
    carrier, duty = transistor
    with open(os.path.join(folder, TRANSISTOR_FILE), "w") as out:
        out.write(f"fc_hz = {carrier:.6g}\n")
        out.write(f"duty = {duty:.6g}\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name in (PARAMETER_FILE, NOISE_FILE, TRANSISTOR_FILE):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    try:
        model, notes, spectrum, transistor = parameters(folder)
    except MeasureError as error:
        sys.exit(f"model_params: {error}")
    write_outputs(folder, model, notes, spectrum, transistor)
    for name, value in model:
        print(f"model_params: {name} = {format_value(value)}", file=sys.stderr)
    print(f"model_params: transistor fc_hz = {transistor[0]:.6g}, duty = {transistor[1]:.6g}", file=sys.stderr)


if __name__ == "__main__":
    main()
