"""Bench post script runner for the tests"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, folder=None):
    """Run a post script from the project root, with SIGNOFF_DIR set to folder or unset."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(stdout):
    """The 'name = value' lines of a post script's output as floats."""
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values
