"""Fast-path firings after a load edge, the PG top and the late ripple of VOUT.
A firing is one pulse of drive into PG above THRESHOLD in one direction. The drive is read as the
current into PG, so a pull-up is positive and a pull-down negative."""

import numpy as np

from measure.crossing import crossings, segment
from measure.waveform import MeasureError

THRESHOLD = 5e-6

# VOUT must hold still from this long after each edge start to the end of that edge's window
RIPPLE_DELAY = 10e-6


def check_record(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"{name}: {value.size} samples against {time.size} instants")
    if time.size < 2:
        raise MeasureError(f"{name}: fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: a sample is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return time, value


def pulses_above(time, value, threshold):
    """Separate stretches of value above threshold, one counted for a stretch that starts above it."""
    _, directions = crossings(time, value, threshold)
    return int(value[0] >= threshold) + int(np.count_nonzero(directions > 0))


def firings(time, drive, start, stop, threshold=THRESHOLD):
    """Pulses from start to stop: (pull-ups, pull-downs)."""
    if threshold <= 0:
        raise MeasureError(f"firing threshold {threshold} A is not positive")
    time, drive = check_record(time, drive, "drive")
    window, samples = segment(time, drive, start, stop)
    return pulses_above(window, samples, threshold), pulses_above(window, -samples, threshold)


def edge_firings(time, drive, start, stop, answer, threshold=THRESHOLD):
    """Firings toward the error that an edge made, and firings back against it.

    answer is the sign of the drive into PG that corrects the edge's error: -1 (pull-down) after a
    rising load edge, where VOUT falls, and +1 (pull-up) after a falling one.
    """
    if answer not in (-1, 1):
        raise MeasureError(f"answer must be -1 or +1, not {answer!r}")
    up, down = firings(time, drive, start, stop, threshold)
    return (up, down) if answer > 0 else (down, up)


def first_firing(time, drive, start, stop, answer, threshold=THRESHOLD):
    """Time from start until the drive toward the error first passes threshold."""
    if answer not in (-1, 1):
        raise MeasureError(f"answer must be -1 or +1, not {answer!r}")
    time, drive = check_record(time, drive, "drive")
    window, samples = segment(time, answer * drive, start, stop)
    if samples[0] >= threshold:
        return 0.0
    found, directions = crossings(window, samples, threshold)
    if not np.any(directions > 0):
        raise MeasureError(f"no firing above {threshold} A from {start:.4g} s to {stop:.4g} s")
    return float(found[directions > 0][0] - start)


def peak(time, value, start, stop):
    """Highest value from start to stop."""
    time, value = check_record(time, value, "value")
    _, samples = segment(time, value, start, stop)
    return float(samples.max())


def peak_to_peak(time, value, start, stop):
    time, value = check_record(time, value, "value")
    _, samples = segment(time, value, start, stop)
    return float(samples.max() - samples.min())


def drive_into_gate(pullup, pulldown):
    """Transconductor current into PG from the kit's ids of its output devices.

    The PMOS ids is positive while it sources current into its drain, the NMOS ids while it sinks
    current from its drain, so the pull-up adds and the pull-down subtracts.
    """
    return np.asarray(pullup, dtype=float) - np.asarray(pulldown, dtype=float)


def edge_figures(time, vout, gate, drive, edges, ripple_delay=RIPPLE_DELAY):
    """Firings each way, largest drive each way, PG top and late VOUT ripple after each edge.

    edges holds (name, start, stop, answer) with answer as in edge_firings. An edge whose window is
    no longer than ripple_delay has no late stretch, so it gets no ripple figure.
    """
    for name, start, stop, answer in edges:
        toward, back = edge_firings(time, drive, start, stop, answer)
        figures = {
            f"{name}_firings_toward": toward,
            f"{name}_firings_back": back,
            f"{name}_fast_toward_peak_ua": 1e6 * peak(time, answer * drive, start, stop),
            f"{name}_fast_back_peak_ua": 1e6 * peak(time, -answer * drive, start, stop),
            f"{name}_pg_top_v": peak(time, gate, start, stop),
        }
        if stop - start > ripple_delay:
            figures[f"{name}_ripple_mv"] = 1e3 * peak_to_peak(time, vout, start + ripple_delay, stop)
        yield figures
