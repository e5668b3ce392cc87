import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.lo import COLUMNS, JOHNSON, MeasurementError, measure, next_state, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

FIF = 367.6e6
CLOCK = 1 / (4 * FIF)
HALF = CLOCK / 2
STEP = 1e-12
VDD = 1.2
EDGE = 30e-12
DELAY = 0.25 * CLOCK
IDD = 1.2345e-3


# Waves

def ramp(time, start, high=VDD, low=0.0):
    return low + (high - low) * np.clip((time - start) / EDGE + 0.5, 0, 1)


def clock_edges(span):
    times = DELAY + HALF * np.arange(int((span - DELAY) / HALF) + 1)
    return times, np.where(np.arange(len(times)) % 2 == 0, 1, -1)


def states_after(edges, kinds, start, begin):
    """State after every edge from time begin on, starting from start."""
    states = []
    state = start
    for at, kind in zip(edges, kinds):
        if at > begin:
            state = next_state(state, kind)
        states.append(state)
    return states


def lo_waves(time, edges, states, start, latency, shift=(0, 0, 0, 0), first_extra=0.0):
    """Pair k switches at edge + latency + shift[k] whenever its bit changes; first_extra moves the first change."""
    waves = {}
    for k, pair in enumerate(("lo0", "lo45", "lo90", "lo135")):
        level = np.full(len(time), float(start[k]))
        previous = start[k]
        first = True
        for at, state in zip(edges, states):
            if state[k] != previous:
                when = at + latency + shift[k] + (first_extra if first else 0.0)
                first = False
                level += (state[k] - previous) * ramp(time, when, 1.0, 0.0)
                previous = state[k]
        diff = VDD * (2 * level - 1)
        waves[f"{pair}_p"] = VDD / 2 + diff / 2
        waves[f"{pair}_n"] = VDD / 2 - diff / 2
    return waves


def run(span, release=None, start=(0, 0, 0, 0), latency=0.3e-9, shift=(0, 0, 0, 0), first_extra=0.0, edit=None):
    time = np.arange(0, span, STEP)
    edges, kinds = clock_edges(span)
    clk_p = sum((-1) ** k * ramp(time, at) for k, at in enumerate(edges))
    table = {"time": time, "clk_p": clk_p, "clk_n": VDD - clk_p}
    if release is None:
        table["rst_n"] = np.full(len(time), VDD)
        states = states_after(edges, kinds, start, -1.0)
    else:
        table["rst_n"] = ramp(time, release)
        states = states_after(edges, kinds, (0, 0, 0, 0), release)
    if edit:
        states = [edit(state) for state in states]
    table.update(lo_waves(time, edges, states, start if release is None else (0, 0, 0, 0), latency, shift, first_extra))
    table["idd_lo"] = IDD + 0.4e-3 * np.sin(2 * np.pi * FIF * time) + 0.2e-3 * np.cos(2 * np.pi * 8 * FIF * time)
    return table


RELEASE = DELAY + 3.75 * CLOCK
SPAN = RELEASE + 3.2 / FIF


def reset_run(**options):
    return run(SPAN, release=RELEASE, **options)


def forced_run(**options):
    return run(5.5e-9, start=(0, 1, 0, 0), **options)


def sampled_states(latency=0.3e-9):
    """The ideal states that the measurement reads after release, one per edge whose window ends in the run."""
    edges, kinds = clock_edges(SPAN)
    states = states_after(edges, kinds, (0, 0, 0, 0), RELEASE)
    return [state for at, state in zip(edges, states) if at > RELEASE and at + latency + HALF / 2 < SPAN - STEP]


def write(table, path):
    with open(path, "w") as file:
        file.write(" ".join(COLUMNS) + "\n")
        for row in zip(*(table[name] for name in COLUMNS)):
            file.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# Sequence

def test_counter_in_sequence_reads_no_errors():
    figures, problem = measure(reset_run(), forced_run(), FIF)
    assert problem is None
    assert figures["sequence_errors"] == 0
    assert figures["start_edges"] == 1


def test_latency_longer_than_a_half_period():
    latency = 1.7 * HALF
    figures, _ = measure(reset_run(latency=latency), forced_run(latency=latency), FIF)
    assert figures["sequence_errors"] == 0
    assert figures["start_edges"] == 1


def test_early_first_change_is_not_an_error():
    figures, _ = measure(reset_run(latency=0.6e-9, first_extra=-0.15e-9), forced_run(latency=0.6e-9), FIF)
    assert figures["sequence_errors"] == 0


def test_swapped_pairs_count_each_state_where_they_differ():
    def swap(state):
        return (state[0], state[2], state[1], state[3])

    expected = sum(state[1] != state[2] for state in sampled_states())
    assert expected >= 6
    figures, _ = measure(reset_run(edit=swap), forced_run(), FIF)
    assert figures["sequence_errors"] == expected


def test_stuck_bit_counts_each_state_where_it_should_be_high():
    def stuck(state):
        return (state[0], state[1], 0, state[3])

    expected = sum(state[2] == 1 for state in sampled_states())
    assert expected >= 12
    figures, _ = measure(reset_run(edit=stuck), forced_run(), FIF)
    assert figures["sequence_errors"] == expected


def test_counter_that_never_starts():
    expected = sum(state != (0, 0, 0, 0) for state in sampled_states(latency=0.0))
    stuck = forced_run(edit=lambda state: (0, 1, 0, 0))
    figures, _ = measure(reset_run(edit=lambda state: (0, 0, 0, 0)), stuck, FIF)
    assert figures["sequence_errors"] == expected + figures["start_edges"]


def test_forced_state_needing_two_edges():
    edits = []

    def slow_join(state):
        edits.append(state)
        return (0, 1, 0, 1) if len(edits) == 1 else state

    # 0100, then 0101 off the sequence, then the counter's own 1111
    figures, _ = measure(reset_run(), forced_run(edit=slow_join), FIF)
    assert edits[0] == (1, 1, 1, 0)
    assert figures["start_edges"] == 2
    assert figures["sequence_errors"] == 0


def test_forced_run_that_never_joins():
    figures, _ = measure(reset_run(), forced_run(edit=lambda state: (0, 1, 0, 0)), FIF)
    assert figures["start_edges"] == figures["sequence_errors"]
    assert figures["start_edges"] >= 8
    assert (0, 1, 0, 0) not in JOHNSON


# Spacing

def test_spacing_of_one_late_pair():
    figures, _ = measure(reset_run(shift=(0, 2e-12, 0, 0)), forced_run(), FIF)
    assert figures["spacing_err_45_ps"] == pytest.approx(2.0, abs=0.1)
    assert figures["spacing_err_90_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["spacing_err_135_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["spacing_err_max_ps"] == pytest.approx(2.0, abs=0.1)


def test_spacing_of_an_early_pair_is_negative():
    figures, _ = measure(reset_run(shift=(0, 0, -2e-12, 0)), forced_run(), FIF)
    assert figures["spacing_err_90_ps"] == pytest.approx(-2.0, abs=0.1)


def test_late_reference_moves_every_pair():
    figures, _ = measure(reset_run(shift=(2e-12, 0, 0, 0)), forced_run(), FIF)
    for pair in (45, 90, 135):
        assert figures[f"spacing_err_{pair}_ps"] == pytest.approx(-2.0, abs=0.1)


@pytest.mark.parametrize("shift, worst", [((0, 2e-12, 0, -3e-12), 3.0), ((0, -3e-12, 0, 2e-12), 3.0),
                                          ((0, 1e-12, 2.5e-12, 0), 2.5), ((0, 2.5e-12, 1e-12, 0), 2.5)])
def test_largest_spacing_error_in_either_order(shift, worst):
    figures, _ = measure(reset_run(shift=shift), forced_run(), FIF)
    assert figures["spacing_err_max_ps"] == pytest.approx(worst, abs=0.1)


def test_missing_pair_crossings_leave_only_spacing_out():
    def stuck(state):
        return (state[0], 0, state[2], state[3])

    figures, problem = measure(reset_run(edit=stuck), forced_run(), FIF)
    assert problem is not None
    assert "spacing_err_45_ps" not in figures
    assert figures["sequence_errors"] > 0
    assert figures["idd_lo_ma"] == pytest.approx(IDD * 1e3, abs=1e-4)


# Current

def test_mean_current_over_whole_periods():
    figures, _ = measure(reset_run(), forced_run(), FIF)
    assert figures["idd_lo_ma"] == pytest.approx(IDD * 1e3, abs=1e-4)


# Input

def test_wrong_clock_frequency_fails():
    with pytest.raises(MeasurementError):
        measure(reset_run(), forced_run(), FIF / 2)


def test_no_release_fails():
    table = reset_run()
    table["rst_n"] = np.zeros(len(table["time"]))
    with pytest.raises(MeasurementError):
        measure(table, forced_run(), FIF)


def test_clear_held_in_forced_run_fails():
    table = forced_run()
    table["rst_n"][:100] = 0.0
    with pytest.raises(MeasurementError):
        measure(reset_run(), table, FIF)


@pytest.mark.parametrize("name", ["lo_empty.txt", "lo_text_field.txt", "lo_no_idd.txt", "lo_uneven_step.txt",
                                  "lo_short_row.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "lo_reset.txt")


# Command line

def command(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.lo", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_prints_only_figures(tmp_path):
    write(reset_run(shift=(0, 2e-12, 0, 0)), tmp_path / "lo_reset.txt")
    write(forced_run(), tmp_path / "lo_forced.txt")
    result = command("--fif", str(FIF), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["sequence_errors", "start_edges", "spacing_err_45_ps", "spacing_err_90_ps",
                     "spacing_err_135_ps", "spacing_err_max_ps", "idd_lo_ma"]
    figures = dict(line.split(" = ") for line in lines)
    assert figures["sequence_errors"] == "0"
    assert float(figures["spacing_err_45_ps"]) == pytest.approx(2.0, abs=0.1)


def test_command_fails_on_a_missing_file(tmp_path):
    write(reset_run(), tmp_path / "lo_reset.txt")
    result = command("--fif", str(FIF), folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_on_a_garbled_file():
    result = command("--fif", str(FIF), "--dir", str(CASES), "--reset", "lo_text_field.txt", "--forced", "lo_text_field.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_needs_a_folder():
    result = command("--fif", str(FIF))
    assert result.returncode != 0
    assert result.stdout == ""
