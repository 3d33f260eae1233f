import importlib.util
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
CheckError = bench.CheckError


def record(name, flags=0x9, acquisition=31.5, **extra):
    return {"name": name, "flags": flags, "ended_us": 40.0, "acquisition_us": acquisition, "status": 0,
            "codes": 0x8820, **extra}


def write_runs(path, runs):
    path.write_text(json.dumps({"runs": runs}))
    return path


# training results

def test_training_results_are_read_by_name(tmp_path):
    path = write_runs(tmp_path / "training.json", [record("board_training"), record("no_data_+0mv", 0x2, None)])
    records = bench.read_training(path, ["board_training", "no_data_+0mv"])
    assert records["board_training"]["acquisition_us"] == 31.5
    assert records["no_data_+0mv"]["acquisition_us"] is None


def test_training_results_missing_a_run_fail(tmp_path):
    path = write_runs(tmp_path / "training.json", [record("board_training")])
    with pytest.raises(CheckError, match="package_training"):
        bench.read_training(path, ["board_training", "package_training"])


@pytest.mark.parametrize("text", ["", "{", '{"runs": 3}', '{"records": []}', '{"runs": [{"flags": 1}]}'])
def test_training_results_garbled_fail(tmp_path, text):
    path = tmp_path / "training.json"
    path.write_text(text)
    with pytest.raises(CheckError):
        bench.read_training(path, ["board_training"])


@pytest.mark.parametrize("acquisition", [math.nan, -3.0, 0.0, "31.5", math.inf])
def test_training_results_with_a_bad_time_fail(tmp_path, acquisition):
    path = tmp_path / "training.json"
    path.write_text(json.dumps({"runs": [record("board_training", acquisition=acquisition)]}, allow_nan=True))
    with pytest.raises(CheckError):
        bench.read_training(path, ["board_training"])


def test_training_results_without_flags_fail(tmp_path):
    run = record("board_training")
    del run["flags"]
    with pytest.raises(CheckError):
        bench.read_training(write_runs(tmp_path / "training.json", [run]), ["board_training"])


def test_training_results_absent_fail(tmp_path):
    with pytest.raises(CheckError):
        bench.read_training(tmp_path / "none.json", [])


# acquisition time

def test_acquisition_figures_take_the_limit_for_a_run_that_never_locked():
    records = {"board_range0_band0": record("board_range0_band0", acquisition=28.0),
               "board_range1_band31": record("board_range1_band31", acquisition=None),
               "no_data_+10mv": record("no_data_+10mv", 0x2, None)}
    figures = bench.acquisition_figures(records, limit_us=100.0)
    assert figures == {"board_range0_band0": 28.0, "board_range1_band31": 100.0}
    assert bench.worst(figures) == ("board_range1_band31", 100.0)


def test_worst_acquisition_in_either_order():
    first = {"board_range0_band0": record("board_range0_band0", acquisition=28.0),
             "package_range1_band16": record("package_range1_band16", acquisition=41.5)}
    second = dict(reversed(list(first.items())))
    assert bench.worst(bench.acquisition_figures(first)) == ("package_range1_band16", 41.5)
    assert bench.worst(bench.acquisition_figures(second)) == ("package_range1_band16", 41.5)


def test_plan_covers_both_channels_both_ranges_and_three_bands():
    runs = bench.plan_runs()
    starts = {(run["channel"], run["start"]["range"], run["start"]["band"]) for run in runs if "start" in run}
    assert starts == {(channel, range_bit, band) for channel in ("board", "package")
                      for range_bit in (0, 1) for band in (0, 16, 31)}
    offsets = sorted(tuple(run["sampler_offsets_mv"]) for run in runs if run["pattern"] == "none")
    assert offsets == [(-10.0, -10.0), (0.0, 0.0), (10.0, 10.0)]
    assert len({run["seed"] for run in runs}) == len(runs)
    assert {run["name"] for run in runs if run["stop"] == "done" and run["pattern"] != "none"} == \
        {"board_training", "package_training"}


# no data

def test_no_data_flag_when_every_run_times_out():
    records = {name: record(name, 0x2, None) for name in ("no_data_+0mv", "no_data_+10mv", "no_data_-10mv")}
    records["board_training"] = record("board_training")
    assert bench.no_data_flag(records) == 1


@pytest.mark.parametrize("flags, ever_done", [(0x1, True), (0x0, False), (0x3, True), (0x2, True)])
def test_no_data_flag_drops_when_one_run_does_not_time_out(flags, ever_done):
    records = {name: record(name, 0x2, None) for name in ("no_data_+0mv", "no_data_+10mv")}
    records["no_data_-10mv"] = record("no_data_-10mv", flags, None, ever_done=ever_done)
    assert bench.no_data_flag(records) == 0


def test_no_data_flag_needs_runs():
    with pytest.raises(CheckError):
        bench.no_data_flag({"board_training": record("board_training")})


# jitter tolerance

def test_tolerance_figure_keeps_amplitude_and_assumptions():
    result = SimpleNamespace(amplitude_uipp=0.42, assumptions="1e-12,\n 0.6 ps rms RJ, 1 mV rms noise")
    assert bench.tolerance_figure(result) == (0.42, "1e-12, 0.6 ps rms RJ, 1 mV rms noise")


def test_tolerance_figure_zero_is_a_figure():
    assert bench.tolerance_figure(SimpleNamespace(amplitude_uipp=0.0, assumptions="no lock"))[0] == 0.0


@pytest.mark.parametrize("result", [
    SimpleNamespace(amplitude_uipp=math.nan, assumptions="x"),
    SimpleNamespace(amplitude_uipp=-0.1, assumptions="x"),
    SimpleNamespace(amplitude_uipp="0.4", assumptions="x"),
    SimpleNamespace(amplitude_uipp=True, assumptions="x"),
    SimpleNamespace(amplitude_uipp=0.4, assumptions=""),
    SimpleNamespace(amplitude_uipp=0.4),
    SimpleNamespace(assumptions="x"),
    None,
])
def test_tolerance_figure_garbled_fails(result):
    with pytest.raises(CheckError):
        bench.tolerance_figure(result)


# ring check

def test_ring_error_has_its_sign_and_size():
    assert bench.ring_error_pct(8.012e9) == pytest.approx(0.15)
    assert bench.ring_error_pct(7.988e9) == pytest.approx(-0.15)


@pytest.mark.parametrize("frequency", [0.0, -8e9, math.nan, None, "8e9"])
def test_ring_error_refuses_a_bad_frequency(frequency):
    with pytest.raises(CheckError):
        bench.ring_error_pct(frequency)


def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert bench.largest_magnitude({"board": -0.2, "package": 0.1}) == ("board", -0.2)
    assert bench.largest_magnitude({"package": 0.1, "board": -0.2}) == ("board", -0.2)
    assert bench.largest_magnitude({"board": 0.05, "package": -0.01}) == ("board", 0.05)
    with pytest.raises(CheckError):
        bench.largest_magnitude({})


# parallel training processes

def test_plan_groups_hold_every_run_once():
    runs = bench.plan_runs()
    groups = bench.plan_groups(runs)
    names = [name for group in groups for name in group]
    assert sorted(names) == sorted(run["name"] for run in runs)
    assert ["board_training"] in groups and ["package_training"] in groups
    assert len(groups) == 5
    assert sorted(len(group) for group in groups) == [1, 1, 3, 6, 6]


@pytest.mark.parametrize("groups", [[["a"]], [["a", "b"], ["b"]], [["a", "b", "c"]], []])
def test_training_refuses_groups_that_miss_or_repeat_a_run(tmp_path, groups):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import training

    runs = [{"name": "a"}, {"name": "b"}]
    with pytest.raises(training.TrainingError):
        training.train_runs(runs, tmp_path / "parameters.json", "tt", tmp_path, groups)
    assert not (tmp_path / "training_0").exists()


# the trained lane while the die moves

def drift_record(**changes):
    values = {"drift_errors": 0, "drift_words": 27000, "drift_lane_errors": 0, "drift_flags": 0x9,
              "drift_ever_unlocked": False, "drift_codes_low": [0, 15, 20], "drift_codes_high": [0, 28, 40],
              "drift_ring_error_pct": -0.012, "drift_end_c": -40.0}
    values.update(changes)
    return record("board_drift", **values)


def test_plan_adds_a_drift_run_of_its_own():
    ramp = [(0.0, 27.0), (78.0, 105.0), (223.0, -40.0)]
    runs = bench.plan_runs({"board_drift": ramp})
    drift = [run for run in runs if "drift" in run]
    assert [run["name"] for run in drift] == ["board_drift"]
    assert drift[0]["drift"] == [[0.0, 27.0], [78.0, 105.0], [223.0, -40.0]]
    assert drift[0]["stop"] == "done" and drift[0]["pattern"] == "prbs7"
    assert len({run["seed"] for run in runs}) == len(runs)
    assert ["board_drift"] in bench.plan_groups(runs)
    assert "board_drift" not in {run["name"] for run in bench.plan_runs()}


def test_drift_ramps_start_at_the_corner_and_at_each_other_end():
    from tests.cases.synthetic_lane import synthetic_parameters

    parameters = synthetic_parameters()
    ramps = bench.drift_ramps(parameters)
    # 0.5 C a microsecond
    assert ramps == {"board_drift": [(0.0, 27.0), (156.0, 105.0), (446.0, -40.0)],
                     "board_drift_from_p105c": [(0.0, 105.0), (290.0, -40.0)],
                     "board_drift_from_m40c": [(0.0, -40.0), (290.0, 105.0)]}
    parameters.temperature_c = 105.0
    assert bench.drift_ramps(parameters) == {"board_drift": [(0.0, 105.0), (290.0, -40.0)],
                                             "board_drift_from_m40c": [(0.0, -40.0), (290.0, 105.0)]}


def test_drift_figures_read_the_record():
    figures = bench.drift_figures(drift_record(drift_errors=3, drift_lane_errors=5))
    assert figures["drift_errors"] == 3 and figures["drift_lane_errors"] == 5
    assert figures["drift_bits"] == 27000 * 128
    assert figures["drift_unlocked"] == 0
    assert figures["codes"] == ((0, 15, 20), (0, 28, 40))
    assert bench.drift_figures(drift_record(drift_ever_unlocked=True))["drift_unlocked"] == 1
    assert bench.drift_figures(drift_record(drift_flags=0x1))["drift_unlocked"] == 1


@pytest.mark.parametrize("changes", [
    {"flags": 0x2},
    {"drift_errors": None},
    {"drift_errors": -1},
    {"drift_words": 1.5},
    {"drift_ring_error_pct": float("nan")},
    {"drift_codes_low": [0, 15]},
    {"drift_ever_unlocked": None},
    {"drift_end_c": "cold"},
])
def test_drift_records_missing_or_garbled_fail(changes):
    flags = changes.pop("flags", 0x9)
    entry = drift_record(**changes)
    entry["flags"] = flags
    with pytest.raises(CheckError):
        bench.drift_figures(entry)


def test_an_untrained_drift_run_fails_its_rows_on_figures():
    figures = bench.untrained_drift([(0.0, 27.0), (156.0, 105.0), (446.0, -40.0)])
    assert figures == {"drift_errors": 7136000, "drift_bits": 0, "drift_lane_errors": 7136000,
                       "drift_unlocked": 1}


# the supply ends

def test_supply_ramps_train_at_each_end_of_the_range_for_each_file():
    from tests.cases.synthetic_lane import synthetic_parameters

    ramps = bench.supply_ramps(synthetic_parameters(), {"low": Path("low.json"), "high": Path("high.json")})
    assert ramps == {
        "supply_low_drift_from_p105c": ([(0.0, 105.0), (290.0, -40.0)], "low.json"),
        "supply_low_drift_from_m40c": ([(0.0, -40.0), (290.0, 105.0)], "low.json"),
        "supply_high_drift_from_p105c": ([(0.0, 105.0), (290.0, -40.0)], "high.json"),
        "supply_high_drift_from_m40c": ([(0.0, -40.0), (290.0, 105.0)], "high.json"),
    }
    assert bench.supply_ramps(synthetic_parameters(), {}) == {}


def test_plan_gives_each_supply_run_its_file_and_process():
    supplies = {"supply_low_drift_from_p105c": ([(0.0, 105.0), (290.0, -40.0)], "low.json")}
    runs = bench.plan_runs({}, supplies)
    run = [entry for entry in runs if entry["name"] == "supply_low_drift_from_p105c"]
    assert len(run) == 1 and run[0]["parameters"] == "low.json"
    assert run[0]["drift"] == [[0.0, 105.0], [290.0, -40.0]]
    assert not any("parameters" in entry for entry in runs if entry["name"] != run[0]["name"])
    assert ["supply_low_drift_from_p105c"] in bench.plan_groups(runs)


def test_training_refuses_a_process_with_two_parameter_files(tmp_path):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import training

    runs = [{"name": "a"}, {"name": "b", "parameters": "low.json"}]
    with pytest.raises(training.TrainingError):
        training.train_runs(runs, tmp_path / "parameters.json", "tt", tmp_path, [["a", "b"]])
    assert not (tmp_path / "training_0").exists()


def test_drift_run_figures_of_a_run_that_did_not_train():
    problems = []
    figures = bench.drift_run_figures("supply_low_drift_from_p105c", [(0.0, 105.0), (290.0, -40.0)],
                                      record("supply_low_drift_from_p105c", flags=0x2), problems)
    assert figures["drift_bits"] == 0 and figures["drift_unlocked"] == 1
    assert figures["drift_errors"] == round(290e-6 * 16e9)
    assert problems == []


def test_drift_run_figures_of_a_garbled_record_add_a_problem():
    problems = []
    assert bench.drift_run_figures("board_drift", [(0.0, 27.0), (156.0, 105.0)],
                                   drift_record(drift_words=None), problems) is None
    assert len(problems) == 1 and "board_drift" in problems[0]
