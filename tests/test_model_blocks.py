import shutil
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks as blocks  # noqa: E402
from model.parameters import BANDS, OFFSET_CODES, RING_FINE_POINTS  # noqa: E402


class FakePlot(dict):
    def __getitem__(self, key):
        return dict.__getitem__(self, key.lower())


def ring_wave(frequencies, durations, step=0.5e-12):
    """A unit sine whose frequency steps between segments, phase continuous."""
    time_s = np.arange(0, sum(durations), step)
    frequency = np.select([time_s < end for end in np.cumsum(durations)], frequencies, frequencies[-1])
    phase = np.cumsum(frequency) * step * 2 * np.pi
    return time_s, np.sin(phase - np.pi / 2 + 0.3)


def edges_with_step(period_before, period_after, step_time, delay, count=60):
    edges, now = [], 0.013e-9
    for _ in range(count):
        edges.append(now)
        now += period_before if now < step_time + delay else period_after
    edges = np.array(edges)
    # exact equivalent step: the edge after the change lands where the two lines cross
    return edges


# AC transfer

def test_transfer_gives_the_ratio_of_differentials():
    freq = blocks.FREQ_HZ
    reference = 0.5 * np.exp(-1j * freq / 1e10)
    plot = FakePlot({"v(ap)": 3 * reference, "v(an)": -3 * reference, "v(rp)": reference, "v(rn)": -reference,
                     "frequency": freq + 0j})
    result = blocks.transfer(plot, ("ap", "an"), ("rp", "rn"))
    assert np.allclose(result, 3)
    swapped = blocks.transfer(plot, ("an", "ap"), ("rp", "rn"))
    assert np.allclose(swapped, -3)
    assert blocks.on_grid(plot).size == 500


def test_transfer_without_reference_signal_fails():
    plot = FakePlot({"v(ap)": np.ones(3), "v(an)": np.zeros(3), "v(rp)": np.zeros(3), "v(rn)": np.zeros(3)})
    with pytest.raises(blocks.BlockError):
        blocks.transfer(plot, ("ap", "an"), ("rp", "rn"))


def test_sweep_off_the_grid_fails():
    plot = FakePlot({"frequency": np.linspace(1e8, 5e10, 499) + 0j})
    with pytest.raises(blocks.BlockError):
        blocks.on_grid(plot)
    plot = FakePlot({"frequency": blocks.FREQ_HZ * 1.01 + 0j})
    with pytest.raises(blocks.BlockError):
        blocks.on_grid(plot)


# waveforms

def test_ring_frequency_of_a_known_sine():
    time_s, wave = ring_wave([8e9], [2e-9])
    assert blocks.ring_frequency(time_s, wave, 0.5e-9, 2e-9) == pytest.approx(8e9, rel=1e-5)
    time_s, wave = ring_wave([4e9, 7.5e9], [1e-9, 1.5e-9])
    assert blocks.ring_frequency(time_s, wave, 1e-9, 2.5e-9) == pytest.approx(7.5e9, rel=1e-5)


def test_ring_frequency_fails_without_oscillation_or_while_moving():
    time_s = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.ring_frequency(time_s, np.full(time_s.size, 0.1), 0, 2e-9)
    time_s, wave = ring_wave([7e9, 8e9], [1.8e-9, 0.2e-9])
    with pytest.raises(blocks.BlockError):
        blocks.ring_frequency(time_s, wave, 0, 2e-9)


def test_crossings_of_a_known_sine():
    time_s = np.arange(0, 1e-9, 0.1e-12)
    wave = np.sin(2 * np.pi * 5e9 * time_s - 0.5)
    rising = blocks.crossings(time_s, wave)
    falling = blocks.crossings(time_s, wave, rising=False)
    assert rising[:2] == pytest.approx([0.5 / (2 * np.pi * 5e9), 0.5 / (2 * np.pi * 5e9) + 0.2e-9], abs=1e-15)
    assert falling[0] == pytest.approx(rising[0] + 0.1e-9, abs=1e-15)


def test_crossings_of_a_garbled_wave_fail():
    time_s = np.arange(0, 1e-9, 1e-12)
    wave = np.sin(2 * np.pi * 5e9 * time_s)
    wave[300] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.crossings(time_s, wave)
    with pytest.raises(blocks.BlockError):
        blocks.crossings(time_s, wave[:-5])


def test_step_delay_of_a_known_frequency_step():
    # the ring slows by 0.6 % at 200 ps after a step at 1 ns
    period = 125e-12
    moment = 1.2e-9
    edges = np.arange(0, 2e-9, period)
    edges = np.where(edges > moment, moment + (edges - moment) * 1.006, edges)
    delay, change = blocks.step_delay(edges, 1e-9, (-0.45e-9, 0), (0.3e-9, 0.8e-9))
    assert delay == pytest.approx(0.2e-9, abs=0.2e-12)
    assert change == pytest.approx(1 / 1.006 - 1, rel=1e-6)

    # the same delay when it speeds up
    edges = np.arange(0, 2e-9, period)
    edges = np.where(edges > moment, moment + (edges - moment) / 1.006, edges)
    delay, change = blocks.step_delay(edges, 1e-9, (-0.45e-9, 0), (0.3e-9, 0.8e-9))
    assert delay == pytest.approx(0.2e-9, abs=0.2e-12)
    assert change == pytest.approx(0.006, rel=1e-6)


def test_step_delay_fails_without_a_change_or_edges():
    edges = np.arange(0, 2e-9, 125e-12)
    with pytest.raises(blocks.BlockError):
        blocks.step_delay(edges, 1e-9, (-0.45e-9, 0), (0.3e-9, 0.8e-9))
    with pytest.raises(blocks.BlockError):
        blocks.step_delay(edges[:9], 1e-9, (-0.45e-9, 0), (0.3e-9, 0.8e-9))


def test_decision_delays_from_the_edge_that_takes_the_transition():
    clock = np.arange(0, 3e-9, 62.5e-12)
    transitions = np.array([0.51e-9, 1.2e-9, 1.87e-9])
    # each output rises 180 ps after the first clock edge after its transition
    outputs = [np.array([0.5625e-9 + 180e-12, 1.875e-9 + 180e-12]), np.array([1.25e-9 + 180e-12])]
    delay, used = blocks.decision_delays(transitions, clock, outputs)
    assert delay == pytest.approx(180e-12)
    assert used == 3


def test_decision_delays_skip_a_transition_at_a_clock_edge():
    clock = np.arange(0, 3e-9, 62.5e-12)
    # 5 ps before an edge: the sampler may take it at that edge or the next
    transitions = np.array([1.245e-9, 0.51e-9])
    outputs = [np.array([1.3125e-9 + 150e-12, 0.5625e-9 + 200e-12])]
    delay, used = blocks.decision_delays(transitions, clock, outputs)
    assert (delay, used) == (pytest.approx(175e-12), 2)


def test_decision_delays_without_outputs_fail():
    clock = np.arange(0, 3e-9, 62.5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.decision_delays(np.array([0.51e-9]), clock, [np.array([])])


# sampler threshold

def latch(x, threshold, gains=(2, 3, 12, 50, 200, 800, 3000, 10000)):
    return np.clip(np.array(gains) * (x - threshold), -0.19, 0.19)


@pytest.mark.parametrize("gain", [1.0, 0.1, 0.002])
@pytest.mark.parametrize("threshold", [-93.5e-3, -5.04e-3, 0.04e-3, 75.9e-3])
def test_threshold_search_converges_from_a_guess(threshold, gain):
    readings = []
    guess = threshold + 7e-3
    inputs = (guess - 1e-3, guess + 1e-3)
    for round_index in range(blocks.SEARCH_ROUNDS):
        readings += [(x, latch(x, threshold, gains=np.array((2, 3, 12, 50, 200, 800, 3000, 10000)) * gain))
                     for x in inputs]
        found, inputs = blocks.threshold_search(readings, 2e-4 / 4 ** round_index)
        if found is not None:
            break
    assert found == pytest.approx(threshold, abs=2e-6)


def test_zero_of_needs_a_linear_bracket_in_either_order():
    points = [(1e-3, -0.004), (1.2e-3, 0.006)]
    assert blocks.zero_of(points) == pytest.approx(1.08e-3)
    assert blocks.zero_of(points[::-1]) == pytest.approx(1.08e-3)
    assert blocks.zero_of([(1e-3, -0.004), (1.2e-3, 0.15)]) is None
    assert blocks.zero_of([(1e-3, 0.004), (1.2e-3, 0.006)]) is None
    # a weak slope counts only across a narrow bracket
    assert blocks.zero_of([(1e-3, -0.0004), (1.2e-3, 0.0012)]) is None
    assert blocks.zero_of([(1e-3, -0.0001), (1.01e-3, 0.0003)]) == pytest.approx(1.0025e-3)


def dac(value, step=5.05e-3, compression=0.0035, zero=0.04e-3, negative_scale=1.01):
    """Threshold of a DAC whose step shrinks with the magnitude, as the simulated one does."""
    magnitude = abs(value)
    level = step * magnitude * (1 - compression * magnitude)
    return zero + (level if value >= 0 else -negative_scale * level)


def test_offset_table_passes_the_measured_codes_in_sign_and_magnitude_order():
    measured = {sign * magnitude: dac(sign * magnitude) for magnitude in blocks.OFFSET_MEASURED for sign in (-1, 1)}
    table = blocks.offset_table(measured)
    assert table.shape == (2 * OFFSET_CODES + 1,)
    for value in (-20, -16, -1, 0, 1, 8, 20):
        assert table[OFFSET_CODES + value] == pytest.approx(measured[value], abs=1e-9)
    # -1 is sign 1 with magnitude 1, well below zero and not magnitude 31 or a two's-complement slip
    assert table[OFFSET_CODES - 1] == pytest.approx(0.04e-3 - 1.01 * 5.05e-3 * (1 - 0.0035), abs=1e-9)
    assert np.all(np.diff(table) > 0)


def test_offset_table_reads_between_codes_closely():
    measured = {sign * magnitude: dac(sign * magnitude) for magnitude in blocks.OFFSET_MEASURED for sign in (-1, 1)}
    table = blocks.offset_table(measured)
    for value in (-13, -5, 3, 12, 19):
        assert table[OFFSET_CODES + value] == pytest.approx(dac(value), abs=0.05e-3)
    linear = {code: 5e-3 * code for code in measured}
    assert blocks.offset_table(linear)[OFFSET_CODES + 13] == pytest.approx(65e-3, abs=1e-9)


def test_bit_sum_adds_the_bits_of_a_code():
    measured = {sign * magnitude: dac(sign * magnitude) for magnitude in blocks.OFFSET_MEASURED for sign in (-1, 1)}
    expected = measured[0] + (measured[-16] - measured[0]) + (measured[-4] - measured[0])
    assert blocks.bit_sum(measured, -20) == pytest.approx(expected)
    assert blocks.bit_sum(measured, -20) < measured[-20]


def test_offset_table_without_the_end_codes_fails():
    measured = {sign * magnitude: dac(sign * magnitude) for magnitude in (0, 1, 2, 4, 8, 16) for sign in (-1, 1)}
    with pytest.raises(blocks.BlockError):
        blocks.offset_table(measured)
    with pytest.raises(blocks.BlockError):
        blocks.offset_table({0: 0.0, 1: 5e-3, -1: -5e-3, 20: 0.1, -20: -0.1})


# aperture

def test_equivalent_width_of_known_windows():
    offsets = np.arange(-40, 20.5, 0.5) * 1e-12
    box = np.where(np.abs(offsets + 5e-12) <= 5e-12, 2.0, 0.0)
    width, centre = blocks.equivalent_width(offsets, box)
    assert width == pytest.approx(10e-12, rel=0.06)
    assert centre == pytest.approx(-5e-12, abs=0.1e-12)
    triangle = np.clip(1 - np.abs(offsets) / 8e-12, 0, None)
    assert blocks.equivalent_width(offsets, triangle)[0] == pytest.approx(8e-12, rel=0.01)
    # the peak is the larger of two bumps, whichever comes first
    two = np.exp(-((offsets + 20e-12) / 3e-12) ** 2) + 2 * np.exp(-((offsets - 5e-12) / 3e-12) ** 2)
    assert blocks.equivalent_width(offsets, two)[0] == pytest.approx(1.5 * 3e-12 * np.sqrt(np.pi), rel=0.01)
    assert blocks.equivalent_width(offsets, two[::-1])[0] == pytest.approx(1.5 * 3e-12 * np.sqrt(np.pi), rel=0.01)


def test_equivalent_width_fails_on_a_scan_that_misses_the_window():
    offsets = np.arange(-10, 10.5, 0.5) * 1e-12
    with pytest.raises(blocks.BlockError):
        blocks.equivalent_width(offsets, np.exp(offsets / 5e-12))
    with pytest.raises(blocks.BlockError):
        blocks.equivalent_width(offsets, np.full(offsets.size, np.nan))
    with pytest.raises(blocks.BlockError):
        blocks.equivalent_width(offsets[:3], np.ones(3))


# ring table

def test_ring_table_through_a_power_law():
    current = {(band, fine): 20e-6 * 1.0185 ** band * (1 + 0.04 * fine / 63) for band in range(BANDS) for fine in range(64)}
    samples = []
    for rng, scale in ((0, 1.0), (1, 1.3)):
        for code in blocks.sample_codes(current, rng):
            samples.append((code, scale * 8e9 * (current[code[1:]] / 30e-6) ** 0.7))
    table = blocks.ring_table(current, samples)
    assert table.shape == (2, BANDS, len(RING_FINE_POINTS))
    expected = 8e9 * (current[(17, 63)] / 30e-6) ** 0.7
    assert table[0, 17, 2] == pytest.approx(expected, rel=1e-9)
    assert table[1, 17, 2] == pytest.approx(1.3 * expected, rel=1e-9)


def test_ring_table_fails_on_a_falling_curve():
    current = {(band, fine): 20e-6 * 1.0185 ** band * (1 + 0.04 * fine / 63) for band in range(BANDS) for fine in range(64)}
    samples = [(code, 9e9 - 1e8 * index) for rng in (0, 1)
               for index, code in enumerate(blocks.sample_codes(current, rng))]
    with pytest.raises(blocks.BlockError):
        blocks.ring_table(current, samples)


def test_point_stop_covers_the_periods_of_a_slow_guess():
    # a code at twice the current of a 4 GHz point is guessed at 4 * 2 ** 0.9 GHz
    stop = blocks.point_stop(200e-6, 100e-6, 4e9)
    assert stop == pytest.approx(blocks.POINT_START + blocks.POINT_PERIODS / (4e9 * 2 ** blocks.GUESS_EXPONENT))
    assert blocks.point_stop(100e-6, 100e-6, 40e9) == blocks.POINT_STOP_MIN


def test_target_code_and_table_frequency():
    table = np.zeros((2, BANDS, 3))
    for rng in range(2):
        for band in range(BANDS):
            low = (5e9 if rng == 0 else 8.5e9) * 1.0185 ** band
            table[rng, band] = [low, low * 1.02, low * 1.04]
    code = blocks.target_code(table)
    assert code[0] == 0
    assert blocks.table_frequency(table, code) == pytest.approx(8e9, rel=0.002)
    assert blocks.table_frequency(table, (1, 3, 32)) == pytest.approx(8.5e9 * 1.0185 ** 3 * 1.02)
    with pytest.raises(blocks.BlockError):
        blocks.target_code(table, 40e9)


def test_codes_of_takes_objects_and_mappings():
    class Codes:
        range, band, fine = 1, 12, 40
    assert blocks.codes_of(Codes()) == (1, 12, 40)
    assert blocks.codes_of({"range": 0, "band": 31, "fine": 63}) == (0, 31, 63)
    with pytest.raises(blocks.BlockError):
        blocks.codes_of({"range": 0, "band": 32, "fine": 0})
    with pytest.raises(blocks.BlockError):
        blocks.codes_of({"band": 3, "fine": 0})


# decks and logs

def test_channel_loses_only_its_delay_lines():
    text = blocks.channel_text("board")
    assert not any(line.lower().startswith("t") for line in text.splitlines())
    assert "vtp p20 outp 0" in text and "vtn n20 outn 0" in text
    assert text.count("\n") == (ROOT / "spice" / "channel" / "board.sp").read_text().count("\n")


class OperatingPoint:
    def __init__(self, variables):
        self.variables = {name: np.array([value]) for name, value in variables.items()}


def test_node_voltages_keep_nets_and_drop_device_nodes():
    plot = OperatingPoint({"v(xbuf.midp)": 2.487, "v(q.xbuf.xcore.xq11.qnpn13g2#collci)": 2.1, "i(vsense_ib2)": 1e-4,
                           "v(samplep)": 2.486})
    assert blocks.node_voltages(plot) == {"xbuf.midp": 2.487, "samplep": 2.486}
    with pytest.raises(blocks.BlockError):
        blocks.node_voltages(OperatingPoint({"v(samplep)": np.nan}))


LANE_LINES = ["xbuf c2p c2n samplep samplen ib2 ib3 vcc vss buffer",
              "xsd0 samplep samplen ckip ckin d0p d0n offip offin ib4 vcc vss sampler",
              "xsd1 samplep samplen ckin ckip d1p d1n offbp offbn ib5 vcc vss sampler"]
DECK_LINES = [line.replace("ckip ckin", "cktrack ckhold").replace("ckin ckip", "cktrack ckhold") for line in LANE_LINES]
FRONT_VALUES = {"xbuf.midp": 2.49, "xbuf.xcore.xq11.t": 0.01, "xsd0.mp": 2.30, "xsd1.mp": 2.05, "d0p": 2.52,
                "d1p": 2.11, "ckip": 1.25, "ckin": 1.55, "ib2_in": 1.24, "ib2": 1.3, "ib4_in": 0.45, "ib5_in": 0.47,
                "vcc": 2.625, "samplep": 2.486}


def test_start_values_take_a_tracking_sampler_for_a_holding_one():
    start = blocks.start_values(LANE_LINES, DECK_LINES, FRONT_VALUES)
    assert start["xsd0.mp"] == 2.30 and start["xsd1.mp"] == 2.30
    assert start["d1p"] == 2.52 and start["ib5"] == 0.45
    assert start["xbuf.xcore.xq11.t"] == 0.01 and start["xbuf.midp"] == 2.49
    assert start["ib2"] == 1.24 and start["cktrack"] == 1.25 and start["ckhold"] == 1.55
    assert "vcc" not in start and "ckip" not in start


def test_start_values_fail_on_a_missing_block_or_other_instances():
    without_buffer = {key: value for key, value in FRONT_VALUES.items() if not key.startswith("xbuf.")}
    with pytest.raises(blocks.BlockError):
        blocks.start_values(LANE_LINES, DECK_LINES, without_buffer)
    with pytest.raises(blocks.BlockError):
        blocks.start_values(LANE_LINES, DECK_LINES[::-1], FRONT_VALUES)
    with pytest.raises(blocks.BlockError):
        blocks.start_values(LANE_LINES[:1], DECK_LINES[:1], FRONT_VALUES)


def test_logged_reads_one_value_and_fails_otherwise():
    text = "ctle_output_cm = 2.3382\nother = 1\n"
    assert blocks.logged(text, "ctle_output_cm") == pytest.approx(2.3382)
    for bad in ("", "ctle_output_cm = nan\n", "ctle_output_cm = 2.1e\n", text + text):
        with pytest.raises(blocks.BlockError):
            blocks.logged(bad, "ctle_output_cm")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_failed_simulation_raises(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.ngspice(tmp_path, "broken", ["broken deck", "r1 a 0 1k", "xnothing a b nosuchcell",
                                            ".control", "op", ".endc", ".end"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_runs_from_threads_each_in_its_own_folder(tmp_path):
    deck = ["divider", "v1 a 0 dc 1", "r1 a b 1k", "r2 b 0 1k", ".control", "set num_threads=1", "op",
            "print v(b)", ".endc", ".end"]
    texts = blocks.side_by_side([lambda name=name: blocks.ngspice(tmp_path, name, deck) for name in ("one", "two")])
    assert all("v(b) = 5.0" in text for text in texts)
    assert (tmp_path / "one" / "one.log").is_file() and (tmp_path / "two" / "two.log").is_file()
    assert {"one", "two"} <= set(blocks.CPU_SECONDS)


def test_rounded_keeps_six_significant_digits():
    values = np.array([8.123456789e9, -3.14159265e-3, 0.0])
    assert np.allclose(blocks.rounded(values), [8.12346e9, -3.14159e-3, 0.0], rtol=1e-12)
    complex_values = blocks.rounded({"board": np.array([1.23456789 + 9.87654321j])})
    assert complex_values["board"][0] == pytest.approx(1.23457 + 9.87654j)


# ring decks without an operating point

OP_FAILED_LOG = """Warning: singular matrix:  check node q.xpd.xqoe5.qnpn13g2#base
Warning: source stepping failed
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""


def test_operating_point_failure_is_told_from_other_failures():
    assert blocks.operating_point_failed(OP_FAILED_LOG)
    assert blocks.operating_point_failed("note\nError: The operating point could not be simulated successfully.\n")
    for other in ("", "Error: no such vector v(ringip)\n", "doAnalyses: TRAN:  Timestep too small\n",
                  "Warning: singular matrix:  check node n.xbias.xp3c.nsg13_hv_pmos#SI\n"):
        assert not blocks.operating_point_failed(other)


def fake_ngspice(logs):
    """An ngspice stand-in that writes the next log and fails where it holds an error."""
    runs = []

    def run(folder, name, lines):
        runs.append(lines)
        text = logs[len(runs) - 1]
        place = Path(folder) / name
        place.mkdir(exist_ok=True)
        (place / f"{name}.log").write_text(text)
        if "Error" in text:
            raise blocks.BlockError(f"ngspice failed on {name}")
        return text
    return run, runs


OPTRAN_FAILED_LOG = """Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""
OP, OPTRAN, RAMP = blocks.STARTS


@pytest.mark.parametrize("logs, given, expected", [
    (["ok\n"], OP, [OP]),
    ([OP_FAILED_LOG, "ok\n"], OP, [OP, OPTRAN]),
    ([OP_FAILED_LOG, OPTRAN_FAILED_LOG, "ok\n"], OP, [OP, OPTRAN, RAMP]),
    (["ok\n"], OPTRAN, [OPTRAN]),
    ([OPTRAN_FAILED_LOG, "ok\n"], OPTRAN, [OPTRAN, RAMP]),
    (["ok\n"], RAMP, [RAMP]),
])
def test_ring_ngspice_moves_on_only_where_the_operating_point_fails(tmp_path, monkeypatch, logs, given, expected):
    run, runs = fake_ngspice(logs)
    monkeypatch.setattr(blocks, "ngspice", run)
    assert blocks.ring_ngspice(tmp_path, "ring_first", lambda start: [start], start=given) == expected[-1]
    assert runs == [[value] for value in expected]


@pytest.mark.parametrize("logs, given", [
    (["Error: no such vector v(ringip)\n"], OP),
    ([OP_FAILED_LOG, OPTRAN_FAILED_LOG, OPTRAN_FAILED_LOG], OP),
    ([OPTRAN_FAILED_LOG, "Error: no such vector v(ringip)\n"], OPTRAN),
    (["Error: Transient op failed, timestep too small\n"], RAMP),
])
def test_ring_ngspice_raises_on_other_failures_and_a_failed_ramp(tmp_path, monkeypatch, logs, given):
    run, runs = fake_ngspice(logs)
    monkeypatch.setattr(blocks, "ngspice", run)
    with pytest.raises(blocks.BlockError):
        blocks.ring_ngspice(tmp_path, "ring_first", lambda start: [start], start=given)
    assert len(runs) == len(logs)


def test_only_the_ramp_shifts_the_run_and_uses_initial_conditions():
    for start in (OP, OPTRAN):
        assert blocks.tran_line(1.6e-9, start) == f"tran {blocks.RING_STEP} 1.6e-09 0 {blocks.RING_STEP}"
    ramped = blocks.tran_line(1.6e-9, RAMP).split()
    assert float(ramped[2]) == pytest.approx(blocks.RAMP_START + 1.6e-9)
    assert ramped[-1] == "uic"
    assert blocks.RAMP_START > blocks.osc.RAMP


def test_ring_deck_of_each_start(monkeypatch):
    monkeypatch.setattr(blocks.osc, "clock_instances", lambda lane, netlist: [])
    netlist = ROOT / "spice" / "ring_osc.sp"
    decks = {start: blocks.point_deck("header.spice", netlist, "ring", [("sample", (0, 3, 32), 0, 0)], "ring_first",
                                      [1e-9], start) for start in blocks.STARTS}
    optran = [line for line in decks[OPTRAN] if line.startswith("optran")]
    assert optran == [f"optran 0 0 0 {blocks.OPTRAN_STEP:.6g} {blocks.OPTRAN_STOP:.6g} 0"]
    assert not any(line.startswith("optran") for line in decks[OP] + decks[RAMP])
    assert any(line.startswith("ikick") for line in decks[OPTRAN])
    assert ".ic v(ringqp)=0.05 v(ringqn)=0" in decks[RAMP]
    assert [line for line in decks[RAMP] if line.startswith("tran")][0].endswith("uic")


# parallel runs

def test_split_keeps_order_and_evens_the_runs():
    parts = blocks.split(range(7), 3)
    assert parts == [[0, 1, 2], [3, 4], [5, 6]]
    assert blocks.joined(parts, 7) == list(range(7))
    assert blocks.split("ab", 5) == [["a"], ["b"]]
    for items, count in (([], 2), ([1, 2], 0)):
        with pytest.raises(blocks.BlockError):
            blocks.split(items, count)


def test_joined_fails_on_a_missing_or_extra_result():
    with pytest.raises(blocks.BlockError):
        blocks.joined([[1, 2], [3]], 4)
    with pytest.raises(blocks.BlockError):
        blocks.joined([[1, 2], [3, 4, 5]], 4)


def test_slots_hold_the_limit():
    slots = blocks.Slots(2)
    lock = threading.Lock()
    inside, most = [0], [0]

    def run():
        with slots.held():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.02)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
    with pytest.raises(blocks.BlockError):
        blocks.Slots(0)


def test_slots_start_the_lower_rank_first():
    slots = blocks.Slots(1)
    started = []

    def run(rank):
        with slots.ranked(rank), slots.held():
            started.append(rank)

    with slots.held():
        threads = []
        for rank in (2, 0, 1):
            threads.append(threading.Thread(target=run, args=(rank,)))
            threads[-1].start()
            time.sleep(0.05)
    for thread in threads:
        thread.join()
    assert started == [0, 1, 2]


def test_side_by_side_keeps_order_and_raises_the_first_real_failure(monkeypatch):
    monkeypatch.setattr(blocks, "SLOTS", blocks.Slots(2))
    assert blocks.side_by_side([lambda: 1, lambda: 2, lambda: 3]) == [1, 2, 3]

    def broken():
        raise blocks.BlockError("the deck failed")

    def late():
        time.sleep(0.1)
        with blocks.SLOTS.held():
            return "ran"

    with pytest.raises(blocks.BlockError, match="the deck failed"):
        blocks.side_by_side([late, broken])
    with pytest.raises(blocks.Abandoned):
        with blocks.SLOTS.held():
            pass


def test_sampler_tests_come_back_in_order_from_every_part(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "SLOTS", blocks.Slots(3))
    names = []

    def fake_run(folder, header, netlist, currents, name, tests, stop, max_step):
        names.append(name)
        return [code for code, _ in tests]

    monkeypatch.setattr(blocks, "sampler_run", fake_run)
    tests = [(code, []) for code in range(11)]
    assert blocks.sampler_tests(tmp_path, "h", "n", {}, "threshold0", tests, 1e-9) == list(range(11))
    assert sorted(names) == ["threshold0_part0", "threshold0_part1", "threshold0_part2"]
    assert blocks.sampler_tests(tmp_path, "h", "n", {}, "aperture_edge", tests[:1], 1e-9) == [0]

    monkeypatch.setattr(blocks, "sampler_run", lambda *arguments: [0])
    with pytest.raises(blocks.BlockError):
        blocks.sampler_tests(tmp_path, "h", "n", {}, "threshold1", tests, 1e-9)


def test_front_gains_put_every_code_in_place():
    rows = {code: np.full(3, code + 0j) for code in range(blocks.CTLE_CODES)}
    runs = []
    for channel in blocks.CHANNELS:
        for codes in blocks.split(range(blocks.CTLE_CODES), blocks.FRONT_GROUPS)[::-1]:
            runs.append((channel, {"gains": {code: rows[code] for code in codes}}))
    gains = blocks.front_gains(runs)
    assert gains[blocks.CHANNELS[1]].shape == (blocks.CTLE_CODES, 3)
    assert np.all(gains[blocks.CHANNELS[0]][:, 0].real == np.arange(blocks.CTLE_CODES))
    with pytest.raises(blocks.BlockError):
        blocks.front_gains(runs[1:])
    with pytest.raises(blocks.BlockError):
        blocks.front_gains(runs + runs[:1])


# tables at other temperatures and supplies

def power_law_table(exponent=0.7):
    current = {(band, fine): 20e-6 * 1.0185 ** band * (1 + 0.04 * fine / 63) for band in range(BANDS)
               for fine in range(64)}
    samples = []
    for rng, scale in ((0, 1.0), (1, 1.3)):
        for code in blocks.sample_codes(current, rng):
            samples.append((code, scale * 8e9 * (current[code[1:]] / 30e-6) ** exponent))
    return current, samples, blocks.ring_table(current, samples)


def test_drift_table_moves_with_the_dac_along_the_slope():
    current, samples, table = power_law_table()
    moved = {code: 1.1 * value for code, value in current.items()}
    ratio = 1.1 ** 0.7
    result = blocks.drift_table(table, current, moved, samples, {(0, 31, 63): ratio, (1, 0, 32): ratio})
    assert result == pytest.approx(table * ratio, rel=1e-9)


def test_drift_table_moves_each_range_by_its_own_anchor():
    current, samples, table = power_law_table()
    result = blocks.drift_table(table, current, current, samples, {(0, 31, 63): 1.05, (1, 0, 32): 0.98})
    assert result[0] == pytest.approx(1.05 * table[0], rel=1e-9)
    assert result[1] == pytest.approx(0.98 * table[1], rel=1e-9)


def test_drift_table_runs_between_two_anchors_of_a_range_and_flat_beyond():
    current, samples, table = power_law_table()
    anchors = {(0, 8, 32): 1.02, (0, 24, 32): 1.10, (1, 0, 32): 1.0}
    result = blocks.drift_table(table, current, current, samples, anchors)
    middle = RING_FINE_POINTS.index(32)
    assert result[0, 8, middle] == pytest.approx(1.02 * table[0, 8, middle], rel=1e-9)
    assert result[0, 24, middle] == pytest.approx(1.10 * table[0, 24, middle], rel=1e-9)
    # halfway in log current, halfway in log ratio
    assert result[0, 16, middle] / table[0, 16, middle] == pytest.approx(np.sqrt(1.02 * 1.10), rel=1e-6)
    assert result[0, 0, 0] == pytest.approx(1.02 * table[0, 0, 0], rel=1e-9)
    assert result[0, 31, -1] == pytest.approx(1.10 * table[0, 31, -1], rel=1e-9)


def test_drift_table_fails_without_an_anchor_or_moved_codes():
    current, samples, table = power_law_table()
    with pytest.raises(blocks.BlockError):
        blocks.drift_table(table, current, current, samples, {(0, 31, 63): 1.0})
    partial = {code: value for code, value in current.items() if code[0] != 5}
    with pytest.raises(blocks.BlockError):
        blocks.drift_table(table, current, partial, samples, {(0, 31, 63): 1.0, (1, 0, 32): 1.0})


def test_anchor_codes_hold_the_8_ghz_code_once():
    assert blocks.anchor_codes((0, 21, 35)) == ((0, 21, 35), (0, 31, 63), (1, 0, 32))
    assert blocks.anchor_codes((1, 0, 32)) == ((1, 0, 32), (0, 31, 63))


HEADER = "* tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n.param vcc=2.5\n.param lscale=1.0\n"


def test_moved_header_sets_temperature_and_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    assert blocks.header_supplies(header) == (1.2, 2.5)
    moved = blocks.moved_header(header, -40.0, tmp_path / "drift", (1.14, 2.375))
    assert blocks.header_temperature(moved) == -40.0
    assert blocks.header_supplies(moved) == (1.14, 2.375)
    assert ".param lscale=1.0" in moved.read_text()
    kept = blocks.moved_header(header, 105.0, tmp_path / "drift")
    assert blocks.header_supplies(kept) == (1.2, 2.5) and kept != moved


@pytest.mark.parametrize("text", [HEADER.replace(".param vdd=1.2\n", ""),
                                  HEADER + ".param vcc=2.6\n",
                                  HEADER.replace("vcc=2.5", "vcc=high")])
def test_header_supplies_fail_on_a_missing_repeated_or_garbled_supply(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.header_supplies(header)
