"""Bar chart of the differential output at each IF harmonic, in dBc."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.hr import MIN_FUNDAMENTAL  # noqa: E402
from measure.spectrum import MeasurementError, ratio_db, read_table, spectrum, window  # noqa: E402

COLUMNS = ("time", "outp", "outn")
HIGHEST_HARMONIC = 15
AXIS_FLOOR_DBC = -160


def levels(wave, periods):
    amplitudes = np.abs(spectrum(wave))
    fundamental = amplitudes[periods]
    if fundamental < MIN_FUNDAMENTAL:
        raise MeasurementError(f"IF fundamental is {fundamental:.3g} V, below {MIN_FUNDAMENTAL:g} V")
    return [-ratio_db(fundamental, amplitudes[harmonic * periods]) for harmonic in range(1, HIGHEST_HARMONIC + 1)]


def draw(harmonic_levels, fif, path):
    harmonics = np.arange(1, len(harmonic_levels) + 1)
    bottom = max(20 * np.floor(min(harmonic_levels) / 20) - 20, AXIS_FLOOR_DBC)
    heights = np.maximum(np.asarray(harmonic_levels), bottom) - bottom

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.bar(harmonics, heights, bottom=bottom, width=0.6)
    axes.set_xticks(harmonics)
    axes.set_ylim(bottom, 10)
    axes.set_xlabel("Harmonic of the IF")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(f"Differential output at harmonics of {fif / 1e6:g} MHz")
    axes.grid(axis="y", alpha=0.4)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.plot", description=__doc__)
    parser.add_argument("--file", required=True, help="wrdata table with time, outp and outn")
    parser.add_argument("--fif", type=float, required=True, help="IF in Hz")
    parser.add_argument("--periods", type=int, required=True, help="IF periods in the window")
    parser.add_argument("--png", required=True, help="image to write")
    args = parser.parse_args(argv)

    try:
        table = window(read_table(args.file, COLUMNS), args.fif, args.periods)
        harmonic_levels = levels(table["outp"] - table["outn"], args.periods)
    except MeasurementError as error:
        print(f"measure.plot: {error}", file=sys.stderr)
        return 1

    draw(harmonic_levels, args.fif, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
