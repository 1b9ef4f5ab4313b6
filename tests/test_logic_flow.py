"""Decoder flow reports"""

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_flow.py"

specification = importlib.util.spec_from_file_location("logic_flow", SCRIPT)
logic_flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_flow)


@pytest.fixture
def finish():
    return (CASES / "logic_flow_finish.rpt").read_text()


def swap_paths(text):
    # Put each section's second path first.
    sections = text.split("==========================================================================\n")
    swapped = []
    for section in sections:
        head, *paths = section.split("Startpoint:")
        if len(paths) == 2:
            section = head + "Startpoint:" + paths[1].rstrip("\n") + "\n\n\n" + "Startpoint:" + paths[0]
        swapped.append(section)
    return "==========================================================================\n".join(swapped)


def test_worst_slack_and_corner(finish):
    print("reading the case report")
    (setup, setup_corner), (hold, hold_corner) = logic_flow.read_timing(finish)
    assert setup == pytest.approx(-1.50)
    assert setup_corner == "slow"
    assert hold == pytest.approx(0.18)
    assert hold_corner == "fast"


def test_worst_slack_in_either_order(finish):
    print("reading the case report with its paths swapped")
    swapped = swap_paths(finish)
    assert swapped != finish
    (setup, setup_corner), (hold, hold_corner) = logic_flow.read_timing(swapped)
    assert (setup, setup_corner) == (pytest.approx(-1.50), "slow")
    assert (hold, hold_corner) == (pytest.approx(0.18), "fast")


def test_reg_to_reg_section_is_not_read_as_setup(finish):
    # The reg to reg section holds -9 ns, which would win if read as the setup section.
    (setup, _), _ = logic_flow.read_timing(finish)
    assert setup > -9


def test_missing_section_fails(finish):
    print("dropping the hold section")
    text = finish.replace("finish report_checks -path_delay min\n", "finish report_checks -path_delay hold\n")
    with pytest.raises(logic_flow.FlowError, match="no section"):
        logic_flow.read_timing(text)


def test_one_corner_fails(finish):
    print("reporting the slow corner only")
    with pytest.raises(logic_flow.FlowError, match="corner fast"):
        logic_flow.read_timing(finish.replace("Corner: fast", "Corner: slow"))


def test_garbled_slack_fails(finish):
    print("garbling a slack line")
    with pytest.raises(logic_flow.FlowError, match="no corner or slack"):
        logic_flow.read_timing(finish.replace("0.18   slack (MET)", "n/a   slack (MET)"))


def test_sign_against_verdict_fails(finish):
    with pytest.raises(logic_flow.FlowError, match="marked"):
        logic_flow.read_timing(finish.replace("-1.50   slack (VIOLATED)", "1.50   slack (VIOLATED)"))


def test_route_violations_counted():
    metrics = (CASES / "logic_flow_route.json").read_text()
    report = (CASES / "logic_flow_route_drc.rpt").read_text()
    print("reading two routing violations")
    assert logic_flow.read_route(metrics, report) == 2


def test_route_clean():
    metrics = json.loads((CASES / "logic_flow_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 0
    assert logic_flow.read_route(json.dumps(metrics), "") == 0


def test_route_report_disagreeing_fails():
    metrics = (CASES / "logic_flow_route.json").read_text()
    with pytest.raises(logic_flow.FlowError, match="report lists 0"):
        logic_flow.read_route(metrics, "")


def test_route_metric_missing_or_garbled_fails():
    with pytest.raises(logic_flow.FlowError, match="no integer"):
        logic_flow.read_route(json.dumps({"detailedroute__route__wirelength": 10}), "")
    with pytest.raises(logic_flow.FlowError, match="not JSON"):
        logic_flow.read_route("{ detailedroute", "")


def test_missing_reports_fail(tmp_path):
    print("reading reports from an empty folder")
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPT), "--reports-only"], capture_output=True, text=True,
                          env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "missing report" in done.stderr
    assert "setup_slack_ns" not in done.stdout
