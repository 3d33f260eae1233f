"""Sampler-input waveform and eye of the lane model for a bench transmitter."""
import numpy as np
from scipy import fft

from measure.eye import EyeError, measure_eye
from model import channel as channels
from model import pulse as pulses
from model.transmitter import UNIT_INTERVAL

STEP_S = UNIT_INTERVAL / 32

# The FFT treats the grid as one period, so we hold the source at its first and last
# levels for GUARD_S either side of the span we return. On the tt parameters a step's
# response lies within 0.06 % of its final value 8 ns after the step, and of zero 8 ns
# before it, so the wrap at the grid's ends never reaches that span.
GUARD_S = 16e-9


def sampler_waveform(parameters, channel, ctle, waveform, step_s=STEP_S):
    """Differential sampler input (V) for a transmitter waveform, before the sampler's aperture.

    The parameters' transfer leaves out the channel's ideal delay line, so we add its
    delay back, which puts the result on the transistor lane's time axis. The
    waveform's end levels hold outside its own span, as the PWL sources do in ngspice.
    """
    if waveform is None:
        raise ValueError("missing transmitter waveform")
    if not (np.isfinite(step_s) and 0 < step_s <= waveform.ui / 8):
        raise ValueError(f"step {step_s!r} s must lie above zero and within an eighth of a UI")
    gain_hz = pulses.transfer(parameters, channel, ctle)
    line_delay = channels.channel(channel).line_delay

    # open-circuit source on a uniform grid with a guard either way
    count = fft.next_fast_len(int(np.ceil((waveform.stop_time + 3 * GUARD_S) / step_s)), real=True)
    time = -GUARD_S + step_s * np.arange(count)
    source = np.interp(time, waveform.time, waveform.positive - waveform.negative)

    # linear transfer, then the buffer's limiting
    grid_hz = fft.rfftfreq(count, step_s)
    gain = pulses.resample(parameters.freq_hz, gain_hz, grid_hz)
    linear = fft.irfft(fft.rfft(source) * gain, n=count)
    voltage = pulses.limiter(parameters)(linear)

    kept = (time >= 0) & (time <= waveform.stop_time + GUARD_S)
    return time[kept] + line_delay, voltage[kept]


def sampler_eye(parameters, channel, ctle, waveform, settle_s, end_s):
    """Eye of the sampler input from settle_s to end_s, as the lane bench measures the transistor lane.

    Both times are on the transistor lane's axis (the channel's whole delay included),
    and the UIs fold against the sent bits, so bit_shift counts as it does there.
    """
    time, voltage = sampler_waveform(parameters, channel, ctle, waveform)
    if not (np.isfinite(settle_s) and np.isfinite(end_s) and settle_s < end_s):
        raise EyeError(f"settle time {settle_s!r} s must come before the end {end_s!r} s")
    if end_s > time[-1]:
        raise EyeError(f"end {end_s:g} s lies past the modelled span, which ends at {time[-1]:g} s")
    driven = time <= end_s
    return measure_eye(time[driven], voltage[driven], waveform.ui, settle=settle_s, bits=waveform.bits)
