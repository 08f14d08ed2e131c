import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lerix import parameters  # noqa: E402
from lerix.bench import Netlists  # noqa: E402
from lerix.parameters import ParameterError  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests/cases"
FREQUENCY = np.logspace(0, 10, 201)


MIDBAND = 1 / (2 * np.pi * 96.15e-9)


def charge_amplifier(c1=300e-15, c_input=12e-12, gain=5000, pole=10e3, tau=20e-6, doublet=0.0):
    """Phasors of an ideal differential charge amplifier, per ampere into INP.

    OUTP feeds back to INN and OUTN to INP through C1 with the pseudo-resistor across it,
    and the output common mode is held at zero. A doublet takes that much capacitance off
    C1 below 400 kHz, as the pseudo-resistor path does in the write state.
    """
    s = 2j * np.pi * FREQUENCY
    amplifier = gain / (1 + s / (2 * np.pi * pole))
    feedback = s * c1 + c1 / tau - s * doublet / (1 + s / (2 * np.pi * 400e3))
    ground = s * c_input
    phasors = []
    for k in range(len(s)):
        # Unknowns inp, inn, vod: the currents at INP and INN, and the amplifier
        matrix = np.array([[ground[k] + feedback[k], 0, feedback[k] / 2],
                           [0, ground[k] + feedback[k], -feedback[k] / 2],
                           [-amplifier[k], amplifier[k], 1]])
        phasors.append(np.linalg.solve(matrix, [1, 0, 0]))
    inp, inn, output = np.array(phasors).T
    return inp, inn, output / 2, -output / 2


# Write transfer

def test_write_transfer_known_capacitances_and_gain():
    found = parameters.write_transfer(FREQUENCY, *charge_amplifier(), MIDBAND)
    assert found["gain"] == pytest.approx(5000, rel=1e-3)
    assert found["feedback"] == pytest.approx(300e-15, rel=2e-3)
    assert found["input"] == pytest.approx(12e-12, rel=0.01)
    assert 1 / (2 * np.pi * found["corner"]) == pytest.approx(20e-6, rel=0.05)
    assert found["effective"] == pytest.approx(300e-15 + 12.3e-12 / 5000, rel=2e-3)


def test_write_transfer_tells_the_gain_from_the_capacitances():
    low = parameters.write_transfer(FREQUENCY, *charge_amplifier(c1=600e-15, c_input=6e-12, gain=200, pole=100e3), MIDBAND)
    assert low["gain"] == pytest.approx(200, rel=1e-3)
    assert low["feedback"] == pytest.approx(600e-15, rel=2e-3)
    assert low["input"] == pytest.approx(6e-12, rel=0.01)


def test_write_transfer_takes_c1_above_the_doublet():
    found = parameters.write_transfer(FREQUENCY, *charge_amplifier(doublet=6e-15), MIDBAND)
    assert found["feedback"] == pytest.approx(300e-15, rel=2e-3)


def test_write_transfer_with_swapped_outputs_fails():
    inp, inn, outp, outn = charge_amplifier()
    with pytest.raises(ParameterError, match="not working"):
        parameters.write_transfer(FREQUENCY, inp, inn, outn, outp, MIDBAND)


def test_write_transfer_with_a_complex_input_ratio_fails():
    # OUTP 11 degrees out of phase makes the balance at INN a complex capacitance ratio
    inp, inn, outp, outn = charge_amplifier()
    with pytest.raises(ParameterError, match="INN"):
        parameters.write_transfer(FREQUENCY, inp, inn, outp * (1 + 0.2j), outn, MIDBAND)


def test_write_transfer_of_a_dead_amplifier_fails():
    inp, inn, outp, outn = charge_amplifier(gain=1e-3)
    with pytest.raises((ParameterError, parameters.noise.NoiseError)):
        parameters.write_transfer(FREQUENCY, inp, inn, outp, outn, MIDBAND)


def test_write_transfer_with_garbled_phasors_fails():
    inp, inn, outp, outn = charge_amplifier()
    with pytest.raises(ParameterError, match="unequal"):
        parameters.write_transfer(FREQUENCY, inp[:-1], inn, outp, outn, MIDBAND)
    inn = inn.copy()
    inn[50] = np.nan
    with pytest.raises(ParameterError, match="nan"):
        parameters.write_transfer(FREQUENCY, inp, inn, outp, outn, MIDBAND)
    with pytest.raises(ParameterError, match="within 1%"):
        parameters.write_transfer(FREQUENCY * 1.3, *charge_amplifier(), MIDBAND)
    with pytest.raises(ParameterError, match="within 7%"):
        parameters.write_transfer(FREQUENCY, *charge_amplifier(), 20e9)


# Write settling

def test_upper_corner_of_a_known_first_order_transfer():
    # 1/C1 between a 6 kHz high pass and a 8 MHz low pass
    s = 2j * np.pi * FREQUENCY
    gain = np.abs(s / (s + 2 * np.pi * 6e3) / (1 + s / (2 * np.pi * 8e6)) / 300e-15)
    assert parameters.upper_corner(FREQUENCY, gain) == pytest.approx(8e6, rel=0.01)


def test_write_transfer_gives_the_closed_loop_corner():
    # Loop gain 5000 C1 / (C1 + C_INPUT) on a 10 kHz pole
    found = parameters.write_transfer(FREQUENCY, *charge_amplifier(), MIDBAND)
    assert found["upper"] == pytest.approx(10e3 * (1 + 5000 * 300e-15 / 12.3e-12), rel=0.02)


def test_model_stores_the_settled_part_of_a_hit(tmp_path):
    # The hit lands 10.5 ns after its edge and the word line opens on the next one
    settled = model.model_run(ROOT, tmp_path, {})[0]
    lagging = model.model_run(ROOT, tmp_path, {"TAU_WRITE": 20e-9})[0]
    assert lagging / settled == pytest.approx(1 - np.exp(-(96.15 - 10.5) / 20), rel=1e-4)


def test_upper_corner_of_garbled_input_fails():
    s = 2j * np.pi * FREQUENCY
    gain = np.abs(s / (s + 2 * np.pi * 6e3) / (1 + s / (2 * np.pi * 8e6)))
    with pytest.raises(ParameterError, match="no upper"):
        parameters.upper_corner(FREQUENCY[:130], gain[:130])
    with pytest.raises(ParameterError, match="no peak"):
        parameters.upper_corner(FREQUENCY, np.abs(s / (s + 2 * np.pi * 6e3)))
    with pytest.raises(ParameterError, match="not finite"):
        parameters.upper_corner(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, gain))
    with pytest.raises(ParameterError, match="missing"):
        parameters.upper_corner(FREQUENCY, gain[:-1])


# Output swing

RAMP = np.linspace(0, 900e-15, 3001)


def test_swing_of_a_saturating_output():
    # v = tanh(Q / 300 fF): the slope is 90% of its start where tanh^2 = 0.1
    output = np.tanh(RAMP / 300e-15)
    assert parameters.output_bound(RAMP, output) == pytest.approx(np.sqrt(0.1), rel=0.01)
    assert parameters.output_bound(-RAMP, -0.5 * output) == pytest.approx(0.5 * np.sqrt(0.1), rel=0.01)


def test_swing_ignores_the_lag_at_the_start():
    # A first-order lag of 3 fC behind the ramp; tanh bends from zero, so the start is already 1% low
    output = np.tanh((RAMP - 3e-15 * (1 - np.exp(-RAMP / 3e-15))) / 300e-15)
    assert parameters.output_bound(RAMP, output) == pytest.approx(np.sqrt(0.1), rel=0.03)


def test_swing_that_never_bends_fails():
    with pytest.raises(ParameterError, match="without its gain falling"):
        parameters.output_bound(RAMP, RAMP / 300e-15)


def test_swing_against_the_charge_fails():
    with pytest.raises(ParameterError, match="does not follow"):
        parameters.output_bound(RAMP, -np.tanh(RAMP / 300e-15))
    with pytest.raises(ParameterError, match="short"):
        parameters.output_bound(RAMP[:5], RAMP[:5])
    with pytest.raises(ParameterError, match="one direction"):
        parameters.output_bound(np.sin(RAMP / 100e-15), RAMP)


# Cell

def test_cell_capacitance_from_its_current():
    assert parameters.cell_capacitance(100e3, 2e-9 + 2j * np.pi * 100e3 * 700e-15) == pytest.approx(700e-15, rel=1e-9)


@pytest.mark.parametrize("current", [-2j * np.pi * 100e3 * 700e-15, complex(np.nan, 1), 1e-9 + 0j])
def test_cell_capacitance_that_is_not_one_fails(current):
    with pytest.raises(ParameterError):
        parameters.cell_capacitance(100e3, current)


def test_leakage_from_a_known_slope():
    # 1 uV lost from 0.7 pF in 3.1 us is 225.8 fA
    level = 20e-15 / 300e-15
    assert parameters.leakage(700e-15, level, level - 1e-6, 3.1e-6, level) == pytest.approx(225.8e-15, rel=1e-3)
    assert parameters.leakage(700e-15, level, level + 1e-6, 3.1e-6, level) == pytest.approx(-225.8e-15, rel=1e-3)


def test_leakage_of_a_cell_that_never_held_its_level_fails():
    level = 20e-15 / 300e-15
    for start in (-level, 0.5 * level, np.nan):
        with pytest.raises(ParameterError):
            parameters.leakage(700e-15, start, start, 3.1e-6, level)
    with pytest.raises(ParameterError):
        parameters.leakage(0, level, level, 3.1e-6, level)


# Latch

STEPS = np.linspace(-0.2, 0.2, 11)


def test_latch_polynomial_of_a_known_cubic():
    output = 1e-3 - 0.88 * STEPS + 0.3 * STEPS ** 2 - 2 * STEPS ** 3
    fit = parameters.latch_polynomial(STEPS, output)
    assert fit["g1"] == pytest.approx(-0.88, rel=1e-9)
    assert fit["g2"] == pytest.approx(0.3, rel=1e-9)
    assert fit["g3"] == pytest.approx(-2, rel=1e-9)
    assert fit["offset"] == pytest.approx(1e-3, rel=1e-9)
    assert fit["residual"] < 1e-12


def test_latch_polynomial_needs_enough_steps_of_both_signs():
    with pytest.raises(ParameterError, match="9 distinct"):
        parameters.latch_polynomial(STEPS[:8], -0.88 * STEPS[:8])
    with pytest.raises(ParameterError, match="both signs"):
        parameters.latch_polynomial(STEPS + 0.3, -0.88 * STEPS)
    with pytest.raises(ParameterError):
        parameters.latch_polynomial(STEPS, np.where(STEPS > 0.1, np.nan, STEPS))


# Wake-up

TIME = np.linspace(0, 3e-6, 30001)
RELEASE = 0.3e-6


def rising(final, tau):
    return np.where(TIME < RELEASE, 0, final * (1 - np.exp(-(TIME - RELEASE) / tau)))


def falling(final, tau, rail=1.8):
    return np.where(TIME < RELEASE, rail, final + (rail - final) * np.exp(-(TIME - RELEASE) / tau))


def test_wake_time_is_the_latest_line():
    slow, fast = rising(0.75, 0.3e-6), rising(1.0, 0.1e-6)
    expected = 0.3e-6 * np.log(10)
    assert parameters.wake_time(TIME, {"vbn": slow, "vcasn": fast}, RELEASE) == pytest.approx(expected, rel=1e-3)
    assert parameters.wake_time(TIME, {"vcasn": fast, "vbn": slow}, RELEASE) == pytest.approx(expected, rel=1e-3)


def test_wake_time_of_a_line_falling_from_the_rail():
    # Within 10% of 0.2 V once 1.6 V exp(-t / tau) is under 20 mV
    line = falling(0.2, 0.1e-6)
    found = parameters.wake_time(TIME, {"vcasp": line, "vbn": rising(0.75, 0.05e-6)}, RELEASE)
    assert found == pytest.approx(0.1e-6 * np.log(80), rel=1e-3)


def test_wake_time_of_a_dead_or_unsettled_bias_fails():
    with pytest.raises(ParameterError, match="not working"):
        parameters.wake_time(TIME, {"vbn": rising(0.75, 0.1e-6), "vbp": np.full_like(TIME, 1.8)}, RELEASE)
    with pytest.raises(ParameterError, match="still settling"):
        parameters.wake_time(TIME, {"vbn": rising(0.75, 0.1e-6) + 0.2 * (TIME > 2.9e-6)}, RELEASE)
    with pytest.raises(ParameterError, match="empty"):
        parameters.wake_time(TIME, {}, RELEASE)
    with pytest.raises(ParameterError, match="not finite"):
        parameters.wake_time(TIME, {"vbn": rising(0.75, 0.1e-6)[:-1]}, RELEASE)


# Model output and its figures

def test_model_output_is_read():
    gain, charge, step = parameters.read_model((CASES / "model_ok.log").read_text())
    assert gain == pytest.approx(6.70429, rel=1e-9)
    assert len(charge) == 17 and charge[0] == -20 and charge[-1] == 20
    assert step[0] == pytest.approx(-134.086) and step[8] == 0 and step[-1] == pytest.approx(134.086)


@pytest.mark.parametrize("case, message", [
    ("model_garbled.log", "garbled"),
    ("model_short.log", "16 points"),
    ("model_no_gain.log", "no gain_mv_fc"),
    ("model_missed.log", "misses"),
])
def test_broken_model_output_fails(case, message):
    with pytest.raises(ParameterError, match=message):
        parameters.read_model((CASES / case).read_text())


def test_nonlinearity_of_a_known_bent_line():
    # step = g (q + 0.03 q^2) on q = -1, 0, 1: residuals 0.01 and -0.02 g over a line range of 2 g
    charge = np.array([-1.0, 0, 1])
    for gain in (1, 6.7):
        assert parameters.nonlinearity(charge, gain * (charge + 0.03 * charge ** 2)) == pytest.approx(1.0, rel=1e-9)
    assert parameters.nonlinearity(charge, -(charge + 0.03 * charge ** 2)) == pytest.approx(1.0, rel=1e-9)


def test_nonlinearity_of_garbled_input_fails():
    with pytest.raises(ParameterError):
        parameters.nonlinearity([-1, 0, 1], [1, 2])
    with pytest.raises(ParameterError):
        parameters.nonlinearity([-1, 0, 1], [0, 0, 0])
    with pytest.raises(ParameterError):
        parameters.nonlinearity([-1, 0, 1], [1, np.nan, 2])


def test_gain_error_in_both_orders():
    assert parameters.gain_error(6.0, 6.6) == pytest.approx(100 * 0.6 / 6.6, rel=1e-9)
    assert parameters.gain_error(6.6, 6.0) == pytest.approx(10.0, rel=1e-9)


def test_gain_error_of_a_flipped_re_read():
    assert parameters.gain_error(6.6, -6.6) == pytest.approx(200.0, rel=1e-9)
    assert parameters.gain_error(6.76, -6.6) > 3


@pytest.mark.parametrize("model_gain, transistor", [(6.6, 0), (6.6, np.nan), (np.nan, 6.6)])
def test_gain_error_without_a_transistor_gain_fails(model_gain, transistor):
    with pytest.raises(ParameterError):
        parameters.gain_error(model_gain, transistor)


# Decks

NETS = Netlists(Path("/h.spice"), Path("/n.spice"), [Path("/up/lerix_channel.spice")], [])


def test_reread_deck_shares_the_reread_pattern():
    text = model.reread_deck(ROOT, NETS, "tt")
    pattern = (ROOT / "benches/lib/reread_pattern.sp").read_text()
    assert "Xhit1 farp lerix_hit q=4f" in text and "meas tran held2 find vout at=5.8121e-06" in text
    assert all(line in text for line in pattern.splitlines() if line.strip())
    assert "$ROOT" not in text and f'simulation="{ROOT}/build/cosim/lerix_ctrl_cosim.so"' in text
    assert "cells/lerix_core.spice" not in text and '.include "/up/lerix_channel.spice"' in text


def test_latch_deck_reads_each_step_around_its_cycle():
    text, reads = model.latch_deck(NETS)
    assert len(reads) == len(model.LATCH_STEPS) >= 9
    for (base, held), k in zip(reads, range(len(reads))):
        start = model.LATCH_START + k * model.LATCH_CYCLE
        assert base == pytest.approx(start + 2 * model.BX - 5e-9) and held == pytest.approx(start + 6 * model.BX - 5e-9)
    assert "0.7 " in text and "0.5 " in text and "{vddd}" in text


def test_core_ramps_carry_their_charge():
    text, knots = model.core_transient_deck(ROOT, NETS)
    knots = np.array(knots)
    for start, sign in model.RAMPS:
        inside = (knots[:, 0] >= start) & (knots[:, 0] <= start + model.RAMP)
        times, currents = knots[inside, 0], knots[inside, 1]
        assert np.sum(np.diff(times) * (currents[1:] + currents[:-1]) / 2) == pytest.approx(sign * model.RAMP_CHARGE, rel=0.01)
    assert "Vis is 0 0" in text and "lerix_strip" in text


def test_model_fails_without_its_settings(tmp_path, run_bench):
    done = run_bench("benches/model.py", tmp_path)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
    assert "gain_error_pct" not in done.stdout


def test_model_fails_on_a_cell_defined_twice(tmp_path, run_bench):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    done = run_bench("benches/model.py", ROOT, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                     SIGNOFF_NETLIST=str(CASES / "enc_core_twice.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    assert done.returncode != 0 and "defined twice: lerix_core" in done.stderr
    assert "gain_error_pct" not in done.stdout and not list(tmp_path.glob("*.sp"))
