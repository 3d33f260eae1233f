"""ring_track: fine steps, band hops with their fine code, carries, learning, the probe, range ends."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

FINE_LOW, FINE_HIGH = 7, 56
STEP_DEFAULT, STEP_MIN, STEP_MAX = 26, 12, 44
CARRY_EXTRA = {8: 6, 16: 4, 24: 6}
SETTLE_CYCLES = 128
FAST_CYCLES = 64


class Codes:
    """The codes register around the module: a write takes the module's next codes."""

    def __init__(self, dut, band, fine):
        self.dut = dut
        self.band = band
        self.fine = fine
        self.show()

    def show(self):
        self.dut.band.value = self.band
        self.dut.fine.value = self.fine


async def reset(dut, band=16, fine=32):
    for name in ("restart", "probe", "fine_up", "fine_down"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    codes = Codes(dut, band, fine)
    Clock(dut.clk, 8, unit="ns").start()
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    return codes


async def step(dut, codes, up=0, down=0):
    """One cycle with the integral path's pulses; the register takes the next codes."""
    await FallingEdge(dut.clk)
    dut.fine_up.value = up
    dut.fine_down.value = down
    await ReadOnly()
    if int(dut.write.value):
        codes.band, codes.fine = int(dut.band_next.value), int(dut.fine_next.value)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.fine_up.value = 0
    dut.fine_down.value = 0
    codes.show()


async def probe(dut, codes):
    """The probe pulse; the register takes the hop."""
    await FallingEdge(dut.clk)
    dut.probe.value = 1
    await ReadOnly()
    if int(dut.write.value):
        codes.band, codes.fine = int(dut.band_next.value), int(dut.fine_next.value)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.probe.value = 0
    codes.show()


async def settle_and_follow(dut, codes, fine):
    """The integral path holds the fine code at `fine` until the hop's read, and the register
    takes whatever the module writes then."""
    codes.fine = fine
    codes.show()
    for _ in range(SETTLE_CYCLES + 4):
        await FallingEdge(dut.clk)
        await ReadOnly()
        if int(dut.write.value):
            codes.band, codes.fine = int(dut.band_next.value), int(dut.fine_next.value)
            await FallingEdge(dut.clk)
            codes.show()
            return True
    return False


async def settle(dut, codes, fine):
    """The integral path brings the fine code to `fine` and holds it until the hop's read."""
    codes.fine = fine
    codes.show()
    await ClockCycles(dut.clk, SETTLE_CYCLES + 4)


@cocotb.test()
async def fine_steps_between_hop_points(dut):
    codes = await reset(dut, 10, 30)
    await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (10, 31)
    await step(dut, codes, down=1)
    await step(dut, codes, down=1)
    assert (codes.band, codes.fine) == (10, 29)
    await step(dut, codes)
    assert (codes.band, codes.fine) == (10, 29)


@cocotb.test()
async def hop_up_and_down_by_the_default_step(dut):
    codes = await reset(dut, 10, FINE_HIGH)
    await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (11, FINE_HIGH - STEP_DEFAULT)
    codes.fine = FINE_LOW
    codes.show()
    await step(dut, codes, down=1)
    assert (codes.band, codes.fine) == (10, FINE_LOW + STEP_DEFAULT)


@cocotb.test()
async def carries_into_bands_8_16_24_take_more_fine_codes(dut):
    for below, above in ((7, 8), (15, 16), (23, 24)):
        extra = CARRY_EXTRA[above]
        codes = await reset(dut, below, FINE_HIGH)
        await step(dut, codes, up=1)
        assert (codes.band, codes.fine) == (above, FINE_HIGH - STEP_DEFAULT - extra), (below, codes.fine)
        codes.fine = FINE_LOW
        codes.show()
        await step(dut, codes, down=1)
        assert (codes.band, codes.fine) == (below, FINE_LOW + STEP_DEFAULT + extra), (above, codes.fine)
    # a carry of bit 1 or 2 takes the plain step
    codes = await reset(dut, 11, FINE_HIGH)
    await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (12, FINE_HIGH - STEP_DEFAULT)


@cocotb.test()
async def step_learned_halfway_after_each_hop(dut):
    # hop up from band 10: the loop settles 8 codes lower, so a band is worth 34
    codes = await reset(dut, 10, FINE_HIGH)
    await step(dut, codes, up=1)
    await settle(dut, codes, FINE_HIGH + 1 - 34)
    learned = (STEP_DEFAULT + 34 + 1) // 2
    codes.fine = FINE_HIGH
    codes.show()
    await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (12, FINE_HIGH - learned)

    # hop down from band 12: the loop settles at a worth of 20, below the estimate
    await settle(dut, codes, FINE_HIGH + 1 - learned)
    codes.fine = FINE_LOW
    codes.show()
    await step(dut, codes, down=1)
    await settle(dut, codes, FINE_LOW - 1 + 20)
    learned = (learned + 20 + 1) // 2
    codes.fine = FINE_LOW
    codes.show()
    await step(dut, codes, down=1)
    assert (codes.band, codes.fine) == (10, FINE_LOW + learned)
    assert learned == 25


@cocotb.test()
async def learning_takes_the_carry_out(dut):
    # into band 8 the hop is worth 6 more than a plain one, so settling 32 below leaves 26
    codes = await reset(dut, 7, FINE_HIGH)
    await step(dut, codes, up=1)
    await settle(dut, codes, FINE_HIGH + 1 - STEP_DEFAULT - CARRY_EXTRA[8])
    codes.fine = FINE_HIGH
    codes.show()
    await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (9, FINE_HIGH - STEP_DEFAULT), codes.fine


@cocotb.test()
async def learned_step_is_clamped(dut):
    codes = await reset(dut, 10, FINE_HIGH)
    await step(dut, codes, up=1)
    await settle(dut, codes, 63)
    expected = (STEP_DEFAULT + STEP_MIN + 1) // 2
    codes.fine = FINE_HIGH
    codes.show()
    await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (12, FINE_HIGH - expected)
    await settle(dut, codes, 0)
    expected = (expected + STEP_MAX + 1) // 2
    codes.fine = FINE_HIGH
    codes.show()
    await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (13, FINE_HIGH - expected)


@cocotb.test()
async def restart_forgets_the_learned_step(dut):
    codes = await reset(dut, 10, FINE_HIGH)
    await step(dut, codes, up=1)
    await settle(dut, codes, 10)
    dut.restart.value = 1
    await ClockCycles(dut.clk, 1)
    dut.restart.value = 0
    codes.fine = FINE_HIGH
    codes.show()
    await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (12, FINE_HIGH - STEP_DEFAULT)


@cocotb.test()
async def range_ends_pin_the_fine_code_and_flag(dut):
    codes = await reset(dut, 31, FINE_HIGH)
    for _ in range(10):
        await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (31, 63)
    await ReadOnly()
    assert int(dut.at_end.value) == 1
    await FallingEdge(dut.clk)
    dut.restart.value = 1
    await ClockCycles(dut.clk, 1)
    await FallingEdge(dut.clk)
    dut.restart.value = 0
    await ReadOnly()
    assert int(dut.at_end.value) == 0

    await FallingEdge(dut.clk)
    codes = Codes(dut, 0, FINE_LOW)
    for _ in range(7):
        await step(dut, codes, down=1)
    assert (codes.band, codes.fine) == (0, 0)
    await ReadOnly()
    assert int(dut.at_end.value) == 0
    await step(dut, codes, down=1)
    await ReadOnly()
    assert int(dut.at_end.value) == 1


@cocotb.test()
async def probe_hops_away_and_back_and_takes_the_worth(dut):
    # from the upper half the probe hops up with the default, the loop settles 30 codes down
    codes = await reset(dut, 10, 40)
    await probe(dut, codes)
    assert (codes.band, codes.fine) == (11, 40 - STEP_DEFAULT)
    await ReadOnly()
    assert int(dut.probing.value) == 1
    await FallingEdge(dut.clk)
    # at the read the probe hops back down by the 30 it saw
    assert await settle_and_follow(dut, codes, 40 - 30)
    assert (codes.band, codes.fine) == (10, 40)
    await ReadOnly()
    assert int(dut.probing.value) == 1
    await FallingEdge(dut.clk)
    # the hop back shows 32, and the two average to 31
    await settle(dut, codes, 42)
    await ReadOnly()
    assert int(dut.probing.value) == 0
    await FallingEdge(dut.clk)
    codes.fine = FINE_HIGH
    codes.show()
    await step(dut, codes, up=1)
    assert (codes.band, codes.fine) == (11, FINE_HIGH - 31)


@cocotb.test()
async def probe_direction_keeps_the_fine_code_inside(dut):
    for band, fine, after in ((10, 20, (9, 20 + STEP_DEFAULT)), (31, 40, (30, 63)), (0, 10, (1, 0)),
                              (15, 40, (16, 40 - STEP_DEFAULT - CARRY_EXTRA[16]))):
        codes = await reset(dut, band, fine)
        await probe(dut, codes)
        assert (codes.band, codes.fine) == after, (band, fine, codes.band, codes.fine)


@cocotb.test()
async def fast_steps_for_a_while_after_a_hop(dut):
    codes = await reset(dut, 10, FINE_HIGH)
    await ReadOnly()
    assert int(dut.fast.value) == 0
    await step(dut, codes, up=1)
    await ReadOnly()
    assert int(dut.fast.value) == 1
    await ClockCycles(dut.clk, FAST_CYCLES + 2)
    await ReadOnly()
    assert int(dut.fast.value) == 0
