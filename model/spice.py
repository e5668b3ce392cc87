"""ngspice runs of a command bench, in its run folder, with the sign-off's header and cells."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from measure import spectrum
from measure.spectrum import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "hrmixer.osdi"

# ngspice reports some failures only in its log and still exits 0
FAILURES = re.compile(r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|could not find"
                      r"|unknown (subckt|model|parameter)|no such vector", re.IGNORECASE)


class Bench:
    """What signoff hands a command bench: its run folder, header, cells, corner and supply."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.corner = environment["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise MeasurementError(f"SIGNOFF_VDD reads '{environment['SIGNOFF_VDD']}'") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")
        kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        self.kit_osdi = sorted(kit.glob("*.osdi"))
        if not self.kit_osdi:
            raise MeasurementError(f"no compiled device models in {kit}")
        self.seconds = {}

    def transistor_folder(self):
        return self._folder("blocks", self.kit_osdi)

    def model_folder(self):
        if not OSDI.is_file():
            raise MeasurementError(f"{OSDI} is missing; build it with make model")
        return self._folder("model", [OSDI])

    def _folder(self, name, osdi):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        return folder

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def run(folder, name, deck, tables):
    """Run deck as folder/name.sp and read each wrdata table named in tables: {file: columns}."""
    for file in tables:
        (folder / file).unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=3600, env=dict(os.environ, ROOT=str(ROOT)))
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran for more than an hour") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log.write_text(result.stdout + result.stderr)
    print(f"{name}: {seconds:.1f} s of CPU", file=sys.stderr)

    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    failures = [line for line in (result.stdout + result.stderr).splitlines() if FAILURES.search(line)]
    if failures:
        raise MeasurementError(f"{name}: {failures[0].strip()}; see {log}")
    return {file: spectrum.read_table(folder / file, columns) for file, columns in tables.items()}, seconds
