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


def streams_from(serial, offset):
    """The four 4 GBd streams of a serial sequence read in the lane's order, grouped from offset."""
    import lane

    usable = (serial.size - offset) // 4 * 4
    periods = serial[offset:offset + usable].reshape(-1, 4)
    streams = np.empty((4, periods.shape[0]), dtype=np.uint8)
    for position, stream in enumerate(lane.STREAM_ORDER):
        streams[stream] = periods[:, position]
    return streams


def test_lock_one_bit_over_in_the_lane_order_is_a_shift():
    import lane
    from measure import bits as bitcheck

    # A CDR that locks one UI over moves every bit to the neighbouring stream.
    one = bitcheck.interleave(streams_from(BITS, 0), lane.STREAM_ORDER)
    other = bitcheck.interleave(streams_from(BITS, 1), lane.STREAM_ORDER)
    assert lane_step.differing(one, other)[0] == 0
    assert lane_step.differing(other, one)[0] == 0
    # read in another order, the same two runs seem to differ in about a quarter of their bits
    scrambled = [bitcheck.interleave(streams_from(BITS, offset)) for offset in (0, 1)]
    assert lane_step.differing(*scrambled)[0] > 50
