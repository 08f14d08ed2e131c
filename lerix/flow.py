"""Figures of the controller's ORFS run, read from the flow's metrics and reports."""

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")

# The stock power is the fast corner's (ff, 1.95 V) with OpenSTA's default activity, the higher
# of the two. The datasheet takes the typical figure with the VCD's activity instead.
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


# Typical-corner power with activity from a VCD

# Rows of OpenSTA's report_power
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER_ROW = re.compile(rf"(\w+)\s+({POWER_NUMBER})\s+({POWER_NUMBER})\s+({POWER_NUMBER})"
                       rf"\s+({POWER_NUMBER})\s+({POWER_NUMBER})%")

# The columns are rounded to six digits, so the sums agree to far better than this
POWER_SUM_TOLERANCE = 1e-4

ANNOTATION_ROW = re.compile(r"([a-z_]+)\s+(\d+)")

# Below this share the activity is mostly OpenSTA's default, not the VCD's
MIN_ANNOTATED_PCT = 95.0

ACTIVITY_BX = re.compile(r"bx = (\d+)")
ACTIVITY_WRITES = re.compile(r"write_bx = (\d+)")
ACTIVITY_TRIGGERS = re.compile(r"triggers = (\d+) accepted, (\d+) refused")

VCD_UNITS_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def power_total(report):
    """Total power in W from report_power, checked against its own rows and columns."""
    rows = {}
    for line in report.splitlines():
        match = POWER_ROW.fullmatch(line.strip())
        if match is None:
            continue
        name = match[1]
        if name in rows:
            raise FlowError(f"the power report has two {name} rows")
        rows[name] = [float(value) for value in match.groups()[1:5]]
    for name in (*POWER_GROUPS, "Total"):
        if name not in rows:
            raise FlowError(f"the power report has no {name} row")
    extra = set(rows) - set(POWER_GROUPS) - {"Total"}
    if extra:
        raise FlowError(f"the power report has unknown rows: {', '.join(sorted(extra))}")

    internal, switching, leakage, total = rows["Total"]
    if not total > 0:
        raise FlowError(f"the total power is {total:g} W")
    for name, values in rows.items():
        if min(values) < 0:
            raise FlowError(f"the {name} row of the power report is negative")
        if abs(sum(values[:3]) - values[3]) > POWER_SUM_TOLERANCE * total:
            raise FlowError(f"the {name} row of the power report does not add up")
    for column in range(4):
        groups = sum(rows[name][column] for name in POWER_GROUPS)
        if abs(groups - rows["Total"][column]) > POWER_SUM_TOLERANCE * total:
            raise FlowError(f"column {column + 1} of the power report does not add up")
    return total


def annotated_pct(report):
    """Share of pins, in percent, whose activity came from the VCD (report_activity_annotation)."""
    counts = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = ANNOTATION_ROW.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"unread line in the activity annotation: {line.strip()!r}")
        if match[1] in counts:
            raise FlowError(f"the activity annotation counts {match[1]} twice")
        counts[match[1]] = int(match[2])
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowError("the activity annotation has no vcd or no unannotated count")
    total = sum(counts.values())
    if counts["vcd"] == 0:
        raise FlowError("no pin took its activity from the VCD")
    return 100.0 * counts["vcd"] / total


def activity_run(log, expected_bx):
    """Checks the activity testbench's closing lines and returns its accepted triggers."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    matches = {}
    for name, pattern in (("bx", ACTIVITY_BX), ("writes", ACTIVITY_WRITES),
                          ("triggers", ACTIVITY_TRIGGERS)):
        found = [pattern.fullmatch(line) for line in lines]
        found = [match for match in found if match is not None]
        if len(found) != 1:
            raise FlowError(f"the activity testbench printed {len(found)} '{name}' lines")
        matches[name] = found[0]
    bx = int(matches["bx"][1])
    writes = int(matches["writes"][1])
    accepted, refused = int(matches["triggers"][1]), int(matches["triggers"][2])
    if bx != expected_bx:
        raise FlowError(f"the activity testbench ran {bx} BX, not {expected_bx}")
    if refused or accepted == 0:
        raise FlowError(f"the activity testbench had {accepted} triggers accepted, "
                        f"{refused} refused")
    if not 0 < writes <= bx:
        raise FlowError(f"the activity testbench wrote in {writes} of {bx} BX")
    return accepted


def vcd_span_ns(text):
    """Time from the first to the last timestamp of a VCD, in ns."""
    scale = re.search(r"\$timescale\s+(\d+)\s*([a-z]+)\s+\$end", text)
    if scale is None or scale[2] not in VCD_UNITS_NS:
        raise FlowError("the VCD has no readable $timescale")
    unit_ns = int(scale[1]) * VCD_UNITS_NS[scale[2]]
    if "$enddefinitions" not in text:
        raise FlowError("the VCD has no $enddefinitions")
    body = text.split("$enddefinitions", 1)[1]
    times = [int(line[1:]) for line in body.split("\n") if re.fullmatch(r"#\d+", line.strip())]
    if len(times) < 2:
        raise FlowError("the VCD holds fewer than two timestamps")
    if times != sorted(times):
        raise FlowError("the VCD's timestamps go backwards")
    return (times[-1] - times[0]) * unit_ns
