"""Sideband conversion gain against baseband frequency, from the values.csv of make cg-sweep."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.spectrum import MeasurementError  # noqa: E402
from measure.values import pick, read_values  # noqa: E402

ROW = re.compile(r"cg_([ab])_tone(\d+)_(baseband_mhz|cg_usb_db|cg_lsb_db)")
FIGURES = ("baseband_mhz", "cg_usb_db", "cg_lsb_db")
RANGES = ("a", "b")
LIMIT_DB = -9


def collect(rows, path):
    """{range: [(baseband_mhz, usb_db, lsb_db), ...]} in rising frequency, for both ranges."""
    tones = {name: set() for name in RANGES}
    for row in rows:
        match = ROW.fullmatch(row)
        if match:
            tones[match[1]].add(int(match[2]))

    curves = {}
    for name in RANGES:
        if len(tones[name]) < 2:
            raise MeasurementError(f"{path} has {len(tones[name])} tones of range {name.upper()}, a curve needs 2")
        points = [tuple(pick(rows, f"cg_{name}_tone{tone}_{figure}", "tt", path) for figure in FIGURES)
                  for tone in sorted(tones[name])]
        frequencies = [point[0] for point in points]
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            raise MeasurementError(f"{path}: range {name.upper()} baseband frequencies do not rise with the tone")
        curves[name] = points
    return curves


def table(curves):
    lines = [f"{'range':<6s}{'baseband_mhz':>14s}{'cg_usb_db':>11s}{'cg_lsb_db':>11s}"]
    for name, points in curves.items():
        lines += [f"{name.upper():<6s}{mhz:14.4g}{usb:11.2f}{lsb:11.2f}" for mhz, usb, lsb in points]
    return "\n".join(lines)


def draw(curves, source, path):
    figure, axes = plt.subplots(1, 2, figsize=(6, 3.2), dpi=100, sharey=True)
    for panel, (name, points) in zip(axes, curves.items()):
        frequencies = [point[0] for point in points]
        panel.semilogx(frequencies, [point[1] for point in points], "o-", label="Upper sideband")
        panel.semilogx(frequencies, [point[2] for point in points], "s--", label="Lower sideband")
        panel.axhline(LIMIT_DB, color="red", linewidth=1, label="Specification at IF/32")
        panel.set_title(f"Range {name.upper()}", fontsize=10)
        panel.set_xlabel("Baseband tone (MHz)")
        panel.set_xticks(frequencies, [f"{frequency:.3g}" for frequency in frequencies])
        panel.minorticks_off()
        panel.grid(alpha=0.4)
    axes[0].set_ylabel("Conversion gain (dB)")
    low = min(min(point[1:]) for points in curves.values() for point in points)
    high = max(max(point[1:]) for points in curves.values() for point in points)
    axes[0].set_ylim(min(low, LIMIT_DB) - 1, high + 1.5)
    axes[0].legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, f"Run: {source}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.gain_curve", description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the cg-sweep run")
    parser.add_argument("--png", required=True, help="image to write")
    args = parser.parse_args(argv)

    try:
        curves = collect(read_values(args.values), args.values)
    except MeasurementError as error:
        print(f"measure.gain_curve: {error}", file=sys.stderr)
        return 1

    print(table(curves))
    draw(curves, Path(args.values).parent.parent, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
