#!/usr/bin/env python3
"""Device stress over short runs of the lane with one deserialiser branch on its first stream."""
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import lane_run
from lane_run import ROOT, UI, LaneError

sys.path.insert(0, str(ROOT))

from measure import netlist as flattening  # noqa: E402
from measure import stress as stressmeasure  # noqa: E402
from model import transmitter  # noqa: E402
from measure.spice_raw import RawError  # noqa: E402

DATA_START = 8e-9
CHANNEL_DELAY = 1.5e-9
BITS = 48
TAIL = 1e-9
# devices listed on stderr for each figure, worst first
RANKED = 8

# The codes that stress most, so that they cover whatever the training picks:
# the highest boost, both ends of the ring's range and the offset DAC's full
# scale of either sign on each sampler.
STRESS_CODES = {
    "top": {"range": 1, "band": 31, "fine": 63, "ctle": 15, "offset_i": 20, "offset_ib": -20},
    "bottom": {"range": 0, "band": 0, "fine": 0, "ctle": 15, "offset_i": -20, "offset_ib": 20},
}

BRANCH = [
    "xbranch d4g0p d4g0n ck2p ck2n ck1p ck1n ck1_cmos ck250 "
    + " ".join(f"q{index}" for index in range(16)) + " ibdeser0 vcc vdd 0 deser_branch",
    *[f"xload{index} load{index} q{index} vdd 0 sg13g2_inv_1" for index in range(16)],
]


def devices(netlist_path):
    text = "\n".join(path.read_text() for path in (netlist_path, ROOT / "spice" / "buffer.sp",
                                                   ROOT / "spice" / "buffer_wires.sp",
                                                   ROOT / "spice" / "lane.sp"))
    found = flattening.top_devices(text, [lane_run.lane_instance(), BRANCH[0]])
    if not found:
        raise LaneError("no devices found in the lane and the branch")
    return found


def judge(found, runs):
    """Print the worst of each figure over every run, six decimals, with the worst devices on stderr."""
    figures = {}
    for label, waves in runs.items():
        for name, values in zip(("vce", "lv", "vbc"), stressmeasure.device_figures(found, waves)):
            for figure in values:
                figures.setdefault(name, []).append(stressmeasure.Figure(f"{figure.device} ({label} codes)",
                                                                          figure.value))
    worst = {"vce_max_v": stressmeasure.worst(figures["vce"]), "lv_max_v": stressmeasure.worst(figures["lv"]),
             "vbc_max_v": stressmeasure.worst(figures["vbc"])}

    print(f"worst collector-emitter: {worst['vce_max_v'].device}", file=sys.stderr)
    print(f"worst lv terminal pair: {worst['lv_max_v'].device}", file=sys.stderr)
    print(f"worst forward base-collector: {worst['vbc_max_v'].device}", file=sys.stderr)
    for label, name in (("collector-emitter", "vce"), ("lv terminal pair", "lv"), ("forward base-collector", "vbc")):
        for figure in stressmeasure.ranked(figures[name], RANKED):
            print(f"  {label} {figure.value:.6f} V {figure.device}", file=sys.stderr)

    for name, figure in worst.items():
        print(f"{name} = {figure.value:.6f}")


def run(label, codes, header, netlist, folder, nodes):
    folder = folder / label
    folder.mkdir(parents=True, exist_ok=True)
    waveform = transmitter.transmitter(BITS, pattern="prbs7", jitter_seed=7, delay=DATA_START)
    transmitter_file = folder / "transmitter.sp"
    transmitter_file.write_text(transmitter.spice_snippet(waveform, outp="txp", outn="txn"))
    start = DATA_START + CHANNEL_DELAY
    stop = waveform.stop_time + CHANNEL_DELAY + TAIL
    plot = lane_run.transient(folder, header, netlist, "board", transmitter_file, codes, stop,
                              [f"v({node})" for node in nodes], name="stress", extra=BRANCH, start=start)
    time = plot["time"].real
    window = time >= start
    return {node: plot[f"v({node})"].real[window] for node in nodes}


def main():
    _, header, netlist, folder = lane_run.corner()
    found = devices(netlist)
    nodes = sorted({node for device in found for node in device.nodes if node != "0"})
    for label, codes in STRESS_CODES.items():
        print(f"{label} codes: " + ", ".join(f"{name} {value}" for name, value in codes.items()))

    with ThreadPoolExecutor(max_workers=len(STRESS_CODES)) as pool:
        futures = {label: pool.submit(run, label, codes, header, netlist, folder, nodes)
                   for label, codes in STRESS_CODES.items()}
    runs = {label: future.result() for label, future in futures.items()}
    judge(found, runs)
    print(f"devices_checked = {len(found)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, RawError, stressmeasure.StressError, flattening.NetlistError) as error:
        sys.exit(f"stress: {error}")
