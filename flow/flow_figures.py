"""kt_ctrl flow figures"""

import json
import math
import re
import sys

CORNERS = ("slow", "fast")
DRC_KEY = "detailedroute__route__drc_errors"


class FigureError(Exception):
    pass


def read_corner(text, corner):
    """Return setup, hold, cells and area from one corner's slack.tcl log."""
    patterns = {
        "setup": r"^kt_slack setup (\S+)$",
        "hold": r"^kt_slack hold (\S+)$",
        "cells": r"^kt_cells (\S+)$",
        "area": r"^kt_area (\S+)$",
    }
    values = {}
    for name, pattern in patterns.items():
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise FigureError(f"{corner}: {len(found)} '{name}' lines, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise FigureError(f"{corner}: '{name}' is not a number: {found[0]!r}") from None
        # OpenSTA reports an unconstrained design as a huge slack
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise FigureError(f"{corner}: '{name}' is not finite: {found[0]!r}")
        values[name] = value
    if values["cells"] != int(values["cells"]) or values["cells"] <= 0:
        raise FigureError(f"{corner}: bad cell count {values['cells']}")
    if values["area"] <= 0:
        raise FigureError(f"{corner}: bad area {values['area']}")
    values["cells"] = int(values["cells"])
    return values


def route_violations(metrics_text, report_text):
    """Return the detailed router's violation count, from its metrics and its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics unreadable: {error}") from None
    if DRC_KEY not in metrics:
        raise FigureError(f"route metrics have no '{DRC_KEY}'")
    count = metrics[DRC_KEY]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"route metrics '{DRC_KEY}' is not a count: {count!r}")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise FigureError(f"DRC report lists {listed} violations, metrics say {count}")
    return count


def figures(corner_texts, metrics_text, report_text):
    """Return the figure lines, worst over the corners."""
    corners = {corner: read_corner(corner_texts[corner], corner) for corner in CORNERS}
    cells = {values["cells"] for values in corners.values()}
    if len(cells) != 1:
        raise FigureError(f"cell counts differ between corners: {sorted(cells)}")
    lines = [
        f"setup_slack_ns = {min(v['setup'] for v in corners.values()):.4f}",
        f"hold_slack_ns = {min(v['hold'] for v in corners.values()):.4f}",
        f"route_violations = {route_violations(metrics_text, report_text)}",
        f"cells = {corners['slow']['cells']}",
        f"area_um2 = {corners['slow']['area']:.2f}",
    ]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {corners[corner]['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {corners[corner]['hold']:.4f}")
    return lines


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv):
    if len(argv) != 5:
        print("usage: flow_figures.py SLOW_LOG FAST_LOG ROUTE_JSON ROUTE_DRC_RPT", file=sys.stderr)
        return 2
    slow, fast, metrics, report = argv[1:]
    try:
        lines = figures(
            {"slow": read_text(slow), "fast": read_text(fast)},
            read_text(metrics),
            read_text(report),
        )
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
