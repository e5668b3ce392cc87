"""Harmonic rejection and supply current of the harmonic benches."""

import sys

import numpy as np

from measure.spectrum import MeasurementError, ratio_db, run, spectrum, window

COLUMNS = ("time", "outp", "outn", "idd")
HARMONICS = (3, 5)
MIN_FUNDAMENTAL = 1e-6


def rejection(wave, periods, harmonics=HARMONICS):
    """HRk in dBc for each k, from a wave holding exactly `periods` IF periods."""
    amplitudes = np.abs(spectrum(wave))
    fundamental = amplitudes[periods]
    if fundamental < MIN_FUNDAMENTAL:
        raise MeasurementError(
            f"IF fundamental is {fundamental:.3g} V, below {MIN_FUNDAMENTAL:g} V, so there is nothing to reject against")
    return {harmonic: ratio_db(fundamental, amplitudes[harmonic * periods]) for harmonic in harmonics}


def measure(table, fif, periods):
    table = window(table, fif, periods)
    hr = rejection(table["outp"] - table["outn"], periods)

    current = float(np.mean(table["idd"]))
    if not current > 0:
        raise MeasurementError(
            f"mean supply current reads {current * 1e3:.4g} mA; idd must be positive when drawn from the supply")

    return {
        "hr3_dbc": hr[3],
        "hr5_dbc": hr[5],
        "hr_worst_dbc": min(hr[3], hr[5]),
        "idd_ma": current * 1e3,
    }


def main(argv=None):
    return run("measure.hr", "Harmonic rejection and supply current of a harmonic bench.",
               "hr.txt", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
