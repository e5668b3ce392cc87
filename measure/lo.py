"""Counter sequence, pair spacing and supply current of the LO generator benches."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import spectrum
from measure.spectrum import MeasurementError

PAIRS = ("lo0", "lo45", "lo90", "lo135")
COLUMNS = ("time", "clk_p", "clk_n", "rst_n") + tuple(f"{pair}_{side}" for pair in PAIRS for side in ("p", "n")) + ("idd_lo",)

# States are written q0 q1 q2 q3, one bit per LO pair, in the order the counter steps through them
JOHNSON = ((0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1))

# Pairs 0 and 90 are launched by clk_p edges (+1), pairs 45 and 135 by clk_n edges (-1)
LAUNCH = (1, -1, 1, -1)

STEP_TOLERANCE = 1e-3
CLOCK_TOLERANCE = 0.02


# Input

def read_table(path):
    table = spectrum.read_table(path, COLUMNS)
    time = table["time"]
    if len(time) < 2:
        raise MeasurementError(f"{path} holds {len(time)} data rows, too few for a transient")

    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or np.max(np.abs(np.diff(time) - step)) > STEP_TOLERANCE * step:
        raise MeasurementError(f"{path} time axis is not uniform and increasing; linearize before wrdata")
    return table


# Waves

def crossings(time, wave, level=0.0):
    """Times where wave crosses level, linearly interpolated, with +1 or -1 for the direction."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    before, after = wave[index] - level, wave[index + 1] - level
    times = time[index] + (time[index + 1] - time[index]) * before / (before - after)
    return times, np.where(above[index + 1], 1, -1)


def pair_crossings(table, k):
    pair = PAIRS[k]
    return crossings(table["time"], table[f"{pair}_p"] - table[f"{pair}_n"])


def state_at(table, when):
    """Counter state read from the signs of the four LO pairs at each time in when."""
    time = table["time"]
    bits = [np.interp(when, time, table[f"{pair}_p"] - table[f"{pair}_n"]) > 0 for pair in PAIRS]
    return [tuple(int(bit[k]) for bit in bits) for k in range(len(when))]


def next_state(state, edge):
    q0, q1, q2, q3 = state
    if edge > 0:
        return (1 - q3, q1, q1, q3)
    return (q0, q0, q2, q2)


# Clock and clear

def clock_edges(table, fif):
    """Crossings of clk_p and clk_n, +1 for a clk_p edge; they must come every half clock period."""
    times, kinds = crossings(table["time"], table["clk_p"] - table["clk_n"])
    if len(times) < 4:
        raise MeasurementError(f"only {len(times)} clock edges in the run")
    half = 1 / (8 * fif)
    spacing = float(np.mean(np.diff(times)))
    if abs(spacing - half) > CLOCK_TOLERANCE * half or np.any(kinds[1:] == kinds[:-1]):
        raise MeasurementError(
            f"clock edges come every {spacing * 1e12:.2f} ps, not the {half * 1e12:.2f} ps of an IF of {fif:.6g} Hz")
    return times, kinds


def release_time(table):
    rst = table["rst_n"]
    high = float(np.max(rst))
    times, kinds = crossings(table["time"], rst, 0.5 * high)
    rising = times[kinds > 0]
    if rst[0] > 0.5 * high or not len(rising):
        raise MeasurementError("rst_n is never released in the reset run")
    return float(rising[0])


# Latency

def latency(table, edges, kinds, release, fif):
    """Delay from a clock edge to the LO pair crossing it launches.

    The part below a half clock period comes from every crossing after release, so a slow first
    edge does not bias it. The edge type that launches each pair fixes whether the whole half periods
    are odd or even, and the first rise of pair 0 after release, which the first clk_p edge after
    release should launch, fixes the rest. A counter that never moves reads zero, so its states are
    still sampled and counted as errors."""
    half = 1 / (8 * fif)
    after = edges > release
    edges, kinds = edges[after], kinds[after]
    if not np.any(kinds > 0):
        raise MeasurementError("no clk_p edge after reset release")

    events = []
    for k in range(len(PAIRS)):
        times, _ = pair_crossings(table, k)
        events += [(at, LAUNCH[k]) for at in times[times > edges[0]]]
    if not events:
        return 0.0
    times = np.array([at for at, _ in events])
    angle = 2 * np.pi * ((times - edges[0]) % half) / half
    fraction = (math.atan2(np.sin(angle).sum(), np.cos(angle).sum()) % (2 * np.pi)) * half / (2 * np.pi)

    votes = 0
    for at, launch in events:
        index = int(round((at - fraction - edges[0]) / half))
        if 0 <= index < len(kinds):
            votes += 1 if kinds[index] == launch else -1
    parity = 0 if votes >= 0 else 1

    first_p = edges[kinds > 0][0]
    times, senses = pair_crossings(table, 0)
    rises = times[(senses > 0) & (times > release)]
    estimate = (rises[0] - first_p - fraction) / half if len(rises) else 0.0
    whole = 2 * round((estimate - parity) / 2) + parity
    if whole < 0:
        whole = parity
    return fraction + whole * half


# Sequence

def sample_times(table, edges, delay, fif):
    """Middle of the settled window after each edge, for the edges whose window ends inside the run."""
    when = edges + delay + 1 / (16 * fif)
    keep = when < table["time"][-1]
    return when[keep], keep


def reset_errors(table, edges, kinds, release, delay, fif):
    after = edges > release
    when, keep = sample_times(table, edges[after], delay, fif)
    if not len(when):
        raise MeasurementError("the reset run ends before the first state after release can be read")
    expected = (0, 0, 0, 0)
    errors = 0
    for state, edge in zip(state_at(table, when), kinds[after][keep]):
        expected = next_state(expected, edge)
        errors += state != expected
    return errors


def forced_errors(table, edges, kinds, delay, fif):
    """Edges until the forced run holds a Johnson state, and the states off the sequence after that.

    A run that never reaches one counts every state after its start as an error."""
    when, keep = sample_times(table, edges, delay, fif)
    start = edges[0] + delay - 1 / (16 * fif)
    if start < table["time"][0] or len(when) < 3:
        raise MeasurementError("the forced run is too short to read its state before and after the first edges")
    states = state_at(table, np.concatenate(([start], when)))
    kinds = kinds[keep]

    joined = next((k for k, state in enumerate(states) if state in JOHNSON), None)
    if joined is None:
        return len(states) - 1, len(states) - 1
    expected = states[joined]
    errors = 0
    for state, edge in zip(states[joined + 1:], kinds[joined:]):
        expected = next_state(expected, edge)
        errors += state != expected
    return joined, errors


# Spacing and current

def spacing_errors(table, begin, fif):
    """Mean error of each pair's differential crossings against k x T_IF/8 after pair 0, in s."""
    period = 1 / fif
    reference, directions = pair_crossings(table, 0)
    inside = (reference > begin) & (reference + period / 2 < table["time"][-1])
    reference, directions = reference[inside], directions[inside]
    if len(reference) < 2:
        raise MeasurementError("pair lo0 has fewer than two crossings in the spacing window")

    errors = {}
    for k in range(1, len(PAIRS)):
        times, senses = pair_crossings(table, k)
        offsets = []
        for at, sense in zip(reference, directions):
            ideal = at + k * period / 8
            near = times[(senses == sense) & (np.abs(times - ideal) < period / 16)]
            if len(near) != 1:
                raise MeasurementError(f"pair {PAIRS[k]} has {len(near)} crossings near {ideal * 1e9:.4f} ns")
            offsets.append(near[0] - ideal)
        errors[PAIRS[k]] = float(np.mean(offsets))
    return errors


def mean_current(table, edges, begin, fif):
    """Mean idd_lo over the most whole IF periods that start at a clock edge after begin."""
    period = 1 / fif
    time, current = table["time"], table["idd_lo"]
    start = edges[edges >= begin]
    if not len(start):
        raise MeasurementError("no clock edge to start the supply current window on")
    periods = int((time[-1] - start[0]) / period)
    if periods < 1:
        raise MeasurementError("less than one whole IF period to average the supply current over")
    end = start[0] + periods * period
    inside = (time > start[0]) & (time < end)
    grid = np.concatenate(([start[0]], time[inside], [end]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (end - start[0]))


def measure(reset, forced, fif, settle=0.5):
    """Every figure that can be taken, and the reason for any that cannot.

    Unreadable clocks or a missing clear fail the whole measurement. A counter that runs wrongly still
    gives its sequence errors and current, and only the spacing can be missing."""
    if not (math.isfinite(fif) and fif > 0):
        raise MeasurementError(f"IF of {fif} Hz is not a positive frequency")

    edges, kinds = clock_edges(reset, fif)
    release = release_time(reset)
    delay = latency(reset, edges, kinds, release, fif)
    errors = reset_errors(reset, edges, kinds, release, delay, fif)

    if np.min(forced["rst_n"]) < 0.5 * np.max(forced["rst_n"]):
        raise MeasurementError("rst_n is not high throughout the forced run")
    forced_edges, forced_kinds = clock_edges(forced, fif)
    start_edges, late_errors = forced_errors(forced, forced_edges, forced_kinds, delay, fif)

    begin = release + settle / fif
    current = mean_current(reset, edges, begin, fif)
    if not current > 0:
        raise MeasurementError(f"mean supply current reads {current * 1e3:.4g} mA; idd_lo must be drawn from vdd")

    figures = {"sequence_errors": errors + late_errors, "start_edges": start_edges}
    problem = None
    try:
        spacing = spacing_errors(reset, begin, fif)
    except MeasurementError as error:
        problem = str(error)
    else:
        for pair in PAIRS[1:]:
            figures[f"spacing_err_{pair[2:]}_ps"] = spacing[pair] * 1e12
        figures["spacing_err_max_ps"] = max(abs(value) for value in spacing.values()) * 1e12
    figures["idd_lo_ma"] = current * 1e3
    return figures, problem


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.lo", description=__doc__)
    parser.add_argument("--fif", type=float, required=True, help="IF in Hz, a quarter of the clock")
    parser.add_argument("--dir", help="run folder holding the tables, by default $SIGNOFF_DIR")
    parser.add_argument("--reset", default="lo_reset.txt", help="table of the run from the clear")
    parser.add_argument("--forced", default="lo_forced.txt", help="table of the run from the forced state")
    parser.add_argument("--settle", type=float, default=0.5,
                        help="IF periods after release before the spacing and current windows open")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no input: give --dir or set SIGNOFF_DIR")
        reset = read_table(Path(folder) / args.reset)
        forced = read_table(Path(folder) / args.forced)
        figures, problem = measure(reset, forced, args.fif, args.settle)
    except MeasurementError as error:
        print(f"measure.lo: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if problem:
        print(f"measure.lo: no spacing figures: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
