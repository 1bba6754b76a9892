#!/usr/bin/env python3
"""Figures of the decimator's run through the stock flow"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violations in the detailed router's DRC report, which is empty when it is clean."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError("the router's DRC report holds text but no violation")
    return count


def antenna_violations(text):
    """Net and pin violations of the last antenna check in a log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise ReportError("no antenna check in the routing log")
    return int(nets[-1]) + int(pins[-1])


def corner_slacks(text):
    """Worst setup and hold slack in ns at each corner, from lines 'corner check slack'."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"slack report line {number} unparsed: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"slack report line {number} has no finite number: {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"slack report gives {fields[1]} at {fields[0]} twice")
        slacks[key] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"slack report lacks {', '.join(missing)}")
    return slacks


def metric(metrics, name):
    """One number from a stage's metrics, as the flow writes them in JSON."""
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"no number for the flow's metric {name}")
    return value


def read_metrics(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} unparsed: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def figures(reports, logs):
    """Every figure of the run, from the flow's report and log folders."""
    drc = route_violations(read(Path(reports) / "5_route_drc.rpt"))
    antennas = antenna_violations(read(Path(logs) / "5_2_route.log"))
    slacks = corner_slacks(read(Path(reports) / "6_corner_slacks.rpt"))
    least = {check: min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS}

    # Hold the counts and the worst slacks against the flow's own metrics
    route = read_metrics(Path(logs) / "5_2_route.json")
    if metric(route, "detailedroute__route__drc_errors") != drc:
        raise ReportError(f"{drc} DRC violations in the report disagree with the routing metrics")
    final = read_metrics(Path(logs) / "6_report.json")
    for check in CHECKS:
        flow = metric(final, f"finish__timing__{check}__ws")
        if abs(least[check] - flow) > 0.002:
            raise ReportError(f"worst {check} slack {least[check]} ns disagrees with the flow's {flow} ns")

    result = {
        "violations": drc + antennas,
        "route_drc_violations": drc,
        "antenna_violations": antennas,
    }
    for check in CHECKS:
        result[f"{check}_slack_ns"] = least[check]
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's report folder")
    parser.add_argument("logs", help="the flow's log folder")
    arguments = parser.parse_args()
    try:
        values = figures(arguments.reports, arguments.logs)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
