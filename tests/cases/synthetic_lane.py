"""Synthetic lane parameters with first-order responses and a linear ring table, for the model's tests."""
import numpy as np

from model.parameters import BANDS, CHANNELS, CTLE_CODES, OFFSET_CODES, LaneParameters

FREQ_HZ = np.linspace(10e6, 256e9, 4096)
CHANNEL_POLE_HZ = {"board": 3e9, "package": 12e9}
CTLE_POLE_HZ = 20e9
FRONT_DC_GAIN = 0.15
BUFFER_DC_GAIN = 4.0
BUFFER_POLE_HZ = 25e9
BUFFER_LIMIT_V = 0.3
OFFSET_STEP_MV = 5.0

# Ring bands are geometric, 2.5% apart, and fine spans +-3% of the band linearly.
RANGE_BOTTOM_HZ = (5.3e9, 6.5e9)
BAND_RATIO = 1.025
FINE_SPAN = 0.06

# The ring slows by 0.15 % a degree, straight over the temperature range.
TEMPERATURE_C = 27.0
DRIFT_C = (-40.0, 27.0, 105.0)
DRIFT_PER_C = -1.5e-3


def pole(freq, corner):
    return 1 / (1 + 1j * freq / corner)


def ctle_zero_hz(code):
    """Code 0 is flat, code 15 has its zero at 2 GHz."""
    return CTLE_POLE_HZ * (2e9 / CTLE_POLE_HZ) ** (code / (CTLE_CODES - 1))


def default_front(channel, code, freq):
    ctle = (1 + 1j * freq / ctle_zero_hz(code)) * pole(freq, CTLE_POLE_HZ)
    return FRONT_DC_GAIN * pole(freq, CHANNEL_POLE_HZ[channel]) * ctle


def ring_table():
    table = np.zeros((2, BANDS, 3))
    for range_bit, bottom in enumerate(RANGE_BOTTOM_HZ):
        for band in range(BANDS):
            centre = bottom * BAND_RATIO ** band
            table[range_bit, band] = centre * (1 + FINE_SPAN * (np.array([0, 32, 63]) - 32) / 63)
    return table


def synthetic_parameters(front=default_front, buffer=None, limit_v=BUFFER_LIMIT_V, freq_hz=FREQ_HZ,
                         aperture_ps=5.0, prop=(-0.006, 0.006), latency_ui=7.0):
    """front(channel, code, freq) and buffer(freq) give complex gains; limit_v None keeps the buffer linear."""
    freq = np.asarray(freq_hz, dtype=float)
    buffer_gain = buffer(freq) if buffer else BUFFER_DC_GAIN * pole(freq, BUFFER_POLE_HZ)
    dc_gain = abs(buffer_gain[0])
    dc_in = np.linspace(-0.4, 0.4, 81)
    dc_out = dc_gain * dc_in if limit_v is None else limit_v * np.tanh(dc_gain * dc_in / limit_v)
    return LaneParameters(
        corner="synthetic",
        freq_hz=freq,
        front_gain={channel: np.array([front(channel, code, freq) for code in range(CTLE_CODES)])
                    for channel in CHANNELS},
        buffer_gain=buffer_gain,
        buffer_dc_in_v=dc_in,
        buffer_dc_out_v=dc_out,
        offset_threshold_mv=OFFSET_STEP_MV * np.arange(-OFFSET_CODES, OFFSET_CODES + 1, dtype=float),
        aperture_ps=aperture_ps,
        ring_hz=ring_table(),
        prop_early_fraction=prop[0],
        prop_late_fraction=prop[1],
        loop_latency_ui=latency_ui,
        temperature_c=TEMPERATURE_C,
        ring_drift_c=np.array(DRIFT_C),
        ring_drift_hz=np.array([ring_table() * (1 + DRIFT_PER_C * (temperature - TEMPERATURE_C))
                                for temperature in DRIFT_C]),
        notes={"source": "tests/cases/synthetic_lane.py, first-order responses"},
    ).check()


def codes_for(parameters, target_hz, **codes):
    """Range, band and fine whose ring frequency lies nearest the target."""
    from model.lane import Codes, ring_frequency
    best = None
    for range_bit in range(2):
        for band in range(BANDS):
            for fine in range(64):
                trial = Codes(range=range_bit, band=band, fine=fine, **codes)
                error = abs(ring_frequency(parameters, trial) - target_hz)
                if best is None or error < best[0]:
                    best = (error, trial)
    return best[1]
