import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("osc", Path(__file__).resolve().parents[1] / "benches" / "osc.py")
osc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc)

STEP = 1e-12


def sine(frequency, stop, start=0.0, amplitude=0.2):
    time = np.arange(0.0, stop, STEP)
    signal = amplitude * np.sin(2 * np.pi * frequency * (time - start))
    return time, signal


def synthetic_table(scale=1.0, bad=None):
    """A table with 2.2 % bands and a fine span of 2.5 band steps, optionally one short band."""
    table = {}
    for rng in osc.RANGES:
        for band in range(osc.BANDS):
            base = 5.0 * scale * 1.6 ** rng * 1.022 ** band
            for fine in osc.FINE_POINTS:
                table[(rng, band, fine)] = base * (1 + 0.055 * fine / 63)
    if bad:
        rng, band, factor = bad
        for fine in osc.FINE_POINTS:
            table[(rng, band, fine)] *= factor
    return table


# frequency and start

def test_segment_frequency_reads_a_known_sine():
    time, signal = sine(8e9, 2e-9)
    assert osc.segment_frequency(time, signal, 0.5e-9, 2e-9, 3) == pytest.approx(8e9, rel=1e-4)


def test_segment_frequency_uses_the_end_of_the_window():
    time = np.arange(0.0, 4e-9, STEP)
    phase = np.where(time < 2e-9, 4e9 * time, 4e9 * 2e-9 + 8e9 * (time - 2e-9))
    signal = np.sin(2 * np.pi * phase)
    assert osc.segment_frequency(time, signal, 0.0, 4e-9, 3) == pytest.approx(8e9, rel=1e-4)


def test_segment_frequency_fails_without_oscillation():
    time = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(osc.OscError):
        osc.segment_frequency(time, np.full_like(time, 0.1), 0.0, 1e-9, 3)


def test_segment_frequency_fails_with_too_few_periods():
    time, signal = sine(4e9, 0.6e-9)
    with pytest.raises(osc.OscError):
        osc.segment_frequency(time, signal, 0.0, 0.6e-9, 3)


def chirp(start_ghz, end_ghz, stop, settle=0.0):
    """A sine whose frequency moves linearly from start to end over `settle`, then holds."""
    time = np.arange(0.0, stop, STEP)
    frequency = np.where(time < settle, start_ghz + (end_ghz - start_ghz) * time / max(settle, STEP), end_ghz) * 1e9
    return time, np.sin(2 * np.pi * np.cumsum(frequency) * STEP)


def write_ring_raw(path, time, signal):
    """An ascii raw file holding the ring's two outputs, as the deck writes them."""
    lines = ["Title: ring", "Date: none", "Plotname: tran", "Flags: real", "No. Variables: 3",
             f"No. Points: {time.size}", "Variables:", "\t0\ttime\ttime", "\t1\tv(ringip)\tvoltage",
             "\t2\tv(ringin)\tvoltage", "Values:"]
    for index, (moment, value) in enumerate(zip(time, signal)):
        lines += [f" {index}\t{moment:.12e}", f"\t{2.2 + value / 2:.9e}", f"\t{2.2 - value / 2:.9e}"]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("start_ghz, end_ghz", [(7.0, 8.0), (9.0, 8.0)])
def test_segment_frequency_fails_while_the_ring_still_moves(start_ghz, end_ghz):
    time, signal = chirp(start_ghz, end_ghz, 2e-9, settle=2e-9)
    with pytest.raises(osc.OscError, match="still moving"):
        osc.segment_frequency(time, signal, 0.0, 2e-9, 2)


def test_segment_frequency_passes_once_settled():
    time, signal = chirp(7.0, 8.0, 3e-9, settle=1e-9)
    assert osc.segment_frequency(time, signal, 0.0, 3e-9, 2) == pytest.approx(8e9, rel=2e-4)


@pytest.mark.parametrize("start_ghz", [6.0, 10.0])
def test_start_time_finds_where_the_frequency_settles(start_ghz):
    time, signal = chirp(start_ghz, 8.0, 8e-9, settle=5e-9)
    started = osc.start_time(time, signal, 8e-9, 8e9, tolerance=1.5e-3)
    # within 0.15 % of 8 GHz once the ramp has 0.15 % of its span left
    expected = 5e-9 * (1 - 1.5e-3 * 8.0 / abs(start_ghz - 8.0))
    assert started == pytest.approx(expected, abs=0.15e-9)


def test_start_time_counts_from_the_last_excursion():
    time, signal = chirp(8.0, 8.0, 6e-9)
    signal = np.where((time > 3e-9) & (time < 3.2e-9), -signal, signal)
    assert osc.start_time(time, signal, 6e-9, 8e9) > 3.1e-9


def test_start_time_fails_when_never_within_tolerance():
    time, signal = chirp(8.0, 8.0, 4e-9)
    with pytest.raises(osc.OscError, match="not within"):
        osc.start_time(time, signal, 4e-9, 8.1e9)


def test_start_time_fails_when_the_ring_never_starts():
    time = np.arange(0.0, 5e-9, STEP)
    with pytest.raises(osc.OscError):
        osc.start_time(time, np.zeros_like(time), 4e-9, 8e9)


def test_forward_bias_takes_base_minus_collector():
    time = np.arange(0.0, 1e-9, STEP)
    base = 2.4 + 0.1 * np.sin(2 * np.pi * 8e9 * time)
    collector = np.full_like(time, 2.2)
    assert osc.forward_bias(time, base, collector, 0.0) == pytest.approx(0.3, abs=1e-3)
    assert osc.forward_bias(time, collector, base, 0.0) == pytest.approx(-0.1, abs=1e-3)


def test_worst_bias_names_the_worse_device_in_either_order():
    time = np.arange(0.0, 1e-9, STEP)
    vectors = {"time": time, "v(b1)": np.full_like(time, 1.0), "v(c1)": np.full_like(time, 0.9),
               "v(b2)": np.full_like(time, 1.0), "v(c2)": np.full_like(time, 0.7)}

    class Plot:
        def __getitem__(self, key):
            return vectors[key]

    plot = Plot()
    first = [("xa", "b1", "c1"), ("xb", "b2", "c2")]
    assert osc.worst_bias(plot, first, 0.0) == (pytest.approx(0.3), "xb")
    assert osc.worst_bias(plot, first[::-1], 0.0) == (pytest.approx(0.3), "xb")


def test_worst_bias_fails_without_devices_or_vectors():
    time = np.arange(0.0, 1e-9, STEP)

    class Plot:
        def __getitem__(self, key):
            if key != "time":
                raise osc.RawError(f"no vector {key}")
            return time

    with pytest.raises(osc.OscError):
        osc.worst_bias(Plot(), [], 0.0)
    with pytest.raises(osc.RawError):
        osc.worst_bias(Plot(), [("xa", "b1", "c1")], 0.0)


def test_forward_bias_ignores_the_start_up():
    time = np.arange(0.0, 2e-9, STEP)
    base = np.where(time < 1e-9, 1.0, 0.2)
    assert osc.forward_bias(time, base, np.zeros_like(time), 1e-9) == pytest.approx(0.2)


# curve and table

def test_frequency_curve_follows_a_power_law_between_points():
    currents = np.array([80e-6, 100e-6, 125e-6, 150e-6, 170e-6])
    curve = osc.frequency_curve(currents, 6.0 * (currents / 100e-6) ** 1.1)
    assert curve(110e-6) == pytest.approx(6.0 * 1.1 ** 1.1, rel=2e-4)


def test_frequency_curve_through_three_points_is_exact_on_a_quadratic():
    currents = np.array([100e-6, 140e-6, 190e-6])

    def law(current):
        x = np.log(current / 100e-6)
        return 5.0 * np.exp(1.1 * x + 0.2 * x * x)

    curve = osc.frequency_curve(currents, law(currents))
    assert curve(120e-6) == pytest.approx(law(120e-6), rel=1e-9)
    assert curve(170e-6) == pytest.approx(law(170e-6), rel=1e-9)


def test_frequency_curve_through_two_points_is_a_power_law():
    curve = osc.frequency_curve([100e-6, 200e-6], [5.0, 5.0 * 2 ** 1.2])
    assert curve(150e-6) == pytest.approx(5.0 * 1.5 ** 1.2, rel=1e-9)


def test_frequency_curve_needs_two_points():
    with pytest.raises(osc.OscError):
        osc.frequency_curve([1], [5.0])
    with pytest.raises(osc.OscError):
        osc.frequency_curve([1, 2], [5.0])


def test_frequency_curve_rejects_a_falling_frequency():
    with pytest.raises(osc.OscError):
        osc.frequency_curve([1, 2, 3, 4], [5.0, 6.0, 5.5, 7.0])


def test_frequency_curve_refuses_to_extrapolate():
    curve = osc.frequency_curve([1, 2, 3, 4], [5.0, 6.0, 7.0, 8.0])
    with pytest.raises(osc.OscError):
        curve(4.5)


def test_table_figures_of_a_known_table():
    figures = osc.table_figures(synthetic_table())
    assert figures.f_low == pytest.approx(5.0)
    assert figures.f_high == pytest.approx(5.0 * 1.6 * 1.022 ** 31 * 1.055)
    assert figures.band_step_max == pytest.approx(0.022)
    assert figures.fine_over_band_min == pytest.approx(0.055 / 0.022)
    assert figures.fine_step_max == pytest.approx(0.055 / 63, rel=1e-6)
    assert figures.overlap_min * 1e3 == pytest.approx((1.055 - 1.022) * 5.0 * 1e3, rel=1e-6)


@pytest.mark.parametrize("rng", [0, 1])
def test_table_figures_find_a_gap_in_either_range(rng):
    figures = osc.table_figures(synthetic_table(bad=(rng, 10, 1.06)))
    assert figures.overlap_min < 0
    assert figures.band_step_max > 0.06


def test_table_figures_fail_on_a_missing_point():
    table = synthetic_table()
    del table[(1, 5, 32)]
    with pytest.raises(osc.OscError):
        osc.table_figures(table)


def test_target_code_centres_the_target():
    table = synthetic_table()
    rng, band, fine = osc.target_code(table, 6.0)
    low, middle, high = (table[(rng, band, point)] for point in osc.FINE_POINTS)
    assert low <= 6.0 <= high
    assert abs(np.log(6.0 / middle)) < 0.011
    assert fine == osc.fine_code(low, middle, high, 6.0)


def test_target_code_fails_outside_every_band():
    with pytest.raises(osc.OscError):
        osc.target_code(synthetic_table(), 30.0)


def test_table_frequency_on_both_lines():
    table = {(0, 3, 0): 7.0, (0, 3, 32): 7.2, (0, 3, 63): 7.5}
    assert osc.table_frequency(table, (0, 3, 16)) == pytest.approx(7.1)
    assert osc.table_frequency(table, (0, 3, 63)) == pytest.approx(7.5)
    assert osc.table_frequency(table, (0, 3, 47)) == pytest.approx(7.2 + 0.3 * 15 / 31)


@pytest.mark.parametrize("error", [0.004, -0.004])
def test_next_code_corrects_the_table_in_either_direction(error):
    table = synthetic_table()
    first = osc.target_code(table, 6.0)
    measured = osc.table_frequency(table, first) * (1 + error)
    second = osc.next_code(table, first, measured, 6.0)
    # the true ring is the table times (1 + error), so the second code must hit 6 GHz
    assert osc.table_frequency(table, second) * (1 + error) == pytest.approx(6.0, rel=6e-4)
    assert (second[2] < first[2]) == (error > 0)


@pytest.mark.parametrize("error", [-0.03, 0.03])
def test_next_code_changes_band_beyond_the_fine_span(error):
    table = synthetic_table()
    first = osc.target_code(table, 6.0)
    second = osc.next_code(table, first, osc.table_frequency(table, first) * (1 + error), 6.0)
    assert (second[1] < first[1]) == (error > 0) and second[1] != first[1]
    assert osc.table_frequency(table, second) * (1 + error) == pytest.approx(6.0, rel=6e-4)


@pytest.mark.parametrize("nudge, step", [(1.00001, 1), (0.99999, -1)])
def test_next_code_moves_at_least_one_code(nudge, step):
    table = synthetic_table()
    first = osc.target_code(table, 6.0)
    exact = osc.table_frequency(table, first)
    assert osc.next_code(table, first, exact, exact * nudge) == first[:2] + (first[2] + step,)


def test_next_code_fails_without_a_frequency():
    with pytest.raises(osc.OscError):
        osc.next_code(synthetic_table(), (0, 3, 20), 0.0)


def test_fine_code_on_both_lines():
    assert osc.fine_code(1.0, 2.0, 3.0, 1.5) == 16
    assert osc.fine_code(1.0, 2.0, 3.0, 2.5) == 48
    assert osc.fine_code(1.0, 2.0, 3.0, 9.0) == 63


# netlists and sources

LANE = """* lane
.subckt lane a b vcc vdd vss
xbias ib0 ib1 vcm
+ vcc vdd vss bias_gen
xfront a b c d vcc vss ctle_stage
xring ringip ringin ringqp ringqn iin ilat upp upn iprop range vcc vss ring_osc
xoscdac iin ilat band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ib1 ib0 vdd vss osc_dac
xprop earlyp earlyn latep laten upp upn iprop vcc vss prop_path
.ends lane
"""

NETLIST = """.subckt bias_gen ibias0 ibias1
+ vcm vcc vdd vss
.ends
.subckt ring_osc ip in qp qn iin ilat upp upn iprop range vcc vss
xq1 in qn tin1 vss npn13G2 Nx=1
xr1 vcc in vss rppd w=2u l=7u
.ends
.subckt osc_dac iin ilat b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 ibias icas vdd vss
xqcin iin icas lin vss npn13G2 Nx=1
.ends
.subckt prop_path earlyp earlyn latep laten upp upn ibias vcc vss
.ends
"""


def test_clock_instances_take_the_lane_lines():
    chosen = osc.clock_instances(LANE, NETLIST, ("bias_gen", "ring_osc", "osc_dac", "prop_path"))
    names = [name for name, _, _, _ in chosen]
    assert names == ["xbias", "xring", "xoscdac", "xprop"]
    nets = dict((name, nets) for name, nets, _, _ in chosen)
    assert nets["xbias"] == ["ib0", "ib1", "vcm", "vcc", "vdd", "vss"]
    assert nets["xprop"][:4] == list(osc.EARLY_LATE)
    assert nets["xoscdac"][:2] == ["iin_dac", "ilat_dac"]
    assert nets["xring"][-2] == "vccring"


def test_unused_bias_outputs_are_parked():
    chosen = osc.clock_instances(LANE, NETLIST, ("bias_gen", "prop_path"))
    nets = dict((name, nets) for name, nets, _, _ in chosen)
    assert nets["xbias"][:2] == ["vcc", "vcc"]


def test_clock_instances_fail_on_a_missing_cell():
    with pytest.raises(osc.OscError):
        osc.clock_instances(LANE, NETLIST, ("ring_osc", "div2"))


LANE_WITH_DUMMIES = LANE.replace(".ends lane", """xdummy_top vcc vcc dummy_top vss npn13G2 Nx=4
xdummy_pair dummy_top upp dummy_tail vss npn13G2 Nx=1
xdummy_tail dummy_tail ib1 vss vss sg13_lv_nmos w=2u l=0.5u m=6
xfront_load c vss cparasitic c=2f
.ends lane""")


def test_lane_devices_come_with_the_blocks_they_load():
    chosen = osc.clock_instances(LANE_WITH_DUMMIES, NETLIST, ("bias_gen", "prop_path"))
    names = [name for name, _, _, _ in chosen]
    assert names == ["xbias", "xprop", "xdummy_top", "xdummy_pair", "xdummy_tail"]
    nets = dict((name, nets) for name, nets, _, _ in chosen)
    assert nets["xbias"][:2] == ["vcc", "ib1"]


def test_lane_devices_stay_out_when_one_net_is_missing():
    # the dummy's group touches upp, which neither block brings
    chosen = osc.clock_instances(LANE_WITH_DUMMIES, NETLIST, ("bias_gen", "osc_dac"))
    names = [name for name, _, _, _ in chosen]
    assert names == ["xbias", "xoscdac"]


def test_junctions_name_base_and_collector():
    chosen = osc.clock_instances(LANE, NETLIST, ("ring_osc", "osc_dac"))
    found = osc.junctions(NETLIST, chosen, ("ring_osc", "osc_dac"))
    assert ("xring.xq1", "ringqn", "ringin") in found
    assert ("xoscdac.xqcin", "ib0", "iin_dac") in found


def test_selectors_spell_the_code_bits():
    levels = osc.selectors(osc.Segment("x", (1, 0b10110, 0b000101), 0, 1, 1e-9))
    assert [levels[f"band{bit}"] for bit in range(5)] == [0, 1, 1, 0, 1]
    assert [levels[f"fine{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert (levels["range"], levels["early"], levels["late"]) == (1, 0, 1)


def test_control_lines_look_then_alter_only_what_changes_and_pick_before_each_check():
    samples = [osc.Segment("start", (0, 0, 0), 0, 0, first=2e-9, step=0.5e-9, limit=3e-9),
               osc.Segment("sample", (0, 1, 0), 0, 0, first=1e-9, step=0.25e-9, limit=1.5e-9)]
    checks = [osc.Segment("check", (0, 0, 0), 0, 0, first=1e-9, limit=1e-9),
              osc.Segment("check", (0, 0, 0), 0, 0, first=0.5e-9, step=0.25e-9, limit=1e-9)]
    lines = osc.control_lines(samples, checks, "v(a)", "shell pick here", "shell look here")
    assert lines[1:5] == ["stop when time > 2e-09", f"tran {osc.MAX_STEP} 7e-09 0 {osc.MAX_STEP} uic",
                          "set mainplot = $curplot", "let now = 2e-09"]
    # three looks for the start, three for the sample, none where the limit is the first look
    assert [lines.count(f"shell look here {index}") for index in range(4)] == [3, 3, 0, 3]
    first_sample = lines.index("shell look here 1")
    assert [line for line in lines[lines.index("shell look here 0"):first_sample] if line.startswith("alter")] == \
        ["alter vs_band0 dc = 1"]
    assert lines[first_sample - 6:first_sample - 2] == ["let now = now + 1e-09", "stop when time > $&now", "resume",
                                                        "let settled = 0"]
    for check in (0, 1):
        picked = lines.index(f"shell pick here {check}")
        assert lines[picked - 1] == "write osc_part.raw v(a)"
        assert lines[picked + 1] == f"load osc_pick{check}.raw"
        assert lines.index(f"alter vs_fine0 dc = $p{check}_fine0") > picked
    assert lines.index("shell look here 3") > lines.index("shell pick here 1")
    assert lines[-1] == "write osc_run.raw v(a)"


def test_look_lines_resume_only_until_settled():
    segment = osc.Segment("sample", (0, 1, 0), 0, 0, first=1e-9, step=0.25e-9, limit=1.5e-9)
    lines = osc.look_lines("v(a)", "shell look here 1", segment)
    assert lines[:4] == ["let settled = 0", "if settled = 0", "write osc_part.raw v(a)", "shell look here 1"]
    assert lines.count("shell look here 1") == 3 and lines.count("resume") == 3
    assert lines.count("if settled = 0") == 6 and lines.count("end") == 6
    assert "let now = now + 2.5e-10" in lines


def test_settled_on_a_steady_ring_only():
    time, signal = chirp(8.0, 8.0, 6e-9)
    assert osc.settled(time, signal, 0.0, 6e-9, 0.5e-9)
    time, signal = chirp(7.0, 8.0, 6e-9, settle=6e-9)
    assert not osc.settled(time, signal, 0.0, 6e-9, 0.5e-9)
    time = np.arange(0.0, 6e-9, STEP)
    assert not osc.settled(time, np.zeros_like(time), 0.0, 6e-9, 0.5e-9)


@pytest.mark.parametrize("start_ghz", [7.9, 8.1])
def test_settled_ignores_what_came_before_the_segment(start_ghz):
    time, signal = chirp(start_ghz, 8.0, 4e-9, settle=2e-9)
    assert not osc.settled(time, signal, 0.0, 2.2e-9, 0.25e-9)
    assert osc.settled(time, signal, 2e-9, 4e-9, 0.25e-9)


def test_look_keeps_the_settled_time(tmp_path):
    from measure.spice_raw import read_raw

    time, signal = chirp(8.0, 8.0, 6.02e-9)
    write_ring_raw(tmp_path / "osc_part.raw", time, signal)
    osc.look(0, tmp_path)
    assert read_raw(tmp_path / "osc_look.raw")["ready"].real[0] == 1
    assert osc.settled_ends(tmp_path) == [pytest.approx(6e-9)]


def test_look_waits_on_a_moving_ring_and_fails_at_its_limit(tmp_path):
    from measure.spice_raw import read_raw

    time, signal = chirp(7.0, 8.0, 6.02e-9, settle=6.02e-9)
    write_ring_raw(tmp_path / "osc_part.raw", time, signal)
    osc.look(0, tmp_path)
    assert read_raw(tmp_path / "osc_look.raw")["ready"].real[0] == 0
    assert osc.settled_ends(tmp_path) == []
    time, signal = chirp(7.0, 8.0, osc.START_LIMIT + 0.02e-9, settle=osc.START_LIMIT + 0.02e-9)
    write_ring_raw(tmp_path / "osc_part.raw", time, signal)
    with pytest.raises(osc.OscError, match="not settled"):
        osc.look(0, tmp_path)


def test_look_fails_out_of_order(tmp_path):
    time, signal = chirp(8.0, 8.0, 6.02e-9)
    write_ring_raw(tmp_path / "osc_part.raw", time, signal)
    with pytest.raises(osc.OscError):
        osc.look(1, tmp_path)


def test_settled_ends_fail_when_garbled(tmp_path):
    (tmp_path / "osc_ends.txt").write_text("6e-9\nsix\n")
    with pytest.raises(osc.OscError):
        osc.settled_ends(tmp_path)


# checks that look until settled

CHECK_BEGIN = 7e-9 + sum(osc.SAMPLE_SETTLE)


def stepped_ring(stop, begin, start_ghz, settle):
    """A ring at 8 GHz that jumps to start_ghz at `begin` and ramps back to 8 GHz over `settle`."""
    time = np.arange(0.0, stop, STEP)
    ramp = np.clip((time - begin) / settle, 0.0, 1.0)
    frequency = np.where(time < begin, 8.0, start_ghz + (8.0 - start_ghz) * ramp) * 1e9
    return time, np.sin(2 * np.pi * np.cumsum(frequency) * STEP)


def run_looks(folder, index, begin, time, signal):
    """Looks at segment `index` as the deck does, on the ring up to just past each look,
    and gives the number of looks up to the first that finds it settled."""
    from measure.spice_raw import read_raw

    segment = osc.schedule()[index]
    for count in range(osc.CHECK_LOOKS):
        inside = time <= begin + segment.first + count * segment.step + 0.02e-9
        write_ring_raw(folder / "osc_part.raw", time[inside], signal[inside])
        osc.look(index, folder)
        if read_raw(folder / "osc_look.raw")["ready"].real[0] == 1:
            return count + 1
    return None


@pytest.mark.parametrize("start_ghz", [6.0, 10.0])
def test_look_ends_a_check_once_the_ring_has_settled(tmp_path, start_ghz):
    # The ramp ends 2.5 ns into the check. The read at 2.85 ns still holds part of
    # it in the periods before its window, and the looks at 2.85 and 3.1 ns both
    # take that read, so 3.35 ns is the first look that finds the ring settled.
    (tmp_path / "osc_ends.txt").write_text("7e-9\n")
    time, signal = stepped_ring(CHECK_BEGIN + 5e-9, CHECK_BEGIN, start_ghz, 2.5e-9)
    assert run_looks(tmp_path, 4, CHECK_BEGIN, time, signal) == 6
    assert osc.settled_ends(tmp_path) == [pytest.approx(7e-9), pytest.approx(CHECK_BEGIN + 3.35e-9)]


def test_look_ends_a_settled_check_at_its_first_look(tmp_path):
    (tmp_path / "osc_ends.txt").write_text("7e-9\n")
    time, signal = stepped_ring(CHECK_BEGIN + 3e-9, CHECK_BEGIN, 7.6, 0.5e-9)
    assert run_looks(tmp_path, 4, CHECK_BEGIN, time, signal) == 1
    assert osc.settled_ends(tmp_path)[-1] == pytest.approx(CHECK_BEGIN + osc.CHECK_SETTLE[0])


def test_look_fails_a_check_that_never_settles(tmp_path):
    check_end = CHECK_BEGIN + 2.35e-9
    (tmp_path / "osc_ends.txt").write_text(f"7e-9\n{check_end:.9g}\n")
    (tmp_path / "osc_pick1.txt").write_text("0 15 41\n")
    limit = check_end + osc.CHECK_SETTLE[1] + (osc.CHECK_LOOKS - 1) * osc.CHECK_STEP
    time, signal = stepped_ring(limit + 1e-9, check_end, 7.0, 10e-9)
    with pytest.raises(osc.OscError, match=r"not settled in the check at \(0, 15, 41\)") as failure:
        run_looks(tmp_path, 5, check_end, time, signal)
    assert f"by {limit * 1e9:.2f} ns" in str(failure.value)
    assert len(osc.settled_ends(tmp_path)) == 2


def test_look_refuses_a_fixed_segment(tmp_path):
    (tmp_path / "osc_ends.txt").write_text("7e-9\n")
    time, signal = chirp(8.0, 8.0, 9e-9)
    write_ring_raw(tmp_path / "osc_part.raw", time, signal)
    with pytest.raises(osc.OscError, match="not looked at"):
        osc.look(1, tmp_path)


def test_check_schedule_looks_a_fixed_number_of_times():
    for check in osc.check_schedule([(0, 16, 26), (0, 15, 41)]):
        lines = osc.look_lines("v(a)", "shell look", check)
        assert lines.count("shell look") == osc.CHECK_LOOKS
        assert f"let now = now + {osc.CHECK_STEP:.6g}" in lines


LOOK_RAW = ["Title: osc look", "Date: none", "Plotname: look", "Flags: real", "No. Variables: 1",
            "No. Points: 1", "Variables:", "\t0\tready\tvoltage", "Values:", " 0\t{ready}"]


def look_loop(folder, script):
    """The deck's look loop on a steady sine, with a shell script as the look command."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "look.sh").write_text(script)
    for ready in (0, 1):
        (folder / f"ready{ready}.raw").write_text("\n".join(LOOK_RAW).format(ready=ready) + "\n")
    segment = osc.Segment("start", (0, 0, 0), 0, 0, first=1e-9, step=0.5e-9, limit=2e-9)
    lines = ["osc look loop", "vringp ringip 0 sin(0 0.1 8g)", "vringn ringin 0 sin(0 -0.1 8g)", ".control",
             *osc.control_lines([segment], [], "v(ringip) v(ringin)", "shell true", "shell sh look.sh"),
             ".endc", ".end"]
    return osc.simulate(folder, "osc_run", lines)


def test_look_loop_stops_at_the_first_settled_look(tmp_path):
    plot = look_loop(tmp_path, "echo $1 >> looks.txt\ncp ready1.raw osc_look.raw\n")
    assert (tmp_path / "looks.txt").read_text().split() == ["0"]
    assert plot["time"].real[-1] == pytest.approx(1e-9, abs=0.05e-9)


def test_look_loop_looks_up_to_its_limit(tmp_path):
    plot = look_loop(tmp_path, "echo $1 >> looks.txt\ncp ready0.raw osc_look.raw\n")
    assert (tmp_path / "looks.txt").read_text().split() == ["0", "0", "0"]
    assert plot["time"].real[-1] > 2e-9


def test_look_loop_ends_the_run_when_a_look_fails(tmp_path):
    script = "echo $1 >> looks.txt\necho 'osc look: the ring has not settled' >&2\nexit 1\n"
    with pytest.raises(osc.OscError, match=r"exit 1\): osc look: the ring has not settled"):
        look_loop(tmp_path, script)
    assert (tmp_path / "looks.txt").read_text().split() == ["0"]
    assert not (tmp_path / "osc_run.raw").exists()


def test_timed_durations_from_settled_times():
    segments = osc.check_schedule([(0, 1, 2), (0, 1, 3)])
    timed = osc.timed(segments, [12e-9, 13e-9], begin=10e-9)
    assert [segment.duration for segment in timed] == [pytest.approx(2e-9), pytest.approx(1e-9)]
    with pytest.raises(osc.OscError):
        osc.timed(segments, [12e-9])


def test_pick_raw_reads_back(tmp_path):
    from measure.spice_raw import read_raw

    segment = osc.check_schedule([(1, 9, 40)])[0]
    osc.pick_raw(tmp_path / "pick.raw", 1, segment)
    plot = read_raw(tmp_path / "pick.raw")
    assert plot["p1_band0"].real[0] == 1 and plot["p1_band3"].real[0] == 1 and plot["p1_band1"].real[0] == 0
    assert plot["p1_fine3"].real[0] == 1 and plot["p1_fine5"].real[0] == 1 and plot["p1_fine0"].real[0] == 0
    assert plot["p1_range"].real[0] == 1
    assert plot["p1_early"].real[0] == 0 and plot["p1_late"].real[0] == 0


def test_check_schedule_settles_the_first_check_longer():
    checks = osc.check_schedule([(0, 3, 61), (0, 3, 63)])
    assert [segment.code for segment in checks] == [(0, 3, 61), (0, 3, 63)]
    assert checks[0].first > checks[1].first


def test_sample_schedule_covers_both_ranges_with_one_range_change():
    samples = osc.sample_schedule()
    assert samples[0].code == (0, 0, 0) and samples[0].limit == osc.START_LIMIT
    assert [segment.code for segment in samples[1:]] == [(0, 31, 63), (1, 31, 63), (1, 0, 0)]


def test_segment_ends_count_fixed_times_from_the_start_up(tmp_path):
    (tmp_path / "osc_ends.txt").write_text("7e-9\n")
    samples = osc.sample_schedule()
    ends = osc.segment_ends(tmp_path, len(samples))
    expected = 7e-9 + np.cumsum([0.0] + [segment.first for segment in samples[1:]])
    assert ends == pytest.approx(list(expected))

    # a check ends where its look found it settled
    check_end = expected[-1] + osc.CHECK_SETTLE[0] + 3 * osc.CHECK_STEP
    (tmp_path / "osc_ends.txt").write_text(f"7e-9\n{check_end:.9g}\n")
    assert osc.segment_ends(tmp_path, len(samples) + 1) == pytest.approx([*expected, check_end])
    with pytest.raises(osc.OscError, match="segment 5"):
        osc.segment_ends(tmp_path, len(samples) + 2)


def test_segment_ends_fail_without_a_start_up(tmp_path):
    with pytest.raises(osc.OscError):
        osc.segment_ends(tmp_path, 3)


def test_code_current_on_the_fine_lines():
    current = {(4, 0): 100e-6, (4, 32): 102e-6, (4, 63): 104e-6}
    assert osc.code_current(current, (4, 16)) == pytest.approx(101e-6)
    assert osc.code_current(current, (4, 63)) == pytest.approx(104e-6)
    assert osc.code_current(current, (4, 47.5)) == pytest.approx(103e-6)
    with pytest.raises(KeyError):
        osc.code_current(current, (5, 0))


def test_transient_deck_keeps_only_the_vectors_it_writes():
    lines = osc.transient_deck("header.spice", "cells.spice", [], ["ringip", "ringin"], "shell pick", "shell look")
    saved = [line for line in lines if line.startswith(".save ")]
    written = [line for line in lines if line.startswith("write osc_run.raw ")]
    assert len(saved) == 1 and len(written) == 1
    assert saved[0].split()[1:] == written[0].split()[2:]
    assert "v(ringip)" in saved[0] and "i(vcc)" in saved[0]
