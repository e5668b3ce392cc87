"""Compression and two-tone curves of the model, from the run folders of its benches."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import cg  # noqa: E402
from measure.spectrum import MeasurementError, ratio_db, read_table, spectrum, window  # noqa: E402
from model import decks, tones  # noqa: E402
from model.run import COMPRESSION_AMPLITUDES, TABLE_COLUMNS, trim  # noqa: E402

# Two-tone spectrum shown from IF - 8 to IF + 8 baseband bins
SPECTRUM_BINS = 8


def compression(folder, span):
    """Input amplitudes and the output sideband amplitudes of the amplitude sweep, in volts."""
    periods = cg.BASEBAND_DIVIDER
    upper, lower = [], []
    for index, amplitude in enumerate(COMPRESSION_AMPLITUDES):
        table = read_table(Path(folder) / f"compression_{index}.txt", TABLE_COLUMNS)
        gains = cg.measure(trim(table, span, periods), span.fif, periods)
        upper.append(amplitude * 10 ** (gains["cg_usb_db"] / 20))
        lower.append(amplitude * 10 ** (gains["cg_lsb_db"] / 20))
    return np.array(COMPRESSION_AMPLITUDES), np.array(upper), np.array(lower)


def two_tone(folder, span):
    """Output level of each bin about the IF, in dB against the weakest wanted tone."""
    periods = tones.TWO_TONE_PERIODS
    table = read_table(Path(folder) / "two_tone.txt", TABLE_COLUMNS)
    table = window(trim(table, span, periods), span.fif, periods)
    output = np.abs(spectrum(table["outp"] - table["outn"]))
    weakest = min(output[periods + side * k] for side in (1, -1) for k in tones.TWO_TONE_BINS)
    if weakest < tones.MIN_TONE:
        raise MeasurementError(f"a wanted tone reads {weakest:.3g} V at the output")
    offsets = np.arange(-SPECTRUM_BINS, SPECTRUM_BINS + 1)
    return offsets, np.array([ratio_db(output[periods + offset], weakest) for offset in offsets])


def draw(sweeps, offsets, levels, fif, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=80)

    for label, (amplitudes, upper, lower) in sweeps.items():
        small = min(upper[0], lower[0]) / amplitudes[0]
        line = left.plot(amplitudes * 1e3, np.minimum(upper, lower) * 1e3, marker="o", markersize=3, label=label)
        left.plot(amplitudes * 1e3, small * amplitudes * 1e3, linestyle="--", color=line[0].get_color(), alpha=0.6)
    left.set_xlabel("Baseband tone, peak differential (mV)")
    left.set_ylabel("Output sideband, peak (mV)")
    left.set_title("Compression, weaker sideband")
    left.grid(alpha=0.4)
    left.legend(fontsize=8)

    bottom = 20 * np.floor(min(levels) / 20)
    right.bar(offsets, np.asarray(levels) - bottom, bottom=bottom, width=0.6)
    right.set_xlabel(f"Offset from the IF (x {fif / tones.TWO_TONE_PERIODS / 1e6:.3g} MHz)")
    right.set_ylabel("Level (dBc)")
    right.set_title("Range A, two tones of 100 mV")
    right.grid(axis="y", alpha=0.4)

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.model_curves", description=__doc__)
    parser.add_argument("--range-a", required=True, help="model folder of a model_a run")
    parser.add_argument("--range-b", required=True, help="model folder of a model_b run")
    parser.add_argument("--png", required=True, help="image to write")
    args = parser.parse_args(argv)

    span_a, span_b = decks.RANGES["a"], decks.RANGES["b"]
    try:
        sweeps = {"range A": compression(args.range_a, span_a), "range B": compression(args.range_b, span_b)}
        offsets, levels = two_tone(args.range_a, span_a)
    except MeasurementError as error:
        print(f"measure.model_curves: {error}", file=sys.stderr)
        return 1

    draw(sweeps, offsets, levels, span_a.fif, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
