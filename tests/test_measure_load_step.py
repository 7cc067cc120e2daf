"""Tests of the load-step measurement on piecewise-linear VOUT records of known answer."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tests.helpers import run_module, write_table  # noqa: E402
from measure.load_step import excursion_figures, recovery_figures, check_timing  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

US = 1e-6
RISE, FALL, EDGE = 5 * US, 18 * US, 1 * US
LIGHT, HEAVY = 1.2030, 1.1910


def sample(breakpoints, stop):
    """VOUT through the given (us, V) corners on an uneven time grid that contains every corner."""
    steps = np.random.default_rng(7).uniform(2e-9, 40e-9, size=int(stop / 10e-9))
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    corners = np.array([t for t, _ in breakpoints]) * US
    time = np.union1d(grid[grid < stop], np.append(corners, stop))
    return time, np.interp(time, corners, [v for _, v in breakpoints])


def entry(start, stop, edge):
    """Instant in us at which the straight segment from start to stop, both (us, V), passes edge."""
    (t0, v0), (t1, v1) = start, stop
    return t0 + (t1 - t0) * (edge - v0) / (v1 - v0)


def step_record(rise_end=7.0, fall_end=21.0, end_level=1.2040):
    """Dip of 150 mV at 5.4 us and overshoot of 90 mV at 18.6 us, each recovering linearly until its end."""
    corners = [
        (0.0, LIGHT), (5.0, LIGHT),
        (5.4, LIGHT - 0.150), (rise_end, HEAVY - 0.002), (rise_end + 1.0, HEAVY), (18.0, HEAVY),
        (18.6, HEAVY + 0.090), (fall_end, LIGHT + 0.003), (fall_end + 1.0, end_level), (40.0, end_level),
    ]
    return sample(corners, 32 * US)


def expected_recovery(rise_end, fall_end):
    rise = entry((5.4, LIGHT - 0.150), (rise_end, HEAVY - 0.002), HEAVY * 0.99) - 5.0
    fall = entry((18.6, HEAVY + 0.090), (fall_end, LIGHT + 0.003), LIGHT * 1.01) - 18.0
    return rise, fall


# Excursions

def test_undershoot_and_overshoot():
    time, vout = step_record()
    figures = excursion_figures(time, vout, RISE, FALL, 1.2)
    assert figures["undershoot_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["undershoot_time_us"] == pytest.approx(0.4, abs=1e-9)
    assert figures["undershoot_peak_v"] == pytest.approx(LIGHT - 0.150)
    assert figures["overshoot_mv"] == pytest.approx(90.0, abs=1e-6)
    assert figures["overshoot_time_us"] == pytest.approx(0.6, abs=1e-9)
    assert figures["overshoot_peak_v"] == pytest.approx(HEAVY + 0.090)


def test_excursions_count_from_the_settled_level_before_each_edge():
    def ripple(level, stop):
        return [(stop - 0.2 + 0.05 * k, level + (0.004 if k % 2 == 0 else -0.004)) for k in range(5)]

    corners = ([(0.0, LIGHT), (4.7, LIGHT)] + ripple(LIGHT, 5.0) + [(5.4, LIGHT - 0.150), (7.0, HEAVY), (17.7, HEAVY)]
               + ripple(HEAVY, 18.0) + [(18.6, HEAVY + 0.090), (21.0, LIGHT), (40.0, LIGHT)])
    time, vout = sample(corners, 32 * US)
    figures = excursion_figures(time, vout, RISE, FALL, 1.2)
    assert figures["undershoot_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("light, heavy, end, error_mv", [
    (1.2030, 1.1910, 1.2040, 9.0),
    (1.2110, 1.1950, 1.2040, 11.0),
    (1.2030, 1.1950, 1.1930, 7.0),
])
def test_vout_error_takes_the_worst_of_three_levels(light, heavy, end, error_mv):
    time, vout = sample([(0, light), (5, light), (6, heavy), (18, heavy), (19, end), (40, end)], 32 * US)
    figures = excursion_figures(time, vout, RISE, FALL, 1.2)
    assert figures["vout_error_mv"] == pytest.approx(error_mv, abs=1e-6)


def test_swapped_edges_fail():
    time, _ = step_record()
    with pytest.raises(MeasureError, match="do not fit"):
        check_timing(time, FALL, RISE, EDGE)
    with pytest.raises(MeasureError, match="do not fit"):
        check_timing(time, RISE, time[-1] + US, EDGE)


# Recovery

@pytest.mark.parametrize("rise_end, fall_end", [(7.0, 21.0), (8.5, 19.5)])
def test_recovery_is_the_worse_edge_in_either_order(rise_end, fall_end):
    time, vout = step_record(rise_end, fall_end)
    figures = recovery_figures(time, vout, RISE, FALL, EDGE, LIGHT, HEAVY)
    rise, fall = expected_recovery(rise_end, fall_end)
    assert rise != pytest.approx(fall, abs=0.1)
    assert figures["recovery_rise_us"] == pytest.approx(rise, abs=1e-6)
    assert figures["recovery_fall_us"] == pytest.approx(fall, abs=1e-6)
    assert figures["recovery_us"] == pytest.approx(max(rise, fall), abs=1e-6)


def test_recovery_band_is_around_the_dc_value_not_the_record_end():
    time, vout = step_record(end_level=LIGHT + 0.011)
    figures = recovery_figures(time, vout, RISE, FALL, EDGE, LIGHT, HEAVY)
    assert figures["recovery_fall_us"] == pytest.approx(expected_recovery(7.0, 21.0)[1], abs=1e-6)

    with pytest.raises(MeasureError, match="outside the band"):
        recovery_figures(time, vout, RISE, FALL, EDGE, LIGHT - 0.005, HEAVY)


def test_ringing_gives_the_last_entry():
    corners = [
        (0, LIGHT), (5, LIGHT), (5.4, 1.05), (6.0, 1.22), (6.6, 1.16), (7.2, 1.20), (7.8, 1.176), (8.4, HEAVY),
        (18, HEAVY), (18.6, 1.28), (19.5, LIGHT), (40, LIGHT),
    ]
    time, vout = sample(corners, 32 * US)
    figures = recovery_figures(time, vout, RISE, FALL, EDGE, LIGHT, HEAVY)
    last = entry((7.8, 1.176), (8.4, HEAVY), HEAVY * 0.99) - 5.0
    assert figures["recovery_rise_us"] == pytest.approx(last, abs=1e-6)


def test_collapse_after_settling_fails():
    corners = [(0, LIGHT), (5, LIGHT), (5.4, 1.05), (6.5, HEAVY), (18, HEAVY), (18.6, 1.28), (19.5, LIGHT),
               (28, LIGHT), (29, 1.10), (40, 1.10)]
    time, vout = sample(corners, 32 * US)
    with pytest.raises(MeasureError, match="outside the band"):
        recovery_figures(time, vout, RISE, FALL, EDGE, LIGHT, HEAVY)


def test_dip_at_the_end_of_the_heavy_window_fails():
    corners = [(0, LIGHT), (5, LIGHT), (5.4, 1.05), (6.5, HEAVY), (17.5, HEAVY), (17.9, 1.15), (18, 1.15),
               (18.6, 1.28), (19.5, LIGHT), (40, LIGHT)]
    time, vout = sample(corners, 32 * US)
    with pytest.raises(MeasureError, match="edge at 5.000 us"):
        recovery_figures(time, vout, RISE, FALL, EDGE, LIGHT, HEAVY)


def test_short_window_after_an_edge_fails():
    time, vout = step_record()
    with pytest.raises(MeasureError, match="10 us are needed"):
        recovery_figures(time, vout, RISE, 15.5 * US, EDGE, LIGHT, HEAVY)
    keep = time <= 28.5 * US
    with pytest.raises(MeasureError, match="10 us are needed"):
        recovery_figures(time[keep], vout[keep], RISE, FALL, EDGE, LIGHT, HEAVY)


# Command line

def run_cli(*arguments):
    return run_module("measure.load_step", *arguments)


def test_command_line_with_a_dc_sweep(tmp_path):
    time, vout = step_record()
    write_table(tmp_path / "wave.dat", "time", time, vout)
    write_table(tmp_path / "dc.dat", "i-sweep", np.array([0.0, 0.02, 0.05]), np.array([LIGHT, 1.198, HEAVY]))

    result = run_cli(tmp_path / "wave.dat", "--vout", "v(vout)", "--rise", "5u", "--fall", "18u", "--dc", tmp_path / "dc.dat")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    rise, fall = expected_recovery(7.0, 21.0)
    assert float(printed["undershoot_mv"]) == pytest.approx(150.0, abs=1e-3)
    assert float(printed["overshoot_mv"]) == pytest.approx(90.0, abs=1e-3)
    assert float(printed["vout_error_mv"]) == pytest.approx(9.0, abs=1e-3)
    assert float(printed["recovery_us"]) == pytest.approx(fall, abs=1e-4)
    assert "e" not in printed["recovery_us"]


def test_command_line_fails_without_recovery_figure(tmp_path):
    time, vout = step_record(end_level=1.10)
    write_table(tmp_path / "wave.dat", "time", time, vout)
    result = run_cli(tmp_path / "wave.dat", "--rise", "5u", "--fall", "18u", "--dc-light", LIGHT, "--dc-heavy", HEAVY)
    assert result.returncode == 1
    assert "undershoot_mv = 150" in result.stdout
    assert "recovery_us" not in result.stdout
    assert "outside the band" in result.stderr


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = run_cli(tmp_path / "absent.dat", "--rise", "5u", "--fall", "18u", "--dc-light", 1.2, "--dc-heavy", 1.19)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr
