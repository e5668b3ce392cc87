import math
from pathlib import Path

import numpy as np
import pytest

from measure.cg import measure
from measure.spectrum import MeasurementError

import helpers
from helpers import write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

FIF = 367.6e6
PERIODS = 32
SAMPLES_PER_PERIOD = 96
BASEBAND = 0.1
SIX_DB = 20 * math.log10(2)


# Waves

def phases(periods=PERIODS):
    samples = SAMPLES_PER_PERIOD * periods
    carrier = 2 * np.pi * np.arange(samples) / SAMPLES_PER_PERIOD
    return carrier, carrier / 32


def quadrature_mixer(upper, lower, baseband=BASEBAND, periods=PERIODS, common=0.6, leak=0.0):
    """Carrier times baseband in I and Q, scaled to give the requested sideband gains, plus a leak at the IF."""
    carrier, tone = phases(periods)
    in_phase = baseband * np.cos(tone)
    quadrature = baseband * np.sin(tone)
    output = (upper + lower) * in_phase * np.cos(carrier) - (upper - lower) * quadrature * np.sin(carrier)
    output = output + leak * np.sin(carrier + 0.3)
    return {
        "time": np.arange(len(carrier)) / (SAMPLES_PER_PERIOD * FIF),
        "outp": 0.72 + output / 2,
        "outn": 0.72 - output / 2,
        "bbp": common + in_phase / 2,
        "bbn": common - in_phase / 2,
    }


def eight_step_mixer(gain=0.5, baseband=BASEBAND):
    """Baseband tone switched by an ideal eight-step LO with a fundamental of `gain`."""
    carrier, tone = phases()
    step = SAMPLES_PER_PERIOD // 8
    position = np.arange(len(carrier)) % SAMPLES_PER_PERIOD
    lo = np.zeros(len(carrier))
    for weight, delay in zip((1.0, math.sqrt(2), 1.0), (0, step, 2 * step)):
        lo += weight * np.where((position - delay) % SAMPLES_PER_PERIOD < SAMPLES_PER_PERIOD // 2, 1.0, -1.0)
    lo *= gain / (4 / math.pi * 2 * math.sqrt(2))
    in_phase = baseband * np.cos(tone)
    output = lo * in_phase
    return {
        "time": np.arange(len(carrier)) / (SAMPLES_PER_PERIOD * FIF),
        "outp": 0.72 + output / 2,
        "outn": 0.72 - output / 2,
        "bbp": 0.6 + in_phase / 2,
        "bbn": 0.6 - in_phase / 2,
    }


def run_cli(*arguments, env=None):
    return helpers.run_cli("measure.cg", *arguments, env=env)


# Sidebands

def test_unequal_sidebands():
    figures = measure(quadrature_mixer(0.3, 0.2), FIF, PERIODS)
    assert figures["cg_usb_db"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert figures["cg_lsb_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)


def test_exchanged_sidebands_exchange_readings():
    straight = measure(quadrature_mixer(0.3, 0.2), FIF, PERIODS)
    exchanged = measure(quadrature_mixer(0.2, 0.3), FIF, PERIODS)
    assert exchanged["cg_usb_db"] == pytest.approx(straight["cg_lsb_db"], abs=1e-9)
    assert exchanged["cg_lsb_db"] == pytest.approx(straight["cg_usb_db"], abs=1e-9)
    assert straight["cg_usb_db"] - straight["cg_lsb_db"] == pytest.approx(20 * math.log10(1.5), abs=0.01)


def test_eight_step_mixer_splits_fundamental_between_sidebands():
    figures = measure(eight_step_mixer(gain=0.5), FIF, PERIODS)
    assert figures["cg_usb_db"] == pytest.approx(20 * math.log10(0.25), abs=0.05)
    assert figures["cg_lsb_db"] == pytest.approx(20 * math.log10(0.25), abs=0.05)


def test_longer_window():
    figures = measure(quadrature_mixer(0.3, 0.2, periods=64), FIF, 64)
    assert figures["cg_usb_db"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert figures["cg_lsb_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)


# Carrier leak, against the weaker sideband (20 mV here)

def test_carrier_against_weaker_sideband():
    figures = measure(quadrature_mixer(0.3, 0.2, leak=2e-4), FIF, PERIODS)
    assert figures["carrier_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_carrier_takes_weaker_sideband_in_either_order():
    lower_weak = measure(quadrature_mixer(0.3, 0.2, leak=2e-4), FIF, PERIODS)
    upper_weak = measure(quadrature_mixer(0.2, 0.3, leak=2e-4), FIF, PERIODS)
    assert upper_weak["carrier_dbc"] == pytest.approx(lower_weak["carrier_dbc"], abs=1e-9)
    assert upper_weak["carrier_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_doubled_carrier_reads_six_db_more():
    single = measure(quadrature_mixer(0.3, 0.2, leak=2e-4), FIF, PERIODS)
    double = measure(quadrature_mixer(0.3, 0.2, leak=4e-4), FIF, PERIODS)
    assert double["carrier_dbc"] - single["carrier_dbc"] == pytest.approx(SIX_DB, abs=1e-6)


def test_carrier_ignores_gain_and_the_tone():
    figures = measure(quadrature_mixer(0.3, 0.2, leak=2e-4), FIF, PERIODS)
    assert figures["cg_usb_db"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert figures["cg_lsb_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert measure(quadrature_mixer(0.3, 0.2), FIF, PERIODS)["carrier_dbc"] < -200


# Factor and sign errors

def test_doubled_output_reads_six_db_more():
    table = eight_step_mixer()
    doubled = dict(table, outp=2 * table["outp"], outn=2 * table["outn"])
    single, double = measure(table, FIF, PERIODS), measure(doubled, FIF, PERIODS)
    assert double["cg_usb_db"] - single["cg_usb_db"] == pytest.approx(SIX_DB, abs=1e-9)
    assert double["cg_lsb_db"] - single["cg_lsb_db"] == pytest.approx(SIX_DB, abs=1e-9)


def test_halved_baseband_reads_six_db_more():
    table = eight_step_mixer()
    halved = dict(table, bbp=0.6 + (table["bbp"] - 0.6) / 2, bbn=0.6 + (table["bbn"] - 0.6) / 2)
    single, half = measure(table, FIF, PERIODS), measure(halved, FIF, PERIODS)
    assert half["cg_usb_db"] - single["cg_usb_db"] == pytest.approx(SIX_DB, abs=1e-9)
    assert half["cg_lsb_db"] - single["cg_lsb_db"] == pytest.approx(SIX_DB, abs=1e-9)


def test_swapped_outputs_read_the_same():
    table = quadrature_mixer(0.3, 0.2)
    swapped = dict(table, outp=table["outn"], outn=table["outp"])
    assert measure(swapped, FIF, PERIODS) == measure(table, FIF, PERIODS)


def test_swapped_baseband_reads_the_same():
    table = quadrature_mixer(0.3, 0.2)
    swapped = dict(table, bbp=table["bbn"], bbn=table["bbp"])
    assert measure(swapped, FIF, PERIODS) == measure(table, FIF, PERIODS)


def test_small_baseband_fails():
    with pytest.raises(MeasurementError, match="baseband tone"):
        measure(quadrature_mixer(0.3, 0.2, baseband=0.9e-3), FIF, PERIODS)
    measure(quadrature_mixer(0.3, 0.2, baseband=1.1e-3), FIF, PERIODS)


def test_window_must_hold_whole_baseband_periods():
    with pytest.raises(MeasurementError, match="multiple of 32"):
        measure(quadrature_mixer(0.3, 0.2), FIF / 2, 16)


# Command line

def test_cli_prints_figures(tmp_path):
    write_table(tmp_path / "cg.txt", quadrature_mixer(0.3, 0.2))
    result = run_cli("--fif", "367.6e6", "--periods", "32", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["cg_usb_db", "cg_lsb_db", "carrier_dbc"]
    values = [float(line.split(" = ")[1]) for line in lines[:2]]
    assert values == pytest.approx([20 * math.log10(0.3), 20 * math.log10(0.2)], abs=0.01)


@pytest.mark.parametrize("name, reason", [
    ("cg_missing.txt", "cannot read"),
    ("hr_good.txt", "no column bbp, bbn"),
    ("hr_empty.txt", "empty"),
])
def test_cli_refuses_bad_input(name, reason):
    result = run_cli("--fif", "1e6", "--periods", "32", "--file", str(CASES / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr
