"""Pulse, edge and noise responses of the lane at the sampler input."""
from dataclasses import dataclass

import numpy as np

from model.parameters import CHANNELS, CTLE_CODES, ParameterError
from model.transmitter import EDGE_TIME, SWING, UNIT_INTERVAL

PHASES = 32
PRE_CURSOR_UI = 4
SPAN_UI = 24
FFT_SPAN_UI = 512
TAIL_UI = FFT_SPAN_UI - SPAN_UI - 2 * PRE_CURSOR_UI

NOISE_BAND_HZ = 32e9
NOISE_TAPS = 1024

# front_gain starts at the transmitter's open circuit, where a bit is +-SWING, twice
# its level into a matched load.
OPEN_CIRCUIT_LEVEL = SWING


@dataclass(frozen=True)
class Limiter:
    """Static limiting of the buffer: linear output v gives buffer_dc_out(v / dc_gain)."""
    linear_v: np.ndarray
    output_v: np.ndarray
    dc_gain: float

    def __call__(self, voltage):
        return np.interp(voltage, self.linear_v, self.output_v)

    def inverse(self, output):
        """Linear voltage at which the limited output reaches `output`, +-inf beyond its range."""
        rising = np.concatenate([[True], np.diff(self.output_v) > 0])
        outputs, linears = self.output_v[rising], self.linear_v[rising]
        if output >= outputs[-1]:
            return np.inf
        if output <= outputs[0]:
            return -np.inf
        return float(np.interp(output, outputs, linears))


@dataclass(frozen=True)
class Response:
    """Responses at the sampler for one channel and CTLE code, in the linear (unlimited) domain.

    pulse[i] is the response at start_s + i * step_s after the leading boundary of a
    bit at +OPEN_CIRCUIT_LEVEL, and tail[j] the same response one UI a point from where
    pulse ends. edge[i] is the time derivative of the response to a step of
    OPEN_CIRCUIT_LEVEL at the bit's leading boundary (V/s), for the jitter of each edge.
    """
    pulse: np.ndarray
    tail: np.ndarray
    edge: np.ndarray
    start_s: float
    step_s: float
    peak_s: float
    noise_taps: np.ndarray
    noise_step_s: float
    limiter: Limiter

    @property
    def noise_gain_rms(self):
        return float(np.sqrt(np.sum(self.noise_taps ** 2)))


def limiter(parameters):
    dc_in = np.asarray(parameters.buffer_dc_in_v, dtype=float)
    dc_out = np.asarray(parameters.buffer_dc_out_v, dtype=float)
    if not dc_in[0] < 0 < dc_in[-1]:
        raise ParameterError("the buffer's DC transfer must span zero input")
    slope = np.gradient(dc_out, dc_in)
    dc_gain = float(np.interp(0.0, dc_in, slope))
    if not dc_gain > 0:
        raise ParameterError(f"the buffer's DC transfer has slope {dc_gain:g} at zero, it must rise")
    return Limiter(linear_v=dc_in * dc_gain, output_v=dc_out, dc_gain=dc_gain)


def transfer(parameters, channel, ctle):
    """Open-circuit transmitter voltage to sampler input, linear, on the parameters' grid."""
    if channel not in CHANNELS:
        raise ValueError(f"no channel {channel!r}; have {list(CHANNELS)}")
    if not 0 <= ctle < CTLE_CODES:
        raise ValueError(f"CTLE code {ctle} outside 0..{CTLE_CODES - 1}")
    return np.asarray(parameters.front_gain[channel][ctle]) * np.asarray(parameters.buffer_gain)


def resample(freq_hz, gain, grid_hz):
    """Gain on a uniform grid from 0 Hz: magnitude and unwrapped phase interpolated in f.

    DC takes the lowest point's magnitude with its phase rounded to 0 or pi, and the
    gain is zero above the highest point.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    dc_phase = np.pi * np.round(phase[0] / np.pi)
    points = np.concatenate([[0.0], freq_hz])
    magnitude = np.interp(grid_hz, points, np.concatenate([[magnitude[0]], magnitude]), right=0.0)
    phase = np.interp(grid_hz, points, np.concatenate([[dc_phase], phase]))
    return magnitude * np.exp(1j * phase)


def response(parameters, channel, ctle, unit_interval=UNIT_INTERVAL, edge_time=EDGE_TIME):
    gain_hz = transfer(parameters, channel, ctle)
    if parameters.freq_hz[-1] < NOISE_BAND_HZ:
        raise ParameterError(f"freq_hz must reach {NOISE_BAND_HZ / 1e9:g} GHz for the noise band")
    aperture = parameters.aperture_ps * 1e-12

    # Each sampler decides on its input averaged over aperture_ps centred on its clock edge.
    def at_sampler(grid_hz):
        return resample(parameters.freq_hz, gain_hz, grid_hz) * np.sinc(grid_hz * aperture)

    # pulse and edge on a fine grid
    step = unit_interval / PHASES
    count = FFT_SPAN_UI * PHASES
    grid = np.fft.rfftfreq(count, step)
    gain = at_sampler(grid)
    edge_shape = np.sinc(grid * edge_time)
    bit = unit_interval * np.sinc(grid * unit_interval) * np.exp(-1j * np.pi * grid * unit_interval)
    pulse = np.fft.irfft(OPEN_CIRCUIT_LEVEL * gain * edge_shape * bit / step, n=count)
    edge = np.fft.irfft(OPEN_CIRCUIT_LEVEL * gain * edge_shape / step, n=count)

    # The peak is the middle of the samples within 0.5 % of the largest, because the
    # FFT leaves a flat top (a pure gain) with a ripple that would pick one edge of it.
    early_half = np.abs(pulse[:count // 2])
    peak = int(round(np.mean(np.nonzero(early_half >= 0.995 * early_half.max())[0])))

    # window around the main cursor, times before zero sit at the end of the FFT span
    first = peak - PRE_CURSOR_UI * PHASES
    kept = np.arange(first, first + SPAN_UI * PHASES + 1) % count
    tail_index = np.arange(first + SPAN_UI * PHASES, first + (SPAN_UI + TAIL_UI) * PHASES, PHASES) % count
    start = first * step

    # noise: white over 0..NOISE_BAND_HZ is independent samples at twice that rate
    noise_step = 1 / (2 * NOISE_BAND_HZ)
    noise_grid = np.fft.rfftfreq(NOISE_TAPS, noise_step)
    noise_gain = at_sampler(noise_grid)
    noise_gain[-1] = noise_gain[-1].real
    taps = np.fft.irfft(noise_gain, n=NOISE_TAPS)

    return Response(
        pulse=np.ascontiguousarray(pulse[kept]),
        tail=np.ascontiguousarray(pulse[tail_index]),
        edge=np.ascontiguousarray(edge[kept]),
        start_s=start,
        step_s=step,
        peak_s=peak * step,
        noise_taps=taps,
        noise_step_s=noise_step,
        limiter=limiter(parameters),
    )
