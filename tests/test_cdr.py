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


def test_frequency_of_half_rate_ring():
    edges = ring_edges(np.zeros(100))
    assert frequency(edges) == pytest.approx(8e9, rel=1e-9)
    assert frequency(ring_edges(np.linspace(0, 2, 100))) == pytest.approx(8e9 * 99 / 100, rel=1e-6)


@pytest.mark.parametrize("edges", [np.arange(10) * 1e-10, np.array([1e-9, np.nan] * 200), np.ones(300)])
def test_garbled_edges_fail(edges):
    with pytest.raises(CdrError):
        settled_ui(edges, 0.0)
