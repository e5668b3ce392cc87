"""Sideband conversion gain of the gain benches."""

import sys

import numpy as np

from measure.spectrum import MeasurementError, ratio_db, run, spectrum, window

COLUMNS = ("time", "outp", "outn", "bbp", "bbn")
BASEBAND_DIVIDER = 32
MIN_BASEBAND = 1e-3


def measure(table, fif, periods):
    if periods % BASEBAND_DIVIDER:
        raise MeasurementError(
            f"{periods} IF periods hold no whole period of the baseband tone at IF/{BASEBAND_DIVIDER}; "
            f"use a multiple of {BASEBAND_DIVIDER}")
    table = window(table, fif, periods)
    tone = periods // BASEBAND_DIVIDER

    baseband = abs(spectrum(table["bbp"] - table["bbn"])[tone])
    if baseband < MIN_BASEBAND:
        raise MeasurementError(f"baseband tone is {baseband * 1e3:.3g} mV, below {MIN_BASEBAND * 1e3:g} mV")

    output = np.abs(spectrum(table["outp"] - table["outn"]))
    upper, lower = output[periods + tone], output[periods - tone]

    # Carrier leak against the weaker sideband, so a gain tilt cannot flatter it
    return {
        "cg_usb_db": ratio_db(upper, baseband),
        "cg_lsb_db": ratio_db(lower, baseband),
        "carrier_dbc": ratio_db(output[periods], min(upper, lower)),
    }


def main(argv=None):
    return run("measure.cg", "Conversion gain of each IF sideband over the baseband tone, and the carrier leak.",
               "cg.txt", COLUMNS, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
