#!/usr/bin/env python3
"""Take the decoder through the stock ORFS flow and time the routed result."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
RESULTS = os.path.join(WORK, "results", "sky130hd", "dewpa_decoder", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "dewpa_decoder", "base")
LOGS = os.path.join(WORK, "logs", "sky130hd", "dewpa_decoder", "base")
STA = os.path.join(WORK, "sta")
NETLIST = os.path.join(ROOT, "build", "decoder", "dewpa_decoder.v")

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARIES = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_CORES = 2


class FlowError(Exception):
    pass


def run(command, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as output:
            sys.stderr.writelines(output.readlines()[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    with open(log) as output:
        return output.read()


def read_number(text, pattern, source):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"{source} has no line matching {pattern!r}")
    return matches[-1]


def route_violations():
    report = os.path.join(REPORTS, "5_route_drc.rpt")
    if not os.path.isfile(report):
        raise FlowError(f"{report} is missing")
    with open(report) as text:
        listed = sum(1 for line in text if line.startswith("violation type:"))

    # The report is empty when the router is clean, so its last count must agree.
    log = os.path.join(LOGS, "5_2_route.log")
    with open(log) as text:
        counted = int(read_number(text.read(), r"DRT-0199\]\s+Number of violations = (\d+)\.", log))
    if listed != counted:
        raise FlowError(f"{report} lists {listed} violations, the router counted {counted}")
    return listed


def read_derate(path):
    early = []
    late = []
    with open(path) as text:
        for line in text:
            words = line.split()
            if not words or words[0] != "set_timing_derate":
                continue
            factor = float(words[-1])
            if "-early" in words:
                early.append(factor)
            elif "-late" in words:
                late.append(factor)
            else:
                raise FlowError(f"{path}: derate line without -early or -late: {line.strip()}")
    if not early or not late:
        raise FlowError(f"{path} lacks an early or a late derate")
    return min(100 * (1 - factor) for factor in early), min(100 * (factor - 1) for factor in late)


def time_corner(corner, environment):
    liberty = os.path.join(LIBRARIES, CORNERS[corner])
    if not os.path.isfile(liberty):
        raise FlowError(f"{liberty} is missing")
    environment = dict(environment, RESULTS_DIR=RESULTS, STA_CORNER=corner,
                       STA_LIBERTY=liberty, STA_DIR=STA)
    log = os.path.join(STA, f"{corner}.log")
    text = run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "flow", "sta.tcl")],
               log, environment)

    for kind in ("unannotated", "partially unannotated"):
        drivers = int(read_number(text, rf"^Found (\d+) {kind} drivers\.", log))
        if drivers:
            raise FlowError(f"{log}: {drivers} {kind} drivers after read_spef")

    slacks = {}
    for check in ("setup", "hold"):
        slack = float(read_number(text, rf"^{check}_slack_ns = (\S+)$", log))
        if abs(slack) > 1e6:
            raise FlowError(f"{log}: no timed path for {check} ({slack})")
        slacks[check] = slack
    return slacks, read_derate(os.path.join(STA, f"{corner}.sdc"))


def main():
    try:
        for tool in ("make", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME does not point at the ORFS flow")
        if not os.path.isfile(NETLIST):
            raise FlowError(f"{NETLIST} is missing, run make decoder first")

        # every output of the flow under build/flow, rebuilt from scratch
        shutil.rmtree(WORK, ignore_errors=True)
        os.makedirs(STA)
        environment = dict(os.environ, DEWPA_ROOT=ROOT, PDK_ROOT=PDK_ROOT, TMPDIR="/tmp")
        run(["make", "-f", os.path.join(flow_home, "Makefile"),
             f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
             f"WORK_HOME={WORK}", f"NUM_CORES={FLOW_CORES}", "finish"],
            os.path.join(WORK, "flow.log"), environment)

        violations = route_violations()
        figures = {}
        derates = []
        for corner in CORNERS:
            slacks, derate = time_corner(corner, environment)
            figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
            derates += derate
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"derate_percent = {min(derates):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
