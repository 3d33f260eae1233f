import numpy as np
import pytest

from model.deser import DeserError, compare_periodic, compare_words, decide_words
from model.transmitter import prbs7

PERIOD = 4e-9
STEP = 10e-12
VDD = 1.2


def waves(words, clock_start=1e-9):
    """CMOS ck250 and q0..q15 as a branch would drive them, each word held for one period."""
    count = len(words)
    time = np.arange(0.0, clock_start + (count + 1) * PERIOD, STEP)
    phase = (time - clock_start) / PERIOD
    clock = np.where((phase >= 0) & (phase % 1 < 0.5), VDD, 0.0)
    # q moves 300 ps after each rising edge
    slot = np.floor((time - clock_start - 0.3e-9) / PERIOD).astype(int)
    outputs = []
    for bit in range(16):
        column = np.zeros_like(time)
        valid = (slot >= 0) & (slot < count)
        column[valid] = VDD * np.asarray(words)[slot[valid], bit]
        outputs.append(column)
    return time, clock, outputs


def sent_words(count, offset):
    pattern = prbs7(127)
    stream = pattern[(np.arange(16 * count) + offset) % 127]
    return pattern, stream.reshape(count, 16)


def test_clean_words_align_with_no_errors():
    pattern, words = sent_words(20, offset=37)
    time, clock, outputs = waves(words)
    decided = decide_words(time, clock, outputs, delay=2e-9, threshold=VDD / 2)
    assert np.array_equal(decided[:20], words)
    result = compare_words(decided[:20], pattern)
    assert (result.errors, result.bits, result.shift) == (0, 320, 37)


def test_known_error_count():
    pattern, words = sent_words(20, offset=5)
    words = words.copy()
    for word, bit in [(3, 0), (9, 15), (17, 7)]:
        words[word, bit] ^= 1
    result = compare_words(words, pattern)
    assert result.errors == 3
    assert list(result.error_positions) == [3 * 16, 9 * 16 + 15, 17 * 16 + 7]


def test_reversed_bit_order_is_not_clean():
    pattern, words = sent_words(20, offset=11)
    with pytest.raises(DeserError):
        compare_words(words[:, ::-1], pattern)


def test_garbled_bits_fail():
    pattern, _ = sent_words(20, offset=0)
    garbled = np.random.default_rng(3).integers(0, 2, size=(20, 16))
    with pytest.raises(DeserError, match="no alignment"):
        compare_words(garbled, pattern)


def test_sampling_before_outputs_settle_fails():
    pattern, words = sent_words(20, offset=21)
    time, clock, outputs = waves(words)
    # 100 ps after the edge q still holds the previous word, so every word lands one late
    decided = decide_words(time, clock, outputs, delay=0.1e-9, threshold=VDD / 2)
    assert np.array_equal(decided[1:20], words[:19])
    assert compare_words(decided[1:20], pattern).shift == 21


def test_missing_or_broken_waves_fail():
    _, words = sent_words(4, offset=0)
    time, clock, outputs = waves(words)
    with pytest.raises(DeserError):
        decide_words(time, clock, outputs[:15], delay=2e-9, threshold=VDD / 2)
    broken = [column.copy() for column in outputs]
    broken[4][100] = np.nan
    with pytest.raises(DeserError):
        decide_words(time, clock, broken, delay=2e-9, threshold=VDD / 2)
    with pytest.raises(DeserError):
        decide_words(time, np.zeros_like(time), outputs, delay=2e-9, threshold=VDD / 2)
    with pytest.raises(DeserError):
        decide_words(time, clock, outputs, delay=5e-9, threshold=VDD / 2)
    with pytest.raises(DeserError):
        compare_periodic(np.ones(50, dtype=np.uint8), prbs7(127))
