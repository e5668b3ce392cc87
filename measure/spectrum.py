"""Reading ngspice wrdata tables and taking coherent spectra of them."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

STEP_TOLERANCE = 1e-6
WINDOW_TOLERANCE = 1e-6
MIN_SAMPLES_PER_H5_PERIOD = 16

# wrdata prints with "% .10e" (option numdgt=10), so a time of 2 us is only
# known to about 1e-16 s. We allow that rounding on top of the step tolerance,
# because otherwise a window opened late in the run would fail as non-uniform.
TIME_PRINT_ROUNDING = 1e-10

# Ratios are clamped to this dynamic range, so a perfect cancellation
# reads 300 dB instead of inf.
DYNAMIC_RANGE = 1e-15


class MeasurementError(Exception):
    pass


# Input

def input_path(option, name):
    if option:
        return Path(option)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError(f"no input: give --file or set SIGNOFF_DIR to the run folder holding {name}")
    return Path(folder) / name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = lines[0].split()
    if all(_is_number(field) for field in header):
        raise MeasurementError(f"{path} starts with numbers, not vector names (set wr_vecnames before wrdata)")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")
    if len(lines) == 1:
        raise MeasurementError(f"{path} holds a header but no samples")

    values = np.empty((len(lines) - 1, len(header)))
    for row, line in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path} data row {row + 1}: {len(fields)} fields under {len(header)} names")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} data row {row + 1}: non-numeric field in '{line.strip()}'") from None
    if not np.isfinite(values).all():
        row = int(np.argmin(np.isfinite(values).all(axis=1)))
        raise MeasurementError(f"{path} data row {row + 1}: value is not finite")

    return {name: values[:, header.index(name)] for name in names}


# Window

def window(table, fif, periods):
    """Check the time axis and trim every wave to exactly `periods` IF periods."""
    if not (math.isfinite(fif) and fif > 0):
        raise MeasurementError(f"IF of {fif} Hz is not a positive frequency")
    if periods != int(periods) or periods < 1:
        raise MeasurementError(f"{periods} is not a whole positive number of IF periods")
    periods = int(periods)

    time = np.asarray(table["time"], dtype=float)
    count = len(time)
    if count < 2:
        raise MeasurementError(f"{count} sample is too few for a spectrum")

    step = (time[-1] - time[0]) / (count - 1)
    if not step > 0:
        raise MeasurementError("time does not increase from the first sample to the last")
    worst = float(np.max(np.abs(np.diff(time) - step)))
    if worst > STEP_TOLERANCE * step + TIME_PRINT_ROUNDING * float(np.max(np.abs(time))):
        raise MeasurementError(
            f"time step is not uniform (off by up to {worst / step:.3g} of the mean step {step:.6g} s); "
            "linearize before wrdata")

    # linearize keeps both ends of the window, so the last sample may repeat the first one period later
    span = periods / fif
    if abs((count - 1) * step - span) <= WINDOW_TOLERANCE * span:
        count -= 1
    elif abs(count * step - span) > WINDOW_TOLERANCE * span:
        raise MeasurementError(
            f"window of {count} samples covers {count * step * fif:.6g} IF periods at {fif:.6g} Hz, "
            f"expected exactly {periods}")

    if count < MIN_SAMPLES_PER_H5_PERIOD * 5 * periods:
        raise MeasurementError(
            f"{count / periods:.4g} samples per IF period, at least {5 * MIN_SAMPLES_PER_H5_PERIOD} "
            f"are needed for {MIN_SAMPLES_PER_H5_PERIOD} per 5th-harmonic period")

    return {name: np.asarray(wave, dtype=float)[:count] for name, wave in table.items()}


# Spectrum

def spectrum(wave):
    """Complex peak amplitude of every bin; bin 0 is the mean."""
    wave = np.asarray(wave, dtype=float)
    amplitudes = np.fft.rfft(wave) * (2.0 / len(wave))
    amplitudes[0] /= 2
    return amplitudes


def ratio_db(numerator, denominator):
    floor = DYNAMIC_RANGE * max(numerator, denominator)
    return 20 * math.log10(max(numerator, floor) / max(denominator, floor))


# Command line

def run(prog, description, default_name, columns, measure, argv=None):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--fif", type=float, required=True, help="IF in Hz")
    parser.add_argument("--periods", type=int, required=True, help="IF periods in the window")
    parser.add_argument("--file", help=f"wrdata table, by default {default_name} in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    return emit(prog, lambda: measure(read_table(input_path(args.file, default_name), columns),
                                      args.fif, args.periods))


def emit(prog, compute):
    """Print the figures that compute() returns as `name = value`, or its error and exit 1."""
    # Every figure is computed before the first is printed, so a failing check prints none.
    try:
        figures = compute()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0
