"""Merge the fingers of a Magic extraction into the schematic's devices.

Magic extracts every gate finger as its own transistor. The benches simulate the cells many
times, so the fingers on the same nets with the same model and length are merged into as many
devices as the schematic has instances there, each with its share of the width and junction
areas. Every schematic instance then keeps its own mismatch draw. Dummies whose terminals all sit
on one net are dropped, as LVS drops them. Capacitors and resistors are kept as extracted.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class ReduceError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ReduceError(f"'{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parameters(fields):
    result = {}
    for field in fields:
        if "=" not in field:
            raise ReduceError(f"'{field}' is not a parameter")
        name, text = field.split("=", 1)
        result[name.lower()] = text
    return result


def _terminals(fields):
    drain, gate, source, bulk, model = fields[1:6]
    values = parameters(fields[6:])
    if drain > source:
        drain, source = source, drain
        values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
        values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
    return drain, gate, source, bulk, model, values


def instances(lines):
    """Count of schematic MOS instances by drain, gate, source, bulk, model and length (m)."""
    counts = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or fields[5] not in MOS_MODELS:
            continue
        drain, gate, source, bulk, model, values = _terminals(fields)
        if "l" not in values:
            raise ReduceError(f"schematic device {fields[0]} has no length")
        multiplier = int(value(values.get("m", "1")))
        key = (drain, gate, source, bulk, model, round(value(values["l"]) * 1e9))
        counts[key] = counts.get(key, 0) + multiplier
    if not counts:
        raise ReduceError("the schematic has no MOS device")
    return counts


def reduce(lines, schematic=None):
    """The netlist with merged devices; with schematic counts, one device a schematic instance."""
    kept, devices, order = [], {}, []
    dropped = merged = 0
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or fields[5] not in MOS_MODELS:
            if fields and fields[0][0] in "Xx" and len(fields) >= 5 and fields[4] == "rsil" and fields[1] == fields[2]:
                dropped += 1
                continue
            kept.append(line)
            continue

        drain, gate, source, bulk, model, values = _terminals(fields)
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (drain, gate, source, bulk, model, values["l"], values.get("pre_layout", "0"))
        if key not in devices:
            devices[key] = {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        else:
            merged += 1
        device = devices[key]
        fingers = int(value(values.get("ng", values.get("nf", "1"))))
        device["ng"] += fingers
        device["w"] += value(values["w"])
        for name in ("ad", "as", "pd", "ps"):
            device[name] += value(values.get(name, "0"))

    if not any(line.lower().startswith(".ends") for line in kept):
        raise ReduceError("no .ends line")
    end = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    body = []
    for key in order:
        drain, gate, source, bulk, model, length, pre_layout = key
        device = devices[key]
        count = 1
        if schematic is not None:
            count = schematic.get((drain, gate, source, bulk, model, round(value(length) * 1e9)))
            if count is None:
                raise ReduceError(f"no schematic device on {drain} {gate} {source} {bulk} ({model}, l={length})")
            if device["ng"] % count:
                raise ReduceError(f"{device['ng']} fingers on {drain} {gate} {source} do not split into "
                                  f"{count} schematic devices")
        for _ in range(count):
            body.append(f"Xm{len(body)} {drain} {gate} {source} {bulk} {model} w={device['w'] / count:.6g} "
                        f"l={length} ng={device['ng'] // count} ad={device['ad'] / count:.6g} "
                        f"as={device['as'] / count:.6g} pd={device['pd'] / count:.6g} "
                        f"ps={device['ps'] / count:.6g} pre_layout={pre_layout}")
    return kept[:end] + body + kept[end:], len(body), merged, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.reduce", description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="reduced netlist")
    parser.add_argument("--schematic", required=True,
                        help="the cell's schematic netlist, whose instances the merged devices follow")
    args = parser.parse_args(argv)
    try:
        lines = Path(args.source).read_text().splitlines()
        counts = instances(Path(args.schematic).read_text().splitlines())
        result, count, merged, dropped = reduce(lines, counts)
    except (OSError, ReduceError) as error:
        print(f"layout.reduce: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text("\n".join(result) + "\n")
    print(f"layout.reduce: {count} devices, {merged} fingers merged, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
