from pathlib import Path

import pytest

import helpers
from measure.logic_bench import BenchError, parse_log

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Known answers

def test_passing_log():
    assert parse_log(case("logic_bench_pass.log")) == {"checks": 955, "failures": 0, "unknown_outputs": 0}


def test_failing_log():
    counts = parse_log(case("logic_bench_fail.log"))
    assert counts["failures"] == 3
    assert counts["unknown_outputs"] == 1


def test_cli_prints_figures():
    result = helpers.run_cli("measure.logic_bench", "--log", str(CASES / "logic_bench_fail.log"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 3", "unknown_outputs = 1"]
    assert "first step is not to 1000" in result.stderr


# Missing or garbled logs fail

def test_missing_summary_fails():
    with pytest.raises(BenchError, match="failures"):
        parse_log(case("logic_bench_truncated.log"))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        parse_log("")


def test_count_that_is_not_a_number_fails():
    text = case("logic_bench_pass.log").replace("failures = 0", "failures = none")
    with pytest.raises(BenchError, match="not a count"):
        parse_log(text)


def test_negative_count_fails():
    text = case("logic_bench_pass.log").replace("unknown_outputs = 0", "unknown_outputs = -1")
    with pytest.raises(BenchError, match="not a count"):
        parse_log(text)


def test_count_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        parse_log(case("logic_bench_pass.log") + "failures = 0\n")


def test_fail_lines_disagreeing_with_count_fail():
    text = case("logic_bench_fail.log").replace("failures = 3", "failures = 0")
    with pytest.raises(BenchError, match="FAIL lines"):
        parse_log(text)


def test_no_checks_fails():
    text = case("logic_bench_pass.log").replace("checks = 955", "checks = 0")
    with pytest.raises(BenchError, match="no checks"):
        parse_log(text)


def test_cli_fails_on_missing_log(tmp_path):
    result = helpers.run_cli("measure.logic_bench", "--log", str(tmp_path / "absent.log"))
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_cli_fails_without_kit(tmp_path):
    result = helpers.run_cli("measure.logic_bench", "--workdir", str(tmp_path), env={"PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert "no kit model" in result.stderr


# The testbench itself, in Icarus

def test_sequencer_passes_its_testbench(tmp_path):
    result = helpers.run_cli("measure.logic_bench", "--workdir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert parse_log((tmp_path / "vvp.log").read_text())["checks"] > 500
