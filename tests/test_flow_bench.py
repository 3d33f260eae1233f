import json
from pathlib import Path

import pytest

import benches.flow as bench
from measure.flow import (FlowError, antenna_violations, derate_pct, design_size, die_size, drc_markers,
                          flow_threads, read_metrics, route_violations, synth_counts, worst_slack)

CASES = Path(__file__).parent / "cases"


def metrics_case():
    return read_metrics((CASES / "flow_finish_metrics.json").read_text())


def slack_metrics(check, slow, fast, slow_rc=None, fast_rc=None):
    """Metrics of one check, the RC-cornered slacks equal to the flow's own unless given."""
    slow_rc = slow if slow_rc is None else slow_rc
    fast_rc = fast if fast_rc is None else fast_rc
    return {
        f"finish__timing__{check}__ws__corner:slow": slow,
        f"finish__timing__{check}__ws__corner:fast": fast,
        f"finish__timing__{check}__ws": min(slow, fast),
        f"finish__timing__{check}__ws__rc_corner:slow": slow_rc,
        f"finish__timing__{check}__ws__rc_corner:fast": fast_rc,
        f"finish__timing__{check}__ws__rc_corners": min(slow_rc, fast_rc),
    }


# slack

def test_slack_known_answer():
    metrics = metrics_case()
    setup, setup_corners = worst_slack(metrics, "setup")
    hold, hold_corners = worst_slack(metrics, "hold")
    assert setup == pytest.approx(0.0865348)
    assert hold == pytest.approx(0.0463085)
    assert setup_corners == {"slow": pytest.approx(0.218943), "fast": pytest.approx(0.772045),
                             "slow_rc_max": pytest.approx(0.0865348), "fast_rc_min": pytest.approx(0.765434)}
    assert hold_corners == {"slow": pytest.approx(0.205311), "fast": pytest.approx(0.0478197),
                            "slow_rc_max": pytest.approx(0.207317), "fast_rc_min": pytest.approx(0.0463085)}


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("slow, fast, worst", [(-0.12, 0.35, -0.12), (0.35, -0.12, -0.12), (0.8, 0.2, 0.2),
                                               (0.2, 0.8, 0.2)])
def test_slack_picks_worst_corner_in_either_order(check, slow, fast, worst):
    assert worst_slack(slack_metrics(check, slow, fast), check)[0] == pytest.approx(worst)


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("slow_rc, fast_rc, worst", [(0.15, 0.6, 0.15), (0.6, 0.15, 0.15), (0.5, 0.6, 0.3),
                                                     (0.6, 0.5, 0.3)])
def test_slack_takes_rc_corners_in_either_order(check, slow_rc, fast_rc, worst):
    slack, figures = worst_slack(slack_metrics(check, 0.3, 0.7, slow_rc, fast_rc), check)
    assert slack == pytest.approx(worst)
    assert figures == {"slow": pytest.approx(0.3), "fast": pytest.approx(0.7), "slow_rc_max": pytest.approx(slow_rc),
                       "fast_rc_min": pytest.approx(fast_rc)}


@pytest.mark.parametrize("key", ["finish__timing__setup__ws__corner:fast", "finish__timing__setup__ws__corner:slow",
                                 "finish__timing__setup__ws", "finish__timing__setup__ws__rc_corner:slow",
                                 "finish__timing__setup__ws__rc_corner:fast", "finish__timing__setup__ws__rc_corners"])
def test_slack_missing_metric_fails(key):
    metrics = metrics_case()
    del metrics[key]
    with pytest.raises(FlowError, match="missing"):
        worst_slack(metrics, "setup")


@pytest.mark.parametrize("value", [None, "0.2", float("nan"), True])
def test_slack_garbled_metric_fails(value):
    metrics = metrics_case()
    metrics["finish__timing__hold__ws__corner:slow"] = value
    with pytest.raises(FlowError, match="not a finite number"):
        worst_slack(metrics, "hold")


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__setup__ws__rc_corners"])
def test_slack_overall_must_match_worst_corner(key):
    metrics = slack_metrics("setup", 0.4, 0.9)
    metrics[key] = -0.3
    with pytest.raises(FlowError, match="disagrees"):
        worst_slack(metrics, "setup")


def test_slack_corner_without_rc_corner_fails():
    with pytest.raises(FlowError, match="no RC corner"):
        worst_slack(slack_metrics("setup", 0.4, 0.9), "setup", corners=("slow", "typical"))


@pytest.mark.parametrize("text", ["", "{\"finish__timing__setup__ws\": ", "[0.1, 0.2]"])
def test_garbled_metrics_file_fails(text):
    with pytest.raises(FlowError):
        read_metrics(text)


def test_design_size_known_answer():
    assert design_size(metrics_case()) == (7058, pytest.approx(116278), pytest.approx(57.109))


# synthesised size

def test_synth_counts_known_answer():
    assert synth_counts((CASES / "flow_synth_stat.txt").read_text()) == (6642, 971)


def test_synth_counts_take_the_top_module_only():
    top = "=== rx_ctrl ===\n\n     3 10.0 cells\n       2  9.0   sg13g2_dfrbpq_1\n       1  1.0   sg13g2_inv_1\n"
    other = "=== reset_sync ===\n\n     5 20.0 cells\n       5 20.0   sg13g2_dfrbpq_1\n"
    assert synth_counts(other + top) == (3, 2)
    assert synth_counts(top + other) == (3, 2)


@pytest.mark.parametrize("text, message", [
    ("", "0 sections"),
    ("=== rx_ctrl ===\n       2  9.0   sg13g2_dfrbpq_1\n", "0 cell totals"),
    ("=== rx_ctrl ===\n     4 10.0 cells\n       2  9.0   sg13g2_dfrbpq_1\n       1  1.0   sg13g2_inv_1\n",
     "add up to 3, not 4"),
    ("=== rx_ctrl ===\n     1 1.0 cells\n       1  1.0   sg13g2_inv_1\n", "no flip-flops"),
    ("=== rx_ctrl ===\n     x1 1.0 cells\n       1  1.0   sg13g2_dfrbpq_1\n", "not a count"),
])
def test_missing_or_garbled_synth_counts_fail(text, message):
    with pytest.raises(FlowError, match=message):
        synth_counts(text)


# die, threads and run time

DEF_HEAD = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 2000 ;\nDIEAREA ( 0 0 ) ( 962720 960000 ) ;\n"


def test_die_size_known_answer():
    assert die_size(DEF_HEAD) == (pytest.approx(481.36), pytest.approx(480.0))


@pytest.mark.parametrize("text", [
    "UNITS DISTANCE MICRONS 2000 ;\n",
    "DIEAREA ( 0 0 ) ( 962720 960000 ) ;\n",
    "UNITS DISTANCE MICRONS 2000 ;\nDIEAREA ( 0 0 ) ( 962720 ) ;\n",
    "UNITS DISTANCE MICRONS 2000 ;\nDIEAREA ( 10 10 ) ( 10 960000 ) ;\n",
    "UNITS DISTANCE MICRONS 0 ;\nDIEAREA ( 0 0 ) ( 962720 960000 ) ;\n",
    DEF_HEAD + DEF_HEAD,
])
def test_missing_or_garbled_die_area_fails(text):
    with pytest.raises(FlowError):
        die_size(text)


def test_flow_threads_known_answer():
    assert flow_threads("make: Entering\nflow: 4 threads\nRunning yosys\n") == 4


@pytest.mark.parametrize("text", ["", "flow: four threads\n", "flow: 0 threads\n",
                                  "flow: 4 threads\nflow: 2 threads\n"])
def test_missing_or_garbled_thread_count_fails(text):
    with pytest.raises(FlowError):
        flow_threads(text)


def test_run_script_defaults_to_four_threads():
    script = (bench.ROOT / "flow" / "run.sh").read_text()
    assert "THREADS=${FLOW_THREADS:-4}" in script
    assert 'NUM_CORES="$THREADS"' in script


# router and antenna counts

def test_router_violations_are_the_last_count():
    text = (CASES / "flow_route_excerpt.log").read_text()
    assert route_violations(text) == 3


def test_antenna_violations_count_nets():
    text = (CASES / "flow_route_excerpt.log").read_text()
    assert antenna_violations(text) == 1


def test_router_log_without_count_fails():
    text = (CASES / "flow_route_excerpt.log").read_text()
    truncated = text.split("[INFO DRT-0199]")[0]
    with pytest.raises(FlowError, match="no count"):
        route_violations(truncated)
    with pytest.raises(FlowError, match="no antenna"):
        antenna_violations(truncated)


def test_garbled_router_count_fails():
    with pytest.raises(FlowError, match="not a count"):
        route_violations("[INFO DRT-0199]   Number of violations = 1e3.\n")
    with pytest.raises(FlowError, match="not a count"):
        antenna_violations("[INFO ANT-0002] Found some net violations.\n")


# DRC report

def test_drc_markers_known_answer():
    assert drc_markers((CASES / "flow_drc.lyrdb").read_text()) == 2


def test_drc_clean_report_counts_zero():
    assert drc_markers("<report-database><items/></report-database>") == 0


@pytest.mark.parametrize("text", ["", "<report-database><items>", "<html><items/></html>",
                                  "<report-database><cells/></report-database>"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(FlowError):
        drc_markers(text)


# derate

def test_derate_known_answer():
    # early 0.97 is the smaller margin, and the one-cell line is left out
    assert derate_pct((CASES / "flow_derate.sdc").read_text()) == pytest.approx(3.0)


@pytest.mark.parametrize("early, late, smaller", [(0.95, 1.08, 5.0), (0.92, 1.05, 5.0), (0.98, 1.06, 2.0),
                                                  (0.94, 1.01, 1.0)])
def test_derate_takes_smaller_margin_in_either_order(early, late, smaller):
    sdc = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert derate_pct(sdc) == pytest.approx(smaller)


def test_derate_later_line_overrides_for_cells_only():
    sdc = ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
           "set_timing_derate -late -cell_delay 1.01\n")
    assert derate_pct(sdc) == pytest.approx(1.0)


@pytest.mark.parametrize("sdc, message", [
    ("set_timing_derate -early 0.95\n", "no late"),
    ("set_timing_derate -late 1.05\n", "no early"),
    ("set_timing_derate -early 0.95\nset_timing_derate -late -net_delay 1.05\n", "no late derate on cell"),
    ("set_timing_derate -early 0.95\nset_timing_derate -late one\n", "not a number"),
    ("set_timing_derate -early 0.95\nset_timing_derate 1.05\n", "exactly one"),
    ("", "no early"),
])
def test_missing_or_garbled_derate_fails(sdc, message):
    with pytest.raises(FlowError, match=message):
        derate_pct(sdc)


# bench

def test_bench_fails_on_missing_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "work_folder", lambda: tmp_path)
    monkeypatch.setattr(bench, "run_flow", lambda work: (10.0, 20.0))
    logs = tmp_path / "logs" / bench.RUN
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(slack_metrics("setup", 0.1, 0.2)))
    assert bench.main() == 1
    assert "5_2_route.log is missing" in capsys.readouterr().err


def test_flow_runs_in_the_bench_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.work_folder() == tmp_path.resolve() / "flow"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.work_folder() == bench.ROOT / "build" / "flow"
