#!/usr/bin/env python3
"""Stock ORFS flow on adc_ctrl, then its routing violations, worst slacks and area."""

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "adc_ctrl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
MAX_CORES = 2

# The corner report prints four decimals and the metrics a few more.
AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"{path}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a metrics object")
    return metrics


def metric(metrics, key, path, kind=float):
    value = metrics.get(key)
    if value is None:
        raise FlowError(f"{path}: no {key}")
    number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if not number or (kind is int and not isinstance(value, int)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return kind(value)


def read_corner_slacks(path):
    """Slack in ns by (corner, check) from lines such as 'slow setup 19.1273'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: cannot read ({error.strerror})") from error
    slacks = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            slack = float(words[2]) if len(words) == 3 else math.nan
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowError(f"{path}:{number}: unreadable line {line.strip()!r}")
        corner, check = words[:2]
        if corner not in CORNERS or check not in CHECKS or (corner, check) in slacks:
            raise FlowError(f"{path}:{number}: unexpected line {line.strip()!r}")
        slacks[corner, check] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def figures(route_metrics, final_metrics, corner_report):
    """Figures of a finished flow from its detailed-route and final metrics and its corner report."""
    route = read_metrics(route_metrics)
    final = read_metrics(final_metrics)
    slacks = read_corner_slacks(corner_report)

    results = {"route_violations": metric(route, "detailedroute__route__drc_errors", route_metrics, int)}

    # worst over both corners, checked against the flow's own worst
    for check in CHECKS:
        worst = min(slacks[corner, check] for corner in CORNERS)
        reported = metric(final, f"finish__timing__{check}__ws", final_metrics)
        if abs(worst - reported) > AGREEMENT_NS:
            raise FlowError(f"{corner_report}: worst {check} slack {worst} ns differs from "
                            f"{reported} ns in {final_metrics}")
        results[f"{check}_slack_ns"] = worst

    # standard-cell area, fillers and taps left out
    results["area_um2"] = metric(final, "finish__design__instance__area__stdcell", final_metrics)
    return results


def run_flow(work):
    """Run the flow in a fresh work folder, with make's output in flow.log there."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'not set'}) holds no ORFS Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    if work.exists():
        shutil.rmtree(work)
    home = work / "home"
    home.mkdir(parents=True)

    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["HOME"] = str(home)
    # abc hangs when TMPDIR is long, so yosys gets a short one
    environment["TMPDIR"] = "/tmp"

    cores = min(MAX_CORES, len(os.sched_getaffinity(0)))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=work, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit status {result.returncode}, see {log}")


def main():
    scratch = os.environ.get("SIGNOFF_DIR")
    work = (Path(scratch).resolve() if scratch else ROOT / "build") / "flow"

    start = time.monotonic()
    run_flow(work)
    print(f"flow: {time.monotonic() - start:.0f} s, work in {work}", file=sys.stderr)

    stage = f"{PLATFORM}/{DESIGN}/base"
    results = figures(work / "logs" / stage / "5_2_route.json",
                      work / "logs" / stage / "6_report.json",
                      work / "reports" / stage / "6_corner_slack.rpt")
    print(f"route_violations = {results['route_violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"area_um2 = {results['area_um2']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
