from pathlib import Path

import pytest

from measure.gain_curve import collect, table
from measure.spectrum import MeasurementError
from measure.values import read_values

import helpers

CASES = Path(__file__).parent / "cases"


def run_cli(*arguments):
    return helpers.run_cli("measure.gain_curve", *arguments)


def without(tmp_path, *rows):
    lines = (CASES / "values_cg_sweep.csv").read_text().splitlines(keepends=True)
    path = tmp_path / "values.csv"
    path.write_text("".join(line for line in lines if line.split(",")[0] not in rows))
    return path


def test_points_rise_in_frequency_whatever_the_file_order():
    curves = collect(read_values(CASES / "values_cg_sweep.csv"), "x")
    assert [point[0] for point in curves["a"]] == pytest.approx([11.4875, 22.975, 45.95, 91.9], abs=1e-4)
    assert [point[0] for point in curves["b"]] == pytest.approx([1.5625, 3.125, 6.25, 12.5], abs=1e-4)


def test_sidebands_stay_apart():
    curves = collect(read_values(CASES / "values_cg_sweep.csv"), "x")
    assert curves["a"][0][1:] == pytest.approx((-6.1, -6.7))
    assert curves["a"][3][1:] == pytest.approx((-6.8, -8.1))
    assert table(curves).splitlines()[4].split() == ["A", "91.9", "-6.80", "-8.10"]


def test_a_missing_figure_fails(tmp_path):
    path = without(tmp_path, "cg_b_tone4_cg_lsb_db")
    with pytest.raises(MeasurementError, match="no value of cg_b_tone4_cg_lsb_db at tt"):
        collect(read_values(path), path)


def test_a_range_needs_two_tones(tmp_path):
    path = without(tmp_path, *(f"cg_b_tone{tone}_{figure}" for tone in (2, 4, 8)
                              for figure in ("baseband_mhz", "cg_usb_db", "cg_lsb_db")))
    with pytest.raises(MeasurementError, match="1 tones of range B"):
        collect(read_values(path), path)


def test_frequency_must_rise_with_the_tone(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values_cg_sweep.csv").read_text().replace(
        "cg_a_tone2_baseband_mhz,tt,22.9750", "cg_a_tone2_baseband_mhz,tt,229.750"))
    with pytest.raises(MeasurementError, match="do not rise"):
        collect(read_values(path), path)


def test_cli_writes_png(tmp_path):
    png = tmp_path / "cg.png"
    result = run_cli(str(CASES / "values_cg_sweep.csv"), "--png", str(png))
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 9
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name, reason", [
    ("values_missing.csv", "cannot read"),
    ("values_garbled.csv", "not a number"),
    ("values_corners.csv", "0 tones of range A"),
])
def test_cli_refuses_bad_input(tmp_path, name, reason):
    png = tmp_path / "cg.png"
    result = run_cli(str(CASES / name), "--png", str(png))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr
    assert not png.exists()
