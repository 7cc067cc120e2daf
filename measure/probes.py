"""Design-review probes on the load-step record: pass current after the rising edge, gate headroom and the dip after the overshoot.
The pass current is read as the rise of the VIN supply current over its value just before the edge."""

import numpy as np

from measure.crossing import crossings, segment
from measure.load_step import BAND, settled
from measure.waveform import MeasureError


def supply_rise_time(time, supply_current, start, stop, threshold):
    """Time from start until the VIN current has risen by threshold over its settled value before start."""
    before = settled(time, supply_current, start)
    window, samples = segment(time, supply_current, start, stop)
    found, _ = crossings(window, samples - before, threshold)
    if len(found) == 0:
        raise MeasureError(f"the supply current never rises by {threshold} A after {start} s")
    return found[0] - start


def gate_headroom(time, vin, gate, instant):
    """VIN - PG, settled just before instant."""
    return settled(time, vin - gate, instant)


def dip_below_band(time, vout, fall, dc, band=BAND):
    """How far VOUT falls below the lower edge of the band after the overshoot peak (0 when it never does)."""
    window, samples = segment(time, vout, fall, time[-1])
    after_peak = samples[samples.argmax():]
    return max(0.0, (dc * (1 - band)) - float(np.min(after_peak)))
