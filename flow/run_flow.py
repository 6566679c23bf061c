"""Stock ORFS flow of the sequencer on sky130hd, timed again on the final layout at each corner."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "sictock_seq" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "sictock_seq" / "base"
LOGS = WORK / "logs" / "sky130hd" / "sictock_seq" / "base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_CORES = "2"

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


# PARSERS
def route_drc_count(text):
    """Violations listed in the detailed router's DRC report; an empty report lists none."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError("the route DRC report has text but no violation entries")
    return count


def route_log_count(text):
    """The last violation count that the detailed router printed."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the route log prints no final violation count (DRT-0199)")
    return int(counts[-1])


def worst_slacks(text):
    """Worst setup and hold slack, in ns, from report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} lines of worst slack {kind} in the report, one expected")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"unreadable worst slack {kind}: {found[0]}")
        slacks[kind] = float(found[0])
    return slacks["max"], slacks["min"]


def antenna_count(text):
    """Net and pin antenna violations from check_antennas."""
    total = 0
    for kind in ("net", "pin"):
        found = re.findall(rf"\[INFO ANT-000\d\] Found (\d+) {kind} violations\.", text)
        if len(found) != 1:
            raise FlowError(f"{len(found)} counts of {kind} antenna violations in the report, one expected")
        total += int(found[0])
    return total


# FLOW
def run_flow():
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=FLOW_CORES)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={WORK}", f"FLOW_HOME={flow_home}"]
    start = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {WORK / 'flow.log'}")
    return wall


def report_corner(corner, library):
    for needed in (RESULTS / "6_final.odb", RESULTS / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"the flow wrote no {needed.name}")
    env = dict(os.environ,
               SICTOCK_ODB=str(RESULTS / "6_final.odb"),
               SICTOCK_SPEF=str(RESULTS / "6_final.spef"),
               SICTOCK_SDC=str(FLOW / "constraint.sdc"),
               SICTOCK_LIB=str(Path(os.environ["PDK_ROOT"]) / LIBERTY / library))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "report.tcl")],
                            cwd=WORK, env=env, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (WORK / f"report_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode} at the {corner} corner, see report_{corner}.log")
    return text


def run():
    wall = run_flow()
    drc_report = REPORTS / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError("the flow wrote no 5_route_drc.rpt")
    listed = route_drc_count(drc_report.read_text())
    logged = route_log_count((LOGS / "5_2_route.log").read_text())
    if listed != logged:
        raise FlowError(f"the route DRC report lists {listed} violations and the route log {logged}")

    values = [("drc_violations", listed)]
    setups, holds, antennas = [], [], []
    for corner, library in CORNERS.items():
        text = report_corner(corner, library)
        setup, hold = worst_slacks(text)
        setups.append(setup)
        holds.append(hold)
        antennas.append(antenna_count(text))
        values += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    values += [
        ("antenna_violations", max(antennas)),
        ("route_violations", listed + max(antennas)),
        ("setup_slack_ns", min(setups)),
        ("hold_slack_ns", min(holds)),
        ("flow_wall_s", wall),
        ("flow_cpu_s", children.ru_utime + children.ru_stime),
    ]
    return values


def main():
    try:
        values = run()
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
