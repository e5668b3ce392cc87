"""Cell weights, offsets and the DC harmonic rejection of measure.weights."""

import math

import pytest

from helpers import run_cli
from measure.spectrum import MeasurementError
from measure.weights import harmonic_rejection, measure, read_print

ROOT2 = math.sqrt(2)


def table(path, rows):
    lines = ["                constants", "-" * 40, "Index   ia              ib              ic", "-" * 40]
    lines += [f"{index}\t{a:.10e}\t{b:.10e}\t{c:.10e}" for index, (a, b, c) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def columns(rows):
    return {name: [row[index] for row in rows] for index, name in enumerate(("ia", "ib", "ic"))}


def test_ideal_weights_reject_every_odd_harmonic():
    weights = {"ia": 1.0, "ib": ROOT2, "ic": 1.0}
    assert harmonic_rejection(weights, 3) > 200
    assert harmonic_rejection(weights, 5) > 200


def test_middle_weight_one_percent_high():
    # HR3 = 6 / error for the middle weight
    weights = {"ia": 1.0, "ib": ROOT2 * 1.01, "ic": 1.0}
    assert harmonic_rejection(weights, 3) == pytest.approx(20 * math.log10(6 / 0.01 * 1.0025), abs=0.1)


def test_seventeen_twelfths():
    weights = {"ia": 12.0, "ib": 17.0, "ic": 12.0}
    assert harmonic_rejection(weights, 3) == pytest.approx(70.8, abs=0.1)


def test_offset_and_weight_split():
    gm = -1e-3
    rows = [(2e-6, 0.0, 0.0), (gm * 0.1 + 3e-6, ROOT2 * gm * 0.1, gm * 0.1), (-gm * 0.1 + 3e-6, -ROOT2 * gm * 0.1, -gm * 0.1)]
    figures = measure(columns(rows))
    assert figures["offset_a_pct"] == pytest.approx(100 * 3e-6 / (gm * 0.1))
    assert figures["sink_offset_a_pct"] == pytest.approx(100 * 2e-6 / (gm * 0.1))
    assert figures["pair_offset_a_pct"] == pytest.approx(100 * 1e-6 / (gm * 0.1))
    assert figures["weight_ba_pct"] == pytest.approx(100 * (ROOT2 * 12 / 17 - 1))
    assert figures["offset_b_pct"] == 0


def test_worst_sign_is_taken_in_both_orders():
    gm = 1e-3
    base = [(0.0, 0.0, 0.0), (gm * 0.1, ROOT2 * gm * 0.1, gm * 0.1), (-gm * 0.1, -ROOT2 * gm * 0.1, -gm * 0.1)]
    offset = 2e-6
    plus = [base[0], (base[1][0] + offset, base[1][1], base[1][2]), (base[2][0] + offset, base[2][1], base[2][2])]
    minus = [base[0], (base[1][0] - offset, base[1][1], base[1][2]), (base[2][0] - offset, base[2][1], base[2][2])]
    a = measure(columns(plus))["hr3_dc_dbc"]
    b = measure(columns(minus))["hr3_dc_dbc"]
    assert a == pytest.approx(b, abs=1e-6)
    # an offset of 2% of cell A's weight, seen at one sign, reads 2.83 x 3 / 0.02
    assert a == pytest.approx(20 * math.log10(2 * ROOT2 * 3 / 0.02), abs=0.3)


def test_dead_cell_fails():
    rows = [(0.0, 0.0, 0.0), (1e-4, 1.4e-4, 0.0), (-1e-4, -1.4e-4, 0.0)]
    with pytest.raises(MeasurementError, match="not working"):
        measure(columns(rows))


def test_table_round_trip(tmp_path):
    rows = [(1e-6, 2e-6, 3e-6), (1e-4, 1.4e-4, 1e-4), (-1e-4, -1.4e-4, -1e-4)]
    read = read_print(table(tmp_path / "weights.txt", rows))
    assert read["ib"] == pytest.approx([2e-6, 1.4e-4, -1.4e-4])


def test_missing_and_garbled_inputs_fail(tmp_path):
    missing = run_cli("measure.weights", "--file", str(tmp_path / "none.txt"))
    assert missing.returncode != 0 and "cannot read" in missing.stderr

    short = table(tmp_path / "short.txt", [(1e-6, 2e-6, 3e-6)])
    result = run_cli("measure.weights", "--file", str(short))
    assert result.returncode != 0 and "expected 3 rows" in result.stderr

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Index   ia   ib   ic\n0\t1e-6\tabc\t1e-6\n")
    result = run_cli("measure.weights", "--file", str(garbled))
    assert result.returncode != 0 and result.stdout == ""


def test_command_line_prints_figures(tmp_path):
    rows = [(0.0, 0.0, 0.0), (1e-4, 17 / 12 * 1e-4, 1e-4), (-1e-4, -17 / 12 * 1e-4, -1e-4)]
    result = run_cli("measure.weights", "--file", str(table(tmp_path / "weights.txt", rows)))
    assert result.returncode == 0, result.stderr
    assert "hr3_dc_dbc = 70.78" in result.stdout
