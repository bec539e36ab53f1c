#!/usr/bin/env python3

import argparse
import math
import re
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent.parent / "build/flow"
REPORTS = FLOW / "reports/sky130hd/phasegen/base"
LOGS = FLOW / "logs/sky130hd/phasegen/base"

CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
CHECKS = ("setup", "hold")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COUNT = r"\d+"

# a slack this large means that no path was timed (OpenSTA's infinity)
UNTIMED_NS = 1e6

FINISH_COUNTS = {
    "finish max_slew_violation_count": "max slew violation count",
    "finish max_cap_violation_count": "max cap violation count",
    "finish max_fanout_violation_count": "max fanout violation count",
}


class ReportError(Exception):
    pass


def read_lines(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text().splitlines()


def number(text, path, line_number):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{path}:{line_number}: cannot read the number {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{path}:{line_number}: {text!r} is not a finite number")
    return value


def corner_slacks(path):
    derates = {}
    slacks = {}
    corner = None
    for line_number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "derate" and len(words) == 3 and words[1] in DERATES:
            derates[words[1]] = number(words[2], path, line_number)
        elif words[0] == "corner" and len(words) == 2:
            corner = words[1]
            if corner in slacks:
                raise ReportError(f"{path}:{line_number}: corner {corner} is given twice")
            slacks[corner] = {}
        elif len(words) == 3 and words[0] in CHECKS and words[1] in ("worst_slack_ns", "tns_ns"):
            if corner is None:
                raise ReportError(f"{path}:{line_number}: slack outside a corner section")
            value = number(words[2], path, line_number)
            if words[1] == "worst_slack_ns":
                if abs(value) >= UNTIMED_NS:
                    raise ReportError(f"{path}:{line_number}: no {words[0]} path was timed at {corner}")
                slacks[corner][words[0]] = value
        else:
            raise ReportError(f"{path}:{line_number}: cannot parse {line.strip()!r}")

    # a slack without the derate in place is not the locked figure
    for side, factor in DERATES.items():
        if side not in derates:
            raise ReportError(f"{path}: no {side} derate section")
        if abs(derates[side] - factor) > 1e-6:
            raise ReportError(f"{path}: {side} derate is {derates[side]}, not {factor}")

    for corner in CORNERS:
        if corner not in slacks:
            raise ReportError(f"{path}: no section for corner {corner}")
        for check in CHECKS:
            if check not in slacks[corner]:
                raise ReportError(f"{path}: corner {corner} has no {check} worst slack")
    return {check: min(slacks[corner][check] for corner in CORNERS) for check in CHECKS}


def drc_markers(path):
    markers = 0
    boxes = 0
    for line_number, line in enumerate(read_lines(path), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            if markers != boxes:
                raise ReportError(f"{path}:{line_number}: marker {markers} has no bbox")
            markers += 1
        elif text.startswith("srcs:") or text.startswith("congestion information:"):
            continue
        elif re.fullmatch(rf"bbox = \( ({NUMBER}), ({NUMBER}) \) - \( ({NUMBER}), ({NUMBER}) \) on Layer \S+", text):
            boxes += 1
        else:
            raise ReportError(f"{path}:{line_number}: cannot parse {text!r}")
    if markers != boxes:
        raise ReportError(f"{path}: {markers} markers but {boxes} bboxes")
    return markers


def antenna_nets(path):
    found = None
    for line_number, line in enumerate(read_lines(path), 1):
        match = re.match(r"\[INFO ANT-0002\] Found (\S+) net violations\.", line.strip())
        if match:
            if not re.fullmatch(COUNT, match.group(1)):
                raise ReportError(f"{path}:{line_number}: cannot read the count {match.group(1)!r}")
            found = int(match.group(1))
    if found is None:
        raise ReportError(f"{path}: no antenna check (ANT-0002)")
    return found


def sections(lines):
    found = {}
    index = 0
    while index < len(lines):
        if not lines[index].startswith("====="):
            index += 1
            continue
        header = lines[index + 1].strip() if index + 1 < len(lines) else ""
        index += 2
        if index < len(lines) and lines[index].startswith("-----"):
            index += 1
        body = []
        while index < len(lines) and not lines[index].startswith("====="):
            if lines[index].strip():
                body.append((index + 1, lines[index].strip()))
            index += 1
        found.setdefault(header, body)
    return found


def finish_counts(path):
    found = sections(read_lines(path))
    total = 0
    for header, label in FINISH_COUNTS.items():
        if header not in found:
            raise ReportError(f"{path}: no section {header!r}")
        if len(found[header]) != 1:
            raise ReportError(f"{path}: section {header!r} holds {len(found[header])} lines, not one")
        line_number, text = found[header][0]
        match = re.fullmatch(rf"{label} ({COUNT})", text)
        if not match:
            raise ReportError(f"{path}:{line_number}: cannot parse {text!r}")
        total += int(match.group(1))
    return total


def main():
    parser = argparse.ArgumentParser(description="Figures of the phase generator's OpenROAD flow")
    parser.add_argument("--reports", type=Path, default=REPORTS)
    parser.add_argument("--logs", type=Path, default=LOGS)
    arguments = parser.parse_args()

    try:
        slack = corner_slacks(arguments.reports / "6_corner_slack.rpt")

        # The detailed router's DRC markers in its final report, the violating nets of the
        # route step's last antenna check, and the final report's max slew, capacitance
        # and fanout violation counts.
        violations = (drc_markers(arguments.reports / "5_route_drc.rpt")
                      + antenna_nets(arguments.logs / "5_2_route.log")
                      + finish_counts(arguments.reports / "6_finish.rpt"))
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {slack['setup']}")
    print(f"hold_slack_ns = {slack['hold']}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
