"""Helpers shared by the measurement tests: writing a wrdata-style table and running a measurement module."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, scale_name, scale, vout):
    """A two-column table as ngspice's wrdata writes it under wr_singlescale and wr_vecnames."""
    np.savetxt(path, np.column_stack((scale, vout)), fmt="%.9e", header=f"{scale_name} v(vout)", comments="")


def run_module(module, *arguments):
    """python3 -m module arguments, from the project's root, with its output captured."""
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
