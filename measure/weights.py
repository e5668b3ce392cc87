"""Cell weights, offset currents and the harmonic rejection they allow, from gm_offset."""

import argparse
import cmath
import math
import sys

from measure.spectrum import MeasurementError, emit, input_path, ratio_db

CELLS = ("ia", "ib", "ic")
CASES = 3
UNITS = {"ia": 12, "ib": 17, "ic": 12}
PHASES = {"ia": 0.0, "ib": math.pi / 4, "ic": math.pi / 2}
MIN_WEIGHT = 1e-9


def read_print(path):
    """Columns of an ngspice `print ... > file` table, by vector name."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None

    header = next((index for index, line in enumerate(lines) if line.split()[:1] == ["Index"]), None)
    if header is None:
        raise MeasurementError(f"{path} has no 'Index' header line")
    names = lines[header].split()[1:]
    missing = [name for name in CELLS if name not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")

    columns = {name: [] for name in names}
    for line in lines[header + 1:]:
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            continue
        if len(fields) != len(names) + 1:
            raise MeasurementError(f"{path}: row '{line.strip()}' has {len(fields)} fields, expected {len(names) + 1}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}: non-numeric field in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: value is not finite in '{line.strip()}'")
        for name, value in zip(names, values):
            columns[name].append(value)
    if any(len(columns[name]) != CASES for name in CELLS):
        raise MeasurementError(f"{path}: expected {CASES} rows (tails off, +input, -input)")
    return {name: columns[name] for name in CELLS}


def harmonic_rejection(weights, harmonic):
    """Fundamental over the given harmonic of three square waves with these weights."""
    fundamental = sum(weights[cell] * cmath.exp(-1j * PHASES[cell]) for cell in CELLS)
    other = sum(weights[cell] * cmath.exp(-1j * harmonic * PHASES[cell]) for cell in CELLS) / harmonic
    return ratio_db(abs(fundamental), abs(other))


def measure(columns):
    weight, offset, sink = {}, {}, {}
    for cell in CELLS:
        off, plus, minus = columns[cell]
        weight[cell] = (plus - minus) / 2
        offset[cell] = (plus + minus) / 2
        sink[cell] = off
        if not abs(weight[cell]) > MIN_WEIGHT:
            raise MeasurementError(f"cell {cell[1].upper()} moves {weight[cell]:.3g} A with the input; it is not working")
    if len({math.copysign(1, weight[cell]) for cell in CELLS}) != 1:
        raise MeasurementError("the cells' weights have different signs")

    figures = {
        "weight_ba_pct": 100 * (weight["ib"] / weight["ia"] / (UNITS["ib"] / UNITS["ia"]) - 1),
        "weight_ca_pct": 100 * (weight["ic"] / weight["ia"] - 1),
    }
    for cell in CELLS:
        name = cell[1]
        figures[f"offset_{name}_pct"] = 100 * offset[cell] / weight[cell]
        figures[f"sink_offset_{name}_pct"] = 100 * sink[cell] / weight[cell]
        figures[f"pair_offset_{name}_pct"] = 100 * (offset[cell] - sink[cell]) / weight[cell]

    # effective weights at each input sign: weight and offset together, as a DC input sees them
    hr3, hr5 = [], []
    for sign in (1, -1):
        effective = {cell: sign * weight[cell] + offset[cell] for cell in CELLS}
        hr3.append(harmonic_rejection(effective, 3))
        hr5.append(harmonic_rejection(effective, 5))
    figures["hr3_dc_dbc"] = min(hr3)
    figures["hr5_dc_dbc"] = min(hr5)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.weights", description=__doc__)
    parser.add_argument("--file", help="print table, by default weights.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    return emit("measure.weights", lambda: measure(read_print(input_path(args.file, "weights.txt"))))


if __name__ == "__main__":
    sys.exit(main())
