"""Closed-loop tests of rx_ctrl against the lane model."""

import json
import os
from functools import lru_cache

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from model.lane import Codes, Lane
from model.parameters import load
from tb.checks import (STEP_DONE, STEP_FAILED, STEP_LOCK, STEP_SEARCH, STEP_SETTLE, ScanAnswer, best_codes,
                       offset_value, pack_codes, unknown_outputs, window_answer)
from tb.lane_bench import (CAL_FAIL, CHUNK_S, CLEAR, CODES, DESER_RESET, DONE, ERROR_COUNT, LOCKED, OUTPUTS,
                           PACKAGE, PRBS31, PROFILE_BOARD, PROFILE_PACKAGE, SEARCH_SPAN, STATUS,
                           TARGET_HZ, TIMEOUT, USE_PROFILE, WORD_COUNT, Bench, DriftLane, ScenarioLane, drift_ramp,
                           drift_run, ring_codes_for, train)

# The search's running best sits beyond the fixed register map, so it is read only to explain a failure.
SEARCH_BEST = 10

TRAIN_LIMIT_US = 500
NO_DATA_LIMIT_US = 300
CAL_FAIL_LIMIT_US = 100
RECALL_LIMIT_US = 100
RECALL_WARMER_C = 60.0

# die temperature ramp after training, at about a fifth of the integral path's fastest
DRIFT_RATE_C_PER_US = 0.5
DRIFT_RING_ERROR_PCT = 0.2

# scenario eyes
# Window edges sit halfway between the DAC's 5 mV steps.
NARROW_MV = (-7.5, 7.5)
WIDE_MV = (-12.5, 12.5)
EYE_MARGIN_MV = 20.0
# an empty window: the scenario fails every decision of a closed code
SHUT_MV = (1.0, -1.0)
RATE_SETTLE_CHUNKS = 40
RATE_CHUNKS = 40

# span of a scan that reaches the DAC's limit on both sides
SATURATED = 41


@lru_cache(maxsize=1)
def parameters():
    return load(os.environ["LOGIC_PARAMETERS"])


@lru_cache(maxsize=2)
def eye_heights_mv(channel):
    """Inner eye half-height at the sampler for every CTLE code, at its best phase (negative when closed)."""
    from model import pulse as pulses

    limiter = pulses.limiter(parameters())
    heights = []
    for code in range(16):
        pulse = pulses.response(parameters(), channel, code).pulse
        best = -np.inf
        for phase in range(pulses.PHASES):
            cursors = pulse[phase::pulses.PHASES]
            main = cursors.max()
            best = max(best, 2 * main - np.abs(cursors).sum())
        heights.append(1e3 * float(limiter(best)))
    return heights


@lru_cache(maxsize=2)
def error_rates(channel):
    """Share of wrong data decisions at each CTLE code, with the ring near 8 GHz and offsets at 0."""
    range_bit, band, fine = ring_codes_for(parameters())
    rates = []
    for code in range(16):
        lane = make_lane(channel, seed=7)
        codes = Codes(range=range_bit, band=band, fine=fine, ctle=code)
        for _ in range(RATE_SETTLE_CHUNKS):
            lane.advance(codes, CHUNK_S)
        wrong, decisions = lane.errors
        for _ in range(RATE_CHUNKS):
            lane.advance(codes, CHUNK_S)
        rates.append((lane.errors[0] - wrong) / max(1, lane.errors[1] - decisions))
    return rates


def physical_codes(channel):
    """The codes with the most errors and the widest eye on a channel, which scenarios map onto."""
    return int(np.argmax(error_rates(channel))), int(np.argmax(eye_heights_mv(channel)))


def make_lane(channel="board", pattern="prbs7", seed=1, **options):
    return Lane(parameters(), channel=channel, pattern=pattern, seed=seed, noise_mv_rms=1.0,
                tx_jitter_ps_rms=0.6, **options)


async def started(dut, lane, pattern="prbs7"):
    bench = Bench(dut, lane, pattern)
    await bench.start()
    await bench.reset()
    return bench


class Problems(list):
    def expect(self, condition, message):
        if not condition:
            self.append(message)
        return bool(condition)

    def finish(self):
        assert not self, "; ".join(self)


def profile_address(channel):
    return PROFILE_PACKAGE if channel == "package" else PROFILE_BOARD


async def check_trained(bench, run, channel, pattern, problems):
    """What every training run that should succeed must show once done."""
    end = run.end
    if not problems.expect(end.flags & DONE, f"no done within the run's limit (flags {end.flags:#x})"):
        return
    problems.expect(end.flags & LOCKED, "done without locked")
    problems.expect(not end.flags & (TIMEOUT | CAL_FAIL), f"done with flags {end.flags:#x}")

    status = await bench.read(STATUS)
    problems.expect(status >> 5 & 7 == STEP_DONE, f"status step {status >> 5 & 7} at done")
    settle = [bool(sample.flags & DESER_RESET) for sample in run.samples if sample.status >= 0
              and sample.status >> 5 & 7 == STEP_SETTLE]
    later = [bool(sample.flags & DESER_RESET) for sample in run.samples if sample.status >= 0
             and sample.status >> 5 & 7 > STEP_SETTLE]
    problems.expect(settle and all(settle), "deser_reset low during bias settle")
    problems.expect(later and not any(later), "deser_reset high after bias settle")
    live = await bench.read_codes(CODES)
    pins = bench.trace.samples[-1].codes
    for name in ("range", "band", "ctle", "offset_i", "offset_ib"):
        problems.expect(live[name] == getattr(pins, name), f"codes register {name} {live[name]} against pins "
                                                           f"{getattr(pins, name)}")
    problems.expect(abs(live["fine"] - pins.fine) <= 1, f"codes register fine {live['fine']} against {pins.fine}")
    profile = await bench.read_codes(profile_address(channel))
    for name in ("range", "band", "ctle", "offset_i", "offset_ib"):
        problems.expect(profile[name] == live[name], f"{channel} profile {name} {profile[name]}, live {live[name]}")
    problems.expect(abs(profile["fine"] - live["fine"]) <= 4, f"{channel} profile fine {profile['fine']}, "
                                                              f"live {live['fine']}")

    # the trained link carries data without an error
    await bench.write(CLEAR, 1)
    mark = len(bench.trace.samples)
    await bench.cycles(96)
    errors = await bench.read(ERROR_COUNT)
    words = await bench.read(WORD_COUNT)
    problems.expect(errors == 0, f"{errors} checker errors after done")
    problems.expect(words >= 64, f"only {words} words checked in 96 cycles")
    after = bench.trace.since(mark)
    lane_errors = sum(sample.lane_errors for sample in after)
    problems.expect(lane_errors == 0, f"{lane_errors} errors in the lane's words after done")
    word_errors = await bench.output_word_errors(pattern)
    problems.expect(word_errors == 0, f"{word_errors} errors inside the 128-bit output words")
    ring = np.mean([sample.ring_hz for sample in after])
    problems.expect(abs(ring / TARGET_HZ - 1) < 2e-3, f"ring at {ring / 1e9:.4f} GHz after done")
    return live


def scan_answers(thresholds, own_offsets_mv, windows, closed):
    """Expected scan answers of every CTLE code, for both samplers."""
    answers = {}
    for code in range(16):
        if code in closed:
            answers[code] = (ScanAnswer(0, 0, 0, (0,)), ScanAnswer(0, 0, 0, (0,)))
            continue
        pair = windows.get(code, (None, None))
        answers[code] = tuple(
            window_answer(thresholds, own, window) if window is not None
            else ScanAnswer(-SATURATED // 2 - 1, SATURATED // 2 + 1, SATURATED, (0,))
            for own, window in zip(own_offsets_mv, pair))
    return answers


async def check_search(bench, answers, problems):
    """The search's choice, offsets and span register against the expected answers."""
    scores = [min(pair[0].span, pair[1].span) for pair in (answers[code] for code in range(16))]
    saturated = [pair[0].saturated and pair[1].saturated for pair in (answers[code] for code in range(16))]
    choices = best_codes(scores, saturated)
    live = await bench.read_codes(CODES)
    code = live["ctle"]
    if not problems.expect(code in choices, f"CTLE code {code} chosen, expected one of {sorted(choices)} "
                                            f"(narrower spans {scores})"):
        problems.append(f"search ended on {await search_best(bench)}")
    answer_i, answer_ib = answers[code]
    problems.expect(live["offset_i"] in answer_i.centres,
                    f"offset_i {live['offset_i']} at code {code}, expected {answer_i.centres}")
    problems.expect(live["offset_ib"] in answer_ib.centres,
                    f"offset_ib {live['offset_ib']} at code {code}, expected {answer_ib.centres}")
    spans = await bench.read(SEARCH_SPAN)
    for name, value, answer in (("I", spans & 0xFF, answer_i), ("IB", spans >> 8 & 0xFF, answer_ib)):
        if answer.saturated:
            problems.expect(value >= SATURATED - 1, f"{name} span {value} at a saturated code")
        else:
            problems.expect(value == answer.span, f"{name} span {value}, expected {answer.span}")


async def search_best(bench):
    """The logic's running best at the end of the search, for the failure message only."""
    entry = await bench.read(SEARCH_BEST)
    return (f"narrower span {entry & 0xFF}, run of {entry >> 8 & 0xFF} from code {entry >> 16 & 0xF}, "
            f"centres {offset_value(entry >> 20 & 0x3F)} and {offset_value(entry >> 26 & 0x3F)}")


async def scenario_training(dut, channel, ctle_map, windows, closed, own_offsets_mv=(0.0, 0.0), start_codes=None,
                            pattern="prbs7"):
    thresholds = parameters().offset_threshold_mv
    lane = ScenarioLane(make_lane(channel, pattern, sampler_offsets_mv=own_offsets_mv), thresholds,
                        own_offsets_mv, ctle_map, windows)
    bench = await started(dut, lane, pattern)
    if start_codes is not None:
        start_codes = start_codes(await bench.read_codes(CODES))
    control = (PACKAGE if channel == "package" else 0) | (PRBS31 if pattern == "prbs31" else 0)
    run = await train(bench, control, TRAIN_LIMIT_US, start_codes=start_codes)
    problems = Problems()
    await check_trained(bench, run, channel, pattern, problems)
    if run.end.flags & DONE:
        await check_search(bench, scan_answers(thresholds, own_offsets_mv, windows, closed), problems)
    return bench, run, problems


# Reset

@cocotb.test()
async def reset_outputs_known(dut):
    """Every output is 0 or 1 in reset and over the cycles right after it."""
    bench = Bench(dut, make_lane())
    await bench.start()
    unknown = set()

    def look():
        unknown.update(unknown_outputs({name: str(getattr(dut, name).value) for name in OUTPUTS}))

    for _ in range(4):
        await FallingEdge(dut.clk_ref)
        look()
    dut.rst_n.value = 1
    for _ in range(16):
        await FallingEdge(dut.clk_ref)
        look()

    record = os.environ.get("LOGIC_UNKNOWN_FILE")
    if record:
        with open(record, "w") as file:
            json.dump({"unknown_outputs": len(unknown), "ports": sorted(unknown)}, file)
    assert not unknown, f"unknown after reset: {', '.join(sorted(unknown))}"


# Training from cold

async def cold_start(dut, channel, ctle_map=None):
    lane = make_lane(channel)
    if ctle_map is not None:
        lane = ScenarioLane(lane, parameters().offset_threshold_mv, ctle_map=ctle_map)
    bench = await started(dut, lane)
    other = "board" if channel == "package" else "package"
    other_before = await bench.read(profile_address(other))
    run = await train(bench, PACKAGE if channel == "package" else 0, TRAIN_LIMIT_US)
    problems = Problems()
    await check_trained(bench, run, channel, "prbs7", problems)
    other_after = await bench.read(profile_address(other))
    problems.expect(other_after == other_before, f"the {other} profile changed from {other_before:#x} "
                                                 f"to {other_after:#x}")
    problems.expect(not run.ever(TIMEOUT | CAL_FAIL), "a time-out or calibration flag on the way")
    return bench, run, problems


@cocotb.test()
async def cold_start_board(dut):
    _, _, problems = await cold_start(dut, "board")
    problems.finish()


@cocotb.test()
async def cold_start_package_saturated(dut):
    """Package route with every CTLE code on its widest eye: every span saturates, so the middle code wins."""
    problems = Problems()
    _, wide = physical_codes("package")
    limit = max(abs(value) for value in parameters().offset_threshold_mv)
    problems.expect(eye_heights_mv("package")[wide] > limit + EYE_MARGIN_MV,
                    f"the widest package eye does not reach past the DAC's {limit:.0f} mV")
    bench, run, found = await cold_start(dut, "package", [wide] * 16)
    problems.extend(found)
    if run.end.flags & DONE:
        await check_search(bench, scan_answers(parameters().offset_threshold_mv, (0.0, 0.0), {}, set()), problems)
    problems.finish()


@cocotb.test()
async def prbs31(dut):
    """Training on PRBS31, with narrow eyes so that the search stays short."""
    windows = {code: (NARROW_MV, NARROW_MV) for code in range(16)}
    windows[5] = (WIDE_MV, WIDE_MV)
    bench, _, problems = await scenario_training(dut, "package", None, windows, closed=set(), pattern="prbs31")
    status = await bench.read(STATUS)
    problems.expect(status >> 4 & 1, "checker not in sync on PRBS31 after done")
    problems.finish()


@cocotb.test()
async def profile_recall(dut):
    """A stored profile is applied by use_profile, which acquires the ring again and skips the search."""
    range_bit, band, fine = ring_codes_for(parameters())
    _, wide = physical_codes("board")
    stored = pack_codes(range_bit, band, fine, wide, 2, -3)
    bench = await started(dut, make_lane("board"))
    await bench.write(PROFILE_BOARD, stored)
    run = await train(bench, USE_PROFILE, RECALL_LIMIT_US)
    problems = Problems()
    problems.expect(run.end.flags & DONE and run.end.flags & LOCKED,
                    f"not done and locked on the stored profile (flags {run.end.flags:#x})")
    steps = set(run.steps())
    problems.expect(STEP_SEARCH not in steps, f"steps {sorted(steps)} seen: the search was not skipped")
    live = await bench.read_codes(CODES)
    for name, value in (("ctle", wide), ("offset_i", 2), ("offset_ib", -3)):
        problems.expect(live[name] == value, f"{name} {live[name]} after use_profile, stored {value}")
    ring = np.mean([sample.ring_hz for sample in bench.trace.samples[-64:]])
    problems.expect(abs(ring / TARGET_HZ - 1) < 2e-3, f"ring at {ring / 1e9:.4f} GHz after the recall")
    problems.finish()


@cocotb.test()
async def profile_recall_at_another_temperature(dut):
    """A profile stored at the corner's temperature and recalled 60 C warmer, where its ring codes
    run 9 % slow, still ends locked near 8 GHz on the profile's CTLE code and offsets."""
    range_bit, band, fine = ring_codes_for(parameters())
    _, wide = physical_codes("board")
    stored = pack_codes(range_bit, band, fine, wide, 2, -3)
    warm = parameters().temperature_c + RECALL_WARMER_C
    lane = DriftLane(make_lane("board"), [(0.0, warm), (1.0, warm)])
    lane.begin()
    bench = await started(dut, lane)
    await bench.write(PROFILE_BOARD, stored)
    run = await train(bench, USE_PROFILE, RECALL_LIMIT_US)
    problems = Problems()
    problems.expect(run.end.flags & DONE and run.end.flags & LOCKED,
                    f"not done and locked on the stored profile (flags {run.end.flags:#x})")
    live = await bench.read_codes(CODES)
    for name, value in (("ctle", wide), ("offset_i", 2), ("offset_ib", -3)):
        problems.expect(live[name] == value, f"{name} {live[name]} after use_profile, stored {value}")
    problems.expect((live["range"], live["band"]) != (range_bit, band),
                    f"the ring kept its stored band {band} {RECALL_WARMER_C:g} C warmer")
    ring = np.mean([sample.ring_hz for sample in bench.trace.samples[-64:]])
    problems.expect(abs(ring / TARGET_HZ - 1) < 2e-3, f"ring at {ring / 1e9:.4f} GHz after the recall")
    problems.finish()


@cocotb.test()
async def both_channels_keep_profiles(dut):
    """Board, then package, trained from cold in one power-up: each profile keeps its own codes."""
    problems = Problems()
    bench = await started(dut, make_lane("board"))
    cold = await bench.read(CODES)

    board_run = await train(bench, 0, TRAIN_LIMIT_US)
    board = await check_trained(bench, board_run, "board", "prbs7", problems)
    board_profile = await bench.read(PROFILE_BOARD)

    bench.use(make_lane("package", seed=2))
    package_run = await train(bench, PACKAGE, TRAIN_LIMIT_US, start_codes=cold)
    package = await check_trained(bench, package_run, "package", "prbs7", problems)
    problems.expect(await bench.read(PROFILE_BOARD) == board_profile, "the board profile changed while the "
                                                                      "package trained")
    if board is not None and package is not None:
        problems.expect(board["ctle"] != package["ctle"], f"both channels trained to CTLE {board['ctle']}, "
                                                          "the board trace has more loss")

    # back to the board on its stored codes, with the ring acquired again
    bench.use(make_lane("board", seed=3))
    recall = await train(bench, USE_PROFILE, RECALL_LIMIT_US)
    problems.expect(recall.end.flags & DONE and recall.end.flags & LOCKED,
                    f"not done and locked on the board profile (flags {recall.end.flags:#x})")
    live = await bench.read(CODES)
    problems.expect(live & ~0xFFF == board_profile & ~0xFFF, f"codes {live:#x} after recall, board profile "
                                                             f"{board_profile:#x} (ring codes aside)")
    problems.finish()


# Die temperature moving after training

@cocotb.test()
async def temperature_drift(dut):
    """The board lane trained at the corner's temperature keeps its data while the die warms to
    105 C and then cools to -40 C, at 0.5 C a microsecond."""
    problems = Problems()
    lane = DriftLane(make_lane("board"), drift_ramp(parameters(), DRIFT_RATE_C_PER_US))
    bench = await started(dut, lane)
    run = await train(bench, 0, TRAIN_LIMIT_US)
    if problems.expect(run.end.flags & DONE, f"no done before the drift (flags {run.end.flags:#x})"):
        drift = await drift_run(bench)
        problems.expect(drift["drift_errors"] == 0, f"{drift['drift_errors']} checker errors while the die moved")
        problems.expect(drift["drift_lane_errors"] == 0,
                        f"{drift['drift_lane_errors']} errors in the lane's words while the die moved")
        problems.expect(drift["drift_words"] >= 0.9 * lane.duration_us * 1e-6 * 125e6,
                        f"only {drift['drift_words']} words checked while the die moved")
        problems.expect(not drift["drift_ever_unlocked"] and drift["drift_flags"] & DONE,
                        f"locked or done dropped while the die moved (flags {drift['drift_flags']:#x})")
        problems.expect(abs(drift["drift_ring_error_pct"]) < DRIFT_RING_ERROR_PCT,
                        f"the ring ends {drift['drift_ring_error_pct']:+.3f} % off 8 GHz")
        problems.expect(drift["drift_codes_low"][:2] != drift["drift_codes_high"][:2],
                        "the band never moved while the die moved by 145 C")
    problems.finish()


# No data

async def no_data(dut, offsets_mv):
    bench = await started(dut, make_lane("board", "none", sampler_offsets_mv=offsets_mv), "none")
    run = await train(bench, 0, NO_DATA_LIMIT_US)
    problems = Problems()
    problems.expect(run.end.flags & TIMEOUT, f"no time-out flag within {NO_DATA_LIMIT_US} us "
                                             f"(flags {run.end.flags:#x})")
    problems.expect(not run.ever(DONE), "done with no data")
    problems.expect(not run.ever(LOCKED), "locked with no data")
    if run.end.flags & TIMEOUT:
        status = await bench.read(STATUS)
        problems.expect(status >> 8 & 0xFF == STEP_LOCK, f"time-out step {status >> 8 & 0xFF}, expected the lock step")
    problems.finish()


@cocotb.test()
async def no_data_noise(dut):
    await no_data(dut, (0.0, 0.0))


@cocotb.test()
async def no_data_offset_positive(dut):
    await no_data(dut, (10.0, 10.0))


@cocotb.test()
async def no_data_offset_negative(dut):
    await no_data(dut, (-10.0, -10.0))


# Calibration that cannot succeed

async def calibration_fails(dut, ring_scale):
    bench = await started(dut, make_lane("board", ring_scale=ring_scale))
    run = await train(bench, 0, CAL_FAIL_LIMIT_US)
    problems = Problems()
    problems.expect(run.end.flags & CAL_FAIL, f"no cal_fail within {CAL_FAIL_LIMIT_US} us "
                                              f"(flags {run.end.flags:#x})")
    problems.expect(not run.ever(DONE | LOCKED), "done or locked on a ring that cannot reach 8 GHz")
    status = await bench.read(STATUS)
    problems.expect(status >> 5 & 7 == STEP_FAILED, f"status step {status >> 5 & 7} after cal_fail")
    problems.finish()


@cocotb.test()
async def cal_fail_ring_slow(dut):
    """Every band of both ranges below the target."""
    await calibration_fails(dut, 0.9 * TARGET_HZ / np.max(parameters().ring_hz))


@cocotb.test()
async def cal_fail_ring_fast(dut):
    """Every band of both ranges above the target."""
    await calibration_fails(dut, 1.1 * TARGET_HZ / np.min(parameters().ring_hz))


# Vertical search

def open_eye(channel, problems, widest_mv):
    """The widest-eye code of a channel, which must hold every scenario window with margin."""
    closed, wide = physical_codes(channel)
    height = eye_heights_mv(channel)[wide]
    problems.expect(height > widest_mv + EYE_MARGIN_MV,
                    f"the widest {channel} eye (code {wide}) is {height:.0f} mV, too small for the windows")
    return closed, wide


def closed_eye(channel, problems):
    """The code with the most errors on a channel. At tt no code closes the board eye by itself
    (code 0 errs on 0.35 % of its decisions), so a scenario also gives a closed code an empty window."""
    closed, _ = physical_codes(channel)
    rate = error_rates(channel)[closed]
    problems.expect(rate > 0, f"no CTLE code of the {channel} trace errs at all (code {closed})")
    return closed


@cocotb.test()
async def best_code_after_closed_eye(dut):
    """The widest eye right after a closed one still scores, since the loop settles live between codes."""
    problems = Problems()
    closed = closed_eye("board", problems)
    _, wide = open_eye("board", problems, WIDE_MV[1])
    ctle_map = [wide] * 16
    ctle_map[7] = closed
    windows = {code: (NARROW_MV, NARROW_MV) for code in range(16) if code != 7}
    windows[7] = (SHUT_MV, SHUT_MV)
    windows[8] = (WIDE_MV, WIDE_MV)
    _, _, found = await scenario_training(dut, "board", ctle_map, windows, closed={7})
    problems.extend(found)
    problems.finish()


@cocotb.test()
async def lock_retry(dut):
    """Lock starts on a code with a closed eye and moves on to the next codes."""
    problems = Problems()
    closed = closed_eye("board", problems)
    _, wide = open_eye("board", problems, WIDE_MV[1])
    ctle_map = [wide] * 16
    ctle_map[3] = ctle_map[4] = closed
    windows = {code: (NARROW_MV, NARROW_MV) for code in range(16) if code not in (3, 4)}
    windows[3] = windows[4] = (SHUT_MV, SHUT_MV)
    windows[12] = (WIDE_MV, WIDE_MV)

    def start_codes(codes):
        return pack_codes(codes["range"], codes["band"], codes["fine"], 3, codes["offset_i"], codes["offset_ib"])

    _, run, found = await scenario_training(dut, "board", ctle_map, windows, closed={3, 4},
                                            start_codes=start_codes)
    problems.extend(found)
    locking = [sample.codes.ctle for sample in run.samples
               if sample.status >= 0 and sample.status >> 5 & 7 == STEP_LOCK]
    problems.expect(locking and locking[0] == 3, f"lock did not start on code 3 ({sorted(set(locking))})")
    problems.expect(any(code not in (3, 4) for code in locking), "lock never left the closed codes")
    problems.expect(not run.ever(TIMEOUT), "time-out while codes were left to try")
    problems.finish()


@cocotb.test()
async def opposite_sampler_offsets(dut):
    """Data samplers offset by +10 and -10 mV are each centred on their own span."""
    problems = Problems()
    _, wide = open_eye("board", problems, 37.5)
    windows = {code: ((-17.5, 17.5), (-17.5, 17.5)) for code in range(16)}
    windows[9] = ((-27.5, 27.5), (-27.5, 27.5))
    _, _, found = await scenario_training(dut, "board", [wide] * 16, windows, closed=set(),
                                          own_offsets_mv=(10.0, -10.0))
    problems.extend(found)
    problems.finish()


@cocotb.test()
async def offset_step_pipeline(dut):
    """Errors still in the pipeline when the scan turns must not end the other side at once."""
    problems = Problems()
    _, wide = open_eye("board", problems, 27.5)
    windows = {code: ((-17.5, 7.5), (-17.5, 17.5)) for code in range(16)}
    windows[6] = ((-27.5, 7.5), (-17.5, 17.5))
    _, _, found = await scenario_training(dut, "board", [wide] * 16, windows, closed=set())
    problems.extend(found)
    problems.finish()
