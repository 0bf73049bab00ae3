"""Figures of the routed counter from the OpenROAD flow's reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from wradcount.post import print_figure

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives 1e30 s where no path is timed
UNTIMED_NS = 1e6

# The final timing and the flow's own report time the same database and SPEF
AGREEMENT_NS = 0.005

_SLACK_LINE = re.compile(r"slack_ns (\S+) (\S+) (\S+)")
_DRC_MARKER = re.compile(r"violation type:")
_DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
_SETUP_WARNING = re.compile(r"Warning: There (?:is|are) \d+ .*")


def read_slacks(text: str, corners=CORNERS) -> dict:
    """Worst slack in ns for each (corner, check) from the timing script's lines.

    Lines that start with slack_ns must read 'slack_ns CORNER CHECK VALUE'.
    Every corner needs exactly one setup and one hold line.
    """
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("slack_ns"):
            continue
        match = _SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"line {number} is not a slack line: {line!r}")
        corner, check, value = match.groups()
        if corner not in corners:
            raise ValueError(f"line {number} names corner {corner!r}, not one of {', '.join(corners)}")
        if check not in CHECKS:
            raise ValueError(f"line {number} names check {check!r}, not setup or hold")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"line {number} has no number for its slack: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise ValueError(f"line {number}: no {check} path was timed at {corner}")
        if (corner, check) in slacks:
            raise ValueError(f"line {number} repeats the {check} slack of {corner}")
        slacks[corner, check] = slack
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ValueError(f"no slack for {', '.join(missing)}")
    return slacks


def check_constraints(text: str) -> None:
    """Fail on any warning of check_setup, such as an unconstrained endpoint.

    A port or register that no constraint reaches has no slack at all, and the
    worst slack would pass without it.
    """
    warnings = [line.strip() for line in text.splitlines() if _SETUP_WARNING.match(line.strip())]
    if warnings:
        raise ValueError("the constraints leave timing out: " + " ".join(warnings))


def worst_slacks(slacks: dict) -> dict:
    """The least slack of each check over the corners, sign kept."""
    worst = {}
    for check in CHECKS:
        values = [value for (corner, name), value in slacks.items() if name == check]
        if not values:
            raise ValueError(f"no {check} slack to pick from")
        worst[check] = min(values)
    return worst


def count_drc_markers(report: str) -> int:
    """Markers in the detailed router's DRC report, which is empty when clean.

    Each marker opens with its violation type, and its indented lines must
    give a bounding box.
    """
    markers = []
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if _DRC_MARKER.match(line):
            markers.append([])
        elif line[0].isspace() and markers:
            markers[-1].append(line.strip())
        else:
            raise ValueError(f"line {number} of the DRC report is not part of a marker: {line!r}")
    for index, details in enumerate(markers, 1):
        if not any(detail.startswith("bbox =") for detail in details):
            raise ValueError(f"marker {index} of the DRC report gives no bounding box")
    return len(markers)


def _last_count(pattern: re.Pattern, log: str, what: str) -> int:
    counts = pattern.findall(log)
    if not counts:
        raise ValueError(f"the route log gives no {what}")
    return int(counts[-1])


def route_violations(drc_report: str, route_log: str) -> dict:
    """DRC markers left by the detailed router and nets that break the antenna rule.

    The router's last count in its log must agree with its report, so that an
    empty report from a crashed write is never read as clean.
    """
    drc = count_drc_markers(drc_report)
    logged = _last_count(_DRC_COUNT, route_log, "DRC count")
    if drc != logged:
        raise ValueError(f"the DRC report has {drc} markers but the route log counts {logged}")
    antenna = _last_count(_ANTENNA_COUNT, route_log, "antenna check")
    return {"drc": drc, "antenna": antenna}


def flow_report_slacks(metrics: str) -> dict:
    """Worst setup and hold slack over the corners from the final report's metrics."""
    try:
        values = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise ValueError(f"the final report's metrics are not JSON: {error}") from None
    worst = {}
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in values:
            raise ValueError(f"the final report's metrics lack {key}")
        worst[check] = float(values[key])
    return worst


def check_agreement(ours: dict, flow: dict, tolerance: float = AGREEMENT_NS) -> None:
    """Fail unless the worst slacks match those of the flow's final report."""
    for check in CHECKS:
        if abs(ours[check] - flow[check]) > tolerance:
            raise ValueError(f"worst {check} slack {ours[check]:.4f} ns differs from the flow's "
                             f"own {flow[check]:.4f} ns")


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", type=Path, required=True, help="output of flow/timing.tcl")
    parser.add_argument("--drc", type=Path, required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", type=Path, required=True, help="log of the detailed route step")
    parser.add_argument("--metrics", type=Path, required=True, help="metrics of the final report")
    args = parser.parse_args(argv)

    timing = args.timing.read_text()
    check_constraints(timing)
    slacks = read_slacks(timing)
    worst = worst_slacks(slacks)
    check_agreement(worst, flow_report_slacks(args.metrics.read_text()))
    route = route_violations(args.drc.read_text(), args.route_log.read_text())

    for corner in CORNERS:
        print(f"{corner}: setup {slacks[corner, 'setup']:.3f} ns, hold {slacks[corner, 'hold']:.3f} ns",
              file=sys.stderr)
    print(f"route: {route['drc']} DRC markers, {route['antenna']} antenna nets", file=sys.stderr)

    print_figure("route_violations", route["drc"] + route["antenna"])
    print_figure("setup_slack_ns", worst["setup"])
    print_figure("hold_slack_ns", worst["hold"])


if __name__ == "__main__":
    main()
