"""check_counts: steps of the wrapping running counts into saturating 32-bit counts."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge


async def reset(dut):
    dut.clear.value = 0
    dut.epoch.value = 0
    dut.held_epoch.value = 0
    dut.words.value = 0
    dut.mismatches.value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, 8, unit="ns").start()
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def step(dut, words, mismatches):
    dut.words.value = words & 0xFF
    dut.mismatches.value = mismatches & 0xFFF
    await FallingEdge(dut.clk)


def counts(dut):
    return int(dut.error_count.value), int(dut.word_count.value)


@cocotb.test()
async def steps_add_across_the_wrap(dut):
    await reset(dut)
    words, mismatches = 0, 0
    for word_step, mismatch_step in ((3, 0), (1, 128), (200, 1000), (100, 4000), (255, 4095)):
        words += word_step
        mismatches += mismatch_step
        await step(dut, words, mismatches)
    await FallingEdge(dut.clk)
    assert counts(dut) == (mismatches, words), counts(dut)


@cocotb.test()
async def clear_leaves_out_the_old_epoch(dut):
    """After a clear only copies of the new epoch count, the first of them from zero."""
    await reset(dut)
    await step(dut, 20, 300)
    await FallingEdge(dut.clk)
    assert counts(dut) == (300, 20)
    dut.clear.value = 1
    dut.epoch.value = 1
    await step(dut, 25, 310)
    dut.clear.value = 0
    # copies from before the clear still arrive
    await step(dut, 27, 350)
    await step(dut, 30, 420)
    assert counts(dut) == (0, 0), counts(dut)
    # the clk_250 side restarted its counts in the new epoch
    dut.held_epoch.value = 1
    await step(dut, 2, 12)
    await step(dut, 5, 30)
    await FallingEdge(dut.clk)
    assert counts(dut) == (30, 5), counts(dut)


@cocotb.test()
async def counts_saturate(dut):
    await reset(dut)
    dut.error_count.value = 0xFFFFFF00
    dut.word_count.value = 0xFFFFFFFE
    await FallingEdge(dut.clk)
    await step(dut, 3, 0x180)
    await FallingEdge(dut.clk)
    assert counts(dut) == (0xFFFFFFFF, 0xFFFFFFFF), [hex(value) for value in counts(dut)]
    await step(dut, 4, 0x181)
    await FallingEdge(dut.clk)
    assert counts(dut) == (0xFFFFFFFF, 0xFFFFFFFF)
