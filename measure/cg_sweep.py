"""Sideband conversion gain for a baseband tone of any whole number of periods in the window."""

import argparse
import sys

import numpy as np

from measure.spectrum import MeasurementError, emit, input_path, ratio_db, read_table, spectrum, window

COLUMNS = ("time", "outp", "outn", "bbp", "bbn")
MIN_BASEBAND = 1e-3


def measure(table, fif, periods, tone):
    """Gain of each IF sideband over a baseband tone of `tone` periods in `periods` IF periods."""
    if tone != int(tone) or not 0 < tone < periods / 2:
        raise MeasurementError(
            f"a tone of {tone} periods in a window of {periods} IF periods is not a whole number "
            "below half the IF")
    tone = int(tone)
    table = window(table, fif, periods)

    baseband = abs(spectrum(table["bbp"] - table["bbn"])[tone])
    if baseband < MIN_BASEBAND:
        raise MeasurementError(f"baseband tone is {baseband * 1e3:.3g} mV, below {MIN_BASEBAND * 1e3:g} mV")

    output = np.abs(spectrum(table["outp"] - table["outn"]))
    return {
        "baseband_mhz": tone * fif / periods / 1e6,
        "cg_usb_db": ratio_db(output[periods + tone], baseband),
        "cg_lsb_db": ratio_db(output[periods - tone], baseband),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.cg_sweep", description=__doc__)
    parser.add_argument("--fif", type=float, required=True, help="IF in Hz")
    parser.add_argument("--periods", type=int, required=True, help="IF periods in the window")
    parser.add_argument("--tone", type=int, required=True, help="baseband tone periods in the window")
    parser.add_argument("--file", help="wrdata table, by default cg.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    return emit("measure.cg_sweep", lambda: measure(
        read_table(input_path(args.file, "cg.txt"), COLUMNS), args.fif, args.periods, args.tone))


if __name__ == "__main__":
    sys.exit(main())
