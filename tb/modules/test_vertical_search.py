"""vertical_search against a behavioural error source with a pipeline delay."""
from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

LIMIT = 20
SATURATED = 2 * LIMIT + 1
SETTLE_CYCLES = 8
WIDE = (-30, 30)


def decode(code):
    magnitude = code & 0x1F
    return -magnitude if code & 0x20 else magnitude


class EyeSource:
    """Words that fail while either sampler's offset lies outside its eye at the CTLE code.

    eyes maps each CTLE code to ((low_i, high_i), (low_ib, high_ib)), or None for a
    closed eye. The codes act on the error count `latency` clk_ref cycles later.
    """

    def __init__(self, dut, eyes, latency=10, activity_every=3):
        self.dut = dut
        self.eyes = eyes
        self.history = deque([(0, 0, 0)] * latency, maxlen=latency)
        self.activity_every = activity_every
        self.words = 0
        self.errored = 0
        self.good_run = 0
        self.cycle = 0
        self.trace = []

    def failing(self, ctle, offset_i, offset_ib):
        eye = self.eyes[ctle]
        if eye is None:
            return True
        (low_i, high_i), (low_ib, high_ib) = eye
        return not (low_i <= offset_i <= high_i and low_ib <= offset_ib <= high_ib)

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            codes = (int(dut.ctle.value), decode(int(dut.offset_i.value)), decode(int(dut.offset_ib.value)))
            self.trace.append({
                "codes": codes,
                "freeze": int(dut.freeze.value),
                "locked": int(dut.locked.value),
                "lock_failed": int(dut.lock_failed.value),
                "search_done": int(dut.search_done.value),
            })
            delayed = self.history[0]
            self.history.append(codes)
            await FallingEdge(dut.clk)
            self.cycle += 1
            bad = self.failing(*delayed)
            self.words += 1
            self.errored += int(bad)
            self.good_run = 0 if bad else self.good_run + 1
            dut.words.value = self.words & 0xFF
            dut.errored.value = self.errored & 0xFF
            dut.lock_ready.value = int(self.good_run >= 72)
            dut.activity.value = int(self.cycle % self.activity_every == 0)

    def pulses(self, name):
        return [index for index, entry in enumerate(self.trace) if entry[name]]


def reference_search(eyes):
    """Spans and centres by the scan rules, and the chosen code with its run (start, length).

    The first code with the widest narrower span wins, or, when some codes saturate, the
    middle of the first of the longest saturated runs.
    """
    centre = [0, 0]
    spans = []
    centres = []
    for code in range(16):
        row_spans = []
        for sampler in (0, 1):
            eye = eyes[code]
            other = centre[1 - sampler]
            other_open = eye is not None and eye[1 - sampler][0] <= other <= eye[1 - sampler][1]
            if eye is None or not other_open or not eye[sampler][0] <= 0 <= eye[sampler][1]:
                span = 0
            else:
                low, high = eye[sampler]
                first_positive = high + 1 if high < LIMIT else LIMIT + 1
                first_negative = low - 1 if low > -LIMIT else -LIMIT - 1
                span = first_positive - first_negative - 1
                centre[sampler] = (first_positive + first_negative) // 2
            row_spans.append(span)
        spans.append(tuple(row_spans))
        centres.append(tuple(centre))
    scores = [min(row) for row in spans]
    best = max(scores)
    if best < SATURATED:
        chosen = scores.index(best)
        return spans, centres, chosen, (chosen, 1)
    runs = []
    start = None
    for code in range(17):
        inside = code < 16 and scores[code] == best
        if inside and start is None:
            start = code
        if not inside and start is not None:
            runs.append((start, code - 1))
            start = None
    first, last = max(runs, key=lambda run: run[1] - run[0])
    chosen = (first + last) // 2
    return spans, centres, chosen, (first, last - first + 1)


async def start(dut, eyes, latency=10, activity_every=3):
    dut.abort.value = 0
    dut.lock_start.value = 0
    dut.search_start.value = 0
    dut.ctle_initial.value = 0
    dut.words.value = 0
    dut.errored.value = 0
    dut.lock_ready.value = 0
    dut.activity.value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, 8, unit="ns").start()
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    source = EyeSource(dut, eyes, latency, activity_every)
    cocotb.start_soon(source.run())
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    return source


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


async def wait_for(dut, source, names, limit):
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        for name in names:
            if getattr(dut, name).value:
                await FallingEdge(dut.clk)
                return name
    raise AssertionError(f"none of {names} within {limit} cycles")


class Result:
    """The search's choice, its spans and the running best it ended on."""

    def __init__(self, dut):
        self.final = (int(dut.ctle.value), decode(int(dut.offset_i.value)), decode(int(dut.offset_ib.value)))
        chosen = int(dut.chosen_span.value)
        self.spans = (chosen & 0x3F, chosen >> 6 & 0x3F)
        self.best = (int(dut.best_score.value), int(dut.best_start.value), int(dut.best_length.value),
                     decode(int(dut.best_centre_i.value)), decode(int(dut.best_centre_ib.value)))


async def search(dut, eyes, latency=10):
    source = await start(dut, eyes, latency)
    await pulse(dut, "search_start")
    await wait_for(dut, source, ["search_done"], 60000)
    return source, Result(dut)


def check_against_reference(eyes, result):
    spans, centres, chosen, (run_start, run_length) = reference_search(eyes)
    assert result.final == (chosen, *centres[chosen]), (result.final, chosen, centres[chosen])
    assert result.spans == spans[chosen], (result.spans, spans[chosen])
    assert result.best == (min(spans[chosen]), run_start, run_length, *centres[chosen]), result.best


@cocotb.test()
async def saturated_run_takes_its_middle(dut):
    eyes = [None, None, ((-3, 4), (-2, 3)), ((-8, 9), (-7, 10)), ((-15, 15), (-14, 16))]
    eyes += [(WIDE, WIDE)] * 7
    eyes += [((-18, 19), (-17, 17)), ((-9, 9), (-9, 9)), ((-5, 5), (-5, 5)), ((-2, 2), (-2, 2))]
    source, result = await search(dut, eyes)
    check_against_reference(eyes, result)
    assert result.final == (8, 0, 0)
    assert result.spans == (SATURATED, SATURATED)
    assert result.best == (SATURATED, 5, 7, 0, 0)


@cocotb.test()
async def longest_saturated_run_wins(dut):
    """A short saturated run, then a longer one: the longer run's middle."""
    eyes = [((-5, 6), (-6, 5))] * 16
    for code in (1, 2, 3, 8, 9, 10, 11, 12):
        eyes[code] = (WIDE, WIDE)
    source, result = await search(dut, eyes)
    check_against_reference(eyes, result)
    assert result.final == (10, 0, 0) and result.best[1:3] == (8, 5)


@cocotb.test()
async def first_of_equal_saturated_runs_wins(dut):
    eyes = [((-5, 6), (-6, 5))] * 16
    for code in (2, 3, 4, 10, 11, 12):
        eyes[code] = (WIDE, WIDE)
    source, result = await search(dut, eyes)
    check_against_reference(eyes, result)
    assert result.final == (3, 0, 0) and result.best[1:3] == (2, 3)


@cocotb.test()
async def equal_spans_keep_the_first_code(dut):
    """Codes 4 to 8 tie below saturation: code 4 is kept with its own centres."""
    eyes = [((-3, 4), (-4, 3))] * 16
    for code in range(4, 9):
        eyes[code] = ((-8 + code, 12 + code), (-10, 10))
    source, result = await search(dut, eyes)
    check_against_reference(eyes, result)
    assert result.final == (4, 6, 0), result.final
    assert result.spans == (21, 21)


@cocotb.test()
async def best_code_after_a_closed_code(dut):
    narrow = ((-4, 5), (-5, 4))
    eyes = [narrow] * 16
    eyes[6] = None
    eyes[7] = ((-12, 13), (-11, 12))
    source, result = await search(dut, eyes)
    check_against_reference(eyes, result)
    assert result.final[0] == 7
    # the integral path is live while each new code settles
    changes = [index for index in range(1, len(source.trace))
               if source.trace[index]["codes"][0] != source.trace[index - 1]["codes"][0]]
    assert len(changes) >= 15
    for index in changes:
        window = source.trace[index:index + SETTLE_CYCLES]
        assert not any(entry["freeze"] for entry in window), index
    frozen = sum(entry["freeze"] for entry in source.trace)
    assert 0 < frozen < len(source.trace) / 2


@cocotb.test()
async def samplers_centred_on_their_own_spans(dut):
    eyes = [((-6, 12), (-13, 3))] * 16
    eyes[9] = ((-10, 18), (-19, 5))
    source, result = await search(dut, eyes)
    check_against_reference(eyes, result)
    assert result.final == (9, 4, -7)
    assert result.spans == (29, 25)


@cocotb.test()
async def pipeline_latency_under_the_discard(dut):
    """Errors that arrive 15 cycles after an offset step still land on the right point."""
    eyes = [((-3, 2), (-2, 3))] * 16
    eyes[5] = ((-4, 4), (-4, 4))
    source, result = await search(dut, eyes, latency=15)
    check_against_reference(eyes, result)


@cocotb.test()
async def latency_beyond_the_discard_is_seen(dut):
    """The bench itself notices errors from the previous point: 40 cycles of latency must break the scan."""
    eyes = [((-3, 2), (-2, 3))] * 16
    eyes[5] = ((-4, 4), (-4, 4))
    source, result = await search(dut, eyes, latency=40)
    spans, _, chosen, _ = reference_search(eyes)
    assert (result.final[0], result.spans) != (chosen, spans[chosen]), result.final


@cocotb.test()
async def lock_moves_to_the_next_code(dut):
    eyes = [((-5, 5), (-5, 5))] * 16
    eyes[2] = eyes[3] = eyes[4] = None
    source = await start(dut, eyes)
    dut.ctle_initial.value = 2
    await pulse(dut, "lock_start")
    outcome = await wait_for(dut, source, ["locked", "lock_failed"], 4000)
    assert outcome == "locked"
    assert int(dut.ctle.value) == 5 and int(dut.lock_attempts.value) == 4


@cocotb.test()
async def lock_fails_only_after_every_code(dut):
    source = await start(dut, [None] * 16)
    dut.ctle_initial.value = 11
    await pulse(dut, "lock_start")
    began = source.cycle
    outcome = await wait_for(dut, source, ["locked", "lock_failed"], 8000)
    assert outcome == "lock_failed"
    assert int(dut.lock_attempts.value) == 16
    tried = []
    for entry in source.trace:
        if not tried or entry["codes"][0] != tried[-1]:
            tried.append(entry["codes"][0])
    assert sorted(tried[-16:]) == list(range(16)), tried
    assert source.cycle - began >= 16 * 128


@cocotb.test()
async def lock_needs_early_and_late_activity(dut):
    """Clean data but early or late on only one sample in 20: no lock."""
    source = await start(dut, [((-5, 5), (-5, 5))] * 16, activity_every=20)
    await pulse(dut, "lock_start")
    outcome = await wait_for(dut, source, ["locked", "lock_failed"], 8000)
    assert outcome == "lock_failed"
