"""Loop gain, crossover and phase margin from the return ratio T(f) of the broken loop, written by wrdata as a complex vector.
T is positive and real at low frequency for negative feedback, its phase is unwrapped from the lowest frequency, and the worst margin over all downward unity crossings is reported."""

import argparse

import numpy as np

from measure.cli import run
from measure.crossing import crossings
from measure.waveform import MeasureError, read_complex

HIGHEST_START_HZ = 10.0


def gain_db(frequency, ratio):
    if frequency[0] > HIGHEST_START_HZ:
        raise MeasureError(f"the data start at {frequency[0]:.4g} Hz, above {HIGHEST_START_HZ:g} Hz")
    if ratio[0].real <= 0:
        raise MeasureError(f"T is {ratio[0]:.4g} at {frequency[0]:.4g} Hz, not positive: the loop is broken with the wrong sign")
    if abs(ratio[0]) <= 1:
        raise MeasureError(f"|T| starts at {abs(ratio[0]):.4g}, below 1")
    return 20 * np.log10(abs(ratio[0]))


def unity_crossings(frequency, ratio):
    """Crossover frequencies where |T| falls through 1, and the phase margin at each."""
    log_frequency = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.abs(ratio))
    phase_deg = np.degrees(np.unwrap(np.angle(ratio)))

    positions, directions = crossings(log_frequency, magnitude_db, 0.0)
    if magnitude_db[-1] >= 0:
        raise MeasureError(f"|T| is still {magnitude_db[-1]:.2f} dB at {frequency[-1]:.4g} Hz, the last crossover lies beyond the data")
    falling = positions[directions < 0]
    return 10 ** falling, 180 + np.interp(falling, log_frequency, phase_deg)


def loop_figures(frequency, ratio):
    gain = gain_db(frequency, ratio)
    crossover, margin = unity_crossings(frequency, ratio)
    worst = margin.argmin()
    return {"gain_db": gain, "pm_deg": margin[worst], "crossover_hz": crossover[worst]}


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(prog="measure.loop", description=__doc__.splitlines()[0])
    parser.add_argument("wave", help="AC table from wrdata")
    parser.add_argument("--ratio", required=True, help="complex vector of the return ratio T")
    return parser.parse_args(argv)


def figures(arguments):
    frequency, ratio = read_complex(arguments.wave, arguments.ratio)
    yield loop_figures(frequency, ratio)


def main(argv=None):
    run("measure.loop", figures(parse_arguments(argv)))


if __name__ == "__main__":
    main()
