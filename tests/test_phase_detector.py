import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure.netlist import parse_subckts, top_devices

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "phase_detector.sp"
TOP_LINES = [
    "xpd d0p d0n e0p e0n d1p d1n e1p e1n ckip ckin earlyp earlyn latep laten ibpd vccpd 0 alexander_pd",
    "xel earlyp earlyn latep laten ck1p ck1n qearlyp qearlyn qlatep qlaten ibel vccel 0 el_latch",
]


def bench_text():
    return BENCH.read_text()


def control_block():
    text = bench_text()
    start = text.index("\n.control\n")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def listed(name):
    """Words of a control-section list built up over several set lines."""
    words = []
    for line in control_block().splitlines():
        match = re.fullmatch(rf"set {name} = \( (.*) \)", line.strip())
        if match:
            words += [word for word in match.group(1).split() if word != f"${name}"]
    if not words:
        raise AssertionError(f"no list {name} in the bench")
    return words


def timing():
    """Sample instants and counting windows, as the bench states them."""
    block = control_block()
    index = re.search(r"floor\(0\.5 \+ \(([\d.]+)p \+ period\*([\d.]+)p \+ ([\d.]+)p - time\[0\]\)/step\)", block)
    first = re.search(r"let period = (\d+)\n", block)
    last = re.search(r"while period le (\d+)", block)
    end_a = re.search(r"if period le (\d+)", block)
    start_b = re.search(r"if period ge (\d+)", block)
    stop = re.search(r"tran \S+ ([\d.]+)n", block)
    if not all((index, first, last, end_a, start_b, stop)):
        raise AssertionError("the bench's sampling lines have changed shape")
    offset, period, after = (float(value) * 1e-12 for value in index.groups())
    window_a = range(int(first.group(1)), int(end_a.group(1)) + 1)
    window_b = range(int(start_b.group(1)), int(last.group(1)) + 1)
    return offset, period, after, window_a, window_b, float(stop.group(1)) * 1e-9


def test_lv_lists_hold_every_lv_device():
    cells = (ROOT / "spice" / "alexander_pd.sp").read_text() + (ROOT / "spice" / "el_latch.sp").read_text()
    devices = [device for device in top_devices(cells, TOP_LINES) if device.model.startswith("sg13_lv_")]
    names, drains, gates = listed("lvdev"), listed("lvdrain"), listed("lvgate")
    assert len(names) == len(drains) == len(gates)
    assert sorted(names) == sorted(device.path for device in devices)
    by_name = {device.path: device for device in devices}
    for name, drain, gate in zip(names, drains, gates):
        nodes = by_name[name].nodes
        assert (nodes[0], nodes[1]) == (drain, gate), name
        assert nodes[2] == nodes[3] == "0", f"{name} has its source or bulk off vss"


def test_lane_port_lists_match():
    cells = parse_subckts((ROOT / "spice" / "alexander_pd.sp").read_text() + (ROOT / "spice" / "el_latch.sp").read_text())
    assert len(cells["alexander_pd"].ports) == len(TOP_LINES[0].split()) - 2
    assert len(cells["el_latch"].ports) == len(TOP_LINES[1].split()) - 2


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4e} {value:.4f}" for time, value in points) + ")"


def held(values, offset, period, after, stop):
    """A waveform that holds values[k] around the sample of period k, changing midway between samples."""
    points = [(0.0, 0.0)]
    for k in sorted(values):
        centre = offset + k * period + after
        points += [(centre - period / 2 + 1e-12, values[k]), (centre + period / 2 - 1e-12, values[k])]
    points.append((stop, 0.0))
    return pwl(sorted(points))


def synthetic_deck(early, late, lv_peaks, currents_ma=(4.0, 1.0, 0.5), drop=()):
    """The bench's control section over sources with known answers.

    early and late map a period to the differential output at its sample, lv_peaks
    maps a listed node to (time, peak), and drop leaves nodes out.
    """
    offset, period, after, window_a, window_b, stop = timing()
    periods = list(window_a) + list(window_b)
    lines = ["phase detector bench measurement on known sources"]
    for name, values in (("early", early), ("late", late)):
        wave = {k: values.get(k, -0.2) for k in periods}
        if f"{name}p" not in drop:
            lines.append(f"v{name}p {name}p 0 {held({k: 2.4 + v / 2 for k, v in wave.items()}, offset, period, after, stop)}")
        lines.append(f"v{name}n {name}n 0 {held({k: 2.4 - v / 2 for k, v in wave.items()}, offset, period, after, stop)}")
    lines.append("vcc vcc 0 2.5")
    for (supply, load) in zip(("vccpd", "vccpp", "vccel"), currents_ma):
        lines += [f"{supply} {supply} 0 2.5", f"r{supply} {supply} 0 {2.5 / load * 1e3:.6g}"]

    inner = {"xpd": [], "xel": []}
    top = []
    for node in sorted(set(listed("lvdrain") + listed("lvgate"))):
        time, peak = lv_peaks.get(node, (None, 0.5))
        if time is None:
            source = f"dc {peak}"
        else:
            source = pwl([(0, 0.5), (time - 20e-12, 0.5), (time, peak), (time + 20e-12, 0.5), (stop, 0.5)])
        instance, _, local = node.rpartition(".")
        target = inner[instance] if instance else top
        target.append(f"v{local} {local} 0 {source}")
    for instance, body in inner.items():
        lines += [f".subckt fake_{instance} dummy", f"rdummy dummy 0 1k", *body, ".ends"]
        lines.append(f"{instance} dummy_{instance} fake_{instance}")
    lines += top
    lines.append(control_block())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / "bench.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+\d.eE]+)$", output, flags=re.M)}
    worst = re.search(r"^worst lv device (\S+)$", output, flags=re.M)
    return figures, worst.group(1) if worst else None, output


def run_clean(tmp_path, deck):
    figures, worst, output = run(tmp_path, deck)
    assert not re.search(r"error", output, flags=re.I), output[-2000:]
    return figures, worst


def pattern():
    _, _, _, window_a, window_b, _ = timing()
    a, b = list(window_a), list(window_b)
    early = {k: 0.2 for k in a[:6]} | {k: 0.2 for k in b[:2]}
    late = {a[-1]: 0.2} | {k: 0.2 for k in b[-5:]}
    return early, late, len(a), len(b)


def test_counts_currents_and_worst_lv(tmp_path):
    early, late, _, _ = pattern()
    peaks = {"xpd.cxl0": (2.0e-9, 0.97), "xel.cme": (3.0e-9, 0.90)}
    figures, worst = run_clean(tmp_path, synthetic_deck(early, late, peaks))
    assert figures["early_data_late"] == 6 and figures["late_data_late"] == 1
    assert figures["early_data_early"] == 2 and figures["late_data_early"] == 5
    assert figures["undecided_periods"] == 0
    assert figures["pd_icc_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["prop_icc_ma"] == pytest.approx(1.0, rel=1e-3)
    assert figures["el_icc_ma"] == pytest.approx(0.5, rel=1e-3)
    assert figures["pd_power_mw"] == pytest.approx(5.5 * 2.5, rel=1e-3)
    assert figures["pd_lv_max_v"] == pytest.approx(0.97, abs=2e-3)
    assert worst == "xpd.xmxl0"


def test_swapped_outputs_swap_the_counts(tmp_path):
    early, late, count_a, count_b = pattern()
    flipped_early = {k: -v for k, v in early.items()}
    flipped_late = {k: -v for k, v in late.items()}
    _, _, _, window_a, window_b, _ = timing()
    flipped_early |= {k: 0.2 for k in list(window_a) + list(window_b) if k not in early}
    flipped_late |= {k: 0.2 for k in list(window_a) + list(window_b) if k not in late}
    figures, _ = run_clean(tmp_path, synthetic_deck(flipped_early, flipped_late, {}))
    assert figures["early_data_late"] == count_a - 6 and figures["late_data_late"] == count_a - 1
    assert figures["early_data_early"] == count_b - 2 and figures["late_data_early"] == count_b - 5


def test_worst_lv_either_order_and_gate_to_drain(tmp_path):
    figures, worst = run_clean(tmp_path, synthetic_deck({}, {}, {"xpd.cxl0": (2.0e-9, 0.90), "xel.cme": (3.0e-9, 0.97)}))
    assert figures["pd_lv_max_v"] == pytest.approx(0.97, abs=2e-3)
    assert worst == "xel.xm1"
    figures, worst = run_clean(tmp_path, synthetic_deck({}, {}, {"xpd.cal0m": (2.5e-9, -0.4), "xpd.nref": (None, 0.8)}))
    assert figures["pd_lv_max_v"] == pytest.approx(1.2, abs=2e-3)
    assert worst == "xpd.xmal0m"


def test_power_up_peak_is_left_out(tmp_path):
    figures, _ = run_clean(tmp_path, synthetic_deck({}, {}, {"xpd.coe": (0.2e-9, 1.5)}))
    assert figures["pd_lv_max_v"] == pytest.approx(0.5, abs=2e-3)


def test_weak_output_counts_as_undecided(tmp_path):
    _, _, _, window_a, _, _ = timing()
    figures, _ = run_clean(tmp_path, synthetic_deck({window_a[3]: 0.01}, {}, {}))
    assert figures["undecided_periods"] == 1


def test_missing_output_fails(tmp_path):
    _, _, output = run(tmp_path, synthetic_deck({}, {}, {}, drop=("latep",)))
    assert re.search(r"error", output, flags=re.I)
