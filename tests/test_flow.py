import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lerix.flow import (FlowError, activity_run, annotated_pct, figures,  # noqa: E402
                        format_figures, load_metrics, power_total, read_report,
                        route_violations, vcd_span_ns, worst_slack)

CASES = ROOT / "tests" / "cases"


def finish():
    return load_metrics(CASES / "flow_finish.json")


def with_corners(metrics, check, slow, fast):
    metrics = dict(metrics)
    metrics[f"finish__timing__{check}__ws__corner:slow"] = slow
    metrics[f"finish__timing__{check}__ws__corner:fast"] = fast
    metrics[f"finish__timing__{check}__ws"] = min(slow, fast)
    return metrics


# Known answers

def test_figures_of_a_clean_run():
    values, corners = figures(load_metrics(CASES / "flow_route_clean.json"),
                              read_report(CASES / "flow_drc_clean.rpt"), finish())
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(9.4240, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.0979, abs=1e-4)
    assert values["cells"] == 517
    assert values["area_um2"] == pytest.approx(14400)
    assert values["core_area_um2"] == pytest.approx(9774.37)
    assert values["power_uw"] == pytest.approx(170.715, abs=1e-3)
    assert corners == {"setup": "slow", "hold": "fast"}


def test_violations_are_counted():
    violations = route_violations(load_metrics(CASES / "flow_route_two.json"),
                                  read_report(CASES / "flow_drc_two.rpt"))
    assert violations == 2


def test_printed_lines():
    values, _ = figures(load_metrics(CASES / "flow_route_clean.json"),
                        read_report(CASES / "flow_drc_clean.rpt"), finish())
    lines = format_figures(values).splitlines()
    assert lines[:3] == ["route_violations = 0", "setup_slack_ns = 9.4240",
                         "hold_slack_ns = 0.0979"]
    assert "cells = 517" in lines
    assert "power_uw = 170.7154" in lines


# Worst of two corners, both orders, sign kept

@pytest.mark.parametrize("slow, fast, worst, corner", [
    (-0.191, 2.5, -0.191, "slow"),
    (2.5, -0.191, -0.191, "fast"),
    (0.35, 0.12, 0.12, "fast"),
    (0.12, 0.35, 0.12, "slow"),
])
def test_worst_corner(slow, fast, worst, corner):
    for check in ("setup", "hold"):
        metrics = with_corners(finish(), check, slow, fast)
        assert worst_slack(metrics, check) == (pytest.approx(worst), corner)


def test_corners_must_agree_with_the_stock_slack():
    metrics = finish()
    metrics["finish__timing__setup__ws"] = 9.54
    with pytest.raises(FlowError, match="over both corners"):
        worst_slack(metrics, "setup")


# Missing or garbled inputs fail

def test_missing_file_fails():
    with pytest.raises(FlowError):
        load_metrics(CASES / "flow_absent.json")
    with pytest.raises(FlowError):
        read_report(CASES / "flow_absent.rpt")


def test_garbled_file_fails():
    with pytest.raises(FlowError, match="not JSON"):
        load_metrics(CASES / "flow_finish_garbled.json")


@pytest.mark.parametrize("name", [
    "finish__timing__hold__ws__corner:fast",
    "finish__design__instance__count__class:tap_cell",
    "finish__power__total__corner:fast",
    "finish__design__die__area",
])
def test_missing_metric_fails(name):
    metrics = finish()
    del metrics[name]
    with pytest.raises(FlowError, match="missing"):
        figures(load_metrics(CASES / "flow_route_clean.json"),
                read_report(CASES / "flow_drc_clean.rpt"), metrics)


@pytest.mark.parametrize("value", ["N/A", None, True, float("nan")])
def test_metric_that_is_not_a_number_fails(value):
    metrics = finish()
    metrics["finish__timing__setup__ws__corner:slow"] = value
    with pytest.raises(FlowError):
        worst_slack(metrics, "setup")


def test_unconstrained_slack_fails():
    metrics = with_corners(finish(), "hold", 1e30, 1e30)
    with pytest.raises(FlowError, match="no constrained path"):
        worst_slack(metrics, "hold")


def test_report_that_disagrees_with_the_count_fails():
    with pytest.raises(FlowError, match="lists 2"):
        route_violations(load_metrics(CASES / "flow_route_clean.json"),
                         read_report(CASES / "flow_drc_two.rpt"))
    with pytest.raises(FlowError, match="lists 0"):
        route_violations(load_metrics(CASES / "flow_route_two.json"),
                         read_report(CASES / "flow_drc_clean.rpt"))


# Typical power from the VCD run

def power_report():
    return read_report(CASES / "flow_power_typ.rpt")


def test_typical_power_total():
    assert power_total(power_report()) == pytest.approx(90.1022e-6, rel=1e-6)


def test_power_report_that_does_not_add_up_fails():
    # A Total row ten times its groups, then a group row ten times its own columns
    with pytest.raises(FlowError, match="does not add up"):
        power_total(power_report().replace("9.010220e-05", "9.010220e-04"))
    with pytest.raises(FlowError, match="Clock row"):
        power_total(power_report().replace("3.500010e-05", "3.500010e-04"))


def test_negative_power_fails():
    with pytest.raises(FlowError, match="negative"):
        power_total(power_report().replace("1.000000e-10", "-1.000000e-10"))


def test_cut_or_garbled_power_report_fails():
    with pytest.raises(FlowError, match="no Total row"):
        power_total(read_report(CASES / "flow_power_typ_cut.rpt"))
    with pytest.raises(FlowError, match="no Clock row"):
        power_total(power_report().replace("2.000000e-05 1.5", "2.00O000e-05 1.5"))
    with pytest.raises(FlowError, match="two Total rows"):
        power_total(power_report() + power_report().splitlines()[-2] + "\n")
    with pytest.raises(FlowError):
        power_total("")


def test_annotated_share():
    report = read_report(CASES / "flow_activity_annotation.rpt")
    assert annotated_pct(report) == pytest.approx(97.987, abs=1e-3)
    assert annotated_pct("vcd 52\nunannotated 1836\n") == pytest.approx(2.754, abs=1e-3)
    assert annotated_pct("vcd 1850\nclock 38\nunannotated 0\n") == pytest.approx(97.987,
                                                                                 abs=1e-3)


def test_garbled_or_empty_annotation_fails():
    with pytest.raises(FlowError, match="unread line"):
        annotated_pct(read_report(CASES / "flow_activity_annotation_garbled.rpt"))
    with pytest.raises(FlowError, match="no vcd"):
        annotated_pct("unannotated 1888\n")
    with pytest.raises(FlowError, match="no pin"):
        annotated_pct("vcd 0\nunannotated 1888\n")
    with pytest.raises(FlowError):
        annotated_pct("")


def activity_log():
    return read_report(CASES / "flow_activity.log")


def test_activity_run():
    assert activity_run(activity_log(), 500) == 10


@pytest.mark.parametrize("old, new, message", [
    ("10 accepted, 0 refused", "9 accepted, 1 refused", "1 refused"),
    ("10 accepted, 0 refused", "0 accepted, 0 refused", "0 triggers"),
    ("bx = 500", "bx = 250", "250 BX"),
    ("write_bx = 380", "write_bx = 0", "wrote in 0"),
    ("triggers = 10 accepted, 0 refused\n", "", "0 'triggers' lines"),
])
def test_activity_run_that_is_off_fails(old, new, message):
    with pytest.raises(FlowError, match=message):
        activity_run(activity_log().replace(old, new), 500)


# A VCD header and three timestamps, typed by hand: 4807600 - 100 steps of 10 ps
VCD = """$timescale
	10ps
$end
$scope module tb_lerix_ctrl_activity $end
$scope module dut $end
$var wire 1 ! CLK $end
$upscope $end
$upscope $end
$enddefinitions $end
#100
$dumpvars
0!
$end
#480850
1!
#4807600
0!
"""


def test_vcd_span():
    assert vcd_span_ns(VCD) == pytest.approx(48075.0)


def test_garbled_vcd_fails():
    vcd = VCD
    with pytest.raises(FlowError, match="timescale"):
        vcd_span_ns(vcd.replace("10ps", "10 lightyears"))
    with pytest.raises(FlowError, match="enddefinitions"):
        vcd_span_ns(vcd.replace("$enddefinitions", "$comment"))
    with pytest.raises(FlowError, match="backwards"):
        vcd_span_ns(vcd.replace("#480850", "#5000000"))
    with pytest.raises(FlowError, match="fewer than two"):
        vcd_span_ns(vcd.split("#480850")[0])
    with pytest.raises(FlowError):
        read_report(CASES / "flow_absent.vcd")


def test_script_without_the_flow_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "absent"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no ORFS Makefile" in result.stderr


def test_typical_power_without_a_routed_design_fails(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "flow"))
    import run_flow
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path)))
    with pytest.raises(FlowError):
        run_flow.typical_power(tmp_path)
