"""prbs_check: sync, error counting and lock readiness on PRBS7 and PRBS31 words."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from model.transmitter import prbs

ALL_ONES = (1 << 128) - 1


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
    """Feeds words one clk cycle in two, as final_demux does, and keeps the checker's verdicts."""

    def __init__(self, dut):
        self.dut = dut
        self.errored = 0
        self.checked = 0

    async def cycle(self):
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        self.checked += int(self.dut.checked.value)
        self.errored += int(self.dut.errored.value)
        await FallingEdge(self.dut.clk)

    async def feed(self, words):
        for word in words:
            self.dut.word.value = word
            self.dut.word_valid.value = 1
            await self.cycle()
            self.dut.word_valid.value = 0
            await self.cycle()

    async def drain(self):
        for _ in range(8):
            await self.cycle()

    def snapshot(self):
        return {
            "in_sync": int(self.dut.in_sync.value),
            "lock_ready": int(self.dut.lock_ready.value),
            "errors": int(self.dut.error_count.value),
            "words": int(self.dut.word_count.value),
            "errored": self.errored,
        }


async def clear_counts(dut, observer):
    dut.clear.value = 1
    await observer.cycle()
    dut.clear.value = 0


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
    await clear_counts(dut, observer)
    await observer.feed(words[100:])
    await observer.drain()
    state = observer.snapshot()
    assert state["errors"] == 0 and state["words"] == 20, state


@cocotb.test()
async def prbs31_syncs_only_in_its_own_mode(dut):
    await reset(dut, prbs31=1)
    observer = Observer(dut)
    words = pattern_words(31, 100, seed=12345)
    await observer.feed(words[:2])
    await observer.drain()
    await clear_counts(dut, observer)
    await observer.feed(words[2:])
    await observer.drain()
    state = observer.snapshot()
    assert state["in_sync"] == 1 and state["lock_ready"] == 1 and state["errors"] == 0, state

    # PRBS31 data against the PRBS7 recurrence
    dut.prbs31.value = 0
    await clear_counts(dut, observer)
    await observer.feed(pattern_words(31, 40, seed=999))
    await observer.drain()
    state = observer.snapshot()
    assert state["in_sync"] == 0 and state["lock_ready"] == 0, state
    assert state["errors"] > 40 * 30, state


@cocotb.test()
async def one_flipped_bit_reads_three_errors(dut):
    """A flipped bit fails its own prediction and the two that use it."""
    for order, position in ((7, 50), (31, 20)):
        await reset(dut, prbs31=int(order == 31))
        observer = Observer(dut)
        words = pattern_words(order, 200, seed=77)
        await observer.feed(words[:100])
        await observer.drain()
        await clear_counts(dut, observer)
        before = observer.snapshot()
        assert before["lock_ready"] == 1 and before["errors"] == 0, before
        words[100] ^= 1 << position
        await observer.feed(words[100:101])
        await observer.drain()
        after = observer.snapshot()
        assert after["errors"] == 3, (order, after)
        assert after["errored"] - before["errored"] == 1, (order, after)
        assert after["in_sync"] == 1 and after["lock_ready"] == 0, (order, after)
        # lock readiness comes back after 64 clean words
        await observer.feed(words[101:164])
        await observer.drain()
        assert observer.snapshot()["lock_ready"] == 0
        await observer.feed(words[164:166])
        await observer.drain()
        assert observer.snapshot()["lock_ready"] == 1


@cocotb.test()
async def constant_words_are_errors_and_out_of_sync(dut):
    for constant in (0, ALL_ONES):
        await reset(dut)
        observer = Observer(dut)
        words = pattern_words(7, 100, seed=3)
        await observer.feed(words[:80])
        await observer.drain()
        await clear_counts(dut, observer)
        assert observer.snapshot()["in_sync"] == 1
        errored_before = observer.errored
        await observer.feed([constant] * 10)
        await observer.drain()
        state = observer.snapshot()
        assert state["in_sync"] == 0 and state["lock_ready"] == 0, state
        # the first constant word also breaks the recurrence at the seam
        assert 10 * 128 <= state["errors"] <= 10 * 128 + 14, state
        assert observer.errored - errored_before == 10
        # a long run of constant words never brings sync back
        await observer.feed([constant] * 40)
        await observer.drain()
        assert observer.snapshot()["in_sync"] == 0


@cocotb.test()
async def counters_carry_and_saturate(dut):
    """A constant word adds 128: carries run through every part of the count, then it saturates."""
    await reset(dut)
    observer = Observer(dut)
    for start, expected in ((0x000FFF80, 0x00100000), (0x0000FF80, 0x00010000), (0xFFFFFF00, 0xFFFFFFFF)):
        dut.error_count.value = start
        await observer.cycle()
        await observer.cycle()
        words = 1 if expected != 0xFFFFFFFF else 3
        await observer.feed([0] * words)
        await observer.drain()
        assert int(dut.error_count.value) == expected, (hex(start), hex(int(dut.error_count.value)))
    dut.word_count.value = 0xFFFFFFFE
    await observer.cycle()
    await observer.cycle()
    await observer.feed([0] * 3)
    await observer.drain()
    assert int(dut.word_count.value) == 0xFFFFFFFF


@cocotb.test()
async def unbalanced_words_hold_off_lock(dut):
    """PRBS31 from a single one has clean words with fewer than 32 ones, the last at word 128."""
    await reset(dut, prbs31=1)
    observer = Observer(dut)
    words = pattern_words(31, 200, seed=1)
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
