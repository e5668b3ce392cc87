"""Merging the fingers of an extracted netlist (layout.reduce)."""

import pytest

from helpers import run_cli
from layout.reduce import ReduceError, reduce, value

NETLIST = """* cell, extracted by Magic
.subckt cell d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.5u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.26u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=1u as=9n ps=9m w=3u l=1.5u pre_layout=0
X4 vdd g d vdd sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=2u l=0.5u pre_layout=0
X5 net_1 s vss rsil l=2u w=1u
X6 vss vss vss rsil l=2u w=1u
C0 d s 1.5f
.ends cell
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("Xm")]


def parameters(fields):
    return {name: value(text) for name, text in (field.split("=") for field in fields[6:])}


def test_fingers_merge_with_summed_width_and_junctions():
    lines, count, merged, dropped = reduce(NETLIST.splitlines())
    assert (count, merged, dropped) == (3, 1, 2)
    short = next(fields for fields in devices(lines) if fields[5] == "sg13_lv_nmos" and "l=0.13u" in fields)
    values = parameters(short)
    assert values["w"] == pytest.approx(1e-6)
    assert values["ng"] == 2
    # X1 is turned round, so its source area adds to the drain side of X0
    assert values["ad"] == pytest.approx(0.1e-12 + 0.4e-12)
    assert values["as"] == pytest.approx(0.2e-12 + 0.3e-12)
    assert values["pd"] == pytest.approx(1e-6 + 4e-6)


def test_other_length_stays_apart_and_passives_are_kept():
    lines, _, _, _ = reduce(NETLIST.splitlines())
    lengths = sorted(fields[7] for fields in devices(lines) if fields[5] == "sg13_lv_nmos")
    assert lengths == ["l=0.13u", "l=0.26u"]
    assert "X5 net_1 s vss rsil l=2u w=1u" in lines
    assert "C0 d s 1.5f" in lines
    assert not any(line.startswith("X3 ") or line.startswith("X6 ") for line in lines)
    assert lines[-1] == ".ends cell"


def test_missing_end_and_garbled_values_fail():
    with pytest.raises(ReduceError, match=".ends"):
        reduce(NETLIST.replace(".ends cell", "").splitlines())
    with pytest.raises(ReduceError, match="not a number"):
        reduce(NETLIST.replace("w=0.5u l=0.26u", "w=0.5x l=0.26u").splitlines())


def test_command_line(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    result = run_cli("layout.reduce", str(source), str(tmp_path / "cell.reduced.spice"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "cell.reduced.spice").read_text().count("Xm") == 3
    missing = run_cli("layout.reduce", str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
    assert missing.returncode != 0
