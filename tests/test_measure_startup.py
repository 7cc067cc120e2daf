"""Tests of the start-up measurement on piecewise-linear VOUT records of known answer."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tests.helpers import run_module, write_table  # noqa: E402
from measure.startup import peak, startup_time  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

US = 1e-6
START = 2 * US
DC = 1.2


def sample(breakpoints, stop=45 * US):
    """VOUT through the given (us, V) corners on an uneven time grid that contains every corner."""
    steps = np.random.default_rng(3).uniform(5e-9, 80e-9, size=int(stop / 20e-9))
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    corners = np.array([t for t, _ in breakpoints]) * US
    time = np.union1d(grid[grid < stop], np.append(corners[corners < stop], stop))
    return time, np.interp(time, corners, [v for _, v in breakpoints])


def test_monotonic_rise():
    time, vout = sample([(0, 0.0), (2, 0.0), (10, DC), (50, DC)])
    assert 1e6 * startup_time(time, vout, START, DC, 0.01) == pytest.approx(8 * 0.99, abs=1e-6)
    assert 1e6 * startup_time(time, vout, START, DC, 0.02) == pytest.approx(8 * 0.98, abs=1e-6)
    assert peak(time, vout, START) == pytest.approx(DC)


def test_overshoot_toward_vin_gives_the_late_time():
    time, vout = sample([(0, 0.0), (2, 0.0), (3, 1.8), (12, 1.8), (14, DC), (50, DC)])
    assert 1e6 * startup_time(time, vout, START, DC, 0.01) == pytest.approx(12 + 2 * (1.8 - 1.212) / 0.6 - 2, abs=1e-6)
    assert peak(time, vout, START) == pytest.approx(1.8)


def test_ringing_gives_the_last_entry():
    time, vout = sample([(0, 0.0), (2, 0.0), (4, 1.26), (5, 1.15), (6, 1.23), (7, 1.195), (8, DC), (50, DC)])
    last = 6 + (1.212 - 1.23) / (1.195 - 1.23)
    assert 1e6 * startup_time(time, vout, START, DC, 0.01) == pytest.approx(last - 2, abs=1e-6)
    assert peak(time, vout, START) == pytest.approx(1.26)


def test_band_is_around_the_dc_value_passed_in():
    time, vout = sample([(0, 0.0), (2, 0.0), (10, 1.19), (50, 1.19)])
    assert 1e6 * startup_time(time, vout, START, 1.18, 0.01) == pytest.approx(8 * (1.18 * 0.99) / 1.19, abs=1e-6)
    with pytest.raises(MeasureError, match="outside the band"):
        startup_time(time, vout, START, 1.21, 0.005)


def test_collapse_after_settling_fails():
    time, vout = sample([(0, 0.0), (2, 0.0), (10, DC), (30, DC), (31, 0.3), (50, 0.3)])
    with pytest.raises(MeasureError, match="no start-up"):
        startup_time(time, vout, START, DC, 0.01)


def test_record_shorter_than_40_us_after_the_start_fails():
    time, vout = sample([(0, 0.0), (2, 0.0), (10, DC), (50, DC)], stop=41.5 * US)
    with pytest.raises(MeasureError, match="40 us are needed"):
        startup_time(time, vout, START, DC, 0.01)


def test_peak_ignores_what_comes_before_the_start():
    time, vout = sample([(0, 0.0), (0.5, 1.5), (1.0, 0.0), (2, 0.0), (10, DC), (50, DC)])
    assert peak(time, vout, START) == pytest.approx(DC)


# Command line

def run_cli(*arguments):
    return run_module("measure.startup", *arguments)


def test_command_line_with_a_dc_sweep(tmp_path):
    time, vout = sample([(0, 0.0), (2, 0.0), (3, 1.8), (12, 1.8), (14, DC), (50, DC)])
    write_table(tmp_path / "wave.dat", "time", time, vout)
    write_table(tmp_path / "dc.dat", "i-sweep", np.array([0.0, 0.05]), np.array([DC, 1.19]))

    result = run_cli(tmp_path / "wave.dat", "--start", "2u", "--name", "enable_us", "--dc", tmp_path / "dc.dat")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["enable_us"]) == pytest.approx(11.96, abs=1e-4)
    assert float(printed["peak_v"]) == pytest.approx(1.8, abs=1e-6)


def test_command_line_fails_on_collapse(tmp_path):
    time, vout = sample([(0, 0.0), (2, 0.0), (10, DC), (30, DC), (31, 0.3), (50, 0.3)])
    write_table(tmp_path / "wave.dat", "time", time, vout)
    result = run_cli(tmp_path / "wave.dat", "--start", "2u", "--name", "supply_us", "--dc-value", DC)
    assert result.returncode == 1
    assert "supply_us" not in result.stdout
    assert "no start-up" in result.stderr


def test_command_line_fails_on_a_missing_column(tmp_path):
    time, vout = sample([(0, 0.0), (2, 0.0), (10, DC), (50, DC)])
    write_table(tmp_path / "wave.dat", "time", time, vout)
    result = run_cli(tmp_path / "wave.dat", "--vout", "v(out)", "--start", "2u", "--name", "enable_us", "--dc-value", DC)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no vector v(out)" in result.stderr
