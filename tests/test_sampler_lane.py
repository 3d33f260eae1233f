import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("sampler_lane", ROOT / "benches" / "sampler_lane.py")
lane_dac = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane_dac)

GRID = np.arange(-10, 11, 2) * 1e-3


# threshold from a grid

def test_grid_threshold_reads_a_known_threshold():
    assert lane_dac.grid_threshold(GRID, GRID > 5.1e-3) == pytest.approx(5e-3, abs=1e-9)
    assert lane_dac.grid_threshold(GRID, GRID > -7.9e-3) == pytest.approx(-7e-3, abs=1e-9)


def test_grid_threshold_stays_within_half_a_step():
    for threshold in np.linspace(-8.9e-3, 8.9e-3, 37):
        assert abs(lane_dac.grid_threshold(GRID, GRID > threshold) - threshold) <= 1e-3 + 1e-12


def test_grid_threshold_of_a_swapped_sign_differs():
    # decisions of a sampler whose outputs are swapped give the mirror threshold, not the true one
    assert lane_dac.grid_threshold(GRID, GRID < 5.1e-3) == pytest.approx(-5e-3, abs=1e-9)


def test_grid_threshold_of_a_doubled_step_differs():
    assert lane_dac.grid_threshold(2 * GRID, 2 * GRID > 5.1e-3) == pytest.approx(6e-3, abs=1e-9)


def test_grid_threshold_outside_the_grid_says_which_way():
    assert lane_dac.grid_threshold(GRID, np.ones(GRID.size, dtype=bool)) == -1
    assert lane_dac.grid_threshold(GRID, np.zeros(GRID.size, dtype=bool)) == 1


@pytest.mark.parametrize("levels, decided", [
    (GRID, np.ones(GRID.size - 1, dtype=bool)),
    (GRID[::-1], GRID[::-1] > 0),
    (np.array([0.0, 1e-3, 3e-3]), np.array([False, True, True])),
    (np.array([0.0]), np.array([True])),
])
def test_grid_threshold_refuses_a_garbled_grid(levels, decided):
    with pytest.raises(lane_dac.LaneDacError):
        lane_dac.grid_threshold(levels, decided)


# figures

def results(p20, zero, m20, memory=(0.0, 0.0, 0.0)):
    """Thresholds after a 0 and after a 1 of every code and history, in volts."""
    table = {}
    for history in range(lane_dac.HISTORIES):
        for code, value, split in ((20, p20[history], memory[0]), (0, zero[history], memory[1]),
                                   (-20, m20[history], memory[2])):
            table[(code, history)] = (value + split / 2, value - split / 2)
    return table


def test_figures_take_each_side_of_code_zero():
    figures = lane_dac.figures(results([0.090, 0.092, 0.088, 0.090], [0.002] * 4, [-0.075, -0.077, -0.073, -0.075]))
    assert figures["dac_span_pos_mv"] == pytest.approx(88.0)
    assert figures["dac_span_neg_mv"] == pytest.approx(77.0)
    assert figures["threshold_0_mv"] == pytest.approx(2.0)


def test_figures_least_span_in_either_order():
    for order in ([0.090, 0.080], [0.080, 0.090]):
        p20 = order + [0.085, 0.085]
        figures = lane_dac.figures(results(p20, [0.0] * 4, [-0.085] * 4))
        assert figures["dac_span_pos_least_mv"] == pytest.approx(80.0)
        assert figures["dac_span_neg_least_mv"] == pytest.approx(85.0)


def test_figures_memory_is_the_largest_split():
    figures = lane_dac.figures(results([0.09] * 4, [0.0] * 4, [-0.09] * 4, memory=(-0.02, 0.002, 0.015)))
    assert figures["memory_p20_mv"] == pytest.approx(20.0)
    assert figures["memory_0_mv"] == pytest.approx(2.0)
    assert figures["memory_m20_mv"] == pytest.approx(15.0)


def test_figures_refuse_a_missing_history():
    table = results([0.09] * 4, [0.0] * 4, [-0.09] * 4)
    del table[(0, 2)]
    with pytest.raises(lane_dac.LaneDacError):
        lane_dac.figures(table)


# stimulus

def test_schedule_puts_a_random_bit_of_the_right_value_before_each_test():
    tests = [(level, after) for after in (0, 1) for level in (-0.01, 0.0, 0.01)]
    sampled, between = lane_dac.schedule(tests, 5)
    assert len(between) == len(sampled)
    found = []
    for index, (level, is_test, after) in enumerate(sampled):
        if is_test:
            before = sampled[index - 1]
            assert not before[1]
            assert before[0] == pytest.approx(lane_dac.RANDOM_LEVEL * (2 * after - 1))
            found.append((level, after))
    assert sorted(found) == sorted(tests)
    # the IB bit after each test turns its level over, so the tests add nothing to the mean
    for index, (level, is_test, _) in enumerate(sampled):
        if is_test:
            assert between[index] == pytest.approx(-level)
        else:
            assert abs(between[index]) == pytest.approx(lane_dac.RANDOM_LEVEL)
    assert sampled[:lane_dac.LEAD_BITS] == [item for item in sampled[:lane_dac.LEAD_BITS] if not item[1]]
    assert lane_dac.schedule(tests, 5)[0] == sampled


def test_data_centre_each_sampled_bit_on_its_deciding_crossing():
    tests = [(0.004, 0), (-0.006, 1)]
    sampled, between = lane_dac.schedule(tests, 2)
    times, values = zip(*lane_dac.data_points(sampled, between))
    deciding = lane_dac.deciding_crossings(sampled)
    settled = lane_dac.CLOCK_PERIOD / 4 - lane_dac.DATA_RAMP / 2
    for (level, is_test, _), edge, other in zip(sampled, deciding, between):
        held = np.linspace(edge - settled, edge + settled, 7)
        assert np.interp(held, times, values) == pytest.approx(level, abs=1e-12)
        if is_test:
            # still on the way from the random IB bit before it
            assert abs(np.interp(edge - settled - 1e-12, times, values) - level) > 1e-6
        after = edge + settled + lane_dac.DATA_RAMP + 1e-12
        assert np.interp(after, times, values) == pytest.approx(other, abs=1e-12)


def test_deciding_crossings_are_the_clock_sources_rising_crossings():
    edges = lane_dac.deciding_crossings([(0.0, False, None)] * 3)
    rising = lane_dac.CLOCK_DELAY + lane_dac.CLOCK_EDGE / 2 + lane_dac.CLOCK_PERIOD * np.arange(1, 4)
    assert edges == pytest.approx(rising, abs=1e-15)


# decisions

def clock_and_master(edges, signs, stop):
    time_s = np.arange(0.0, stop, 1e-12)
    clock = np.sin(2 * np.pi * (time_s - edges[0]) / lane_dac.CLOCK_PERIOD)
    master = np.zeros_like(time_s)
    for edge, sign in zip(edges, signs):
        master[time_s >= edge] = 0.3 * sign
    return time_s, clock, master


def test_decisions_read_the_master_after_each_edge():
    edges = 20e-12 + lane_dac.CLOCK_PERIOD * np.arange(1, 5)
    time_s, clock, master = clock_and_master(edges, [1, -1, -1, 1], 700e-12)
    assert list(lane_dac.decisions(time_s, master, clock, edges + 3e-12)) == [True, False, False, True]


def test_decisions_refuse_a_missing_edge_or_a_short_run():
    edges = 20e-12 + lane_dac.CLOCK_PERIOD * np.arange(1, 5)
    # the run ends 35 ps after a fifth edge, before its decision
    time_s, clock, master = clock_and_master(edges, [1, -1, -1, 1], 680e-12)
    with pytest.raises(lane_dac.LaneDacError):
        lane_dac.decisions(time_s, master, np.full_like(clock, 0.5), edges)
    with pytest.raises(lane_dac.LaneDacError):
        lane_dac.decisions(time_s, master, clock, np.append(edges, edges[-1] + lane_dac.CLOCK_PERIOD))
    with pytest.raises(Exception):
        lane_dac.decisions(time_s, master[:-5], clock[:-3], edges)
