"""The spec/values.csv table that signoff leaves beside its runs."""

import csv
import math
from pathlib import Path

from measure.spectrum import MeasurementError

HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """{row: {where: value}} of every line in a values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None

    lines = [fields for fields in csv.reader(text.splitlines()) if fields]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    if lines[0] != HEADER:
        raise MeasurementError(f"{path} starts with '{','.join(lines[0])}', not the header '{','.join(HEADER)}'")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields under {len(HEADER)} names")
        row, where, text_value = fields[:3]
        try:
            value = float(text_value)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: value '{text_value}' is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number}: value of {row} is not finite")
        if where in rows.setdefault(row, {}):
            raise MeasurementError(f"{path} line {number}: {row} has a second value at {where}")
        rows[row][where] = value

    if not rows:
        raise MeasurementError(f"{path} holds a header but no values")
    return rows


def pick(rows, row, where, path):
    try:
        return rows[row][where]
    except KeyError:
        raise MeasurementError(f"{path} has no value of {row} at {where}") from None
