"""Datasheet plots, from the logs of the runs that make their figures.

enc: ENC against strip capacitance, from make enc-sweep (build/enc_sweep/CD/tt_temp_T/command.log).
wake: the wake-up transient over the clocked window, from the wake bench's tt run (run.log and wake.dat).
transfer: the re-read output against charge over +-20 fC, from the model bench's runs
(model_reread.log and command.log of each corner).
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from lerix.measure import MeasureError
from lerix.spice import SpiceError, read_figures
from lerix.wake import measure, read_timing, read_waves

CORNERS = ("ss_cold", "tt", "ff_hot")
TRANSFER = re.compile(r"^transfer\s+(\S+)\s+(\S+)\s*$", re.M)
CLOCKED_WINDOW = 4.4e-6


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


def plot_wake(run, out):
    run = Path(run)
    log = run / "run.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    timing = read_timing(log.read_text())
    wave = read_waves(run / "wake.dat")
    figures, _ = measure(timing, wave)
    shown = wave["time"] <= CLOCKED_WINDOW

    plt, fig, axis = figure(5.0, 4.2)
    time = wave["time"][shown] * 1e6
    vd, = axis.plot(time, wave["vd"][shown] * 1e3, label="OUTP - OUTN")
    cm, = axis.plot(time, wave["cm"][shown] * 1e3, label="common mode - VCM")
    settled = (figures["vd_band_low_mv"] + figures["vd_band_high_mv"]) / 2
    axis.axhline(settled, color=vd.get_color(), linestyle=":", linewidth=1)
    axis.axhline(figures["cm_end_mv"], color=cm.get_color(), linestyle=":", linewidth=1)
    axis.set_ylim(-200, 200)
    axis.set_xlabel("Time (us), PD falls at 0.3 us")
    axis.set_ylabel("mV")
    axis.set_title("Wake-up at tt, extracted core\ndotted: settled levels", fontsize=11)
    axis.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plot", choices=["enc", "wake", "transfer"])
    parser.add_argument("source", type=Path, help="the run folder the plot reads")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.plot == "enc":
        plot_enc(args.source, args.out)
    elif args.plot == "transfer":
        plot_transfer(args.source, args.out)
    else:
        plot_wake(args.source, args.out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, SpiceError, MeasureError, OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
