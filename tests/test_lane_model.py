import json
from pathlib import Path

import numpy as np
import pytest

from model import transmitter
from model.lane import Codes, Lane, _sample, ring_frequency
from model.parameters import ParameterError, load, save
from model.pulse import PHASES, SPAN_UI, TAIL_UI
from tests.cases.synthetic_lane import DRIFT_C, TEMPERATURE_C, codes_for, synthetic_parameters

TARGET_HZ = 8e9
CLK_REF = 8e-9
TT_SET = Path(__file__).parent / "cases" / "model_parameters_tt.json"


@pytest.fixture(scope="module")
def parameters():
    return synthetic_parameters()


@pytest.fixture(scope="module")
def centred(parameters):
    return codes_for(parameters, TARGET_HZ, ctle=8)


def branches(word):
    return [(word >> (16 * branch)) & 0xFFFF for branch in range(4)]


def stream(words):
    """Time-ordered bits of data_250 words: each 4 GBd period gives branch 1, 0, 3, 2 in turn."""
    bits = []
    for word in words:
        fields = branches(word)
        for m in range(16):
            bits += [(fields[branch] >> m) & 1 for branch in (1, 0, 3, 2)]
    return np.array(bits, dtype=np.uint8)


def run(lane, codes, chunks):
    edges, words, early, late = [], [], 0, 0
    for _ in range(chunks):
        start = lane.time_s
        chunk = lane.advance(codes, CLK_REF)
        edges += list(chunk.edge_times + start)
        words += chunk.words
        early += chunk.early
        late += chunk.late
    return np.array(edges), words, early, late


def test_words_carry_the_sent_prbs7_in_stream_order(parameters, centred):
    lane = Lane(parameters, seed=3)
    run(lane, centred, 250)
    _, words, _, _ = run(lane, centred, 50)
    bits = stream(words)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    sent = transmitter.prbs7(127)
    assert any(np.array_equal(bits[:127], np.roll(sent, -shift)) for shift in range(127))


def test_words_carry_prbs31(parameters, centred):
    lane = Lane(parameters, pattern="prbs31", seed=4)
    run(lane, centred, 250)
    _, words, _, _ = run(lane, centred, 50)
    bits = stream(words)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])


def test_ib_sampler_feeds_branches_1_and_3(parameters, centred):
    lane = Lane(parameters, seed=5, sampler_offsets_mv=(0.0, 1000.0))
    run(lane, centred, 250)
    _, words, _, _ = run(lane, centred, 20)
    fields = np.array([branches(word) for word in words])
    assert np.all(fields[:, 1] == 0) and np.all(fields[:, 3] == 0)
    assert np.all(fields[:, 0] != 0) and np.all(fields[:, 2] != 0)


def test_pipeline_latency_and_edge_spacing(centred):
    # offset +20 of this set lies beyond the buffer's reach, so the I sampler decides 0 from then on
    parameters = synthetic_parameters()
    parameters.offset_threshold_mv[-1] = 1000.0
    lane = Lane(parameters, seed=6)
    run(lane, centred, 250)
    edges, words, _, _ = run(lane, Codes(**{**centred.__dict__, "offset_i": 20}), 10)
    quiet = [index for index, word in enumerate(words) if branches(word)[0] == 0 and branches(word)[2] == 0]
    assert quiet and quiet[0] in (2, 3)
    assert all(index in quiet for index in range(quiet[0], len(words)))
    spacing = np.diff(edges)
    assert np.allclose(spacing, 32 / TARGET_HZ, rtol=0.01)


@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_loop_locks_and_holds_the_frequency(parameters, offset):
    codes = codes_for(parameters, TARGET_HZ * (1 + offset), ctle=8)
    lane = Lane(parameters, seed=7)
    lane.advance(codes, 1e-6)
    before = lane.errors
    start = lane.time_s
    chunk = lane.advance(codes, 4e-6)
    errors, decisions = np.subtract(lane.errors, before)
    assert decisions > 60000 and errors == 0
    edges = chunk.edge_times + start
    frequency = 32 * (edges.size - 1) / (edges[-1] - edges[0])
    assert frequency / TARGET_HZ - 1 == pytest.approx(0.0, abs=2e-5)


@pytest.mark.parametrize("offset, more", [(0.002, "early"), (-0.002, "late")])
def test_detector_calls_a_fast_ring_early(parameters, offset, more):
    codes = codes_for(parameters, TARGET_HZ * (1 + offset), ctle=8)
    lane = Lane(parameters, seed=8)
    lane.advance(codes, 1e-6)
    _, _, early, late = run(lane, codes, 500)
    counts = {"early": early, "late": late}
    other = "late" if more == "early" else "early"
    assert counts[more] > counts[other] + 50
    assert early + late > 50


def test_ring_frequency_follows_the_table_and_scale(parameters):
    table = parameters.ring_hz.copy()
    table[0, 3] = [6e9, 7e9, 7.5e9]
    parameters = synthetic_parameters()
    parameters.ring_hz = table
    parameters.ring_drift_hz[DRIFT_C.index(TEMPERATURE_C)] = table
    weights = np.polyfit([0, 32, 63], [6e9, 7e9, 7.5e9], 2)
    for fine in (0, 16, 32, 63):
        codes = Codes(range=0, band=3, fine=fine)
        assert ring_frequency(parameters, codes) == pytest.approx(np.polyval(weights, fine))
        assert ring_frequency(parameters, codes, 0.5) == pytest.approx(0.5 * np.polyval(weights, fine))

    # with the proportional path off the ring runs at its table frequency
    parameters.prop_early_fraction = parameters.prop_late_fraction = 0.0
    lane = Lane(parameters, seed=9, ring_scale=1.1)
    codes = Codes(range=0, band=3, fine=16)
    chunk = lane.advance(codes, 50e-9)
    assert np.allclose(np.diff(chunk.edge_times), 32 / (1.1 * np.polyval(weights, 16)), rtol=1e-9)
    assert chunk.ring_hz == pytest.approx(1.1 * np.polyval(weights, 16))


def test_proportional_step_reaches_the_ring(parameters, centred):
    lane = Lane(parameters, seed=10)
    base = ring_frequency(parameters, centred)
    seen = {lane.advance(centred, CLK_REF).ring_hz / base - 1 for _ in range(300)}
    assert {round(value, 6) for value in seen} <= {-0.006, 0.0, 0.006}
    assert {round(value, 6) for value in seen} >= {-0.006, 0.006}


def test_swapped_proportional_path_does_not_lock():
    parameters = synthetic_parameters(prop=(0.006, -0.006))
    codes = codes_for(parameters, TARGET_HZ * 1.001, ctle=8)
    lane = Lane(parameters, seed=7)
    lane.advance(codes, 1e-6)
    _, margins = lane.advance_with_margins(codes, 4e-6)
    assert margins.wrong.mean() > 0.1
    assert np.median(np.abs(margins.phase_ui)) > 0.3


def test_idle_transmitter_gives_noise_decisions(parameters, centred):
    lane = Lane(parameters, pattern="none", seed=11)
    _, words, _, _ = run(lane, centred, 40)
    ones = np.mean([bin(word).count("1") / 64 for word in words[4:]])
    assert 0.3 < ones < 0.7

    # a threshold of one step either way of the noise gives constant decisions
    for offset, word in ((1, 0), (-1, (1 << 64) - 1)):
        lane = Lane(parameters, pattern="none", seed=11)
        codes = Codes(**{**centred.__dict__, "offset_i": offset, "offset_ib": offset})
        _, words, _, _ = run(lane, codes, 20)
        assert set(words[4:]) == {word}


def test_offset_code_moves_the_threshold(parameters, centred):
    lane = Lane(parameters, seed=12)
    thresholds = [lane.thresholds(Codes(**{**centred.__dict__, "offset_i": code}))[0] for code in (-20, -1, 0, 1, 20)]
    limited = [float(lane.limiter(value)) for value in thresholds]
    assert limited == pytest.approx([-0.1, -0.005, 0.0, 0.005, 0.1], abs=1e-4)
    assert lane.thresholds(Codes(**{**centred.__dict__, "offset_ib": 25}))[2] == thresholds[-1]


def test_same_seed_same_run(parameters, centred):
    first = Lane(parameters, seed=13).advance(centred, 100e-9)
    second = Lane(parameters, seed=13).advance(centred, 100e-9)
    other = Lane(parameters, seed=14).advance(centred, 100e-9)
    assert first.words == second.words and np.array_equal(first.edge_times, second.edge_times)
    assert first.words != other.words


@pytest.mark.parametrize("codes", [Codes(band=32), Codes(fine=64), Codes(ctle=-1), Codes(range=2),
                                   Codes(offset_i=32), Codes(offset_ib=-40), Codes(fine=1.5)])
def test_codes_out_of_range_fail(parameters, codes):
    with pytest.raises(ValueError):
        Lane(parameters).advance(codes, CLK_REF)


@pytest.mark.parametrize("options", [dict(channel="backplane"), dict(pattern="prbs15"),
                                     dict(sampler_offsets_mv=(0.0,)), dict(noise_mv_rms=-1.0),
                                     dict(ring_scale=0.0), dict(sinusoidal_jitter=(0.1, 0.0)),
                                     dict(tx_jitter_ps_rms=float("nan"))])
def test_bad_options_fail(parameters, options):
    with pytest.raises(ValueError):
        Lane(parameters, **options)


def test_missing_or_garbled_parameters_fail(tmp_path):
    parameters = synthetic_parameters()
    del parameters.front_gain["package"]
    with pytest.raises(ParameterError):
        Lane(parameters)

    parameters = synthetic_parameters()
    parameters.ring_hz = parameters.ring_hz.copy()
    parameters.ring_hz[1, 4, 2] = np.nan
    with pytest.raises(ParameterError):
        Lane(parameters)

    path = tmp_path / "parameters.json"
    save(synthetic_parameters(), path)
    record = json.loads(path.read_text())
    del record["loop_latency_ui"]
    path.write_text(json.dumps(record))
    with pytest.raises(ParameterError):
        Lane(load(path))
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ParameterError):
        Lane(load(path))


@pytest.mark.parametrize("jitter_ps, sj_ps", [(0.0, 0.0), (2.0, 0.0), (0.0, 2.0), (-3.0, 0.0)])
def test_late_edges_lower_a_rising_ramp(jitter_ps, sj_ps):
    parameters = synthetic_parameters(front=lambda channel, code, freq: np.full(freq.size, 0.25 + 0j),
                                      buffer=lambda freq: np.full(freq.size, 2.0 + 0j),
                                      limit_v=None, aperture_ps=0.0)
    response = Lane(parameters).response(0)
    ui = transmitter.UNIT_INTERVAL
    levels = np.where(np.arange(100) < 60, -1.0, 1.0)
    jitter = np.zeros(100)
    jitter[60] = jitter_ps * 1e-12
    time = 60 * ui + 3e-12
    omega = np.pi / 2 / time
    tail_sums = np.convolve(levels[:-SPAN_UI], response.tail)[:100]
    signal, jitter_part, unit_rms, shifted = _sample(
        time, response.pulse, response.edge, response.start_s, response.step_s, SPAN_UI,
        levels, jitter, 0, np.concatenate([np.zeros(SPAN_UI), tail_sums]), 0, response.tail[0],
        sj_ps * 1e-12, omega, PHASES)
    edge_at = 60 * ui + (jitter_ps + sj_ps) * 1e-12
    assert signal + jitter_part == pytest.approx(0.8 * (time - edge_at) / transmitter.EDGE_TIME, abs=1.5e-3)
    assert unit_rms == pytest.approx(0.8 / transmitter.EDGE_TIME, rel=0.05)
    assert shifted == pytest.approx(time - sj_ps * 1e-12)


def test_long_tail_reaches_the_sampler():
    # A 0.3 GHz pole leaves about 6 % of a bit's response beyond the 24 UI table.
    pole_hz = 0.3e9
    parameters = synthetic_parameters(front=lambda channel, code, freq: 0.5 / (1 + 1j * freq / pole_hz),
                                      buffer=lambda freq: np.full(freq.size, 1.0 + 0j),
                                      limit_v=None, aperture_ps=0.0)
    lane = Lane(parameters, pattern="prbs31", seed=1)
    response = lane.response(0)
    first, last = 1000, 1200
    lane.bits.cover(first - SPAN_UI - TAIL_UI, last + 1)
    sums = lane.tail_sums(response, first, last + 1)
    bits = np.arange(lane.bits.base, last + 2)
    levels = lane.bits.levels[:bits.size]

    ui = transmitter.UNIT_INTERVAL
    edge = transmitter.EDGE_TIME
    tau = 1 / (2 * np.pi * pole_hz)

    def ramp(time):
        time = np.maximum(time, 0.0)
        return time - tau * (1 - np.exp(-time / tau))

    def closed_form(time):
        step = (ramp(time + edge / 2) - ramp(time - edge / 2)) / edge
        later = (ramp(time - ui + edge / 2) - ramp(time - ui - edge / 2)) / edge
        return 0.5 * 0.8 * (step - later)

    for newest, fraction in ((1100, 0.3), (1150, 0.8)):
        time = (newest + fraction) * ui + response.start_s
        expected = np.sum(levels * closed_form(time - bits * ui))
        values = [_sample(time, response.pulse, response.edge, response.start_s, response.step_s, SPAN_UI,
                          lane.bits.levels, np.zeros(lane.bits.levels.size), lane.bits.base, tail, first,
                          response.tail[0], 0.0, 1.0, PHASES)[0] for tail in (sums, np.zeros(sums.size))]
        assert values[0] == pytest.approx(expected, abs=4e-4)
        assert abs(values[1] - expected) > 5e-3


def test_loop_latency_widens_the_dither():
    spreads = {}
    for latency in (7.0, 40.0):
        parameters = synthetic_parameters(latency_ui=latency)
        codes = codes_for(parameters, TARGET_HZ, ctle=8)
        lane = Lane(parameters, seed=1, noise_mv_rms=0.0, tx_jitter_ps_rms=0.0)
        lane.advance(codes, 1e-6)
        _, margins = lane.advance_with_margins(codes, 2e-6)
        spreads[latency] = margins.phase_ui.std()
    assert spreads[40.0] > 3 * spreads[7.0]


def test_measured_tt_fractions_lock_and_swapped_ones_do_not():
    parameters = load(TT_SET)
    assert parameters.prop_early_fraction < 0 < parameters.prop_late_fraction
    codes = codes_for(parameters, TARGET_HZ, ctle=8)
    lane = Lane(parameters, seed=1)
    lane.advance(codes, 1e-6)
    before = lane.errors
    start = lane.time_s
    chunk = lane.advance(codes, 2e-6)
    errors, decisions = np.subtract(lane.errors, before)
    assert errors == 0 and decisions > 30000
    edges = chunk.edge_times + start
    assert 32 * (edges.size - 1) / (edges[-1] - edges[0]) / TARGET_HZ - 1 == pytest.approx(0.0, abs=2e-5)

    parameters.prop_early_fraction, parameters.prop_late_fraction = (parameters.prop_late_fraction,
                                                                     parameters.prop_early_fraction)
    lane = Lane(parameters, seed=1)
    lane.advance(codes, 1e-6)
    _, margins = lane.advance_with_margins(codes, 2e-6)
    assert margins.wrong.mean() > 0.1


def test_ring_frequency_between_die_temperatures(parameters):
    codes = Codes(range=0, band=12, fine=40)
    corner = ring_frequency(parameters, codes)
    assert ring_frequency(parameters, codes, temperature_c=TEMPERATURE_C) == pytest.approx(corner, rel=1e-12)
    # 0.15 % slower a degree, straight between the simulated temperatures
    assert ring_frequency(parameters, codes, temperature_c=66.0) == pytest.approx(corner * (1 - 0.0015 * 39))
    assert ring_frequency(parameters, codes, temperature_c=-40.0) == pytest.approx(corner * (1 + 0.0015 * 67))
    assert ring_frequency(parameters, codes, 0.5, temperature_c=105.0) == pytest.approx(0.5 * corner * (1 - 0.0015 * 78))
    for outside in (-41.0, 106.0, float("nan")):
        with pytest.raises(ValueError):
            ring_frequency(parameters, codes, temperature_c=outside)


def test_lane_ring_follows_its_die_temperature(parameters):
    parameters.prop_early_fraction = parameters.prop_late_fraction = 0.0
    lane = Lane(parameters, seed=9)
    codes = Codes(range=0, band=12, fine=40)
    corner = ring_frequency(parameters, codes)
    lane.advance(codes, 20e-9)
    assert lane.ring_hz == pytest.approx(corner)
    lane.temperature_c = 105.0
    chunk = lane.advance(codes, 50e-9)
    assert lane.ring_hz == pytest.approx(corner * (1 - 0.0015 * 78))
    assert np.allclose(np.diff(chunk.edge_times), 32 / lane.ring_hz, rtol=1e-9)
    lane.temperature_c = None
    lane.advance(codes, 20e-9)
    assert lane.ring_hz == pytest.approx(corner)


def test_drift_tables_must_hold_the_corner():
    parameters = synthetic_parameters()
    parameters.ring_drift_hz = parameters.ring_drift_hz * 1.001
    with pytest.raises(ParameterError):
        parameters.check()
    parameters = synthetic_parameters()
    parameters.ring_drift_c = np.array([-40.0, 30.0, 105.0])
    with pytest.raises(ParameterError):
        parameters.check()
    parameters = synthetic_parameters()
    parameters.ring_drift_hz = parameters.ring_drift_hz[:2]
    with pytest.raises(ParameterError):
        parameters.check()
