"""VCM range of the channel: the reread deck rerun at other common-mode voltages.

Each corner's run of the reread bench (signoff sim, --samples 0) is copied with its cells and
rerun with the VCM source set to each value. The range is the widest run of neighbouring values
around the design's 0.6 V where the re-read gain lies within its row at every corner.
"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lerix.spice import SpiceError, read_figures

SOURCE = re.compile(r"(?m)^Vcm vcm 0 0\.6$")
CORNERS = ("ss_cold", "tt", "ff_hot")
DESIGN_VCM = 0.6
# signoff's own ngspice settings
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class SweepError(Exception):
    pass


def retarget(deck, vcm):
    """The deck with its VCM source at vcm volts."""
    found = SOURCE.findall(deck)
    if len(found) != 1:
        raise SweepError(f"the deck holds {len(found)} lines 'Vcm vcm 0 0.6', expected one")
    return SOURCE.sub(f"Vcm vcm 0 {vcm:.4g}", deck)


def gain(log):
    """The re-read gain a reread log prints, or None when the run printed none (a missed trigger)."""
    if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log, re.I | re.M):
        raise SweepError("ngspice failed")
    figures = read_figures(log, wanted="gain_mv_fc|step_level_mv|step_empty_mv")
    if "step_level_mv" not in figures:
        raise SweepError("the log holds no re-read step, so the deck did not finish")
    return figures.get("gain_mv_fc")


def vcm_range(results, low, high):
    """Lowest and highest VCM of the unbroken run of values around DESIGN_VCM that keep the gain
    within [low, high] at every corner. results maps corner to {vcm: gain or None}."""
    values = sorted({vcm for table in results.values() for vcm in table})
    if DESIGN_VCM not in values:
        raise SweepError(f"the sweep has no point at {DESIGN_VCM} V")

    def good(vcm):
        gains = [table.get(vcm) for table in results.values()]
        return all(value is not None and low <= value <= high for value in gains)

    start = values.index(DESIGN_VCM)
    if not good(values[start]):
        raise SweepError(f"the gain misses its row at {DESIGN_VCM} V")
    first = last = start
    while first > 0 and good(values[first - 1]):
        first -= 1
    while last < len(values) - 1 and good(values[last + 1]):
        last += 1
    return values[first], values[last]


def run_one(source, folder, vcm):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(retarget((source / "run.sp").read_text(), vcm))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise SweepError(f"ngspice exited {done.returncode} in {folder}")
    return gain(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="the reread bench's run folder (spec/reread of a signoff sim)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--vcm", type=float, nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--low", type=float, default=5.6)
    parser.add_argument("--high", type=float, default=7.9)
    args = parser.parse_args(argv)

    for corner in CORNERS:
        for name in ("run.sp", "cells.spice", "run.log"):
            if not (args.runs / corner / name).is_file():
                raise SweepError(f"{args.runs / corner / name} is missing")

    results = {corner: {DESIGN_VCM: gain((args.runs / corner / "run.log").read_text())} for corner in CORNERS}
    jobs = [(corner, vcm) for corner in CORNERS for vcm in args.vcm if vcm != DESIGN_VCM]
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(run_one, args.runs / job[0], args.out / job[0] / f"{job[1]:.3f}", job[1]) for job in jobs}
        for (corner, vcm), future in futures.items():
            results[corner][vcm] = future.result()

    print("| VCM (V) | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for vcm in sorted({vcm for table in results.values() for vcm in table}):
        cells = [results[corner][vcm] for corner in CORNERS]
        print(f"| {vcm:.3f} | " + " | ".join("no re-read" if value is None else f"{value:.3f}" for value in cells) + " |")
    low, high = vcm_range(results, args.low, args.high)
    print(f"\nvcm_low_v = {low:.3f}\nvcm_high_v = {high:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, SpiceError, OSError) as error:
        sys.exit(f"vcm: {error}")
