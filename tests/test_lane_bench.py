import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402
from lane_run import UI, LaneError  # noqa: E402
from measure import cdr  # noqa: E402


def test_edges_after_the_data_are_dropped():
    edges = np.arange(0, 100e-9, 2 * UI)
    kept = lane.data_edges(edges, 10e-9, 90e-9)
    assert kept[0] > 10e-9 and kept[-1] <= 90e-9
    assert kept.size == np.count_nonzero((edges > 10e-9) & (edges <= 90e-9))


def test_idle_drift_after_the_data_does_not_unsettle_the_lock():
    # locked for 600 edges, then drifting 0.007 UI an edge for 16 edges with no data
    locked = 10e-9 + np.arange(600) * 2 * UI
    drift = locked[-1] + np.cumsum(np.full(16, 2 * UI * 1.0035))
    edges = np.concatenate([locked, drift])
    assert cdr.settled_ui(edges, 10e-9) is None
    assert cdr.settled_ui(lane.data_edges(edges, 10e-9, locked[-1]), 10e-9) == 0


def test_data_ending_before_arrival_fails():
    with pytest.raises(LaneError):
        lane.data_edges(np.arange(10) * 1e-9, 5e-9, 4e-9)
