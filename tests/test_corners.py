from pathlib import Path

import pytest

from measure.corners import CORNERS, collect, table
from measure.spectrum import MeasurementError
from measure.values import read_values

import helpers

CASES = Path(__file__).parent / "cases"


def run_cli(*arguments):
    return helpers.run_cli("measure.corners", *arguments)


def test_rows_follow_the_corner_order():
    harmonics, current = collect(read_values(CASES / "values_corners.csv"), "x")
    assert CORNERS == ("tt", "slow_cold", "slow_hot", "fast_cold", "fs_hot")
    assert harmonics["hr3_a"] == [46.0, 45.0, 44.0, 43.0, 42.0]
    assert harmonics["hr5_b"] == [51.0, 50.0, 49.0, 48.0, 47.0]
    assert current["idd_a"] == pytest.approx([4.8, 4.9, 5.0, 5.1, 5.2])
    assert current["idd_b"] == [1.16, None, None, None, None]


def test_table_marks_current_not_run():
    harmonics, current = collect(read_values(CASES / "values_corners.csv"), "x")
    lines = table(harmonics, current).splitlines()
    assert lines[0].split() == ["corner", "hr3_a_dbc", "hr5_a_dbc", "hr3_b_dbc", "hr5_b_dbc", "idd_a_ma", "idd_b_ma"]
    assert lines[1].split() == ["tt", "46.00", "50.00", "52.00", "51.00", "4.800", "1.160"]
    assert lines[5].split() == ["fs_hot", "42.00", "46.00", "48.00", "47.00", "5.200", "-"]


def test_a_missing_corner_fails(tmp_path):
    text = (CASES / "values_corners.csv").read_text().replace("hr5_b,slow_hot,49.0000,dBc,schematic\n", "")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="no value of hr5_b at slow_hot"):
        collect(read_values(path), path)


def test_current_at_typical_is_needed(tmp_path):
    text = (CASES / "values_corners.csv").read_text().replace("idd_b,tt,1.1600,mA,schematic\n", "")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="no value of idd_b at tt"):
        collect(read_values(path), path)


def test_cli_writes_table_and_png(tmp_path):
    png = tmp_path / "corners.png"
    result = run_cli(str(CASES / "values_corners.csv"), "--png", str(png))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[3].split()[:2] == ["slow_hot", "44.00"]
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name, reason", [
    ("values_missing.csv", "cannot read"),
    ("values_garbled.csv", "not a number"),
    ("values_mismatch.csv", "no value of hr3_a at slow_cold"),
])
def test_cli_refuses_bad_input(tmp_path, name, reason):
    png = tmp_path / "corners.png"
    result = run_cli(str(CASES / name), "--png", str(png))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr
    assert not png.exists()
