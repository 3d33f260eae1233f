"""prbs_check: sync, mismatch count and lock readiness on PRBS7 and PRBS31 words."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from model.transmitter import prbs

ALL_ONES = (1 << 128) - 1
HALF = (1 << 64) - 1
COUNT_MASK = 0xFFF


def pattern_words(order, count, seed=None):
    bits = prbs(order, 128 * count, seed)
    words = []
    for index in range(count):
        chunk = bits[128 * index:128 * (index + 1)]
        words.append(sum(int(bit) << position for position, bit in enumerate(chunk)))
    return words


async def reset(dut, prbs31=0):
    dut.word.value = 0
    dut.word_valid.value = 0
    dut.clear.value = 0
    dut.prbs31.value = prbs31
    dut.rst_n.value = 0
    Clock(dut.clk, 4, unit="ns").start()
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)


class Observer:
    """Shifts in one half a cycle, as final_demux does, and keeps the checker's verdicts."""

    def __init__(self, dut):
        self.dut = dut
        self.errored = 0
        self.checked = 0
        self.errors = 0
        self.last_count = int(dut.mismatches.value)
        self.lock_drops = 0
        self.last_lock = int(dut.lock_ready.value)
        self.newest = 0

    async def cycle(self):
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        dut = self.dut
        self.checked += int(dut.checked.value)
        self.errored += int(dut.errored.value)
        count = int(dut.mismatches.value)
        self.errors += (count - self.last_count) & COUNT_MASK
        self.last_count = count
        lock = int(dut.lock_ready.value)
        self.lock_drops += int(self.last_lock and not lock)
        self.last_lock = lock
        await FallingEdge(dut.clk)

    async def shift(self, half, completes):
        self.dut.word.value = half << 64 | self.newest
        self.dut.word_valid.value = int(completes)
        self.newest = half
        await self.cycle()

    async def feed(self, words):
        for word in words:
            await self.shift(word & HALF, False)
            await self.shift(word >> 64, True)

    async def drain(self):
        self.dut.word_valid.value = 0
        for _ in range(10):
            await self.cycle()

    def snapshot(self):
        return {
            "in_sync": int(self.dut.in_sync.value),
            "lock_ready": int(self.dut.lock_ready.value),
            "errors": self.errors,
            "words": self.checked,
            "errored": self.errored,
        }


@cocotb.test()
async def prbs7_syncs_and_counts_no_errors(dut):
    await reset(dut)
    observer = Observer(dut)
    words = pattern_words(7, 120, seed=0x55)
    await observer.feed(words[:8])
    await observer.drain()
    state = observer.snapshot()
    assert state["in_sync"] == 0, "sync needs more than seven words"
    await observer.feed(words[8:100])
    await observer.drain()
    state = observer.snapshot()
    # the first word has no history, so only it may count errors
    assert state["in_sync"] == 1 and state["lock_ready"] == 1, state
    assert state["words"] == 100 and state["errored"] <= 1, state
    before = state["errors"]
    await observer.feed(words[100:])
    await observer.drain()
    state = observer.snapshot()
    assert state["errors"] == before and state["words"] == 120, state


@cocotb.test()
async def prbs31_syncs_only_in_its_own_mode(dut):
    await reset(dut, prbs31=1)
    observer = Observer(dut)
    words = pattern_words(31, 100, seed=12345)
    await observer.feed(words[:2])
    await observer.drain()
    before = observer.snapshot()["errors"]
    await observer.feed(words[2:])
    await observer.drain()
    state = observer.snapshot()
    assert state["in_sync"] == 1 and state["lock_ready"] == 1 and state["errors"] == before, state

    # PRBS31 data against the PRBS7 recurrence
    dut.prbs31.value = 0
    await observer.feed(pattern_words(31, 40, seed=999))
    await observer.drain()
    state = observer.snapshot()
    assert state["in_sync"] == 0 and state["lock_ready"] == 0, state
    assert state["errors"] - before > 40 * 30, state


@cocotb.test()
async def one_flipped_bit_reads_three_errors(dut):
    """A flipped bit fails its own prediction and the two that use it, across halves and words too."""
    for order, position in ((7, 50), (31, 20), (7, 61), (31, 100), (31, 127)):
        await reset(dut, prbs31=int(order == 31))
        observer = Observer(dut)
        words = pattern_words(order, 200, seed=77)
        await observer.feed(words[:100])
        await observer.drain()
        before = observer.snapshot()
        assert before["lock_ready"] == 1, before
        words[100] ^= 1 << position
        await observer.feed(words[100:102])
        await observer.drain()
        after = observer.snapshot()
        spread = 2 if position + order >= 128 else 1
        assert after["errors"] - before["errors"] == 3, (order, position, after)
        assert after["errored"] - before["errored"] == spread, (order, position, after)
        assert after["in_sync"] == 1 and after["lock_ready"] == 0, (order, position, after)
        # lock readiness comes back after 64 clean words
        first_clean = 100 + spread
        await observer.feed(words[102:first_clean + 63])
        await observer.drain()
        assert observer.snapshot()["lock_ready"] == 0, (order, position)
        await observer.feed(words[first_clean + 63:first_clean + 65])
        await observer.drain()
        assert observer.snapshot()["lock_ready"] == 1, (order, position)


@cocotb.test()
async def constant_words_are_errors_and_out_of_sync(dut):
    for constant in (0, ALL_ONES):
        await reset(dut)
        observer = Observer(dut)
        words = pattern_words(7, 100, seed=3)
        await observer.feed(words[:80])
        await observer.drain()
        before = observer.snapshot()
        assert before["in_sync"] == 1
        await observer.feed([constant] * 10)
        await observer.drain()
        state = observer.snapshot()
        assert state["in_sync"] == 0 and state["lock_ready"] == 0, state
        assert state["errors"] - before["errors"] == 10 * 128, state
        assert state["errored"] - before["errored"] == 10
        # a long run of constant words never brings sync back
        await observer.feed([constant] * 40)
        await observer.drain()
        assert observer.snapshot()["in_sync"] == 0


@cocotb.test()
async def half_constant_word_is_not_constant(dut):
    """Only a whole word of zeros or ones is a constant word; a half of ones is counted as it is."""
    await reset(dut)
    observer = Observer(dut)
    words = pattern_words(7, 100, seed=3)
    await observer.feed(words[:80])
    await observer.drain()
    before = observer.snapshot()
    await observer.feed([words[80] & HALF | HALF << 64])
    await observer.drain()
    state = observer.snapshot()
    assert 0 < state["errors"] - before["errors"] < 128, state
    assert state["errored"] - before["errored"] == 1, state


@cocotb.test()
async def running_counts_wrap_and_clear(dut):
    """The running counts are 8 and 12 bits and wrap, since clk_ref adds their steps; a clear restarts them."""
    await reset(dut)
    observer = Observer(dut)
    await observer.feed([ALL_ONES] * 300)
    await observer.drain()
    assert observer.snapshot()["errors"] == 300 * 128
    assert int(dut.mismatches.value) == (300 * 128) & COUNT_MASK
    assert int(dut.words.value) == 300 & 0xFF
    dut.clear.value = 1
    await observer.cycle()
    dut.clear.value = 0
    observer.last_count = 0
    await observer.feed([ALL_ONES] * 3)
    await observer.drain()
    assert int(dut.mismatches.value) == 3 * 128 and int(dut.words.value) == 3


@cocotb.test()
async def unbalanced_words_hold_off_lock(dut):
    """PRBS31 from a single one has clean words with fewer than 32 ones, the last at word 128."""
    await reset(dut, prbs31=1)
    observer = Observer(dut)
    words = pattern_words(31, 260, seed=1)
    ones = [bin(word).count("1") for word in words]
    assert [index for index, count in enumerate(ones) if not 32 <= count <= 96][-1] == 128
    await observer.feed(words[:150])
    await observer.drain()
    state = observer.snapshot()
    assert state["in_sync"] == 1 and state["lock_ready"] == 0, state
    await observer.feed(words[150:192])
    await observer.drain()
    assert observer.snapshot()["lock_ready"] == 0
    await observer.feed(words[192:194])
    await observer.drain()
    assert observer.snapshot()["lock_ready"] == 1


@cocotb.test()
async def ones_are_counted_over_the_whole_word(dut):
    """Word 256 has 13 and 19 ones in its halves, 32 in all, so lock readiness holds through it."""
    await reset(dut, prbs31=1)
    observer = Observer(dut)
    words = pattern_words(31, 260, seed=1)
    low = bin(words[256] & HALF).count("1")
    high = bin(words[256] >> 64).count("1")
    assert (low, high) == (13, 19), (low, high)
    await observer.feed(words[:200])
    await observer.drain()
    assert observer.snapshot()["lock_ready"] == 1
    drops = observer.lock_drops
    await observer.feed(words[200:260])
    await observer.drain()
    assert observer.snapshot()["lock_ready"] == 1
    assert observer.lock_drops == drops
