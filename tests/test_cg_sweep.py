import math

import numpy as np
import pytest

from measure.cg_sweep import measure
from measure.spectrum import MeasurementError

import helpers
from helpers import write_table

FIF = 50e6
PERIODS = 32
SAMPLES_PER_PERIOD = 96
SIX_DB = 20 * math.log10(2)


def mixer(upper, lower, tone, baseband=0.1):
    """Quadrature mixer with the given sideband gains and a tone of `tone` periods in the window."""
    carrier = 2 * np.pi * np.arange(SAMPLES_PER_PERIOD * PERIODS) / SAMPLES_PER_PERIOD
    phase = carrier * tone / PERIODS
    in_phase, quadrature = baseband * np.cos(phase), baseband * np.sin(phase)
    output = (upper + lower) * in_phase * np.cos(carrier) - (upper - lower) * quadrature * np.sin(carrier)
    return {
        "time": np.arange(len(carrier)) / (SAMPLES_PER_PERIOD * FIF),
        "outp": 0.72 + output / 2,
        "outn": 0.72 - output / 2,
        "bbp": 0.6 + in_phase / 2,
        "bbn": 0.6 - in_phase / 2,
    }


def run_cli(*arguments, env=None):
    return helpers.run_cli("measure.cg_sweep", *arguments, env=env)


@pytest.mark.parametrize("tone", [1, 2, 4, 8])
def test_unequal_sidebands_at_each_tone(tone):
    figures = measure(mixer(0.3, 0.2, tone), FIF, PERIODS, tone)
    assert figures["baseband_mhz"] == pytest.approx(tone * 50 / 32)
    assert figures["cg_usb_db"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert figures["cg_lsb_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)


def test_exchanged_sidebands_exchange_readings():
    straight = measure(mixer(0.3, 0.2, 4), FIF, PERIODS, 4)
    exchanged = measure(mixer(0.2, 0.3, 4), FIF, PERIODS, 4)
    assert exchanged["cg_usb_db"] == pytest.approx(straight["cg_lsb_db"], abs=1e-9)
    assert exchanged["cg_lsb_db"] == pytest.approx(straight["cg_usb_db"], abs=1e-9)


def test_doubled_output_reads_six_db_more():
    table = mixer(0.3, 0.2, 2)
    doubled = dict(table, outp=2 * table["outp"], outn=2 * table["outn"])
    single, double = measure(table, FIF, PERIODS, 2), measure(doubled, FIF, PERIODS, 2)
    assert double["cg_usb_db"] - single["cg_usb_db"] == pytest.approx(SIX_DB, abs=1e-9)
    assert double["cg_lsb_db"] - single["cg_lsb_db"] == pytest.approx(SIX_DB, abs=1e-9)


def test_wrong_tone_reads_no_baseband():
    with pytest.raises(MeasurementError, match="baseband tone"):
        measure(mixer(0.3, 0.2, 2), FIF, PERIODS, 4)


@pytest.mark.parametrize("tone", [0, 16, 40])
def test_tone_must_sit_below_half_the_if(tone):
    with pytest.raises(MeasurementError, match="whole number below half the IF"):
        measure(mixer(0.3, 0.2, 1), FIF, PERIODS, tone)


def test_cli_prints_figures(tmp_path):
    write_table(tmp_path / "cg.txt", mixer(0.3, 0.2, 8))
    result = run_cli("--fif", "50e6", "--periods", "32", "--tone", "8", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    values = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
    assert names == ["baseband_mhz", "cg_usb_db", "cg_lsb_db"]
    assert values == pytest.approx([12.5, 20 * math.log10(0.3), 20 * math.log10(0.2)], abs=0.01)


@pytest.mark.parametrize("name, reason", [
    ("cg_missing.txt", "cannot read"),
    ("hr_good.txt", "no column bbp, bbn"),
    ("hr_empty.txt", "empty"),
])
def test_cli_refuses_bad_input(name, reason):
    result = run_cli("--fif", "1e6", "--periods", "32", "--tone", "2", "--file", str(helpers.ROOT / "tests" / "cases" / name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_cli_refuses_garbled_table(tmp_path):
    write_table(tmp_path / "cg.txt", mixer(0.3, 0.2, 2))
    lines = (tmp_path / "cg.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "cg.txt").write_text("\n".join(lines) + "\n")
    result = run_cli("--fif", "50e6", "--periods", "32", "--tone", "2", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "non-numeric" in result.stderr
