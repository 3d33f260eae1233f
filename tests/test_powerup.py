import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import powerup  # noqa: E402
from lane_run import LaneError  # noqa: E402

LANE = """* lane
.subckt lane a b vcc vdd vss
xbias ib0 ib1 ib10
+ ib11 vcm vcc vdd vss bias_gen
* xring is a comment here
xring ringip ringin vcc vss ring_osc
xother a b vss other
.ends lane
"""


def test_lane_lines_join_continuations_and_ground_vss(tmp_path):
    path = tmp_path / "lane.sp"
    path.write_text(LANE)
    lines = powerup.lane_lines(path, ("xbias", "xring"))
    assert lines == ["xbias ib0 ib1 ib10 ib11 vcm vcc vdd 0 bias_gen",
                     "xring ringip ringin vcc 0 ring_osc"]


def test_lane_lines_fail_on_a_missing_block(tmp_path):
    path = tmp_path / "lane.sp"
    path.write_text(LANE)
    with pytest.raises(LaneError, match="xchain"):
        powerup.lane_lines(path, ("xbias", "xchain"))


def test_unused_outputs_get_resistor_loads():
    loads = powerup.unused_outputs("xbias ib0 ib10 ib11 ib20 vcm vcc vdd 0 bias_gen")
    assert loads == ["xrload_ib0 ib0 0 0 rppd w=1u l=19u", "xrload_ib20 ib20 0 0 rppd w=1u l=19u"]


def test_ring_frequency_of_a_known_sine():
    time = np.linspace(0, 4e-9, 40001)
    wave = 0.2 * np.sin(2 * np.pi * 8e9 * time + 0.3)
    assert powerup.ring_frequency(time, wave, 1e-9) == pytest.approx(8e9, rel=1e-4)
    # half the frequency must read half, so a factor of 2 cannot slip through
    slow = 0.2 * np.sin(2 * np.pi * 4e9 * time + 0.3)
    assert powerup.ring_frequency(time, slow, 1e-9) == pytest.approx(4e9, rel=1e-4)


def test_ring_frequency_of_a_stopped_ring_is_zero():
    time = np.linspace(0, 4e-9, 4001)
    assert powerup.ring_frequency(time, np.full(time.size, 0.1), 0.0) == 0.0
    one_edge = np.where(time < 2e-9, -0.1, 0.1)
    assert powerup.ring_frequency(time, one_edge, 0.0) == 0.0
