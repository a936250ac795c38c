#!/usr/bin/env python3
"""Figures of the routed trim logic"""

import math
import re
import sys
from pathlib import Path

# OpenSTA reports an unconstrained slack as 1e30
UNBOUNDED_NS = 1e20

REPORT_KEYS = ("setup slow", "setup fast", "hold slow", "hold fast", "antenna")


# A missing, empty or garbled report raises this, so the bench fails instead of passing.
class ReportError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no {what}")
    return path.read_text()


def timing_report(path):
    """Read the 'report: KEY VALUE' lines of flow/report.tcl into a dict."""
    text = read_text(path, "timing report")
    lines = text.splitlines()
    if "report: done" not in lines:
        raise ReportError(f"{path}: the timing report did not finish")
    values = {}
    for key in REPORT_KEYS:
        found = [line[len(f"report: {key} "):] for line in lines if line.startswith(f"report: {key} ")]
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} '{key}' lines, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{path}: '{key}' is not a number: {found[0][:40]}") from None
        if not math.isfinite(value) or abs(value) >= UNBOUNDED_NS:
            raise ReportError(f"{path}: '{key}' is unbounded ({found[0]})")
        values[key] = value
    antenna = values["antenna"]
    if antenna < 0 or antenna != int(antenna):
        raise ReportError(f"{path}: the antenna count is not a whole number: {antenna}")
    return values


def routing_violations(path):
    """Count the markers in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"(?m)^\s*violation type:", read_text(path, "routing DRC report")))


def drc_count(path):
    text = read_text(path, "DRC count").strip()
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{path}: the DRC count is not a whole number: {text[:40]}")
    return int(text)


def figures(report, routing_report, drc_report):
    values = timing_report(report)
    routing = routing_violations(routing_report)
    drc = drc_count(drc_report)
    antenna = int(values["antenna"])
    return {
        "setup_slack_ns": min(values["setup slow"], values["setup fast"]),
        "hold_slack_ns": min(values["hold slow"], values["hold fast"]),
        "violations": routing + drc + antenna,
        "routing": routing,
        "drc": drc,
        "antenna": antenna,
        "corners": values,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: figures.py REPORT_LOG ROUTE_DRC_RPT DRC_COUNT_RPT", file=sys.stderr)
        return 2
    try:
        result = figures(*argv)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the corners, then the figures
    corners = result["corners"]
    print(f"flow: setup slack {corners['setup slow']:.4f} ns slow, {corners['setup fast']:.4f} ns fast")
    print(f"flow: hold slack {corners['hold slow']:.4f} ns slow, {corners['hold fast']:.4f} ns fast")
    print(f"flow: {result['routing']} routing, {result['drc']} DRC and {result['antenna']} antenna violations")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
