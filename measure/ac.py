"""Frequency-response figures: boost, average-gain bandwidth and ripple."""
from dataclasses import dataclass

import numpy as np
from scipy.signal import find_peaks


class ResponseError(Exception):
    pass


def _checked(freq, gain_db):
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape:
        raise ResponseError("frequency and gain must be 1-d arrays of one length")
    if freq.size < 3:
        raise ResponseError(f"only {freq.size} points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))):
        raise ResponseError("non-finite frequency or gain")
    if np.any(np.diff(freq) <= 0):
        raise ResponseError("frequencies must rise strictly")
    return freq, gain_db


def gain_db(values):
    """Magnitude in dB of complex or real transfer values."""
    values = np.abs(np.asarray(values))
    if np.any(values <= 0):
        raise ResponseError("zero magnitude in transfer values")
    return 20 * np.log10(values)


def gain_at(freq, gain, at_hz):
    freq, gain = _checked(freq, gain)
    if not freq[0] <= at_hz <= freq[-1]:
        raise ResponseError(f"{at_hz:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log(at_hz), np.log(freq), gain))


def boost_db(freq, gain, at_hz=8e9):
    """Gain at at_hz over the gain at the sweep's lowest frequency (taken as DC)."""
    freq, gain = _checked(freq, gain)
    return gain_at(freq, gain, at_hz) - float(gain[0])


@dataclass
class Bandwidth:
    average_db: float
    bandwidth_hz: float
    ripple_db: float
    passband_end_hz: float


PROMINENCE_DB = 0.01


def _edge(freq, gain, level):
    """First frequency at which the gain falls under level, interpolated."""
    deep = np.nonzero(gain < level)[0]
    if deep.size == 0:
        raise ResponseError("the gain never falls 3 dB under its average inside the sweep")
    index = deep[0]
    if index == 0:
        raise ResponseError("the sweep starts 3 dB under the average gain")
    fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return index, float(freq[index - 1] + fraction * (freq[index] - freq[index - 1]))


def _last_extremum(gain, stop):
    """Index of the last peak or dip before index stop, 0 when the gain only falls."""
    peaks, _ = find_peaks(gain[:stop], prominence=PROMINENCE_DB)
    dips, _ = find_peaks(-gain[:stop], prominence=PROMINENCE_DB)
    found = np.concatenate([peaks, dips])
    return int(found.max()) if found.size else 0


def bandwidth(freq, gain):
    """Average-gain bandwidth of a response in dB.

    The passband runs from the lowest frequency to the last peak or dip
    before the final roll-off. The average gain is the mean of the gain over
    the passband on a linear frequency axis, so ripple areas above and below
    it are equal. The bandwidth is where the gain first falls 3 dB under the
    average, and the ripple is the peak-to-peak gain over the passband. A
    monotonic roll-off gives the DC gain, the ordinary 3 dB bandwidth and no
    ripple.
    """
    freq, gain = _checked(freq, gain)
    average = float(gain[0])
    for _ in range(100):
        index, edge = _edge(freq, gain, average - 3.0)
        end = _last_extremum(gain, index)
        if end == 0:
            updated = float(gain[0])
        else:
            updated = float(np.trapezoid(gain[:end + 1], freq[:end + 1]) / (freq[end] - freq[0]))
        if abs(updated - average) < 1e-6:
            break
        average = updated
    else:
        raise ResponseError("the average gain does not settle")
    index, edge = _edge(freq, gain, average - 3.0)
    ripple = float(np.ptp(gain[:end + 1])) if end else 0.0
    return Bandwidth(average, edge, ripple, float(freq[end]))
