"""ENC estimate of the Lerix channel with a 10 pF strip."""

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lerix import noise  # noqa: E402
from lerix.bench import BenchError, channel, netlists, ngspice, settings  # noqa: E402
from lerix.spice import NUMBER, SpiceError, read_figures, read_noise, read_table  # noqa: E402

# ngspice has no periodic noise analysis and its devices are silent in transient, so
# the channel is held in fixed states and each .noise spectrum is weighted by the way
# the pipeline samples it.
STATES = {
    "write": {"is", "wl0"},
    "closed": {"sr", "ls", "lr", "wl0"},
    "open": {"sr", "ls", "wl0"},
    "soft": {"soft"},
}
# The soft path sets the inputs' level in its own state, so only the re-read states need a hold
SWEEP = "dec 20 1 10g"
STRIP_R = 50
FIT_BAND = (1e3, 30e6)
TOP = 10e9

BX = 96.15e-9
CDS_PERIOD = 3 * BX
CELL_RATIO = 7 / 3
C1_NOMINAL = 300e-15
# Latch capacitors as drawn in lerix_latch, Ch with the follower gate
LATCH_CL = 2e-12
LATCH_HOLD = 0.135e-12 + 20e-15


def capacitance(text):
    """A capacitance written as in SPICE (10p, 1.5e-11)."""
    match = re.fullmatch(rf"({NUMBER})([fpnu]?)f?", text.strip().lower())
    if not match or float(match[1]) <= 0:
        raise BenchError(f"{text!r} is not a capacitance")
    return float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match[2]]


@dataclasses.dataclass
class Run:
    transfer: dict
    frequency: np.ndarray
    amplifier: np.ndarray
    strip: np.ndarray
    inputs: tuple


def deck(state, header, netlist, levels, leaves=(), hold=None, strip=10e-12):
    lines = [f"* Lerix ENC bench, {state} state",
             f'.include "{header}"', f'.include "{netlist}"',
             *(f'.include "{path}"' for path in leaves),
             *(f'.include "{path}"' for path in levels),
             ".options sparse", ""]
    lines += channel(STATES[state], strip)

    if hold:
        lines += ["", "* Input hold",
                  "* With IS and RS open nothing sets the inputs' DC level, and leakage alone takes them far",
                  "* from where the reset leaves them. Noiseless 100 MOhm to the write-state level hold them",
                  "* there and act only below 200 Hz, where the CDS weight is nil.",
                  f"vholdp holdp 0 {hold[0]:.6g}", f"vholdn holdn 0 {hold[1]:.6g}",
                  "rholdp holdp inp 100meg noisy=0", "rholdn holdn inn 100meg noisy=0"]

    lines += ["", ".control", "set num_threads=1",
              "op", "let inp_dc = v(inp)", "let inn_dc = v(inn)", "print inp_dc", "print inn_dc"]
    lines += soft_analyses() if state == "soft" else [
        f"noise v(xch.outp, xch.outn) iq {SWEEP} 1",
        "setplot noise1",
        f"wrdata {state}_noise.dat onoise_spectrum onoise_rstripp onoise_rstripn",
        "", "* .noise stores nothing once a save list exists, so the list comes after it",
        "save xch.outp xch.outn",
        f"ac {SWEEP}",
        "let zmag = mag(v(xch.outp, xch.outn))",
        f"wrdata {state}_ac.dat zmag"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def soft_analyses():
    """Noise at the OTA's inputs, and the node voltages that give the input node's capacitance."""
    return [f"noise v(inp, inn) iq {SWEEP} 1",
            "setplot noise1",
            "wrdata soft_noise.dat onoise_spectrum onoise_rstripp onoise_rstripn",
            "", "save farp farn inp inn xch.outp xch.outn",
            f"ac {SWEEP}",
            "let far = v(farp) - v(farn)",
            "let node = v(inp) - v(inn)",
            "let across = node + v(xch.outp) - v(xch.outn)",
            "let far_re = real(far)", "let far_im = imag(far)",
            "let node_re = real(node)", "let node_im = imag(node)",
            "let across_re = real(across)", "let across_im = imag(across)",
            "wrdata soft_ac.dat far_re far_im node_re node_im across_re across_im"]


@dataclasses.dataclass
class Soft:
    frequency: np.ndarray
    inputs: np.ndarray
    phasors: dict
    dc: tuple


def simulate_state(state, folder, text, outputs):
    """Run one state's deck and return the inputs' operating point."""
    path = folder / f"enc_{state}.sp"
    path.write_text(text)
    log = ngspice(path, outputs)
    inputs = read_figures(log, wanted="in[pn]_dc")
    if not {"inp_dc", "inn_dc"} <= set(inputs):
        raise BenchError(f"{path.with_suffix('.log')} holds no operating point of the inputs")
    return inputs["inp_dc"], inputs["inn_dc"]


def simulate(state, folder, header, netlist, levels, leaves, strip, hold=None):
    text = deck(state, header, netlist, levels, leaves, hold, strip)
    inputs = simulate_state(state, folder, text, (f"{state}_ac.dat", f"{state}_noise.dat"))
    transfer = read_table(folder / f"{state}_ac.dat", ["frequency", "impedance"])
    frequency, spectra = read_noise(folder / f"{state}_noise.dat")
    strip = spectra["strip_p"] + spectra["strip_n"]
    return Run(transfer, frequency, (spectra["total"] - strip).clip(min=0), strip, inputs)


def simulate_soft(folder, header, netlist, levels, leaves, strip):
    text = deck("soft", header, netlist, levels, leaves, None, strip)
    dc = simulate_state("soft", folder, text, ("soft_ac.dat", "soft_noise.dat"))
    names = ["far", "node", "across"]
    table = read_table(folder / "soft_ac.dat", ["frequency", *(f"{name}_{part}" for name in names for part in ("re", "im"))])
    frequency, spectra = read_noise(folder / "soft_noise.dat")
    if len(table["frequency"]) != len(frequency) or not np.allclose(table["frequency"], frequency):
        raise BenchError("the soft state's .ac and .noise sweeps differ")
    phasors = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}
    inputs = (spectra["total"] - spectra["strip_p"] - spectra["strip_n"]).clip(min=0)
    return Soft(frequency, inputs, phasors, dc)


def estimate(root, folder, header, netlist, celsius, strip):
    """The ENC estimate and its parts, as notes and figures in the order they are printed."""
    temperature = noise.kelvin(celsius)
    nets = netlists(root, header, netlist)
    circuit = (nets.header, nets.netlist, nets.levels, nets.leaves, strip)
    write = simulate("write", folder, *circuit)
    closed = simulate("closed", folder, *circuit, write.inputs)
    opened = simulate("open", folder, *circuit, write.inputs)
    soft = simulate_soft(folder, *circuit)

    # Sanity of the four states
    c1, corner = noise.write_transfer(write.transfer["frequency"], write.transfer["impedance"])
    if not 0.5 < c1 / C1_NOMINAL < 2:
        raise BenchError(f"the write charge gain gives C1 = {c1 * 1e15:.3g} fF, so the preamplifier is not working")
    for name, run in (("closed", closed), ("open", opened)):
        reread_c1 = noise.midband_c1(run.transfer["frequency"], run.transfer["impedance"])
        if not 0.5 < reread_c1 / c1 < 2:
            raise BenchError(f"with LR {name}, the re-read charge gain gives C1 = {reread_c1 * 1e15:.3g} fF")
        if max(abs(np.subtract(run.inputs, write.inputs))) > 0.02:
            raise BenchError(f"with LR {name}, the inputs sit at {run.inputs[0]:.3f} V, not at the write level {write.inputs[0]:.3f} V")
    for run in (closed, opened, soft):
        if len(run.frequency) != len(write.frequency) or not np.allclose(run.frequency, write.frequency):
            raise BenchError("the noise sweeps have different frequencies")
    if max(abs(np.subtract(soft.dc, write.inputs))) > 0.02:
        raise BenchError(f"in the soft state the inputs sit at {soft.dc[0]:.3f} V, not at the write level {write.inputs[0]:.3f} V")
    output = np.abs(soft.phasors["across"] - soft.phasors["node"])
    soft_c1 = noise.midband_c1(soft.frequency, output)
    if not 0.5 < soft_c1 / c1 < 2:
        raise BenchError(f"in the soft state the charge gain gives C1 = {soft_c1 * 1e15:.3g} fF")

    # Soft path and input node
    band = (soft.frequency >= FIT_BAND[0]) & (soft.frequency <= FIT_BAND[1])
    conductance, feedback, own, misfit = noise.input_node(
        soft.frequency[band], *(soft.phasors[name][band] for name in ("far", "node", "across")), strip)
    if misfit > 0.02:
        raise BenchError(f"the input node's current balance misses by {misfit:.1%} in the soft state")
    if not 0.5 < feedback / c1 < 2:
        raise BenchError(f"the soft state's feedback capacitance is {feedback * 1e15:.3g} fF")
    tau, node = feedback / conductance, strip + own

    # Terms
    frequency, gain = write.frequency, noise.reread_gain(c1, CELL_RATIO)

    def sampled(part):
        written = noise.band_integral(frequency, getattr(write, part), corner, TOP)
        reread = noise.cds_integral(frequency, getattr(closed, part), getattr(opened, part), CDS_PERIOD, frequency[0], TOP)
        return noise.enc_write(written ** 0.5, c1), noise.enc_reread(reread ** 0.5, gain)

    # The figure is the first sample written after a re-read or a wake-up. It carries the
    # whole charge that the soft release froze on C1, which the pseudo-resistor drains over
    # tens of us, while every other term is the same for each sample. The OTA's 1/f noise is
    # counted from the pseudo-resistor corner, as in the write term, although below the soft
    # corner it mostly cancels against the sample's own noise, so the term errs a few % high.
    strip_density = np.full_like(frequency, 2 * noise.resistor_density(STRIP_R, temperature) ** 2)
    frozen = {
        "ota": noise.soft_release(frequency, soft.inputs, node, tau, corner, TOP),
        "strip": noise.soft_release(frequency, strip_density, strip, tau, corner, TOP),
        "kt_c1": noise.enc_reset(c1, temperature),
    }

    write_term, reread_term = sampled("amplifier")
    terms = {
        "write": write_term,
        "reread": reread_term,
        "strip": noise.quadrature(*sampled("strip")),
        "cell": noise.enc_cell(CELL_RATIO * c1, c1, temperature),
        "reset": noise.quadrature(*frozen.values()),
        "latch": noise.enc_latch(LATCH_CL, LATCH_HOLD, gain, temperature),
    }

    notes = ["an estimate from .noise of the channel in fixed write, re-read and soft reset states, "
             "since ngspice has no periodic noise analysis"]
    if nets.leaves:
        notes.append(f"{', '.join(path.stem for path in nets.leaves)} simulated from their schematics")
    figures = {
        "strip_pf": strip * 1e12,
        "c1_ff": c1 * 1e15,
        "pr_corner_hz": corner,
        "soft_kohm": 1e-3 / conductance,
        "soft_tau_ns": tau * 1e9,
        "input_pf": node * 1e12,
        "input_nv": np.sqrt(noise.interpolate(frequency, soft.inputs, np.array([1 / (2 * np.pi * tau)]))[0]) * 1e9,
        **{f"reset_{name}_e": value for name, value in frozen.items()},
        **{f"enc_{name}_e": value for name, value in terms.items()},
        "enc_e": noise.quadrature(*terms.values()),
    }
    return notes, figures


def main():
    given = settings(["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"])
    strip = capacitance(os.environ.get("LERIX_CD", "10p"))
    notes, figures = estimate(Path.cwd(), Path(given["SIGNOFF_DIR"]), given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"],
                              float(given["SIGNOFF_TEMP"]), strip)
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, noise.NoiseError, OSError, ValueError) as error:
        sys.exit(f"enc: {error}")
