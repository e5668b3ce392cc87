"""Pair spacing, settling and overshoot of the duty corrector through clock duty steps."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import lo
from measure.spectrum import MeasurementError

COLUMNS = ("time", "rst_n", "ckp", "ckn") + lo.LINES

# The pair spacing budget in degrees of the IF, which a settled loop must hold
BUDGET = 0.2

# The settled spacing is the mean over this many clock periods at the end of each segment
SETTLED = 8

# Clock periods from the reset release to the counter's first full state
START = 4


def read_table(path):
    return lo.read_table(path, COLUMNS)


def spacing_series(table, fif, begin=0.0):
    """Times of the lo0 crossings and the error of pairs 45, 90 and 135 at each, in degrees of the IF.

    A pair with no single crossing of the same sense within 1/16 of a period of its ideal time
    fails the measurement, as its counter is off its sequence."""
    period = 1 / fif
    reference, senses = lo.pair_crossings(table, 0)
    inside = (reference >= begin) & (reference + 7 * period / 16 < table["time"][-1])
    reference, senses = reference[inside], senses[inside]
    if len(reference) < 4:
        raise MeasurementError(f"pair lo0 crosses only {len(reference)} times")
    errors = np.zeros((len(reference), 3))
    for k in range(1, 4):
        times, kinds = lo.pair_crossings(table, k)
        for row, (at, sense) in enumerate(zip(reference, senses)):
            ideal = at + k * period / 8
            near = times[(kinds == sense) & (np.abs(times - ideal) < period / 16)]
            if len(near) != 1:
                raise MeasurementError(f"pair {lo.PAIRS[k]} has {len(near)} crossings near {ideal * 1e9:.4f} ns")
            errors[row, k - 1] = (near[0] - ideal) * 360 * fif
    return reference, errors


def segment(reference, errors, start, end, fif):
    """Settled error, clock periods to settle and overshoot of one duty segment [start, end).

    The duty moves pairs 45 and 135, so the loop is judged on the worse of the two. The loop has
    settled from the last sample outside the budget on, and never if the last sample is outside.
    The overshoot is the largest error of the opposite sign to the largest in the segment's first
    SETTLED periods, which the step leaves before the loop acts."""
    clock = 1 / (4 * fif)
    # a pair crossing up to 3/8 of a period after its lo0 reference may already follow the next step
    inside = (reference >= start) & (reference < end - 2 * clock)
    if np.sum(inside) < SETTLED:
        raise MeasurementError(f"segment from {start * 1e9:.3f} ns holds only {np.sum(inside)} LO crossings")
    times, values = reference[inside], errors[inside]
    moving = values[:, [0, 2]]
    worst = moving[np.arange(len(moving)), np.argmax(np.abs(moving), axis=1)]

    tail = times >= end - (SETTLED + 2) * clock
    settled = float(np.max(np.abs(np.mean(values[tail], axis=0))))

    outside = np.nonzero(np.abs(worst) > BUDGET)[0]
    if len(outside) and outside[-1] == len(worst) - 1:
        cycles = math.inf
    else:
        cycles = 0.0 if not len(outside) else (times[outside[-1] + 1] - start) / clock

    early = worst[times < start + SETTLED * clock]
    first = np.sign(early[np.argmax(np.abs(early))]) if len(early) else 0.0
    overshoot = float(max(0.0, np.max(-first * worst))) if first else float(np.max(np.abs(worst)))
    return settled, cycles, overshoot


def measure(table, fif, nseg, release, count=2):
    """Worst settled spacing error, cycles to settle and overshoot over the duty segments.

    The bench starts its clock half a period in and steps the duty every nseg periods after that,
    count times. The first segment runs from the reset release, the others from their duty steps."""
    if not (math.isfinite(fif) and fif > 0):
        raise MeasurementError(f"IF of {fif} Hz is not a positive frequency")
    if nseg < 2 * SETTLED:
        raise MeasurementError(f"segments of {nseg} clock periods are too short to settle and average")
    clock = 1 / (4 * fif)
    end = table["time"][-1]
    steps = [(0.5 + k * nseg) * clock for k in range(1, int((end / clock - 0.5) / nseg) + 1)]
    # the counter starts two clk_p edges after the release, so its first crossings are skipped
    begin = release + START * clock
    bounds = [begin] + [step for step in steps if begin < step < end - SETTLED * clock] + [end]
    if len(bounds) != count + 2:
        raise MeasurementError(f"the run holds {len(bounds) - 2} duty steps, not {count}")

    reference, errors = spacing_series(table, fif, begin)
    results = [segment(reference, errors, a, b, fif) for a, b in zip(bounds[:-1], bounds[1:])]
    settled = max(result[0] for result in results)
    return {
        "spacing_err_deg": settled,
        "settle_cycles": max(result[1] for result in results),
        "overshoot_deg": max(result[2] for result in results),
        "residual_duty_pct": settled / 90 * 100,
    }


def release_time(table):
    vdd = lo.supply(table)
    rises, _ = lo.reset_events(table, vdd)
    if len(rises) != 1:
        raise MeasurementError(f"rst_n must rise once, not {len(rises)} times")
    return float(rises[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.lo_duty", description=__doc__)
    parser.add_argument("--fif", type=float, required=True, help="IF in Hz, a quarter of the clock")
    parser.add_argument("--nseg", type=int, required=True, help="clock periods between duty steps")
    parser.add_argument("--steps", type=int, required=True, help="duty steps in the run")
    parser.add_argument("--dir", help="run folder holding the table, by default $SIGNOFF_DIR")
    parser.add_argument("--table", default="lo_duty.txt")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no input: give --dir or set SIGNOFF_DIR")
        table = read_table(Path(folder) / args.table)
        figures = measure(table, args.fif, args.nseg, release_time(table), args.steps)
    except MeasurementError as error:
        print(f"measure.lo_duty: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
