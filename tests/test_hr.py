import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.hr import measure, rejection
from measure.spectrum import MeasurementError

import helpers
from helpers import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

WEIGHTS = (1.0, math.sqrt(2), 1.0)
PHASES = (0.0, 45.0, 90.0)
UNIT = 0.01
FIF_A = 367.6e6
FIF_B = 50e6


# Waves

def square(samples_per_period, periods, delay):
    """Square wave, +1 over the first half period after `delay` samples."""
    position = (np.arange(samples_per_period * periods) - delay) % samples_per_period
    half = samples_per_period // 2
    wave = np.where(position < half, 1.0, -1.0)
    # Edge samples take the mid value, so every sample lies on the Fourier series.
    wave[(position == 0) | (position == half)] = 0.0
    return wave


def eight_step(samples_per_period, periods, weights=WEIGHTS, phases=PHASES):
    wave = np.zeros(samples_per_period * periods)
    for weight, phase in zip(weights, phases):
        delay = phase * samples_per_period / 360
        assert delay == round(delay), "every edge must fall on a sample"
        wave += weight * UNIT * square(samples_per_period, periods, round(delay))
    return wave


def bench(diff, fif, periods, idd=4.1e-3, common=0.72):
    samples = len(diff)
    return {
        "time": np.arange(samples) * periods / (fif * samples),
        "outp": common + diff / 2,
        "outn": common - diff / 2,
        "idd": np.full(samples, idd),
    }


def harmonic_sum(harmonic, weights=WEIGHTS, phases=PHASES):
    return sum(weight * cmath.exp(-1j * harmonic * math.radians(phase)) for weight, phase in zip(weights, phases))


def expected_hr(harmonic, weights=WEIGHTS, phases=PHASES):
    """Square-wave harmonics fall as 1/k, so HRk = k |S1| / |Sk| with Sk the phasor sum."""
    return 20 * math.log10(
        harmonic * abs(harmonic_sum(1, weights, phases)) / abs(harmonic_sum(harmonic, weights, phases)))


def fundamental_phasor(weights=WEIGHTS, phases=PHASES):
    return -1j * 4 / math.pi * UNIT * harmonic_sum(1, weights, phases)


def run_cli(*arguments, env=None):
    return helpers.run_cli("measure.hr", *arguments, env=env)


# Ideal eight-step

@pytest.mark.parametrize("samples_per_period", [80, 1200])
def test_exact_eight_step(samples_per_period):
    figures = measure(bench(eight_step(samples_per_period, 8), FIF_A, 8), FIF_A, 8)
    assert figures["hr3_dbc"] > 100
    assert figures["hr5_dbc"] > 100
    assert figures["idd_ma"] == pytest.approx(4.1)


def test_equal_weights_leave_the_analytic_harmonics():
    # With the middle cell at 1 in place of root 2 the sum keeps its 3rd and 5th harmonics
    weights = (1.0, 1.0, 1.0)
    figures = measure(bench(eight_step(1200, 8, weights=weights), FIF_A, 8), FIF_A, 8)
    assert figures["hr3_dbc"] == pytest.approx(expected_hr(3, weights=weights), abs=0.05)
    assert figures["hr5_dbc"] == pytest.approx(expected_hr(5, weights=weights), abs=0.05)
    assert figures["hr3_dbc"] < 30


# Phase and weight errors

def test_middle_pair_late():
    # 1200 samples per period put the 0.3 degree delay on one sample.
    phases = (0.0, 45.3, 90.0)
    figures = measure(bench(eight_step(1200, 8, phases=phases), FIF_A, 8), FIF_A, 8)
    assert figures["hr3_dbc"] == pytest.approx(expected_hr(3, phases=phases), abs=0.1)
    assert figures["hr5_dbc"] == pytest.approx(expected_hr(5, phases=phases), abs=0.1)
    assert figures["hr3_dbc"] == pytest.approx(51.6, abs=0.1)
    assert 20 * math.log10(2 / math.radians(0.3)) == pytest.approx(51.6, abs=0.1)


def test_middle_weight_high():
    weights = (1.0, 1.01 * math.sqrt(2), 1.0)
    figures = measure(bench(eight_step(400, 8, weights=weights), FIF_A, 8), FIF_A, 8)
    assert figures["hr3_dbc"] == pytest.approx(expected_hr(3, weights=weights), abs=0.1)
    assert figures["hr3_dbc"] == pytest.approx(55.6, abs=0.1)
    assert figures["hr3_dbc"] == pytest.approx(20 * math.log10(6 / 0.01), abs=0.1)


# Settling tail

def tail_phasor(amplitude, time_constant, span, bin_index):
    """Peak phasor of amplitude * exp(-t / time_constant) over one window of length span."""
    return (2 * amplitude * (1 - math.exp(-span / time_constant))
            / (span * (1 / time_constant + 2j * math.pi * bin_index / span)))


@pytest.mark.parametrize("settled_constants", [0, 4])
def test_reset_step_tail(settled_constants):
    samples_per_period, periods, time_constant = 1600, 8, 40e-9
    span = periods / FIF_B
    clean = eight_step(samples_per_period, periods)
    amplitude = 0.95 * abs(fundamental_phasor()) * math.exp(-settled_constants)

    time = np.arange(len(clean)) * span / len(clean)
    wave = clean + amplitude * np.exp(-time / time_constant)
    figures = measure(bench(wave, FIF_B, periods), FIF_B, periods)

    fundamental = fundamental_phasor() + tail_phasor(amplitude, time_constant, span, periods)
    third = tail_phasor(amplitude, time_constant, span, 3 * periods)
    expected = 20 * math.log10(abs(fundamental) / abs(third))
    assert figures["hr3_dbc"] == pytest.approx(expected, abs=0.5)
    if settled_constants == 0:
        assert 37.5 < figures["hr3_dbc"] < 40
    else:
        assert figures["hr3_dbc"] > 50


# Factor and sign errors

def test_doubled_output_reads_same_rejection():
    phases = (0.0, 45.3, 90.0)
    wave = eight_step(1200, 8, phases=phases)
    single = measure(bench(wave, FIF_A, 8), FIF_A, 8)
    double = measure(bench(2 * wave, FIF_A, 8), FIF_A, 8)
    assert double["hr3_dbc"] == pytest.approx(single["hr3_dbc"], abs=1e-9)
    assert double["hr5_dbc"] == pytest.approx(single["hr5_dbc"], abs=1e-9)


def test_inverted_outer_pair_reads_poor_rejection():
    # Negating the 0 degree pair leaves |S1| = |S3| = |S5| = 2, so HR3 = 20 log 3 and HR5 = 20 log 5.
    weights = (-1.0, math.sqrt(2), 1.0)
    figures = measure(bench(eight_step(400, 8, weights=weights), FIF_A, 8), FIF_A, 8)
    assert figures["hr3_dbc"] == pytest.approx(expected_hr(3, weights=weights), abs=0.01)
    assert figures["hr3_dbc"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert figures["hr5_dbc"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert figures["hr_worst_dbc"] < 40


def test_inverted_middle_pair_has_no_fundamental():
    # Negating the 45 degree pair cancels the fundamental, which leaves nothing to read HR against.
    weights = (1.0, -math.sqrt(2), 1.0)
    assert abs(harmonic_sum(1, weights=weights)) < 1e-15
    assert abs(harmonic_sum(3, weights=weights)) == pytest.approx(2 * math.sqrt(2))
    with pytest.raises(MeasurementError, match="fundamental"):
        measure(bench(eight_step(400, 8, weights=weights), FIF_A, 8), FIF_A, 8)


def test_swapped_outputs_read_the_same():
    wave = eight_step(1200, 8, phases=(0.0, 45.3, 90.0))
    table = bench(wave, FIF_A, 8)
    swapped = dict(table, outp=table["outn"], outn=table["outp"])
    assert measure(swapped, FIF_A, 8) == measure(table, FIF_A, 8)


def test_negative_supply_current_fails():
    with pytest.raises(MeasurementError, match="positive"):
        measure(bench(eight_step(400, 8), FIF_A, 8, idd=-4.1e-3), FIF_A, 8)


def test_weak_fundamental_fails():
    with pytest.raises(MeasurementError, match="fundamental"):
        measure(bench(1e-5 * eight_step(400, 8), FIF_A, 8), FIF_A, 8)


# Worst of the two

@pytest.mark.parametrize("third, fifth, worst", [(1e-3, 3e-4, 3), (3e-4, 1e-3, 5)])
def test_worst_follows_smaller_rejection(third, fifth, worst):
    samples_per_period, periods = 400, 8
    phase = 2 * np.pi * np.arange(samples_per_period * periods) / samples_per_period
    wave = eight_step(samples_per_period, periods) + third * np.sin(3 * phase) + fifth * np.cos(5 * phase)
    figures = measure(bench(wave, FIF_A, periods), FIF_A, periods)

    fundamental = abs(fundamental_phasor())
    assert figures["hr3_dbc"] == pytest.approx(20 * math.log10(fundamental / third), abs=0.01)
    assert figures["hr5_dbc"] == pytest.approx(20 * math.log10(fundamental / fifth), abs=0.01)
    assert figures["hr_worst_dbc"] == figures[f"hr{worst}_dbc"]
    assert figures["hr_worst_dbc"] < figures[f"hr{8 - worst}_dbc"]


def test_rejection_of_other_harmonics():
    hr = rejection(eight_step(400, 8), 8, harmonics=(7, 9))
    assert hr[7] == pytest.approx(20 * math.log10(7), abs=0.05)
    assert hr[9] == pytest.approx(20 * math.log10(9), abs=0.05)


# Command line

def test_cli_prints_figures(tmp_path):
    phases = (0.0, 45.3, 90.0)
    write_table(tmp_path / "hr.txt", bench(eight_step(1200, 8, phases=phases), FIF_A, 8))
    result = run_cli("--fif", "367.6e6", "--periods", "8", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["hr3_dbc", "hr5_dbc", "hr_worst_dbc", "idd_ma"]
    values = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert values["hr3_dbc"] == pytest.approx(expected_hr(3, phases=phases), abs=0.1)
    assert values["idd_ma"] == pytest.approx(4.1)


def test_cli_file_option():
    result = run_cli("--fif", "1e6", "--periods", "1", "--file", str(CASES / "hr_good.txt"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "idd_ma = 4.1000"


@pytest.mark.parametrize("name, arguments, reason", [
    ("hr_missing.txt", (), "cannot read"),
    ("hr_no_idd.txt", (), "no column idd"),
    ("hr_text_field.txt", (), "non-numeric"),
    ("hr_uneven_step.txt", (), "not uniform"),
    ("hr_partial_period.txt", (), "IF periods"),
    ("hr_empty.txt", (), "empty"),
    ("hr_good.txt", ("--fif", "2e6", "--periods", "2"), "samples per IF period"),
])
def test_cli_refuses_bad_input(name, arguments, reason):
    result = run_cli("--fif", "1e6", "--periods", "1", "--file", str(CASES / name), *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_cli_needs_an_input():
    result = run_cli("--fif", "1e6", "--periods", "1")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_plot_writes_png(tmp_path):
    png = tmp_path / "spectrum.png"
    result = subprocess.run(
        [sys.executable, "-m", "measure.plot", "--file", str(CASES / "hr_good.txt"),
         "--fif", "1e6", "--periods", "1", "--png", str(png)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
