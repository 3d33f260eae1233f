#!/usr/bin/env python3
"""Buffer bench: two bw_stage with their networks against the same stages with plain resistor loads."""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.ac import ResponseError, bandwidth, gain_db  # noqa: E402
from model.spice_raw import RawError, read_raw  # noqa: E402

# rppd load length, bridge cmim side, shunt and bridge inductors of each stage
STAGES = [
    {"rlength": "1.5u", "cside": "1.5u", "shunt": "0.9n", "bridge": "0.8n"},
    {"rlength": "1.5u", "cside": "1.8u", "shunt": "1n", "bridge": "1.14n"},
]

# input, output and bias nets of each stage
NETS = [("inp", "inn", "midp", "midn", "ib1"), ("midp", "midn", "outp", "outn", "ib2")]

# The 10 MHz point lies below the HBT thermal pole, so DC gain and ripple include self-heating.
SWEEP = "ac lin 1600 10e6 80e9"
LEVEL_NETS = ["inp", "inn", "c1p", "c1n", "l1p", "l1n", "midp", "midn", "c2p", "c2n", "l2p", "l2n", "outp", "outn"]
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|undefined parameter|unable to open")


class BenchError(Exception):
    pass


SURROUNDINGS = """
* second CTLE stage as the source, at code 8, fed low level through 50 ohm
vsrcp srcp 0 dc 1.4 ac 0.5
vsrcn srcn 0 dc 1.4 ac 0.5 180
xrsp srcp ctlep 0 rppd w=6u l=0.88u
xrsn srcn ctlen 0 rppd w=6u l=0.88u
xctle ctlep ctlen inp inn 0 0 0 code3 ibctle vcc 0 ctle_stage_cascode
vcode3 code3 0 dc {vdd}
ibctle vcc ibctle dc 100u

* wire between stages
xwmp midp 0 cparasitic c=4f
xwmn midn 0 cparasitic c=4f

* Clocks are held static with two samplers tracking and two holding, as the
* quadrature clock leaves them at any instant.
vckh ckhigh 0 dc 1.55
vckl cklow 0 dc 1.25
xrckh ckhigh ckh 0 rppd w=6u l=0.88u
xrckl cklow ckl 0 rppd w=6u l=0.88u
xsi outp outn ckl ckh qip qin offip offin ibi vcc 0 sampler
xsq outp outn ckl ckh qqp qqn offqp offqn ibq vcc 0 sampler
xsib outp outn ckh ckl qibp qibn offibp offibn ibib vcc 0 sampler
xsqb outp outn ckh ckl qqbp qqbn offqbp offqbn ibqb vcc 0 sampler
ibi vcc ibi dc 100u
ibq vcc ibq dc 100u
ibib vcc ibib dc 100u
ibqb vcc ibqb dc 100u
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f

* supplies and bias, the stages on their own source
vcc vcc 0 dc {vcc}
vbuf vccb 0 dc {vcc}
ib1 vcc ib1 dc 100u
ib2 vcc ib2 dc 100u
"""


def stage_core(index, stage, col, load, rlength):
    ip, im, op, om, bias = NETS[index - 1]
    return (f"x{index} {ip} {im} {op} {om} {col[0]} {col[1]} {load[0]} {load[1]} {bias} vccb 0 bw_stage"
            f" rlength={rlength} cside={stage['cside']}")


def enhanced_stage(index, stage):
    _, _, op, om, _ = NETS[index - 1]
    col, load = (f"c{index}p", f"c{index}n"), (f"l{index}p", f"l{index}n")
    return "\n".join([
        stage_core(index, stage, col, load, stage["rlength"]),
        f"xlb{index}p {col[0]} {op} ind_q6 l={stage['bridge']}",
        f"xlb{index}n {col[1]} {om} ind_q6 l={stage['bridge']}",
        f"xls{index}p {load[0]} vccb ind_q6 l={stage['shunt']}",
        f"xls{index}n {load[1]} vccb ind_q6 l={stage['shunt']}",
    ])


def reference_stage(index, stage):
    """Inductor ports shorted, which shorts the bridge cmim too and leaves the rppd load alone."""
    _, _, op, om, _ = NETS[index - 1]
    return stage_core(index, stage, (op, om), ("vccb", "vccb"), "{rref}")


def forced_stage(index, stage, mode, levels):
    """A stage without inductors, its network nets held at their operating point.

    Mode "col" drives the collectors with 1 V of AC, mode "out" the outputs. A lone cmim of the
    bridge size is driven beside it, so that the bridge can be taken off the driven net.
    """
    _, _, op, om, _ = NETS[index - 1]
    col, load = (f"c{index}p", f"c{index}n"), (f"l{index}p", f"l{index}n")
    lines = [stage_core(index, stage, col, load, stage["rlength"])]
    driven = col if mode == "col" else (op, om)
    for net in (*col, *load, op, om):
        ac = {driven[0]: " ac 1", driven[1]: " ac 1 180"}.get(net, "")
        lines.append(f"vf{net} {net} 0 dc {levels[net]:.6f}{ac}")
    lines.append(f"vcb{index} cb{index} 0 dc 0 ac 1")
    lines.append(f"xcb{index} cb{index} 0 cap_cmim w={stage['cside']} l={stage['cside']}")
    return "\n".join(lines)


def deck(title, body, analysis, extra="", driven=True):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    surroundings = SURROUNDINGS if driven else SURROUNDINGS.replace(" ac 0.5 180", "").replace(" ac 0.5", "")
    return f"""{title}
.include {header}
.include {netlist}
{extra}
{surroundings}
{body}

.control
set num_threads=1
op
echo "supply_current = $&i(vbuf)"
{analysis}
.endc
.end
"""


def sweep(raw, levels=False):
    lines = [f'echo "level_{net} = $&v({net})"' for net in LEVEL_NETS] if levels else []
    lines += [SWEEP, f"write {raw} v(inp) v(inn) v(outp) v(outn) v(midp) v(midn)"]
    return "\n".join(lines)


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(output):
        raise BenchError(f"ngspice failed on {path}, see {log}")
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


def capacitances(folder, levels):
    """Co and CL of each stage in fF, from the admittance at 1 GHz about the enhanced operating point.

    A stage that is not measured keeps its inductors, so that the stage 2 input shows its Miller
    capacitance with its real gain when CL1 is taken.
    """
    found = {}
    for name, modes in (("caps_a", ("col", "out")), ("caps_b", ("live", "col")), ("caps_c", ("out", "live"))):
        body, sources = [], []
        for index, (stage, mode) in enumerate(zip(STAGES, modes), start=1):
            if mode == "live":
                body.append(enhanced_stage(index, stage))
                continue
            body.append(forced_stage(index, stage, mode, levels))
            net = f"c{index}p" if mode == "col" else NETS[index - 1][2]
            sources.append((("co" if mode == "col" else "cl") + str(index), f"vf{net}", f"vcb{index}"))
        analysis = ["ac lin 1 1e9 1e9"]
        for _, *pair in sources:
            for source in pair:
                analysis.append(f"let c_{source} = imag(-i({source})) / (2 * pi * 1e9)")
                analysis.append(f'echo "c_{source} = $&c_{source}"')
        # The held nets start at zero without a nodeset, and the operating point then fails at ff_cold.
        nodeset = ".nodeset " + " ".join(f"v({net})={value:.6f}" for net, value in levels.items())
        output = run(folder, name, deck("buffer, Co and CL", "\n".join(body), "\n".join(analysis), nodeset, driven=False))
        for figure, driven, bridge in sources:
            found[figure] = 1e15 * (logged(output, f"c_{driven}") - logged(output, f"c_{bridge}"))
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.process_time()

    # enhanced
    body = "\n".join(enhanced_stage(index, stage) for index, stage in enumerate(STAGES, start=1))
    output = run(folder, "enhanced", deck("buffer, bandwidth-enhanced stages", body, sweep("enhanced.raw", True)))
    freq, gain = response(folder / "enhanced.raw")
    enhanced = bandwidth(freq, gain)
    print(f"dc_gain_db = {gain[0]:.3f}")
    print(f"average_gain_db = {enhanced.average_db:.3f}")
    print(f"bw_ghz = {enhanced.bandwidth_hz / 1e9:.3f}")
    print(f"ripple_db = {enhanced.ripple_db:.3f}")
    print(f"supply_ma = {-1e3 * logged(output, 'supply_current'):.3f}")

    # Co and CL at the operating point
    levels = {net: logged(output, f"level_{net}") for net in LEVEL_NETS}
    found = capacitances(folder, levels)
    for index in (1, 2):
        print(f"co{index}_ff = {found[f'co{index}']:.2f}")
        print(f"cl{index}_ff = {found[f'cl{index}']:.2f}")
        # above 1, the shunt branch beside Co is the one dropped
        print(f"cl_over_co{index} = {found[f'cl{index}'] / found[f'co{index}']:.3f}")

    # reference, load length found by secant on the average gain
    body = "\n".join(reference_stage(index, stage) for index, stage in enumerate(STAGES, start=1))
    lengths, errors = [], []
    length = 2.0
    for attempt in range(8):
        name = f"reference{attempt}"
        run(folder, name, deck("buffer, reference stages", body, sweep(f"{name}.raw"), f".param rref={length:.5f}u"))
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

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + time.process_time() - start:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawError, ResponseError, KeyError, OSError) as problem:
        print(f"buffer bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
