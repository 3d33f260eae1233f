import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "buffer_core.py"


def run_bench(environment):
    return subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, **environment}, timeout=120)


def test_core_bench_fails_when_ngspice_cannot_read_the_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    done = run_bench({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                      "SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})
    assert done.returncode != 0
    assert "buffer core bench failed" in done.stderr
    assert "bw_ghz" not in done.stdout


def test_core_bench_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, cwd=tmp_path,
                          env=environment, timeout=60)
    assert done.returncode != 0
    assert "bw_ghz" not in done.stdout
