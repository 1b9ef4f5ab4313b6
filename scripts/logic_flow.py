#!/usr/bin/env python3
"""Decoder flow on ihp-sg13g2"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
GATES = ROOT / "build" / "errnull_decoder.v"
DESIGN = "errnull_decoder"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def section(text, title):
    """Return the body of one titled section of an ORFS report."""
    pattern = rf"^=+\n{re.escape(title)}\n-+\n(.*?)(?=^=+\n|\Z)"
    match = re.search(pattern, text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError(f"no section '{title}' in the final report")
    return match[1]


def worst_path(body, title):
    """Return the least slack and its corner among the paths of one section."""
    paths = re.split(r"^Startpoint:", body, flags=re.MULTILINE)[1:]
    if not paths:
        raise FlowError(f"no path in the section '{title}'")
    worst = None
    for path in paths:
        corner = re.search(r"^Corner: (\S+)", path, re.MULTILINE)
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", path, re.MULTILINE)
        if not corner or not slack:
            raise FlowError(f"a path in the section '{title}' has no corner or slack")
        value = float(slack[1])
        if (slack[2] == "VIOLATED") != (value < 0):
            raise FlowError(f"slack {value} ns is marked {slack[2]} in the section '{title}'")
        if corner[1] not in CORNERS:
            raise FlowError(f"unknown corner '{corner[1]}' in the section '{title}'")
        if worst is None or value < worst[0]:
            worst = (value, corner[1])
    return worst


def read_timing(text):
    """Return the worst setup and hold slack with their corners from 6_finish.rpt."""
    setup_title = "finish report_checks -path_delay max"
    hold_title = "finish report_checks -path_delay min"
    setup = worst_path(section(text, setup_title), setup_title)
    hold = worst_path(section(text, hold_title), hold_title)

    # Check the reported corners, so a flow run with one corner fails.
    corners = set(re.findall(r"^Corner: (\S+)", text, re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"the final report has no paths at corner {', '.join(missing)}")
    return setup, hold


def read_route(metrics_text, drc_text):
    """Return the routing violations from the router's metrics and its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics.get(key), int):
        raise FlowError(f"the routing metrics have no integer {key}")

    # Count the report's entries too; they must agree with the metric.
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != metrics[key]:
        raise FlowError(f"the router counts {metrics[key]} violations and its report lists {listed}")
    return metrics[key]


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def run_flow(work):
    """Run the stock flow into WORK_HOME, printing each stage as it starts."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if not GATES.is_file():
        raise FlowError(f"missing gate netlist {GATES}; run make decoder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool {tool}")

    # Start from empty folders, so no report of an earlier run is read.
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    print("logic_flow: " + " ".join(command), flush=True)
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"^Running (\S+), stage (\S+)", line)
            if stage:
                print(f"logic_flow: stage {stage[2]}", flush=True)
            if "[ERROR" in line:
                print(f"logic_flow: {line.rstrip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {process.returncode}, see {log_path}")


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    work = work.resolve()
    if "--reports-only" not in sys.argv:
        run_flow(work)

    # final reports
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    print(f"logic_flow: reading {reports}", flush=True)
    (setup, setup_corner), (hold, hold_corner) = read_timing(read_file(reports / "6_finish.rpt"))
    violations = read_route(read_file(logs / "5_2_route.json"), read_file(reports / "5_route_drc.rpt"))
    if not (results / "6_final.gds").is_file():
        raise FlowError(f"missing layout {results / '6_final.gds'}")

    print(f"logic_flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: error: {error}", file=sys.stderr)
        sys.exit(1)
