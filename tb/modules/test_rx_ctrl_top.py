"""rx_ctrl: unknown outputs after reset, registers, the checker through both clocks, and one training run."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.transmitter import prbs7

OUTPUTS = ("reg_read_data", "ring_range", "ring_band", "ring_fine", "ctle_code", "offset_i", "offset_ib",
           "deser_reset", "word", "word_valid", "done", "timeout", "cal_fail", "locked")
CONTROL, STATUS, CODES, ERROR_COUNT, WORD_COUNT, PROFILE_BOARD, PROFILE_PACKAGE, CLEAR, SEARCH_SPAN = range(9)
BRANCH_OF_SLOT = (1, 0, 3, 2)
PERIOD = prbs7(127, seed=1)
# puts the acquired fine code at 24, so the last fine trial (25) is rejected
RING_BASE_HZ = 5.3e9 * 1.0005
# range 1's bottom band above the target, so acquisition stays in range 0
RANGE_RATIO = 1.6


def branch_word(bits):
    value = 0
    for m in range(16):
        for k, branch in enumerate(BRANCH_OF_SLOT):
            if bits[4 * m + k]:
                value |= 1 << (16 * branch + m)
    return value


# data_250 for each start phase of the PRBS7 period
HALVES = [branch_word([PERIOD[(start + i) % 127] for i in range(64)]) for start in range(127)]


def decode(code):
    magnitude = code & 0x1F
    return -magnitude if code & 0x20 else magnitude


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


class Lane:
    """Ring at 250 MHz times (1 + error of the codes), PRBS7 words, and bit flips outside an eye."""

    def __init__(self, dut, pattern="prbs7", eye=lambda ctle: 3, seed=5):
        self.dut = dut
        self.pattern = pattern
        self.eye = eye
        self.random = random.Random(seed)
        self.phase = 0
        self.flip = 0
        self.errors = 0
        self.half_period_ps = 2000.0

    def sample_codes(self):
        """Codes as the lane sees them, read once a clk_ref cycle."""
        dut = self.dut
        band, fine, ring_range = int(dut.ring_band.value), int(dut.ring_fine.value), int(dut.ring_range.value)
        self.half_period_ps = 16 / (RING_BASE_HZ * 1.025 ** band * (1 + 0.001 * (fine - 32)) * (RANGE_RATIO if ring_range else 1.0)) * 1e12
        half_width = self.eye(int(dut.ctle_code.value))
        # I decisions sit in branches 0 and 2, IB decisions in 1 and 3
        self.errors = 0
        if abs(decode(int(dut.offset_i.value))) > half_width:
            self.errors |= 1 << 3
        if abs(decode(int(dut.offset_ib.value))) > half_width:
            self.errors |= 1 << (16 + 3)

    def next_data(self):
        if self.pattern == "none":
            return 0
        data = HALVES[self.phase] ^ self.errors ^ self.flip
        self.phase = (self.phase + 64) % 127
        self.flip = 0
        return data

    async def run(self):
        dut = self.dut
        level = 0
        edge_ps = get_sim_time(unit="ps") + 1370
        while True:
            await Timer(max(1, round(edge_ps - get_sim_time(unit="ps"))), unit="ps")
            level ^= 1
            dut.clk_250.value = level
            if not level:
                dut.data_250.value = self.next_data()
            edge_ps += self.half_period_ps

    async def early_late(self):
        while True:
            await FallingEdge(self.dut.clk_ref)
            self.sample_codes()
            self.dut.early.value = int(self.random.random() < 0.3)
            self.dut.late.value = int(self.random.random() < 0.3)


async def power_up(dut, lane=None):
    dut.rst_n.value = 0
    dut.clk_250.value = 0
    dut.data_250.value = 0
    dut.early.value = 0
    dut.late.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    await Timer(2, unit="ns")
    assert unknown_outputs(dut) == [], unknown_outputs(dut)
    Clock(dut.clk_ref, 8, unit="ns").start()
    lane = lane or Lane(dut)
    cocotb.start_soon(lane.run())
    cocotb.start_soon(lane.early_late())
    await ClockCycles(dut.clk_ref, 4)
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    return lane


async def write(dut, address, value):
    await FallingEdge(dut.clk_ref)
    dut.reg_address.value = address
    dut.reg_write_data.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk_ref)
    dut.reg_write.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk_ref)
    dut.reg_address.value = address
    await Timer(1, unit="ns")
    return int(dut.reg_read_data.value)


async def wait_status(dut, mask, limit):
    for _ in range(limit // 16):
        await ClockCycles(dut.clk_ref, 16)
        status = await read(dut, STATUS)
        if status & mask:
            return status
    raise AssertionError(f"status {status:#x} after {limit} cycles")


@cocotb.test()
async def every_output_known_after_reset(dut):
    await power_up(dut)
    await RisingEdge(dut.clk_ref)
    await ReadOnly()
    assert unknown_outputs(dut) == [], unknown_outputs(dut)
    await FallingEdge(dut.clk_ref)
    for address in range(16):
        dut.reg_address.value = address
        await Timer(1, unit="ns")
        assert dut.reg_read_data.value.is_resolvable, address
    assert int(dut.deser_reset.value) == 0 and int(dut.word_valid.value) in (0, 1)


@cocotb.test()
async def registers_read_back(dut):
    await power_up(dut)
    await ClockCycles(dut.clk_ref, 4)
    assert await read(dut, CODES) == (8 << 12) | (32 << 6) | (16 << 1)
    codes = 1 | (21 << 1) | (40 << 6) | (3 << 12) | (0x21 << 16) | (0x05 << 22)
    await write(dut, CODES, codes | 0xF0000000)
    assert await read(dut, CODES) == codes
    assert (int(dut.ring_range.value), int(dut.ring_band.value), int(dut.ring_fine.value)) == (1, 21, 40)
    assert (int(dut.ctle_code.value), int(dut.offset_i.value), int(dut.offset_ib.value)) == (3, 0x21, 0x05)
    await write(dut, PROFILE_BOARD, 0x0ABCDEF)
    await write(dut, PROFILE_PACKAGE, 0x1234567)
    assert await read(dut, PROFILE_BOARD) == 0x0ABCDEF
    assert await read(dut, PROFILE_PACKAGE) == 0x1234567
    await write(dut, CONTROL, 0b0110)
    assert await read(dut, CONTROL) == 0b0110


@cocotb.test()
async def checker_through_both_clocks(dut):
    lane = await power_up(dut)
    await ClockCycles(dut.clk_ref, 60)
    await write(dut, CLEAR, 1)
    await ClockCycles(dut.clk_ref, 200)
    status = await read(dut, STATUS)
    assert status & 0x10, f"not in sync, status {status:#x}"
    words = await read(dut, WORD_COUNT)
    assert await read(dut, ERROR_COUNT) == 0
    assert 180 <= words <= 205, words
    lane.flip = 1 << (32 + 9)
    await ClockCycles(dut.clk_ref, 20)
    assert await read(dut, ERROR_COUNT) == 3
    await write(dut, CLEAR, 1)
    await ClockCycles(dut.clk_ref, 1)
    assert await read(dut, ERROR_COUNT) == 0
    assert await read(dut, WORD_COUNT) <= 2
    # PRBS7 data checked as PRBS31
    await write(dut, CONTROL, 0b0100)
    await ClockCycles(dut.clk_ref, 40)
    assert await read(dut, ERROR_COUNT) > 1000
    assert not await read(dut, STATUS) & 0x10


@cocotb.test()
async def training_run_and_profile(dut):
    """Cold start on the board channel, the widest eye at CTLE 9, then a start from its profile.

    Codes other than 7 to 9 fail at every offset, which keeps the search short.
    """
    lane = Lane(dut, eye=lambda ctle: {7: 1, 8: 1, 9: 2}.get(ctle, -1))
    await power_up(dut, lane)
    await ClockCycles(dut.clk_ref, 10)
    await write(dut, CONTROL, 1)

    # the codes register must hold the acquired codes when acquisition reports done
    for _ in range(6000):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        if dut.acquisition.done.value:
            break
    acquired = (int(dut.ring_range.value), int(dut.ring_band.value), int(dut.ring_fine.value))
    assert acquired == (0, 17, 24), acquired
    await FallingEdge(dut.clk_ref)

    status = await wait_status(dut, 0x7, 40000)
    assert status & 0xF == 0b1001, f"status {status:#x}"
    codes = await read(dut, CODES)
    assert await read(dut, PROFILE_BOARD) == codes
    assert (codes >> 12) & 0xF == 9 and codes >> 16 == 0, f"codes {codes:#x}"
    assert await read(dut, SEARCH_SPAN) == (5 << 8) | 5
    figures = await read(dut, 11)
    dut._log.info("acquisition and lock took %d clk_ref cycles, %d lock attempts", figures & 0xFFFF, figures >> 16)
    assert figures & 0xFFFF < 50000 // 8

    # a start from the stored profile restores its codes, acquires the ring again and locks
    await write(dut, CODES, codes ^ (0xF << 12))
    await write(dut, CONTROL, 0b1001)
    await ClockCycles(dut.clk_ref, 2)
    assert await read(dut, CODES) == codes
    status = await wait_status(dut, 0x7, 6000)
    assert status & 0xF == 0b1001, f"status {status:#x}"
    assert await read(dut, CODES) >> 12 == codes >> 12


@cocotb.test()
async def no_data_times_out_in_lock(dut):
    lane = Lane(dut, pattern="none")
    await power_up(dut, lane)
    await ClockCycles(dut.clk_ref, 10)
    await write(dut, CONTROL, 1)
    status = await wait_status(dut, 0x7, 12000)
    assert status & 0xF == 0b0010, f"status {status:#x}"
    assert (status >> 5) & 0x7 == 6 and (status >> 8) & 0xFF == 3, f"status {status:#x}"
