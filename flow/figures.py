"""Figures of the calibration logic's flow"""

import argparse
import math
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PULSE_ROW = re.compile(r"^\s*\S+ \((?:high|low)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$")
PULSE_HEADER = re.compile(r"^\s*Pin\s+Width\s+Width\s+Slack\s*$")
DRC_ENTRY = re.compile(r"^violation type: ")
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
# The timer's group for paths under set_max_delay, which bounds the Gray count's crossing
CROSSING_GROUP = "path delay"


class FlowError(Exception):
    """A report that is missing, garbled or incomplete."""


def number(word, what):
    try:
        value = float(word)
    except ValueError as error:
        raise FlowError(f"{what} is {word!r}, which is not a number") from error
    if not math.isfinite(value):
        raise FlowError(f"{what} is {word}")
    return value


def signed_slack(word, verdict, what):
    """Slack of one check, whose sign must agree with the timer's verdict."""
    value = number(word, what)
    if (verdict == "MET" and value < 0) or (verdict == "VIOLATED" and value > 0):
        raise FlowError(f"{what} is {word} but marked {verdict}")
    return value


def read_paths(text, path_type):
    """Group and slack of each path in a report_checks report."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    paths = []
    for block in blocks[1:]:
        group = re.search(r"^Path Group: (\S.*?)\s*$", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (\S+)\s*$", block, re.MULTILINE)
        slacks = [SLACK_LINE.match(line) for line in block.splitlines()]
        slacks = [match for match in slacks if match]
        if not group or not kind or len(slacks) != 1:
            first = block.splitlines()[0]
            raise FlowError(f"the path at {first!r} has no single group, type and slack")
        if kind.group(1) != path_type:
            raise FlowError(f"the path at {block.splitlines()[0]!r} is of type {kind.group(1)}, not {path_type}")
        word, verdict = slacks[0].groups()
        paths.append((group.group(1), signed_slack(word, verdict, f"slack of group {group.group(1)}")))
    if not paths:
        raise FlowError(f"the report holds no {path_type} path")
    return paths


def worst_slack(text, path_type, clocks):
    """Worst slack over every group, once each clock's group is seen."""
    paths = read_paths(text, path_type)
    missing = set(clocks) - {group for group, _ in paths}
    if missing:
        raise FlowError(f"no {path_type} path for clocks {', '.join(sorted(missing))}")
    return min(slack for _, slack in paths)


def pulse_width_slack(text):
    """Worst slack in a report_check_types -min_pulse_width report."""
    lines = text.splitlines()
    if not any(PULSE_HEADER.match(line) for line in lines):
        raise FlowError("the pulse-width report has no table")
    slacks = []
    for line in lines:
        row = PULSE_ROW.match(line)
        if row:
            required, actual, word, verdict = row.groups()
            number(required, "required pulse width")
            number(actual, "actual pulse width")
            slacks.append(signed_slack(word, verdict, "pulse-width slack"))
    if not slacks:
        raise FlowError("the pulse-width report has no row")
    return min(slacks)


def check_constraints(text):
    """Fail on any warning from check_setup, such as unclocked registers."""
    warnings = [line for line in text.splitlines() if line.strip()]
    if warnings:
        raise FlowError("check_setup: " + "; ".join(warnings[:3]))


def route_violations(report, log):
    """Violations left by detailed routing, counted in the DRC report and checked against the log."""
    counted = sum(1 for line in report.splitlines() if DRC_ENTRY.match(line))
    totals = [DRC_TOTAL.search(line) for line in log.splitlines()]
    totals = [match.group(1) for match in totals if match]
    if not totals:
        raise FlowError("the routing log has no violation count")
    if not totals[-1].isdigit():
        raise FlowError(f"the routing log counts {totals[-1]!r} violations")
    logged = int(totals[-1])
    if logged != counted:
        raise FlowError(f"the routing log counts {logged} violations but the DRC report lists {counted}")
    return counted


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def corner_figures(folder, corner, clocks):
    """Setup, hold and pulse-width slack at one corner."""
    folder = Path(folder)
    check_constraints(read_text(folder / f"check_{corner}.rpt"))
    setup = worst_slack(read_text(folder / f"setup_{corner}.rpt"), "max", [*clocks, CROSSING_GROUP])
    hold = worst_slack(read_text(folder / f"hold_{corner}.rpt"), "min", clocks)
    pulse = pulse_width_slack(read_text(folder / f"pulse_{corner}.rpt"))
    return setup, hold, pulse


def flow_figures(folder, corners, clocks, drc, route_log):
    """The three figures over every corner. A pulse-width miss counts as negative setup slack."""
    if not corners:
        raise FlowError("no corner to read")
    setups, holds = [], []
    for corner in corners:
        setup, hold, pulse = corner_figures(folder, corner, clocks)
        print(f"cal_flow: {corner} corner: setup {setup:.4f} ns, hold {hold:.4f} ns, pulse width {pulse:.4f} ns")
        setups.append(min(setup, pulse) if pulse < 0 else setup)
        holds.append(hold)
    violations = route_violations(read_text(drc), read_text(route_log))
    return {
        "cal_flow.setup_slack_ns": min(setups),
        "cal_flow.hold_slack_ns": min(holds),
        "cal_flow.route_violations": violations,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.figures")
    parser.add_argument("--timing", required=True, help="folder of the timing reports")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--clocks", nargs="+", required=True, help="clocks that must have paths")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.timing, args.corners, args.clocks, args.drc, args.route_log)
    except FlowError as error:
        print(f"cal_flow: error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['cal_flow.setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['cal_flow.hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['cal_flow.route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
