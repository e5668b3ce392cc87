"""Counter sequence, start, pair spacing and supply current of the LO generator benches."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import spectrum
from measure.spectrum import MeasurementError

PAIRS = ("lo0", "lo45", "lo90", "lo135")
LINES = tuple(f"{pair}_{side}" for pair in PAIRS for side in ("p", "n"))
COLUMNS = ("time", "rst_n", "ckp", "ckn") + LINES + ("idd",)

# States are written q0 q1 q2 q3, one bit per LO pair, in the order the counter steps through them
JOHNSON = ((0, 0, 0, 0), (1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1))
CLEAR = (0, 0, 0, 0)
FIRST = (1, 0, 0, 0)

# Pairs 0 and 90 are launched by clk_p edges (+1), pairs 45 and 135 by clk_n edges (-1)
LAUNCH = (1, -1, 1, -1)

# A line is on a rail within this fraction of vdd of it
RAIL = 0.15

# Edges come every half period, within CLOCK_TOLERANCE on average and EDGE_TOLERANCE each; a gap
# of more than STOP periods is a stopped clock
CLOCK_TOLERANCE = 0.02
EDGE_TOLERANCE = 0.15
STOP = 4

# A line that crosses mid-rail three times within this fraction of an IF period crosses once too often
CROSSING_WINDOW = 0.85

# The synchroniser samples rst_n on a clk_p edge and the counter starts on the next clk_p edge but
# one. A release that reaches mid-rail within this time plus its own 10 to 90% rise of a clk_p edge
# may be taken by either side of it, so the start may come a period earlier or later.
SETUP = 0.15e-9

# Edges the counter may take to join its sequence from the forced state
JOIN_EDGES = 2


# Input

def read_table(path, columns=COLUMNS):
    table = spectrum.read_table(path, columns)
    step = np.diff(table["time"])
    if len(step) < 1:
        raise MeasurementError(f"{path} holds {len(step) + 1} data rows, too few for a transient")
    if np.any(step < 0):
        raise MeasurementError(f"{path} time axis runs backwards")

    # ngspice can write a time point twice; one row of each is kept
    keep = np.concatenate((step > 0, [True]))
    return {name: values[keep] for name, values in table.items()}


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


def supply(table):
    """vdd, the level that rst_n is driven to."""
    vdd = float(np.max(table["rst_n"]))
    if not vdd > 0:
        raise MeasurementError("rst_n never rises, so the supply cannot be read from it")
    return vdd


def read_state(table, when, vdd):
    """State at each time in when, and whether every pair then sits on the rails, one line high."""
    time = table["time"]
    low, high = RAIL * vdd, (1 - RAIL) * vdd
    bits, clean = [], np.ones(len(when), dtype=bool)
    for pair in PAIRS:
        plus = np.interp(when, time, table[f"{pair}_p"])
        minus = np.interp(when, time, table[f"{pair}_n"])
        bits.append(plus > minus)
        clean &= ((plus > high) & (minus < low)) | ((plus < low) & (minus > high))
    return [tuple(int(bit[k]) for bit in bits) for k in range(len(when))], clean


def next_state(state, edge):
    q0, q1, q2, q3 = state
    if edge > 0:
        return (1 - q3, q1, q1, q3)
    return (q0, q0, q2, q2)


def both_high(table, start, end, vdd):
    """Number of spells in [start, end) in which some pair has both lines high."""
    time = table["time"]
    inside = (time >= start) & (time < end)
    high = (1 - RAIL) * vdd
    spells = 0
    for pair in PAIRS:
        both = (table[f"{pair}_p"][inside] > high) & (table[f"{pair}_n"][inside] > high)
        spells += int(np.sum(both[1:] & ~both[:-1])) + int(both[0]) if len(both) else 0
    return spells


def extra_crossings(table, start, end, vdd, fif):
    """Number of times a line crosses mid-rail three times within less than an IF period in [start, end)."""
    time = table["time"]
    count = 0
    for line in LINES:
        times, _ = crossings(time, table[line], vdd / 2)
        times = times[(times >= start) & (times < end)]
        count += int(np.sum(times[2:] - times[:-2] < CROSSING_WINDOW / fif))
    return count


# Clock and reset

def clock_edges(table, fif):
    """Crossings of ckp and ckn, +1 for a clk_p edge, and the index of the first edge after each stop.

    Edges must alternate and come every half clock period, except across a stop."""
    times, kinds = crossings(table["time"], table["ckp"] - table["ckn"])
    if len(times) < 8:
        raise MeasurementError(f"only {len(times)} clock edges in the run")
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasurementError("two clock edges of one kind follow each other")
    half = 1 / (8 * fif)
    spacing = np.diff(times)
    stopped = spacing > STOP * 2 * half
    running = spacing[~stopped]
    if abs(float(np.mean(running)) - half) > CLOCK_TOLERANCE * half:
        raise MeasurementError(
            f"clock edges come every {np.mean(running) * 1e12:.2f} ps, not the {half * 1e12:.2f} ps of an IF of {fif:.6g} Hz")
    if np.any(np.abs(running - half) > EDGE_TOLERANCE * half):
        raise MeasurementError("clock edge spacing strays from a half period while the clock runs")
    return times, kinds, np.nonzero(stopped)[0] + 1


def rise_time(table, release, vdd):
    """10 to 90% rise of rst_n about the release at mid-rail."""
    time = table["time"]
    low, _ = crossings(time, table["rst_n"], 0.1 * vdd)
    high, _ = crossings(time, table["rst_n"], 0.9 * vdd)
    low, high = low[low <= release], high[high >= release]
    if not len(low) or not len(high):
        raise MeasurementError(f"rst_n does not rise from rail to rail at {release * 1e9:.4f} ns")
    return float(high[0] - low[-1])


def reset_events(table, vdd):
    """Times where rst_n rises and falls through half the supply."""
    times, kinds = crossings(table["time"], table["rst_n"], vdd / 2)
    return times[kinds > 0], times[kinds < 0]


# Latency

def latency(table, edges, kinds, begin, end, fif):
    """Delay from a clock edge to the LO pair crossing it launches, from the crossings in [begin, end).

    The part below a half period is the circular mean of every crossing's offset from the edges. The
    edge kind that launches each pair decides whether a whole half period is added, so the delay is
    taken as less than one clock period: a flip-flop and a driver after the receiver's edge. A counter
    that never moves reads zero, so that its states are still read and counted."""
    half = 1 / (8 * fif)
    events = []
    for k in range(len(PAIRS)):
        times, _ = pair_crossings(table, k)
        events += [(at, LAUNCH[k]) for at in times[(times >= begin) & (times < end)]]
    if not events:
        return 0.0
    times = np.array([at for at, _ in events])
    reference = edges[0]
    angle = 2 * np.pi * ((times - reference) % half) / half
    fraction = (math.atan2(np.sin(angle).sum(), np.cos(angle).sum()) % (2 * np.pi)) * half / (2 * np.pi)

    votes = 0
    for at, launch in events:
        index = int(np.searchsorted(edges, at - fraction + half / 2)) - 1
        if 0 <= index < len(kinds):
            votes += 1 if kinds[index] == launch else -1
    return fraction + (0 if votes >= 0 else half)


# Sequence

def forced_errors(table, edges, kinds, end, delay, fif, vdd):
    """Edges until the forced run holds a Johnson state, and the errors counted in it.

    States are read a quarter period after each edge's LO crossings, and the first one before any
    edge has reached the LO. States after the join must follow the counter's own steps, and a join
    later than JOIN_EDGES counts the extra states as errors too."""
    quarter = 1 / (16 * fif)
    before = edges[0] + delay - quarter
    use = edges + delay + quarter < end
    if before < table["time"][0] or np.sum(use) < JOIN_EDGES + 4:
        raise MeasurementError("the forced run is too short to read its state before and after the first edges")
    when = np.concatenate(([before], edges[use] + delay + quarter))
    states, clean = read_state(table, when, vdd)
    steps = kinds[use]

    good = [state in JOHNSON and ok for state, ok in zip(states, clean)]
    joined = next((k for k, ok in enumerate(good) if ok), None)
    if joined is None:
        return len(states) - 1, len(states) - 1, None
    errors = max(0, joined - JOIN_EDGES)
    joined_at = when[joined]
    expected = states[joined]
    for state, ok, edge in zip(states[joined + 1:], clean[joined + 1:], steps[joined:]):
        expected = next_state(expected, edge)
        errors += state != expected or not ok
    return joined, errors, joined_at


def release_errors(table, edges, kinds, release, end, stops, delay, fif, vdd):
    """Errors after one release of rst_n, up to end: the next assertion or the end of the run.

    The counter must read 0000 at the release and on until its start, start with 1000 on the second
    clk_p edge after the release (or the first or third, for a release just after or before a clk_p
    edge), and then follow its sequence, also across any stop of the clock, where it must hold its
    state."""
    quarter = 1 / (16 * fif)
    after = np.nonzero(edges > release)[0]
    after = after[edges[after] + delay + quarter < end]
    rises = after[kinds[after] > 0]
    window = SETUP + rise_time(table, release, vdd)
    latest = 2 if len(rises) and edges[rises[0]] - release < window else 1
    if len(rises) <= latest or rises[latest] == after[-1]:
        raise MeasurementError(f"the release at {release * 1e9:.4f} ns is asserted again before its start can be read")
    allowed = set(int(index) for index in rises[1:latest + 1])
    previous = edges[(edges <= release) & (kinds > 0)]
    if len(previous) and release - previous[-1] < window:
        allowed.add(int(rises[0]))

    held, _ = read_state(table, [release], vdd)
    errors = int(held[0] != CLEAR)

    states, clean = read_state(table, edges[after] + delay + quarter, vdd)
    started = None
    expected = CLEAR
    for index, state, ok in zip(after, states, clean):
        if started is None:
            if state == CLEAR and ok:
                if index > rises[latest]:
                    errors += 1
                continue
            started = index
            errors += index not in allowed or state != FIRST or not ok
            expected = state
            continue
        expected = next_state(expected, kinds[index])
        errors += state != expected or not ok

    # the state held while the clock stands, read halfway and just before the next edge
    for stop in stops:
        if not after[0] < stop <= after[-1]:
            continue
        last, _ = read_state(table, [edges[stop - 1] + delay + quarter], vdd)
        hold, ok = read_state(table, [(edges[stop - 1] + edges[stop]) / 2, edges[stop]], vdd)
        errors += sum(state != last[0] or not good for state, good in zip(hold, ok))
    return errors


# Spacing and current

def spacing_errors(table, begin, end, fif):
    """Mean error of each pair's differential crossings against k x T_IF/8 after pair 0, in s."""
    period = 1 / fif
    reference, directions = pair_crossings(table, 0)
    inside = (reference >= begin) & (reference + 7 * period / 16 < end)
    reference, directions = reference[inside], directions[inside]
    if len(reference) < 2:
        raise MeasurementError("pair lo0 has fewer than two crossings in the spacing window")

    return {PAIRS[k]: pair_offset(table, k, reference, directions, period) for k in range(1, len(PAIRS))}


def pair_offset(table, k, reference, directions, period):
    """Mean time of pair k's crossings against k x T_IF/8 after each lo0 crossing in reference, in s."""
    times, senses = pair_crossings(table, k)
    offsets = []
    for at, sense in zip(reference, directions):
        ideal = at + k * period / 8
        near = times[(senses == sense) & (np.abs(times - ideal) < period / 16)]
        if len(near) != 1:
            raise MeasurementError(f"pair {PAIRS[k]} has {len(near)} crossings near {ideal * 1e9:.4f} ns")
        offsets.append(near[0] - ideal)
    return float(np.mean(offsets))


def restart_errors(table, begin, end, fif):
    """Worst mean error of pairs 45, 90 and 135 against lo0 over [begin, end), in degrees of the IF.

    Unlike spacing_errors this takes a window with a single lo0 crossing, as the clock may stop
    again half an IF period after a restart."""
    period = 1 / fif
    reference, directions = pair_crossings(table, 0)
    inside = (reference >= begin) & (reference + 7 * period / 16 < end)
    reference, directions = reference[inside], directions[inside]
    if not len(reference):
        raise MeasurementError(f"pair lo0 does not cross between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    return max(abs(pair_offset(table, k, reference, directions, period)) * 360 * fif for k in range(1, len(PAIRS)))


def mean_current(table, start, end):
    """Mean idd over [start, end)."""
    time, current = table["time"], table["idd"]
    if not end > start:
        raise MeasurementError("empty window for the supply current")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (end - start))


# Whole run

def measure(forced, sweep, fif, restarts=False):
    """Every figure that can be taken, and the reason for any that cannot.

    The forced run holds rst_n high from its forced state and gives the latency, the start and the
    spacing. The sweep starts in reset, and each release of rst_n is judged up to the next assertion,
    the last one through the stops of the clock. Unreadable clocks or reset fail the whole
    measurement. A counter that runs wrongly still gives its sequence errors and current, and only
    the spacing can be missing."""
    if not (math.isfinite(fif) and fif > 0):
        raise MeasurementError(f"IF of {fif} Hz is not a positive frequency")
    period = 1 / fif

    vdd = supply(forced)
    if np.min(forced["rst_n"]) < vdd / 2:
        raise MeasurementError("rst_n is not high throughout the forced run")
    edges, kinds, _ = clock_edges(forced, fif)
    end = forced["time"][-1]
    steady = edges[min(JOIN_EDGES + 2, len(edges) - 1)]
    delay = latency(forced, edges, kinds, steady, end, fif)
    start_edges, errors, joined_at = forced_errors(forced, edges, kinds, end, delay, fif, vdd)
    errors += both_high(forced, edges[0], end, vdd)
    if joined_at is not None:
        errors += extra_crossings(forced, joined_at, end, vdd, fif)

    vdd = supply(sweep)
    edges, kinds, stops = clock_edges(sweep, fif)
    releases, assertions = reset_events(sweep, vdd)
    if sweep["rst_n"][0] > vdd / 2 or not len(releases):
        raise MeasurementError("the sweep must start in reset and release rst_n")
    if len(assertions) != len(releases) - 1 or np.any(assertions < releases[:-1]):
        raise MeasurementError("rst_n releases and assertions do not alternate, ending released")
    ends = list(assertions) + [sweep["time"][-1]]
    for release, until in zip(releases, ends):
        errors += release_errors(sweep, edges, kinds, release, until, stops, delay, fif, vdd)
        errors += both_high(sweep, release, until, vdd)
        errors += extra_crossings(sweep, release, until, vdd, fif)

    figures = {"sequence_errors": errors, "start_edges": start_edges, "releases": len(releases),
               "stops": len(stops), "latency_ps": delay * 1e12}
    problem = None
    try:
        if joined_at is None:
            raise MeasurementError("the forced run never joins its sequence")
        spacing = spacing_errors(forced, joined_at, end, fif)
    except MeasurementError as error:
        problem = str(error)
    else:
        for pair in PAIRS[1:]:
            figures[f"spacing_err_{pair[2:]}_ps"] = spacing[pair] * 1e12
        figures["spacing_err_max_ps"] = max(abs(value) for value in spacing.values()) * 1e12

    # spacing after each restart of the clock: its first IF period, and the last two of the run,
    # which the duty corrector has had 40 periods to settle
    if restarts:
        if not len(stops):
            raise MeasurementError("the sweep has no clock stop to restart from")
        ends = list(edges[stops[1:] - 1]) + [sweep["time"][-1]]
        first = [restart_errors(sweep, edges[stop], min(edges[stop] + period, until), fif)
                 for stop, until in zip(stops, ends)]
        figures["restart_first_err_deg"] = max(first)
        final = sweep["time"][-1]
        if final - edges[stops[-1]] < 40 * period / 4:
            raise MeasurementError("the run ends less than 40 clock periods after its last restart")
        figures["restart_settled_err_deg"] = restart_errors(sweep, final - 2 * period, final, fif)

    clock = period / 4
    whole = int((end - steady) / clock)
    if whole < 2:
        raise MeasurementError("less than two whole clock periods of the forced run to average the supply current over")
    figures["idd_ma"] = mean_current(forced, steady, steady + whole * clock) * 1e3
    for stop in stops:
        name = "idd_stopped_high_ma" if kinds[stop] < 0 else "idd_stopped_low_ma"
        length = edges[stop] - edges[stop - 1]
        figures[name] = mean_current(sweep, edges[stop - 1] + length / 4, edges[stop] - length / 4) * 1e3
    return figures, problem


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.lo", description=__doc__)
    parser.add_argument("--fif", type=float, required=True, help="IF in Hz, a quarter of the clock")
    parser.add_argument("--dir", help="run folder holding the tables, by default $SIGNOFF_DIR")
    parser.add_argument("--forced", default="lo_forced.txt", help="table of the run from the forced state")
    parser.add_argument("--sweep", default="lo_sweep.txt", help="table of the releases and clock stops")
    parser.add_argument("--restarts", action="store_true",
                        help="also read the spacing after each clock restart, which needs 40 periods after the last")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no input: give --dir or set SIGNOFF_DIR")
        forced = read_table(Path(folder) / args.forced)
        sweep = read_table(Path(folder) / args.sweep)
        figures, problem = measure(forced, sweep, args.fif, args.restarts)
    except MeasurementError as error:
        print(f"measure.lo: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if problem:
        # A counter off its sequence has no spacing to give, and its errors already fail it
        print(f"measure.lo: no spacing figures: {problem}", file=sys.stderr)
        return 0 if figures["sequence_errors"] > 0 else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
