"""Figures of a finished ORFS run: slack, route and antenna violations, DRC markers, derate, size and run time."""
import json
import math
import re
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")

# The kit's RC corner that goes with each Liberty corner
RC_CORNERS = {"slow": "max", "fast": "min"}

# The overall worst slack and the worst corner's own must agree to within this.
SLACK_AGREEMENT_NS = 0.001

ROUTER_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$", re.MULTILINE)
STAT_MODULE = re.compile(r"^=== (\S+) ===\s*$", re.MULTILINE)
STAT_TOTAL = re.compile(r"^\s+(\S+)\s+\S+\s+cells\s*$", re.MULTILINE)
STAT_CELL = re.compile(r"^\s+(\S+)\s+\S+\s+(sg13g2_\w+)\s*$", re.MULTILINE)
FLIP_FLOP = re.compile(r"sg13g2_s?df\w+")
THREADS = re.compile(r"^flow: (\S+) threads\s*$", re.MULTILINE)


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
    """Worst finish-stage slack in ns, with each corner's own.

    check is "setup" or "hold". Each Liberty corner is timed twice, on the flow's own
    extraction (key "slow") and on the kit's RC corner that goes with it (key
    "slow_rc_max"), and the worst of all is the figure. Every metric must be present,
    and each extraction's overall slack must agree with its worst corner.
    """
    if check not in ("setup", "hold"):
        raise FlowError(f"no slack check named {check!r}")
    if not corners:
        raise FlowError("no corners given")
    figures = {}
    for corner_key, overall_key, suffix in (("corner", "ws", "{corner}"),
                                           ("rc_corner", "ws__rc_corners", "{corner}_rc_{rc}")):
        per_corner = {}
        for corner in corners:
            if corner not in RC_CORNERS:
                raise FlowError(f"no RC corner goes with {corner!r}")
            value = _number(metrics, f"finish__timing__{check}__ws__{corner_key}:{corner}")
            per_corner[suffix.format(corner=corner, rc=RC_CORNERS[corner])] = value
        worst = min(per_corner.values())
        overall = _number(metrics, f"finish__timing__{check}__{overall_key}")
        if abs(overall - worst) > SLACK_AGREEMENT_NS:
            raise FlowError(f"{check} slack {overall} ns over all corners ({overall_key}) disagrees with the "
                            f"worst corner's {worst} ns")
        figures.update(per_corner)
    return min(figures.values()), figures


def design_size(metrics):
    """Standard-cell count, cell area in um^2 and core utilisation in % at the finish stage."""
    count = _number(metrics, "finish__design__instance__count__stdcell")
    area = _number(metrics, "finish__design__instance__area__stdcell")
    utilisation = _number(metrics, "finish__design__instance__utilization")
    if count != int(count) or count <= 0:
        raise FlowError(f"cell count {count} is not a positive count")
    return int(count), area, 100.0 * utilisation


def synth_counts(stat_text, top="rx_ctrl"):
    """Cells and flip-flops of the synthesised netlist, from the top module in yosys's statistics."""
    modules = list(STAT_MODULE.finditer(stat_text))
    starts = [match for match in modules if match.group(1) == top]
    if len(starts) != 1:
        raise FlowError(f"the synthesis statistics hold {len(starts)} sections for {top}")
    following = [match.start() for match in modules if match.start() > starts[0].start()]
    section = stat_text[starts[0].end():following[0] if following else len(stat_text)]
    totals = STAT_TOTAL.findall(section)
    if len(totals) != 1:
        raise FlowError(f"the statistics of {top} hold {len(totals)} cell totals")
    cells = _count(totals[0], "cell total")
    counts = [(_count(count, f"count of {name}"), name) for count, name in STAT_CELL.findall(section)]
    if sum(count for count, _ in counts) != cells:
        raise FlowError(f"the cells listed for {top} add up to {sum(count for count, _ in counts)}, not {cells}")
    flip_flops = sum(count for count, name in counts if FLIP_FLOP.fullmatch(name))
    if flip_flops == 0:
        raise FlowError(f"the statistics of {top} list no flip-flops")
    return cells, flip_flops


def die_size(def_text):
    """Width and height of the die in um, from the DIEAREA rectangle of a DEF file."""
    units = re.findall(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\S+)\s*;", def_text, re.MULTILINE)
    areas = re.findall(r"^\s*DIEAREA\s+(.*?);", def_text, re.MULTILINE)
    if len(units) != 1 or len(areas) != 1:
        raise FlowError("the DEF needs exactly one UNITS DISTANCE MICRONS and one DIEAREA line")
    scale = _count(units[0], "DEF distance unit")
    points = re.fullmatch(r"\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*", areas[0])
    if scale == 0 or points is None:
        raise FlowError(f"DIEAREA '{areas[0].strip()}' is not a rectangle of two points")
    left, bottom, right, top = (int(value) for value in points.groups())
    if right <= left or top <= bottom:
        raise FlowError(f"DIEAREA '{areas[0].strip()}' is empty")
    return (right - left) / scale, (top - bottom) / scale


def flow_threads(log_text):
    """Thread count that flow/run.sh gave ORFS, from its log."""
    counts = THREADS.findall(log_text)
    if len(counts) != 1:
        raise FlowError(f"the flow log states its thread count {len(counts)} times")
    threads = _count(counts[0], "thread count")
    if threads == 0:
        raise FlowError("the flow ran on 0 threads")
    return threads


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
