"""Worst, median and count under the specification of HR3 and HR5 over a mismatch run at tt."""

import argparse
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

from measure.spectrum import MeasurementError  # noqa: E402
from measure.values import read_values  # noqa: E402

LIMIT_DBC = 32
HARMONICS = (3, 5)
SAMPLE = re.compile(r"tt sample (\d+)")
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


def from_values(rows, row, count, path):
    """{sample: value} of a mismatch row, or None when the table does not hold the row."""
    if row not in rows:
        return None
    values = {}
    for where, value in rows[row].items():
        match = SAMPLE.fullmatch(where)
        if not match:
            raise MeasurementError(f"{path}: {row} has a value at '{where}', which is no sample at tt")
        sample = int(match[1])
        if not 1 <= sample <= count:
            raise MeasurementError(f"{path}: {row} has sample {sample}, outside the {count} samples of the run")
        values[sample] = value
    return values


def from_runs(folder, bench, figure, count):
    """{sample: value} read from each sample's post.log; a sample whose run printed no figure is left out."""
    folders = [folder / bench / f"tt_sample_{sample}" for sample in range(1, count + 1)]
    if not any(path.is_dir() for path in folders):
        raise MeasurementError(f"{folder / bench} holds no sample folders, so {bench} was not run with mismatch")
    values = {}
    for sample, path in enumerate(folders, start=1):
        try:
            text = (path / "post.log").read_text()
        except OSError:
            continue
        for line in text.splitlines():
            match = FIGURE_LINE.fullmatch(line)
            if match and match[1] == figure:
                try:
                    values[sample] = float(match[2])
                except ValueError:
                    pass
    return values


def summary(values, count, limit=LIMIT_DBC):
    """Figures of one harmonic over `count` samples, of which `values` holds those that ran."""
    if not values:
        raise MeasurementError(f"none of the {count} samples has a value")
    worst = min(values, key=lambda sample: (values[sample], sample))
    failed = count - len(values)
    return {
        "samples": count,
        "failed_runs": failed,
        "worst_dbc": values[worst],
        "worst_sample": worst,
        "median_dbc": statistics.median(values.values()),
        f"under_{limit:g}_dbc": sum(value < limit for value in values.values()) + failed,
    }


def collect(path, count, ranges):
    """{(harmonic, range): {sample: value}}, from values.csv or, for a row it lacks, from the run folders."""
    rows = read_values(path)
    folder = Path(path).parent
    found = {}
    for name in ranges:
        for harmonic in HARMONICS:
            row = f"hr{harmonic}_mismatch_{name}"
            values = from_values(rows, row, count, path)
            if values is None:
                # signoff leaves out every value of a row when one of its runs failed
                print(f"measure.mismatch: {path} has no {row}, so the samples' post.log are read", file=sys.stderr)
                values = from_runs(folder, f"hr_{name}", f"hr{harmonic}_dbc", count)
            found[harmonic, name] = values
    return found


def draw(found, count, source, path, limit=LIMIT_DBC):
    ranges = sorted({name for _, name in found})
    figure, axes = plt.subplots(1, len(ranges), figsize=(6, 3.2), dpi=100, sharey=True, squeeze=False)
    everything = [value for values in found.values() for value in values.values()]
    edges = np.arange(np.floor(min(everything + [limit])) - 1, np.ceil(max(everything)) + 2)
    for panel, name in zip(axes[0], ranges):
        for harmonic in HARMONICS:
            values = list(found[harmonic, name].values())
            failed = count - len(values)
            label = f"HR{harmonic}" + (f", {failed} failed" if failed else "")
            panel.hist(values, bins=edges, histtype="step", linewidth=1.5, label=label)
        panel.axvline(limit, color="red", linewidth=1, label="Specification")
        panel.set_title(f"Range {name.upper()}, {count} samples at tt", fontsize=10)
        panel.set_xlabel("Rejection (dBc)")
        panel.yaxis.set_major_locator(MaxNLocator(integer=True))
        panel.grid(alpha=0.4)
        panel.legend(fontsize=7)
    axes[0][0].set_ylabel("Samples per dB")
    figure.text(0.01, 0.01, f"Run: {source}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.mismatch", description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff sim of hr_a and hr_b with --samples")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--ranges", default="a,b", help="ranges the run holds, a and b by default")
    parser.add_argument("--first", type=int, help="take only samples 1 to FIRST, as a shorter run would")
    parser.add_argument("--png", help="histogram to write")
    args = parser.parse_args(argv)

    ranges = args.ranges.split(",")
    count = args.first or args.samples
    try:
        if args.samples < 1 or not ranges or any(name not in ("a", "b") for name in ranges):
            raise MeasurementError(f"--samples {args.samples} --ranges {args.ranges} names no run")
        if not 1 <= count <= args.samples:
            raise MeasurementError(f"--first {args.first} is not within the {args.samples} samples")
        found = collect(args.values, args.samples, ranges)
        found = {key: {sample: value for sample, value in values.items() if sample <= count}
                 for key, values in found.items()}
        figures = {f"hr{harmonic}_{name}_{key}": value
                   for (harmonic, name), values in found.items()
                   for key, value in summary(values, count).items()}
    except MeasurementError as error:
        print(f"measure.mismatch: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if args.png:
        draw(found, count, Path(args.values).parent.parent, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
