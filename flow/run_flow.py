#!/usr/bin/env python3
"""Run lerix_ctrl through the ORFS sky130hd flow and print its figures."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lerix.flow import (MIN_ANNOTATED_PCT, FlowError, activity_run, annotated_pct,  # noqa: E402
                        figures, format_figures, load_metrics, power_total, read_report,
                        vcd_span_ns)

CONFIG = ROOT / "flow" / "config.mk"
NUM_CORES = 2
TIMEOUT_S = 1800
STAGE_PATH = Path("sky130hd") / "lerix_ctrl" / "base"

# Activity run for the typical power
ACTIVITY_BENCH = ROOT / "tests" / "logic" / "tb_lerix_ctrl_activity.sv"
ACTIVITY_SCOPE = "tb_lerix_ctrl_activity/dut"
ACTIVITY_BX = 500
BX_NS = 96.15
POWER_SCRIPT = ROOT / "flow" / "power_typ.tcl"
TYP_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
STEP_TIMEOUT_S = 300


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build" / "flow"


def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")

    # A fresh run every time, so that no report of an earlier run can be read
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Called from our Makefile, make would hand its own flags and variables to ORFS's
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", f"FLOW_HOME={flow_home}", "all"]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow took over {TIMEOUT_S} s (log: {log_path})") from None
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-25:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow failed with exit code {result.returncode} (log: {log_path})")


def read_figures(work):
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH
    return figures(load_metrics(logs / "5_2_route.json"),
                   read_report(reports / "5_route_drc.rpt"),
                   load_metrics(logs / "6_report.json"))


def run_step(command, cwd, log_path, what, env=None):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=STEP_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} took over {STEP_TIMEOUT_S} s (log: {log_path})") from None
    if result.returncode != 0:
        raise FlowError(f"{what} failed with exit code {result.returncode} (log: {log_path})")
    return read_report(log_path)


def typical_power(work):
    """Power at tt_025C_1v80 of the routed design, with activity from a run of its own netlist."""
    results = (work / "results" / STAGE_PATH).resolve()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    typ_lib = kit / "lib" / TYP_LIB
    models = kit / "verilog"
    for path in (typ_lib, models / "primitives.v", models / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    openroad = os.environ.get("OPENROAD_EXE") or shutil.which("openroad")
    if iverilog is None or vvp is None or openroad is None:
        raise FlowError("iverilog, vvp and openroad must be on PATH")

    folder = (work / "power").resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Gate-level run
    # The routed netlist is simulated rather than the RTL, because only register outputs and
    # ports keep their RTL names and the VCD would then set the activity of a few percent of
    # the pins.
    binary = folder / "activity.vvp"
    run_step([iverilog, "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=",
              f"-Ptb_lerix_ctrl_activity.RUN_BX={ACTIVITY_BX}", "-o", str(binary),
              str(ACTIVITY_BENCH), str(results / "6_final.v"), str(models / "primitives.v"),
              str(models / "sky130_fd_sc_hd.v")],
             folder, folder / "compile.log", "compiling the activity testbench")
    log = run_step([vvp, "-n", str(binary)], folder, folder / "activity.log",
                   "the activity testbench")
    triggers = activity_run(log, ACTIVITY_BX)

    vcd = folder / "activity.vcd"
    span = vcd_span_ns(read_report(vcd))
    if abs(span - ACTIVITY_BX * BX_NS) > 0.5 * BX_NS:
        raise FlowError(f"the VCD spans {span:.0f} ns, not {ACTIVITY_BX} BX")

    # Power on the routed database
    environment = dict(os.environ, LERIX_RESULTS=str(results), LERIX_POWER_REPORTS=str(folder),
                       LERIX_TYP_LIB=str(typ_lib), LERIX_VCD=str(vcd),
                       LERIX_VCD_SCOPE=ACTIVITY_SCOPE)
    run_step([openroad, "-no_init", "-no_splash", "-exit", str(POWER_SCRIPT)], folder,
             folder / "power_typ.log", "the typical power run", env=environment)
    annotated = annotated_pct(read_report(folder / "activity_annotation.rpt"))
    if annotated < MIN_ANNOTATED_PCT:
        raise FlowError(f"the VCD sets the activity of {annotated:.1f}% of the pins only")
    power = power_total(read_report(folder / "power_typ.rpt"))
    return {"power_typ_uw": power * 1e6, "activity_annotated_pct": annotated}, triggers


def main():
    work = work_folder()
    start = time.monotonic()
    try:
        run_flow(work)
        values, corners = read_figures(work)
        typical, triggers = typical_power(work)
    except FlowError as error:
        sys.stderr.write(f"run_flow: {error}\n")
        return 1
    values.update(typical)
    print(format_figures(values))
    sys.stderr.write(f"run_flow: worst setup at {corners['setup']}, worst hold at "
                     f"{corners['hold']}, {triggers} triggers in {ACTIVITY_BX} BX for the "
                     f"typical power, flow time {time.monotonic() - start:.0f} s, "
                     f"work folder {work}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
