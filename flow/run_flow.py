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

from lerix.flow import FlowError, figures, format_figures, load_metrics, read_report  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
NUM_CORES = 2
TIMEOUT_S = 1800
STAGE_PATH = Path("sky130hd") / "lerix_ctrl" / "base"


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


def main():
    work = work_folder()
    start = time.monotonic()
    try:
        run_flow(work)
        values, corners = read_figures(work)
    except FlowError as error:
        sys.stderr.write(f"run_flow: {error}\n")
        return 1
    print(format_figures(values))
    sys.stderr.write(f"run_flow: worst setup at {corners['setup']}, worst hold at "
                     f"{corners['hold']}, flow time {time.monotonic() - start:.0f} s, "
                     f"work folder {work}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
