"""Figures of the controller's ORFS run, read from the flow's metrics and reports."""

import json
import math
from pathlib import Path

CORNERS = ("slow", "fast")

# The datasheet's power is the fast corner's (ff, 1.95 V), the highest of the two
POWER_CORNER = "fast"

# OpenSTA reports a slack of about 1e30 when nothing is constrained
SLACK_LIMIT_NS = 1e6

# The per-corner slacks and the stock one over both corners come from one session
SLACK_AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


def load_metrics(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def read_report(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"metric {name} is missing")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise FlowError(f"metric {name} is not finite: {value!r}")
    return float(value)


def count(metrics, name):
    value = metric(metrics, name)
    if value < 0 or value != int(value):
        raise FlowError(f"metric {name} is not a count: {value!r}")
    return int(value)


def route_violations(route_metrics, drc_report):
    """Violations left by the detailed router, checked against its DRC report."""
    violations = count(route_metrics, "detailedroute__route__drc_errors")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != violations:
        raise FlowError(f"the router counts {violations} violations and its report lists {listed}")
    return violations


def worst_slack(finish_metrics, check):
    """Worst slack over the corners for check 'setup' or 'hold', and the corner that sets it."""
    slacks = {}
    for corner in CORNERS:
        name = f"finish__timing__{check}__ws__corner:{corner}"
        slack = metric(finish_metrics, name)
        if abs(slack) >= SLACK_LIMIT_NS:
            raise FlowError(f"metric {name} is {slack:g}: no constrained path")
        slacks[corner] = slack
    corner = min(slacks, key=slacks.get)

    overall = metric(finish_metrics, f"finish__timing__{check}__ws")
    if abs(overall - slacks[corner]) > SLACK_AGREEMENT_NS:
        raise FlowError(f"the {check} slack over both corners is {overall:g} ns, "
                        f"the worst corner's is {slacks[corner]:g} ns")
    return slacks[corner], corner


def figures(route_metrics, drc_report, finish_metrics):
    """Every printed figure, in order, with the corner behind each slack."""
    setup, setup_corner = worst_slack(finish_metrics, "setup")
    hold, hold_corner = worst_slack(finish_metrics, "hold")
    cells = (count(finish_metrics, "finish__design__instance__count__stdcell")
             - count(finish_metrics, "finish__design__instance__count__class:tap_cell"))
    if cells <= 0:
        raise FlowError(f"the layout holds {cells} cells besides taps")
    power = metric(finish_metrics, f"finish__power__total__corner:{POWER_CORNER}")
    if power <= 0:
        raise FlowError(f"the power at the {POWER_CORNER} corner is {power:g} W")

    values = {
        "route_violations": route_violations(route_metrics, drc_report),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "cells": cells,
        "area_um2": metric(finish_metrics, "finish__design__die__area"),
        "core_area_um2": metric(finish_metrics, "finish__design__core__area"),
        "power_uw": power * 1e6,
    }
    for name in ("area_um2", "core_area_um2"):
        if values[name] <= 0:
            raise FlowError(f"{name} is {values[name]:g}")
    return values, {"setup": setup_corner, "hold": hold_corner}


def format_figures(values):
    lines = []
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)
