"""Input-referred hysteresis from a triangular sweep of a differential input, up and then down.
The up sweep ends where the input reaches its maximum, and each sweep must carry the output through its threshold exactly once."""

import argparse

import numpy as np

from measure.cli import run, spice_number
from measure.crossing import crossings
from measure.waveform import MeasureError, read_real


def turning_point(differential_input):
    top = int(differential_input.argmax())
    if top == 0 or top == len(differential_input) - 1:
        raise MeasureError("the input does not rise and then fall")
    return top


def trip_point(time, differential_input, differential_output, level, sweep):
    """Input at which the output crosses level within one sweep."""
    instants, _ = crossings(time, differential_output, level)
    if len(instants) != 1:
        raise MeasureError(f"the output crosses {level:g} V {len(instants)} times on the {sweep} sweep, where once is needed")
    return float(np.interp(instants[0], time, differential_input))


def hysteresis_figures(time, differential_input, differential_output, level):
    top = turning_point(differential_input)
    up = trip_point(time[: top + 1], differential_input[: top + 1], differential_output[: top + 1], level, "up")
    down = trip_point(time[top:], differential_input[top:], differential_output[top:], level, "down")
    return {"hysteresis_mv": 1e3 * abs(up - down), "trip_up_mv": 1e3 * up, "trip_down_mv": 1e3 * down}


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(prog="measure.hysteresis", description=__doc__.splitlines()[0])
    parser.add_argument("wave", help="transient table from wrdata")
    parser.add_argument("--input", required=True, help="positive input vector")
    parser.add_argument("--input-ref", help="negative input vector (default: the input is single)")
    parser.add_argument("--output", required=True, help="positive output vector")
    parser.add_argument("--output-ref", help="negative output vector (default: the output is single)")
    parser.add_argument("--level", type=spice_number, default=0.0, help="output threshold, V (default 0)")
    return parser.parse_args(argv)


def differential(path, positive, negative):
    names = [positive] if negative is None else [positive, negative]
    time, vectors = read_real(path, names)
    return time, vectors[0] if negative is None else vectors[0] - vectors[1]


def figures(arguments):
    time, differential_input = differential(arguments.wave, arguments.input, arguments.input_ref)
    _, differential_output = differential(arguments.wave, arguments.output, arguments.output_ref)
    yield hysteresis_figures(time, differential_input, differential_output, arguments.level)


def main(argv=None):
    run("measure.hysteresis", figures(parse_arguments(argv)))


if __name__ == "__main__":
    main()
