import importlib.util
import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.transmitter import prbs  # noqa: E402
from tb import checks, lane_bench  # noqa: E402
from tb.checks import CheckError  # noqa: E402
from tb.simulation import test_names as cocotb_test_names  # noqa: E402

SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

STEPS_5MV = [5.0 * code for code in range(-20, 21)]


def lane_words(bits):
    """data_250 words carrying a bit sequence in the lane's branch order (branch 1, 0, 3, 2 per 4 UI)."""
    words = []
    for start in range(0, len(bits) - 63, 64):
        word = 0
        for slot in range(64):
            m, position = divmod(slot, 4)
            branch = (1, 0, 3, 2)[position]
            word |= int(bits[start + slot]) << (16 * branch + m)
        words.append(word)
    return words


def swap_branches(word, first, second):
    mask = 0xFFFF
    a, b = word >> 16 * first & mask, word >> 16 * second & mask
    word &= ~(mask << 16 * first) & ~(mask << 16 * second)
    return word | a << 16 * second | b << 16 * first


# offset codes

def test_offset_codes_are_sign_and_magnitude():
    assert checks.offset_pins(-1) == 0x21
    assert checks.offset_value(0x21) == -1
    assert checks.offset_pins(3) == 3
    assert checks.offset_value(0x03) == 3
    assert checks.offset_value(0x14) == 20


def test_offset_magnitude_clamps_at_twenty():
    assert checks.offset_value(0x1F) == 20
    assert checks.offset_value(0x3F) == -20


def test_offset_code_outside_six_bits_fails():
    with pytest.raises(CheckError):
        checks.offset_value(64)
    with pytest.raises(CheckError):
        checks.offset_pins(-32)


def test_codes_register_round_trip_keeps_each_field():
    register = checks.pack_codes(1, 17, 41, 11, -7, 12)
    assert checks.unpack_codes(register) == {"range": 1, "band": 17, "fine": 41, "ctle": 11,
                                             "offset_i": -7, "offset_ib": 12}
    assert register >> 16 & 0x3F == 0x27


# stream order and PRBS errors

def test_time_order_follows_branches_one_zero_three_two():
    assert checks.time_ordered(1 << 16) == 1 << 0
    assert checks.time_ordered(1 << 0) == 1 << 1
    assert checks.time_ordered(1 << 48) == 1 << 2
    assert checks.time_ordered(1 << 32) == 1 << 3
    assert checks.time_ordered(1 << 17) == 1 << 4
    assert checks.time_ordered(1 << 47) == 1 << 63
    assert checks.time_ordered(1 << 63) == 1 << 62


def test_clean_prbs7_in_lane_words_has_no_errors():
    words = lane_words(prbs(7, 640, seed=9))
    assert checks.word_errors(checks.PrbsCounter("prbs7"), words) == 0


def test_one_flipped_bit_gives_three_errors():
    bits = prbs(7, 640, seed=9)
    bits[300] ^= 1
    assert checks.word_errors(checks.PrbsCounter("prbs7"), lane_words(bits)) == 3


def test_swapped_branches_give_errors():
    words = [swap_branches(word, 0, 1) for word in lane_words(prbs(7, 640, seed=9))]
    assert checks.word_errors(checks.PrbsCounter("prbs7"), words) > 50


def test_prbs31_is_clean_only_against_its_own_polynomial():
    bits = prbs(31, 1280, seed=123457)
    assert checks.word_errors(checks.PrbsCounter("prbs31"), lane_words(bits)) == 0
    assert checks.word_errors(checks.PrbsCounter("prbs7"), lane_words(bits)) > 100


def test_counter_carries_history_across_pieces():
    bits = prbs(7, 256, seed=3)
    value = sum(int(bit) << index for index, bit in enumerate(bits))
    whole = checks.PrbsCounter("prbs7").errors(value, 256)
    pieces = checks.PrbsCounter("prbs7")
    split = sum(pieces.errors(value >> start & ((1 << 32) - 1), 32) for start in range(0, 256, 32))
    assert whole == split == 0


def test_counter_refuses_a_garbled_word_or_pattern():
    with pytest.raises(CheckError):
        checks.PrbsCounter("prbs9")
    with pytest.raises(CheckError):
        checks.PrbsCounter("prbs7").errors(1 << 64, 64)
    with pytest.raises(CheckError):
        checks.PrbsCounter("prbs7").errors(-1, 64)


# scan answers

def test_window_answer_of_a_narrow_positive_side():
    answer = checks.window_answer(STEPS_5MV, 0.0, (-60.0, 8.0))
    assert (answer.low, answer.high, answer.span) == (-13, 2, 14)
    assert answer.centres == (-6, -5)
    assert not answer.saturated


def test_own_offset_moves_the_centre_against_its_sign():
    positive = checks.window_answer(STEPS_5MV, 20.0, (-50.0, 50.0))
    negative = checks.window_answer(STEPS_5MV, -20.0, (-50.0, 50.0))
    assert (positive.low, positive.high, positive.span, positive.centres) == (-15, 7, 21, (-4,))
    assert (negative.low, negative.high, negative.span, negative.centres) == (-7, 15, 21, (4,))


def test_wide_window_saturates_both_sides():
    answer = checks.window_answer(STEPS_5MV, 0.0, (-500.0, 500.0))
    assert (answer.low, answer.high, answer.span, answer.centres) == (-21, 21, 41, (0,))
    assert answer.saturated


def test_window_that_excludes_zero_has_no_span():
    assert checks.window_answer(STEPS_5MV, 0.0, (10.0, 60.0)).span == 0


def test_window_answer_refuses_a_short_table_or_empty_window():
    with pytest.raises(CheckError):
        checks.window_answer(STEPS_5MV[:-1], 0.0, (-50.0, 50.0))
    with pytest.raises(CheckError):
        checks.window_answer(STEPS_5MV, 0.0, (50.0, -50.0))
    with pytest.raises(CheckError):
        checks.window_answer([math.nan] * 41, 0.0, (-50.0, 50.0))


def test_best_code_is_the_widest_in_either_order():
    assert checks.best_codes([3, 9, 5], [False] * 3) == {1}
    assert checks.best_codes([9, 3, 5], [False] * 3) == {0}


def test_equal_widest_spans_keep_the_first_code():
    assert checks.best_codes([5, 9, 9, 3], [False] * 4) == {1}
    assert checks.best_codes([9, 5, 3, 9], [False] * 4) == {0}


def test_best_code_is_the_middle_of_a_saturated_run():
    assert checks.best_codes([20, 41, 41, 41, 20], [False, True, True, True, False]) == {2}
    assert checks.best_codes([41] * 16, [True] * 16) == {7, 8}


def test_longer_saturated_run_wins_in_either_order():
    first = [True, True, False, True, True, True, True, False]
    assert checks.best_codes([41] * 8, first) == {4, 5}
    assert checks.best_codes([41] * 8, first[::-1]) == {2, 3}


def test_best_codes_needs_every_code():
    with pytest.raises(CheckError):
        checks.best_codes([1, 2], [False])
    with pytest.raises(CheckError):
        checks.best_codes([], [])


# acquisition time

def test_acquisition_time_runs_from_acquisition_to_lock():
    times = [0.0, 8e-9, 16e-9, 24e-9, 32e-9, 40e-9, 48e-9]
    steps = [1, 1, 2, 2, 3, 3, 4]
    locked = [False, False, False, False, False, True, True]
    assert checks.acquisition_time(times, steps, locked) == pytest.approx(24e-9)


def test_acquisition_time_ignores_a_lock_before_acquisition():
    times = [0.0, 8e-9, 16e-9, 24e-9]
    assert checks.acquisition_time(times, [3, 2, 3, 3], [True, False, False, True]) == pytest.approx(16e-9)


def test_acquisition_without_lock_gives_none():
    assert checks.acquisition_time([0.0, 1e-9, 2e-9], [1, 2, 3], [False] * 3) is None


def test_acquisition_time_refuses_a_garbled_trace():
    with pytest.raises(CheckError):
        checks.acquisition_time([0.0, 1e-9, 2e-9], [1, 1, 3], [False, False, True])
    with pytest.raises(CheckError):
        checks.acquisition_time([0.0, 2e-9, 1e-9], [2, 3, 3], [False, True, True])
    with pytest.raises(CheckError):
        checks.acquisition_time([0.0, 1e-9], [2, 3, 3], [False, True, True])
    with pytest.raises(CheckError):
        checks.acquisition_time([], [], [])


def test_worst_takes_the_largest_in_either_order():
    assert checks.worst({"board": 30.0, "package": 45.0}) == ("package", 45.0)
    assert checks.worst({"package": 45.0, "board": 30.0}) == ("package", 45.0)


def test_worst_refuses_a_missing_figure():
    with pytest.raises(CheckError):
        checks.worst({})
    with pytest.raises(CheckError):
        checks.worst({"board": math.nan, "package": 3.0})
    with pytest.raises(CheckError):
        checks.worst({"board": None})


# unknown outputs

def test_unknown_outputs_finds_x_and_z():
    values = {"done": "0", "word": "01x0", "locked": "z", "ring_band": "10101", "timeout": "1"}
    assert checks.unknown_outputs(values) == ["locked", "word"]


def test_unknown_outputs_counts_an_empty_value():
    assert checks.unknown_outputs({"done": "", "locked": "0"}) == ["done"]
    assert checks.unknown_outputs({"done": "X", "locked": "Z"}) == ["done", "locked"]


def test_unknown_outputs_needs_outputs():
    with pytest.raises(CheckError):
        checks.unknown_outputs({})


def test_reset_record_gives_its_count(tmp_path):
    record = tmp_path / "unknown.json"
    record.write_text(json.dumps({"unknown_outputs": 2, "ports": ["done", "word"]}))
    assert logic.read_unknown(record) == (2, ["done", "word"])


@pytest.mark.parametrize("text", [None, "", "{", '{"ports": []}', '{"unknown_outputs": -1}',
                                  '{"unknown_outputs": "0"}', '{"unknown_outputs": 1.5}'])
def test_reset_record_missing_or_garbled_fails(tmp_path, text):
    record = tmp_path / "unknown.json"
    if text is not None:
        record.write_text(text)
    with pytest.raises(CheckError):
        logic.read_unknown(record)


# cocotb results

RESULTS = """<testsuites><testsuite name="all">
<testcase name="reset_outputs_known" classname="tb.test_rx_ctrl"/>
<testcase name="cold_start_board" classname="tb.test_rx_ctrl"><failure message="no done"/></testcase>
<testcase name="cold_start_package" classname="tb.test_rx_ctrl"/>
</testsuite></testsuites>"""


def test_results_count_passed_and_failed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    results = checks.read_results(path, ["reset_outputs_known", "cold_start_board", "cold_start_package"])
    assert results.failed == ["cold_start_board"]
    assert results.passed == ["reset_outputs_known", "cold_start_package"]
    assert results.tests == 3


def test_results_missing_a_test_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(CheckError, match="no_data_noise"):
        checks.read_results(path, ["cold_start_board", "no_data_noise"])


def test_results_garbled_or_absent_fail(tmp_path):
    path = tmp_path / "results.xml"
    with pytest.raises(CheckError):
        checks.read_results(path, [])
    path.write_text(RESULTS[:120])
    with pytest.raises(CheckError):
        checks.read_results(path, [])


def test_skipped_test_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="prbs31"><skipped/></testcase></testsuite></testsuites>')
    with pytest.raises(CheckError):
        checks.read_results(path, ["prbs31"])


def test_cocotb_tests_are_read_from_the_module(tmp_path):
    module = tmp_path / "module.py"
    module.write_text("import cocotb\n\n@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n@cocotb.test\nasync def second(dut):\n    pass\n")
    assert cocotb_test_names(module) == ["first", "second"]


def test_logic_bench_module_has_its_cases():
    names = cocotb_test_names(ROOT / "tb" / "test_rx_ctrl.py")
    for name in ("reset_outputs_known", "cold_start_board", "cold_start_package_saturated", "no_data_noise",
                 "no_data_offset_positive", "no_data_offset_negative", "cal_fail_ring_slow", "prbs31",
                 "best_code_after_closed_eye", "lock_retry", "opposite_sampler_offsets",
                 "offset_step_pipeline"):
        assert name in names


# lane harness


def test_schedule_sets_each_word_before_its_rising_edge():
    bench = lane_bench.Bench(None, None)
    chunk = SimpleNamespace(edge_times=np.array([1e-9, 5e-9]), words=[0xA, 0xB], ring_hz=8e9)
    events = bench.schedule(0, chunk)
    assert events == [(0, 0, 0xA), (1000, 1, None), (3000, 0, 0xB), (5000, 1, None), (7000, 0, None)]


def test_schedule_carries_the_last_edge_into_the_next_chunk():
    bench = lane_bench.Bench(None, None)
    bench.schedule(0, SimpleNamespace(edge_times=np.array([3e-9, 7.5e-9]), words=[1, 2], ring_hz=8e9))
    events = bench.schedule(8000, SimpleNamespace(edge_times=np.array([0.2e-9]), words=[3], ring_hz=8e9))
    data = [time for time, _, word in events if word == 3]
    rise = [time for time, clock, _ in events if clock == 1]
    assert rise == [8200]
    assert 8000 <= data[0] < 8200


def test_schedule_never_puts_a_rise_at_the_chunk_start():
    bench = lane_bench.Bench(None, None)
    events = bench.schedule(0, SimpleNamespace(edge_times=np.array([0.0]), words=[5], ring_hz=8e9))
    assert events[0] == (0, 0, 5)
    assert events[1][0] == 1 and events[1][1] == 1


class FixedLane:
    def __init__(self, words):
        self.words = words
        self.seen = []

    def advance(self, codes, duration):
        self.seen.append(codes)
        return SimpleNamespace(edge_times=np.zeros(len(self.words)), words=list(self.words), early=False,
                               late=False, ring_hz=8e9)


def codes(ctle=0, offset_i=0, offset_ib=0):
    return lane_bench.Codes(range=0, band=16, fine=32, ctle=ctle, offset_i=offset_i, offset_ib=offset_ib)


def test_scenario_fails_a_sampler_outside_its_window():
    lane = lane_bench.ScenarioLane(FixedLane([0]), STEPS_5MV, windows_mv={0: ((-20.0, 8.0), None)})
    assert lane.flips(codes(offset_i=1)) == 0
    assert lane.flips(codes(offset_i=2)) == lane_bench.SAMPLER_BITS[0]
    assert lane.flips(codes(offset_i=-4)) == 0
    assert lane.flips(codes(offset_i=-5)) == lane_bench.SAMPLER_BITS[0]
    assert lane.flips(codes(offset_i=-4, offset_ib=20)) == 0
    assert lane.flips(codes(ctle=1, offset_i=9)) == 0


def test_scenario_window_follows_the_own_offset_and_sampler():
    lane = lane_bench.ScenarioLane(FixedLane([0]), STEPS_5MV, own_offsets_mv=(0.0, -10.0),
                                   windows_mv={3: ((-20.0, 20.0), (-20.0, 20.0))})
    assert lane.flips(codes(ctle=3, offset_ib=-3)) == lane_bench.SAMPLER_BITS[1]
    assert lane.flips(codes(ctle=3, offset_ib=5)) == 0
    assert lane_bench.SAMPLER_BITS == ((1 << 0) | (1 << 32), (1 << 16) | (1 << 48))


def test_scenario_delays_its_errors_and_maps_the_ctle_code():
    inner = FixedLane([0, 0])
    lane = lane_bench.ScenarioLane(inner, STEPS_5MV, ctle_map=[7] * 16, windows_mv={2: ((-1.0, 1.0), None)},
                                   injection_delay_words=3)
    first = lane.advance(codes(ctle=2, offset_i=4), 8e-9).words
    second = lane.advance(codes(ctle=2, offset_i=4), 8e-9).words
    assert first == [0, 0]
    assert second == [0, lane_bench.SAMPLER_BITS[0]]
    assert inner.seen[0].ctle == 7 and inner.seen[0].offset_i == 4


def test_ring_codes_pick_the_range_that_reaches_the_target():
    table = np.zeros((2, 32, 3))
    for range_bit in range(2):
        for band in range(32):
            base = 5e9 * (1.3 if range_bit else 1.0) * 1.02 ** band
            table[range_bit, band] = [base, base * 1.03, base * 1.06]
    range_bit, band, fine = lane_bench.ring_codes_for(SimpleNamespace(ring_hz=table))
    found = table[range_bit, band, 0] * (1 + 0.06 * fine / 63)
    assert abs(found / 8e9 - 1) < 1e-3
    assert 8 <= fine <= 55
    range_bit, _, _ = lane_bench.ring_codes_for(SimpleNamespace(ring_hz=table), target_hz=11e9)
    assert range_bit == 1
