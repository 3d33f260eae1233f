"""Measurements that the logic benches take from the simulation."""

import math
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field

import numpy as np

OFFSET_LIMIT = 20
STEP_IDLE, STEP_SETTLE, STEP_ACQUIRE, STEP_LOCK, STEP_SEARCH, STEP_DONE, STEP_FAILED = range(7)

# PRBS polynomial x^a + x^b + 1 gives s[n] = s[n-a] xor s[n-b]
PRBS_TAPS = {"prbs7": (7, 6), "prbs31": (31, 28)}
HISTORY_BITS = 31


class CheckError(ValueError):
    pass


# Offset codes

def offset_value(pins):
    """Logic value of a sign-and-magnitude offset code, magnitude clamped as the DAC does."""
    if not 0 <= pins < 64:
        raise CheckError(f"offset code {pins} is not 6 bits")
    magnitude = min(pins & 0x1F, OFFSET_LIMIT)
    return -magnitude if pins & 0x20 else magnitude


def offset_pins(value):
    if abs(value) > 31:
        raise CheckError(f"offset {value} does not fit 5 bits of magnitude")
    return (0x20 | -value) if value < 0 else value


def pack_codes(range_bit, band, fine, ctle, offset_i, offset_ib):
    """Codes in the layout of the codes and profile registers, offsets as logic values."""
    return (range_bit & 1) | (band & 0x1F) << 1 | (fine & 0x3F) << 6 | (ctle & 0xF) << 12 \
        | offset_pins(offset_i) << 16 | offset_pins(offset_ib) << 22


def unpack_codes(register):
    return {
        "range": register & 1,
        "band": register >> 1 & 0x1F,
        "fine": register >> 6 & 0x3F,
        "ctle": register >> 12 & 0xF,
        "offset_i": offset_value(register >> 16 & 0x3F),
        "offset_ib": offset_value(register >> 22 & 0x3F),
    }


# Stream order and PRBS errors

# slots 4m .. 4m+3 of a word come from branch 1, 0, 3, 2, bit m each
STREAM_SOURCES = [source for m in range(16) for source in (16 + m, m, 48 + m, 32 + m)]


def time_ordered(word):
    """A 64-bit data_250 word as an integer whose bit n is the word's n-th bit in time."""
    value = 0
    for slot, source in enumerate(STREAM_SOURCES):
        value |= (word >> source & 1) << slot
    return value


class PrbsCounter:
    """Self-synchronising PRBS check on a bit stream handed over in pieces, oldest bit lowest."""

    def __init__(self, pattern):
        if pattern not in PRBS_TAPS:
            raise CheckError(f"no PRBS pattern {pattern!r}")
        self.long_tap, self.short_tap = PRBS_TAPS[pattern]
        self.history = 0
        self.seen = 0

    def errors(self, value, width):
        if width <= 0 or value < 0 or value >> width:
            raise CheckError(f"{value:#x} is not a word of {width} bits")
        stream = self.history | value << HISTORY_BITS
        check = stream ^ (stream << self.long_tap) ^ (stream << self.short_tap)

        # the first bits of a stream only seed the recurrence
        first = HISTORY_BITS + max(0, self.long_tap - self.seen)
        count = HISTORY_BITS + width - first
        wrong = bin(check >> first & ((1 << count) - 1)).count("1") if count > 0 else 0

        self.seen += width
        self.history = stream >> width & ((1 << HISTORY_BITS) - 1)
        return wrong


def word_errors(counter, words):
    """Errors in a run of data_250 words, continuing the counter's stream."""
    return sum(counter.errors(time_ordered(word), 64) for word in words)


# Vertical search answers

@dataclass
class ScanAnswer:
    low: int           # first failing offset below zero, -21 when none fails
    high: int          # first failing offset above zero, +21 when none fails
    span: int          # error-free steps between them
    centres: tuple     # the offsets that centre the span (one, or two when it has no middle code)

    @property
    def saturated(self):
        return self.low < -OFFSET_LIMIT and self.high > OFFSET_LIMIT


def scan_answer(failing):
    """Answer of an outward scan from zero, given a predicate failing(offset) on -20..20."""
    if failing(0):
        return ScanAnswer(0, 0, 0, (0,))
    high = next((value for value in range(1, OFFSET_LIMIT + 1) if failing(value)), OFFSET_LIMIT + 1)
    low = next((-value for value in range(1, OFFSET_LIMIT + 1) if failing(-value)), -OFFSET_LIMIT - 1)
    middle = (low + high) / 2
    centres = (int(middle),) if middle == int(middle) else (math.floor(middle), math.ceil(middle))
    return ScanAnswer(low, high, high - low - 1, centres)


def window_answer(thresholds_mv, own_offset_mv, window_mv):
    """Scan answer of a sampler whose eye is error-free for thresholds inside window_mv."""
    thresholds = np.asarray(thresholds_mv, dtype=float)
    if thresholds.shape != (2 * OFFSET_LIMIT + 1,) or not np.all(np.isfinite(thresholds)):
        raise CheckError("the threshold table needs 41 finite values, -20 to +20")
    low, high = window_mv
    if not low < high:
        raise CheckError(f"window {window_mv} is empty")

    def failing(offset):
        threshold = own_offset_mv + thresholds[offset + OFFSET_LIMIT]
        return not low <= threshold <= high

    return scan_answer(failing)


def best_codes(scores, saturated):
    """CTLE codes that the ranking may choose: the first widest narrower span, or the middle of a saturated run."""
    if len(scores) != len(saturated) or not scores:
        raise CheckError("scores and saturation flags must be given for every code")
    runs = []
    for code, flag in enumerate(saturated):
        if flag and runs and runs[-1][-1] == code - 1:
            runs[-1].append(code)
        elif flag:
            runs.append([code])
    if runs:
        longest = max(len(run) for run in runs)
        choices = set()
        for run in runs:
            if len(run) == longest:
                middle = (run[0] + run[-1]) / 2
                choices |= {math.floor(middle), math.ceil(middle)}
        return choices
    return {scores.index(max(scores))}


# Acquisition time

def acquisition_time(times_s, steps, locked):
    """Time from the first cycle in frequency acquisition to the first cycle locked after it, or None."""
    times = np.asarray(times_s, dtype=float)
    steps = np.asarray(steps)
    locked = np.asarray(locked, dtype=bool)
    if not times.size or times.shape != steps.shape or times.shape != locked.shape:
        raise CheckError("the trace needs times, steps and lock flags of one length")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise CheckError("trace times must rise")
    acquiring = np.flatnonzero(steps == STEP_ACQUIRE)
    if not acquiring.size:
        raise CheckError("the trace never enters frequency acquisition")
    start = acquiring[0]
    after = np.flatnonzero(locked[start:])
    if not after.size:
        return None
    return float(times[start + after[0]] - times[start])


def worst(figures):
    """Name and value of the largest figure; a missing or non-finite figure fails."""
    if not figures:
        raise CheckError("no figures to take the worst of")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise CheckError(f"{name} has no finite figure ({value})")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# Unknown outputs

def unknown_outputs(values):
    """Names of the outputs whose value holds anything but 0 and 1 (x, z or nothing)."""
    if not values:
        raise CheckError("no outputs were read")
    return sorted(name for name, text in values.items()
                  if not text or any(character not in "01" for character in str(text).lower()))


# cocotb results

@dataclass
class Results:
    passed: list = field(default_factory=list)
    failed: list = field(default_factory=list)

    @property
    def tests(self):
        return len(self.passed) + len(self.failed)


def read_results(path, expected):
    """Passed and failed tests of a cocotb results file; every expected test must be in it."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the results {path}: {error}") from None
    results = Results()
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise CheckError(f"{path} has a test case without a name")
        if case.find("failure") is not None or case.find("error") is not None:
            results.failed.append(name)
        elif case.find("skipped") is not None:
            raise CheckError(f"{name} was skipped")
        else:
            results.passed.append(name)
    missing = sorted(set(expected) - set(results.passed) - set(results.failed))
    if missing:
        raise CheckError(f"tests that did not run: {', '.join(missing)}")
    return results
