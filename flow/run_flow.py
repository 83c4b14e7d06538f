#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on kalvi_logic and prints its slack and route violations."""

import argparse
import os
import re
import shutil
import subprocess
import sys

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
PROJECT_DIR = os.path.dirname(FLOW_DIR)
DESIGN = "kalvi_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUM_CORES = "2"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTION_LINE = re.compile(r"^corner\s+(\S+)\s+(\S+)\s*$")
GROUP_HEADER = re.compile(r"^Group\s+Slack\s*$")
GROUP_LINE = re.compile(rf"^(\S+)\s+({NUMBER})\s*$")
DASHES = re.compile(r"^-+\s*$")
VIOLATION_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)\.?\s*$")
VIOLATION_ENTRY = re.compile(r"^violation type:")


class FlowError(Exception):
    pass


def parse_slack_report(text):
    """Worst slack of each (corner, check) section of a report_checks -format slack_only file."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        section = SECTION_LINE.match(stripped)
        if section:
            key = (section.group(1), section.group(2))
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise FlowError(f"line {number}: unknown section '{stripped}'")
            if key in sections:
                raise FlowError(f"line {number}: section '{stripped}' appears twice")
            sections[key] = {"header": False, "slacks": []}
            current = sections[key]
            continue
        if current is None:
            raise FlowError(f"line {number}: '{stripped}' stands before any section")
        if GROUP_HEADER.match(stripped):
            current["header"] = True
            continue
        if DASHES.match(stripped):
            continue
        group = GROUP_LINE.match(stripped)
        if not group or not current["header"]:
            raise FlowError(f"line {number}: unparsed line '{stripped}'")
        current["slacks"].append(float(group.group(2)))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in sections:
                raise FlowError(f"the timing report has no section for {check} at {corner}")
            slacks = sections[(corner, check)]["slacks"]
            if not slacks:
                raise FlowError(f"the {check} section at {corner} holds no path group")
            worst[(corner, check)] = min(slacks)
    return worst


def worst_over_corners(worst, check):
    return min(worst[(corner, check)] for corner in CORNERS)


def parse_route(drc_report, route_log):
    """Violations left by the detailed router, from its DRC report, checked against its log."""
    entries = 0
    for number, line in enumerate(drc_report.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION_ENTRY.match(line):
            entries += 1
        elif not line[0].isspace() or entries == 0:
            raise FlowError(f"DRC report line {number}: unparsed line '{line.strip()}'")

    counts = []
    for line in route_log.splitlines():
        if "DRT-0199" not in line:
            continue
        count = VIOLATION_COUNT.match(line.strip())
        if not count:
            raise FlowError(f"unparsed count of violations in the route log: '{line.strip()}'")
        counts.append(int(count.group(1)))
    if not counts:
        raise FlowError("the route log gives no count of violations (DRT-0199)")
    last = counts[-1]
    if last != entries:
        raise FlowError(f"the DRC report lists {entries} violations, the route log {last}")
    return entries


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def run(command, log_path, env, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} failed with exit status {result.returncode}, "
                        f"see {log_path}")


def run_flow(work):
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")

    # every run starts from an empty work folder, so no stage is taken from an older run
    flow_work = os.path.join(work, "orfs")
    shutil.rmtree(flow_work, ignore_errors=True)
    os.makedirs(flow_work)

    env = dict(os.environ, PDK_ROOT=pdk_root, NUM_CORES=NUM_CORES, TMPDIR="/tmp")
    run(["make", "-f", os.path.join(flow_home, "Makefile"),
         f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
         f"WORK_HOME={flow_work}", f"NUM_CORES={NUM_CORES}"],
        os.path.join(work, "flow.log"), env, flow_work)

    results = os.path.join(flow_work, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(flow_work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(flow_work, "logs", PLATFORM, DESIGN, "base")
    timing_report = os.path.join(work, "slack.rpt")
    env.update(SLOW_LIB=os.path.join(library, "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB=os.path.join(library, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
               RESULTS=results, SDC=os.path.join(FLOW_DIR, f"{DESIGN}.sdc"),
               TIMING_REPORT=timing_report, PATH_REPORT=os.path.join(work, "paths.rpt"))
    run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW_DIR, "final_timing.tcl")],
        os.path.join(work, "timing.log"), env, work)

    worst = parse_slack_report(read(timing_report))
    violations = parse_route(read(os.path.join(reports, "5_route_drc.rpt")),
                             read(os.path.join(logs, "5_2_route.log")))
    return worst, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR")
                        or os.path.join(PROJECT_DIR, "build", "flow"),
                        help="folder for everything the flow writes")
    arguments = parser.parse_args(argv)
    work = os.path.abspath(arguments.work)
    os.makedirs(work, exist_ok=True)

    try:
        worst, violations = run_flow(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {worst[(corner, check)]:.4f}")
    print(f"setup_slack_ns = {worst_over_corners(worst, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_over_corners(worst, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
