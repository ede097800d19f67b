"""Waveform measurements shared by the modulator benches."""

import math
import os
import sys
import warnings

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


# POST SCRIPTS

def run_folder():
    """The folder of the run that signoff hands a post script, and the corner's supply."""
    return os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8"))


def run_post(bench, figures):
    """Print the bench's figures, or nothing and a non-zero exit when a measurement fails."""
    try:
        lines = figures()
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in lines:
        print(f"{name} = {value:.6g}")


# WAVEFORM FILES

def read_columns(path, names):
    """Read an ngspice wrdata file into {name: array}; every column pair is (time, value)."""
    data = _load(path)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def _load(path):
    # An empty file gives a warning and no rows; the callers reject it.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            return np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasureError(f"cannot read {path}: {error}") from None


def read_scalar(path):
    """The value of a constant vector that ngspice's wrdata wrote, one row or a whole scale."""
    data = _load(path)
    if data.shape[0] < 1 or data.shape[1] != 2 or not np.all(np.isfinite(data[:, 1])):
        raise MeasureError(f"{path} does not hold one finite value")
    if np.ptp(data[:, 1]) > 1e-9 * abs(data[0, 1]):
        raise MeasureError(f"{path} holds more than one value")
    return float(data[0, 1])


# EDGES

def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), linearly interpolated."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled_start(rises, tolerance=0.005, count=3):
    """Index of the first rising edge after which `count` successive periods agree within tolerance."""
    periods = np.diff(rises)
    for start in range(len(periods) - count + 1):
        window = periods[start:start + count]
        if window.max() / window.min() - 1 <= tolerance:
            return start
    raise MeasureError(f"no {count} successive periods agree within {tolerance:.1%} ({len(periods)} periods)")


def duty_cycle(time, out, vdd, cycles=3, tolerance=0.005, start=None, stop=None):
    """Duty cycle and carrier of OUT over whole periods after the loop has settled.

    Only edges between start and stop count. cycles=None takes every whole period
    there after settling. Returns (duty, frequency, first_rise, last_rise).
    """
    half = vdd / 2
    rises = crossings(time, out, half, +1)
    falls = crossings(time, out, half, -1)
    if start is not None:
        rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises <= stop]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges of OUT in the window")
    first_index = settled_start(rises, tolerance)
    if cycles is None:
        cycles = len(rises) - 1 - first_index
    if cycles < 1 or first_index + cycles >= len(rises):
        raise MeasureError(f"only {len(rises) - first_index - 1} whole periods after settling, {cycles} needed")
    first, last = rises[first_index], rises[first_index + cycles]
    high = 0.0
    for rise in rises[first_index:first_index + cycles]:
        after = falls[falls > rise]
        if len(after) == 0:
            raise MeasureError("OUT never falls after a rising edge")
        high += after[0] - rise
    return high / (last - first), cycles / (last - first), first, last


def settling_time(time, out, vdd, tolerance=0.10, final_periods=3):
    """Time from zero until every later carrier period lies within tolerance of the final one."""
    rises = crossings(time, out, vdd / 2, +1)
    periods = np.diff(rises)
    if len(periods) < final_periods + 2:
        raise MeasureError(f"{len(periods)} carrier periods in the record, {final_periods + 2} needed")
    final = np.mean(periods[-final_periods:])
    if np.max(periods[-final_periods:]) / np.min(periods[-final_periods:]) - 1 > tolerance / 2:
        raise MeasureError("the carrier is still moving at the end of the record")
    outside = np.nonzero(np.abs(periods / final - 1) > tolerance)[0]
    return float(rises[0] if len(outside) == 0 else rises[outside[-1] + 1])


# EDGE SKEW FROM THE INTEGRATOR'S KINKS

def _line(time, value):
    slope, intercept = np.polyfit(time, value, 1)
    return slope, intercept


def ramp_fit(time, value, start, stop, trim=0.2):
    """Straight-line fit of the middle of one ramp of VINT between two switching instants."""
    span = stop - start
    inside = (time > start + trim * span) & (time < stop - trim * span)
    if inside.sum() < 4:
        raise MeasureError(f"too few points on the ramp from {start:.4g} s to {stop:.4g} s")
    return _line(time[inside], value[inside])


def kink(first, second):
    """Time where two fitted ramps meet."""
    (slope1, intercept1), (slope2, intercept2) = first, second
    if math.isclose(slope1, slope2, rel_tol=1e-3) or slope1 * slope2 > 0:
        raise MeasureError("adjacent ramps do not change direction, so there is no kink")
    return (intercept2 - intercept1) / (slope1 - slope2)


def edge_skew(time, out, vint, vdd, first, last):
    """OUT's rise-to-fall delay difference less the feedback current's, in seconds.

    The feedback current switches where VINT's slope changes: on at each OUT rise
    (VINT turns from rising to falling), off at each OUT fall. The instants come
    from line fits of the ramps on either side, so only voltages are needed.
    """
    half = vdd / 2
    rises = crossings(time, out, half, +1)
    falls = crossings(time, out, half, -1)
    rises = rises[(rises >= first) & (rises <= last)]
    edges = sorted([(t, +1) for t in rises] + [(t, -1) for t in falls[(falls > rises[0]) & (falls < rises[-1])]])
    if len(edges) < 5:
        raise MeasureError(f"{len(edges)} OUT edges in the window, at least 5 needed")
    for (_, kind_a), (_, kind_b) in zip(edges, edges[1:]):
        if kind_a == kind_b:
            raise MeasureError("two OUT edges of the same kind in a row")
    ramps = [ramp_fit(time, vint, t0, t1) for (t0, _), (t1, _) in zip(edges, edges[1:])]
    on_delays, off_delays = [], []
    for index in range(1, len(edges) - 1):
        t_out, kind_out = edges[index]
        t_switch = kink(ramps[index - 1], ramps[index])
        (on_delays if kind_out > 0 else off_delays).append(t_switch - t_out)
    if not on_delays or not off_delays:
        raise MeasureError("the window holds no kink of one kind")
    # Positive when OUT's rising edge lags the current's switching more than its falling edge does
    return float(np.mean(off_delays) - np.mean(on_delays))


# LINEARITY

def endpoint_fit(inputs, duties):
    """INL of an endpoint line, its offset and its gain error, all in % of full scale.

    inputs and duties are fractions of full scale (Iin / Ifb and the duty cycle).
    """
    inputs, duties = np.asarray(inputs, float), np.asarray(duties, float)
    if len(inputs) < 3 or len(inputs) != len(duties):
        raise MeasureError("the endpoint fit needs at least three levels, one duty cycle each")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(duties)):
        raise MeasureError("a level or duty cycle is not finite")
    order = np.argsort(inputs)
    inputs, duties = inputs[order], duties[order]
    if inputs[0] == inputs[-1]:
        raise MeasureError("the levels span no range")
    slope = (duties[-1] - duties[0]) / (inputs[-1] - inputs[0])
    offset = duties[0] - slope * inputs[0]
    error = duties - (offset + slope * inputs)
    return 100 * float(np.max(np.abs(error))), 100 * float(offset), 100 * float(slope - 1)


# MODE CHANGES

def edge_train(time, out, vdd, start=None, stop=None):
    """OUT's edges at VDD/2 between start and stop, in time order, as (times, kinds) with +1 rising and -1 falling."""
    half = vdd / 2
    rises = crossings(time, out, half, +1)
    falls = crossings(time, out, half, -1)
    times = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(len(rises), int), -np.ones(len(falls), int)])
    inside = np.ones(len(times), bool)
    if start is not None:
        inside &= times > start
    if stop is not None:
        inside &= times <= stop
    order = np.argsort(times[inside], kind="stable")
    return times[inside][order], kinds[inside][order]


def resettle_time(time, out, vdd, start, tolerance=0.005, duty_tolerance=0.002, count=3):
    """Time from start to the first OUT edge after which every whole period is that of the settled loop.

    The settled period and duty are the means of the last `count` periods between rising
    edges, which must agree within tolerance. A period may begin on either edge. From the
    edge returned on, every period lies within tolerance of the settled one and its duty
    within duty_tolerance (a fraction of full scale) of the settled duty, and at least
    `count` periods follow. Returns (resettle, period, duty).
    """
    edges, kinds = edge_train(time, out, vdd, start=start)
    if len(edges) < 2 * count + 3:
        raise MeasureError(f"{len(edges)} OUT edges after {start:.4g} s, at least {2 * count + 3} needed")
    periods = edges[2:] - edges[:-2]
    high = np.where(kinds[:-2] > 0, edges[1:-1] - edges[:-2], edges[2:] - edges[1:-1])
    duties = high / periods

    rising = np.nonzero(kinds[:-2] > 0)[0][-count:]
    final = periods[rising]
    if final.max() / final.min() - 1 > tolerance:
        raise MeasureError("the carrier is still moving at the end of the record")
    period, duty = float(final.mean()), float(high[rising].sum() / final.sum())

    good = (np.abs(periods / period - 1) <= tolerance) & (np.abs(duties - duty) <= duty_tolerance)
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(periods) - first < count:
        raise MeasureError(f"only {len(periods) - first} settled periods at the end of the record, {count} needed")
    return float(edges[first] - start), period, duty


def slow_cycle(time, out, vdd, tolerance, count=2):
    """Duty cycle and carrier over `count` whole periods between falling edges, for a carrier too slow for duty_cycle.

    A falling edge ends the short high pulse of a carrier near zero input, so the
    periods counted from it hold the whole slow ramp. The first `count` successive
    periods that agree within tolerance are taken. Returns (duty, frequency, first_fall,
    last_fall, spread), spread being the periods' max/min - 1.
    """
    half = vdd / 2
    falls = crossings(time, out, half, -1)
    rises = crossings(time, out, half, +1)
    if len(falls) < count + 1:
        raise MeasureError(f"{len(falls)} falling edges of OUT, at least {count + 1} needed")
    first_index = settled_start(falls, tolerance, count)
    window = falls[first_index:first_index + count + 1]
    high = sum(fall - rises[rises < fall][-1] for fall in window[1:])
    periods = np.diff(window)
    return high / (window[-1] - window[0]), count / (window[-1] - window[0]), window[0], window[-1], periods.max() / periods.min() - 1
