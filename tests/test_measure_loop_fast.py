"""Tests of the fast-path loop figures: the phase crossing of G and the describing function N."""

import os
import subprocess
import sys

import numpy as np
import pytest

from measure import loop_fast
from measure.waveform import MeasureError, read_complex
from tests.helpers import ROOT

CASES = ROOT / "tests" / "cases" / "measure"


def three_poles(frequency, gain=1e3, pole=1e6):
    return gain / (1 + 1j * frequency / pole) ** 3


def test_crossing_of_the_small_case():
    # magnitudes 100, 80, 10, 1, 0.1 and phases 0, -45, -135, -225, -270 deg, one a decade from 10 kHz
    frequency, ratio = read_complex(CASES / "loop_fast_ac_small.dat", "g_return")
    f180, magnitude = loop_fast.phase_crossing(frequency, ratio)
    assert f180 == pytest.approx(10 ** 6.5, rel=1e-6)
    assert magnitude == pytest.approx(10 ** 0.5, rel=1e-6)


def test_crossing_of_three_equal_poles():
    # each pole gives 60 degrees at tan(60 deg) times its frequency, where |G| is 1/8 of its start
    frequency = np.logspace(3, 9, 600)
    f180, magnitude = loop_fast.phase_crossing(frequency, three_poles(frequency))
    assert f180 == pytest.approx(np.sqrt(3) * 1e6, rel=1e-3)
    assert magnitude == pytest.approx(1e3 / 8, rel=1e-3)


def test_inverted_break_fails():
    frequency = np.logspace(3, 9, 100)
    with pytest.raises(MeasureError, match="wrong sign"):
        loop_fast.phase_crossing(frequency, -three_poles(frequency))


def test_phase_that_never_reaches_minus_180_fails():
    frequency = np.logspace(3, 9, 100)
    with pytest.raises(MeasureError, match="never reaches"):
        loop_fast.phase_crossing(frequency, 1e3 / (1 + 1j * frequency / 1e6) ** 2)


def dead_zone_gain(amplitude, band, slope):
    """N of a dead zone of half width band with slope outside it, for a sine of that amplitude."""
    ratio = np.minimum(band / amplitude, 1.0)
    return slope * (1 - (2 / np.pi) * (np.arcsin(ratio) + ratio * np.sqrt(1 - ratio ** 2)))


def stepped_drive(frequency, first, growth, cycles, steps, band, slope, delay, seed=7):
    """Stepped sine through a dead zone, the output delayed; sampled on an uneven grid."""
    stop = steps * cycles / frequency
    rng = np.random.default_rng(seed)
    step = rng.uniform(0.3, 1.0, size=int(stop * frequency * 300) + 10) / (150 * frequency)
    time = np.concatenate(([0.0], np.cumsum(step)))
    time = np.append(time[time < stop], stop)

    def drive(at):
        index = np.minimum(np.floor(np.maximum(at, 0) * frequency / cycles), steps - 1)
        return first * growth ** index * np.sin(2 * np.pi * frequency * at) * (at >= 0)

    late = drive(time - delay)
    out = slope * np.sign(late) * np.maximum(np.abs(late) - band, 0)
    return time, drive(time), out


def test_describing_function_of_a_dead_zone():
    frequency, band, slope, delay = 5e6, 0.1, 2e-3, 10e-9
    time, drive_in, drive_out = stepped_drive(frequency, 0.02, 1.3, 6, 12, band, slope, delay)
    amplitudes, gains = loop_fast.describing_function(time, drive_in, drive_out, frequency, cycles=6, steps=12, settle=2)
    assert amplitudes == pytest.approx(0.02 * 1.3 ** np.arange(12), rel=1e-3)
    expected = dead_zone_gain(amplitudes, band, slope)
    assert np.abs(gains) == pytest.approx(expected, abs=2e-3 * slope)
    conducting = expected > 0.05 * slope
    phase = np.degrees(np.angle(gains[conducting]))
    assert phase == pytest.approx(-360 * frequency * delay, abs=0.5)


def test_unity_amplitude_is_interpolated_in_log_amplitude():
    amplitudes = np.array([0.01, 0.1, 1.0])
    assert loop_fast.unity_amplitude(amplitudes, np.array([0.2, 0.5, 1.5])) == pytest.approx(10 ** -0.5)
    assert loop_fast.unity_amplitude(amplitudes, np.array([0.2, 0.5, 0.9])) is None
    assert loop_fast.unity_amplitude(amplitudes, np.array([1.2, 0.5, 0.9])) == pytest.approx(0.01)


def test_step_without_a_whole_period_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasureError, match="whole period"):
        loop_fast.fundamental(time, np.sin(time), 1e5, 0, 1e-6)


# Post script

def write_bench_records(folder, drive_frequency=None, band=0.1, slope=2e-3):
    frequency = np.logspace(4, 9, 201)
    ratio = three_poles(frequency, gain=1e3, pole=2e6)
    table = np.column_stack([frequency, ratio.real, ratio.imag])
    np.savetxt(folder / "loop_fast_ac.dat", table, fmt="%.9e", header="frequency g_return g_return", comments="")
    f180 = np.sqrt(3) * 2e6
    drive_frequency = f180 if drive_frequency is None else drive_frequency
    time, drive_in, drive_out = stepped_drive(drive_frequency, 0.004, 1.3, loop_fast.DRIVE_CYCLES,
                                              loop_fast.DRIVE_STEPS, band, slope, 0.0)
    table = np.column_stack([time, drive_in, drive_out, np.full_like(time, drive_frequency)])
    np.savetxt(folder / "loop_fast_tran.dat", table, fmt="%.9e", header="time drive_in drive_out v(frequency)", comments="")


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "measure.loop_fast"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_script_finds_the_unity_amplitude(tmp_path):
    # |G| is 125 V/A at -180 deg, so the dead zone's N reaches 8 mA/V where 1 - N/slope is 0.6
    write_bench_records(tmp_path, slope=20e-3)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["f180_mhz"]) == pytest.approx(np.sqrt(3) * 2, rel=1e-3)
    assert float(printed["g_f180_v_per_a"]) == pytest.approx(125, rel=1e-3)
    assert int(printed["unity_reached"]) == 1
    amplitudes = np.geomspace(0.1, 1.0, 2001)
    crossing = amplitudes[np.argmax(dead_zone_gain(amplitudes, 0.1, 20e-3) * 125 >= 1)]
    assert float(printed["unity_amplitude_mv"]) == pytest.approx(1e3 * crossing, rel=0.03)


def test_post_script_reports_a_loop_that_never_reaches_unity(tmp_path):
    write_bench_records(tmp_path, slope=2e-3)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(printed["unity_reached"]) == 0
    assert "unity_amplitude_mv" not in printed
    assert float(printed["ng_peak"]) < 1


def test_post_script_fails_on_a_drive_off_the_crossing(tmp_path):
    write_bench_records(tmp_path, drive_frequency=5e6)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "drove at" in result.stderr
    assert "f180_mhz" in result.stdout


def test_post_script_fails_without_records(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_record_of_another_length_fails():
    time, drive_in, drive_out = stepped_drive(5e6, 0.02, 1.3, 6, 12, 0.1, 2e-3, 0.0)
    with pytest.raises(MeasureError, match="record ends"):
        loop_fast.describing_function(time, drive_in, drive_out, 5e6, cycles=6, steps=10, settle=2)
