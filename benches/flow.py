#!/usr/bin/env python3
#==============================================================================
# flow.py
# Slack, routing DRC and antennas of the sequencer flow
#==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run_flow.sh"
STAGE = Path("sky130hd") / "wake_sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_S = 1800

# Stock setup slack is printed to two decimals
STOCK_DIGITS_NS = 0.006

SLACK_HEADER = re.compile(r"^Corner\s+Check\s+Worst slack \(ns\)$")
SLACK_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")
STOCK_SETUP = re.compile(r"^worst slack max (\S+)$")
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
DRC_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$")


class FlowError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Report files
#------------------------------------------------------------------------------

def run_files(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    return {
        "corner_slack": reports / "6_corner_slack.rpt",
        "finish": reports / "6_finish.rpt",
        "route_log": logs / "5_2_route.log",
        "route_drc": reports / "5_route_drc.rpt",
        "antennas": reports / "drt_antennas.log",
    }


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


#------------------------------------------------------------------------------
# Timing
#------------------------------------------------------------------------------

def corner_slacks(text):
    """{(corner, check): slack in ns} from the per-corner slack report."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not SLACK_HEADER.match(lines[0]):
        raise FlowError("corner slack report: no header line")
    slacks = {}
    for line in lines[1:]:
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"corner slack report: unreadable line {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"corner slack report: unknown corner or check in {line!r}")
        if (corner, check) in slacks:
            raise FlowError(f"corner slack report: {corner} {check} given twice")
        slacks[corner, check] = number(value, "corner slack report")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"corner slack report: no {', '.join(missing)}")
    return slacks


def stock_setup_slack(text):
    """Worst setup slack over all corners, from the stock final report."""
    values = [STOCK_SETUP.match(line.strip()).group(1) for line in text.splitlines()
              if STOCK_SETUP.match(line.strip())]
    if len(values) != 1:
        raise FlowError(f"final report: {len(values)} worst setup slack lines, expected one")
    return number(values[0], "final report")


#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------

def last_count(pattern, lines, what):
    counts = [int(match.group(1)) for match in map(pattern.match, lines) if match]
    if not counts:
        raise FlowError(f"route log: no {what} line")
    return counts[-1]


def route_counts(text):
    """Routing DRC and antenna counts after the last detailed routing pass."""
    lines = [line.strip() for line in text.splitlines()]
    if DRC_DONE not in lines:
        raise FlowError("route log: detailed routing did not complete")
    return {
        "drc_violations": last_count(DRC_COUNT, lines, "DRC count"),
        "antenna_violations": last_count(ANTENNA_NETS, lines, "antenna net count"),
        "antenna_pin_violations": last_count(ANTENNA_PINS, lines, "antenna pin count"),
    }


def check_listing(count, text, name):
    # Both reports are written empty when clean, so a listing beside a zero
    # count means the log and the report disagree
    if count == 0 and text.strip():
        raise FlowError(f"{name} lists violations while the route log counts none")


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def figures(work):
    files = run_files(work)
    slacks = corner_slacks(read(files["corner_slack"]))
    stock_setup = stock_setup_slack(read(files["finish"]))
    counts = route_counts(read(files["route_log"]))
    check_listing(counts["drc_violations"], read(files["route_drc"]), "routing DRC report")
    check_listing(counts["antenna_violations"], read(files["antennas"]), "antenna report")

    result = {
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
    }
    if abs(result["setup_slack_ns"] - stock_setup) > STOCK_DIGITS_NS:
        raise FlowError(f"worst setup slack {result['setup_slack_ns']} ns per corner against "
                        f"{stock_setup} ns in the final report")
    result.update(counts)
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return result


def run_flow(work):
    try:
        completed = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow ran over {TIMEOUT_S} s") from None
    if completed.returncode != 0:
        raise FlowError(f"the flow script failed with exit code {completed.returncode}")


def main(arguments):
    # With a folder, read a finished run there; without, run the flow first
    try:
        if len(arguments) > 1:
            raise FlowError("usage: flow.py [RUN_FOLDER]")
        if arguments:
            work = Path(arguments[0])
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise FlowError("SIGNOFF_DIR is not set; run through the sign-off command or name a run folder")
            work = Path(folder) / "flow"
            run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
