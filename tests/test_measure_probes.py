import numpy as np
import pytest

from measure import probes
from measure.waveform import MeasureError

TIME = np.linspace(0, 10e-6, 10001)


def test_supply_rise_time_known_ramp():
    # 100 uA idle, then 1 mA/us from 2 us: 1.2 mA above idle at 3.2 us
    supply = 100e-6 + np.clip(TIME - 2e-6, 0, None) * 1e3
    assert probes.supply_rise_time(TIME, supply, 2e-6, 9e-6, 1.2e-3) == pytest.approx(1.2e-6, rel=1e-3)


def test_supply_rise_time_falling_current_never_rises():
    supply = 100e-6 - np.clip(TIME - 2e-6, 0, None) * 1e3
    with pytest.raises(MeasureError):
        probes.supply_rise_time(TIME, supply, 2e-6, 9e-6, 1.2e-3)


def test_gate_headroom_sign_and_size():
    vin = np.full_like(TIME, 1.8)
    gate = np.full_like(TIME, 1.5)
    assert probes.gate_headroom(TIME, vin, gate, 5e-6) == pytest.approx(0.3)


def test_dip_after_overshoot():
    # overshoot to 1.35 V at 6 us, then a dip to 1.17 V at 8 us, against a DC value of 1.2 V
    vout = 1.2 + 0.15 * np.exp(-((TIME - 6e-6) / 0.3e-6) ** 2) - 0.03 * np.exp(-((TIME - 8e-6) / 0.3e-6) ** 2)
    assert probes.dip_below_band(TIME, vout, 5e-6, 1.2) == pytest.approx(0.018, abs=2e-4)


def test_no_dip_reads_zero():
    vout = 1.2 + 0.15 * np.exp(-((TIME - 6e-6) / 0.3e-6) ** 2)
    assert probes.dip_below_band(TIME, vout, 5e-6, 1.2) == 0.0
