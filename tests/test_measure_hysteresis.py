"""Tests of the hysteresis measurement on comparator records of known trip points."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tests.helpers import run_module  # noqa: E402
from measure.hysteresis import hysteresis_figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

US = 1e-6


def triangle(stop=20 * US, swing=0.05):
    """Input from -swing up to +swing at stop/2 and back, on an uneven time grid that holds the turning point."""
    steps = np.random.default_rng(5).uniform(2e-9, 20e-9, size=int(stop / 10e-9))
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.union1d(grid[grid < stop], [stop / 2, stop])
    return time, np.interp(time, [0, stop / 2, stop], [-swing, swing, -swing])


def comparator(time, differential_input, trip_up, trip_down, width=2e-3, swing=0.5):
    """Output that moves through zero at trip_up on the way up and at trip_down on the way down."""
    rising = np.gradient(differential_input, time) > 0
    trip = np.where(rising, trip_up, trip_down)
    return swing * np.clip((differential_input - trip) / width, -1, 1)


@pytest.mark.parametrize("trip_up, trip_down", [(7e-3, -3e-3), (-3e-3, 7e-3), (12e-3, 10e-3)])
def test_hysteresis_from_known_trip_points(trip_up, trip_down):
    time, differential_input = triangle()
    output = comparator(time, differential_input, trip_up, trip_down)
    figures = hysteresis_figures(time, differential_input, output, 0.0)
    assert figures["hysteresis_mv"] == pytest.approx(1e3 * abs(trip_up - trip_down), abs=1e-6)
    assert figures["trip_up_mv"] == pytest.approx(1e3 * trip_up, abs=1e-6)
    assert figures["trip_down_mv"] == pytest.approx(1e3 * trip_down, abs=1e-6)


def test_threshold_level_is_applied():
    time, differential_input = triangle()
    output = 0.6 + comparator(time, differential_input, 4e-3, -2e-3)
    figures = hysteresis_figures(time, differential_input, output, 0.6)
    assert figures["hysteresis_mv"] == pytest.approx(6.0, abs=1e-6)
    with pytest.raises(MeasureError, match="0 times"):
        hysteresis_figures(time, differential_input, output, 0.0)


def test_turning_point_is_where_the_input_stops_rising():
    time, differential_input = triangle()
    held = np.where(time < 2 * US, -0.05, differential_input)
    held = np.where((time > 9 * US) & (time < 11 * US), 0.05, held)
    output = comparator(time, held, 7e-3, -3e-3)
    assert hysteresis_figures(time, held, output, 0.0)["hysteresis_mv"] == pytest.approx(10.0, abs=1e-6)


def test_latched_output_fails():
    time, differential_input = triangle()
    output = comparator(time, differential_input, 7e-3, -0.2)
    with pytest.raises(MeasureError, match="0 times on the down sweep"):
        hysteresis_figures(time, differential_input, output, 0.0)


def test_chattering_output_fails_with_the_count():
    time, differential_input = triangle()
    output = comparator(time, differential_input, 7e-3, -3e-3)
    chatter = (differential_input > 0.02) & (differential_input < 0.03) & (time < 10 * US)
    output = np.where(chatter, -0.5, output)
    with pytest.raises(MeasureError, match="3 times on the up sweep"):
        hysteresis_figures(time, differential_input, output, 0.0)


def test_input_that_never_turns_fails():
    time, differential_input = triangle()
    rising = differential_input[time <= 10 * US]
    output = comparator(time[time <= 10 * US], rising, 7e-3, -3e-3)
    with pytest.raises(MeasureError, match="rise and then fall"):
        hysteresis_figures(time[time <= 10 * US], rising, output, 0.0)


# Command line

def run_cli(*arguments):
    return run_module("measure.hysteresis", *arguments)


def test_command_line_with_differential_columns(tmp_path):
    time, differential_input = triangle()
    output = comparator(time, differential_input, 7e-3, -3e-3)
    columns = (time, 0.4 + differential_input / 2, 0.4 - differential_input / 2, 0.9 + output / 2, 0.9 - output / 2)
    path = tmp_path / "wave.dat"
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header="time v(inp) v(inn) v(outp) v(outn)", comments="")

    result = run_cli(path, "--input", "v(inp)", "--input-ref", "v(inn)", "--output", "v(outp)", "--output-ref", "v(outn)")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["hysteresis_mv"]) == pytest.approx(10.0, abs=1e-4)
    assert float(printed["trip_up_mv"]) == pytest.approx(7.0, abs=1e-4)

    single = run_cli(path, "--input", "v(inp)", "--output", "v(outp)", "--level", "0.9")
    assert single.returncode == 0, single.stderr
    assert "hysteresis_mv = 5" in single.stdout


def test_command_line_fails_on_a_ragged_row(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(inp) v(outp)\n 0 -0.05 -0.5\n 1e-6 0.05\n 2e-6 -0.05 -0.5\n")
    result = run_cli(path, "--input", "v(inp)", "--output", "v(outp)")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "2 fields" in result.stderr
