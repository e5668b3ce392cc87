"""LO sequencer testbench in Icarus, printed as sign-off figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/lo_sequencer.sv", "rtl/tb_lo_sequencer.sv")
TOP = "tb_lo_sequencer"
KIT_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
COUNTS = ("checks", "failures", "unknown_outputs")
SHOWN_FAILURES = 20

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def parse_log(text):
    """Counts printed by the testbench, checked against its own FAIL lines."""
    counts = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in COUNTS:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)

    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError("testbench printed no " + ", ".join(missing))
    if counts["checks"] == 0:
        raise BenchError("testbench made no checks")

    # Every failure prints one line, so a count that disagrees means a garbled log
    fail_lines = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if fail_lines != counts["failures"]:
        raise BenchError(f"{fail_lines} FAIL lines against failures = {counts['failures']}")
    if counts["unknown_outputs"] > counts["failures"]:
        raise BenchError("more unknown outputs than failures")
    return counts


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"no kit model {path}")
    return paths


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}\n{tail}")
    return result.stdout


def simulate(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "tb_lo_sequencer.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image),
         *[str(ROOT / source) for source in SOURCES], *map(str, kit_models())],
        workdir / "iverilog.log")
    return run(["vvp", "-n", str(image)], workdir / "vvp.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic-bench")))
    parser.add_argument("--log", type=Path, help="parse this simulator log and run nothing")
    arguments = parser.parse_args(argv)

    try:
        text = arguments.log.read_text() if arguments.log else simulate(arguments.workdir)
        counts = parse_log(text)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    fail_lines = [line for line in text.splitlines() if line.startswith("FAIL ")]
    for line in fail_lines[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    print(f"failures = {counts['failures']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
