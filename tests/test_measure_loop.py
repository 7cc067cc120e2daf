"""Tests of the loop-gain measurement on return ratios of known margin."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tests.helpers import run_module  # noqa: E402
from measure.loop import loop_figures  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"


def broken_line(magnitude_db, phase_deg, first=0.0, last=8.0):
    """T(f) whose dB and degrees run straight between the given (log10 f, value) corners; every corner is a sample."""
    corners = [x for x, _ in magnitude_db] + [x for x, _ in phase_deg]
    log_frequency = np.union1d(np.linspace(first, last, int(40 * (last - first)) + 1), corners)
    magnitude = 10 ** (np.interp(log_frequency, *zip(*magnitude_db)) / 20)
    phase = np.radians(np.interp(log_frequency, *zip(*phase_deg)))
    return 10 ** log_frequency, magnitude * np.exp(1j * phase)


def test_two_pole_loop():
    gain, low, high = 1000.0, 100.0, 2e5
    frequency = np.logspace(-1, 9, 401)
    ratio = gain / ((1 + 1j * frequency / low) * (1 + 1j * frequency / high))

    a, b, c = 1 / (low * high) ** 2, 1 / low**2 + 1 / high**2, 1 - gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / low) + np.arctan(crossover / high))

    figures = loop_figures(frequency, ratio)
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert 60 < margin < 70


def test_single_crossing_of_known_margin():
    frequency, ratio = broken_line([(0, 60), (8, -100)], [(0, 0), (1, -90), (3, -115), (8, -180)])
    figures = loop_figures(frequency, ratio)
    assert figures["crossover_hz"] == pytest.approx(1e3, rel=1e-9)
    assert figures["pm_deg"] == pytest.approx(65.0, abs=1e-9)
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-9)


DOWN_FIRST = 4 * 60 / 66
DOWN_SECOND = 4.5 + 1.5 * 6 / 46


@pytest.mark.parametrize("first_phase, second_phase, crossover, margin", [
    (-110, -140, DOWN_SECOND, 40),
    (-150, -100, DOWN_FIRST, 30),
])
def test_worst_of_several_crossings_in_either_order(first_phase, second_phase, crossover, margin):
    magnitude = [(0, 60), (4, -6), (4.5, 6), (6, -40), (8, -80)]
    phase = [(0, 0), (1, -90), (DOWN_FIRST, first_phase), (DOWN_SECOND, second_phase), (8, -170)]
    figures = loop_figures(*broken_line(magnitude, phase))
    assert figures["pm_deg"] == pytest.approx(margin, abs=1e-9)
    assert figures["crossover_hz"] == pytest.approx(10**crossover, rel=1e-9)


def test_phase_is_unwrapped_from_the_low_end():
    frequency, ratio = broken_line([(0, 60), (5, 0), (8, -40)], [(0, 0), (1, -90), (5, -200), (8, -260)])
    figures = loop_figures(frequency, ratio)
    assert figures["pm_deg"] == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("magnitude, phase, first, message", [
    ([(1.5, 60), (8, -40)], [(1.5, 0), (8, -90)], 1.5, "above 10 Hz"),
    ([(0, -3), (8, -40)], [(0, 0), (8, -90)], 0.0, "below 1"),
    ([(0, 60), (8, 5)], [(0, 0), (8, -90)], 0.0, "beyond the data"),
    ([(0, 60), (4, -6), (8, 3)], [(0, 0), (8, -90)], 0.0, "beyond the data"),
    ([(0, 60), (8, -40)], [(0, 180), (8, 90)], 0.0, "wrong sign"),
])
def test_unmeasurable_loops_fail(magnitude, phase, first, message):
    with pytest.raises(MeasureError, match=message):
        loop_figures(*broken_line(magnitude, phase, first=first))


# Command line

def run_cli(*arguments):
    return run_module("measure.loop", *arguments)


def test_command_line_on_a_small_table():
    result = run_cli(CASES / "loop_small.dat", "--ratio", "t")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(60.0, abs=1e-4)
    assert float(printed["crossover_hz"]) == pytest.approx(1e5, rel=1e-5)
    assert float(printed["pm_deg"]) == pytest.approx(67.5, abs=1e-4)


def test_command_line_fails_on_a_real_vector():
    result = run_cli(CASES / "tran_small.dat", "--ratio", "v(vout)")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "one column" in result.stderr
