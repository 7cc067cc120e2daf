"""Design-review probes on the load-step record: pass current after the rising edge, gate headroom and the dip after the overshoot.
The pass current is read as the rise of the VIN supply current over its value just before the edge."""

import numpy as np

from measure.crossing import crossings, segment, window_mean
from measure.waveform import MeasureError

SETTLE_WINDOW = 0.2e-6


def supply_rise_time(time, supply_current, start, stop, threshold):
    """Time from start until the VIN current has risen by threshold over its settled value before start."""
    before = window_mean(time, supply_current, start - SETTLE_WINDOW, start)
    window, samples = segment(time, supply_current, start, stop)
    found, _ = crossings(window, samples - before, threshold)
    if len(found) == 0:
        raise MeasureError(f"the supply current never rises by {threshold} A after {start} s")
    return found[0] - start


def gate_headroom(time, vin, gate, instant):
    """VIN - PG, settled just before instant."""
    return window_mean(time, vin - gate, instant - SETTLE_WINDOW, instant)


def dip_below_band(time, vout, fall, dc, band=0.01):
    """How far VOUT falls below the lower edge of the band after the overshoot peak (0 when it never does)."""
    window, samples = segment(time, vout, fall, time[-1])
    after_peak = samples[samples.argmax():]
    return max(0.0, (dc * (1 - band)) - float(np.min(after_peak)))
