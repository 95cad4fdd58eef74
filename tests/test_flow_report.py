"""Figures of the stock ORFS flow from its metrics and corner report (flow/run.py)."""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run.py"
ROUTE = CASES / "flow_route.json"
FINAL = CASES / "flow_final.json"
CORNERS = CASES / "flow_corner_slack.rpt"

specification = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_run)


def test_known_answer():
    results = flow_run.figures(ROUTE, FINAL, CORNERS)
    assert results == {"route_violations": 2, "setup_slack_ns": 19.1382,
                       "hold_slack_ns": -0.0412, "area_um2": 1647.48}
    assert isinstance(results["route_violations"], int)


@pytest.mark.parametrize("report", ["flow_corner_slack.rpt", "flow_corner_slack_swapped.rpt"])
def test_worst_corner_either_way(report):
    # setup is worst at one corner and hold at the other, in both orders
    results = flow_run.figures(ROUTE, FINAL, CASES / report)
    assert results["setup_slack_ns"] == 19.1382
    assert results["hold_slack_ns"] == -0.0412


def test_report_against_other_metrics_fails(tmp_path):
    final = json.loads(FINAL.read_text())
    final["finish__timing__setup__ws"] = 19.6724
    path = tmp_path / "final.json"
    path.write_text(json.dumps(final))
    with pytest.raises(flow_run.FlowError, match="differs"):
        flow_run.figures(ROUTE, path, CORNERS)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow_run.FlowError, match="cannot read"):
        flow_run.figures(ROUTE, FINAL, tmp_path / "6_corner_slack.rpt")
    with pytest.raises(flow_run.FlowError, match="cannot read"):
        flow_run.figures(tmp_path / "5_2_route.json", FINAL, CORNERS)


def test_missing_corner_fails():
    with pytest.raises(flow_run.FlowError, match="no slack for fast setup, fast hold"):
        flow_run.figures(ROUTE, FINAL, CASES / "flow_corner_slack_no_fast.rpt")


def test_missing_metric_fails(tmp_path):
    route = json.loads(ROUTE.read_text())
    del route["detailedroute__route__drc_errors"]
    path = tmp_path / "route.json"
    path.write_text(json.dumps(route))
    with pytest.raises(flow_run.FlowError, match="no detailedroute__route__drc_errors"):
        flow_run.figures(path, FINAL, CORNERS)


def test_garbled_corner_report_fails():
    with pytest.raises(flow_run.FlowError, match="flow_corner_slack_garbled.rpt:3"):
        flow_run.figures(ROUTE, FINAL, CASES / "flow_corner_slack_garbled.rpt")


def test_garbled_metrics_fail():
    with pytest.raises(flow_run.FlowError, match="not JSON"):
        flow_run.figures(ROUTE, CASES / "flow_final_garbled.json", CORNERS)


@pytest.mark.parametrize("value", ["ERR", None, True, float("nan"), 2.5])
def test_unparsed_violation_count_fails(tmp_path, value):
    route = json.loads(ROUTE.read_text())
    route["detailedroute__route__drc_errors"] = value
    path = tmp_path / "route.json"
    path.write_text(json.dumps(route))
    with pytest.raises(flow_run.FlowError):
        flow_run.figures(path, FINAL, CORNERS)


def run_script(tmp_path, makefile):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), PDK_ROOT=str(tmp_path),
                       SIGNOFF_DIR=str(tmp_path / "scratch"))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_failed_flow_fails(tmp_path):
    result = run_script(tmp_path, "all:\n\t@echo placement failed; exit 3\n")
    assert result.returncode != 0
    assert "exit status 2" in result.stderr
    assert "placement failed" in result.stderr
    assert result.stdout == ""


def test_flow_without_reports_fails(tmp_path):
    result = run_script(tmp_path, "all:\n\t@true\n")
    assert result.returncode != 0
    assert "5_2_route.json: cannot read" in result.stderr
    assert result.stdout == ""
    assert (tmp_path / "scratch" / "flow" / "flow.log").is_file()
