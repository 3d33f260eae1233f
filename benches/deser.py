"""Deserialiser branch bench: 4 GBd PRBS7 through one deser_branch with div2 and the shared div_chain."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.bits import clock_edges  # noqa: E402
from model.deser import DeserError, compare_words, decide_words  # noqa: E402
from model.transmitter import nrz, prbs7  # noqa: E402

SAMPLER_UNIT_INTERVAL = 125e-12
WORD_PERIOD = 4e-9
PATTERN_SEED = 0x7F
SUPPLY_RAMP = 0.5e-9
CLOCK_START = 1e-9
RESET_END = 8e-9
FIRST_WORD = 20e-9
WORDS = 18
SWING = 0.28
SAMPLE_DELAY = 2e-9

# The lane drives div2 from the Q phase, a quarter period after I. Its data samplers
# clocked by I and IB move their outputs about 25 ps after their own rising edges.
Q_DELAY = 31.25e-12
SAMPLER_DELAY = 25e-12

STOP = FIRST_WORD + WORDS * WORD_PERIOD
OUTPUTS = [f"q{index}" for index in range(16)]


def pwl(time, values):
    return " ".join(f"{t * 1e12:.3f}p {v:.5f}" for t, v in zip(time, values))


def deck(header, netlist, pattern):
    bit_count = int(STOP / SAMPLER_UNIT_INTERVAL) + 2
    bits = pattern[np.arange(bit_count) % pattern.size]
    # I crosses 10 ps into each 20 ps edge
    edge_i = CLOCK_START + 10e-12
    data = nrz(bits, ui=SAMPLER_UNIT_INTERVAL, edge=20e-12, swing=SWING, common_mode=-SWING / 2,
               jitter_rms=0.0, delay=edge_i + SAMPLER_DELAY)
    other = nrz(bits[::-1].copy(), ui=SAMPLER_UNIT_INTERVAL, edge=20e-12, swing=SWING, common_mode=-SWING / 2,
                jitter_rms=0.0, delay=edge_i + SAMPLER_UNIT_INTERVAL / 2 + SAMPLER_DELAY)
    ramp = f"pwl(0 0 {SUPPLY_RAMP * 1e9:.3f}n"
    clock_delay = f"{(CLOCK_START - 10e-12 + Q_DELAY) * 1e12:.3f}p"
    outputs = " ".join(OUTPUTS)
    saved = " ".join(f"v({name})" for name in ["ck250", *OUTPUTS])
    probes = "v(ck8p) v(ck8n) v(ck4p) v(ck4n) v(ck2p) v(ck1p) v(ck1_cmos) v(dp) v(dn)"
    others = ["* The other three branches' demultiplexers on ck2 and ck1, data held still"]
    for branch in range(1, 4):
        others.append(f"ib_other{branch} vcc_aux ibias_other{branch} dc 100u")
        others.append(f"xother{branch} lane_high lane_low ck2p ck2n other{branch}_ep other{branch}_en "
                      f"other{branch}_op other{branch}_on ibias_other{branch} vcc_aux 0 demux_1to2 rate=4")
        for half in range(2):
            others.append(f"ib_other{branch}{half} vcc_aux ibias_other{branch}{half} dc 100u")
            others.append(f"xother{branch}{half} lane_high lane_low ck1p ck1n other{branch}{half}_ep other{branch}{half}_en "
                          f"other{branch}{half}_op other{branch}{half}_on ibias_other{branch}{half} vcc_aux 0 demux_1to2 rate=2")
    others = "\n".join(others)
    loads = "\n".join(f"xload{index} load{index} q{index} vdd_aux 0 sg13g2_inv_1" for index in range(16))
    return f"""deserialiser branch with div2 and the shared divider chain
.include {header}
.include {netlist}

* Supplies, one pair for each part whose power is reported, ramped up from zero
vcc_branch vcc_branch 0 {ramp} {{vcc}})
vdd_branch vdd_branch 0 {ramp} {{vdd}})
vcc_chain vcc_chain 0 {ramp} {{vcc}})
vdd_chain vdd_chain 0 {ramp} {{vdd}})
vcc_aux vcc_aux 0 {ramp} {{vcc}})
vdd_aux vdd_aux 0 {ramp} {{vdd}})

* Bias references
ib_branch vcc_branch ibias_branch dc 100u
ib_chain vcc_chain ibias_chain dc 100u
ib_div2 vcc_aux ibias_div2 dc 100u
ib_lane0 vcc_aux ibias_lane0 dc 100u
ib_lane1 vcc_aux ibias_lane1 dc 100u

* 8 GHz LL clock in the Q phase, 20 ps edges, 50 ohm source
vck8p ck8p_open 0 pulse({{vcc-1.14}} {{vcc-0.86}} {clock_delay} 20p 20p 42.5p 125p)
vck8n ck8n_open 0 pulse({{vcc-0.86}} {{vcc-1.14}} {clock_delay} 20p 20p 42.5p 125p)
rck8p ck8p_open ck8p 50
rck8n ck8n_open ck8n 50

* Sampler outputs at 8 GBd, HL through 280 ohm, timed to the I and IB edges
vdata_top data_top 0 {ramp} {{vcc}})
vlane_high lane_high 0 {ramp} {{vcc}})
vlane_low lane_low 0 {ramp} {{vcc-0.28}})
vdatap datap_open data_top pwl({pwl(data.time, data.positive)})
vdatan datan_open data_top pwl({pwl(data.time, data.negative)})
rdatap datap_open lane0_dp 280
rdatan datan_open lane0_dn 280
votherp otherp_open data_top pwl({pwl(other.time, other.positive)})
vothern othern_open data_top pwl({pwl(other.time, other.negative)})
rotherp otherp_open lane1_dp 280
rothern othern_open lane1_dn 280

* 8 to 4 GHz and the lane's two demultiplexers
* lane0's earlier output is a 4 GBd PRBS7, since every second bit of PRBS7 is PRBS7 again.
xdiv2 ck8p ck8n ck4p ck4n ibias_div2 vcc_aux 0 div2
xlane0 lane0_dp lane0_dn ck4p ck4n dp dn lane0_q1p lane0_q1n ibias_lane0 vcc_aux 0 demux_1to2 rate=8
xlane1 lane1_dp lane1_dn ck4p ck4n lane1_q0p lane1_q0n lane1_q1p lane1_q1n ibias_lane1 vcc_aux 0 demux_1to2 rate=8

* Shared chain with a synchronous reset at start-up
vrst rst 0 pwl(0 0 {SUPPLY_RAMP * 1e9:.3f}n {{vdd}} {RESET_END * 1e9:.3f}n {{vdd}} {RESET_END * 1e9 + 0.05:.3f}n 0)
xchain ck4p ck4n ck2p ck2n ck1p ck1n ck1_cmos ck250 rst ibias_chain vcc_chain vdd_chain 0 div_chain

* Branch under test
xbranch dp dn ck2p ck2n ck1p ck1n ck1_cmos ck250 {outputs} ibias_branch vcc_branch vdd_branch 0 deser_branch
{loads}

{others}
xshiftload1 shift_load1 ck1_cmos vdd_aux 0 sg13g2_buf_4
xshiftload2 shift_load2 ck1_cmos vdd_aux 0 sg13g2_buf_4
xshiftload3 shift_load3 ck1_cmos vdd_aux 0 sg13g2_buf_4
xwordload1 word_load1 ck250 vdd_aux 0 sg13g2_buf_4
xwordload2 word_load2 ck250 vdd_aux 0 sg13g2_buf_4
xwordload3 word_load3 ck250 vdd_aux 0 sg13g2_buf_4

* The run starts from zero with the supplies ramping, because the DC operating point of
* this many latches does not converge. A small start-up imbalance sets each divider going.
.ic v(xdiv2.firstp)=0.1 v(xchain.half1p)=0.1 v(xchain.quarter1p)=0.1

* Gear and a higher iteration limit carry the start-up from zero through the latches resolving
.option itl4=100 method=gear
.save {saved} {probes} i(vcc_branch) i(vdd_branch) i(vcc_chain) i(vdd_chain)
.control
set num_threads=1
tran 5p {STOP * 1e9:.3f}n uic
meas tran branch_vcc_current avg i(vcc_branch) from={FIRST_WORD * 1e9:.3f}n to={STOP * 1e9:.3f}n
meas tran branch_vdd_current avg i(vdd_branch) from={FIRST_WORD * 1e9:.3f}n to={STOP * 1e9:.3f}n
meas tran chain_vcc_current avg i(vcc_chain) from={FIRST_WORD * 1e9:.3f}n to={STOP * 1e9:.3f}n
meas tran chain_vdd_current avg i(vdd_chain) from={FIRST_WORD * 1e9:.3f}n to={STOP * 1e9:.3f}n
linearize {saved}
wrdata deser_waves.txt {saved}
wrdata deser_clocks.txt {probes}
.endc
.end
"""


def measured(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise DeserError(f"ngspice printed no {name}")
    return float(found[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    pattern = prbs7(127, PATTERN_SEED)

    (folder / "deser.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pattern))
    with open(folder / "deser.log", "w") as log_file:
        done = subprocess.run(["ngspice", "-b", "deser.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    log = (folder / "deser.log").read_text(errors="replace")
    failure = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", log)
    if done.returncode != 0 or failure:
        sys.exit(f"ngspice failed: {failure[0] if failure else done.returncode}; see {folder}/deser.log")

    waves = np.loadtxt(folder / "deser_waves.txt")
    if waves.ndim != 2 or waves.shape[1] != 2 * 17:
        sys.exit(f"deser_waves.txt has shape {waves.shape}, expected 34 columns")
    time = waves[:, 0]
    clock = waves[:, 1]
    outputs = [waves[:, 2 * index + 3] for index in range(16)]
    words = decide_words(time, clock, outputs, SAMPLE_DELAY, vdd / 2)
    edges = clock_edges(time, clock, vdd / 2)[:len(words)]
    words = words[edges >= FIRST_WORD]
    comparison = compare_words(words, pattern)

    branch_w = -vcc * measured(log, "branch_vcc_current") - vdd * measured(log, "branch_vdd_current")
    chain_w = -vcc * measured(log, "chain_vcc_current") - vdd * measured(log, "chain_vdd_current")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"errors = {comparison.errors}")
    print(f"bits = {comparison.bits}")
    print(f"branch_mw = {branch_w * 1e3:.3f}")
    print(f"chain_mw = {chain_w * 1e3:.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
