"""Icarus builds and cocotb runs of the logic."""

import json
import os
import resource
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "pll_logic"


def build(folder):
    """Compile the RTL into folder/sim_build."""
    if not SOURCES:
        raise FileNotFoundError(f"no SystemVerilog sources in {ROOT / 'rtl'}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=SOURCES,
        hdl_toplevel=TOP,
        build_dir=folder / "sim_build",
        timescale=("1ns", "1ps"),
        build_args=["-g2012"],
        always=True,
        log_file=folder / "build.log",
    )
    return runner


def run(runner, module, folder, settings, results="results.json"):
    """Run one cocotb module with settings passed as JSON; return what it wrote."""
    folder = Path(folder).resolve()
    settings_path = folder / "settings.json"
    results_path = folder / results
    settings_path.write_text(json.dumps(settings))
    if results_path.exists():
        results_path.unlink()
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(
        test_module=module,
        hdl_toplevel=TOP,
        build_dir=folder / "sim_build",
        test_dir=folder,
        extra_env={
            "PYTHONPATH": python_path,
            "LOGIC_SETTINGS": str(settings_path),
            "LOGIC_RESULTS": str(results_path),
        },
        results_xml=str(folder / "results.xml"),
        log_file=folder / "sim.log",
    )
    if not results_path.exists():
        raise RuntimeError(f"the simulation wrote no results, see {folder / 'sim.log'}")
    return json.loads(results_path.read_text())


def settings():
    """Settings of the present run, inside the simulator."""
    return json.loads(Path(os.environ["LOGIC_SETTINGS"]).read_text())


def write_results(results):
    path = Path(os.environ["LOGIC_RESULTS"])
    path.write_text(json.dumps(results, indent=1))


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)
