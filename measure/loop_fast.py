"""Fast path's own loop, broken at the transconductor's inputs: G from the AC run and N from the stepped sine.
G is the voltage returned across the gain stage's outputs per ampere into PG, signed to be positive at low
frequency. N is the fundamental of the transconductor's current into PG over the drive amplitude at its inputs,
so the fast path can cycle where N G = -1."""

import os
import sys

import numpy as np

from measure.benches import report
from measure.cli import bench_folder
from measure.crossing import crossings
from measure.waveform import MeasureError, read_complex, read_real

# bench/loop_fast.sp, drive_cycles and drive_steps
DRIVE_CYCLES = 6
DRIVE_STEPS = 20
# cycles at the start of each step left out, so the fundamental is read on a settled stretch
SETTLE_CYCLES = 2
# the deck's frequency comes from its own phase crossing and must agree with the one found here
FREQUENCY_TOLERANCE = 0.02
SAMPLES_PER_CYCLE = 256


def phase_crossing(frequency, ratio, degrees=-180.0):
    """First frequency where the phase of ratio, unwrapped from the lowest frequency, falls through degrees, and |ratio| there."""
    if abs(np.degrees(np.angle(ratio[0]))) >= 90:
        raise MeasureError(f"G is {ratio[0]:.4g} at {frequency[0]:.4g} Hz, not positive: the break has the wrong sign")
    log_frequency = np.log10(frequency)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    positions, directions = crossings(log_frequency, phase, degrees)
    falling = positions[directions < 0]
    if falling.size == 0:
        raise MeasureError(f"the phase of G never reaches {degrees:g} deg up to {frequency[-1]:.4g} Hz (it ends at {phase[-1]:.1f} deg)")
    where = falling[0]
    magnitude = 10 ** np.interp(where, log_frequency, np.log10(np.abs(ratio)))
    return float(10 ** where), float(magnitude)


def fundamental(time, value, frequency, start, stop):
    """Complex amplitude of value at frequency over whole periods from start to stop, on a uniform resampling."""
    periods = round((stop - start) * frequency)
    if periods < 1:
        raise MeasureError(f"the stretch from {start:.4g} s to {stop:.4g} s holds no whole period at {frequency:.4g} Hz")
    # the deck's stop time is rounded, so a stretch may end a hair past the last sample
    if not time[0] <= start < stop <= time[-1] + 1e-3 / frequency:
        raise MeasureError(f"the stretch from {start:.4g} s to {stop:.4g} s lies outside the record of {time[0]:.4g} s to {time[-1]:.4g} s")
    grid = start + np.arange(periods * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * frequency)
    samples = np.interp(grid, time, value)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))


def describing_function(time, drive_in, drive_out, frequency, cycles=DRIVE_CYCLES, steps=DRIVE_STEPS, settle=SETTLE_CYCLES):
    """Drive amplitude and N of every amplitude step: the last cycles - settle periods of each step."""
    if not 0 <= settle < cycles:
        raise MeasureError(f"{settle} settling cycles leave nothing of a {cycles}-cycle step")
    period = 1 / frequency
    if abs(time[-1] - steps * cycles * period) > 0.01 * cycles * period:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, where {steps} steps of {cycles} cycles end at "
                           f"{steps * cycles * period:.4g} s: the deck's drive differs from the one measured here")
    amplitudes, gains = [], []
    for step in range(steps):
        start = (step * cycles + settle) * period
        stop = (step + 1) * cycles * period
        drive = fundamental(time, drive_in, frequency, start, stop)
        if abs(drive) == 0:
            raise MeasureError(f"no drive at the inputs in step {step + 1}")
        amplitudes.append(abs(drive))
        gains.append(fundamental(time, drive_out, frequency, start, stop) / drive)
    return np.array(amplitudes), np.array(gains)


def unity_amplitude(amplitudes, loop_gains):
    """Drive amplitude where |N G| first reaches 1, interpolated in log amplitude, or None."""
    above = np.flatnonzero(loop_gains >= 1)
    if above.size == 0:
        return None
    first = above[0]
    if first == 0:
        return float(amplitudes[0])
    low, high = first - 1, first
    fraction = (1 - loop_gains[low]) / (loop_gains[high] - loop_gains[low])
    log_amplitude = np.log(amplitudes[low]) + fraction * (np.log(amplitudes[high]) - np.log(amplitudes[low]))
    return float(np.exp(log_amplitude))


def loop_fast_figures(frequency, ratio, time, drive_in, drive_out, drive_frequency):
    f180, magnitude = phase_crossing(frequency, ratio)
    yield {"f180_mhz": 1e-6 * f180, "g_f180_v_per_a": magnitude}

    if abs(drive_frequency / f180 - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"the deck drove at {drive_frequency:.5g} Hz, but G reaches -180 deg at {f180:.5g} Hz")
    amplitudes, gains = describing_function(time, drive_in, drive_out, drive_frequency)
    loop_gains = np.abs(gains) * magnitude
    peak = int(loop_gains.argmax())
    figures = {
        "drive_top_mv": 1e3 * amplitudes[-1],
        "n_peak_ua_per_v": 1e6 * abs(gains[peak]),
        "n_peak_phase_deg": float(np.degrees(np.angle(gains[peak]))),
        "ng_peak": loop_gains[peak],
        "ng_peak_amplitude_mv": 1e3 * amplitudes[peak],
    }
    unity = unity_amplitude(amplitudes, loop_gains)
    figures["unity_reached"] = int(unity is not None)
    if unity is not None:
        figures["unity_amplitude_mv"] = 1e3 * unity
    yield figures


def bench_figures(folder):
    frequency, ratio = read_complex(os.path.join(folder, "loop_fast_ac.dat"), "g_return")
    time, (drive_in, drive_out, drive_frequency) = read_real(
        os.path.join(folder, "loop_fast_tran.dat"), ["drive_in", "drive_out", "v(frequency)"])
    yield from loop_fast_figures(frequency, ratio, time, drive_in, drive_out, float(drive_frequency[0]))


def main(argv=None):
    folder = bench_folder("loop_fast", sys.argv[1:] if argv is None else argv)
    printed, failed = report([bench_figures(folder)])
    if failed or printed == 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
