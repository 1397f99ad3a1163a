#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
BUILD = PROJECT / "build" / "flow"
CONFIG = PROJECT / "flow" / "config.mk"
SDC = PROJECT / "flow" / "constraint.sdc"

# Two threads cost half as much CPU time again in the router's pin access,
# which takes most of the run, so the flow runs on one.
THREADS = 1

# OpenSTA gives an unconstrained endpoint a slack of 1e30
NO_PATH = 1e29

REPORT = """\
read_lef {tech_lef}
read_lef {cell_lef}
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack [sta::worst_slack -max]"
puts "hold_slack [sta::worst_slack -min]"
check_antennas
"""


class FlowError(Exception):
    pass


def make(*targets):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={BUILD}", f"NUM_CORES={THREADS}", *targets]
    return subprocess.run(command, capture_output=True, text=True)


def flow_variables(*names):
    result = make(*(f"print-{name}" for name in names))
    if result.returncode != 0:
        raise FlowError(f"make print failed:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow sets no {name}")
    return values


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matches of {pattern!r}")
    return found[0]


def route_violations(reports, logs):
    log = logs / "5_2_route.log"
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"{log}: no violation count")
    report = (reports / "5_route_drc.rpt").read_text()
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise FlowError(f"router counts {counts[-1]} violations, its report lists {listed}")
    return listed


def corner_timing(corner, variables):
    script = BUILD / f"timing_{corner}.tcl"
    script.write_text(REPORT.format(
        tech_lef=variables["TECH_LEF"], cell_lef=variables["SC_LEF"],
        liberty=variables[f"{corner.upper()}_LIB_FILES"],
        results=variables["RESULTS_DIR"], sdc=SDC))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            capture_output=True, text=True)
    log = BUILD / f"timing_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    if re.search(r"^(\[ERROR|Error)", result.stdout, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner reported an error, see {log}")

    # check_setup prints nothing on a fully constrained design
    if re.search(r"^Warning: There (is|are) \d+", result.stdout, re.MULTILINE):
        raise FlowError(f"check_setup found unconstrained or unclocked paths, see {log}")

    slacks = []
    for kind in ("setup", "hold"):
        value = float(only_match(rf"^{kind}_slack (\S+)$", result.stdout, f"{log}"))
        if not abs(value) < NO_PATH:
            raise FlowError(f"no constrained {kind} path at the {corner} corner")
        slacks.append(value)
    antennas = int(only_match(r"Found (\d+) net violations", result.stdout, f"{log}"))
    return min(slacks), antennas


def main():
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    flow = make("finish")
    (BUILD / "flow.log").write_text(flow.stdout + flow.stderr)
    if flow.returncode != 0:
        raise FlowError(f"the flow failed, see {BUILD / 'flow.log'}")

    variables = flow_variables("TECH_LEF", "SC_LEF", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                               "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
    for corner in ("slow", "fast"):
        if len(variables[f"{corner.upper()}_LIB_FILES"].split()) != 1:
            raise FlowError(f"the {corner} corner must have exactly one Liberty file")

    drc = route_violations(Path(variables["REPORTS_DIR"]), Path(variables["LOG_DIR"]))
    slack_slow, antennas = corner_timing("slow", variables)
    slack_fast, _ = corner_timing("fast", variables)

    print(f"violations = {drc + antennas}")
    print(f"slack_slow_ns = {slack_slow:.3f}")
    print(f"slack_fast_ns = {slack_fast:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
