"""The netlist build: the kit is pinned, and a netlist with a missing device stops make."""

import os
import shutil
import subprocess

import pytest

from helpers import ROOT



def make(target, cwd, pdk):
    environment = dict(os.environ, PDK=pdk, HOME=str(cwd))
    return subprocess.run(["make", "-f", str(ROOT / "Makefile"), target], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def tree(tmp_path):
    for tool in ("make", "xschem"):
        assert shutil.which(tool), f"{tool} is not installed"
    (tmp_path / "cells").mkdir()
    return tmp_path


def test_missing_device_stops_the_build(tree):
    shutil.copy(ROOT / "tests/cases/missing_device.sch", tree / "cells/missing_device.sch")
    result = make("build/xschem/missing_device.spice", tree, "ihp-sg13g2")
    assert result.returncode != 0
    assert not (tree / "build/xschem/missing_device.spice").exists()


def test_other_kit_in_the_environment_is_overridden(tree):
    shutil.copy(ROOT / "cells/rload.sch", tree / "cells/rload.sch")
    result = make("build/xschem/rload.spice", tree, "nokit")
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (tree / "build/xschem/rload.spice").read_text()
    assert "IS MISSING" not in netlist
    assert "rsil" in netlist
