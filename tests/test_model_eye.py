import numpy as np
import pytest

from measure.eye import EyeError, height_error_pct
from model import channel as channels
from model import eye as model_eye
from model.transmitter import SWING, UNIT_INTERVAL, transmitter
from tests.cases.synthetic_lane import synthetic_parameters

UI = UNIT_INTERVAL
DATA_START = 2e-9
PREAMBLE = 40
BITS = 300

# a bit is +-SWING at the transmitter's open circuit, so an open eye spans twice that
OPEN_CIRCUIT_SPAN = 2 * SWING


def flat(gain):
    return lambda channel, code, freq: np.full(freq.size, gain, dtype=complex)


def flat_buffer(gain):
    return lambda freq: np.full(freq.size, gain, dtype=complex)


def stimulus():
    return transmitter(BITS, pattern="prbs7", jitter_seed=7, delay=DATA_START)


def eye_of(parameters, channel, ctle, waveform):
    """Eye from half a UI into bit PREAMBLE, on the lane's time axis, to the end of the data."""
    delay = channels.channel(channel).line_delay
    settle = DATA_START + delay + (PREAMBLE + 0.5) * UI
    return model_eye.sampler_eye(parameters, channel, ctle, waveform, settle, waveform.stop_time + delay)


@pytest.mark.parametrize("channel", ["board", "package"])
def test_pure_gain_passes_the_open_circuit_swing(channel):
    parameters = synthetic_parameters(front=flat(0.25), buffer=flat_buffer(1.0), limit_v=None)
    eye = eye_of(parameters, channel, 5, stimulus())
    assert eye.height_mv == pytest.approx(0.25 * OPEN_CIRCUIT_SPAN * 1e3, rel=0.002)

    # the first whole UI after the settling time carries bit PREAMBLE + 1 once the line delay is added back
    assert eye.bit_shift == PREAMBLE + 1
    assert eye.width_ui > 0.9


def test_waveform_follows_the_transmitter_after_the_line_delay():
    parameters = synthetic_parameters(front=flat(0.25), buffer=flat_buffer(1.0), limit_v=None)
    waveform = stimulus()
    time, voltage = model_eye.sampler_waveform(parameters, "board", 5, waveform)
    delay = channels.channel("board").line_delay
    expected = 0.25 * np.interp(time - delay, waveform.time, waveform.positive - waveform.negative)
    assert delay == pytest.approx(1.4e-9)
    assert time[0] == pytest.approx(delay)
    assert time[-1] > waveform.stop_time + delay
    assert np.max(np.abs(voltage - expected)) < 1e-3 * 0.25 * SWING


def test_post_cursor_closes_the_eye_by_twice_its_size():
    cursor, post_cursor = 0.3, 0.1

    def front(channel, code, freq):
        return cursor + post_cursor * np.exp(-2j * np.pi * freq * UI)

    parameters = synthetic_parameters(front=front, buffer=flat_buffer(1.0), limit_v=None)
    waveform = stimulus()
    eye = eye_of(parameters, "package", 0, waveform)
    assert eye.height_mv == pytest.approx((cursor - post_cursor) * OPEN_CIRCUIT_SPAN * 1e3, rel=0.005)

    # the post-cursor follows the cursor, it does not lead it
    time, voltage = model_eye.sampler_waveform(parameters, "package", 0, waveform)
    delay = channels.channel("package").line_delay
    source = waveform.positive - waveform.negative
    expected = (cursor * np.interp(time - delay, waveform.time, source)
                + post_cursor * np.interp(time - delay - UI, waveform.time, source))
    assert np.max(np.abs(voltage - expected)) < 0.01 * cursor * SWING


def test_limiter_compresses_the_eye():
    limit, gain = 0.3, 1.5
    linear = synthetic_parameters(front=flat(0.25), buffer=flat_buffer(gain), limit_v=None)
    limited = synthetic_parameters(front=flat(0.25), buffer=flat_buffer(gain), limit_v=limit)
    level = 0.25 * gain * SWING
    assert eye_of(linear, "board", 0, stimulus()).height_mv == pytest.approx(2 * level * 1e3, rel=0.002)
    expected = 2 * limit * np.tanh(level / limit)
    assert eye_of(limited, "board", 0, stimulus()).height_mv == pytest.approx(expected * 1e3, rel=0.005)


def test_more_loss_or_less_peaking_closes_the_eye():
    # the board channel's pole sits at 3 GHz and the package's at 12 GHz
    parameters = synthetic_parameters(limit_v=None)
    waveform = stimulus()
    board_low = eye_of(parameters, "board", 3, waveform).height_mv
    board_high = eye_of(parameters, "board", 12, waveform).height_mv
    package_low = eye_of(parameters, "package", 3, waveform).height_mv
    assert 0 < board_low < 0.8 * board_high
    assert board_low < 0.8 * package_low


def test_span_past_the_model_or_bad_inputs_fail():
    parameters = synthetic_parameters(limit_v=None)
    waveform = stimulus()
    with pytest.raises(EyeError):
        model_eye.sampler_eye(parameters, "board", 3, waveform, 10e-9, waveform.stop_time + 1e-6)
    with pytest.raises(EyeError):
        model_eye.sampler_eye(parameters, "board", 3, waveform, 20e-9, 10e-9)
    with pytest.raises(ValueError):
        model_eye.sampler_waveform(parameters, "nochannel", 3, waveform)
    with pytest.raises(ValueError):
        model_eye.sampler_waveform(parameters, "board", 16, waveform)
    with pytest.raises(ValueError):
        model_eye.sampler_waveform(parameters, "board", 3, waveform, step_s=UI / 2)
    with pytest.raises(ValueError):
        model_eye.sampler_waveform(parameters, "board", 3, None)


@pytest.mark.parametrize("model_mv, transistor_mv, expected", [
    (360.0, 450.0, 20.0),
    (540.0, 450.0, 20.0),
    (900.0, 450.0, 100.0),
    (225.0, 450.0, 50.0),
    (0.0, 450.0, 100.0),
    (450.0, 450.0, 0.0),
])
def test_height_error_is_a_magnitude_over_the_transistor(model_mv, transistor_mv, expected):
    assert height_error_pct(model_mv, transistor_mv) == pytest.approx(expected)


def test_height_error_is_not_symmetric_in_its_arguments():
    assert height_error_pct(300.0, 600.0) == pytest.approx(50.0)
    assert height_error_pct(600.0, 300.0) == pytest.approx(100.0)


@pytest.mark.parametrize("model_mv, transistor_mv", [
    (400.0, None), (None, 400.0), (400.0, float("nan")), (float("nan"), 400.0),
    (float("inf"), 400.0), (400.0, float("inf")), (400.0, 0.0), (400.0, -50.0), ("400", 400.0),
])
def test_height_error_refuses_garbled_figures(model_mv, transistor_mv):
    with pytest.raises(EyeError):
        height_error_pct(model_mv, transistor_mv)
