#!/usr/bin/env python3
"""Device stress while the supplies ramp up, on the blocks that see them first."""
import re
import resource
import sys

import lane_run
from lane_run import ROOT, LaneError
from stress import judge

sys.path.insert(0, str(ROOT))

from measure import netlist as flattening  # noqa: E402
from measure import stress as stressmeasure  # noqa: E402
from measure.spice_raw import RawError  # noqa: E402

# Both supplies ramp together from zero. The chain's reset is held through the
# ramp and released a little after it, and the run stops once the chain divides.
RAMP = 1e-6
RESET_END = RAMP + 5e-9
STOP = RAMP + 25e-9
# Gear damps the ring's start at longer steps, and with 200 ps it stayed balanced
# to the end of the ramp. At 20 ps it starts by itself near 0.74 us at tt.
# Second-order Gear stopped with a step too small as the ring started, with or
# without rshunt, so the run takes first order and 1 Gohm from every node to ground.
MAX_STEP = "20p"
OPTIONS = "method=gear maxord=1 reltol=1e-3 klu rshunt=1e9"

# Instances of the lane that power up first: the bias, the ring with its DACs,
# clock buffers and proportional path, and the divider chain behind div2.
BLOCKS = ("xbias", "xring", "xoscdac", "xclki", "xclkq", "xprop", "xdiv2", "xchain")

# bias_gen outputs that feed no block here each go into 5 kohm, about 0.5 V at 100 uA.
USED_OUTPUTS = {"ib10", "ib11", "ib12", "ib13", "ib16", "ib19"}

# The detector's outputs sit at a high level, early asserted and late not.
STIMULUS = [
    "vearlyp vcc earlyp_source dc 0.05",
    "vearlyn vcc earlyn_source dc 0.25",
    "vlatep vcc latep_source dc 0.25",
    "vlaten vcc laten_source dc 0.05",
    "rearlyp earlyp_source earlyp 1k",
    "rearlyn earlyn_source earlyn 1k",
    "rlatep latep_source latep 1k",
    "rlaten laten_source laten 1k",
]


def lane_lines(path=ROOT / "spice" / "lane.sp", names=BLOCKS):
    """The lane subckt's instance lines of the named blocks, continuation lines joined."""
    logical = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            logical.append(line)
    # The lane's vss port is the deck's ground.
    logical = [re.sub(r"(?i)(?<=\s)vss(?=\s|$)", "0", line) for line in logical]
    found = {line.split()[0].lower(): line for line in logical if line.split()[0].lower() in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise LaneError(f"lane.sp has no instance {', '.join(missing)}")
    return [found[name] for name in names]


def unused_outputs(bias_line):
    outputs = [word for word in bias_line.split()[1:] if re.fullmatch(r"ib\w+", word)]
    loads = []
    for output in outputs:
        if output in USED_OUTPUTS:
            continue
        loads.append(f"xrload_{output} {output} 0 0 rppd w=1u l=19u")
    return loads


def ramp(name, node, level):
    return f"v{name} {node} 0 pwl(0 0 {RAMP:.6g} {level})"


def code_lines(codes):
    """Ring codes as the logic drives them, rising with vdd."""
    lines = []
    for prefix, value, width in (("band", codes["band"], 5), ("fine", codes["fine"], 6)):
        for bit in range(width):
            lines.append(ramp(f"{prefix}{bit}", f"{prefix}{bit}", "{vdd}" if int(value) >> bit & 1 else "0"))
    lines.append(ramp("range", "range", "{vdd}" if codes["range"] else "0"))
    return lines


def deck(header, netlist, blocks, codes, control):
    return "\n".join([
        "cavpeak-rx power-up of the bias, clock and divider chain",
        f".include {header}",
        f".include {netlist}",
        "",
        ramp("cc", "vcc", "{vcc}"),
        ramp("dd", "vdd", "{vdd}"),
        f"vrst rst 0 pwl(0 0 {RAMP:.6g} {{vdd}} {RESET_END:.6g} {{vdd}} {RESET_END + 50e-12:.6g} 0)",
        *code_lines(codes),
        *STIMULUS,
        *blocks,
        *unused_outputs(blocks[0]),
        f".option {OPTIONS}",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def devices(netlist_path, blocks):
    text = "\n".join(path.read_text() for path in (netlist_path, ROOT / "spice" / "lane.sp"))
    found = flattening.top_devices(text, blocks)
    if not found:
        raise LaneError("no devices found in the power-up blocks")
    return found


def ring_frequency(time, wave, start):
    """Mean frequency of the rising zero crossings after start, or 0 if there are fewer than three."""
    window = time >= start
    time, wave = time[window], wave[window]
    rising = (wave[:-1] < 0) & (wave[1:] >= 0)
    index = rising.nonzero()[0]
    if len(index) < 3:
        return 0.0
    crossings = time[index] - wave[index] * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def main():
    corner_name, header, netlist, folder = lane_run.corner()
    _, codes = lane_run.trained(corner_name, header, netlist, folder)
    blocks = lane_lines()
    found = devices(netlist, blocks)
    nodes = sorted({node for device in found for node in device.nodes if node != "0"})

    control = ["save " + " ".join(f"v({node})" for node in nodes),
               f"tran {MAX_STEP} {STOP:.6g} 0 {MAX_STEP}",
               "write powerup.raw"]
    plot = lane_run.ngspice(folder, "powerup", deck(header, netlist, blocks, codes, control))
    time = plot["time"].real
    if len(time) == 0 or time[-1] < STOP * (1 - 1e-6):
        raise LaneError(f"powerup: the run stopped at {time[-1] if len(time) else 0.0:.6g} s of {STOP:.6g} s")

    frequency = ring_frequency(time, plot["v(ringip)"].real - plot["v(ringin)"].real, STOP - 10e-9)
    if frequency < 1e9:
        raise LaneError("the ring does not run at the end of the ramp")
    waves = {node: plot[f"v({node})"].real for node in nodes}
    judge(found, waves)
    print(f"ring_ghz = {frequency / 1e9:.4f}")
    print(f"devices_checked = {len(found)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, RawError, stressmeasure.StressError, flattening.NetlistError) as error:
        sys.exit(f"powerup: {error}")
