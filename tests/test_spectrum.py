import math
from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import MeasurementError, input_path, ratio_db, read_table, spectrum, window

CASES = Path(__file__).parent / "cases"
COLUMNS = ("time", "outp", "outn", "idd")


def uniform_table(samples, step, start=0.0):
    time = start + np.arange(samples) * step
    return {"time": time, "wave": np.sin(2 * np.pi * np.arange(samples) / 80)}


# Reading

def test_reads_ngspice_table():
    table = read_table(CASES / "hr_good.txt", COLUMNS)
    assert list(table) == list(COLUMNS)
    assert len(table["time"]) == 81
    assert table["time"][1] == pytest.approx(12.5e-9, rel=1e-12)
    assert table["idd"][0] == pytest.approx(4.3e-3, rel=1e-12)


def test_reads_columns_in_requested_order():
    table = read_table(CASES / "hr_good.txt", ("idd", "time"))
    assert list(table) == ["idd", "time"]


@pytest.mark.parametrize("name, reason", [
    ("hr_missing.txt", "cannot read"),
    ("hr_empty.txt", "empty"),
    ("hr_no_idd.txt", "no column idd"),
    ("hr_text_field.txt", "non-numeric"),
])
def test_garbled_files_are_refused(name, reason):
    with pytest.raises(MeasurementError, match=reason):
        read_table(CASES / name, COLUMNS)


def test_header_only_is_refused(tmp_path):
    path = tmp_path / "hr.txt"
    path.write_text(" time outp outn idd\n")
    with pytest.raises(MeasurementError, match="no samples"):
        read_table(path, COLUMNS)


def test_missing_header_is_refused(tmp_path):
    path = tmp_path / "hr.txt"
    path.write_text("0.0 0.7 0.7 1e-3\n1e-9 0.7 0.7 1e-3\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_table(path, COLUMNS)


def test_short_row_is_refused(tmp_path):
    path = tmp_path / "hr.txt"
    path.write_text(" time outp outn idd\n0.0 0.7 0.7 1e-3\n1e-9 0.7 0.7\n")
    with pytest.raises(MeasurementError, match="3 fields under 4 names"):
        read_table(path, COLUMNS)


def test_nan_is_refused(tmp_path):
    path = tmp_path / "hr.txt"
    path.write_text(" time outp outn idd\n0.0 0.7 0.7 1e-3\n1e-9 nan 0.7 1e-3\n")
    with pytest.raises(MeasurementError, match="row 2: value is not finite"):
        read_table(path, COLUMNS)


def test_input_path(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert input_path(None, "hr.txt") == tmp_path / "hr.txt"
    assert input_path("other.txt", "hr.txt") == Path("other.txt")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        input_path(None, "hr.txt")


# Window

def test_window_with_both_ends_drops_last_sample():
    trimmed = window(uniform_table(641, 1 / 800e6), 10e6, 8)
    assert len(trimmed["time"]) == 640
    assert len(trimmed["wave"]) == 640


def test_window_without_end_is_kept():
    assert len(window(uniform_table(640, 1 / 800e6), 10e6, 8)["time"]) == 640


def test_window_must_match_periods():
    with pytest.raises(MeasurementError, match="covers 7.5 IF periods"):
        window(uniform_table(600, 1 / 800e6), 10e6, 8)
    with pytest.raises(MeasurementError, match="expected exactly 4"):
        window(uniform_table(640, 1 / 800e6), 10e6, 4)


def test_window_holds_within_tolerance():
    step = 1 / 800e6
    window(uniform_table(640, step * (1 + 0.5e-6)), 10e6, 8)
    with pytest.raises(MeasurementError, match="periods"):
        window(uniform_table(640, step * (1 + 2e-6)), 10e6, 8)


def test_uneven_step_is_refused():
    table = uniform_table(640, 1 / 800e6)
    table["time"][100] += 1e-3 / 80e6
    with pytest.raises(MeasurementError, match="not uniform"):
        window(table, 10e6, 8)


def test_late_window_rounded_by_wrdata_is_accepted():
    # A window opened at 2 us with times printed to 11 significant digits
    step = 1 / (367.6e6 * 80)
    table = uniform_table(640, step, start=2e-6)
    table["time"] = np.array([float(f"{value:.10e}") for value in table["time"]])
    assert np.max(np.abs(np.diff(table["time"]) / step - 1)) > 1e-6
    assert len(window(table, 367.6e6, 8)["time"]) == 640


def test_too_few_samples_per_fifth_harmonic_period():
    window(uniform_table(640, 1 / 800e6), 10e6, 8)
    with pytest.raises(MeasurementError, match="samples per IF period"):
        window(uniform_table(632, 1 / 790e6), 10e6, 8)


def test_time_must_increase():
    with pytest.raises(MeasurementError, match="does not increase"):
        window(uniform_table(640, -1 / 800e6), 10e6, 8)


def test_bad_arguments():
    table = uniform_table(640, 1 / 800e6)
    with pytest.raises(MeasurementError, match="positive frequency"):
        window(table, 0.0, 8)
    with pytest.raises(MeasurementError, match="whole positive"):
        window(table, 10e6, 0)


# Spectrum

def test_spectrum_gives_peak_amplitude_and_phase():
    samples = 400
    phase = np.arange(samples) * 2 * np.pi / samples
    wave = 0.25 + 0.1 * np.cos(8 * phase + 0.3) + 0.02 * np.sin(24 * phase)
    amplitudes = spectrum(wave)
    assert amplitudes[0] == pytest.approx(0.25, abs=1e-15)
    assert amplitudes[8] == pytest.approx(0.1 * np.exp(0.3j), abs=1e-15)
    assert amplitudes[24] == pytest.approx(-0.02j, abs=1e-15)
    assert abs(amplitudes[16]) < 1e-15


def test_ratio_db():
    assert ratio_db(2.0, 1.0) == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert ratio_db(1.0, 0.0) == pytest.approx(300.0)
    assert ratio_db(0.0, 1.0) == pytest.approx(-300.0)
