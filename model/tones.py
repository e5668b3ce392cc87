"""Two-tone intermodulation, sideband phase and compression from output spectra."""

import math

import numpy as np

from measure.spectrum import MeasurementError, ratio_db, spectrum, window

# Tones on bins of a window of 32 IF periods. Third-order products fall on bins 2 and 5 from
# the IF, away from the wanted 3 and 4 and from every second-order product (1, 7, 6 and 8).
TWO_TONE_PERIODS = 32
TWO_TONE_BINS = (3, 4)
MIN_TONE = 1e-6

COMPRESSION_DB = 1.0


def two_tone_bins(low, high):
    """Baseband bins of the wanted tones and of the third-order products."""
    if not 0 < low < high:
        raise MeasurementError(f"tone bins {low} and {high} must rise from above zero")
    third = (2 * low - high, 2 * high - low)
    if third[0] <= 0 or set(third) & {low, high}:
        raise MeasurementError(f"tone bins {low} and {high} put a third-order product on a tone or at the IF")
    return (low, high), third


def im3(table, fif, periods=TWO_TONE_PERIODS, bins=TWO_TONE_BINS):
    """Worst third-order product over the weakest wanted tone, both sidebands, in dBc.

    The wanted tones sit at IF +- f1 and IF +- f2, the products at IF +- (2 f1 - f2) and
    IF +- (2 f2 - f1). Every product is taken against the weakest of the four wanted tones."""
    wanted, third = two_tone_bins(*bins)
    if max(third) >= periods:
        raise MeasurementError(f"a product at bin {max(third)} reaches past the IF of a {periods}-period window")
    table = window(table, fif, periods)
    output = np.abs(spectrum(table["outp"] - table["outn"]))
    tones = [output[periods + side * k] for side in (1, -1) for k in wanted]
    products = [output[periods + side * k] for side in (1, -1) for k in third]
    weakest = min(tones)
    if weakest < MIN_TONE:
        raise MeasurementError(f"a wanted tone reads {weakest:.3g} V at the output")
    return {
        "im3_dbc": ratio_db(max(products), weakest),
        "tone_min_mv": weakest * 1e3,
    }


def sideband_phases(table, fif, periods, tone):
    """Phase of each output sideband less that of the baseband tone, in degrees."""
    table = window(table, fif, periods)
    baseband = spectrum(table["bbp"] - table["bbn"])[tone]
    if abs(baseband) < MIN_TONE:
        raise MeasurementError("no baseband tone to take a phase from")
    output = spectrum(table["outp"] - table["outn"])
    reference = np.angle(baseband)
    upper = np.angle(output[periods + tone]) - reference
    lower = np.angle(output[periods - tone]) + reference
    return {"usb": math.degrees(upper), "lsb": math.degrees(lower)}


def phase_difference(first, second):
    """first - second in degrees, wrapped to -180..180."""
    return (first - second + 180) % 360 - 180


def compression_point(inputs, outputs):
    """Output amplitude where the gain has fallen COMPRESSION_DB below that of the first input.

    inputs rise, and the first is small enough to give the small-signal gain. Between points the
    gain in dB is interpolated linearly over the input in dB."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise MeasurementError("compression needs three or more input and output amplitudes")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(outputs)):
        raise MeasurementError("compression amplitudes are not finite")
    if np.any(inputs <= 0) or np.any(outputs <= 0) or np.any(np.diff(inputs) <= 0):
        raise MeasurementError("compression amplitudes must be positive, with inputs rising")

    gain = 20 * np.log10(outputs / inputs)
    drop = gain[0] - gain
    level = 20 * np.log10(inputs)
    beyond = np.nonzero(drop >= COMPRESSION_DB)[0]
    if not len(beyond):
        raise MeasurementError(
            f"the gain falls only {np.max(drop):.3g} dB up to {inputs[-1] * 1e3:.4g} mV in, short of {COMPRESSION_DB:g} dB")
    index = int(beyond[0])
    weight = (COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    at = level[index - 1] + weight * (level[index] - level[index - 1])
    return 10 ** ((at + gain[0] - COMPRESSION_DB) / 20)


def worst_compression(inputs, upper, lower):
    """The lower of the two sidebands' output amplitudes at compression."""
    return min(compression_point(inputs, upper), compression_point(inputs, lower))
