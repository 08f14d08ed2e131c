"""Real-number model of the Lerix channel against its transistors, at one corner."""

import concurrent.futures
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import enc  # noqa: E402
from lerix import noise, parameters  # noqa: E402
from lerix.bench import BenchError, channel, inline, netlists, ngspice, settings  # noqa: E402
from lerix.parameters import ParameterError  # noqa: E402
from lerix.spice import SpiceError, read_figures, read_table  # noqa: E402

BX = 96.15e-9
VCM = 0.6
STRIP = 10e-12
SAMPLE = 20e-15
HOLD_TIME = 3.1e-6
CHARGE = 4.0
WORKERS = 3
SWEEP = "dec 20 1 10g"

# A cell samples the write step within a BX, so the feedback capacitance is taken at the BX
# rate. Below about 500 kHz the pseudo-resistor path takes 1 to 2% off C1 in the write state,
# which a step read out within a few BX never sees.
MIDBAND = 1 / (2 * np.pi * BX)

# Core transient: power-down, the wake-up hold with RS closed, then a charge ramp of each sign
# with RS released, and closed again between them to clear C1
RELEASE = 301e-9
HOLD_END = 2.3e-6
RAMP = 1.5e-6
RAMP_CHARGE = 600e-15
RAMPS = ((2.4e-6, 1), (4.4e-6, -1))
CLEAR = (4.0e-6, 4.3e-6)
CORE_END = 5.95e-6
BIAS_LINES = ["vbp", "vbn", "vcasp", "vcasn", "ipr"]

# Latch: one re-read cycle of six BX a step, after the bias has come up
LATCH_STEPS = np.linspace(-0.2, 0.2, 11)
LATCH_START = 1.5e-6
LATCH_CYCLE = 6 * BX

# Cell: the word line opens, then the bus swings to the opposite level
CELL_FREQUENCY = 100e3
CELL_OPEN = 20e-9
CELL_BUS = 40e-9
CELL_START = 60e-9

MODEL_SOURCES = ["benches/model_reread.sv", "model/lerix_model.sv", "rtl/lerix_ctrl.sv"]


def pwl(knots):
    """A PWL source of (time, value) knots, a value being a number or a parameter expression."""
    return "PWL(" + " ".join(f"{time:.6g} {value if isinstance(value, str) else f'{value:.6g}'}" for time, value in knots) + ")"


def title(nets, text):
    return [f"* Lerix model bench, {text}", *nets.includes(), ""]


def control(*lines):
    return ["", ".control", "set num_threads=1", *lines, ".endc", ".end"]


# Core AC in write

def core_ac_deck(nets, closed, name):
    lines = title(nets, "core AC with " + ", ".join(sorted(closed)) + " closed") + channel(closed, STRIP)
    nodes = {"inp": "inp", "inn": "inn", "outp": "xch.outp", "outn": "xch.outn"}
    lines += control(
        "save " + " ".join(nodes.values()),
        f"ac {SWEEP}",
        *(f"let {node}_re = real(v({net}))" for node, net in nodes.items()),
        *(f"let {node}_im = imag(v({net}))" for node, net in nodes.items()),
        f"wrdata {name}.dat " + " ".join(f"{node}_{part}" for node in nodes for part in ("re", "im")))
    return "\n".join(lines) + "\n"


def core_ac(folder, nets, closed, name):
    path = folder / f"{name}.sp"
    path.write_text(core_ac_deck(nets, closed, name))
    ngspice(path, (f"{name}.dat",))
    names = ["inp", "inn", "outp", "outn"]
    table = read_table(folder / f"{name}.dat", ["frequency", *(f"{node}_{part}" for node in names for part in ("re", "im"))])
    phasors = [table[f"{node}_re"] + 1j * table[f"{node}_im"] for node in names]
    return parameters.write_transfer(table["frequency"], *phasors, MIDBAND)


# Core and bias: wake-up and output swing

def core_transient_deck(root, nets):
    current = RAMP_CHARGE / RAMP
    knots = [(0, 0)]
    for start, sign in RAMPS:
        knots += [(start, 0), (start + 5e-9, sign * current), (start + RAMP - 5e-9, sign * current), (start + RAMP, 0)]
    rs = [(0, "{vddd}"), (HOLD_END, "{vddd}"), (HOLD_END + 1e-9, 0), (CLEAR[0], 0), (CLEAR[0] + 1e-9, "{vddd}"),
          (CLEAR[1], "{vddd}"), (CLEAR[1] + 1e-9, 0)]
    lines = title(nets, "core and bias from power-down, then a charge ramp of each sign") + [
        inline(root, "benches/lib/stimulus.sp"), "",
        "* Supplies",
        "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}", "Vcm vcm 0 0.6", "",
        "* Strip on INP, matched dummy on INN",
        "Xsp inp farp lerix_strip", "Xsn inn farn lerix_strip", "",
        "* Core and bias wired as in lerix_channel",
        "Xbias pd vbp vbn vcasp vcasn ipr vlr vdda 0 vddd 0 lerix_bias",
        "Xcore inp inn outp outn outp outn vcm pd is cs rs soft vbp vbn vcasp vcasn ipr vdda 0 vddd 0 lerix_core",
        "Cwvbp vbp vdda 100f", "Cwvbn vbn 0 100f", "",
        "* Write-state load lumped: a cell, the bus and the switch junctions",
        "Cloadp outp 0 1p", "Cloadn outn 0 1p", "",
        "* Controls",
        "* IS stays open, so the pseudo-resistor's own large-signal current does not bend the ramp",
        f"Vpd pd 0 PWL(0 {{vddd}} {RELEASE - 1e-9:.6g} {{vddd}} {RELEASE:.6g} 0)",
        f"Vrs rs 0 {pwl(rs)}",
        "Vis is 0 0", "Vcs cs 0 0", "Vsoft soft 0 0", "",
        "* Charge ramps",
        f"Iramp 0 farp {pwl(knots)}"]
    lines += control(
        "save outp outn " + " ".join(BIAS_LINES),
        f"tran 1n {CORE_END:.6g}",
        "let vod = v(outp) - v(outn)",
        "wrdata core_tran.dat vod " + " ".join(f"v({name})" for name in BIAS_LINES))
    return "\n".join(lines) + "\n", knots


def core_transient(root, folder, nets):
    text, knots = core_transient_deck(root, nets)
    path = folder / "core_tran.sp"
    path.write_text(text)
    ngspice(path, ("core_tran.dat",))
    table = read_table(folder / "core_tran.dat", ["time", "vod", *BIAS_LINES])
    time = table["time"]

    wake = parameters.wake_time(time[time <= HOLD_END], {name: table[name][time <= HOLD_END] for name in BIAS_LINES}, RELEASE)

    knots = np.array(knots)
    dense = np.union1d(time, knots[:, 0])
    current = np.interp(dense, knots[:, 0], knots[:, 1])
    charge = np.interp(time, dense, np.concatenate([[0], np.cumsum(np.diff(dense) * (current[1:] + current[:-1]) / 2)]))
    bounds = []
    for start, sign in RAMPS:
        inside = (time >= start) & (time <= start + RAMP)
        bounds.append(parameters.output_bound(charge[inside] - charge[inside][0], table["vod"][inside]))
    return {"t_wake": wake, "swing": min(bounds), "swing_positive": bounds[0], "swing_negative": bounds[1]}


# Cell

def cell_deck(nets, level):
    high, low = VCM + level / 2, VCM - level / 2
    lines = title(nets, "cell capacitance and leakage") + [
        "* The level falls by under 1 uV in 3.1 us, so the tolerances are tightened",
        ".options reltol=1e-6 abstol=1e-16 vntol=1e-9 chgtol=1e-20", "",
        "Vddd vddd 0 {vddd}",
        f"Vwl wls 0 PWL(0 {{vddd}} {CELL_OPEN:.6g} {{vddd}} {CELL_OPEN + 1e-9:.6g} 0)", "Rwl wls wl 100",
        f"Vbusp busp 0 {pwl([(0, high), (CELL_BUS, high), (CELL_BUS + 5e-9, low)])} ac 1",
        f"Vbusn busn 0 {pwl([(0, low), (CELL_BUS, low), (CELL_BUS + 5e-9, high)])}",
        "Xcell busp busn wl vddd 0 0 lerix_cell"]
    lines += control(
        "save vbusp#branch xcell.sp xcell.sn",
        f"ac lin 1 {CELL_FREQUENCY:.6g} {CELL_FREQUENCY:.6g}",
        "let cell_re = real(-i(vbusp))", "let cell_im = imag(-i(vbusp))",
        'echo "cell_re = $&cell_re"', 'echo "cell_im = $&cell_im"',
        f"tran 0.5n {CELL_START + HOLD_TIME + 10e-9:.6g}",
        "let level = v(xcell.sp) - v(xcell.sn)",
        f"meas tran level_start find level at={CELL_START:.6g}",
        f"meas tran level_end find level at={CELL_START + HOLD_TIME:.6g}",
        "* echo keeps six digits, so the drop is printed on its own in nV",
        "let start_mv = level_start * 1e3", "let drop_nv = (level_start - level_end) * 1e9",
        'echo "cell_start_mv = $&start_mv"', 'echo "cell_drop_nv = $&drop_nv"')
    return "\n".join(lines) + "\n"


def cell(folder, nets, c1):
    level = SAMPLE / c1
    path = folder / "cell.sp"
    path.write_text(cell_deck(nets, level))
    figures = read_figures(ngspice(path), wanted="cell_(re|im|start_mv|drop_nv)")
    missing = {"cell_re", "cell_im", "cell_start_mv", "cell_drop_nv"} - set(figures)
    if missing:
        raise BenchError(f"the cell deck printed no {', '.join(sorted(missing))}")
    capacitance = parameters.cell_capacitance(CELL_FREQUENCY, figures["cell_re"] + 1j * figures["cell_im"])
    start = figures["cell_start_mv"] * 1e-3
    current = parameters.leakage(capacitance, start, start - figures["cell_drop_nv"] * 1e-9, HOLD_TIME, level)
    return {"c_cell": capacitance, "i_leak": current}


# Latch and follower

def latch_deck(nets):
    high = "{vddd}"
    knots_ls, knots_lr, knots_p, knots_n, reads = [(0, high)], [(0, high)], [(0, VCM)], [(0, VCM)], []
    for k, step in enumerate(LATCH_STEPS):
        start = LATCH_START + k * LATCH_CYCLE
        knots_lr += [(start + 2 * BX, high), (start + 2 * BX + 1e-9, 0), (start + 6 * BX, 0), (start + 6 * BX + 1e-9, high)]
        knots_ls += [(start + 5 * BX, high), (start + 5 * BX + 1e-9, 0), (start + 6 * BX, 0), (start + 6 * BX + 1e-9, high)]
        applied, back = start + 3 * BX + 3e-9, start + 6 * BX + 3e-9
        for knots, sign in ((knots_p, 1), (knots_n, -1)):
            level = f"{VCM + sign * step / 2:.6g}"
            knots += [(applied, VCM), (applied + 5e-9, level), (back, level), (back + 5e-9, VCM)]
        reads.append((start + 2 * BX - 5e-9, start + 6 * BX - 5e-9))
    end = LATCH_START + len(LATCH_STEPS) * LATCH_CYCLE

    lines = title(nets, "latch and follower over their swing") + [
        "* Supplies",
        "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}", "",
        "* Bias for VBP and VLR, from power-down",
        "Vpd pd 0 PWL(0 {vddd} 100n {vddd} 101n 0)",
        "Xbias pd vbp vbn vcasp vcasn ipr vlr vdda 0 vddd 0 lerix_bias",
        "Cwvbp vbp vdda 100f", "Cwvbn vbn 0 100f", "",
        "* Core outputs: the step applied differentially around VCM through 100 ohm",
        f"Voutp outps 0 {pwl(knots_p)}", "Routp outps outp 100",
        f"Voutn outns 0 {pwl(knots_n)}", "Routn outns outn 100", "",
        "* LS and LR as in the re-read",
        f"Vls ls 0 {pwl(knots_ls)}",
        f"Vlr lr 0 {pwl(knots_lr)}", "",
        "Xlatch outp outn ls lr vlr aoutp aoutn vbp vdda 0 vddd 0 lerix_latch",
        "Cap aoutp 0 1p", "Can aoutn 0 1p"]
    lines += control(
        "save aoutp aoutn",
        f"tran 0.5n {end:.6g}",
        "let aout = v(aoutp) - v(aoutn)",
        "wrdata latch.dat aout")
    return "\n".join(lines) + "\n", reads


def latch(folder, nets):
    text, reads = latch_deck(nets)
    path = folder / "latch.sp"
    path.write_text(text)
    ngspice(path, ("latch.dat",))
    table = read_table(folder / "latch.dat", ["time", "aout"])
    if table["time"][-1] < reads[-1][1]:
        raise BenchError("the latch transient ends before its last read")
    base, held = (np.interp([read[k] for read in reads], table["time"], table["aout"]) for k in (0, 1))
    return parameters.latch_polynomial(LATCH_STEPS, held - base)


# Transistor re-read

def reread_deck(root, nets, corner):
    lines = title(nets, f"transistor re-read of {CHARGE:g} fC at {corner}, as the reread deck") + [
        inline(root, "benches/lib/channel_bench.sp"),
        inline(root, "benches/lib/reread_pattern.sp"),
        inline(root, "benches/lib/reread_measure.sp"),
        ".end"]
    return "\n".join(lines) + "\n"


def reread(root, folder, nets, corner):
    path = folder / "reread.sp"
    path.write_text(reread_deck(root, nets, corner))
    figures = read_figures(ngspice(path), wanted="gain_mv_fc|step_(level|empty)_mv")
    missing = {"gain_mv_fc", "step_level_mv", "step_empty_mv"} - set(figures)
    if missing:
        raise BenchError(f"the transistor re-read printed no {', '.join(sorted(missing))} (a miss or a dead channel)")
    return figures


# Model in Icarus

def model_run(root, folder, values):
    overrides = [f"-Pmodel_reread.{name}={value:.9g}" for name, value in values.items()]
    compiled = folder / "model_reread.vvp"
    compiled.unlink(missing_ok=True)
    log = folder / "model_reread.log"
    steps = [["iverilog", "-g2012", "-o", str(compiled), *overrides, *(str(root / source) for source in MODEL_SOURCES)],
             ["vvp", "-n", str(compiled)]]
    text = ""
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
        except (subprocess.TimeoutExpired, OSError) as error:
            raise BenchError(f"{command[0]} did not run: {error}") from None
        text += done.stdout + done.stderr
        log.write_text(text)
        if done.returncode or "error" in done.stderr.lower():
            raise BenchError(f"{command[0]} failed (exit {done.returncode}); see {log}")
    return parameters.read_model(text)


# Bench

def main():
    given = settings(["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER"])
    root, folder = Path.cwd(), Path(given["SIGNOFF_DIR"])
    corner, celsius = given["SIGNOFF_CORNER"], float(given["SIGNOFF_TEMP"])
    nets = netlists(root, given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"])
    begun = monotonic()

    def write_and_cell():
        write = core_ac(folder, nets, {"is", "wl0"}, "core_write")
        high = core_ac(folder, nets, {"is", "wl0", "cs"}, "core_high")
        return write, high, cell(folder, nets, write["feedback"])

    # The transistor re-read is the long run, so it starts first and the blocks share the
    # other workers
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            "reread": pool.submit(reread, root, folder, nets, corner),
            "write": pool.submit(write_and_cell),
            "core": pool.submit(core_transient, root, folder, nets),
            "latch": pool.submit(latch, folder, nets),
            "enc": pool.submit(enc.estimate, root, folder, given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"], celsius, STRIP),
        }
        failures = []
        for name, job in jobs.items():
            try:
                job.result()
            except Exception as error:  # noqa: BLE001, every failure is named before the bench stops
                failures.append(f"{name}: {error}")
        if failures:
            raise BenchError("; ".join(failures))
    blocks = {name: job.result() for name, job in jobs.items()}

    write, high, cell_figures = blocks["write"]
    core, fit, transistor = blocks["core"], blocks["latch"], blocks["reread"]
    enc_notes, enc_figures = blocks["enc"]
    if not -1.2 < fit["g1"] < -0.5:
        raise BenchError(f"the latch and follower give G1 = {fit['g1']:.4g}, not the crossed divider near -0.88")
    c2 = high["feedback"] - write["feedback"]
    if not c2 > 0:
        raise BenchError(f"closing CS adds {c2 * 1e15:.4g} fF of feedback")

    values = {
        "C1": write["feedback"], "C2": c2, "C_INPUT": write["input"], "GAIN": write["gain"],
        "TAU_PR": 1 / (2 * np.pi * write["corner"]), "TAU_WRITE": 1 / (2 * np.pi * write["upper"]), "SWING": core["swing"],
        "C_CELL": cell_figures["c_cell"], "I_LEAK": cell_figures["i_leak"],
        "LATCH_G1": fit["g1"], "LATCH_G2": fit["g2"], "LATCH_G3": fit["g3"],
        "ENC": 0.0, "T_WAKE": core["t_wake"],
    }
    gain, charge, step = model_run(root, folder, values)
    error = parameters.gain_error(gain, transistor["gain_mv_fc"])
    linearity = parameters.nonlinearity(charge, step)

    print(f"note: model parameters from block simulations at {corner}; the transistor gain from the whole channel "
          "with the extracted core, the d_cosim controller and the reread deck's pattern")
    print("note: the model's gain run takes ENC = 0 (no write noise), so enc_e is printed and not applied")
    print("note: swing from the core and bias with a lumped 1 pF write-state load and the pseudo-resistor path open")
    print(f"note: enc at {celsius:g} C with a {STRIP * 1e12:g} pF strip: {enc_notes[0]}")
    figures = {
        "c1_ff": values["C1"] * 1e15,
        "c2_ff": values["C2"] * 1e15,
        "c_input_pf": values["C_INPUT"] * 1e12,
        "gain_open_loop": values["GAIN"],
        "tau_pr_us": values["TAU_PR"] * 1e6,
        "tau_write_ns": values["TAU_WRITE"] * 1e9,
        "swing_mv": values["SWING"] * 1e3,
        "swing_positive_mv": core["swing_positive"] * 1e3,
        "swing_negative_mv": core["swing_negative"] * 1e3,
        "c_cell_ff": values["C_CELL"] * 1e15,
        "i_leak_fa": values["I_LEAK"] * 1e15,
        "latch_g1": values["LATCH_G1"],
        "latch_g2_per_v": values["LATCH_G2"],
        "latch_g3_per_v2": values["LATCH_G3"],
        "latch_offset_mv": fit["offset"] * 1e3,
        "latch_residual_mv": fit["residual"] * 1e3,
        "enc_e": enc_figures["enc_e"],
        "t_wake_us": values["T_WAKE"] * 1e6,
        "transistor_step_level_mv": transistor["step_level_mv"],
        "transistor_step_empty_mv": transistor["step_empty_mv"],
        "model_gain_mv_fc": gain,
        "transistor_gain_mv_fc": transistor["gain_mv_fc"],
        "gain_error_pct": error,
        "nonlinearity_pct": linearity,
        "wall_s": monotonic() - begun,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ParameterError, SpiceError, noise.NoiseError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
