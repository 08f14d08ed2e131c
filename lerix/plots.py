"""Datasheet plots, from the logs of the runs that make their figures.

enc: ENC against strip capacitance, from make enc-sweep (build/enc_sweep/CD/tt_temp_T/command.log).
wake: the wake-up transient, rerunning the wake bench's tt deck from signoff sim with its waves kept.
transfer: the re-read output against charge over +-20 fC, from the model bench's runs
(model_reread.log and command.log of each corner).
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lerix.spice import SpiceError, read_figures, read_table
from lerix.vcm import SPICEINIT

CORNERS = ("ss_cold", "tt", "ff_hot")
TRANSFER = re.compile(r"^transfer\s+(\S+)\s+(\S+)\s*$", re.M)


class PlotError(Exception):
    pass


def strip_capacitance(name):
    """Strip capacitance in pF from a sweep folder's name (10p)."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)p", name)
    if not match:
        raise PlotError(f"{name} is not a capacitance in pF")
    return float(match[1])


def enc_points(folder):
    """{temperature: (strip pF array, ENC e array)} from the sweep's run logs."""
    folder = Path(folder)
    points = {}
    for path in sorted(folder.glob("*/tt_temp_*/command.log")):
        strip = strip_capacitance(path.parents[1].name)
        temperature = int(path.parent.name.removeprefix("tt_temp_"))
        figures = read_figures(path.read_text(), wanted="enc_e")
        if "enc_e" not in figures:
            raise PlotError(f"{path} holds no enc_e")
        points.setdefault(temperature, []).append((strip, figures["enc_e"]))
    if not points:
        raise PlotError(f"{folder} holds no ENC runs")
    counts = {len(values) for values in points.values()}
    if len(counts) != 1 or counts.pop() < 3:
        raise PlotError(f"{folder} has uneven or too few strip values")
    return {temperature: tuple(map(np.array, zip(*sorted(values)))) for temperature, values in points.items()}


def transfer_points(text):
    """Charge (fC) and re-read output step (mV) from the transfer lines of a model bench log."""
    rows = [(float(charge), float(step)) for charge, step in TRANSFER.findall(text)]
    if len(rows) < 5:
        raise PlotError("the log holds fewer than five transfer lines")
    charge, step = map(np.array, zip(*rows))
    if not np.all(np.isfinite(step)) or np.any(np.diff(charge) <= 0):
        raise PlotError("the transfer lines are not a rising sweep of finite values")
    return charge, step


def figure(width=5.0, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, alpha=0.3)
    return plt, fig, axis


def plot_enc(folder, out):
    points = enc_points(folder)
    plt, fig, axis = figure()
    for temperature, (strip, enc) in sorted(points.items()):
        axis.plot(strip, enc, "o-", label=f"{temperature} C")
    axis.axhline(2000, color="k", linestyle="--", linewidth=1, label="limit")
    axis.axhline(1500, color="k", linestyle=":", linewidth=1, label="stretch")
    axis.set_xlabel("Strip capacitance (pF)")
    axis.set_ylabel("ENC (e rms)")
    axis.set_title("ENC estimate at tt, extracted core")
    axis.legend()
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_transfer(folder, out):
    plt, fig, axis = figure()
    for corner in CORNERS:
        model, bench = Path(folder) / corner / "model_reread.log", Path(folder) / corner / "command.log"
        for path in (model, bench):
            if not path.is_file():
                raise PlotError(f"{path} is missing")
        charge, step = transfer_points(model.read_text())
        figures = read_figures(bench.read_text(), wanted="transistor_gain_mv_fc")
        if "transistor_gain_mv_fc" not in figures:
            raise PlotError(f"{bench} holds no transistor gain")
        line, = axis.plot(charge, step, label=f"model, {corner}")
        axis.plot([4], [4 * figures["transistor_gain_mv_fc"]], "o", color=line.get_color())
    axis.set_xlabel("Charge (fC)")
    axis.set_ylabel("AOUTP - AOUTN step (mV)")
    axis.set_title("Re-read transfer; dots: transistors at 4 fC")
    axis.legend()
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def wake_deck(deck):
    """The wake deck with its waves written out after the transient."""
    lines = deck.splitlines()
    tran = [index for index, line in enumerate(lines) if line.strip().startswith("tran ")]
    if len(tran) != 1:
        raise PlotError("the wake deck must hold one tran line")
    lines.insert(tran[0] + 1, "wrdata wake_wave.dat v(xch.outp) v(xch.outn) v(xch.vbn) v(vcm)")
    return "\n".join(lines) + "\n"


def plot_wake(run, work, out):
    run, work = Path(run), Path(work)
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise PlotError(f"{run / name} is missing")
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text((run / "cells.spice").read_text())
    (work / "run.sp").write_text(wake_deck((run / "run.sp").read_text()))
    (work / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=3600)
    (work / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise PlotError(f"ngspice exited {done.returncode} in {work}")
    wave = read_table(work / "wake_wave.dat", ["time", "outp", "outn", "vbn", "vcm"])

    plt, fig, axis = figure(5.0, 4.2)
    time = wave["time"] * 1e6
    axis.plot(time, (wave["outp"] - wave["outn"]) * 1e3, label="OUTP - OUTN")
    axis.plot(time, ((wave["outp"] + wave["outn"]) / 2 - wave["vcm"]) * 1e3, label="common mode - VCM")
    axis.set_ylim(-200, 200)
    axis.set_xlabel("Time (us), PD falls at 0.3 us")
    axis.set_ylabel("mV")
    axis.set_title("Wake-up at tt, extracted core")
    axis.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plot", choices=["enc", "wake", "transfer"])
    parser.add_argument("source", type=Path, help="the run folder the plot reads")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--work", type=Path, default=Path("build/plots"))
    args = parser.parse_args(argv)
    if args.plot == "enc":
        plot_enc(args.source, args.out)
    elif args.plot == "transfer":
        plot_transfer(args.source, args.out)
    else:
        plot_wake(args.source, args.work / "wake", args.out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, SpiceError, OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
