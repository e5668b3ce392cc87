"""HR3 and HR5 of both ranges over the corners, with the supply current, from a run's values.csv."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.spectrum import MeasurementError  # noqa: E402
from measure.values import pick, read_values  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fs_hot")
HR_ROWS = ("hr3_a", "hr5_a", "hr3_b", "hr5_b")
IDD_ROWS = ("idd_a", "idd_b")
LIMIT_DBC = 40
STYLES = {
    "hr3_a": ("Range A, HR3", "C0", "o", "-"),
    "hr5_a": ("Range A, HR5", "C0", "s", "--"),
    "hr3_b": ("Range B, HR3", "C1", "o", "-"),
    "hr5_b": ("Range B, HR5", "C1", "s", "--"),
}


def collect(rows, path):
    """HR rows at every corner, and the supply current at the corners that have it (tt at least)."""
    harmonics = {row: [pick(rows, row, corner, path) for corner in CORNERS] for row in HR_ROWS}
    current = {row: [rows.get(row, {}).get(corner) for corner in CORNERS] for row in IDD_ROWS}
    for row in IDD_ROWS:
        pick(rows, row, "tt", path)
    return harmonics, current


def table(harmonics, current):
    names = [f"{row}_dbc" for row in HR_ROWS] + [f"{row}_ma" for row in IDD_ROWS]
    lines = [f"{'corner':<10s}" + "".join(f"{name:>10s}" for name in names)]
    for index, corner in enumerate(CORNERS):
        cells = [f"{harmonics[row][index]:10.2f}" for row in HR_ROWS]
        cells += [f"{'-':>10s}" if current[row][index] is None else f"{current[row][index]:10.3f}"
                  for row in IDD_ROWS]
        lines.append(f"{corner:<10s}" + "".join(cells))
    return "\n".join(lines)


def draw(harmonics, source, path):
    positions = range(len(CORNERS))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for row in HR_ROWS:
        label, color, marker, line = STYLES[row]
        axes.plot(positions, harmonics[row], color=color, marker=marker, linestyle=line, label=label)
    axes.axhline(LIMIT_DBC, color="red", linewidth=1, label="Specification")
    axes.set_xticks(list(positions), CORNERS)
    axes.set_ylabel("Rejection (dBc)")
    axes.set_title("HR3 and HR5, 100 mV DC input, top IF of each range", fontsize=10)
    axes.grid(alpha=0.4)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    low = min(min(values) for values in harmonics.values())
    high = max(max(values) for values in harmonics.values())
    axes.set_ylim(min(low, LIMIT_DBC) - 2, high + 6)
    figure.text(0.01, 0.01, f"Run: {source}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.corners", description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a run of hr_a and hr_b at the five corners")
    parser.add_argument("--png", required=True, help="image to write")
    args = parser.parse_args(argv)

    try:
        harmonics, current = collect(read_values(args.values), args.values)
    except MeasurementError as error:
        print(f"measure.corners: {error}", file=sys.stderr)
        return 1

    print(table(harmonics, current))
    draw(harmonics, Path(args.values).parent.parent, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
