import numpy as np
import pytest

from measure.ac import ResponseError, bandwidth, boost_db, gain_db


def single_pole(freq, pole_hz, gain=4.0):
    return gain_db(gain / (1 + 1j * freq / pole_hz))


def test_single_pole_bandwidth_is_its_pole():
    freq = np.linspace(1e7, 40e9, 20001)
    result = bandwidth(freq, single_pole(freq, 6.5e9))
    assert result.bandwidth_hz == pytest.approx(6.5e9 * np.sqrt(10 ** 0.3 - 1), rel=2e-3)
    assert result.average_db == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert result.ripple_db == pytest.approx(0.0, abs=0.01)


def test_two_pole_butterworth_bandwidth():
    freq = np.linspace(1e7, 60e9, 30001)
    corner = 13e9
    s = 1j * freq / corner
    response = gain_db(1 / (1 + np.sqrt(2) * s + s * s))
    result = bandwidth(freq, response)
    assert result.bandwidth_hz == pytest.approx(corner * (10 ** 0.3 - 1) ** 0.25, rel=2e-3)


def test_ripple_about_an_average_level():
    freq = np.linspace(0, 20e9, 20001)
    response = np.where(freq <= 5e9, 2.0 - 0.5 * np.sin(2 * np.pi * freq / 5e9),
                        2.0 - (freq - 5e9) * 10 / 1e9)
    result = bandwidth(freq, response)
    average = 2.0 - 0.5 / (1.5 * np.pi)
    assert result.passband_end_hz == pytest.approx(3.75e9, rel=1e-3)
    assert result.average_db == pytest.approx(average, abs=0.005)
    assert result.bandwidth_hz == pytest.approx(5e9 + (3.0 - average + 2.0) / 10 * 1e9, rel=1e-3)
    assert result.ripple_db == pytest.approx(1.0, abs=0.01)


def test_sag_before_roll_off_counts_as_ripple():
    freq = np.linspace(0, 60e9, 60001)
    knots = [(0, 0.0), (20, 0.0), (28, -1.5), (34, -1.5), (40, -0.5), (60, -20.5)]
    response = np.interp(freq, [k[0] * 1e9 for k in knots], [k[1] for k in knots])
    result = bandwidth(freq, response)
    assert result.passband_end_hz == pytest.approx(40e9, rel=1e-3)
    assert result.average_db == pytest.approx(-0.525, abs=0.005)
    assert result.bandwidth_hz == pytest.approx(43.025e9, rel=1e-3)
    assert result.ripple_db == pytest.approx(1.5, abs=0.01)


def test_peaked_response_average_above_dc():
    freq = np.linspace(1e7, 40e9, 40001)
    corner = 12e9
    s = 1j * freq / corner
    response = gain_db(1 / (1 + s / 1.2 + s * s))
    result = bandwidth(freq, response)
    peak = int(np.argmax(response))
    assert result.passband_end_hz == pytest.approx(freq[peak], rel=1e-3)
    assert result.average_db == pytest.approx(np.mean(response[:peak + 1]), abs=0.01)
    assert result.ripple_db == pytest.approx(float(response[peak] - response[0]), abs=0.02)
    assert result.bandwidth_hz > corner


def test_bandwidth_doubles_with_pole():
    freq = np.linspace(1e7, 60e9, 30001)
    narrow = bandwidth(freq, single_pole(freq, 6e9)).bandwidth_hz
    wide = bandwidth(freq, single_pole(freq, 12e9)).bandwidth_hz
    assert wide / narrow == pytest.approx(2.0, rel=5e-3)


def test_boost_of_zero_pole_pair():
    freq = np.logspace(6, 10.5, 3001)
    zero, pole = 1.5e9, 12e9
    response = gain_db((1 + 1j * freq / zero) / (1 + 1j * freq / pole))
    expected = 20 * np.log10(abs((1 + 8j / 1.5) / (1 + 8j / 12)))
    assert boost_db(freq, response) == pytest.approx(expected, abs=0.02)
    assert boost_db(freq, -response) == pytest.approx(-expected, abs=0.02)


def test_boost_outside_sweep_fails():
    freq = np.logspace(6, 9, 100)
    with pytest.raises(ResponseError):
        boost_db(freq, np.zeros_like(freq))


@pytest.mark.parametrize("freq, gain", [
    (np.array([1.0, 2.0]), np.array([0.0, 0.0])),
    (np.array([1.0, 3.0, 2.0]), np.zeros(3)),
    (np.array([1.0, 2.0, 3.0]), np.array([0.0, np.nan, 0.0])),
    (np.linspace(1, 10, 10), np.zeros(5)),
])
def test_garbled_response_fails(freq, gain):
    with pytest.raises(ResponseError):
        bandwidth(freq, gain)


def test_flat_response_has_no_bandwidth():
    freq = np.linspace(1e6, 1e10, 100)
    with pytest.raises(ResponseError):
        bandwidth(freq, np.zeros_like(freq))
