"""Word decisions, bit comparison and supply power for the deserialiser branch bench."""
from dataclasses import dataclass

import numpy as np

from measure.bits import BitsError, clock_edges

WORD_BITS = 16
MAX_ERROR_RATE = 0.2


class DeserError(ValueError):
    pass


@dataclass
class WordComparison:
    errors: int
    bits: int
    shift: int
    error_positions: np.ndarray


def _checked_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise DeserError("time must be a 1-d array of at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise DeserError("time must be finite and must not run backwards")
    return time


def word_edges(time, clock, threshold, start=0.0):
    """Rising clock edges at or after start."""
    try:
        edges = clock_edges(time, clock, threshold)
    except BitsError as error:
        raise DeserError(str(error)) from None
    return edges[edges >= start]


def decide_words(time, clock, outputs, delay, threshold, start=0.0):
    """Decide q0..q15 once per word, `delay` seconds after each rising clock edge from start on.

    Returns a (words, 16) uint8 array whose row k holds word k with q0 in column 0.
    Words whose sampling instant falls past the end of the waveform are dropped.
    """
    time = _checked_time(time)
    if outputs is None or len(outputs) != WORD_BITS:
        raise DeserError(f"need {WORD_BITS} outputs, q0 first")
    columns = []
    for index, output in enumerate(outputs):
        output = np.asarray(output, dtype=float)
        if output.shape != time.shape:
            raise DeserError(f"q{index} has {output.size} points, the time axis {time.size}")
        if not np.all(np.isfinite(output)):
            raise DeserError(f"q{index} holds NaN or infinite values")
        columns.append(output)
    try:
        all_edges = clock_edges(time, clock, threshold)
    except BitsError as error:
        raise DeserError(str(error)) from None
    if not 0 < delay < np.min(np.diff(all_edges)):
        raise DeserError(f"sampling delay {delay:g} s must lie inside one clock period")

    instants = all_edges[all_edges >= start] + delay
    instants = instants[instants <= time[-1]]
    return np.array([np.interp(instants, time, column) > threshold for column in columns],
                    dtype=np.uint8).T


def compare_periodic(received, pattern, max_error_rate=MAX_ERROR_RATE):
    """Count errors of received bits against a periodic pattern at the best cyclic shift.

    Received bit i is compared with pattern[(i + shift) % period]. The pattern is one
    period of what was sent, so every latency is covered by the shifts 0..period-1.
    """
    received = np.asarray(received)
    pattern = np.asarray(pattern)
    if received.ndim != 1 or pattern.ndim != 1:
        raise DeserError("received bits and pattern must be 1-d")
    if pattern.size < 2 or received.size < pattern.size:
        raise DeserError(f"{received.size} received bits cannot cover one pattern period of {pattern.size}")
    if np.any((received != 0) & (received != 1)) or np.any((pattern != 0) & (pattern != 1)):
        raise DeserError("bits must be 0 or 1")

    index = np.arange(received.size)
    best = None
    for shift in range(pattern.size):
        wrong = received != pattern[(index + shift) % pattern.size]
        count = int(np.count_nonzero(wrong))
        if best is None or count < best[0]:
            best = (count, shift, wrong)
    errors, shift, wrong = best
    if errors >= max_error_rate * received.size:
        raise DeserError(f"no alignment: best shift {shift} leaves {errors} of {received.size} bits wrong")
    return WordComparison(errors, int(received.size), shift, np.nonzero(wrong)[0])


def compare_words(words, pattern, **options):
    """Words in time order, q0 the earliest bit of each, against a periodic pattern."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS:
        raise DeserError(f"words must be an array of rows of {WORD_BITS} bits")
    return compare_periodic(words.ravel(), pattern, **options)


def supply_power(time, current, voltage, start, stop):
    """Mean power drawn from a supply over [start, stop].

    current is ngspice's branch current of the supply source, which is negative while the
    source delivers power, so the result is positive for a load.
    """
    time = _checked_time(time)
    current = np.asarray(current, dtype=float)
    if current.shape != time.shape:
        raise DeserError(f"current has {current.size} points, the time axis {time.size}")
    if not np.all(np.isfinite(current)):
        raise DeserError("supply current holds NaN or infinite values")
    if not (np.isfinite(voltage) and voltage > 0):
        raise DeserError(f"supply voltage {voltage!r} must be positive")
    if not (time[0] <= start < stop <= time[-1]):
        raise DeserError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    charge = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return -voltage * charge / (stop - start)
