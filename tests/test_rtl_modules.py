"""Control logic: cocotb module tests in Icarus, Verilator lint and yosys synthesis."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tb" / "modules"
BUILD = ROOT / "build" / "rtl_modules"

# the specification's budget for one lane
FLIP_FLOP_LIMIT = 1000

CROSSINGS = ["sync_bit", "reset_sync", "gray_crossing", "snapshot_crossing"]
ALL_MODULES = CROSSINGS + ["final_demux", "prbs_check", "check_counts", "freq_acq", "cdr_integral", "ring_track",
                           "vertical_search", "sequencer", "rx_regs", "rx_ctrl"]

# top level, its sources, cocotb test module
BENCH_LIST = [
    ("final_demux", ["final_demux"], "test_final_demux"),
    ("prbs_check", ["prbs_check"], "test_prbs_check"),
    ("check_counts", ["check_counts"], "test_check_counts"),
    ("freq_acq", ["sync_bit", "gray_crossing", "freq_acq"], "test_freq_acq"),
    ("cdr_integral", ["cdr_integral"], "test_cdr_integral"),
    ("ring_track", ["ring_track"], "test_ring_track"),
    ("vertical_search", ["vertical_search"], "test_vertical_search"),
    ("sequencer", ["sequencer"], "test_sequencer"),
    ("rx_ctrl", ALL_MODULES, "test_rx_ctrl_top"),
]


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH"
    return path


def sources(names):
    paths = [RTL / f"{name}.sv" for name in names]
    for path in paths:
        assert path.is_file(), f"missing {path}"
    return paths


@pytest.mark.parametrize("toplevel, names, module", BENCH_LIST, ids=[entry[2] for entry in BENCH_LIST])
def test_module_bench(toplevel, names, module):
    require("iverilog")
    require("vvp")
    from cocotb_tools.runner import get_results, get_runner

    bench = BENCHES / f"{module}.py"
    assert bench.is_file(), f"missing {bench}"
    expected = len(re.findall(r"^@cocotb\.test", bench.read_text(), flags=re.MULTILINE))
    assert expected > 0

    for path in (str(BENCHES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    build_dir = BUILD / module
    runner = get_runner("icarus")
    runner.build(sources=sources(names), hdl_toplevel=toplevel, build_args=["-g2012"],
                 always=True, build_dir=build_dir)
    results = runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build_dir,
                          test_dir=build_dir, results_xml=str(build_dir / "results.xml"))
    tests, failures = get_results(results)
    assert tests == expected, f"{module}: {tests} tests ran, {expected} written"
    assert failures == 0, f"{module}: {failures} of {tests} failed"


def test_icarus_compiles_top():
    require("iverilog")
    BUILD.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-s", "rx_ctrl", "-o", str(BUILD / "rx_ctrl.vvp"),
                             *map(str, sources(ALL_MODULES))], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stderr.lower(), result.stderr


def test_verilator_lint():
    require("verilator")
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rx_ctrl",
                             *map(str, sources(ALL_MODULES))], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr


def test_yosys_synthesis():
    require("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    files = " ".join(str(path) for path in sources(ALL_MODULES))
    script = f"read_slang {files} --top rx_ctrl; synth -top rx_ctrl; check -assert; stat"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=600)
    (BUILD / "yosys.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    statistics = result.stdout[result.stdout.rindex("Printing statistics"):]
    assert "DLATCH" not in statistics, "synthesis inferred a latch"
    flops = sum(int(count) for count, cell in re.findall(r"^\s+(\d+)\s+\$_(S?DFF\w*)_\s*$", statistics, re.MULTILINE))
    cells = int(re.search(r"^\s+(\d+) cells\s*$", statistics, re.MULTILINE).group(1))
    assert 0 < flops <= FLIP_FLOP_LIMIT, f"{flops} flip-flops"
    assert cells > flops
