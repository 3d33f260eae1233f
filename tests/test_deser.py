import os
import stat

import numpy as np
import pytest

import benches.deser as bench
from benches.deser import (BenchError, StepError, branch_power, checked_words, corner_supplies, deck, main, pattern,
                           run, settle_time, settled_swing, simulate, stream_swing, swing_deck, word_errors)
from measure.deser import DeserError, compare_periodic, compare_words, decide_words, supply_power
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


# word decisions and comparison

def test_clean_words_align_with_no_errors():
    pattern, words = sent_words(20, offset=37)
    time, clock, outputs = waves(words)
    decided = decide_words(time, clock, outputs, delay=2e-9, threshold=VDD / 2)
    assert np.array_equal(decided[:20], words)
    result = compare_words(decided[:20], pattern)
    assert (result.errors, result.bits, result.shift) == (0, 320, 37)


def test_words_before_start_are_left_out():
    pattern, words = sent_words(12, offset=3)
    time, clock, outputs = waves(words)
    # edges at 1, 5, 9 ... ns, so a start of 6 ns drops the first two words
    decided = decide_words(time, clock, outputs, delay=0.5e-9, threshold=VDD / 2, start=6e-9)
    assert np.array_equal(decided[:10], words[2:12])


def test_known_error_count():
    pattern, words = sent_words(20, offset=5)
    words = words.copy()
    for word, bit in [(3, 0), (9, 15), (17, 7)]:
        words[word, bit] ^= 1
    result = compare_words(words, pattern)
    assert result.errors == 3
    assert list(result.error_positions) == [3 * 16, 9 * 16 + 15, 17 * 16 + 7]


def test_best_shift_is_the_one_with_fewer_errors_in_either_order():
    pattern = np.array([0, 0, 1, 1, 0, 1, 1, 1])
    index = np.arange(64)
    for longer, shorter in [(1, 6), (6, 1)]:
        # 40 bits at one shift, then 24 at the other
        received = np.where(index < 40, pattern[(index + longer) % 8], pattern[(index + shorter) % 8])
        result = compare_periodic(received, pattern, max_error_rate=1.0)
        assert result.shift == longer
        assert result.errors == np.count_nonzero(received != pattern[(index + longer) % 8]) > 0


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


# reading the words as the logic does

def delayed_waves(words, delays, clock_start=1e-9):
    """ck250 and q0..q15 as in waves, q k moving delays[k] s after each rising edge."""
    # whole steps, so that every edge falls exactly between two points
    count = len(words)
    period, start = round(PERIOD / STEP), round(clock_start / STEP)
    index = np.arange(start + (count + 1) * period)
    time = index * STEP
    clock = np.where((index >= start) & ((index - start) % period < period // 2), VDD, 0.0)
    outputs = []
    for bit, delay in enumerate(delays):
        slot = np.floor_divide(index - start - round(delay / STEP), period)
        valid = (slot >= 0) & (slot < count)
        column = np.zeros_like(time)
        column[valid] = VDD * np.asarray(words)[slot[valid], bit]
        outputs.append(column)
    return time, clock, outputs


def test_words_settled_before_the_decision_hold_clean():
    # q2 settles 1.5 ns after its edge, inside the logic's 1.6 ns input delay
    pattern, words = sent_words(12, offset=40)
    delays = [0.3e-9] * 16
    delays[2] = 1.5e-9
    time, clock, outputs = delayed_waves(words, delays)
    decided, moved = checked_words(time, clock, outputs, VDD / 2, start=0.0, count=10)
    assert np.array_equal(decided, words[:10])
    assert not moved.any()
    assert word_errors(decided, moved, pattern).errors == 0


def test_an_output_later_than_the_decision_is_read_a_word_behind():
    pattern, words = sent_words(12, offset=40)
    delays = [0.3e-9] * 16
    delays[5] = 1.8e-9
    time, clock, outputs = delayed_waves(words, delays)
    decided, moved = checked_words(time, clock, outputs, VDD / 2, start=0.0, count=10)
    assert np.array_equal(decided[1:, 5], words[:9, 5])
    assert np.array_equal(np.delete(decided, 5, axis=1), np.delete(words[:10], 5, axis=1))
    assert word_errors(decided, moved, pattern).errors == np.count_nonzero(decided[:, 5] != words[:10, 5]) > 0


def test_an_output_that_moves_inside_the_hold_time_counts_as_wrong():
    pattern, words = sent_words(12, offset=40)
    delays = [0.3e-9] * 16
    delays[9] = 0.05e-9
    time, clock, outputs = delayed_waves(words, delays)
    decided, moved = checked_words(time, clock, outputs, VDD / 2, start=0.0, count=10)
    assert np.array_equal(decided, words[:10])
    changes = words[1:11, 9] != words[:10, 9]
    assert np.array_equal(moved[:, 9], changes) and not np.delete(moved, 9, axis=1).any()
    assert word_errors(decided, moved, pattern).errors == np.count_nonzero(changes) > 0


def test_a_bit_both_wrong_and_moved_counts_once():
    pattern, words = sent_words(20, offset=5)
    words = words.copy()
    words[3, 0] ^= 1
    words[9, 15] ^= 1
    moved = np.zeros(words.shape, dtype=bool)
    moved[3, 0] = moved[12, 4] = True
    result = word_errors(words, moved, pattern)
    assert result.errors == 3
    assert list(result.error_positions) == [3 * 16, 9 * 16 + 15, 12 * 16 + 4]


def test_too_few_words_to_hold_fail():
    _, words = sent_words(6, offset=0)
    time, clock, outputs = delayed_waves(words, [0.3e-9] * 16)
    with pytest.raises(BenchError, match="only"):
        checked_words(time, clock, outputs, VDD / 2, start=0.0, count=7)


@pytest.mark.parametrize("delay", [0.3e-9, 0.6e-9])
def test_settle_time_of_known_outputs(delay):
    _, words = sent_words(12, offset=40)
    time, clock, outputs = delayed_waves(words, [delay] * 16)
    assert settle_time(time, clock, outputs, VDD / 2, start=0.0, count=10) == pytest.approx(delay, abs=1e-12)


@pytest.mark.parametrize("late", [3, 12])
def test_settle_time_takes_the_latest_output_in_either_order(late):
    _, words = sent_words(12, offset=40)
    delays = [0.3e-9] * 16
    delays[3], delays[12] = (0.7e-9, 0.4e-9) if late == 3 else (0.4e-9, 0.7e-9)
    time, clock, outputs = delayed_waves(words, delays)
    assert settle_time(time, clock, outputs, VDD / 2, start=0.0, count=10) == pytest.approx(0.7e-9, abs=1e-12)


def test_settle_time_of_still_or_broken_outputs_fails():
    _, words = sent_words(12, offset=40)
    time, clock, outputs = delayed_waves(words, [0.3e-9] * 16)
    with pytest.raises(BenchError, match="moved"):
        settle_time(time, clock, [np.zeros_like(time)] * 16, VDD / 2, start=0.0, count=10)
    broken = [column.copy() for column in outputs]
    broken[7][300] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        settle_time(time, clock, broken, VDD / 2, start=0.0, count=10)
    with pytest.raises(BenchError, match="edges"):
        settle_time(time, clock, outputs, VDD / 2, start=0.0, count=13)


# supply power

def test_power_of_a_known_current():
    time = np.linspace(0, 8e-9, 801)
    # 1 mA for the first half of each 4 ns period and 3 mA for the second, drawn from 2.5 V
    current = -np.where((time % 4e-9) < 2e-9, 1e-3, 3e-3)
    assert supply_power(time, current, 2.5, 0, 8e-9) == pytest.approx(5e-3, rel=1e-2)
    assert supply_power(time, current, 2.5, 0, 2e-9) == pytest.approx(2.5e-3, rel=1e-2)
    assert supply_power(time, current, 2.5, 2e-9, 4e-9) == pytest.approx(7.5e-3, rel=1e-2)


def test_power_sign_follows_the_source_current():
    time = np.linspace(0, 1e-9, 11)
    assert supply_power(time, np.full(11, -2e-3), 1.2, 0, 1e-9) == pytest.approx(2.4e-3)
    assert supply_power(time, np.full(11, 2e-3), 1.2, 0, 1e-9) == pytest.approx(-2.4e-3)


def test_power_refuses_bad_input():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -1e-3)
    with pytest.raises(DeserError):
        supply_power(time, current[:10], 2.5, 0, 1e-9)
    broken = current.copy()
    broken[3] = np.nan
    with pytest.raises(DeserError):
        supply_power(time, broken, 2.5, 0, 1e-9)
    with pytest.raises(DeserError):
        supply_power(time, current, 2.5, 0, 2e-9)
    with pytest.raises(DeserError):
        supply_power(time, current, 0.0, 0, 1e-9)


# deck

def test_idle_line_agrees_with_the_pattern():
    # The line idles at 1 before the pattern, and the first word may hold up to six
    # idle bits, which the comparison takes as the pattern's last six bits.
    sent = pattern()
    assert sent[0] == 1
    assert np.all(sent[-6:] == 1)
    assert sent[-7] == 0


def test_deck_powers_up_like_the_lane(tmp_path):
    header = write_header(tmp_path)
    text = deck(header, tmp_path / "cells.spice", 10e-9, 0.25)
    assert "vcc_branch vcc_branch 0 pwl(0 0 1n {vcc})" in text
    assert "tran 8p 10.0000n 0 8p uic" in text
    assert ".nodeset" not in text
    assert "method=gear" in text
    assert text.count("demux_1to2 rate=4") == 3 and text.count("demux_1to2 rate=2") == 6
    assert "demux_1to2" not in deck(header, tmp_path / "cells.spice", 10e-9, 0.25, loads=False)


@pytest.mark.parametrize("swing", [0.2, 0.28])
def test_data_takes_the_given_swing(tmp_path, swing):
    text = deck(write_header(tmp_path), tmp_path / "cells.spice", 10e-9, swing)
    levels = [float(line.split()[2]) for line in text.splitlines()
              if line.startswith("+ ") and line.split()[1].endswith("p") and len(line.split()) == 3]
    assert max(levels) == pytest.approx(0.0)
    assert min(levels) == pytest.approx(-swing)


def test_swing_deck_runs_the_lane_demultiplexer_on_its_bias(tmp_path):
    text = swing_deck(write_header(tmp_path), tmp_path / "cells.spice")
    bias = next(line for line in text.splitlines() if line.startswith("xbias")).split()
    assert bias[1 + 17] == "ibias" and bias[1:25].count("ibias") == 1
    assert "demux_1to2 rate=8" in text
    assert "bias_gen.sp" in text
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias_gen a b\n.ends\n")
    assert "bias_gen.sp" not in swing_deck(write_header(tmp_path), netlist)


# stream swing

def held_outputs(high, low, ripple=0.0, stop=bench.SWING_STOP):
    """Differential outputs at +high before the flip and -low after it, with short kicks."""
    time = np.arange(0.0, stop + 1e-15, 4e-12)
    level = np.where(time <= bench.SWING_FLIP, high, -low)
    kick = ((time % 125e-12) < 20e-12) * ripple
    return time, level - kick


def test_swing_of_known_levels():
    time, wave = held_outputs(0.25, 0.25, ripple=0.03)
    assert settled_swing(time, {"q0": wave}) == pytest.approx(0.25, abs=1e-9)


def test_swing_is_half_the_differential_step():
    time, wave = held_outputs(0.20, 0.24)
    assert settled_swing(time, {"q0": wave}) == pytest.approx(0.22)


@pytest.mark.parametrize("order", [(0.2, 0.28), (0.28, 0.2)])
def test_swing_takes_the_smaller_output_in_either_order(order):
    time, first = held_outputs(order[0], order[0])
    _, second = held_outputs(order[1], order[1])
    assert settled_swing(time, {"q0": first, "q1": second}) == pytest.approx(0.2)


def test_swing_with_the_outputs_reversed_fails():
    time, wave = held_outputs(0.25, 0.25)
    with pytest.raises(BenchError, match="outside"):
        settled_swing(time, {"q0": -wave})


def test_swing_of_a_short_or_broken_run_fails():
    time, wave = held_outputs(0.25, 0.25, stop=bench.SWING_FLIP + 1e-9)
    with pytest.raises(BenchError, match="stopped"):
        settled_swing(time, {"q0": wave})
    time, wave = held_outputs(0.25, 0.25)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(BenchError, match="NaN"):
        settled_swing(time, {"q0": broken})
    with pytest.raises(BenchError, match="missing"):
        settled_swing(time, {"q0": wave[:-5]})
    with pytest.raises(BenchError, match="no demultiplexer"):
        settled_swing(time, {})


def test_stream_swing_fails_with_its_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
    with pytest.raises(BenchError):
        stream_swing(write_header(tmp_path), tmp_path / "cells.spice", tmp_path)


def test_corner_supplies_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 105\n.param vdd=1.14\n.param vcc=2.375\n.param lscale=1.15\n")
    assert corner_supplies(header) == (2.375, 1.14)
    header.write_text(".param vdd=1.14\n")
    with pytest.raises(BenchError):
        corner_supplies(header)


# failed runs

def fake_ngspice(folder, log, raw=None):
    """An ngspice on PATH that prints log and, if given, copies raw into place."""
    script = folder / "ngspice"
    copy = f"cp {raw} \"$(basename \"$2\" .sp).raw\"\n" if raw else ""
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{log}\nEND\n{copy}")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{folder}:{os.environ['PATH']}"


@pytest.mark.parametrize("log", [
    "doAnalyses: TRAN:  Timestep too small; time = 2.6e-10",
    "Error: The operating point could not be simulated successfully.",
    "Warning : Nodeset on non-existent node - xel.mep, ignored",
    "tran simulation(s) aborted",
])
def test_a_broken_run_fails(tmp_path, monkeypatch, log):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log))
    with pytest.raises(BenchError):
        simulate(tmp_path, "deser", "title\n.end\n", 1e-9)


def raw_text(columns):
    """An ascii raw file of a transient whose first column is time."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: deser", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'current'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.12e}")
        lines += [f"\t{columns[name][point]:.12e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def write_header(folder, vcc=2.5, vdd=1.2):
    header = folder / "header.spice"
    header.write_text(f"* tt\n.temp 27\n.param vdd={vdd}\n.param vcc={vcc}\n")
    return header


def test_branch_power_of_a_known_current(tmp_path, monkeypatch):
    # 4 mA from vcc and 2 mA from vdd in the averaging window, ten times that before it
    time = np.linspace(0.0, 9e-9, 901)
    settled = time >= 3.9e-9
    columns = {
        "time": time,
        "i(vcc_branch)": np.where(settled, -4e-3, -40e-3),
        "i(vdd_branch)": np.where(settled, -2e-3, -20e-3),
        "i(vcc_chain)": np.full(time.size, -3e-3),
        "i(vdd_chain)": np.full(time.size, -1e-3),
    }
    raw = tmp_path / "known.raw"
    raw.write_text(raw_text(columns))
    header = write_header(tmp_path, vcc=2.375, vdd=1.14)
    monkeypatch.setattr(bench, "stream_swing", lambda *arguments: 0.25)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "Note: Simulation executed from .control section", raw))
    assert branch_power(header, tmp_path / "cells.spice", tmp_path) == pytest.approx(2.375 * 4e-3 + 1.14 * 2e-3)


def test_branch_power_fails_with_its_run(tmp_path, monkeypatch):
    header = write_header(tmp_path)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
    with pytest.raises(BenchError):
        branch_power(header, tmp_path / "cells.spice", tmp_path)


def test_branch_power_fails_on_a_short_run(tmp_path, monkeypatch):
    time = np.linspace(0.0, 3e-9, 31)
    columns = {"time": time, **{f"i({name})": np.full(time.size, -1e-3)
                                for name in ("vcc_branch", "vdd_branch", "vcc_chain", "vdd_chain")}}
    raw = tmp_path / "short.raw"
    raw.write_text(raw_text(columns))
    header = write_header(tmp_path)
    monkeypatch.setattr(bench, "stream_swing", lambda *arguments: 0.25)
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "Note: Simulation executed from .control section", raw))
    with pytest.raises(BenchError, match="stopped"):
        branch_power(header, tmp_path / "cells.spice", tmp_path)


def test_a_run_without_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "Note: Simulation executed from .control section"))
    with pytest.raises(BenchError, match="raw"):
        simulate(tmp_path, "deser", "title\n.end\n", 1e-9)


def test_the_bench_needs_its_corner(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        main()
    assert stop.value.code != 0


# step retry

def stepping_ngspice(folder, raw, stops):
    """An ngspice on PATH that stops with a too small step on the decks named in stops
    and writes raw for every other deck."""
    script = folder / "ngspice"
    cases = "".join(f"{name}) echo 'doAnalyses: TRAN:  Timestep too small; time = 9.745e-10'; exit 1;;\n"
                    for name in stops)
    script.write_text(f"#!/bin/sh\ncase \"$2\" in\n{cases}"
                      f"*) echo 'Note: Simulation executed from .control section'; "
                      f"cp {raw} \"$(basename \"$2\" .sp).raw\";;\nesac\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{folder}:{os.environ['PATH']}"


@pytest.fixture
def bench_raw(tmp_path, monkeypatch):
    """A raw file of clean words over the whole bench run, and the bench's swing run left out."""
    _, words = sent_words(19, offset=60)
    time, clock, outputs = delayed_waves(words, [0.3e-9] * 16)
    assert time[-1] > bench.STOP
    columns = {"time": time, "v(ck250)": clock, **{f"v(q{index})": column for index, column in enumerate(outputs)},
               **{f"i({name})": np.full(time.size, -1e-3) for name in bench.SUPPLIES}}
    raw = tmp_path / "clean.raw"
    raw.write_text(raw_text(columns))
    monkeypatch.setattr(bench, "stream_swing", lambda *arguments: 0.25)
    return raw


def test_a_run_that_goes_through_keeps_its_step(tmp_path, monkeypatch, bench_raw):
    monkeypatch.setenv("PATH", stepping_ngspice(tmp_path, bench_raw, []))
    result = run(write_header(tmp_path), tmp_path / "cells.spice", tmp_path)
    assert result.max_step == bench.MAX_STEP
    assert (result.comparison.errors, result.comparison.bits) == (0, 256)
    assert result.settle == pytest.approx(0.3e-9, abs=1e-12)
    assert not (tmp_path / "deser_retry.sp").exists()


def test_a_step_stop_is_taken_again_at_the_shorter_step(tmp_path, monkeypatch, bench_raw):
    monkeypatch.setenv("PATH", stepping_ngspice(tmp_path, bench_raw, ["deser.sp"]))
    result = run(write_header(tmp_path), tmp_path / "cells.spice", tmp_path)
    assert result.max_step == bench.RETRY_MAX_STEP == 4e-12
    assert "tran 4p " in (tmp_path / "deser_retry.sp").read_text()
    assert "Timestep too small" in (tmp_path / "deser.log").read_text()
    assert (result.comparison.errors, result.comparison.bits) == (0, 256)


def test_a_second_step_stop_fails(tmp_path, monkeypatch, bench_raw):
    monkeypatch.setenv("PATH", stepping_ngspice(tmp_path, bench_raw, ["deser.sp", "deser_retry.sp"]))
    with pytest.raises(StepError):
        run(write_header(tmp_path), tmp_path / "cells.spice", tmp_path)


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "stream_swing", lambda *arguments: 0.25)
    log = "Error: The operating point could not be simulated successfully."
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log))
    with pytest.raises(BenchError) as failure:
        run(write_header(tmp_path), tmp_path / "cells.spice", tmp_path)
    assert not isinstance(failure.value, StepError)
    assert not (tmp_path / "deser_retry.sp").exists()
