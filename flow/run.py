#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "wake_sequencer" / "base"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 15

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.M)
ROUTE_COMPLETE = "[INFO DRT-0198] Complete detail routing."
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
UNREAL_SLACK_NS = 1e6


class ReportError(Exception):
    pass


# REPORTS

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"empty report {path}")
    return text


def route_violations(log):
    """DRT's count after its last iteration."""
    if ROUTE_COMPLETE not in log:
        raise ReportError("detailed routing did not complete")
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise ReportError("detailed routing gave no violation count")
    if not counts[-1].isdigit():
        raise ReportError(f"unreadable violation count {counts[-1]!r}")
    return int(counts[-1])


def corner_slack(report):
    """Worst setup and hold slack of one corner's report, in ns."""
    # check_setup writes only warnings, so any warning means a port or endpoint left unconstrained
    warnings = [line for line in report.splitlines() if line.startswith("Warning")]
    if warnings:
        raise ReportError(f"constraints incomplete: {warnings[0]}")

    found = {}
    for side, value in WORST_SLACK.findall(report):
        if side in found:
            raise ReportError(f"two worst {side} slacks in one report")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"unreadable {side} slack {value!r}") from None
        if not math.isfinite(slack) or abs(slack) > UNREAL_SLACK_NS:
            raise ReportError(f"{side} slack {value} times no path")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"no worst {side} slack in the report")
    return found["max"], found["min"]


def worst_slack(reports):
    """Worst setup and hold slack over the corners' reports."""
    if not reports:
        raise ReportError("no corner reports")
    slacks = [corner_slack(report) for report in reports]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# FLOW

def make(target, log, *settings, extra_environment=None):
    environment = dict(os.environ, TMPDIR="/tmp", **(extra_environment or {}))
    command = ["make", "-C", os.environ["FLOW_HOME"], "--no-print-directory",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *settings, target]
    log.write(f"$ {' '.join(command)}\n")
    log.flush()
    try:
        result = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=FLOW_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ReportError(f"make {target} ran past {FLOW_MINUTES} minutes") from None
    if result.returncode != 0:
        raise ReportError(f"make {target} failed with exit code {result.returncode}")


def run_flow(log):
    make("finish", log)
    for corner in CORNERS:
        report = WORK / "reports" / STAGE / f"7_slack_{corner}.rpt"
        if report.exists():
            report.unlink()
        make("run", log, f"RUN_SCRIPT={SLACK_SCRIPT}", f"RUN_LOG_NAME_STEM=7_slack_{corner}",
             extra_environment={"TIMING_CORNER": corner})


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            sys.exit(f"flow: {variable} is not set")

    # Every run starts empty, so that no figure can come from an earlier run.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log_path = WORK / "run.log"

    try:
        with open(log_path, "w") as log:
            run_flow(log)
        violations = route_violations(read_report(WORK / "logs" / STAGE / "5_2_route.log"))
        setup, hold = worst_slack([read_report(WORK / "reports" / STAGE / f"7_slack_{corner}.rpt")
                                   for corner in CORNERS])
    except ReportError as error:
        if log_path.is_file():
            sys.stderr.writelines(log_path.read_text(errors="replace").splitlines(True)[-30:])
        sys.exit(f"flow: {error}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
