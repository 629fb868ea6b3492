"""Routing violations and worst slack at each corner of the sequencer's stock flow."""

import json
import re
import sys
from pathlib import Path

from measure.common import MeasureError, main

STAGE = Path("ihp-sg13g2") / "wake_sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FINAL_VIEWS = ("6_final.v", "6_final.gds")

SLACK_LINE = re.compile(r"worst slack (\w+) (\w+) (-?\d+\.\d+) ns")
MARKER = "violation type:"


def measure(folder):
    work = Path(folder)
    for name in FINAL_VIEWS:
        if not (work / "results" / STAGE / name).is_file():
            raise MeasureError(f"the flow did not finish: results/{STAGE}/{name} is missing")

    figures = {"route_violations": route_violations(work)}
    slacks = read_slacks(work / "reports" / STAGE / "6_corner_slack.rpt")
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return figures


# routing

def route_violations(work):
    """DRC markers left by detailed routing plus nets that break the antenna rule."""
    metrics = read_metrics(work / "logs" / STAGE / "5_2_route.json")
    drc = count(metrics, "detailedroute__route__drc_errors", "5_2_route.json")
    antenna = count(metrics, "detailedroute__antenna__violating__nets", "5_2_route.json")

    markers = count_markers(work / "reports" / STAGE / "5_route_drc.rpt")
    if markers != drc:
        raise MeasureError(f"5_route_drc.rpt lists {markers} violations, the route metrics {drc}")
    return drc + antenna


class Metrics(dict):
    pass


def read_metrics(path):
    """The route stage's metrics.

    The antenna check runs more than once in that stage and writes its keys each time,
    so a repeated key keeps its last value, that of the final check.
    """
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text(errors="replace"), object_pairs_hook=Metrics)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path.name} is not JSON: {error}") from None
    if not isinstance(metrics, Metrics):
        raise MeasureError(f"{path.name} holds no metrics")
    return metrics


def count(metrics, key, name):
    if key not in metrics:
        raise MeasureError(f"{name} has no {key}")
    value = metrics[key]
    if type(value) is not int or value < 0:
        raise MeasureError(f"{name}: {key} is {value!r}, not a count")
    return value


def count_markers(path):
    """Violations in detailed routing's DRC report, which is empty when routing is clean."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    markers = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith(MARKER):
            markers += 1
        elif line.strip() and not (line[0].isspace() and markers):
            raise MeasureError(f"{path.name} line {number} is not understood: '{line.strip()}'")
    return markers


# timing

def read_slacks(path):
    """Worst slack in ns by (corner, check), each exactly once."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    slacks = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path.name} line {number}"
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{where} is not understood: '{line.strip()}'")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise MeasureError(f"{where} names {corner} {check}, not a corner and check of the flow")
        if (corner, check) in slacks:
            raise MeasureError(f"{where} gives {corner} {check} a second time")
        slacks[corner, check] = float(value)

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasureError(f"{path.name} has no slack for {', '.join(missing)}")
    return slacks


if __name__ == "__main__":
    sys.exit(main(measure, "measure.flow"))
