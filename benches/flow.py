#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py   Flow bench: slack and routing of pll_ctrl
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
RUN     = ROOT / "build" / "flow"
REPORTS = RUN / "reports" / "asap7" / "pll_ctrl" / "base"
LOGS    = RUN / "logs" / "asap7" / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS  = {"max": "setup", "min": "hold"}
UNITS   = {"1ps": 1e-3, "1ns": 1.0}

# Slack beyond this many ns is OpenSTA's infinity: no constrained path.
NO_PATH = 1e6

# Setup slack after placement, clocks ideal, below which the design is not
# routed. Only hold is repaired after placement, and routing takes about
# four fifths of the flow's CPU time.
PLACED_GATE = -0.1


class FlowError(Exception):
    pass


# ----------------------------------------------------------- path report ---

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


def read_paths(path):
    """Worst slack in ns for each corner and check, from report_checks text
    headed by the time unit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error

    header = text.splitlines()[0].split() if text.strip() else []
    if len(header) != 3 or header[:2] != ["time", "unit"] or header[2] not in UNITS:
        raise FlowError(f"{path}: no time unit on the first line")
    scale = UNITS[header[2]]

    worst = {}
    for block in text.split("Startpoint:")[1:]:
        kind   = re.findall(r"^Path Type: (\S+)\s*$", block, re.M)
        corner = re.findall(r"^Corner: (\S+)\s*$", block, re.M)
        slack  = SLACK.findall(block)
        if len(kind) != 1 or len(corner) != 1 or len(slack) != 1 or kind[0] not in CHECKS:
            raise FlowError(f"{path}: garbled path after 'Startpoint:{block.splitlines()[0]}'")
        value, verdict = float(slack[0][0]) * scale, slack[0][1]
        if (value < 0) != (verdict == "VIOLATED") or abs(value) > NO_PATH:
            raise FlowError(f"{path}: slack {slack[0][0]} reads {verdict}")
        key = (corner[0], CHECKS[kind[0]])
        worst[key] = min(value, worst.get(key, math.inf))

    for corner in CORNERS:
        for check in CHECKS.values():
            if (corner, check) not in worst:
                raise FlowError(f"{path}: no {check} path at the {corner} corner")
    return worst


def corner_slack(worst):
    """Worst of setup and hold at each corner."""
    return {corner: min(worst[(corner, check)] for check in CHECKS.values()) for corner in CORNERS}


# --------------------------------------------------------------- metrics ---

def read_metric(path, key):
    """One figure of an ORFS metrics file. The files repeat some keys, and
    the last value stands, as in the flow's own reading."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}")
    return value


def read_violations(path):
    """Violations left after the last detailed-route iteration."""
    value = read_metric(path, "detailedroute__route__drc_errors")
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: violation count {value}")
    return int(value)


# ----------------------------------------------------------------- main ---

def placed_gate(worst, log=print):
    """True where the placed design may go on to routing."""
    setup = min(worst[(corner, "setup")] for corner in CORNERS)
    if setup >= PLACED_GATE:
        return True
    log(f"flow: placed setup slack {setup:.4f} ns is below {PLACED_GATE} ns, so the design "
        "is not routed; the slack figures are those of the placed design and no "
        "violation count exists")
    return False


def run_part(part):
    subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), part], check=True)


def main():
    parser = argparse.ArgumentParser(description="Run the ORFS flow of pll_ctrl and read its reports.")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    arguments = parser.parse_args()
    started = time.monotonic()

    try:
        if not arguments.reports_only:
            run_part("placed")
        routed = placed_gate(read_paths(REPORTS / "3_corner_paths.rpt"))
        if routed and not arguments.reports_only:
            run_part("routed")
        if routed:
            worst      = read_paths(REPORTS / "6_corner_paths.rpt")
            violations = read_violations(LOGS / "5_2_route.json")
            instances  = read_metric(LOGS / "6_report.json", "finish__design__instance__count__stdcell")
            area       = read_metric(LOGS / "6_report.json", "finish__design__instance__area__stdcell")
        else:
            worst = read_paths(REPORTS / "3_corner_paths.rpt")
    except (FlowError, subprocess.SubprocessError, OSError) as error:
        print(f"flow: cannot run: {error}")
        return 2

    children = os.times()
    cpu = time.process_time() + children.children_user + children.children_system
    for (corner, check), value in sorted(worst.items()):
        print(f"flow: {corner:4} {check:5} worst slack {value:8.4f} ns")
    if routed:
        print(f"flow: {instances} instances, {area:.1f} um2")
    print(f"flow: {cpu / 60:.2f} CPU-minutes, {(time.monotonic() - started) / 60:.1f} minutes of wall time")
    slack = corner_slack(worst)
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    if routed:
        print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
