"""Fast-path figures after each load edge, on a hand-written record of known answer."""

import numpy as np
import pytest

from measure import benches, firing
from measure.waveform import MeasureError
from tests.helpers import ROOT

CASE = ROOT / "tests" / "cases" / "measure" / "edges_small.dat"

# edges_small.dat: a 0 to 50 mA edge at 2 us with pull-downs of 300 and 8 uA, a 20 uA pull-up back
# and a 3 uA one below the threshold; a 50 to 0 mA edge at 4 us with one 50 uA pull-up; VOUT within
# 1.1998 and 1.2004 V from 14 us to the end at 16 us
EDGES = [("rise", 2e-6, -1), ("fall", 4e-6, 1)]


def case_figures():
    figures = {}
    for group in benches.fast_path_edges(CASE, EDGES):
        figures.update(group)
    return figures


def test_firings_each_way():
    figures = case_figures()
    assert (figures["rise_firings_toward"], figures["rise_firings_back"]) == (2, 1)
    assert (figures["fall_firings_toward"], figures["fall_firings_back"]) == (1, 0)


def test_drive_peaks_and_gate_top():
    figures = case_figures()
    assert figures["rise_fast_toward_peak_ua"] == pytest.approx(300)
    assert figures["rise_fast_back_peak_ua"] == pytest.approx(20)
    assert figures["fall_fast_toward_peak_ua"] == pytest.approx(50)
    assert figures["fall_fast_back_peak_ua"] == pytest.approx(0)
    assert figures["rise_pg_top_v"] == pytest.approx(1.0)
    assert figures["fall_pg_top_v"] == pytest.approx(1.15)


def test_ripple_only_after_a_long_window():
    figures = case_figures()
    assert figures["fall_ripple_mv"] == pytest.approx(0.6, abs=1e-9)
    assert "rise_ripple_mv" not in figures


def test_pull_up_adds_and_pull_down_subtracts():
    drive = firing.drive_into_gate([20e-6, 0.0], [0.0, 300e-6])
    assert np.allclose(drive, [20e-6, -300e-6])


def test_edge_past_the_record_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        list(benches.fast_path_edges(CASE, [("rise", 2e-6, -1), ("late", 20e-6, 1)]))


def test_record_without_device_currents_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    trimmed = [" ".join(line.split()[:4]) for line in lines]
    path = tmp_path / "no_pulldown.dat"
    path.write_text("\n".join(trimmed) + "\n")
    with pytest.raises(MeasureError, match="no vector"):
        list(benches.fast_path_edges(path, EDGES))
