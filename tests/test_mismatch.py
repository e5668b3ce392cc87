import shutil
from pathlib import Path

import pytest

from measure.mismatch import collect, summary
from measure.spectrum import MeasurementError

import helpers

CASES = Path(__file__).parent / "cases"


def run_cli(*arguments):
    return helpers.run_cli("measure.mismatch", *arguments)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def run_folder(tmp_path, values_text, samples):
    """A spec folder with values.csv and one post.log a sample of hr_a, {sample: text}."""
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values_text)
    for sample, text in samples.items():
        folder = spec / "hr_a" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "post.log").write_text(text)
    return spec / "values.csv"


# Figures

def test_known_answer():
    result = summary({1: 40.0, 2: 31.0, 3: 45.0, 4: 35.5, 5: 50.0}, 5)
    assert result == {"samples": 5, "failed_runs": 0, "worst_dbc": 31.0, "worst_sample": 2,
                      "median_dbc": 40.0, "under_32_dbc": 1}


def test_worst_follows_the_value_in_either_order():
    forward = summary({1: 36.0, 2: 48.0}, 2)
    backward = summary({1: 48.0, 2: 36.0}, 2)
    assert (forward["worst_dbc"], forward["worst_sample"]) == (36.0, 1)
    assert (backward["worst_dbc"], backward["worst_sample"]) == (36.0, 2)
    assert forward["median_dbc"] == backward["median_dbc"] == 42.0


def test_failed_runs_count_under_the_limit():
    result = summary({1: 38.0, 2: 42.0, 3: 36.0, 4: 44.0}, 5)
    assert result["failed_runs"] == 1
    assert result["under_32_dbc"] == 1
    assert result["median_dbc"] == 40.0


def test_value_on_the_limit_is_not_under_it():
    assert summary({1: 32.0, 2: 31.99}, 2)["under_32_dbc"] == 1


def test_no_sample_with_a_value_fails():
    with pytest.raises(MeasurementError, match="none of the 3 samples"):
        summary({}, 3)


# Reading a run

def test_reads_both_ranges_from_values():
    found = collect(CASES / "values_mismatch.csv", 5, ["a", "b"])
    assert found[3, "a"] == {1: 40.0, 2: 31.0, 3: 45.0, 4: 35.5, 5: 50.0}
    assert found[5, "b"][1] == 30.0
    assert sorted(found[3, "b"]) == [1, 2, 3, 4]


def test_sample_beyond_the_run_fails():
    with pytest.raises(MeasurementError, match="sample 5, outside the 4 samples"):
        collect(CASES / "values_mismatch.csv", 4, ["a", "b"])


def test_value_at_a_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nhr3_mismatch_a,slow_hot,40.0,dBc,schematic\n"
                    "hr5_mismatch_a,tt sample 1,40.0,dBc,schematic\n")
    with pytest.raises(MeasurementError, match="no sample at tt"):
        collect(path, 1, ["a"])


def test_row_left_out_is_read_from_the_samples(tmp_path):
    path = run_folder(tmp_path, "row,where,value,unit,netlist\nhr3_a,tt,46.4,dBc,schematic\n", {
        1: "hr3_dbc = 41.2000\nhr5_dbc = 55.0000\n",
        2: "hr3_dbc = 38.5000\nhr5_dbc = 47.0000\n",
        3: None,
        4: "measure.hr: IF fundamental is 0 V\n",
    })
    found = collect(path, 4, ["a"])
    assert found[3, "a"] == {1: 41.2, 2: 38.5}
    assert found[5, "a"] == {1: 55.0, 2: 47.0}
    result = summary(found[3, "a"], 4)
    assert (result["worst_dbc"], result["worst_sample"], result["failed_runs"]) == (38.5, 2, 2)


def test_range_not_run_fails(tmp_path):
    path = run_folder(tmp_path, "row,where,value,unit,netlist\nhr3_a,tt,46.4,dBc,schematic\n", {})
    with pytest.raises(MeasurementError, match="holds no sample folders"):
        collect(path, 3, ["a"])


# Command line

def test_cli_prints_every_range_and_draws(tmp_path):
    png = tmp_path / "mismatch.png"
    result = run_cli(str(CASES / "values_mismatch.csv"), "--samples", "5", "--png", str(png))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert len(printed) == 24
    assert printed["hr3_a_worst_dbc"] == 31.0
    assert printed["hr5_a_worst_sample"] == 3
    assert printed["hr5_a_under_32_dbc"] == 0
    assert printed["hr3_b_failed_runs"] == 1
    assert printed["hr3_b_under_32_dbc"] == 1
    assert printed["hr5_b_worst_dbc"] == 30.0
    assert printed["hr5_b_median_dbc"] == 48.0
    assert printed["hr5_b_under_32_dbc"] == 2
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_cli_one_range(tmp_path):
    shutil.copy(CASES / "values_mismatch.csv", tmp_path / "values.csv")
    result = run_cli(str(tmp_path / "values.csv"), "--samples", "5", "--ranges", "a")
    assert result.returncode == 0, result.stderr
    assert sorted({name[:5] for name in figures(result.stdout)}) == ["hr3_a", "hr5_a"]


def test_cli_first_samples_only():
    result = run_cli(str(CASES / "values_mismatch.csv"), "--samples", "5", "--first", "3")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["hr3_a_samples"] == 3
    assert (printed["hr5_a_worst_dbc"], printed["hr5_a_worst_sample"]) == (33.0, 3)
    assert (printed["hr3_b_worst_dbc"], printed["hr3_b_failed_runs"]) == (36.0, 0)
    assert printed["hr3_a_median_dbc"] == 40.0


@pytest.mark.parametrize("name, arguments, reason", [
    ("values_missing.csv", (), "cannot read"),
    ("values_garbled.csv", (), "not a number"),
    ("hr_good.txt", (), "not the header"),
    ("values_corners.csv", (), "holds no sample folders"),
    ("values_mismatch.csv", ("--ranges", "c"), "names no run"),
    ("values_mismatch.csv", ("--first", "6"), "not within the 5 samples"),
])
def test_cli_refuses_bad_input(tmp_path, name, arguments, reason):
    png = tmp_path / "mismatch.png"
    result = run_cli(str(CASES / name), "--samples", "5", "--png", str(png), *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr
    assert not png.exists()
