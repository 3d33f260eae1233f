"""Bit comparison of the lane's four 4 GBd streams against the sent PRBS."""
from dataclasses import dataclass
from itertools import permutations, product

import numpy as np

STREAMS = 4
PRBS7_PERIOD = 127
PREAMBLE = 400
MIN_BITS = 127
MAX_ERROR_RATE = 0.2


class BitsError(ValueError):
    pass


class NoAlignmentError(BitsError):
    pass


@dataclass
class Comparison:
    errors: int
    bits: int
    delay: int
    error_positions: np.ndarray


def _checked(name, values):
    if values is None:
        raise BitsError(f"missing {name}")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise BitsError(f"{name} must be a 1-d array of at least two points")
    if not np.all(np.isfinite(values)):
        raise BitsError(f"{name} holds NaN or infinite values")
    return values


def _checked_streams(streams, length=None):
    if streams is None:
        raise BitsError("missing streams")
    streams = list(streams)
    if len(streams) != STREAMS:
        raise BitsError(f"need {STREAMS} streams, got {len(streams)}")
    checked = [_checked(f"stream {index}", stream) for index, stream in enumerate(streams)]
    for index, stream in enumerate(checked):
        if length is not None and stream.size != length:
            raise BitsError(f"stream {index} has {stream.size} points, the time axis {length}")
    return checked


def clock_edges(time, clock, threshold=0.0):
    """Rising crossings of the clock through threshold, linearly interpolated."""
    time = _checked("time", time)
    clock = _checked("clock", clock)
    if clock.size != time.size:
        raise BitsError(f"clock has {clock.size} points, the time axis {time.size}")
    if np.any(np.diff(time) < 0):
        raise BitsError("time runs backwards")
    index = np.nonzero((clock[:-1] <= threshold) & (clock[1:] > threshold))[0]
    if index.size < 2:
        raise BitsError("clock has fewer than two rising edges")
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_streams(time, streams, clock, phase=0.5, threshold=0.0, clock_threshold=0.0):
    """Decide every stream once per clock period, `phase` periods after each rising edge.

    phase may be one number or one for each stream, so that every stream is sampled
    where it is stable. Returns a (4, periods) uint8 array.
    """
    time = _checked("time", time)
    streams = _checked_streams(streams, time.size)
    edges = clock_edges(time, clock, clock_threshold)
    periods = np.diff(edges)
    periods = np.append(periods, np.median(periods))
    phases = np.broadcast_to(np.asarray(phase, dtype=float), (STREAMS,))
    if np.any((phases < 0) | (phases >= 1)):
        raise BitsError("sampling phase must lie in [0, 1) of a clock period")

    instants = edges[None, :] + phases[:, None] * periods[None, :]
    usable = np.all(instants <= time[-1], axis=0)
    instants = instants[:, usable]
    return np.array([np.interp(instants[index], time, stream) > threshold
                     for index, stream in enumerate(streams)], dtype=np.uint8)


def interleave(stream_bits, order=(0, 1, 2, 3), inverted=(False, False, False, False)):
    """One 16 GBd sequence: in each period, stream order[0]'s bit first."""
    if stream_bits is None:
        raise BitsError("missing streams")
    rows = [np.asarray(row) for row in stream_bits]
    if len(rows) != STREAMS or any(row.ndim != 1 for row in rows):
        raise BitsError(f"need {STREAMS} 1-d streams of bits")
    if sorted(order) != list(range(STREAMS)):
        raise BitsError(f"order {order} is not a permutation of the {STREAMS} streams")
    length = min(row.size for row in rows)
    if any(np.any((row != 0) & (row != 1)) for row in rows):
        raise BitsError("stream bits must be 0 or 1")
    matrix = np.array([rows[index][:length].astype(np.uint8) ^ np.uint8(bool(inverted[index]))
                       for index in order])
    return matrix.T.ravel()


def align(received, sent, period=PRBS7_PERIOD, preamble=PREAMBLE, min_bits=MIN_BITS,
          max_error_rate=MAX_ERROR_RATE):
    """Count errors after the preamble at the delay (0 to period - 1) that fits best.

    Received bit i is compared with sent bit i - delay. Because the search spans one
    PRBS period, any latency is found modulo the period.
    """
    received = np.asarray(received).astype(np.uint8)
    sent = np.asarray(sent).astype(np.uint8)
    if received.ndim != 1 or sent.ndim != 1:
        raise BitsError("received and sent bits must be 1-d")
    if preamble < period - 1:
        raise BitsError(f"preamble {preamble} is shorter than the delay search of {period} bits")
    if received.size < preamble + min_bits:
        raise BitsError(f"{received.size} bits received, need {preamble} of preamble and {min_bits} compared")

    best = None
    for delay in range(period):
        stop = min(received.size, sent.size + delay)
        if stop - preamble < min_bits:
            continue
        wrong = received[preamble:stop] != sent[preamble - delay:stop - delay]
        count = int(np.count_nonzero(wrong))
        if best is None or count / wrong.size < best[0] / best[1]:
            best = (count, wrong.size, delay, wrong)
    if best is None:
        raise BitsError(f"{sent.size} sent bits cannot cover {received.size - preamble} compared bits")

    errors, compared, delay, wrong = best
    if errors >= max_error_rate * compared:
        raise NoAlignmentError(
            f"no alignment: best delay {delay} leaves {errors} of {compared} bits wrong")
    return Comparison(errors, compared, delay, preamble + np.nonzero(wrong)[0])


def compare_streams(stream_bits, sent, order, inverted=(False, False, False, False), **options):
    """Interleave the four decided streams in the stated order and align them with sent."""
    return align(interleave(stream_bits, order, inverted), sent, **options)


def search_order(stream_bits, sent, **options):
    """Diagnostic only: every stream order and polarity, best first, as (rate, order, inverted, comparison)."""
    results = []
    for order in permutations(range(STREAMS)):
        for inverted in product((False, True), repeat=STREAMS):
            try:
                comparison = compare_streams(stream_bits, sent, order, inverted, **options)
            except NoAlignmentError:
                continue
            results.append((comparison.errors / comparison.bits, order, inverted, comparison))
    results.sort(key=lambda result: result[0])
    return results
