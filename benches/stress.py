#!/usr/bin/env python3
"""Device stress over a short run of the lane with one deserialiser branch on its first stream."""
import resource
import sys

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


def judge(found, waves):
    """Print the worst of each figure, six decimals, with the worst devices on stderr."""
    vce, lv, vbc = stressmeasure.device_figures(found, waves)
    worst = {"vce_max_v": stressmeasure.worst(vce), "lv_max_v": stressmeasure.worst(lv),
             "vbc_max_v": stressmeasure.worst(vbc)}

    print(f"worst collector-emitter: {worst['vce_max_v'].device}", file=sys.stderr)
    print(f"worst lv terminal pair: {worst['lv_max_v'].device}", file=sys.stderr)
    print(f"worst forward base-collector: {worst['vbc_max_v'].device}", file=sys.stderr)
    for label, figures in (("collector-emitter", vce), ("lv terminal pair", lv), ("forward base-collector", vbc)):
        for figure in stressmeasure.ranked(figures, RANKED):
            print(f"  {label} {figure.value:.6f} V {figure.device}", file=sys.stderr)

    for name, figure in worst.items():
        print(f"{name} = {figure.value:.6f}")


def main():
    corner_name, header, netlist, folder = lane_run.corner()
    _, codes = lane_run.trained(corner_name, header, netlist, folder)
    waveform = transmitter.transmitter(BITS, pattern="prbs7", jitter_seed=7, delay=DATA_START)
    transmitter_file = folder / "transmitter.sp"
    transmitter_file.write_text(transmitter.spice_snippet(waveform, outp="txp", outn="txn"))

    found = devices(netlist)
    nodes = sorted({node for device in found for node in device.nodes if node != "0"})
    start = DATA_START + CHANNEL_DELAY
    stop = waveform.stop_time + CHANNEL_DELAY + TAIL
    plot = lane_run.transient(folder, header, netlist, "board", transmitter_file, codes, stop,
                              [f"v({node})" for node in nodes], name="stress", extra=BRANCH, start=start)
    time = plot["time"].real
    window = time >= start
    waves = {node: plot[f"v({node})"].real[window] for node in nodes}
    judge(found, waves)
    print(f"devices_checked = {len(found)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, RawError, stressmeasure.StressError, flattening.NetlistError) as error:
        sys.exit(f"stress: {error}")
