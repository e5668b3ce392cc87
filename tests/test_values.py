from pathlib import Path

import pytest

from measure.spectrum import MeasurementError
from measure.values import pick, read_values

CASES = Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def test_reads_rows_by_place():
    rows = read_values(CASES / "values_corners.csv")
    assert rows["hr3_a"]["fs_hot"] == 42.0
    assert rows["hr5_b"]["tt"] == 51.0
    assert rows["idd_b"] == {"tt": 1.16}
    assert rows["hr3_mismatch_a"] == {"tt sample 1": 39.2075}


def test_pick_names_what_is_missing():
    rows = read_values(CASES / "values_corners.csv")
    assert pick(rows, "idd_a", "slow_hot", "x") == pytest.approx(5.0)
    with pytest.raises(MeasurementError, match="no value of idd_b at fs_hot"):
        pick(rows, "idd_b", "fs_hot", "x")


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("row,where,value\nhr3_a,tt,46\n", "not the header"),
    (HEADER, "no values"),
    (HEADER + "hr3_a,tt,46.4,dBc\n", "4 fields"),
    (HEADER + "hr3_a,tt,nan,dBc,schematic\n", "not finite"),
    (HEADER + "hr3_a,tt,46.4,dBc,schematic\nhr3_a,tt,46.5,dBc,schematic\n", "second value"),
])
def test_refuses_garbled_tables(tmp_path, text, reason):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=reason):
        read_values(path)


def test_refuses_text_value():
    with pytest.raises(MeasurementError, match="'fifty' is not a number"):
        read_values(CASES / "values_garbled.csv")


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_values(tmp_path / "values.csv")
