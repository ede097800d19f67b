"""Stall, double-edge, first-interval and duty figures of the hyschange bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, duty_cycle, edge_train, read_columns, read_scalar, run_folder, run_post  # noqa: E402

FEEDBACK_CURRENT = 2e-6
MERGE = 50e-9  # pins moving within this of each other make one code step
SETTLED = 3  # last intervals of a kind in a segment that make its settled interval
AT_ONCE = 30e-9  # an edge this soon after a step down is the quantizer acting at once


def code_steps(time, hys1, hys0, vdd):
    """Segment bounds (record start, each code step, record end) and the code held in each segment."""
    half = vdd / 2
    moves = np.sort(np.concatenate([crossings(time, pin, half, sign) for pin in (hys1, hys0) for sign in (+1, -1)]))
    steps = []
    for instant in moves:
        if not steps or instant - steps[-1] > MERGE:
            steps.append(instant)
    if len(steps) == 0:
        raise MeasureError("the hysteresis pins never move")

    bounds = np.array([time[0]] + steps + [time[-1]])
    codes = []
    for start, stop in zip(bounds, bounds[1:]):
        middle = np.searchsorted(time, (start + stop) / 2)
        codes.append(f"{int(hys1[middle] > half)}{int(hys0[middle] > half)}")
    for before, after in zip(codes, codes[1:]):
        if before == after:
            raise MeasureError(f"a pin moved but the code stayed {before}")
    return bounds, codes


def step_intervals(edges, step, stop):
    """OUT intervals that end after a code step and up to stop, and the open gap from the last edge to stop.

    The first interval begins at the last edge before the step, so it spans the step.
    """
    before = edges[edges <= step]
    if len(before) == 0:
        raise MeasureError(f"no OUT edge before the code step at {step:.4g} s")
    after = edges[(edges > step) & (edges <= stop)]
    closed = np.diff(np.concatenate([before[-1:], after]))
    return closed, stop - np.concatenate([before[-1:], after])[-1]


def first_interval_error(edges, kinds, step, stop, lower):
    """|first whole interval after the first edge at the new code / settled interval of its kind - 1|.

    The interval that spans the step is left out, since it lies between the old and new
    half-periods even when the step is clean. On a step that lowers IH, an edge within
    AT_ONCE of the step is the quantizer acting on VINT already past the new threshold,
    not at it, so the interval after that edge is left out too. The settled interval of
    a kind (OUT high after a rising edge, low after a falling one) is the mean of the
    last SETTLED of that kind before stop.
    """
    inside = (edges > step) & (edges <= stop)
    times, marks = edges[inside], kinds[inside]
    if lower and len(times) and times[0] - step <= AT_ONCE:
        times, marks = times[1:], marks[1:]
    if len(times) < 2:
        raise MeasureError(f"no whole OUT interval after the code step at {step:.4g} s")
    first = times[1] - times[0]
    same = np.diff(times)[marks[:-1] == marks[0]]
    if len(same) < SETTLED + 1:
        raise MeasureError(f"only {len(same)} intervals of a kind after the code step at {step:.4g} s, "
                           f"{SETTLED + 1} needed")
    return abs(first / np.mean(same[-SETTLED:]) - 1)


def hysteresis_figures(time, out, hys1, hys0, vdd, iin):
    bounds, codes = code_steps(time, hys1, hys0, vdd)
    edges, kinds = edge_train(time, out, vdd)

    # SETTLED CARRIER OF EACH SEGMENT
    halves, duties = [], []
    for code, start, stop in zip(codes, bounds, bounds[1:]):
        try:
            duty, frequency, _, _ = duty_cycle(time, out, vdd, cycles=None, start=start, stop=stop)
        except MeasureError as error:
            raise MeasureError(f"code {code} from {start:.4g} s: {error}") from None
        halves.append(0.5 / frequency)
        duties.append(duty)

    # EVERY STEP
    # No legitimate interval after a step outlasts the longer settled half-period of the
    # two codes: the interval that spans a step down can be a whole old one, and the
    # next runs from past the new threshold to the other, (H_old + H_new)/2 at most.
    # Nor is any shorter than the shorter of the two, so a ratio under 1 is an early edge.
    stall, shortest, early, first = 0.0, np.inf, np.inf, 0.0
    for index in range(1, len(codes)):
        closed, gap = step_intervals(edges, bounds[index], bounds[index + 1])
        stall = max(stall, max(closed.max(), gap) / max(halves[index - 1], halves[index]))
        shortest = min(shortest, closed.min())
        early = min(early, closed.min() / min(halves[index - 1], halves[index]))
        lower = int(codes[index], 2) < int(codes[index - 1], 2)
        first = max(first, first_interval_error(edges, kinds, bounds[index], bounds[index + 1], lower))

    lines = []
    for code in sorted(set(codes)):
        mine = [index for index, held in enumerate(codes) if held == code]
        worst = max(mine, key=lambda index: abs(duties[index] - iin / FEEDBACK_CURRENT))
        lines += [(f"half_{code}_us", 1e6 * np.mean([halves[index] for index in mine])),
                  (f"duty_{code}_pct", 100 * duties[worst])]
    error = max(abs(duty - iin / FEEDBACK_CURRENT) for duty in duties)
    return lines + [("duty_err_pct", 100 * error), ("stall_ratio", stall), ("pulse_min_ns", 1e9 * shortest),
                    ("pulse_ratio", early), ("first_err_pct", 100 * first)]


def figures():
    folder, vdd = run_folder()
    iin = read_scalar(os.path.join(folder, "hyschange_iin.txt"))
    wave = read_columns(os.path.join(folder, "hyschange.txt"), ["out", "hys1", "hys0"])
    return hysteresis_figures(wave["time"], wave["out"], wave["hys1"], wave["hys0"], vdd, iin)


if __name__ == "__main__":
    run_post("hyschange", figures)
