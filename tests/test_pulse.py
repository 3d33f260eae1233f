import numpy as np
import pytest

from model import pulse as pulses
from model.parameters import ParameterError
from model.transmitter import EDGE_TIME, UNIT_INTERVAL
from tests.cases.synthetic_lane import FREQ_HZ, synthetic_parameters

UI = UNIT_INTERVAL
LEVEL = 0.8


def flat(gain):
    return lambda channel, code, freq: np.full(freq.size, gain, dtype=complex)


def ramp_step(time, edge=EDGE_TIME):
    """Unit step with a linear edge of `edge` from 0 to 100 %, centred on zero."""
    return np.clip(time / edge + 0.5, 0.0, 1.0)


def crossing_times(time, value):
    index = np.nonzero(np.sign(value[:-1]) != np.sign(value[1:]))[0]
    return list(time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index]))


def table_times(response):
    return response.start_s + response.step_s * np.arange(response.pulse.size)


def test_pure_gain_gives_the_trapezoid():
    parameters = synthetic_parameters(front=flat(0.25), buffer=lambda freq: np.full(freq.size, 2.0 + 0j),
                                      limit_v=None, aperture_ps=0.0)
    response = pulses.response(parameters, "board", 3)
    time = table_times(response)
    expected = 0.5 * LEVEL * (ramp_step(time) - ramp_step(time - UI))
    assert np.max(np.abs(response.pulse - expected)) < 0.01 * 0.4
    assert response.pulse.max() == pytest.approx(0.4, rel=0.01)

    # the bit sits between its boundaries, not a UI late or early
    crossings = crossing_times(time, response.pulse - 0.2)
    assert crossings == pytest.approx([0.0, UI], abs=0.2e-12)
    assert response.peak_s == pytest.approx(UI / 2, abs=1e-12)


def test_negative_gain_flips_the_pulse():
    parameters = synthetic_parameters(front=flat(-0.25), buffer=lambda freq: np.full(freq.size, 2.0 + 0j),
                                      limit_v=None, aperture_ps=0.0)
    response = pulses.response(parameters, "package", 0)
    assert response.pulse.min() == pytest.approx(-0.4, rel=0.01)
    assert response.pulse.max() < 0.01


def test_edge_response_is_the_step_derivative():
    parameters = synthetic_parameters(front=flat(0.25), buffer=lambda freq: np.full(freq.size, 2.0 + 0j),
                                      limit_v=None, aperture_ps=0.0)
    response = pulses.response(parameters, "board", 3)
    time = table_times(response)
    expected = 0.5 * LEVEL * ((time > -EDGE_TIME / 2) & (time < EDGE_TIME / 2)) / EDGE_TIME
    assert np.sum(response.edge) * response.step_s == pytest.approx(0.4, rel=0.01)
    inside = np.abs(np.abs(time) - EDGE_TIME / 2) > 2 * response.step_s
    assert np.max(np.abs(response.edge - expected)[inside]) < 0.03 * expected.max()


@pytest.mark.parametrize("pole_hz", [5e9, 15e9])
def test_single_pole_against_its_closed_form(pole_hz):
    parameters = synthetic_parameters(front=lambda channel, code, freq: 0.5 / (1 + 1j * freq / pole_hz),
                                      buffer=lambda freq: np.full(freq.size, 1.0 + 0j),
                                      limit_v=None, aperture_ps=0.0)
    response = pulses.response(parameters, "board", 0)
    tau = 1 / (2 * np.pi * pole_hz)

    def ramp(time):
        time = np.maximum(time, 0.0)
        return time - tau * (1 - np.exp(-time / tau))

    def step(time):
        return (ramp(time + EDGE_TIME / 2) - ramp(time - EDGE_TIME / 2)) / EDGE_TIME

    time = table_times(response)
    expected = 0.5 * LEVEL * (step(time) - step(time - UI))
    assert np.max(np.abs(response.pulse - expected)) < 0.005 * expected.max()


def test_aperture_averages_the_input():
    aperture = 10e-12
    parameters = synthetic_parameters(front=flat(0.25), buffer=lambda freq: np.full(freq.size, 2.0 + 0j),
                                      limit_v=None, aperture_ps=aperture * 1e12)
    response = pulses.response(parameters, "board", 3)
    time = table_times(response)
    offsets = np.linspace(-aperture / 2, aperture / 2, 201)
    expected = np.mean([0.4 * (ramp_step(time + offset) - ramp_step(time + offset - UI)) for offset in offsets], axis=0)
    assert np.max(np.abs(response.pulse - expected)) < 0.01 * 0.4


def test_noise_gain_is_the_rms_gain_over_the_band():
    pole_hz = 8e9
    parameters = synthetic_parameters(front=lambda channel, code, freq: 0.5 / (1 + 1j * freq / pole_hz),
                                      buffer=lambda freq: np.full(freq.size, 2.0 + 0j),
                                      limit_v=None, aperture_ps=0.0)
    response = pulses.response(parameters, "board", 0)
    band = pulses.NOISE_BAND_HZ
    expected = 1.0 * np.sqrt(pole_hz / band * np.arctan(band / pole_hz))
    assert response.noise_gain_rms == pytest.approx(expected, rel=0.01)
    assert response.noise_step_s == pytest.approx(1 / (2 * band))


def test_limiter_follows_the_dc_transfer():
    parameters = synthetic_parameters(limit_v=0.3)
    limiter = pulses.limiter(parameters)
    assert limiter.dc_gain == pytest.approx(4.0, rel=0.01)
    assert limiter(0.1) == pytest.approx(0.3 * np.tanh(0.1 / 0.3), rel=0.01)
    assert limiter(-0.1) == pytest.approx(-0.3 * np.tanh(0.1 / 0.3), rel=0.01)
    assert limiter(5.0) == pytest.approx(0.3 * np.tanh(4 * 0.4 / 0.3))
    assert limiter.inverse(float(limiter(0.2))) == pytest.approx(0.2, rel=1e-3)
    assert limiter.inverse(0.5) == np.inf
    assert limiter.inverse(-0.5) == -np.inf


def test_falling_or_one_sided_dc_transfer_fails():
    parameters = synthetic_parameters()
    parameters.buffer_dc_out_v = -parameters.buffer_dc_out_v
    with pytest.raises(ParameterError):
        pulses.limiter(parameters)
    parameters = synthetic_parameters()
    parameters.buffer_dc_in_v = parameters.buffer_dc_in_v + 1.0
    with pytest.raises(ParameterError):
        pulses.limiter(parameters)


def test_grid_short_of_the_noise_band_fails():
    parameters = synthetic_parameters(freq_hz=np.linspace(10e6, 20e9, 400))
    with pytest.raises(ParameterError):
        pulses.response(parameters, "board", 0)


def test_unknown_channel_or_code_fails():
    parameters = synthetic_parameters()
    with pytest.raises(ValueError):
        pulses.response(parameters, "backplane", 0)
    with pytest.raises(ValueError):
        pulses.response(parameters, "board", 16)


def test_dc_comes_from_the_lowest_point():
    grid = np.array([0.0, 5e6, 10e6, 20e6])
    gain = pulses.resample(FREQ_HZ[:4], np.array([-2.0, -2.0, -2.0, -2.0]) + 0j, grid)
    assert np.allclose(gain, -2.0)
    assert np.all(pulses.resample(FREQ_HZ, np.ones(FREQ_HZ.size) + 0j, np.array([300e9])) == 0)
