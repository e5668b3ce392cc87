from pathlib import Path

import numpy as np
import pytest

import helpers
from helpers import write_table
from measure.lo import COLUMNS, JOHNSON, SETUP, MeasurementError, measure, next_state, read_table

CASES = Path(__file__).parent / "cases"

FIF = 367.6e6
IF_PERIOD = 1 / FIF
CLOCK = IF_PERIOD / 4
HALF = CLOCK / 2
VDD = 1.2
STEP = 2e-12
RAMP = 30e-12
RECEIVER = 0.15e-9
LATENCY = 0.3e-9
CLEAR_DELAY = 0.1e-9
GAP = 8 * CLOCK
IDD = 4.5e-3
IDD_HIGH = 3.25e-3
IDD_LOW = 3.5e-3

CLEAR = (0, 0, 0, 0)
FIRST = (1, 0, 0, 0)
FORCED = (0, 1, 0, 0)
PAIRS = ("lo0", "lo45", "lo90", "lo135")

# Release phases after a clk_p rise at the pins; the receiver's edge puts the first in the window
PHASES = (0.0, 0.5, 0.875, 0.625)

# A release this close to a receiver clk_p edge may be taken on either side of it: the setup time
# and the 10 to 90% rise of rst_n
WINDOW = SETUP + 0.8 * RAMP


# Waves

def ramp(time, at):
    return np.clip((time - at) / RAMP + 0.5, 0, 1)


def clock(count, stops=()):
    """Receiver edges, clk_p first, every half period, with a gap of GAP after each edge index in stops."""
    times, at = [], CLOCK / 2 + RECEIVER
    for index in range(count):
        times.append(at)
        at += HALF + (GAP if index in stops else 0.0)
    return np.array(times), np.where(np.arange(count) % 2 == 0, 1, -1)


def start_edge(edges, kinds, release):
    """The start edge for a release clear of any clk_p edge: the second clk_p edge after it."""
    rises = np.nonzero((edges > release) & (kinds > 0))[0]
    return int(rises[1])


def late_start(edges, kinds, release):
    """The start when the synchroniser misses a clk_p edge that comes within WINDOW after the release."""
    rises = np.nonzero((edges > release) & (kinds > 0))[0]
    return int(rises[2]) if edges[rises[0]] - release < WINDOW else int(rises[1])


def early_start(edges, kinds, release):
    """The start when the synchroniser still takes a clk_p edge that came within WINDOW before the release."""
    rises = np.nonzero((edges > release) & (kinds > 0))[0]
    previous = edges[(edges <= release) & (kinds > 0)]
    return int(rises[0]) if release - previous[-1] < WINDOW else int(rises[1])


def forced_events(edges, kinds, latency=LATENCY, edit=None):
    """(time, state) of the LO from the forced state, one event a clock edge."""
    events, state = [(0.0, FORCED)], FORCED
    for index, (at, kind) in enumerate(zip(edges, kinds)):
        state = next_state(state, kind)
        if edit:
            state = edit(index, state)
        events.append((at + latency, state))
    return events


def sweep_events(edges, kinds, releases, assertions, latency=LATENCY, start=start_edge):
    """(time, state) of the LO behind the synchroniser: clear until the start edge, then counting."""
    events = [(0.0, CLEAR)]
    for release, until in zip(releases, list(assertions) + [np.inf]):
        first = start(edges, kinds, release)
        state = CLEAR
        for index in range(first, len(edges)):
            if edges[index] + latency >= until:
                break
            state = FIRST if index == first else next_state(state, kinds[index])
            events.append((edges[index] + latency, state))
        if np.isfinite(until):
            events.append((until + CLEAR_DELAY, CLEAR))
    return sorted(events, key=lambda event: event[0])


def table(span, edges, kinds, events, rst_n, shift=(0, 0, 0, 0)):
    time = np.arange(0, span, STEP)
    ckp = sum(kind * VDD * ramp(time, at) for at, kind in zip(edges, kinds))
    columns = {"time": time, "rst_n": rst_n(time), "ckp": ckp, "ckn": VDD - ckp}
    for k, pair in enumerate(PAIRS):
        level = np.full(len(time), float(events[0][1][k]))
        previous = events[0][1][k]
        for at, state in events[1:]:
            if state[k] != previous:
                level += (state[k] - previous) * ramp(time, at + shift[k])
                previous = state[k]
        columns[f"{pair}_p"] = VDD * level
        columns[f"{pair}_n"] = VDD * (1 - level)
    columns["idd"] = IDD + 0.3e-3 * np.sin(2 * np.pi * time / CLOCK)
    return columns


# Runs

def forced_run(latency=LATENCY, shift=(0, 0, 0, 0), edit=None, periods=12):
    edges, kinds = clock(2 * periods)
    events = forced_events(edges, kinds, latency, edit)
    return table(edges[-1] + HALF, edges, kinds, events, lambda time: np.full(len(time), VDD), shift)


class Sweep:
    """Releases of rst_n at PHASES, each followed by an assertion, and the clock stopped high, then low."""

    def __init__(self, latency=LATENCY, phases=PHASES, start=start_edge, hold=3.75):
        pin = CLOCK / 2
        self.releases = np.array([pin + (1 + 5 * k + phase) * CLOCK for k, phase in enumerate(phases)])
        self.assertions = self.releases[:-1] + hold * CLOCK
        running = int((self.releases[-1] - pin) / CLOCK) + 6
        self.high_stop = 2 * running
        self.low_stop = self.high_stop + 7
        self.edges, self.kinds = clock(self.high_stop + 17, stops=(self.high_stop, self.low_stop))
        self.events = sweep_events(self.edges, self.kinds, self.releases, self.assertions, latency, start)
        self.latency = latency

    def rst_n(self, time):
        level = np.zeros(len(time))
        for release in self.releases:
            level += ramp(time, release)
        for assertion in self.assertions:
            level -= ramp(time, assertion)
        return VDD * level

    def table(self):
        columns = table(self.edges[-1] + HALF, self.edges, self.kinds, self.events, self.rst_n)
        time = columns["time"]
        columns["idd"] = np.where(self.stopped(time, self.high_stop), IDD_HIGH, columns["idd"])
        columns["idd"] = np.where(self.stopped(time, self.low_stop), IDD_LOW, columns["idd"])
        return columns

    def stopped(self, time, stop):
        return (time > self.edges[stop] + CLOCK) & (time < self.edges[stop + 1] - CLOCK)

    def samples(self, begin, end):
        """States the measurement reads between begin and end: a quarter period after each edge's LO change."""
        state, states = CLEAR, []
        events = iter(self.events)
        pending = next(events)
        for at in self.edges + self.latency + CLOCK / 4:
            while pending is not None and pending[0] <= at:
                state = pending[1]
                pending = next(events, None)
            if begin < at < end:
                states.append(state)
        return states


def figures(forced=None, sweep=None):
    result, problem = measure(forced or forced_run(), sweep or Sweep().table(), FIF)
    return result, problem


# Clean runs

def test_clean_runs_read_no_errors():
    result, problem = figures()
    assert problem is None
    assert result["sequence_errors"] == 0
    assert result["start_edges"] == 1
    assert result["releases"] == len(PHASES)
    assert result["stops"] == 2
    assert result["latency_ps"] == pytest.approx(LATENCY * 1e12, abs=1)


def test_release_in_the_setup_window_may_start_a_period_later():
    sweep = Sweep(start=late_start)
    assert sweep.events != Sweep().events
    result, _ = figures(sweep=sweep.table())
    assert result["sequence_errors"] == 0


def test_release_just_after_a_clk_p_edge_may_start_a_period_earlier():
    # phase 0.4 comes 0.12 ns after the receiver's clk_p edge
    sweep = Sweep(phases=(0.0, 0.4, 0.875, 0.625), start=early_start)
    assert sweep.events != Sweep(phases=(0.0, 0.4, 0.875, 0.625)).events
    result, _ = figures(sweep=sweep.table())
    assert result["sequence_errors"] == 0


# Latency

def test_latency_comes_from_the_forced_steady_state():
    # A start a period later, which the synchroniser allows, would move a latency guessed from the
    # first change after a release by a period. It must change neither the start nor the errors.
    baseline, _ = figures()
    shifted, _ = figures(sweep=Sweep(start=late_start).table())
    for name in ("sequence_errors", "start_edges", "latency_ps"):
        assert shifted[name] == baseline[name]


@pytest.mark.parametrize("latency", [0.3 * CLOCK, 0.8 * CLOCK])
def test_latency_either_side_of_a_half_period(latency):
    # a longer latency needs a longer wait for the latest start after a release
    result, _ = figures(forced_run(latency=latency), Sweep(latency=latency, hold=4.25).table())
    assert result["latency_ps"] == pytest.approx(latency * 1e12, abs=1)
    assert result["sequence_errors"] == 0
    assert result["start_edges"] == 1


def test_forced_run_with_a_slow_first_change():
    def slow(index, state):
        return FORCED if index == 0 else state

    # the first edge is lost, so the join takes two edges, and the latency stays that of the later edges
    result, _ = figures(forced=forced_run(edit=slow))
    assert result["start_edges"] == 2
    assert result["sequence_errors"] == 0
    assert result["latency_ps"] == pytest.approx(LATENCY * 1e12, abs=1)


# Starts after a release

def early_by(edges_early):
    """Starts the counter edges_early edges before its edge after the second release, far from any edge."""
    second = Sweep().releases[1]

    def start(edges, kinds, release):
        return start_edge(edges, kinds, release) - (edges_early if release == second else 0)
    return start


@pytest.mark.parametrize("edges_early", [1, 2])
def test_clean_start_before_its_edge_counts_once(edges_early):
    # one edge early starts on a clk_n edge, two edges early on the clk_p edge a period before
    result, _ = figures(sweep=Sweep(start=early_by(edges_early)).table())
    assert result["sequence_errors"] == 1


def test_start_a_period_late_counts_the_missing_state_and_the_start():
    result, _ = figures(sweep=Sweep(start=early_by(-2)).table())
    assert result["sequence_errors"] == 2


def test_counter_that_never_starts():
    sweep = Sweep()
    sweep.events = [(0.0, CLEAR)]
    edges, kinds = sweep.edges, sweep.kinds
    reading = edges + LATENCY + CLOCK / 4

    # every state read after the latest edge the synchroniser allows for the start is missing
    expected = 0
    for release, end in zip(sweep.releases, list(sweep.assertions) + [sweep.table()["time"][-1]]):
        rises = np.nonzero((edges > release) & (kinds > 0))[0]
        latest = rises[2] if edges[rises[0]] - release < WINDOW else rises[1]
        expected += int(np.sum((np.arange(len(edges)) > latest) & (reading < end)))
    assert expected >= 10
    result, _ = figures(sweep=sweep.table())
    assert result["sequence_errors"] == expected


# Levels

def test_half_swing_pair_counts_each_state_it_spoils():
    sweep = Sweep()
    columns = sweep.table()
    begin, end = sweep.releases[-1], sweep.edges[sweep.high_stop]
    inside = (columns["time"] > begin) & (columns["time"] < end)
    columns["lo45_n"][inside] = np.maximum(columns["lo45_n"][inside], 0.45 * VDD)

    expected = sum(state[1] for state in sweep.samples(begin, end))
    assert expected >= 2
    result, _ = figures(sweep=columns)
    assert result["sequence_errors"] == expected


def test_pair_high_on_both_lines_counts_states_and_spells():
    sweep = Sweep()
    columns = sweep.table()
    begin, end = sweep.releases[-1], sweep.edges[sweep.high_stop]
    inside = (columns["time"] > begin) & (columns["time"] < end)
    columns["lo90_n"][inside] = np.maximum(columns["lo90_n"][inside], columns["lo90_p"][inside])

    high = [state[2] for state in sweep.samples(begin, end)]
    spells = sum(1 for before, after in zip([0] + high, high) if after and not before)
    assert sum(high) >= 2 and spells >= 1
    result, _ = figures(sweep=columns)
    assert result["sequence_errors"] == sum(high) + spells


def test_glitch_on_one_line():
    columns = forced_run()
    edges, kinds = clock(24)
    events = forced_events(edges, kinds)
    # the middle of a low half of lo45 after the join, a quarter period from the nearest reading
    fall = next(at for (at, state), (_, before) in zip(events[5:], events[4:]) if before[1] and not state[1])
    middle = fall + IF_PERIOD / 4
    glitch = (columns["time"] > middle - 20e-12) & (columns["time"] < middle + 20e-12)
    assert np.all(columns["lo45_p"][glitch] < 0.1 * VDD)
    columns["lo45_p"][glitch] = VDD

    # The glitch puts three crossings into one IF period four times: with the fall before it, with
    # each other, and with the rise after it, which also makes three with the fall after that. Both
    # lines are high while it lasts, which counts once more.
    result, problem = figures(forced=columns)
    assert problem is None
    assert result["sequence_errors"] == 5


# Stops

def test_state_lost_while_the_clock_stands():
    sweep = Sweep()
    columns = sweep.table()
    stop = sweep.low_stop
    inside = (columns["time"] > sweep.edges[stop] + GAP / 4) & (columns["time"] < sweep.edges[stop + 1] + 10e-12)
    columns["lo135_p"][inside] = 0.55 * VDD
    columns["lo135_n"][inside] = 0.45 * VDD
    # read halfway through the stop and at the restart edge
    result, _ = figures(sweep=columns)
    assert result["sequence_errors"] == 2


def test_supply_current_running_and_stopped():
    result, _ = figures()
    assert result["idd_ma"] == pytest.approx(IDD * 1e3, abs=1e-3)
    assert result["idd_stopped_high_ma"] == pytest.approx(IDD_HIGH * 1e3, abs=1e-6)
    assert result["idd_stopped_low_ma"] == pytest.approx(IDD_LOW * 1e3, abs=1e-6)


# Forced state

def test_forced_state_needing_two_edges():
    def slow_join(index, state):
        return (0, 1, 0, 1) if index == 0 else state

    # 0100, then 0101 off the sequence, then the counter's own 0000
    result, _ = figures(forced=forced_run(edit=slow_join))
    assert result["start_edges"] == 2
    assert result["sequence_errors"] == 0


def test_forced_state_needing_three_edges_counts_the_extra_one():
    def slower_join(index, state):
        return {0: (0, 1, 0, 1), 1: (0, 1, 1, 0)}.get(index, state)

    result, _ = figures(forced=forced_run(edit=slower_join))
    assert result["start_edges"] == 3
    assert result["sequence_errors"] == 1


def test_forced_run_that_never_joins():
    # With no crossing in the forced run the latency reads zero, which spoils the sweep's reading too
    result, problem = figures(forced=forced_run(edit=lambda index, state: FORCED))
    assert FORCED not in JOHNSON
    assert result["start_edges"] == 24
    assert result["sequence_errors"] >= 24
    assert problem is not None


# Spacing

def test_spacing_of_one_late_pair():
    result, _ = figures(forced=forced_run(shift=(0, 2e-12, 0, 0)))
    assert result["spacing_err_45_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["spacing_err_90_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["spacing_err_135_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["spacing_err_max_ps"] == pytest.approx(2.0, abs=0.05)


def test_spacing_of_an_early_pair_is_negative():
    result, _ = figures(forced=forced_run(shift=(0, 0, -2e-12, 0)))
    assert result["spacing_err_90_ps"] == pytest.approx(-2.0, abs=0.05)


def test_late_reference_moves_every_pair():
    result, _ = figures(forced=forced_run(shift=(2e-12, 0, 0, 0)))
    for pair in (45, 90, 135):
        assert result[f"spacing_err_{pair}_ps"] == pytest.approx(-2.0, abs=0.05)


@pytest.mark.parametrize("shift, worst", [((0, 2e-12, 0, -3e-12), 3.0), ((0, -3e-12, 0, 2e-12), 3.0),
                                          ((0, 1e-12, 2.5e-12, 0), 2.5), ((0, 2.5e-12, 1e-12, 0), 2.5)])
def test_largest_spacing_error_in_either_order(shift, worst):
    result, _ = figures(forced=forced_run(shift=shift))
    assert result["spacing_err_max_ps"] == pytest.approx(worst, abs=0.05)


# Input

def test_wrong_clock_frequency_fails():
    with pytest.raises(MeasurementError):
        measure(forced_run(), Sweep().table(), FIF / 2)


def test_forced_run_with_rst_n_low_fails():
    columns = forced_run()
    columns["rst_n"][:100] = 0.0
    with pytest.raises(MeasurementError):
        measure(columns, Sweep().table(), FIF)


def test_sweep_that_starts_released_fails():
    columns = Sweep().table()
    columns["rst_n"][:] = VDD
    with pytest.raises(MeasurementError):
        measure(forced_run(), columns, FIF)


def test_release_asserted_before_its_start_fails():
    with pytest.raises(MeasurementError):
        measure(forced_run(), Sweep(hold=1.5).table(), FIF)


@pytest.mark.parametrize("name", ["lo_empty.txt", "lo_text_field.txt", "lo_no_idd.txt", "lo_time_backwards.txt",
                                  "lo_short_row.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "lo_forced.txt")


def test_repeated_time_point_is_read_once(tmp_path):
    columns = forced_run()
    repeated = {name: np.insert(values, 5, values[5]) for name, values in columns.items()}
    write_table(tmp_path / "lo_forced.txt", repeated)
    assert len(read_table(tmp_path / "lo_forced.txt")["time"]) == len(columns["time"])


# Command line

def write_runs(folder, forced=None, sweep=None):
    write_table(folder / "lo_forced.txt", {name: values for name, values in (forced or forced_run()).items()})
    write_table(folder / "lo_sweep.txt", {name: values for name, values in (sweep or Sweep().table()).items()})


def test_command_prints_only_figures(tmp_path):
    write_runs(tmp_path, forced=forced_run(shift=(0, 2e-12, 0, 0)))
    result = helpers.run_cli("measure.lo", "--fif", str(FIF), env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["sequence_errors", "start_edges", "releases", "stops", "latency_ps", "spacing_err_45_ps",
                     "spacing_err_90_ps", "spacing_err_135_ps", "spacing_err_max_ps", "idd_ma",
                     "idd_stopped_high_ma", "idd_stopped_low_ma"]
    values = dict(line.split(" = ") for line in lines)
    assert values["sequence_errors"] == "0"
    assert float(values["spacing_err_45_ps"]) == pytest.approx(2.0, abs=0.05)


def test_command_without_spacing_passes_only_with_errors(tmp_path):
    # lo45 stuck low: the spacing cannot be taken, and every state with bit 1 set counts
    stuck = forced_run(edit=lambda index, state: (state[0], 0, state[2], state[3]))
    write_runs(tmp_path, forced=stuck)
    result = helpers.run_cli("measure.lo", "--fif", str(FIF), env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "spacing_err_max_ps" not in result.stdout
    assert int(dict(line.split(" = ") for line in result.stdout.splitlines())["sequence_errors"]) > 0


def test_command_fails_without_spacing_and_without_errors(tmp_path):
    columns = forced_run()
    # a clean run cut short after the join leaves room for one reference crossing only
    keep = columns["time"] < 5.5 * CLOCK
    write_runs(tmp_path, forced={name: values[keep] for name, values in columns.items()})
    result = helpers.run_cli("measure.lo", "--fif", str(FIF), env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "sequence_errors = 0" in result.stdout
    assert "no spacing figures" in result.stderr


def test_command_fails_on_a_missing_file(tmp_path):
    write_table(tmp_path / "lo_forced.txt", forced_run())
    result = helpers.run_cli("measure.lo", "--fif", str(FIF), env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_on_a_garbled_file():
    result = helpers.run_cli("measure.lo", "--fif", str(FIF), "--dir", str(CASES), "--forced", "lo_text_field.txt",
                             "--sweep", "lo_text_field.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_needs_a_folder():
    result = helpers.run_cli("measure.lo", "--fif", str(FIF))
    assert result.returncode != 0
    assert result.stdout == ""


def test_columns_are_those_the_benches_write():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "lo_a.sp").read_text()
    for line in deck.splitlines():
        if line.startswith("wrdata"):
            assert line.split()[2:] == list(COLUMNS[1:])


# Spacing after the clock restarts

class LongSweep(Sweep):
    """The sweep with an IF period between the stops and 44 clock periods after the last."""

    def __init__(self, shift=(0, 0, 0, 0), after=88):
        super().__init__()
        self.low_stop = self.high_stop + 9
        self.edges, self.kinds = clock(self.low_stop + after, stops=(self.high_stop, self.low_stop))
        self.events = sweep_events(self.edges, self.kinds, self.releases, self.assertions, self.latency)
        self.shift = shift

    def table(self):
        return table(self.edges[-1] + HALF, self.edges, self.kinds, self.events, self.rst_n, self.shift)


def test_restart_spacing_reads_a_late_pair_in_degrees():
    late = 1e-12
    result, _ = measure(forced_run(), LongSweep(shift=(0, late, 0, 0)).table(), FIF, restarts=True)
    assert result["restart_first_err_deg"] == pytest.approx(late * 360 * FIF, rel=0.02)
    assert result["restart_settled_err_deg"] == pytest.approx(late * 360 * FIF, rel=0.02)


def test_restart_spacing_takes_the_worst_pair_either_way():
    small, large = 0.5e-12, -1.5e-12
    for shift in ((0, small, 0, large), (0, large, 0, small)):
        result, _ = measure(forced_run(), LongSweep(shift=shift).table(), FIF, restarts=True)
        assert result["restart_first_err_deg"] == pytest.approx(1.5e-12 * 360 * FIF, rel=0.02)


def test_restart_spacing_needs_a_settled_tail():
    with pytest.raises(MeasurementError):
        measure(forced_run(), LongSweep(after=30).table(), FIF, restarts=True)
