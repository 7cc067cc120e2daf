"""Command-line plumbing shared by the measurements: SPICE numbers, figure lines and the exit status.
A measurement that fails prints its reason on stderr and exits with status 1, after the figures it could make."""

import argparse
import os
import re
import sys

import numpy as np

from measure.waveform import MeasureError

SCALE_FACTORS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


def spice_number(text):
    """A number as ngspice reads it: 20u, 50mA, 1.2, 1e-6."""
    match = NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    mantissa, factor = match.groups()
    return float(mantissa) * SCALE_FACTORS.get(factor, 1.0)


def decimal(value):
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")


def print_figures(figures):
    """Print one group of figures as name = value lines; returns how many were printed."""
    for name, value in figures.items():
        print(f"{name} = {decimal(value)}", flush=True)
    return len(figures)


def run(program, groups):
    """Print each group of figures as it comes; stop with status 1 at the first failure."""
    try:
        for figures in groups:
            print_figures(figures)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)


def bench_folder(program, arguments):
    """The run folder named on the command line, or else $SIGNOFF_DIR."""
    if len(arguments) > 1:
        raise SystemExit(f"usage: python3 -m measure.{program} [FOLDER]")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit(f"measure.{program}: give a folder or set SIGNOFF_DIR")
    return folder
