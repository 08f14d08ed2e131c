"""Charge that the hard reset and the soft reset leave on C1, from seeded transient noise."""

import argparse
import concurrent.futures
import csv
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lerix import noise  # noqa: E402
from lerix.spice import SpiceError, read_figures, read_table  # noqa: E402

# ngspice devices are silent in transient and trnoise can't be seeded, so each noisy
# device that matters is stood in for by a trrandom source in series with it, sized
# from .noise of the same circuit held in the reset and soft states.

VDD = 1.8
VDDD = 1.8
TEMP = 27
VCM = 0.6
BX = 96.15e-9

# Sequence, and the hold time of the noise
# Every source stops QUIET after the switch has opened and C1 is read SETTLE later. The
# OTA noise that goes on after the opening is the samples' own series noise, not part of
# the residue, and through 12 pF at the input it would swamp it.
STEP = 0.5e-9
EDGE = 1e-9
RELEASE = 300e-9
SOFT_TIME = 4 * BX
QUIET = 5e-9
SETTLE = 200e-9
WINDOW = 25e-9
SEEDS = range(1, 21)

# Sizing sweep and the band the flat densities are fitted over
# The soft release freezes noise from around its corner (1 to 2 MHz). The OTA's input-referred
# density rises above 20 MHz, where its output stage adds noise that no gate source can stand
# for, and a fit up to 1 GHz sized the gate sources 1.4 times too large for that band.
SWEEP = "dec 20 1k 10g"
BAND = (1e6, 1e7)
C1_NOMINAL = 300e-15

KIT = "sky130A/libs.tech/combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
          "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
          "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
          "rescap/res_typical__cap_typical__lin.spice"]
CELLS = ["cells/lerix_ota.spice", "cells/lerix_feedback.spice", "cells/lerix_core.spice", "cells/lerix_bias.spice"]
STIMULUS = "benches/lib/stimulus.sp"

# Switch terminals split off the input node, each onto a port of its own
SWITCHES = {
    "RSP": (("XMrpn", "XMrpp"), "INN"),
    "RSN": (("XMrnn", "XMrnp"), "INP"),
    "SFP": (("XMsp",), "INN"),
    "SFN": (("XMsn",), "INP"),
}

# Noise sources: the nodes each sits between, the .noise group it stands for, the state
# it is sized in
SOURCES = {
    "gp": ("gp", "inp", "ota", "reset"),
    "gn": ("gn", "inn", "ota", "reset"),
    "rsp": ("rsp", "inn", "rsp", "reset"),
    "rsn": ("rsn", "inp", "rsn", "reset"),
    "sfp": ("sfp", "inn", "sfp", "soft"),
    "sfn": ("sfn", "inp", "sfn", "soft"),
    "stp": ("inp", "sp", "stp", "reset"),
    "stn": ("inn", "sn", "stn", "reset"),
}
STATES = {"reset": "rs", "soft": "soft"}
CONTROLS = ["is", "cs", "rs", "soft"]
MODES = ["hard", "soft"]

ERROR = re.compile(r"^\s*(error|fatal)\b|warning from checkvalid|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|singular matrix|unable to (open|find)|could not find|unknown subckt|"
                   r"iteration limit reached|out of interval|\bfailed\b", re.I | re.M)


class BenchError(Exception):
    pass


# Netlist rewiring

def subcircuit(text, name):
    """Lines of one .subckt, continuations joined, from its header to its .ends."""
    lines, inside = [], False
    for line in re.sub(r"\n[ \t]*\+", " ", text).splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", name.lower()]:
            inside = True
        if inside and words:
            lines.append(line)
            if words[0] == ".ends":
                return lines
    raise BenchError(f"no complete subcircuit {name}")


def instance(line):
    """Name, nodes, model and parameters of an X line, without its comment."""
    words = re.sub(r"\s;.*", "", line).split()
    fixed = [word for word in words if "=" not in word]
    if len(fixed) < 3:
        raise BenchError(f"can't read the instance {line.strip()!r}")
    return fixed[0], fixed[1:-1], fixed[-1], [word for word in words if "=" in word]


def instances(lines):
    return [instance(line) for line in lines[1:-1] if line.split()[0][0] in "xX"]


def rewire(lines, name, old=None, new=None, extra=(), model=None):
    """Move one node of an instance, or add nodes and change its model."""
    for index, line in enumerate(lines):
        if line.split()[0].lower() != name.lower():
            continue
        label, nodes, cell, parameters = instance(line)
        if old:
            if old.upper() not in (node.upper() for node in nodes):
                raise BenchError(f"{name} has no node {old}")
            nodes = [new if node.upper() == old.upper() else node for node in nodes]
        lines[index] = " ".join([label, *nodes, *extra, model or cell, *parameters])
        return
    raise BenchError(f"no instance {name}")


def rename(lines, name, ports):
    """Give a subcircuit a new name and more ports."""
    words = lines[0].split()
    lines[0] = " ".join([words[0], name, *words[2:], *ports])
    lines[-1] = f".ends {name}"


def noisy_cells(core, feedback):
    """lerix_core and lerix_feedback with the OTA gates and the switch terminals on ports of their own."""
    block = subcircuit(feedback, "lerix_feedback")
    for port, (names, node) in SWITCHES.items():
        for name in names:
            rewire(block, name, node, port)
    rename(block, "lerix_feedback_noisy", SWITCHES)

    top = subcircuit(core, "lerix_core")
    words = top[0].split()
    if [word.upper() for word in words[2:4]] != ["INP", "INN"]:
        raise BenchError("lerix_core no longer starts with INP INN")
    top[0] = " ".join([*words[:4], "GP", "GN", *words[4:]])
    rename(top, "lerix_core_noisy", SWITCHES)
    rewire(top, "Xota", "INP", "GP")
    rewire(top, "Xota", "INN", "GN")
    feedbacks = [name for name, _, model, _ in instances(top) if model.lower() == "lerix_feedback"]
    if len(feedbacks) != 1:
        raise BenchError("lerix_core must hold exactly one lerix_feedback")
    rewire(top, feedbacks[0], extra=SWITCHES, model="lerix_feedback_noisy")
    return "\n".join(block + [""] + top) + "\n"


def c1_units(feedback):
    """Model and parameters of each capacitor from INN to OUTP."""
    units = [(model, parameters) for _, nodes, model, parameters in instances(subcircuit(feedback, "lerix_feedback"))
             if "cap" in model.lower() and sorted(node.upper() for node in nodes) == ["INN", "OUTP"]]
    if not units:
        raise BenchError("lerix_feedback has no capacitor from INN to OUTP")
    return units


def noise_names(text, cell, path):
    """.noise vector names of the MOS devices of a subcircuit placed at path."""
    return {name.lower(): f"onoise.m.{path}.{name}.m{model}".lower()
            for name, _, model, _ in instances(subcircuit(text, cell))
            if re.match(r"sky130_fd_pr__[np]fet", model, re.I)}


def resistor_names(text, cell, path):
    """.noise vector names of the poly resistors of a subcircuit placed at path (head and body each)."""
    return sorted(f"onoise_r.{path}.{name}.{part}".lower()
                  for name, _, model, _ in instances(subcircuit(text, cell))
                  if re.match(r"sky130_fd_pr__res_(high|xhigh)_po", model, re.I) for part in ("rhead", "rbody"))


def noise_groups(ota, feedback):
    groups = {"ota": sorted(noise_names(ota, "lerix_ota", "xcore.xota").values())}
    if not groups["ota"]:
        raise BenchError("lerix_ota has no transistors")
    groups["ota"] += resistor_names(ota, "lerix_ota", "xcore.xota")
    switches = noise_names(feedback, "lerix_feedback", "xcore.xfb")
    for port, (names, _) in SWITCHES.items():
        groups[port.lower()] = [switches[name.lower()] for name in names]
    groups["stp"] = ["onoise_r.xsp.rs"]
    groups["stn"] = ["onoise_r.xsn.rs"]
    return groups


# Decks

def header(pdk_root):
    kit = Path(pdk_root) / KIT
    missing = [name for name in MODELS if not (kit / name).is_file()]
    if missing:
        raise BenchError(f"{kit / missing[0]} is missing")
    lines = [f"* tt, {VDD} V, {TEMP} C", *(f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")),
             *(f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")),
             *(f".include {kit / name}" for name in MODELS),
             f".temp {TEMP}", f".param vdd={VDD}", f".param vddd={VDDD}"]
    return "\n".join(lines) + "\n"


def circuit(folder, controls, sigma=None, quiet=None):
    """Bias, core, strip and dummy, loads and noise sources.

    Controls are DC levels or PWL points. With sigma, each noise source is a trrandom
    muted from the time quiet on; without it, the sources are DC 0 for .noise and .ac.
    """
    lines = [f".include {folder / 'header.spice'}",
             *(f".include {ROOT / name}" for name in ("cells/lerix_ota.spice", "cells/lerix_bias.spice", STIMULUS)),
             f".include {folder / 'noisy.spice'}", "",
             "* Supplies", "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", f"vcm vcm 0 {VCM}", "vpd pd 0 0", "",
             "* Controls, 1 ns edges behind 100 ohm"]
    for name in CONTROLS:
        drive = controls[name]
        wave = f"dc {drive}" if np.isscalar(drive) else "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in drive) + ")"
        lines += [f"v{name} {name}_drive 0 {wave}", f"r{name} {name}_drive {name} 100"]

    lines += ["", "* Bias, core, strip and dummy, pipeline load",
              "xbias pd vbp vbn vcasp vcasn ipr vlr vdda 0 vddd 0 lerix_bias",
              "xcore inp inn gp gn outp outn outp outn vcm pd is cs rs soft vbp vbn vcasp vcasn ipr vdda 0 vddd 0 "
              + " ".join(port.lower() for port in SWITCHES) + " lerix_core_noisy",
              "xsp sp farp lerix_strip", "xsn sn farn lerix_strip",
              "cloadp outp 0 1.5p", "cloadn outn 0 1.5p", "",
              "* Noise",
              "* Each trrandom sits behind a multiplier, so that all noise stops at once. Its values change",
              "* half a step off the control edges, because breakpoints of both at one time stalled the",
              "* time step."]
    for name, (plus, minus, _, _) in SOURCES.items():
        raw = f"dc 0 trrandom(2 {STEP:.6g} {STEP / 2:.6g} {sigma[name]:.6g} 0)" if sigma else "dc 0 ac 0"
        lines += [f"vn{name} n{name} 0 {raw}", f"b{name} {plus} {minus} v=v(n{name})*v(quiet)"]
    gate = f"pwl(0 1 {quiet:.6g} 1 {quiet + EDGE:.6g} 0)" if quiet else "dc 1"
    return lines + [f"vquiet quiet 0 {gate}", ""]


def state_controls(state):
    return [f"alter @v{name}[dc] = {VDDD if name == STATES[state] else 0}" for name in CONTROLS]


def sizing_deck(folder, groups, c1):
    lines = ["* Lerix reset noise: .noise and .ac in the reset and soft states",
             *circuit(folder, {name: 0 for name in CONTROLS}), ".options sparse", "",
             "* One side's C1 alone", "vc1 c1 0 dc 0 ac 1",
             *(f"xc1unit{index} c1 0 {model} {' '.join(parameters)}" for index, (model, parameters) in enumerate(c1)), "",
             ".control", "set num_threads=1"]

    for plot, state in enumerate(STATES):
        lines += [*state_controls(state), "op",
                  f"let {state}_cm = (v(outp) + v(outn))/2", f"let {state}_diff = v(outp) - v(outn)",
                  f"print {state}_cm {state}_diff",
                  f"noise v(outp,outn) vngp {SWEEP} 1", f"setplot noise{2 * plot + 1}"]
        for group, names in groups.items():
            lines += [f"let psd_{group} = 0*frequency", *(f"let psd_{group} = psd_{group} + {name}^2" for name in names)]
        lines += ["let psd_total = onoise_spectrum^2",
                  f"wrdata {state}_psd.dat psd_total " + " ".join(f"psd_{group}" for group in groups)]

    lines += ["", "* .noise stores nothing once a save list exists, so the list comes after both noise runs",
              "save outp outn vc1#branch"]
    for state in STATES:
        lines += state_controls(state)
        for name in SOURCES:
            lines += [f"alter @vn{name}[acmag] = 1", f"ac {SWEEP}", "let gain = mag(v(outp) - v(outn))^2",
                      f"wrdata {state}_{name}.dat gain", f"alter @vn{name}[acmag] = 0"]
    lines += ["ac lin 1 1meg 1meg", "let c1_ff = mag(i(vc1))/(2*pi*1e6)*1e15", "print c1_ff", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timing(mode):
    """Control waveforms, the time the noise stops and the end of the run."""
    opened = RELEASE + EDGE + (SOFT_TIME if mode == "soft" else 0)
    quiet = opened + QUIET
    stop = quiet + EDGE + SETTLE + 2 * WINDOW + 5e-9
    controls = {"is": 0, "cs": 0, "rs": [(0, VDDD), (RELEASE, VDDD), (RELEASE + EDGE, 0)], "soft": 0}
    if mode == "soft":
        controls["soft"] = [(0, 0), (RELEASE, 0), (RELEASE + EDGE, VDDD),
                            (RELEASE + SOFT_TIME, VDDD), (RELEASE + SOFT_TIME + EDGE, 0)]
    return controls, quiet, stop


def run_deck(folder, mode, seed, sigma):
    """Transient of one seed; seed 0 is the noiseless reference."""
    controls, quiet, stop = timing(mode)
    start = quiet + EDGE + SETTLE
    lines = [f"* Lerix reset noise: {mode} reset, seed {seed}",
             *circuit(folder, controls, sigma if seed else dict.fromkeys(SOURCES, 0), quiet),
             f".option seed={max(seed, 1)}", ".save v(outp) v(outn) v(inp) v(inn)", "",
             ".control", "set num_threads=1", f"tran 0.1n {stop:.6g} 0 {STEP:.6g}",
             "let vout = v(outp) - v(outn)", "let vc1 = v(outp) - v(inn) - v(outn) + v(inp)",
             f"meas tran out_rms rms vout from=100n to={RELEASE - 10e-9:.6g}",
             f"meas tran c1_first avg vc1 from={start:.6g} to={start + WINDOW:.6g}",
             f"meas tran c1_second avg vc1 from={start + WINDOW:.6g} to={start + 2 * WINDOW:.6g}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text, wanted):
    """Run a deck in folder and return the wanted figures it printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {deck}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    failures = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if done.returncode or failures:
        raise BenchError(f"ngspice failed on {deck} ({failures[0] if failures else f'exit {done.returncode}'})")
    figures = read_figures(output, wanted="|".join(wanted))
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise BenchError(f"{folder / name}.log has no {', '.join(missing)}")
    return figures


# Sizing

def white_level(frequency, psd, gain, band):
    """Flat source density that gives a group's output noise power over the band."""
    power = noise.band_integral(frequency, psd, *band)
    weight = noise.band_integral(frequency, gain, *band)
    if not power > 0 or not weight > 0:
        raise BenchError("a noise group or its transfer is nil over the band")
    return power / weight


def held_sigma(density, step):
    """Sigma of a Gaussian held for step, whose one-sided density is 2 sigma^2 step at low frequency."""
    if not density >= 0 or not step > 0:
        raise BenchError(f"no held source for {density:.3g} V^2/Hz and a step of {step:.3g} s")
    return float(np.sqrt(density / (2 * step)))


def held_power(frequency, density, gain, step):
    """Output power of such a held source through the power gain over the sweep.

    sinc^2 swings every 1/step in frequency, so the gain is resampled onto a grid
    fine enough for it.
    """
    grid = np.union1d(np.geomspace(frequency[0], frequency[-1], 2000),
                      np.arange(frequency[0], frequency[-1], 1 / (64 * step)))
    shape = density * noise.interpolate(frequency, gain, grid) * np.sinc(grid * step) ** 2
    return float(np.sum(np.diff(grid) * (shape[1:] + shape[:-1])) / 2)


def read_sizing(folder, groups):
    spectra, gains = {}, {}
    for state in STATES:
        spectra[state] = read_table(folder / f"{state}_psd.dat", ["frequency", "total", *groups])
        for name in SOURCES:
            table = read_table(folder / f"{state}_{name}.dat", ["frequency", "gain"])
            if table["frequency"].shape != spectra[state]["frequency"].shape or \
                    not np.allclose(table["frequency"], spectra[state]["frequency"]):
                raise BenchError(f"{state}_{name}.dat is not on the noise sweep")
            gains[state, name] = table["gain"]
    return spectra, gains


def densities(spectra, gains, state, names):
    """Flat density of each named source from the state's .noise; sources of one group share it."""
    frequency = spectra[state]["frequency"]
    result = {}
    for name in names:
        group = SOURCES[name][2]
        gain = sum(gains[state, other] for other, entry in SOURCES.items() if entry[2] == group)
        result[name] = white_level(frequency, spectra[state][group], gain, BAND)
    return result


def coverage(spectrum, groups):
    """Share of the output noise over the band that the groups carry."""
    frequency = spectrum["frequency"]
    total = noise.band_integral(frequency, spectrum["total"], *BAND)
    return sum(noise.band_integral(frequency, spectrum[group], *BAND) for group in groups) / total


# Residues

def residues(values, reference, c1):
    """Differential C1 voltages of the seeds less the noiseless run's, as charge in electrons."""
    values = np.asarray(values, float)
    if not values.size or not np.all(np.isfinite(values)) or not np.isfinite(reference):
        raise BenchError("no finite C1 voltages to judge")
    return (values - reference) * c1 / noise.Q


def rms(values):
    values = np.asarray(values, float)
    if not values.size:
        raise BenchError("no values for an rms")
    return float(np.sqrt(np.mean(values ** 2)))


def judge(mode, runs, c1):
    """Residues of a mode's seeds in electrons, with their rms and mean."""
    level = [np.mean([runs[mode, seed]["c1_first"], runs[mode, seed]["c1_second"]]) for seed in (0, *SEEDS)]
    drift = [runs[mode, seed]["c1_second"] - runs[mode, seed]["c1_first"] for seed in (0, *SEEDS)]
    level = residues(level[1:], level[0], c1)
    drift = residues(drift[1:], drift[0], c1)
    if len(np.unique(level)) < len(level):
        raise BenchError(f"two seeds of the {mode} reset gave the same residue, so the noise did not follow the seed")
    if rms(drift) > 0.1 * rms(level) + 1:
        raise BenchError(f"after the {mode} reset C1 still moved by {rms(drift):.3g} e rms once the noise stopped")
    return level, rms(level), float(np.mean(level))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "reset-noise")
    parser.add_argument("--only", nargs="+", choices=list(SOURCES), default=list(SOURCES),
                        help="noise sources left on in the transients (all are sized)")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    options = parser.parse_args()

    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    for name in [*CELLS, STIMULUS]:
        if not (ROOT / name).is_file():
            raise BenchError(f"{ROOT / name} is missing")
    text = {name: (ROOT / name).read_text() for name in CELLS}
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in [path for pattern in ("*.sp", "*.log", "*.dat", "*.csv", "*.txt") for path in folder.glob(pattern)]:
        old.unlink()

    # Same ngspice settings as the signoff runs
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "header.spice").write_text(header(os.environ["PDK_ROOT"]))
    (folder / "noisy.spice").write_text(noisy_cells(text["cells/lerix_core.spice"], text["cells/lerix_feedback.spice"]))
    groups = noise_groups(text["cells/lerix_ota.spice"], text["cells/lerix_feedback.spice"])

    # Sizing
    wanted = [f"{state}_{what}" for state in STATES for what in ("cm", "diff")] + ["c1_ff"]
    deck = sizing_deck(folder, groups, c1_units(text["cells/lerix_feedback.spice"]))
    operating = ngspice(folder, "sizing", deck, wanted)
    for state in STATES:
        if abs(operating[f"{state}_cm"] - VCM) > 0.05 or abs(operating[f"{state}_diff"]) > 1e-3:
            raise BenchError(f"in the {state} state the outputs sit at {operating[f'{state}_cm']:.3f} V common mode "
                             f"and {operating[f'{state}_diff'] * 1e3:.3g} mV apart")
    c1 = operating["c1_ff"] * 1e-15
    if not 0.5 < c1 / C1_NOMINAL < 2:
        raise BenchError(f"C1 is {c1 * 1e15:.3g} fF")

    spectra, gains = read_sizing(folder, groups)
    density = {}
    for state in STATES:
        density.update(densities(spectra, gains, state, [name for name in SOURCES if SOURCES[name][3] == state]))
        share = coverage(spectra[state], groups)
        if share < 0.9:
            raise BenchError(f"the sources carry only {share:.0%} of the {state} state's output noise")
    ota_soft = densities(spectra, gains, "soft", ["gp"])["gp"]
    sigma = {name: held_sigma(density[name], STEP) if name in options.only else 0 for name in SOURCES}

    # Transients, at most two at once
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        futures = {(mode, seed): pool.submit(ngspice, folder, f"{mode}_{seed}", run_deck(folder, mode, seed, sigma),
                                             ["out_rms", "c1_first", "c1_second"])
                   for mode in MODES for seed in (0, *SEEDS)}
        try:
            for key, future in futures.items():
                runs[key] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    results = {mode: judge(mode, runs, c1) for mode in MODES}
    with open(folder / "residues.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["seed", *(f"after_{mode}_e" for mode in MODES)])
        writer.writerows([seed, *(f"{results[mode][0][index]:.1f}" for mode in MODES)] for index, seed in enumerate(SEEDS))

    # Reset-state output noise, from the held sources and from the transients
    frequency = spectra["reset"]["frequency"]
    expected = np.sqrt(sum(held_power(frequency, density[name] * (sigma[name] > 0), gains["reset", name], STEP)
                           for name in SOURCES))
    measured = rms([runs["hard", seed]["out_rms"] for seed in SEEDS])

    temperature = noise.kelvin(TEMP)
    resistance = {name: density[name] / (4 * noise.K * temperature) for name in ("rsp", "sfp", "stp")}
    versions = ", ".join(f"{Path(name).stem} {hashlib.md5(text[name].encode()).hexdigest()[:8]}" for name in CELLS)
    lines = [f"note: tt, {VDD} V, {TEMP} C, schematic ({versions})",
             f"note: {len(SEEDS)} seeds, noise on {' '.join(options.only)}, held {STEP * 1e9:.3g} ns",
             f"note: the sources carry {coverage(spectra['reset'], groups):.1%} of the reset state's and "
             f"{coverage(spectra['soft'], groups):.1%} of the soft state's output noise from "
             f"{BAND[0]:.3g} to {BAND[1]:.3g} Hz",
             f"c1_ff = {c1 * 1e15:.4g}",
             f"ota_nv = {np.sqrt(density['gp']) * 1e9:.4g}",
             f"ota_soft_state_nv = {np.sqrt(ota_soft) * 1e9:.4g}",
             f"rs_ohm = {resistance['rsp']:.4g}",
             f"soft_kohm = {resistance['sfp'] * 1e-3:.4g}",
             f"strip_ohm = {resistance['stp']:.4g}",
             f"reset_out_uv = {measured * 1e6:.4g}",
             f"reset_out_expected_uv = {expected * 1e6:.4g}"]
    for mode in MODES:
        lines += [f"after_{mode}_e = {results[mode][1]:.4g}", f"after_{mode}_mean_e = {results[mode][2]:.4g}"]
    lines.append(f"kt_c1_e = {noise.enc_reset(c1, temperature):.4g}")
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, noise.NoiseError, OSError, ValueError) as error:
        sys.exit(f"reset_noise: {error}")
