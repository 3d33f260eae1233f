"""Frequency-response figures: boost, average-gain bandwidth and ripple."""
from dataclasses import dataclass

import numpy as np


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


def _passband_end(freq, gain, level):
    """Last downward crossing of level before the gain first falls 3 dB under it."""
    deep = np.nonzero(gain < level - 3.0)[0]
    end = deep[0] if deep.size else gain.size
    crossings = [i for i in range(1, end + (1 if end < gain.size else 0)) if gain[i - 1] >= level > gain[i]]
    if not crossings:
        return None
    index = crossings[-1]
    fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return index - 1, freq[index - 1] + fraction * (freq[index] - freq[index - 1])


def _balance(freq, gain, level):
    """Area of gain above level less area below, linear frequency axis, over the passband."""
    found = _passband_end(freq, gain, level)
    if found is None:
        return -np.inf
    index, stop = found
    grid = np.append(freq[:index + 1], stop)
    values = np.append(gain[:index + 1], level) - level
    return float(np.trapezoid(values, grid))


def bandwidth(freq, gain):
    """Average-gain bandwidth of a response in dB.

    The average gain is the level about which the passband ripple has equal
    areas above and below, on a linear frequency axis, up to the last downward
    crossing of that level. The bandwidth is where the gain first falls 3 dB
    under the average, and the ripple is the peak-to-peak gain up to the end
    of the passband. A monotonic roll-off gives the DC gain, the ordinary
    3 dB bandwidth and no ripple.
    """
    freq, gain = _checked(freq, gain)
    low, high = float(gain[0]) - 6.0, float(np.max(gain))
    if _balance(freq, gain, low) < 0:
        raise ResponseError("no passband found: the gain does not roll off 3 dB under its average")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _balance(freq, gain, middle) >= 0:
            low = middle
        else:
            high = middle
    average = low

    deep = np.nonzero(gain < average - 3.0)[0]
    if deep.size == 0:
        raise ResponseError("the gain never falls 3 dB under its average inside the sweep")
    index = deep[0]
    if index == 0:
        raise ResponseError("the sweep starts 3 dB under the average gain")
    level = average - 3.0
    fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    edge = float(freq[index - 1] + fraction * (freq[index] - freq[index - 1]))

    found = _passband_end(freq, gain, average)
    stop = float(found[1]) if found else float(freq[0])
    band = freq <= stop
    ripple = float(np.ptp(gain[band])) if np.count_nonzero(band) > 1 else 0.0
    return Bandwidth(average, edge, ripple, stop)
