"""Figures of a finished ORFS run: slack, route and antenna violations, DRC markers and derate."""
import json
import math
import re
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")

# The overall worst slack and the worst corner's own must agree to within this.
SLACK_AGREEMENT_NS = 0.001

ROUTER_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$", re.MULTILINE)


class FlowError(ValueError):
    pass


def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what} '{text}' is not a count")
    return int(text)


def _number(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} = {value!r} is not a finite number")
    return float(value)


def read_metrics(text):
    """Metrics of one ORFS stage, from the text of its JSON file."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"metrics do not parse ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError("metrics are not a JSON object")
    return metrics


def worst_slack(metrics, check, corners=CORNERS):
    """Worst finish-stage slack over the corners, with each corner's own, in ns.

    check is "setup" or "hold". Every corner's metric and the overall one must be
    present, and the overall one must agree with the worst corner.
    """
    if check not in ("setup", "hold"):
        raise FlowError(f"no slack check named {check!r}")
    per_corner = {corner: _number(metrics, f"finish__timing__{check}__ws__corner:{corner}") for corner in corners}
    if not per_corner:
        raise FlowError("no corners given")
    worst = min(per_corner.values())
    overall = _number(metrics, f"finish__timing__{check}__ws")
    if abs(overall - worst) > SLACK_AGREEMENT_NS:
        raise FlowError(f"{check} slack {overall} ns over all corners disagrees with the worst corner's {worst} ns")
    return worst, per_corner


def design_size(metrics):
    """Standard-cell count, cell area in um^2 and core utilisation in % at the finish stage."""
    count = _number(metrics, "finish__design__instance__count__stdcell")
    area = _number(metrics, "finish__design__instance__area__stdcell")
    utilisation = _number(metrics, "finish__design__instance__utilization")
    if count != int(count) or count <= 0:
        raise FlowError(f"cell count {count} is not a positive count")
    return int(count), area, 100.0 * utilisation


def route_violations(log_text):
    """Violations left by the detailed router, from the last count that its log prints."""
    counts = ROUTER_VIOLATIONS.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log holds no count of violations")
    return _count(counts[-1], "router violation count")


def antenna_violations(log_text):
    """Nets that break the antenna rule, from the last check_antennas summary of a log."""
    counts = ANTENNA_NETS.findall(log_text)
    if not counts:
        raise FlowError("the log holds no antenna check summary")
    return _count(counts[-1], "antenna violation count")


def drc_markers(lyrdb_text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report does not parse ({error})") from None
    if root.tag != "report-database":
        raise FlowError(f"DRC report's root is <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise FlowError("DRC report has no <items> section")
    return len(items.findall("item"))


def _sdc_commands(sdc_text):
    joined = re.sub(r"\\\n", " ", sdc_text)
    for line in joined.splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            yield line.split()


def derate_pct(sdc_text):
    """Smallest on-chip-variation margin, in %, that the SDC's global set_timing_derate lines give.

    A line that leaves out a choice (cell or net delay, clock or data path, rise or
    fall) covers every value of it, and a later line overrides an earlier one. Early
    and late must each cover every combination. Lines that name objects derate only
    those, so they are left out.
    """
    scopes = {"delay": ("cell", "net"), "path": ("clock", "data"), "edge": ("rise", "fall")}
    flags = {"cell": "-cell_delay", "net": "-net_delay", "clock": "-clock", "data": "-data",
             "rise": "-rise", "fall": "-fall"}
    factors = {}
    for words in _sdc_commands(sdc_text):
        if words[0] != "set_timing_derate":
            continue
        options = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) > 1:
            continue
        if len(values) != 1:
            raise FlowError(f"set_timing_derate without one factor: {' '.join(words)}")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"derate factor '{values[0]}' is not a number") from None
        kinds = [kind for kind in ("early", "late") if f"-{kind}" in options]
        if len(kinds) != 1:
            raise FlowError(f"set_timing_derate needs exactly one of -early and -late: {' '.join(words)}")
        chosen = [[value for value in values if flags[value] in options] or list(values)
                  for values in scopes.values()]
        for delay in chosen[0]:
            for path in chosen[1]:
                for edge in chosen[2]:
                    factors[(kinds[0], delay, path, edge)] = factor

    margins = []
    for kind in ("early", "late"):
        for delay in scopes["delay"]:
            for path in scopes["path"]:
                for edge in scopes["edge"]:
                    key = (kind, delay, path, edge)
                    if key not in factors:
                        raise FlowError(f"no {kind} derate on {delay} delays of {path} paths ({edge})")
                    factor = factors[key]
                    margins.append(100.0 * (1.0 - factor if kind == "early" else factor - 1.0))
    return min(margins)
