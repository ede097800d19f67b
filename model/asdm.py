"""Edge-to-edge model of the asynchronous sigma-delta loop, with its spectrum."""

import math
import warnings
from dataclasses import dataclass, field

import numpy as np

FULL_SCALE = 2e-6  # input range, A
SCALAR_KEYS = ("c_int_f", "c_pd_f", "v_hyst_v", "i_fb_a", "q_switch_c", "ota_gain", "ota_ugf_hz",
               "noise_rms_a", "out_lag_rise_s", "out_lag_fall_s")
LIST_KEYS = ("delay_slope_v_per_s", "delay_rise_s", "delay_fall_s")
ADVANCE_LIMIT = 0.5e-3  # most that a negative delay may pull a threshold ahead, slope times delay, V
POSITIVE_KEYS = ("c_int_f", "c_pd_f", "v_hyst_v", "i_fb_a", "ota_gain", "ota_ugf_hz", "noise_rms_a",
                 "delay_slope_v_per_s")


class ParameterError(ValueError):
    """A parameter file or spectrum that the model cannot use."""


@dataclass
class Parameters:
    c_int: float                   # integrating capacitor, F
    v_hyst: float                  # quantizer hysteresis on VINT, V
    i_fb: float                    # feedback current, A
    c_pd: float = 0.0              # photodiode on the virtual ground, F
    q_switch: float = 0.0          # net switch charge into X per cycle, C
    ota_gain: float = math.inf     # integrator loop's DC gain, V/V
    ota_ugf: float = math.inf      # integrator loop's unity-gain frequency, Hz
    delay_slope: tuple = (1.0,)    # VINT slopes at which the delays were taken, V/s
    delay_rise: tuple = (0.0,)     # VINT up through the upper threshold to IFB on, s
    delay_fall: tuple = (0.0,)     # VINT down through the lower threshold to IFB off, s
    out_lag_rise: float = 0.0      # IFB on to OUT rising, s
    out_lag_fall: float = 0.0      # IFB off to OUT falling, s
    noise_rms: float = 0.0         # input-referred noise in the band of the spectrum below, A rms
    noise_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(0))

    @property
    def c_effective(self):
        """C + (C + Cpd)/A: the OTA's finite gain leaves X moving by VINT/A."""
        return self.c_int + (self.c_int + self.c_pd) / self.ota_gain

    @property
    def lag(self):
        """Integrator lag 1/(beta 2 pi GBW), with beta GBW the loop's unity-gain frequency."""
        return 1.0 / (2 * math.pi * self.ota_ugf)

    def delay(self, rising, slope):
        """Quantizer and steer delay at a VINT slope, log-interpolated between the block runs."""
        table = self.delay_rise if rising else self.delay_fall
        return float(np.interp(math.log(slope), np.log(self.delay_slope), table))


# PARAMETER FILES

def read_parameters(path, noise_path=None):
    """Parameters from a block run's `name = value` file and, optionally, its noise spectrum."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        if not equals or not name or not value.strip():
            raise ParameterError(f"{path}:{number}: not 'name = value': {line!r}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            numbers = [float(word) for word in value.split()]
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} is not a number: {value.strip()!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise ParameterError(f"{path}:{number}: {name} is not finite")
        values[name] = numbers

    missing = [name for name in SCALAR_KEYS + LIST_KEYS if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    for name in SCALAR_KEYS:
        if len(values[name]) != 1:
            raise ParameterError(f"{path}: {name} must be one value")
    lengths = {len(values[name]) for name in LIST_KEYS}
    if len(lengths) != 1 or lengths == {0}:
        raise ParameterError(f"{path}: {', '.join(LIST_KEYS)} must be lists of one length")
    for name in POSITIVE_KEYS:
        if min(values[name]) <= 0:
            raise ParameterError(f"{path}: {name} must be positive")
    if np.any(np.diff(values["delay_slope_v_per_s"]) <= 0):
        raise ParameterError(f"{path}: delay_slope_v_per_s must rise")
    slopes = np.array(values["delay_slope_v_per_s"])
    advance = -slopes * np.minimum(values["delay_rise_s"], values["delay_fall_s"])
    if np.any(advance > ADVANCE_LIMIT):
        raise ParameterError(f"{path}: a delay puts a threshold more than {ADVANCE_LIMIT * 1e3:.1f} mV ahead")

    scalar = {name: values[name][0] for name in SCALAR_KEYS}
    parameters = Parameters(
        c_int=scalar["c_int_f"], v_hyst=scalar["v_hyst_v"], i_fb=scalar["i_fb_a"], c_pd=scalar["c_pd_f"],
        q_switch=scalar["q_switch_c"], ota_gain=scalar["ota_gain"], ota_ugf=scalar["ota_ugf_hz"],
        delay_slope=tuple(values["delay_slope_v_per_s"]), delay_rise=tuple(values["delay_rise_s"]),
        delay_fall=tuple(values["delay_fall_s"]), out_lag_rise=scalar["out_lag_rise_s"],
        out_lag_fall=scalar["out_lag_fall_s"], noise_rms=scalar["noise_rms_a"])
    if noise_path is not None:
        parameters.noise_frequency, parameters.noise_density = read_noise(noise_path)
    return parameters


def read_noise(path):
    """Input-referred current density against frequency, two columns, rising frequency."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # an empty file warns, and is rejected below
            data = np.loadtxt(path, ndmin=2, comments="#")
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ParameterError(f"{path}: expected two columns and at least two rows")
    if not np.all(np.isfinite(data)) or np.any(data <= 0):
        raise ParameterError(f"{path}: frequencies and densities must be finite and positive")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ParameterError(f"{path}: frequency must rise")
    return data[:, 0], data[:, 1]


# INPUT

class Input:
    """Photocurrent: a level, an optional sine, and seeded noise shaped by the .noise spectrum.

    The noise is drawn on a grid of `step` seconds and held between grid points, so the
    charge it carries is exact between any two times.
    """

    def __init__(self, level, amplitude=0.0, frequency=0.0, parameters=None, duration=0.0, seed=1,
                 step=0.25e-6):
        self.level = level
        self.amplitude = amplitude
        self.omega = 2 * math.pi * frequency
        self.step = step
        self.noise = np.zeros(2)
        if parameters is not None and parameters.noise_frequency.size and duration > 0:
            self.noise = shaped_noise(parameters.noise_frequency, parameters.noise_density,
                                      int(math.ceil(duration / step)) + 2, step, seed)
        self.noise_charge = np.concatenate(([0.0], np.cumsum(self.noise) * step))

    def current(self, time):
        index = min(int(time / self.step), self.noise.size - 1)
        return self.level + self.amplitude * math.sin(self.omega * time) + self.noise[index]

    def charge(self, time):
        """Charge drawn from X since time zero."""
        charge = self.level * time
        if self.omega:
            charge += self.amplitude * (1 - math.cos(self.omega * time)) / self.omega
        index = min(int(time / self.step), self.noise.size - 1)
        return charge + self.noise_charge[index] + self.noise[index] * (time - index * self.step)


def shaped_noise(frequency, density, count, step, seed):
    """Gaussian noise whose one-sided density follows the spectrum, zero outside its range."""
    generator = np.random.default_rng(seed)
    bins = np.fft.rfftfreq(count, step)
    inside = (bins >= frequency[0]) & (bins <= frequency[-1])
    shape = np.zeros(bins.size)
    shape[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(density)))
    spectrum = (generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size)) / math.sqrt(2)
    # one-sided density S: each bin carries S^2 df of power
    spectrum *= shape * math.sqrt(bins[1] * count * count / 2) if bins.size > 1 else 0
    return np.fft.irfft(spectrum, count)


# LOOP

def run(parameters, source, duration):
    """Step the loop from edge to edge over `duration`.

    VINT is followed as u, relative to the middle of the two thresholds. With IFB off it
    rises at Iin/C; with IFB on it falls at (IFB - Iin)/C. Each threshold crossing turns
    IFB over after the quantizer's delay at that slope plus the integrator's lag, and
    u runs on in the old direction meanwhile. Returns the OUT edges (rises, falls), and
    fails if a ramp never reaches its threshold before `duration`.
    """
    p = parameters
    c = p.c_effective
    lag = p.lag
    upper, lower = p.v_hyst / 2, -p.v_hyst / 2
    time, u, feedback = 0.0, 0.0, False
    rises, falls = [], []

    while True:
        start, charge_start = time, source.charge(time)
        if not feedback:
            # u(t) = u + (Q(t) - Q(start))/C, up to the upper threshold
            target = c * (upper - u)
            crossing = _solve(lambda t: source.charge(t) - charge_start - target, source.current,
                              start, max(target, 0) / max(source.current(start), 1e-15))
        else:
            # u(t) = u - (IFB (t - start) - (Q(t) - Q(start)))/C, down to the lower threshold
            target = c * (u - lower)
            crossing = _solve(lambda t: p.i_fb * (t - start) - (source.charge(t) - charge_start) - target,
                              lambda t: p.i_fb - source.current(t),
                              start, max(target, 0) / max(p.i_fb - source.current(start), 1e-15))
        if crossing is None:
            # a ramp that never reaches its threshold would leave OUT flat for the rest
            raise ValueError(f"the loop stops at {time:.6g} s: the ramp never reaches its threshold")
        current = source.current(crossing)
        slope = (p.i_fb - current) / c if feedback else current / c
        switch = crossing + p.delay(not feedback, slope) + lag
        if switch <= start:
            raise ValueError(f"the loop turns at {switch:.6g} s, before its ramp began at {start:.6g} s")
        if switch > duration:
            break

        moved = (source.charge(switch) - charge_start) / c
        u = u + moved if not feedback else u - p.i_fb * (switch - start) / c + moved
        time = switch
        feedback = not feedback
        if feedback:
            u -= p.q_switch / c
            rises.append(switch + p.out_lag_rise)
        else:
            falls.append(switch + p.out_lag_fall)
    return np.array(rises), np.array(falls)


def _solve(function, derivative, start, guess):
    """Newton's method for the crossing after start; None if the ramp never gets there."""
    time = start + guess
    for _ in range(50):
        slope = derivative(time)
        if slope <= 0:
            return None
        step = function(time) / slope
        time -= step
        if time < start:
            time = start
        if abs(step) < 1e-15:
            return time
    return time if abs(function(time)) < 1e-21 else None


def carrier(rises, falls):
    """Mean carrier and duty over the whole periods between the first and last rise."""
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising edges: no carrier")
    first, last = rises[1], rises[-1]
    periods = rises.size - 2
    inside = falls[(falls > first) & (falls <= last)]
    high = np.sum(inside - rises[1:-1][:inside.size]) if inside.size == periods else math.nan
    return periods / (last - first), high / (last - first)


# SPECTRUM

def sampled(rises, falls, rate, duration):
    """OUT as 0 and 1, averaged exactly over each sample period (a box filter before sampling)."""
    count = int(round(duration * rate))
    grid = np.arange(count + 1) / rate
    edges = np.sort(np.concatenate((rises, falls)))
    levels = np.zeros(edges.size + 1)
    start_high = falls.size and (rises.size == 0 or falls[0] < rises[0])
    levels[0] = 1.0 if start_high else 0.0
    levels[1:] = np.where(np.isin(edges, rises), 1.0, 0.0)
    # time spent high up to each edge, then up to each grid point
    knots = np.concatenate(([0.0], edges, [max(duration, edges[-1] if edges.size else 0.0) + 1]))
    high = np.concatenate(([0.0], np.cumsum(levels * np.diff(knots))))
    within = np.interp(grid, knots, high)
    return np.diff(within) * rate


def sndr(samples, rate, tone_hz, band_hz, beta=20.0):
    """SNDR of a coherent tone in [0, band], and the spectrum in dB against a full-scale sine.

    A Kaiser window with beta 20 keeps its side lobes near -190 dB; its main lobe spans
    about 7 bins each side, which are taken as the tone and as DC.
    """
    count = samples.size
    window = np.kaiser(count, beta)
    spectrum = np.abs(np.fft.rfft(window * (samples - np.mean(samples)))) ** 2
    frequency = np.fft.rfftfreq(count, 1 / rate)
    resolution = frequency[1]
    lobe = int(math.ceil(math.sqrt(1 + (beta / math.pi) ** 2))) + 1
    tone = int(round(tone_hz / resolution))
    band = int(math.floor(band_hz / resolution))
    if tone - lobe <= lobe or tone + lobe > band:
        raise ValueError("the tone's main lobe must sit inside the band, clear of DC")
    signal = spectrum[tone - lobe:tone + lobe + 1].sum()
    rest = spectrum[lobe + 1:tone - lobe].sum() + spectrum[tone + lobe + 1:band + 1].sum()
    full_scale = (0.5 * window.sum() / 2) ** 2
    return 10 * math.log10(signal / rest), frequency, 10 * np.log10(spectrum / full_scale + 1e-30)
