"""The transistor lane over a channel: its deck, its power-up and the run."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice_raw import read_raw  # noqa: E402

UI = 62.5e-12
CHANNELS = ("board", "package")

# Supplies ramp from zero. A small I/Q imbalance starts the ring, which a
# noiseless run would leave balanced.
SUPPLY_RAMP = 1e-9
RESET_END = 8e-9
RING_KICK = ".ic v(xlane.ringqp)=0.05 v(xlane.ringqn)=0"

PORTS = (
    ["padp", "padn"]
    + [f"ctle{bit}" for bit in range(4)]
    + [f"offi{bit}" for bit in range(5)] + ["offisign"]
    + [f"offb{bit}" for bit in range(5)] + ["offbsign"]
    + [f"band{bit}" for bit in range(5)]
    + [f"fine{bit}" for bit in range(6)] + ["range", "rst"]
    + [f"d4g{index}{side}" for index in range(4) for side in "pn"]
    + ["ck4p", "ck4n", "ck2p", "ck2n", "ck1p", "ck1n", "ck1_cmos", "ck250"]
    + ["qearlyp", "qearlyn", "qlatep", "qlaten", "ibdeser0", "ibdeser1"]
    + ["vcc", "vdd", "0"]
)

# Solver and step, chosen against a 1 ps run (benches/lane_step.py)
TRANSIENT_OPTIONS = "method=trap klu"
MAX_STEP = "3p"
# The long run at ff_cold meets a NaN in a Newton iterate at 3 ps, so it takes 2.5 ps.
LONG_RUN_MAX_STEP = {"ff_cold": "2.5p"}

FAILURE = re.compile(r"(?im)^.*(\berror\b|timestep too small|aborted|"
                     r"could not be simulated|no such vector|failed).*$")
BENIGN = re.compile(r"(?i)(gmin stepping failed|source stepping failed|redefinition of \.subckt)")


class LaneError(RuntimeError):
    pass


# CPU seconds of each ngspice run by name, so that runs side by side are timed apart
CPU_SECONDS = {}


def corner():
    name = os.environ.get("SIGNOFF_CORNER")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (name and header and netlist and folder):
        raise LaneError("run through signoff: SIGNOFF_CORNER, _HEADER, _NETLIST and _DIR must be set")
    return name, Path(header), Path(netlist), Path(folder)


def trained(corner_name, header, netlist, folder, channel="board"):
    """Lane parameters and the codes that the logic finds on the model at this corner and channel.

    Both are made here, in folder, by this bench's own block simulations and training.
    """
    import training

    try:
        parameters = training.block_parameters(corner_name, header, netlist, folder)
        codes, trained_us = training.board_training(Path(folder) / "parameters.json", corner_name,
                                                    Path(folder) / "training", channel)
    except Exception as error:  # noqa: BLE001 (a corner without trained codes cannot run the lane)
        raise LaneError(f"no trained codes at {corner_name}: {type(error).__name__}: {error}") from None
    print(f"{channel} training: {Path(folder) / 'training'}, done at {trained_us:.2f} us")
    return parameters, codes


def bit_sources(prefix, value, width, signed=False):
    """DC sources for one code at CMOS levels, LSB first; signed codes are sign and magnitude."""
    magnitude = abs(int(value)) if signed else int(value)
    if magnitude >= 1 << width or (not signed and value < 0):
        raise LaneError(f"code {prefix} = {value} does not fit {width} bits")
    lines = [f"v{prefix}{bit} {prefix}{bit} 0 dc {'{vdd}' if magnitude >> bit & 1 else '0'}"
             for bit in range(width)]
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


def long_run_max_step(corner_name):
    return LONG_RUN_MAX_STEP.get(corner_name, MAX_STEP)


def lane_instance():
    return "xlane " + " ".join(PORTS) + " lane"


def deck(header, netlist, channel, transmitter_file, codes, control, extra=()):
    if channel not in CHANNELS:
        raise LaneError(f"unknown channel {channel!r}; have {CHANNELS}")
    return "\n".join([
        f"cavpeak-rx lane over the {channel} channel",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'lane.sp'}",
        f".include {ROOT / 'spice' / 'channel' / (channel + '.sp')}",
        f".include {transmitter_file}",
        "",
        f"vcc vcc 0 pwl(0 0 {SUPPLY_RAMP:.4g} {{vcc}})",
        f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}})",
        "* The chain's synchronous reset is held until the ring runs.",
        f"vrst rst 0 pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}} {RESET_END:.4g} {{vdd}} {RESET_END + 50e-12:.4g} 0)",
        *code_lines(codes),
        "",
        f"xchannel txp txn padp padn channel_{channel}",
        lane_instance(),
        *extra,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def check_log(text, returncode, what):
    """Raise on any failed or incomplete ngspice run."""
    if returncode != 0:
        raise LaneError(f"{what}: ngspice exited with {returncode}")
    for match in FAILURE.finditer(text):
        line = match[0].strip()
        if line.startswith("OSDI") or BENIGN.search(line):
            continue
        raise LaneError(f"{what}: {line}")


def ngspice(folder, name, text):
    """Run one deck in folder and return its raw file's plot; any failure raises."""
    (folder / f"{name}.sp").write_text(text)
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    check_log((folder / f"{name}.log").read_text(errors="replace"), process.returncode, name)
    if not raw.is_file():
        raise LaneError(f"{name}: ngspice wrote no raw file")
    return read_raw(raw)


def transient(folder, header, netlist, channel, transmitter_file, codes, stop, saved, name="lane",
              max_step=MAX_STEP, options=TRANSIENT_OPTIONS, extra=(), start=0.0):
    """Power the lane up from zero and run it to stop; returns the raw file's plot from start on.

    extra holds more top-level lines, such as loads on the lane's outputs.
    """
    control = ["save " + " ".join(saved),
               f"tran {max_step} {exact(stop)} {exact(start)} {max_step} uic",
               f"write {name}.raw"]
    lines = [*extra, RING_KICK, f".option {options}"]
    plot = ngspice(folder, name, deck(header, netlist, channel, transmitter_file, codes, control, lines))
    check_end(plot["time"].real, stop, name)
    return plot


def exact(value):
    """A time as ngspice should read it back, to the last bit of the float."""
    return repr(float(value))


def check_end(time, stop, what):
    """Raise unless the run reached stop, which the deck carries exactly."""
    if len(time) == 0 or time[-1] < stop * (1 - 1e-6):
        reached = time[-1] if len(time) else 0.0
        raise LaneError(f"{what}: the run stopped at {exact(reached)} s of {exact(stop)} s")
