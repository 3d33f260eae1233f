import json
from pathlib import Path

import pytest

import benches.flow as bench
from measure.flow import (FlowError, antenna_violations, derate_pct, design_size, drc_markers, read_metrics,
                          route_violations, worst_slack)

CASES = Path(__file__).parent / "cases"


def metrics_case():
    return read_metrics((CASES / "flow_finish_metrics.json").read_text())


def slack_metrics(check, slow, fast):
    return {
        f"finish__timing__{check}__ws__corner:slow": slow,
        f"finish__timing__{check}__ws__corner:fast": fast,
        f"finish__timing__{check}__ws": min(slow, fast),
    }


# slack

def test_slack_known_answer():
    metrics = metrics_case()
    setup, setup_corners = worst_slack(metrics, "setup")
    hold, hold_corners = worst_slack(metrics, "hold")
    assert setup == pytest.approx(0.184)
    assert hold == pytest.approx(0.061)
    assert setup_corners == {"slow": pytest.approx(0.184), "fast": pytest.approx(2.391)}
    assert hold_corners == {"slow": pytest.approx(0.275), "fast": pytest.approx(0.061)}


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("slow, fast, worst", [(-0.12, 0.35, -0.12), (0.35, -0.12, -0.12), (0.8, 0.2, 0.2),
                                               (0.2, 0.8, 0.2)])
def test_slack_picks_worst_corner_in_either_order(check, slow, fast, worst):
    assert worst_slack(slack_metrics(check, slow, fast), check)[0] == pytest.approx(worst)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws__corner:fast", "finish__timing__setup__ws__corner:slow",
                                 "finish__timing__setup__ws"])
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


def test_slack_overall_must_match_worst_corner():
    metrics = slack_metrics("setup", 0.4, 0.9)
    metrics["finish__timing__setup__ws"] = -0.3
    with pytest.raises(FlowError, match="disagrees"):
        worst_slack(metrics, "setup")


@pytest.mark.parametrize("text", ["", "{\"finish__timing__setup__ws\": ", "[0.1, 0.2]"])
def test_garbled_metrics_file_fails(text):
    with pytest.raises(FlowError):
        read_metrics(text)


def test_design_size_known_answer():
    assert design_size(metrics_case()) == (21507, pytest.approx(215430.5), pytest.approx(67.45))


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

def test_digest_follows_every_input(tmp_path):
    first = tmp_path / "rtl.sv"
    second = tmp_path / "flow.sdc"
    first.write_text("module a; endmodule\n")
    second.write_text("create_clock -period 8 clk\n")
    before = bench.inputs_digest([first, second], tmp_path)
    second.write_text("create_clock -period 4 clk\n")
    assert bench.inputs_digest([first, second], tmp_path) != before


def test_bench_inputs_cover_rtl_and_flow():
    names = {path.relative_to(bench.ROOT).as_posix() for path in bench.input_files()}
    assert {"rtl/rx_ctrl.sv", "flow/rx_ctrl.sdc", "flow/config.mk", "flow/run.sh"} <= names


def test_bench_fails_on_missing_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "WORK", tmp_path)
    monkeypatch.setattr(bench, "STAMP", tmp_path / "inputs.sha256")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setattr(bench, "input_files", lambda: [])
    (tmp_path / "inputs.sha256").write_text(bench.inputs_digest([]) + "\n")
    logs = tmp_path / "logs" / bench.RUN
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(slack_metrics("setup", 0.1, 0.2)))
    assert bench.main() == 1
    assert "5_2_route.log is missing" in capsys.readouterr().err
