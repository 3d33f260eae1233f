#!/usr/bin/env python3
"""Buffer bench: the lane's buffer subckt against the same core with plain resistor loads."""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.ac import ResponseError, bandwidth, gain_db  # noqa: E402
from measure.spice_raw import RawError, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUFFER = ROOT / "spice" / "buffer.sp"
CORE = ROOT / "spice" / "buffer_core.sp"

# nets of each stage inside the buffer subckt: input, output, collectors, loads, bias
STAGE_NETS = [
    (("inp", "inn"), ("midp", "midn"), ("col1p", "col1n"), ("load1p", "load1n"), "ib1"),
    (("midp", "midn"), ("outp", "outn"), ("col2p", "col2n"), ("load2p", "load2n"), "ib2"),
]
INNER_NETS = ["col1p", "col1n", "load1p", "load1n", "midp", "midn", "col2p", "col2n", "load2p", "load2n"]

# The 10 MHz point lies below the HBT thermal pole, so DC gain and ripple include self-heating.
SWEEP_POINTS, SWEEP_LOW, SWEEP_HIGH = 1600, 10e6, 80e9

# The reference stages fall 3 dB below 12 GHz at every corner, so their sweep stops near 30 GHz
# on the same frequency grid and gives the same figures.
REFERENCE_POINTS = 600

# The bandwidth, ripple and enhancement-ratio rows hold at ss_hot alone, so the reference
# search, and Co and CL beside it, run there only. DC gain holds at every corner.
ENHANCEMENT_CORNERS = ("ss_hot",)

# first reference load length, near the gain-matched lengths of 1.48 to 1.57 um over corners
FIRST_LENGTH = 1.55

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|undefined parameter|unable to open")


class BenchError(Exception):
    pass


def network(path=BUFFER, core=CORE):
    """Load length and bridge cmim side of each stage, as the core's schematic draws them, and the
    inductors that the buffer subckt hangs on the core."""
    text, core_text = Path(path).read_text(), Path(core).read_text()
    stages = []
    for index in (1, 2):
        load = re.search(rf"(?im)^xrl{index}1\s+\S+\s+load{index}p\s+\S+\s+rppd\s.*\bl=(\S+)", core_text)
        side = re.search(rf"(?im)^xcb{index}1\s+col{index}p\s+\S+\s+cap_cmim\s+w=(\S+)", core_text)
        bridge = re.search(rf"(?im)^xlb{index}p\s+col{index}p\s+\S+\s+ind_q6\s+l=(\S+)\s*$", text)
        shunt = re.search(rf"(?im)^xls{index}p\s+load{index}p\s+vcc\s+ind_q6\s+l=(\S+)\s*$", text)
        if not (load and side and bridge and shunt):
            raise BenchError(f"stage {index} of the buffer not found in {path} and {core}")
        stages.append({"rlength": load.group(1), "cside": side.group(1),
                       "bridge": bridge.group(1), "shunt": shunt.group(1)})
    return stages


def subcircuit(text, name):
    """Lines of one subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", joined)
    if not found:
        raise BenchError(f"no subckt {name} in the netlist")
    return found.group(0).splitlines()


# load resistors of the core, by the nets they join
LOADS = [{"midp", "load1p"}, {"midn", "load1n"}, {"outp", "load2p"}, {"outn", "load2n"}]


def reference_core(text):
    """The core as simulated (schematic or extracted), renamed, with its four load rppd lengths set by rref."""
    lines = subcircuit(text, "buffer_core")
    lines[0] = re.sub(r"(?i)^\.subckt\s+buffer_core\b", ".subckt buffer_core_reference", lines[0])
    found = []
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 5 or words[4].lower() != "rppd" or not words[0].lower().startswith("x"):
            continue
        ends = {words[1].lower(), words[2].lower()}
        if ends not in LOADS:
            continue
        if not re.search(r"(?i)\bl\s*=\s*\S+", line):
            raise BenchError(f"load resistor without a length: {line}")
        lines[number] = re.sub(r"(?i)\bl\s*=\s*\S+", "l={rref}", line)
        found.append(frozenset(ends))
    if sorted(map(sorted, found)) != sorted(map(sorted, LOADS)):
        raise BenchError(f"expected one rppd load on each of {LOADS}, found {[sorted(ends) for ends in found]}")
    return "\n".join(lines) + "\n"


# Each sampler-input net carries what the lane hangs on it: four samplers, the
# two data samplers' offset DACs and the edge samplers' code-zero DACs. The
# route itself is in buffer_wires.
SURROUNDINGS = """
* second CTLE stage as the source, at code 8, fed low level through 50 ohm
vsrcp srcp 0 dc 1.4 ac 0.5
vsrcn srcn 0 dc 1.4 ac 0.5 180
xrsp srcp ctlep 0 rppd w=6u l=0.88u
xrsn srcn ctlen 0 rppd w=6u l=0.88u
xctle ctlep ctlen inp inn 0 0 0 code3 ibctle vcc 0 ctle_stage_cascode
vcode3 code3 0 dc {vdd}
ibctle vcc ibctle dc 100u

* Clocks are held static with two samplers tracking and two holding, as the
* quadrature clock leaves them at any instant.
vckh ckhigh 0 dc 1.55
vckl cklow 0 dc 1.25
xrckh ckhigh ckh 0 rppd w=6u l=0.88u
xrckl cklow ckl 0 rppd w=6u l=0.88u
xsd0 outp outn ckl ckh qd0p qd0n offd0p offd0n ibsd0 vcc 0 sampler
xsd1 outp outn ckh ckl qd1p qd1n offd1p offd1n ibsd1 vcc 0 sampler
xse0 outp outn ckl ckh qe0p qe0n offe0p offe0n ibse0 vcc 0 sampler
xse1 outp outn ckh ckl qe1p qe1n offe1p offe1n ibse1 vcc 0 sampler
xdd0 offd0p offd0n 0 0 0 0 0 0 ibdd0 vcc vdd 0 offset_dac
xdd1 offd1p offd1n 0 0 0 0 0 0 ibdd1 vcc vdd 0 offset_dac
xde0 offe0p offe0n 0 0 0 0 0 0 ibde0 vcc vdd 0 offset_dac
xde1 offe1p offe1n 0 0 0 0 0 0 ibde1 vcc vdd 0 offset_dac
ibsd0 vcc ibsd0 dc 100u
ibsd1 vcc ibsd1 dc 100u
ibse0 vcc ibse0 dc 100u
ibse1 vcc ibse1 dc 100u
ibdd0 vcc ibdd0 dc 100u
ibdd1 vcc ibdd1 dc 100u
ibde0 vcc ibde0 dc 100u
ibde1 vcc ibde1 dc 100u

* supplies and bias, the stages on their own source
vcc vcc 0 dc {vcc}
vdd vdd 0 dc {vdd}
vbuf vccb 0 dc {vcc}
ib1 vcc ib1 dc 100u
ib2 vcc ib2 dc 100u
"""

WIRES = "xwires midp midn outp outn 0 buffer_wires"


def core(col, load, name="buffer_core"):
    """The core with each stage's collector and load nets on the given nets."""
    return (f"xcore inp inn midp midn outp outn {col[0][0]} {col[0][1]} {load[0][0]} {load[0][1]}"
            f" {col[1][0]} {col[1][1]} {load[1][0]} {load[1][1]} ib1 ib2 0 {name}")


def inductors(index, stage):
    _, (op, om), col, load, _ = STAGE_NETS[index - 1]
    return "\n".join([
        f"xlb{index}p {col[0]} {op} ind_q6 l={stage['bridge']}",
        f"xlb{index}n {col[1]} {om} ind_q6 l={stage['bridge']}",
        f"xls{index}p {load[0]} vccb ind_q6 l={stage['shunt']}",
        f"xls{index}n {load[1]} vccb ind_q6 l={stage['shunt']}",
    ])


def reference_core_instance():
    """Inductor ports shorted, which shorts the bridge cmim too and leaves the rppd load alone."""
    outputs = [STAGE_NETS[index][1] for index in (0, 1)]
    return core(outputs, [("vccb", "vccb"), ("vccb", "vccb")], "buffer_core_reference")


def forced_stage(index, stage, mode, levels):
    """A stage without inductors, its network nets held at their operating point.

    Mode "col" drives the collectors with 1 V of AC, mode "out" the outputs. A lone cmim of the
    bridge size is driven beside it, so that the bridge can be taken off the driven net.
    """
    _, (op, om), col, load, _ = STAGE_NETS[index - 1]
    lines = []
    driven = col if mode == "col" else (op, om)
    for net in (*col, *load, op, om):
        ac = {driven[0]: " ac 1", driven[1]: " ac 1 180"}.get(net, "")
        lines.append(f"vf{net} {net} 0 dc {levels[net]:.6f}{ac}")
    lines.append(f"vcb{index} cb{index} 0 dc 0 ac 1")
    lines.append(f"xcb{index} cb{index} 0 cap_cmim w={stage['cside']} l={stage['cside']}")
    return "\n".join(lines)


def deck(title, body, analysis, extra="", driven=True, supply=False):
    """A deck of the bench. Only the enhanced deck takes a separate operating point, for its
    supply current and levels, since the AC analysis solves its own."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    surroundings = SURROUNDINGS if driven else SURROUNDINGS.replace(" ac 0.5 180", "").replace(" ac 0.5", "")
    operating = 'op\necho "supply_current = $&i(vbuf)"\n' if supply else ""
    return f"""{title}
.include {header}
.include {netlist}
.include {BUFFER}
{extra}
{surroundings}
{body}

.control
set num_threads=1
{operating}{analysis}
.endc
.end
"""


def sweep_command(points=SWEEP_POINTS):
    """The AC sweep over the first points of the full sweep's grid."""
    if not 3 <= points <= SWEEP_POINTS:
        raise BenchError(f"a sweep of {points} points is outside the grid of {SWEEP_POINTS}")
    top = SWEEP_LOW + (points - 1) * (SWEEP_HIGH - SWEEP_LOW) / (SWEEP_POINTS - 1)
    return f"ac lin {points} {SWEEP_LOW:g} {top:.9g}"


def sweep(raw, levels=False, points=SWEEP_POINTS):
    lines = []
    if levels:
        lines += [f'echo "level_{net} = $&v({net})"' for net in ("outp", "outn")]
        lines += [f'echo "level_{net} = $&v(xbuf.{net})"' for net in INNER_NETS]
        lines.append("print all > operating_point.txt")
    lines += [sweep_command(points), f"write {raw} v(inp) v(inn) v(outp) v(outn)"]
    return "\n".join(lines)


def operating_point(path):
    """Node voltages of the enhanced deck's operating point, named as in a deck with the core at top level."""
    found = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or "#" in name or "(" in name:
            continue
        try:
            found[name.removeprefix("xbuf.")] = float(value)
        except ValueError:
            raise BenchError(f"unreadable node voltage {line.strip()!r} in {path}") from None
    if len(found) < 100:
        raise BenchError(f"only {len(found)} node voltages in {path}")
    return found


def nodeset(voltages):
    """A .nodeset of every HBT's thermal and substrate node at the enhanced deck's operating point.

    The held network nets start at their operating point while the rest of a capacitance deck
    starts at zero. From there the samplers and offset DACs behind them drove the self-heating
    nodes to NaN, and gmin and source stepping then failed. Of the starts tried, only these two
    node kinds together converged at both ss_hot and ff_cold. Every node of the deck failed at
    ss_hot, and the thermal nodes alone at ff_cold.
    """
    words = [f"v({name})={value:.6f}" for name, value in voltages.items() if name.endswith((".t", ".s1"))]
    if not words:
        raise BenchError("no HBT thermal or substrate nodes in the enhanced operating point")
    return "\n".join(".nodeset " + " ".join(words[start:start + 8]) for start in range(0, len(words), 8))


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    # ngspice's notes on stderr once landed inside a figure's line, so the two streams stay apart
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=err, cwd=folder)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(output) or FAILURE.search(notes.read_text(errors="replace")):
        raise BenchError(f"ngspice failed on {path}, see {log} and {notes}")
    return output


def logged(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise BenchError(f"no {name} in the ngspice output")


def response(raw):
    plot = read_raw(raw)
    freq = np.real(plot["frequency"])
    transfer = (plot["v(outp)"] - plot["v(outn)"]) / (plot["v(inp)"] - plot["v(inn)"])
    return freq, gain_db(transfer)


def capacitances(folder, stages, levels, voltages):
    """Co and CL of each stage in fF, from the admittance at 1 GHz about the enhanced operating point.

    A stage that is not measured keeps its inductors, so that the stage 2 input shows its Miller
    capacitance with its real gain when CL1 is taken.
    """
    found = {}
    for name, modes in (("caps_a", ("col", "out")), ("caps_b", ("live", "col")), ("caps_c", ("out", "live"))):
        body, sources = [WIRES, core([STAGE_NETS[0][2], STAGE_NETS[1][2]], [STAGE_NETS[0][3], STAGE_NETS[1][3]])], []
        for index, (stage, mode) in enumerate(zip(stages, modes), start=1):
            if mode == "live":
                body.append(inductors(index, stage))
                continue
            body.append(forced_stage(index, stage, mode, levels))
            net = STAGE_NETS[index - 1][2][0] if mode == "col" else STAGE_NETS[index - 1][1][0]
            sources.append((("co" if mode == "col" else "cl") + str(index), f"vf{net}", f"vcb{index}"))
        analysis = ["ac lin 1 1e9 1e9"]
        for _, *pair in sources:
            for source in pair:
                analysis.append(f"let c_{source} = imag(-i({source})) / (2 * pi * 1e9)")
                analysis.append(f'echo "c_{source} = $&c_{source}"')
        output = run(folder, name, deck("buffer, Co and CL", "\n".join(body), "\n".join(analysis), nodeset(voltages),
                                        driven=False))
        for figure, driven, bridge in sources:
            found[figure] = 1e15 * (logged(output, f"c_{driven}") - logged(output, f"c_{bridge}"))
    return found


def measures_enhancement(corner):
    """Whether the reference stages and Co and CL are simulated at this corner."""
    if not corner:
        raise BenchError("run through signoff: SIGNOFF_CORNER is not set")
    return corner in ENHANCEMENT_CORNERS


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.process_time()
    stages = network()
    full = measures_enhancement(os.environ.get("SIGNOFF_CORNER", ""))

    # enhanced, the buffer subckt itself
    body = "xbuf inp inn outp outn ib1 ib2 vccb 0 buffer"
    output = run(folder, "enhanced", deck("buffer, bandwidth-enhanced stages", body, sweep("enhanced.raw", True),
                                          supply=True))
    freq, gain = response(folder / "enhanced.raw")
    enhanced = bandwidth(freq, gain)
    print(f"dc_gain_db = {gain[0]:.3f}")
    print(f"average_gain_db = {enhanced.average_db:.3f}")
    print(f"bw_ghz = {enhanced.bandwidth_hz / 1e9:.3f}")
    print(f"ripple_db = {enhanced.ripple_db:.3f}")
    print(f"supply_ma = {-1e3 * logged(output, 'supply_current'):.3f}")
    if full:
        reference_figures(folder, stages, enhanced, output)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + time.process_time() - start:.2f}")


def reference_figures(folder, stages, enhanced, output):
    """Co and CL of each stage, then the gain-matched reference stages and the enhancement ratio."""
    # Co and CL at the operating point
    levels = {net: logged(output, f"level_{net}") for net in ("outp", "outn", *INNER_NETS)}
    found = capacitances(folder, stages, levels, operating_point(folder / "operating_point.txt"))
    for index in (1, 2):
        print(f"co{index}_ff = {found[f'co{index}']:.2f}")
        print(f"cl{index}_ff = {found[f'cl{index}']:.2f}")
        # above 1, the shunt branch beside Co is the one dropped
        print(f"cl_over_co{index} = {found[f'cl{index}'] / found[f'co{index}']:.3f}")

    # reference, load length found by secant on the average gain
    (folder / "reference_core.sp").write_text(reference_core(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    body = "\n".join([".include reference_core.sp", WIRES, reference_core_instance()])
    lengths, errors = [], []
    length = FIRST_LENGTH
    for attempt in range(8):
        name = f"reference{attempt}"
        run(folder, name, deck("buffer, reference stages", body, sweep(f"{name}.raw", points=REFERENCE_POINTS),
                               f".param rref={length:.5f}u"))
        freq, gain = response(folder / f"{name}.raw")
        reference = bandwidth(freq, gain)
        lengths.append(length)
        errors.append(reference.average_db - enhanced.average_db)
        if abs(errors[-1]) < 0.02:
            break
        if len(lengths) == 1:
            length *= 10 ** (-errors[-1] / 20)
        else:
            slope = (errors[-1] - errors[-2]) / (lengths[-1] - lengths[-2])
            length = lengths[-1] - errors[-1] / slope
        if not 0.4 < length < 20:
            raise BenchError(f"reference load length ran off to {length:.3f} um")
    else:
        raise BenchError("reference gain did not converge")
    print(f"reference_length_um = {lengths[-1]:.4f}")
    print(f"reference_gain_error_db = {errors[-1]:.4f}")
    print(f"reference_bw_ghz = {reference.bandwidth_hz / 1e9:.3f}")
    print(f"bwer = {enhanced.bandwidth_hz / reference.bandwidth_hz:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawError, ResponseError, KeyError, OSError) as problem:
        print(f"buffer bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
