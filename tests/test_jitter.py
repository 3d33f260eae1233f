import numpy as np
import pytest
from scipy.stats import norm

from model.jitter import TARGET_BER, error_rate, estimate, tolerance
from model.lane import Lane, ring_frequency
from model.transmitter import UNIT_INTERVAL
from tests.cases.synthetic_lane import codes_for, synthetic_parameters

TARGET_HZ = 8e9


def flat(gain):
    return lambda channel, code, freq: np.full(freq.size, gain, dtype=complex)


def pure_gain(**options):
    return synthetic_parameters(front=flat(0.25), buffer=lambda freq: np.full(freq.size, 2.0 + 0j),
                                limit_v=None, aperture_ps=0.0, **options)


def test_error_rate_closed_form():
    assert error_rate([3e-3], [0.0], 1e-3, 0.0) == pytest.approx(norm.sf(3.0))
    assert error_rate([2e-3], [1e9], 0.0, 1e-12) == pytest.approx(norm.sf(2.0))
    assert error_rate([5e-3], [4e9], 3e-3, 1e-12) == pytest.approx(norm.sf(1.0))
    both = (norm.sf(2.0) + norm.sf(4.0)) / 2
    assert error_rate([2e-3, 4e-3], [0.0, 0.0], 1e-3, 0.0) == pytest.approx(both)
    assert error_rate([4e-3, 2e-3], [0.0, 0.0], 1e-3, 0.0) == pytest.approx(both)
    assert error_rate([1e-3, -1e-3, 0.0], [0.0, 0.0, 0.0], 0.0, 0.0) == pytest.approx(2 / 3)


@pytest.mark.parametrize("margins, rms", [([], []), ([1e-3], [1.0, 2.0]), ([np.nan], [1.0]), ([1e-3], [np.inf])])
def test_error_rate_refuses_garbled_input(margins, rms):
    with pytest.raises(ValueError):
        error_rate(margins, rms, 1e-3, 1e-12)


def test_noise_only_rate_against_its_closed_form():
    # A pure gain of 0.5 puts ones at 400 mV, and 100 mV of input noise gives 50 mV at the
    # sampler, so a threshold of 250 mV leaves ones 3 sigma and zeros 13 sigma from it.
    # The flat top ripples by 0.6 mV in the table, which moves the rate by a few percent.
    parameters = pure_gain()
    parameters.offset_threshold_mv = parameters.offset_threshold_mv + 250.0
    codes = codes_for(parameters, TARGET_HZ, ctle=0)
    rate, wrong, decisions = estimate(parameters, codes, 0.0, 10e6, noise_mv_rms=100.0, tx_jitter_ps_rms=0.0)
    expected = 64 / 127 * norm.sf(3.0)
    assert decisions > 100000
    assert rate == pytest.approx(expected, rel=0.05)
    assert abs(wrong - expected * decisions) < 4 * np.sqrt(expected * decisions)


def test_jitter_rate_matches_the_errors_it_predicts():
    # A free ring 0.05 % fast sweeps the samplers across the eye, and 4 ps of edge jitter
    # then makes errors often enough to count.
    parameters = pure_gain(prop=(0.0, 0.0))
    codes = codes_for(parameters, TARGET_HZ * 1.0005, ctle=0)
    lane = Lane(parameters, seed=2, noise_mv_rms=0.0, tx_jitter_ps_rms=4.0,
                ring_scale=TARGET_HZ * 1.0005 / ring_frequency(parameters, codes))
    _, margins = lane.advance_with_margins(codes, 4e-6)
    assert np.ptp(margins.phase_ui) > 0.9
    expected = error_rate(margins.margin_v, margins.jitter_rms_v, 0.0, 4e-12) * margins.margin_v.size
    wrong = np.count_nonzero(margins.wrong)
    assert expected > 300
    assert abs(wrong - expected) < 4 * np.sqrt(expected)

    # a ramp of 25 ps from -0.4 to +0.4 V turns one second of jitter into 32 GV
    on_ramp = margins.jitter_rms_v > 0.5 * 0.8 / 25e-12
    assert np.median(margins.jitter_rms_v[on_ramp]) == pytest.approx(0.8 / 25e-12, rel=0.03)


def test_no_sinusoidal_jitter_keeps_the_whole_eye():
    parameters = synthetic_parameters()
    codes = codes_for(parameters, TARGET_HZ, ctle=8)
    rate, wrong, _ = estimate(parameters, codes, 0.0, 10e6)
    assert wrong == 0 and rate < 1e-30


def test_huge_sinusoidal_jitter_closes_the_eye():
    parameters = synthetic_parameters()
    codes = codes_for(parameters, TARGET_HZ, ctle=8)
    rate, wrong, _ = estimate(parameters, codes, 3.0, 200e6)
    assert rate > 1e-3 and wrong > 0


@pytest.fixture(scope="module")
def figures():
    parameters = synthetic_parameters()
    codes = codes_for(parameters, TARGET_HZ * 1.001, ctle=8)
    return {frequency: tolerance(parameters, codes, frequency) for frequency in (10e6, 40e6)}


def test_tolerance_falls_with_frequency_as_the_loop_slews(figures):
    # The loop slews at most 0.6 % on the 3 in 4 ring periods that see a transition, and
    # sinusoidal jitter of A UIpp at f needs pi f A UI a UI.
    slew = 0.006 * 0.75
    for frequency, figure in figures.items():
        bound = slew / (np.pi * frequency * UNIT_INTERVAL)
        assert figure.locked
        assert 0.5 * bound < figure.amplitude_uipp < bound + 1.0
        assert len(figure.runs) <= 12
        assert "1e-12" in figure.assumptions and "0.6 ps rms" in figure.assumptions
        assert "1 mV rms" in figure.assumptions and "fine code is held" in figure.assumptions
    assert figures[40e6].amplitude_uipp < figures[10e6].amplitude_uipp


def test_bisection_brackets_the_target(figures):
    figure = figures[40e6]
    passing = [amplitude for amplitude, rate, wrong in figure.runs if rate <= TARGET_BER and wrong == 0]
    failing = [amplitude for amplitude, rate, wrong in figure.runs if rate > TARGET_BER or wrong > 0]
    assert max(passing) == figure.amplitude_uipp
    assert min(failing) - figure.amplitude_uipp < 0.01


def test_unlocked_loop_gives_zero_without_raising():
    parameters = synthetic_parameters(prop=(0.006, -0.006))
    codes = codes_for(parameters, TARGET_HZ * 1.001, ctle=8)
    figure = tolerance(parameters, codes, 10e6)
    assert figure.amplitude_uipp == 0.0 and not figure.locked
    assert "did not hold" in figure.assumptions


def test_closed_eye_gives_zero():
    parameters = synthetic_parameters()
    codes = codes_for(parameters, TARGET_HZ, ctle=8, offset_i=20, offset_ib=20)
    parameters.offset_threshold_mv = parameters.offset_threshold_mv * 5
    figure = tolerance(parameters, codes, 10e6)
    assert figure.amplitude_uipp == 0.0


def test_bad_frequency_fails():
    parameters = synthetic_parameters()
    codes = codes_for(parameters, TARGET_HZ, ctle=8)
    for frequency in (0.0, -1e6, float("nan")):
        with pytest.raises(ValueError):
            tolerance(parameters, codes, frequency)
