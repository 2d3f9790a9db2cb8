import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow import report
from flow.report import ReportError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CONSTRAINTS = FLOW / "constraint.sdc"
TIMING = FLOW / "timing.tcl"
STAGE = Path("ihp-sg13g2") / "pll_logic" / "base"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}


class FlowError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"${name} is not set")
    return value


def cores():
    # one thread costs the least cpu time, which is what ci is short of
    if os.environ.get("NUM_CORES"):
        return int(os.environ["NUM_CORES"])
    return 1


def run(command, log, folder, environment=None):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status:
        raise FlowError(f"{Path(command[0]).name} exited with {status}, see {log}")


def existing(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def build(work, flow_home, threads):
    # results of an earlier run would satisfy make, so every run starts empty
    for name in ("results", "logs", "objects", "reports", "timing"):
        shutil.rmtree(work / name, ignore_errors=True)
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={threads}",
         "finish"], work / "flow.log", work)


def time_corner(work, corner, liberty):
    results = work / "results" / STAGE
    environment = dict(os.environ, CORNER_LIBERTY=str(existing(liberty)),
                       FINAL_ODB=str(existing(results / "6_final.odb")),
                       FINAL_SPEF=str(existing(results / "6_final.spef")),
                       LOGIC_SDC_FILE=str(CONSTRAINTS))
    log = work / "timing" / f"{corner}.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)], log, work, environment)

    # a pattern that matches nothing only warns, so any warning fails the corner
    text = log.read_text()
    for line in text.splitlines():
        if line.startswith(("[ERROR", "[WARNING", "Error", "Warning")):
            raise FlowError(f"{log}: {line}")
    return text


def flow(work):
    flow_home = setting("FLOW_HOME")
    kit = Path(setting("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    threads = cores()
    work.mkdir(parents=True, exist_ok=True)

    build(work, flow_home, threads)
    (work / "timing").mkdir()

    slacks = {}
    cells = area = None
    for corner, name in CORNERS.items():
        text = time_corner(work, corner, kit / f"sg13g2_stdcell_{name}.lib")
        source = f"timing at {name}"
        slacks[name] = report.corner_slack(text, source)
        if cells is None:
            cells, area = report.size(text, source)
    setup, hold = report.worst(slacks)

    log = existing(work / "logs" / STAGE / "5_2_route.log").read_text()
    drc = existing(work / "reports" / STAGE / "5_route_drc.rpt").read_text()
    violations = report.route_violations(log, drc, "detailed route")
    return slacks, setup, hold, violations, cells, area, threads


def main():
    start = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        slacks, setup, hold, violations, cells, area, threads = flow(work)
    except (FlowError, ReportError, OSError, ValueError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    wall = time.monotonic() - start

    print(f"note: pll_logic routed by the ORFS flow on ihp-sg13g2: {cells} cells, "
          f"{area:.0f} um2 of cells without fill")
    corners = ", ".join(f"{name} setup {pair[0]:.4f} ns, hold {pair[1]:.4f} ns"
                        for name, pair in slacks.items())
    print(f"note: slack of the routed design with 5% derate early and late, one corner loaded "
          f"at a time: {corners}")
    print("note: parasitics extracted by OpenRCX from the routed layout with the platform's "
          "one rule set, the same at both corners")
    print(f"note: run took {cpu:.0f} CPU s and {wall:.0f} s wall with {threads} threads")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
