"""Shared pieces of the measurement tests."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, columns):
    names = list(columns)
    lines = ["".join(f" {name:<17s}" for name in names)]
    for row in range(len(columns["time"])):
        lines.append("".join(f"{columns[name][row]: .10e} " for name in names))
    path.write_text("\n".join(lines) + "\n")


def run_cli(module, *arguments, env=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", module, *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
