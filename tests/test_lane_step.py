import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane_step  # noqa: E402
from lane_run import LaneError  # noqa: E402

BITS = np.random.default_rng(3).integers(0, 2, 400).astype(np.uint8)


def test_equal_runs_do_not_differ():
    assert lane_step.differing(BITS, BITS) == (0, BITS.size - 2 * lane_step.MAX_LAG)


@pytest.mark.parametrize("lag", [2, -2, 4, -8])
def test_divider_phase_is_no_difference(lag):
    assert lane_step.differing(BITS, np.roll(BITS, lag))[0] == 0


def test_flipped_decisions_are_counted():
    candidate = BITS.copy()
    candidate[[100, 101, 250]] ^= 1
    assert lane_step.differing(BITS, candidate)[0] == 3
    assert lane_step.differing(candidate, BITS)[0] == 3


def test_lag_beyond_the_search_differs():
    assert lane_step.differing(BITS, np.roll(BITS, 40))[0] > 100


@pytest.mark.parametrize("candidate", [BITS[:150], np.array([]), BITS.reshape(4, 100)])
def test_short_or_garbled_decisions_fail(candidate):
    with pytest.raises(LaneError):
        lane_step.differing(BITS, candidate)
