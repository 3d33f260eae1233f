"""Build rx_ctrl in Icarus and run a cocotb test module against it."""

import ast
import os
import resource
import sys
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOPLEVEL = "rx_ctrl"


class SimulationError(RuntimeError):
    pass


def rtl_sources(folder=ROOT / "rtl"):
    sources = sorted(Path(folder).glob("*.sv"))
    if not any(source.name == f"{TOPLEVEL}.sv" for source in sources):
        raise SimulationError(f"{folder}/{TOPLEVEL}.sv is missing")
    return sources


def test_names(module_path):
    """Names of the cocotb tests that a module defines, read from its source."""
    tree = ast.parse(Path(module_path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def project_first():
    """The project's root at the head of sys.path while the runner works.

    cocotb's runner hands this process's sys.path to the simulator as PYTHONPATH. A bench
    that put benches/ first (model_blocks does) would then let a module there shadow a
    package of the project's root in the simulator.
    """
    saved = list(sys.path)
    sys.path[:] = [str(ROOT)] + [entry for entry in saved if Path(entry or ".").resolve() != ROOT]
    try:
        yield
    finally:
        sys.path[:] = saved


def run(test_module, folder, environment, sources=None):
    """Build the RTL under folder and run test_module (a dotted name under the project's root).

    Returns the results file. A failed build or a simulator that stops abnormally raises.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sources if sources is not None else rtl_sources()
    runner = get_runner("icarus")
    python_path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]).rstrip(os.pathsep)
    with project_first():
        return _build_and_test(runner, test_module, folder, sources, python_path, environment)


def _build_and_test(runner, test_module, folder, sources, python_path, environment):
    try:
        runner.build(sources=[str(source) for source in sources], hdl_toplevel=TOPLEVEL, build_args=["-g2012"],
                     always=True, build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"the RTL does not build ({error}); see {folder / 'build.log'}") from None
    results = folder / "results.xml"
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), log_file=folder / "sim.log",
                    extra_env={"PYTHONPATH": python_path, **environment})
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"the simulation stopped ({error}); see {folder / 'sim.log'}") from None
    if not results.is_file():
        raise SimulationError(f"the simulation left no results; see {folder / 'sim.log'}")
    return results
