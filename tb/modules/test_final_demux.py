"""final_demux: stream order of the four branches and the 128-bit pairing."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

# UI slot 4m + k of a 64-bit half comes from branch BRANCH_OF_SLOT[k], bit m
BRANCH_OF_SLOT = (1, 0, 3, 2)


def branch_word(bits):
    """data_250 that carries 64 time-ordered bits (bits[0] the earliest)."""
    value = 0
    for m in range(16):
        for k, branch in enumerate(BRANCH_OF_SLOT):
            if bits[4 * m + k]:
                value |= 1 << (16 * branch + m)
    return value


async def reset(dut):
    dut.data_250.value = 0
    dut.rst_n.value = 0
    Clock(dut.clk_250, 4, unit="ns").start()
    await ClockCycles(dut.clk_250, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_250, 2)


async def run_stream(dut, halves):
    """Drive one half a cycle and return the 128-bit words seen with word_valid."""
    words = []
    valid_trace = []
    for data in halves + [0] * 4:
        await FallingEdge(dut.clk_250)
        dut.data_250.value = data
        await RisingEdge(dut.clk_250)
        await ReadOnly()
        valid_trace.append(int(dut.word_valid.value))
        if dut.word_valid.value:
            words.append(int(dut.word.value))
    return words, valid_trace


@cocotb.test()
async def single_bit_lands_in_its_slot(dut):
    """Bit m of each branch goes to UI slot 4m + (1, 0, 3, 2)[branch]."""
    await reset(dut)
    for branch in range(4):
        for m in (0, 5, 15):
            halves = [0, 1 << (16 * branch + m), 0, 0]
            words, _ = await run_stream(dut, halves)
            positions = [(index, word.bit_length() - 1) for index, word in enumerate(words) if word]
            assert len(positions) == 1, positions
            slot = 4 * m + BRANCH_OF_SLOT.index(branch)
            assert positions[0][1] % 64 == slot, (branch, m, positions)


@cocotb.test()
async def random_stream_in_time_order(dut):
    """Concatenated words reproduce the time-ordered stream, the earlier half in the low bits."""
    await reset(dut)
    generator = random.Random(7)
    stream = [generator.randint(0, 1) for _ in range(64 * 40)]
    halves = [branch_word(stream[64 * i:64 * (i + 1)]) for i in range(40)]
    words, _ = await run_stream(dut, halves)
    received = []
    for word in words:
        received.extend((word >> i) & 1 for i in range(128))
    text = "".join(map(str, stream))
    joined = "".join(map(str, received))
    # words pair the halves on either phase, so the stream starts at a 64-bit boundary
    start = joined.find(text[:256])
    assert start >= 0 and start % 64 == 0, start
    assert joined[start:start + 64 * 36] == text[:64 * 36]


@cocotb.test()
async def word_valid_one_cycle_in_two(dut):
    await reset(dut)
    _, trace = await run_stream(dut, [0] * 20)
    assert all(trace[i] != trace[i + 1] for i in range(len(trace) - 1)), trace
