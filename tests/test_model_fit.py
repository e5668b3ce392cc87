import math

import numpy as np
import pytest

from measure.spectrum import MeasurementError
from model import fit

FIF = 367.6e6
PERIOD = 1 / FIF
VDD = 1.2


# Static curves

def test_polynomial_recovers_its_coefficients():
    x = np.linspace(-0.5, 0.5, 41)
    coefficients = fit.polynomial(x, 2 * x - 0.5 * x ** 3, 5, 0.5, "test")
    assert coefficients[1] == pytest.approx(1.0, abs=1e-9)
    assert coefficients[3] == pytest.approx(-0.0625, abs=1e-9)
    assert coefficients[0] == pytest.approx(0, abs=1e-12)


def test_polynomial_rejects_a_curve_it_cannot_follow():
    x = np.linspace(-1, 1, 41)
    with pytest.raises(MeasurementError, match="misses"):
        fit.polynomial(x, np.sign(x), 3, 1, "step")


@pytest.mark.parametrize("y", [[0.0] * 5 + [math.nan] + [0.0] * 35, []])
def test_polynomial_rejects_garbled_data(y):
    with pytest.raises(MeasurementError):
        fit.polynomial(np.linspace(-1, 1, len(y)), np.asarray(y), 3, 1, "garbled")


def test_polynomial_needs_points():
    x = np.linspace(-1, 1, 10)
    with pytest.raises(MeasurementError, match="too few"):
        fit.polynomial(x, x, 7, 1, "short")


def cells(vin, scale=1.0):
    unit = 8e-5 * 0.5 * np.tanh(vin / 0.5)
    return {"a": 12 * unit * scale, "b": 17 * unit * scale, "c": 12 * unit * scale}


def test_transconductor_slopes_follow_the_weights():
    vin = np.linspace(-0.6, 0.6, 121)
    parameters = fit.transconductors(vin, cells(vin))
    assert parameters["vfs"] == pytest.approx(0.6)
    assert parameters["b1"] / parameters["a1"] == pytest.approx(17 / 12, rel=1e-6)
    assert parameters["a1"] / parameters["vfs"] == pytest.approx(12 * 8e-5, rel=2e-3)
    assert parameters["c1"] == pytest.approx(parameters["a1"], rel=1e-9)


def test_load_curve_of_a_resistor():
    vin = np.linspace(-0.6, 0.6, 121)
    summed = sum(cells(vin).values())
    parameters = fit.load_curve(vin, summed, 330 * summed)
    assert fit.slope_at_zero(parameters, "l", "ifs") == pytest.approx(-330, rel=1e-6)


def test_load_curve_rising_with_drawn_current_fails():
    vin = np.linspace(-0.6, 0.6, 121)
    summed = sum(cells(vin).values())
    with pytest.raises(MeasurementError, match="rises"):
        fit.load_curve(vin, summed, -330 * summed)


def test_summed_current_must_cover_the_load_sweep():
    vin = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(MeasurementError, match="reaches past"):
        fit.summed_current(vin, cells(vin), np.array([-0.6, 0.6]))


def test_follower_curve_slope_and_sign():
    vgate = np.linspace(-0.8, 0.8, 161)
    parameters = fit.follower_curve(vgate, 0.85 * vgate - 0.01 * vgate ** 3)
    assert fit.slope_at_zero(parameters, "f", "vgfs") == pytest.approx(0.85, rel=1e-6)
    with pytest.raises(MeasurementError, match="falls"):
        fit.follower_curve(vgate, -0.85 * vgate)


# Switch pairs

def test_switch_width_of_a_tanh_split():
    vd = np.linspace(-0.8, 0.8, 161)
    assert fit.switch_width(vd, -0.1 - 0.05 * np.tanh(vd / 0.3)) == pytest.approx(0.3, rel=1e-3)


def test_switch_width_is_negative_for_a_crossed_pair():
    vd = np.linspace(-0.8, 0.8, 161)
    assert fit.switch_width(vd, -0.1 + 0.05 * np.tanh(vd / 0.3)) == pytest.approx(-0.3, rel=1e-3)


def test_switch_width_of_a_straight_split():
    # a square-law pair steers along a near straight line; the fit must still take it
    vd = np.linspace(-0.8, 0.8, 161)
    split = np.clip(vd / 0.45, -1, 1)
    assert fit.switch_width(vd, -0.1 - 0.05 * split) == pytest.approx(0.409, abs=0.002)


def test_switch_width_of_a_pair_that_never_finishes_fails():
    vd = np.linspace(-0.8, 0.8, 161)
    with pytest.raises(MeasurementError, match="finish"):
        fit.switch_width(vd, -0.1 - 0.05 * np.tanh(vd / 3.0))


def test_switch_width_of_a_flat_load_fails():
    vd = np.linspace(-0.8, 0.8, 161)
    with pytest.raises(MeasurementError, match="does not move"):
        fit.switch_width(vd, np.full(len(vd), 0.2))


# Frequency response

def path_response(fload, fcouple, fout, rload=330.0, follower=0.85, share=0.97):
    freq = np.logspace(4, math.log10(3e10), 200)
    s = 1j * freq
    load = rload / (1 + s / fload)
    highpass = (s / fcouple) / (1 + s / fcouple)
    output = share * follower * load * highpass / (1 + s / fout)
    return freq, np.abs(load), np.abs(output)


def test_output_response_recovers_poles_and_share():
    freq, zload, zout = path_response(1.2e9, 3e6, 1.6e9)
    result = fit.output_response(freq, zload, zout, FIF, -330.0, 0.85)
    assert result["fload"] == pytest.approx(1.2e9, rel=0.01)
    assert result["fout"] == pytest.approx(1.6e9, rel=0.01)
    assert result["fcouple"] == pytest.approx(3e6, rel=0.03)
    assert result["kmid"] == pytest.approx(0.97, rel=0.01)


def test_output_response_with_poles_exchanged():
    freq, zload, zout = path_response(1.6e9, 3e6, 1.2e9)
    result = fit.output_response(freq, zload, zout, FIF, -330.0, 0.85)
    assert result["fload"] == pytest.approx(1.6e9, rel=0.01)
    assert result["fout"] == pytest.approx(1.2e9, rel=0.01)


def test_output_response_must_span_the_if():
    freq, zload, zout = path_response(1.2e9, 3e6, 1.6e9)
    keep = freq < 2e8
    with pytest.raises(MeasurementError, match="span the IF"):
        fit.output_response(freq[keep], zload[keep], zout[keep], FIF, -330.0, 0.85)


def test_output_response_of_a_flat_load_fails():
    freq, zload, zout = path_response(1e13, 3e6, 1.6e9)
    zload = np.full(len(freq), 330.0)
    with pytest.raises(MeasurementError, match="does not fall"):
        fit.output_response(freq, zload, zout, FIF, -330.0, 0.85)


def test_output_response_steeper_than_a_pole_fails():
    freq, zload, zout = path_response(1.2e9, 3e6, 1.6e9)
    zload = np.where(freq > 1e8, zload * (1e8 / freq) ** 3, zload)
    with pytest.raises(MeasurementError, match="faster than one pole"):
        fit.output_response(freq, zload, zout, FIF, -330.0, 0.85)


def test_output_response_with_mid_band_above_the_if_fails():
    freq, zload, zout = path_response(1.2e9, 5e8, 1.6e10)
    with pytest.raises(MeasurementError, match="not below the IF"):
        fit.output_response(freq, zload, zout, FIF, -330.0, 0.85)


def test_pole_takes_a_known_ratio():
    assert fit.pole(1e7, 1 / math.sqrt(2), 1e9) == pytest.approx(1e9, rel=1e-3)


# LO edges

def lo_table(skews, edge=70e-12, periods=4, step=1e-12):
    """LO lines with straight edges of `edge` from rail to rail, pair k rising at T/4 + k T/8 + skews[k]."""
    time = np.arange(0, periods * PERIOD, step)
    table = {"time": time}
    for index, pair in enumerate(fit.PAIRS):
        rise = 0.25 * PERIOD + index * PERIOD / 8 + skews[index]
        near_rise = (time - rise + PERIOD / 2) % PERIOD - PERIOD / 2
        near_fall = (time - rise) % PERIOD - PERIOD / 2
        plus = np.where(np.abs(near_rise) < PERIOD / 4, np.clip(0.5 + near_rise / edge, 0, 1),
                        np.clip(0.5 - near_fall / edge, 0, 1))
        table[f"{pair}_p"] = VDD * plus
        table[f"{pair}_n"] = VDD * (1 - plus)
    return table


def test_lo_edges_read_skew_and_edge():
    edges = fit.lo_edges(lo_table((0, 2e-12, -1e-12)), VDD, FIF, PERIOD)
    assert edges["lo45"]["skew"] * 1e12 == pytest.approx(2.0, abs=0.05)
    assert edges["lo90"]["skew"] * 1e12 == pytest.approx(-1.0, abs=0.05)
    assert edges["lo0"]["rise_edge"] * 1e12 == pytest.approx(70, abs=1)
    assert edges["lo0"]["level"] == pytest.approx(VDD / 2, abs=0.01)


def test_lo_edges_read_skew_with_signs_exchanged():
    edges = fit.lo_edges(lo_table((0, -1e-12, 2e-12)), VDD, FIF, PERIOD)
    assert edges["lo45"]["skew"] * 1e12 == pytest.approx(-1.0, abs=0.05)
    assert edges["lo90"]["skew"] * 1e12 == pytest.approx(2.0, abs=0.05)


def test_lo_run_too_short_fails():
    with pytest.raises(MeasurementError, match="less than 1.5"):
        fit.lo_edges(lo_table((0, 0, 0), periods=2), VDD, FIF, PERIOD)


def test_stuck_lo_pair_fails():
    table = lo_table((0, 0, 0))
    table["lo45_p"] = np.full(len(table["time"]), VDD)
    with pytest.raises(MeasurementError, match="lo45"):
        fit.lo_edges(table, VDD, FIF, PERIOD)


def pulse(time, delay, rise, fall, width, period, high):
    phase = (time - delay) % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip(1 - (phase - rise - width) / fall, 0, 1)
    return high * np.where(phase < rise + width, up, down)


def test_lo_sources_reproduce_the_crossings():
    edges = fit.lo_edges(lo_table((0, 2e-12, -1e-12)), VDD, FIF, PERIOD)
    sources = fit.lo_sources(edges, VDD, FIF)
    time = np.arange(0, 4 * PERIOD, 0.5e-12)
    table = {"time": time}
    for pair, source in sources.items():
        plus = pulse(time, **source, high=VDD)
        table[f"{pair}_p"], table[f"{pair}_n"] = plus, VDD - plus
    again = fit.lo_edges(table, VDD, FIF, PERIOD)
    for pair in fit.PAIRS:
        shift = (again[pair]["rise"] - edges[pair]["rise"] + PERIOD / 2) % PERIOD - PERIOD / 2
        assert shift * 1e12 == pytest.approx(0, abs=0.05)
        assert again[pair]["skew"] * 1e12 == pytest.approx(edges[pair]["skew"] * 1e12, abs=0.05)
        assert again[pair]["rise_edge"] == pytest.approx(edges[pair]["rise_edge"], rel=0.01)
