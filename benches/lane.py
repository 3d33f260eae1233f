#!/usr/bin/env python3
"""Transistor lane over a channel, PRBS7 compared at the four 4 GBd streams."""
import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bits as bitcheck  # noqa: E402
from model import cdr  # noqa: E402
from model import eye as eyemeasure  # noqa: E402
from model import transmitter  # noqa: E402
from model.spice_raw import read_raw  # noqa: E402

UI = 62.5e-12
PREAMBLE = 400
COMPARED = 1000
CHANNEL_DELAY = {"board": 1.5e-9, "package": 0.15e-9}
STREAM_ORDER = (0, 1, 2, 3)
RING_NOMINAL = 8e9
POWER_UP = 10e-9


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def corner():
    name = os.environ.get("SIGNOFF_CORNER")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (name and header and netlist and folder):
        sys.exit("lane: run through signoff (SIGNOFF_CORNER, _HEADER, _NETLIST and _DIR must be set)")
    return name, Path(header), Path(netlist), Path(folder)


def codes_for(corner_name):
    table = tomllib.loads((ROOT / "benches" / "lane_codes.toml").read_text())
    if corner_name not in table:
        sys.exit(f"lane: benches/lane_codes.toml has no codes for {corner_name}")
    return table[corner_name]


def bit_sources(prefix, value, width, signed=False):
    """DC sources for one code at CMOS levels, LSB first; signed codes are sign and magnitude."""
    lines = []
    magnitude = abs(int(value)) if signed else int(value)
    if magnitude >= 1 << width:
        sys.exit(f"lane: code {prefix} = {value} does not fit {width} bits")
    for bit in range(width):
        level = "{vdd}" if magnitude >> bit & 1 else "0"
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 dc {level}")
    if signed:
        lines.append(f"v{prefix}sign {prefix}sign 0 dc {'{vdd}' if value < 0 else '0'}")
    return lines


def code_lines(codes):
    lines = []
    lines += bit_sources("ctle", codes["ctle"], 4)
    lines += bit_sources("offi", codes["offset_i"], 5, signed=True)
    lines += bit_sources("offb", codes["offset_ib"], 5, signed=True)
    lines += bit_sources("band", codes["band"], 5)
    lines += bit_sources("fine", codes["fine"], 6)
    lines.append(f"vrange range 0 dc {'{vdd}' if codes['range'] else '0'}")
    return lines


def lane_instance():
    ports = (
        ["padp", "padn"]
        + [f"ctle{bit}" for bit in range(4)]
        + [f"offi{bit}" for bit in range(5)] + ["offisign"]
        + [f"offb{bit}" for bit in range(5)] + ["offbsign"]
        + [f"band{bit}" for bit in range(5)]
        + [f"fine{bit}" for bit in range(6)] + ["range", "rst"]
        + [f"d4g{index}{side}" for index in range(4) for side in "pn"]
        + ["ck4p", "ck4n", "qearlyp", "qearlyn", "qlatep", "qlaten"]
        + ["vcc", "vdd", "0"]
    )
    return "xlane " + " ".join(ports) + " lane"


SAVED = [
    "v(xlane.samplep)", "v(xlane.samplen)",
    "v(xlane.ringip)", "v(xlane.ringin)",
    "v(ck4p)", "v(ck4n)",
    *[f"v(d4g{index}{side})" for index in range(4) for side in "pn"],
    "v(xlane.earlyp)", "v(xlane.earlyn)", "v(xlane.latep)", "v(xlane.laten)",
    "i(vcc)", "i(vdd)",
]


def write_deck(folder, header, netlist, channel, codes, waveform, stop):
    transmitter_text = transmitter.spice_snippet(waveform, outp="txp", outn="txn")
    (folder / "transmitter.sp").write_text(transmitter_text)
    deck = [
        f"cavpeak-rx lane over the {channel} channel",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'lane.sp'}",
        f".include {ROOT / 'spice' / 'channel' / (channel + '.sp')}",
        f".include {folder / 'transmitter.sp'}",
        "",
        "vcc vcc 0 pwl(0 0 1n {vcc})",
        "vdd vdd 0 pwl(0 0 1n {vdd})",
        "vrst rst 0 pwl(0 0 1n {vdd} 4n {vdd} 4.05n 0)",
        *code_lines(codes),
        "",
        f"xchannel txp txn padp padn channel_{channel}",
        lane_instance(),
        "",
        "* The lane has no DC operating point that ngspice finds, so it powers up from zero.",
        "* A small I/Q imbalance starts the ring, which a noiseless simulation would leave balanced.",
        ".ic v(xlane.ringqp)=0.05 v(xlane.ringqn)=0",
        ".option method=gear maxord=2 itl4=100",
        ".control",
        "set num_threads=1",
        "save " + " ".join(SAVED),
        f"tran 1p {stop:.4g} 0 1p uic",
        "write lane.raw",
        ".endc",
        ".end",
    ]
    path = folder / "lane.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def main():
    channel = os.environ.get("LANE_CHANNEL", "board")
    if channel not in CHANNEL_DELAY:
        sys.exit(f"lane: unknown channel {channel!r}")
    corner_name, header, netlist, folder = corner()
    codes = codes_for(corner_name)

    sent_count = PREAMBLE + COMPARED + 80
    waveform = transmitter.transmitter(sent_count, pattern="prbs7", jitter_seed=7, delay=POWER_UP)
    stop = waveform.stop_time + CHANNEL_DELAY[channel] + 1.5e-9
    deck = write_deck(folder, header, netlist, channel, codes, waveform, stop)

    log = folder / "lane.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower() and "simulation interrupted" in text.lower():
        sys.exit(f"lane: ngspice failed (exit {result.returncode}), see {log}")

    plot = read_raw(folder / "lane.raw")
    time = plot["time"].real
    start = POWER_UP + CHANNEL_DELAY[channel]
    settle = start + PREAMBLE * UI

    # sampler-input eye
    sample = plot["v(xlane.samplep)"].real - plot["v(xlane.samplen)"].real
    driven = time <= waveform.stop_time + CHANNEL_DELAY[channel]
    measured = eyemeasure.measure_eye(time[driven], sample[driven], UI, settle=settle, bits=waveform.bits)
    figure("eye_height_mv", measured.height_mv)
    figure("eye_width_ui", measured.width_ui)

    # ring against the data
    ring = plot["v(xlane.ringip)"].real - plot["v(xlane.ringin)"].real
    edges = bitcheck.clock_edges(time, ring)
    figure("ring_frequency_error_pct", (cdr.frequency(edges[edges > settle]) / RING_NOMINAL - 1) * 100)
    figure("ring_start_error_pct", (cdr.frequency(edges[edges < start + 40 * UI]) / RING_NOMINAL - 1) * 100)
    settled = cdr.settled_ui(edges[edges > start], start)
    if settled is None:
        sys.exit("lane: the ring's phase is still moving at the end of the run")
    figure("cdr_settled_bit", settled)

    # bits at the four streams
    streams = [plot[f"v(d4g{index}p)"].real - plot[f"v(d4g{index}n)"].real for index in range(4)]
    clock = plot["v(ck4p)"].real - plot["v(ck4n)"].real
    decided = bitcheck.sample_streams(time, streams, clock, phase=codes.get("stream_phase", 0.5))
    try:
        comparison = bitcheck.compare_streams(decided, waveform.bits, STREAM_ORDER)
    except bitcheck.NoAlignmentError as error:
        print(f"lane: {error}")
        diagnostic = bitcheck.search_order(decided, waveform.bits)
        if diagnostic:
            best = diagnostic[0]
            print(f"lane: diagnostic only, best stream order and polarity: {best}")
        sys.exit(1)
    figure("errors", comparison.errors)
    figure("bits", comparison.bits)

    # supply power over the compared window
    window = time > settle
    power = -(np.trapezoid(plot["i(vcc)"].real[window], time[window]) * float(os.environ["SIGNOFF_VCC"])
              + np.trapezoid(plot["i(vdd)"].real[window], time[window]) * float(os.environ["SIGNOFF_VDD"]))
    power /= time[window][-1] - time[window][0]
    figure("lane_power_mw", power * 1e3)

    plot_eye(time[driven], sample[driven], settle, measured, folder / "eye.png", f"{channel} channel, {corner_name}")


def plot_eye(time, sample, settle, measured, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    later = time > settle
    phase = ((time[later] - measured.clock_phase) % (2 * UI)) / UI
    figure_, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(phase, sample[later] * 1e3, ",", alpha=0.4)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("sampler input (mV)")
    axes.set_title(f"{title}: {measured.height_mv:.0f} mV, {measured.width_ui:.2f} UI (schematic)")
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


if __name__ == "__main__":
    main()
