import math

import numpy as np
import pytest

from measure.spectrum import MeasurementError
from model import tones

FIF = 367.6e6
PERIODS = 32
SAMPLES_PER_PERIOD = 128


def table(output, baseband=None):
    samples = SAMPLES_PER_PERIOD * PERIODS
    time = np.arange(samples) / (SAMPLES_PER_PERIOD * FIF)
    baseband = np.zeros(samples) if baseband is None else baseband
    return {"time": time, "outp": 0.6 + output / 2, "outn": 0.6 - output / 2,
            "bbp": 0.3 + baseband / 2, "bbn": 0.3 - baseband / 2}


def bins(components):
    """Sum of cosines at the given bins of the window: {bin: (amplitude, phase in degrees)}."""
    samples = SAMPLES_PER_PERIOD * PERIODS
    index = np.arange(samples)
    wave = np.zeros(samples)
    for where, (amplitude, phase) in components.items():
        wave += amplitude * np.cos(2 * np.pi * where * index / samples + math.radians(phase))
    return wave


def two_tone(products, wanted=None):
    wanted = wanted or {}
    components = {PERIODS + side * k: (wanted.get(side * k, 0.2), 0) for side in (1, -1) for k in (3, 4)}
    components.update({PERIODS + offset: (amplitude, 30) for offset, amplitude in products.items()})
    return table(bins(components))


# Two-tone intermodulation

def test_im3_reads_the_worst_product():
    figures = tones.im3(two_tone({2: 0.002, -5: 0.0002}), FIF)
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_im3_worst_product_in_either_sideband():
    upper = tones.im3(two_tone({2: 0.002, -5: 0.0002}), FIF)
    lower = tones.im3(two_tone({2: 0.0002, -5: 0.002}), FIF)
    assert upper["im3_dbc"] == pytest.approx(lower["im3_dbc"], abs=1e-6)
    assert lower["im3_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_im3_against_the_weakest_wanted_tone():
    first = tones.im3(two_tone({5: 0.002}, wanted={3: 0.1}), FIF)
    second = tones.im3(two_tone({5: 0.002}, wanted={-4: 0.1}), FIF)
    assert first["im3_dbc"] == pytest.approx(20 * math.log10(0.02), abs=1e-6)
    assert second["im3_dbc"] == pytest.approx(20 * math.log10(0.02), abs=1e-6)
    assert first["tone_min_mv"] == pytest.approx(100, abs=0.01)


def test_im3_ignores_second_order_products():
    figures = tones.im3(two_tone({1: 0.05, 7: 0.05, -1: 0.05, 2: 0.002}), FIF)
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_im3_doubled_product_reads_six_db_more():
    single = tones.im3(two_tone({2: 0.002}), FIF)
    double = tones.im3(two_tone({2: 0.004}), FIF)
    assert double["im3_dbc"] - single["im3_dbc"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_im3_without_tones_fails():
    with pytest.raises(MeasurementError, match="wanted tone"):
        tones.im3(table(bins({PERIODS + 2: (0.002, 0)})), FIF)


def test_im3_short_window_fails():
    short = {name: values[: len(values) // 2] for name, values in two_tone({2: 0.002}).items()}
    with pytest.raises(MeasurementError):
        tones.im3(short, FIF)


def test_two_tone_bins_refuse_a_product_on_a_tone():
    with pytest.raises(MeasurementError):
        tones.two_tone_bins(2, 4)
    assert tones.two_tone_bins(3, 4) == ((3, 4), (2, 5))


# Sideband phase

def test_sideband_phases_and_an_inverted_mixer():
    baseband = bins({1: (0.1, 20)})
    straight = tones.sideband_phases(table(bins({33: (0.05, 70), 31: (0.05, 30)}), baseband), FIF, PERIODS, 1)
    assert straight["usb"] == pytest.approx(50, abs=1e-6)
    assert straight["lsb"] == pytest.approx(50, abs=1e-6)
    inverted = tones.sideband_phases(table(-bins({33: (0.05, 70), 31: (0.05, 30)}), baseband), FIF, PERIODS, 1)
    assert abs(tones.phase_difference(inverted["usb"], straight["usb"])) == pytest.approx(180, abs=1e-6)


def test_phase_difference_wraps():
    assert tones.phase_difference(170, -170) == pytest.approx(-20)
    assert tones.phase_difference(-170, 170) == pytest.approx(20)


# Compression

def compressor(inputs, knee):
    return 0.5 * inputs / np.sqrt(1 + (inputs / knee) ** 2)


def exact_point(knee):
    inputs = knee * math.sqrt(10 ** 0.1 - 1)
    return float(compressor(np.array([inputs]), knee)[0])


def test_compression_point_of_a_known_curve():
    inputs = np.concatenate(([0.001], np.linspace(0.05, 0.6, 56)))
    assert tones.compression_point(inputs, compressor(inputs, 0.6)) == pytest.approx(exact_point(0.6), rel=0.005)


def test_worst_compression_in_either_order():
    inputs = np.concatenate(([0.001], np.linspace(0.05, 0.6, 56)))
    early, late = compressor(inputs, 0.5), compressor(inputs, 0.7)
    assert tones.worst_compression(inputs, early, late) == pytest.approx(exact_point(0.5), rel=0.005)
    assert tones.worst_compression(inputs, late, early) == pytest.approx(exact_point(0.5), rel=0.005)


def test_compression_out_of_reach_fails():
    inputs = np.linspace(0.01, 0.2, 10)
    with pytest.raises(MeasurementError, match="short of"):
        tones.compression_point(inputs, compressor(inputs, 1.0))


@pytest.mark.parametrize("outputs", [[0.1, math.nan, 0.3], [0.1, -0.2, 0.3], [0.1, 0.2]])
def test_compression_garbled_amplitudes_fail(outputs):
    with pytest.raises(MeasurementError):
        tones.compression_point([0.01, 0.1, 0.2][: len(outputs)], outputs)
