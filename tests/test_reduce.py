"""Merging the fingers of an extracted netlist (layout.reduce)."""

import pytest

from helpers import run_cli
from layout.reduce import ReduceError, instances, reduce, value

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


SCHEMATIC = """* cell, schematic
.subckt cell d g s vdd vss
XM1[1] d g s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM1[0] s g d vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 d g s vss sg13_lv_nmos w=0.5u l=0.26u ng=1 m=1
XM3 d g vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends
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


def test_fingers_split_into_the_schematic_instances():
    lines, count, _, _ = reduce(NETLIST.splitlines(), instances(SCHEMATIC.splitlines()))
    assert count == 4
    short = [parameters(fields) for fields in devices(lines) if "l=0.13u" in fields]
    assert len(short) == 2
    for values in short:
        assert values["w"] == pytest.approx(0.5e-6)
        assert values["ng"] == 1
        assert values["ad"] == pytest.approx((0.1e-12 + 0.4e-12) / 2)


def test_schematic_multiplier_counts_as_instances():
    counts = instances(SCHEMATIC.replace("XM3 d g vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1",
                                         "XM3 d g vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2").splitlines())
    assert counts[("d", "g", "vdd", "vdd", "sg13_lv_pmos", 500)] == 2


def test_device_missing_from_the_schematic_fails():
    schematic = SCHEMATIC.replace("XM2 d g s vss sg13_lv_nmos w=0.5u l=0.26u ng=1 m=1\n", "")
    with pytest.raises(ReduceError, match="no schematic device"):
        reduce(NETLIST.splitlines(), instances(schematic.splitlines()))


def test_fingers_that_do_not_split_fail():
    schematic = SCHEMATIC.replace("XM2 d g s", "XM2[1] d g s vss sg13_lv_nmos w=0.5u l=0.26u ng=1 m=1\nXM2[0] d g s")
    with pytest.raises(ReduceError, match="do not split"):
        reduce(NETLIST.splitlines(), instances(schematic.splitlines()))


def test_schematic_without_devices_fails():
    with pytest.raises(ReduceError, match="no MOS"):
        instances(["* empty", ".subckt cell a b", ".ends"])


def test_command_line(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    schematic = tmp_path / "cell.sch.spice"
    schematic.write_text(SCHEMATIC)
    result = run_cli("layout.reduce", str(source), str(tmp_path / "cell.reduced.spice"), "--schematic", str(schematic))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "cell.reduced.spice").read_text().count("Xm") == 4
    missing = run_cli("layout.reduce", str(tmp_path / "none.spice"), str(tmp_path / "out.spice"),
                      "--schematic", str(schematic))
    assert missing.returncode != 0
    no_schematic = run_cli("layout.reduce", str(source), str(tmp_path / "out.spice"))
    assert no_schematic.returncode != 0
