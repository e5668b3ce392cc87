import math
from pathlib import Path

import numpy as np
import pytest

from measure import lo_duty
from measure.spectrum import MeasurementError

FIF = 50e6
CLOCK = 1 / (4 * FIF)
NSEG = 32
VDD = 1.2
RELEASE = 2.25 * CLOCK
CASES = Path(__file__).parent / "cases"


def table(error, segments=3, points=400):
    """LO lines whose pairs 45 and 135 cross error(t) degrees late, pair 90 on time."""
    end = (0.5 + segments * NSEG) * CLOCK - CLOCK / 4
    time = np.linspace(0, end, int(end * FIF * points))
    delay = np.asarray(error(time)) / 360 / FIF
    columns = {"time": time, "rst_n": np.where(time > RELEASE, VDD, 0.0),
               "ckp": np.zeros_like(time), "ckn": np.zeros_like(time)}
    for k, pair in enumerate(("lo0", "lo45", "lo90", "lo135")):
        shift = delay if k in (1, 3) else 0.0
        wave = np.tanh(4 * np.sin(2 * np.pi * FIF * (time - k / (8 * FIF) - shift)))
        columns[f"{pair}_p"] = VDD / 2 * (1 + wave)
        columns[f"{pair}_n"] = VDD / 2 * (1 - wave)
    return columns


def steps():
    return [(0.5 + k * NSEG) * CLOCK for k in (1, 2)]


def run(error, **kwargs):
    return lo_duty.measure(table(error, **kwargs), FIF, NSEG, RELEASE)


def test_constant_error_reads_in_degrees():
    figures = run(lambda t: 0.1 + 0 * t)
    assert figures["spacing_err_deg"] == pytest.approx(0.1, abs=0.003)
    assert figures["residual_duty_pct"] == pytest.approx(0.1 / 90 * 100, abs=0.004)
    assert figures["settle_cycles"] == 0
    assert figures["overshoot_deg"] == pytest.approx(0, abs=0.003)


def test_late_and_early_pairs_read_alike():
    assert run(lambda t: -0.15 + 0 * t)["spacing_err_deg"] == pytest.approx(0.15, abs=0.003)


def decaying(amplitude, tau, cosine=0.0):
    def error(time):
        start = np.where(time < steps()[0], RELEASE, np.where(time < steps()[1], steps()[0], steps()[1]))
        sign = np.where((time >= steps()[0]) & (time < steps()[1]), -1.0, 1.0)
        age = np.clip(time - start, 0, None)
        return sign * amplitude * np.exp(-age / tau) * np.cos(cosine * age)
    return error


def test_settling_time_of_an_exponential():
    tau = 4 * CLOCK
    figures = run(decaying(1.8, tau))
    expected = tau * math.log(1.8 / lo_duty.BUDGET) / CLOCK
    # LO crossings come every two clock periods
    assert expected <= figures["settle_cycles"] <= expected + 2.1
    assert figures["overshoot_deg"] == pytest.approx(0, abs=0.003)


def test_overshoot_of_a_ringing_step():
    tau, omega = 6 * CLOCK, 2 * np.pi / (16 * CLOCK)
    figures = run(decaying(1.8, tau, omega))
    # the first undershoot, where tan(omega t) = -1 / (omega tau)
    at = (math.pi - math.atan(1 / (omega * tau))) / omega
    expected = -1.8 * math.exp(-at / tau) * math.cos(omega * at)
    assert figures["overshoot_deg"] == pytest.approx(expected, rel=0.05)


def test_worst_segment_is_taken_in_either_order():
    first = run(lambda t: np.where(t < steps()[0], 0.18, 0.05))
    last = run(lambda t: np.where(t < steps()[1], 0.05, 0.18))
    assert first["spacing_err_deg"] == pytest.approx(0.18, abs=0.003)
    assert last["spacing_err_deg"] == pytest.approx(0.18, abs=0.003)


def test_never_settled_reads_infinite():
    assert math.isinf(run(lambda t: 0.5 + 0 * t)["settle_cycles"])


def test_a_run_with_a_step_missing_fails():
    with pytest.raises(MeasurementError):
        run(lambda t: 0 * t, segments=2)


def test_a_run_without_steps_reads_its_one_segment():
    figures = lo_duty.measure(table(lambda t: 0.12 + 0 * t, segments=1), FIF, NSEG, RELEASE, 0)
    assert figures["spacing_err_deg"] == pytest.approx(0.12, abs=0.003)


def test_a_missing_pair_crossing_fails():
    columns = table(lambda t: 0 * t)
    columns["lo45_p"] = np.full_like(columns["time"], VDD)
    with pytest.raises(MeasurementError):
        lo_duty.measure(columns, FIF, NSEG, RELEASE)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasurementError):
        lo_duty.read_table(tmp_path / "absent.txt")
    for case in ("lo_empty.txt", "lo_text_field.txt", "lo_short_row.txt"):
        with pytest.raises(MeasurementError):
            lo_duty.read_table(CASES / case)


def test_command_line_fails_without_input(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert lo_duty.main(["--fif", "50e6", "--nseg", "32", "--steps", "2"]) == 1
    assert lo_duty.main(["--fif", "50e6", "--nseg", "32", "--steps", "2", "--dir", str(tmp_path)]) == 1
