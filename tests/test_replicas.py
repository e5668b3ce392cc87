"""The margin replicas carry the sizes of the devices they stand for."""

import re

import pytest

from helpers import ROOT


def replica_parameters():
    text = (ROOT / "benches/replicas.spice").read_text()
    values = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([\w.]+)", line):
                values[name] = value
    return values


def schematic_device(cell, name):
    text = (ROOT / f"cells/{cell}.sch").read_text()
    match = re.search(r"\{name=" + re.escape(name) + r"(?:\[[^\]]*\])? l=(\S+) w=(\S+) ng=(\d+)", text)
    assert match, f"{name} not found in {cell}"
    return {"l": match.group(1), "w": match.group(2), "ng": match.group(3)}


@pytest.mark.parametrize("kind, cell, device, keys", [
    ("tail", "gm_array", "MTBP", ("w", "l", "ng")),
    ("input", "gm_array", "MIBP", ("w", "l", "ng")),
    ("sink", "gm_array", "MSBP", ("w", "l", "ng")),
    ("switch", "quad_array", "MB1", ("w", "ng")),
    ("follower", "sf_buffer", "MFP", ("w", "ng")),
    ("fsink", "sf_buffer", "MSP", ("w", "ng")),
])
def test_replica_follows_schematic(kind, cell, device, keys):
    replica = replica_parameters()
    real = schematic_device(cell, device)
    for key in keys:
        assert replica[f"rep_{kind}_{key}"] == real[key], f"{kind} {key}"
