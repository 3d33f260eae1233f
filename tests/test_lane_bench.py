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


# die temperature ramps of the logic's runs

def test_drift_ramp_visits_each_end_from_the_corner():
    from tb.lane_bench import drift_ramp
    from tests.cases.synthetic_lane import synthetic_parameters

    parameters = synthetic_parameters()
    assert drift_ramp(parameters, 1.0) == [(0.0, 27.0), (78.0, 105.0), (223.0, -40.0)]
    assert drift_ramp(parameters, 2.0, ends=(-40.0, 105.0)) == [(0.0, 27.0), (33.5, -40.0), (106.0, 105.0)]
    assert drift_ramp(parameters, 1.0, ends=(105.0,), start_c=-40.0) == [(0.0, -40.0), (145.0, 105.0)]
    parameters.temperature_c = 105.0
    assert drift_ramp(parameters, 0.5) == [(0.0, 105.0), (290.0, -40.0)]
    with pytest.raises(ValueError):
        drift_ramp(parameters, 0.0)
    with pytest.raises(ValueError):
        drift_ramp(parameters, 1.0, ends=(105.0,))


def test_drift_lane_moves_its_ring_after_begin():
    from model.lane import Codes, Lane, ring_frequency
    from tb.lane_bench import DriftLane
    from tests.cases.synthetic_lane import synthetic_parameters

    parameters = synthetic_parameters()
    parameters.prop_early_fraction = parameters.prop_late_fraction = 0.0
    codes = Codes(range=0, band=12, fine=40)
    corner = ring_frequency(parameters, codes)
    lane = DriftLane(Lane(parameters, seed=3), [(0.0, 27.0), (1.0, 105.0), (2.0, -40.0)])
    assert lane.duration_us == 2.0
    chunk = lane.advance(codes, 200e-9)
    assert chunk.ring_hz == pytest.approx(corner) and lane.temperature_c() == 27.0
    lane.begin()
    lane.advance(codes, 500e-9)
    assert lane.temperature_c() == pytest.approx(66.0)
    chunk = lane.advance(codes, 8e-9)
    assert chunk.ring_hz == pytest.approx(corner * (1 - 0.0015 * 39), rel=1e-3)
    lane.advance(codes, 2e-6)
    assert lane.temperature_c() == -40.0


@pytest.mark.parametrize("ramp", [[(0.0, 27.0)], [(1.0, 27.0), (2.0, 50.0)], [(0.0, 27.0), (0.0, 50.0)],
                                  [(0.0, 27.0), (1.0, 130.0)]])
def test_drift_lane_refuses_a_bad_ramp(ramp):
    from model.lane import Lane
    from tb.lane_bench import DriftLane
    from tests.cases.synthetic_lane import synthetic_parameters

    with pytest.raises(ValueError):
        DriftLane(Lane(synthetic_parameters(), seed=3), ramp)


def test_drift_lane_trains_at_its_first_temperature():
    from model.lane import Codes, Lane, ring_frequency
    from tb.lane_bench import DriftLane
    from tests.cases.synthetic_lane import synthetic_parameters

    parameters = synthetic_parameters()
    parameters.prop_early_fraction = parameters.prop_late_fraction = 0.0
    codes = Codes(range=0, band=12, fine=40)
    lane = DriftLane(Lane(parameters, seed=3), [(0.0, 105.0), (1.0, -40.0)])
    chunk = lane.advance(codes, 100e-9)
    assert lane.temperature_c() == 105.0
    assert chunk.ring_hz == pytest.approx(ring_frequency(parameters, codes, temperature_c=105.0), rel=1e-6)
