"""Figures of the sequencer's run through the stock flow."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATE = {"-early": 0.95, "-late": 1.05}
DESIGN_PATH = Path("sky130hd") / "sequencer" / "base"
ROUTE_ERRORS = "detailedroute__route__drc_errors"

CORNER_LINE = re.compile(r"(\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)")
DERATE_LINE = re.compile(r"set_timing_derate\s+(-early|-late)\s+(\S+)")


class FlowReportError(Exception):
    """A report of the flow is missing or cannot be read, so there is no figure."""


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what} is not finite: {text!r}")
    return value


def corner_slack(path):
    """Setup and hold slack in ns of each corner, from the report that the flow's final step writes."""
    slacks = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"{path}, line {number}: not a corner line: {line!r}")
        corner, setup, hold = match.groups()
        if corner in slacks:
            raise FlowReportError(f"{path}: corner {corner} appears twice")
        slacks[corner] = (_number(setup, f"{corner} setup slack"), _number(hold, f"{corner} hold slack"))

    # Require exactly the flow's two corners
    if sorted(slacks) != sorted(CORNERS):
        raise FlowReportError(f"{path}: corners {sorted(slacks)}, expected {sorted(CORNERS)}")
    return slacks


def worst_slack(slacks):
    """Worst setup and worst hold slack over the corners."""
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def route_violations(metrics_path, drc_path):
    """Violations left by the detailed router, which its metrics and its DRC report must both give."""
    try:
        metrics = json.loads(_read(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics_path}: not JSON: {error}") from None
    count = metrics.get(ROUTE_ERRORS) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowReportError(f"{metrics_path}: no count {ROUTE_ERRORS}, found {count!r}")

    # Count the markers of the DRC report
    markers = sum(1 for line in _read(drc_path).splitlines() if line.startswith("violation type:"))
    if markers != count:
        raise FlowReportError(f"{drc_path} lists {markers} violations, but the router's metrics give {count}")
    return count


def check_derate(sdc_path):
    """Fail unless the constraints of the final layout carry the 5 % derate."""
    found = {}
    for match in DERATE_LINE.finditer(_read(sdc_path)):
        found[match.group(1)] = _number(match.group(2), f"{match.group(1)} derate")
    for option, value in DERATE.items():
        if option not in found or not math.isclose(found[option], value, abs_tol=1e-9):
            raise FlowReportError(f"{sdc_path}: set_timing_derate {option} is {found.get(option)}, expected {value}")


def figures(folder):
    """Worst slack of both corners and the route violations, from the flow's work area."""
    folder = Path(folder)
    reports = folder / "reports" / DESIGN_PATH
    check_derate(folder / "results" / DESIGN_PATH / "6_final.sdc")
    setup, hold = worst_slack(corner_slack(reports / "corner_slack.rpt"))
    violations = route_violations(folder / "logs" / DESIGN_PATH / "5_2_route.json", reports / "5_route_drc.rpt")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of the sequencer's flow run.")
    parser.add_argument("folder", help="work area of the flow run (WORK_HOME)")
    args = parser.parse_args(argv)

    # Print every figure or none
    try:
        values = figures(args.folder)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
