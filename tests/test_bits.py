import numpy as np
import pytest

from measure import bits as lane_bits
from measure.bits import BitsError, NoAlignmentError
from model.transmitter import prbs7

UI = 62.5e-12


def delayed(sent, delay, count):
    """Received bits: sent bit i - delay, with fixed random bits before the data arrives."""
    filler = np.random.default_rng(5).integers(0, 2, delay, dtype=np.uint8)
    return np.concatenate([filler, sent])[:count]


def split(sequence, order):
    """Inverse of interleave: stream order[k] holds bits k, k + 4, k + 8, ..."""
    usable = sequence[:sequence.size // 4 * 4].reshape(-1, 4)
    streams = [None] * 4
    for position, stream in enumerate(order):
        streams[stream] = usable[:, position]
    return streams


def test_known_flips_are_counted_exactly():
    sent = prbs7(2000)
    received = delayed(sent, 37, 1600)
    flipped = [400, 401, 777, 1200, 1599]
    received[flipped] ^= 1
    received[[10, 399]] ^= 1
    result = lane_bits.align(received, sent)
    assert result.errors == 5
    assert result.bits == 1200
    assert result.delay == 37
    assert list(result.error_positions) == flipped


@pytest.mark.parametrize("delay, expected", [(0, 0), (1, 1), (126, 126), (150, 23), (300, 46)])
def test_delay_is_found_modulo_the_period(delay, expected):
    sent = prbs7(3000)
    result = lane_bits.align(delayed(sent, delay, 1500), sent)
    assert result.errors == 0
    assert result.delay == expected


def test_streams_interleave_in_the_stated_order():
    sent = prbs7(2000)
    order = (2, 0, 3, 1)
    streams = split(delayed(sent, 9, 1600), order)
    result = lane_bits.compare_streams(streams, sent, order)
    assert (result.errors, result.bits, result.delay) == (0, 1200, 9)


@pytest.mark.parametrize("wrong", [(0, 2, 3, 1), (2, 0, 1, 3), (1, 3, 0, 2)])
def test_wrong_stream_order_gives_many_errors(wrong):
    sent = prbs7(2000)
    streams = split(delayed(sent, 9, 1600), (2, 0, 3, 1))
    try:
        result = lane_bits.compare_streams(streams, sent, wrong, max_error_rate=1.0)
    except NoAlignmentError:
        pytest.fail("max_error_rate of 1 always aligns")
    assert result.errors > 0.1 * result.bits
    with pytest.raises(NoAlignmentError, match="no alignment"):
        lane_bits.compare_streams(streams, sent, wrong)


def test_order_search_finds_swap_and_inversion():
    sent = prbs7(2000)
    streams = split(delayed(sent, 9, 1600), (3, 1, 0, 2))
    streams[1] = 1 - streams[1]
    rate, order, inverted, comparison = lane_bits.search_order(streams, sent)[0]
    assert rate == 0
    assert order == (3, 1, 0, 2)
    assert inverted == (False, True, False, False)


def test_random_data_has_no_alignment():
    received = np.random.default_rng(3).integers(0, 2, 1000)
    with pytest.raises(NoAlignmentError):
        lane_bits.align(received, prbs7(2000))


def cml_stream(bits, start, time):
    """+-250 mV stream, one bit a 4 GHz period from `start`, 20 ps linear edges."""
    period = 4 * UI
    index = np.clip(np.floor((time - start) / period).astype(int), 0, len(bits) - 1)
    level = 0.25 * (2.0 * np.asarray(bits)[index] - 1)
    previous = 0.25 * (2.0 * np.asarray(bits)[np.maximum(index - 1, 0)] - 1)
    into = (time - start) - index * period
    blend = np.clip(into / 20e-12, 0, 1)
    return previous + (level - previous) * blend


def test_sampling_waveforms_recovers_the_bits():
    sent = prbs7(2000)
    received = delayed(sent, 20, 1600)
    order = (1, 2, 3, 0)
    decided = split(received, order)
    time = np.arange(0, 400 * 4 * UI, 1e-12)
    clock = 0.3 * np.sin(2 * np.pi * time / (4 * UI) - 0.4)
    first_edge = 0.4 / (2 * np.pi) * 4 * UI
    # Each stream changes at its own point of the period; phase 0.75 is clear of all of them
    waveforms = [cml_stream(stream, first_edge + offset, time)
                 for stream, offset in zip(decided, (10e-12, 60e-12, 110e-12, 30e-12))]
    sampled = lane_bits.sample_streams(time, waveforms, clock, phase=0.75)
    assert sampled.shape[0] == 4
    assert sampled.shape[1] >= 398
    for stream, row in zip(decided, sampled):
        assert np.array_equal(row, stream[:row.size])
    result = lane_bits.compare_streams(sampled, sent, order, min_bits=100)
    assert result.errors == 0
    assert result.delay == 20
    early = lane_bits.sample_streams(time, waveforms, clock, phase=[0.75, 0.75, 0.75, 0.02])
    assert not np.array_equal(early[3], sampled[3])


@pytest.mark.parametrize("case", ["none", "three", "one_missing", "nan", "length"])
def test_missing_or_garbled_streams_fail(case):
    time = np.arange(0, 100 * 4 * UI, 1e-12)
    clock = np.sin(2 * np.pi * time / (4 * UI))
    streams = [np.sin(2 * np.pi * time / (8 * UI) + shift) for shift in range(4)]
    if case == "none":
        streams = None
    elif case == "three":
        streams = streams[:3]
    elif case == "one_missing":
        streams[2] = None
    elif case == "nan":
        streams[1][50] = np.nan
    elif case == "length":
        streams[0] = streams[0][:-5]
    with pytest.raises(BitsError):
        lane_bits.sample_streams(time, streams, clock)


def test_dead_clock_fails():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(BitsError, match="rising edges"):
        lane_bits.sample_streams(time, [np.zeros_like(time)] * 4, np.full_like(time, -0.2))


def test_short_streams_fail():
    sent = prbs7(2000)
    streams = split(sent[:500], (0, 1, 2, 3))
    with pytest.raises(BitsError, match="need 400"):
        lane_bits.compare_streams(streams, sent, (0, 1, 2, 3))
    with pytest.raises(BitsError):
        lane_bits.compare_streams(streams[:3], sent, (0, 1, 2, 3))
    with pytest.raises(BitsError):
        lane_bits.compare_streams(split(sent[:1600], (0, 1, 2, 3)), sent[:300], (0, 1, 2, 3))
