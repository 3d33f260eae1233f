import numpy as np
import pytest

from measure.cdr import UI, CdrError, frequency, settled_ui


def ring_edges(phase_ui, start=1e-9):
    """Rising edges every 2 UI, each displaced by phase_ui[k] UI."""
    index = np.arange(len(phase_ui))
    return start + (2 * index + np.asarray(phase_ui)) * UI


def test_linear_pull_in_settles_where_it_reaches_the_end_phase():
    count = 600
    phase = np.full(count, 0.3)
    phase[:200] = np.linspace(0.8, 0.3, 200)
    edges = ring_edges(phase)
    expected = 2 * int(np.ceil(199 * 0.4 / 0.5)) + 2
    assert settled_ui(edges, 1e-9) == pytest.approx(expected, abs=4)


def test_pull_in_from_either_side():
    count = 600
    for first in (0.0, 0.6):
        phase = np.full(count, 0.3)
        phase[:100] = np.linspace(first, 0.3, 100)
        assert 120 <= settled_ui(ring_edges(phase), 1e-9) <= 200


def test_locked_from_the_start_and_wrapping_phase():
    phase = 1.95 + 0.02 * np.sin(np.arange(400))
    assert settled_ui(ring_edges(phase), 1e-9) == 0


def test_still_moving_at_the_end():
    phase = np.linspace(0.0, 1.5, 400)
    assert settled_ui(ring_edges(phase), 1e-9) is None


def dithered(count, seed=1):
    """Pull-in over 100 edges, then a bang-bang dither of +-0.06 UI with rare 0.13 UI excursions."""
    generator = np.random.default_rng(seed)
    phase = 0.3 + 0.06 * np.sign(np.sin(np.arange(count) * np.pi / 3))
    phase[:100] = np.linspace(0.8, 0.3, 100)
    for middle in (260, 420):
        phase[middle:middle + 3] = 0.3 - 0.13
    return phase + 0.002 * generator.standard_normal(count)


def test_dither_counts_only_without_averaging():
    phase = dithered(700)
    raw = settled_ui(ring_edges(phase), 1e-9)
    averaged = settled_ui(ring_edges(phase), 1e-9, average_edges=16)
    assert raw == pytest.approx(2 * 423, abs=4)
    # the running average of 16 edges leaves the 0.1 UI band at edge 80 of the ramp, plus 15
    assert 2 * 80 <= averaged <= 2 * 100


def test_averaging_keeps_a_late_phase_step():
    phase = np.full(800, 0.3)
    phase[500:] = 0.7
    # the average reaches the new phase within its 16 edges
    assert 2 * 500 <= settled_ui(ring_edges(phase), 1e-9, average_edges=16) <= 2 * 516
    assert settled_ui(ring_edges(phase), 1e-9) == pytest.approx(2 * 500, abs=4)


def test_frequency_of_half_rate_ring():
    edges = ring_edges(np.zeros(100))
    assert frequency(edges) == pytest.approx(8e9, rel=1e-9)
    assert frequency(ring_edges(np.linspace(0, 2, 100))) == pytest.approx(8e9 * 99 / 100, rel=1e-6)


@pytest.mark.parametrize("edges", [np.arange(10) * 1e-10, np.array([1e-9, np.nan] * 200), np.ones(300)])
def test_garbled_edges_fail(edges):
    with pytest.raises(CdrError):
        settled_ui(edges, 0.0)


@pytest.mark.parametrize("average", [0, 2.5, -16])
def test_bad_average_fails(average):
    with pytest.raises(CdrError):
        settled_ui(ring_edges(np.zeros(400)), 1e-9, average_edges=average)
