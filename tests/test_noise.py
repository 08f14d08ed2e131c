import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lerix import noise  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import enc  # noqa: E402


# Known answers

def test_kt_over_c_of_one_picofarad():
    assert noise.kt_c(1e-12, 300) == pytest.approx(64.4e-6, rel=2e-3, abs=0)


def test_kt_c_charge_in_electrons():
    # sqrt(2 kT C1) with C1 = 0.5 pF is sqrt(kT * 1 pF)
    assert noise.enc_reset(0.5e-12, 300) == pytest.approx(402, rel=2e-3, abs=0)


def test_resistor_of_50_ohm():
    assert noise.resistor_density(50, 300) == pytest.approx(0.91e-9, rel=3e-3, abs=0)


def test_celsius_to_kelvin():
    assert noise.kelvin(27) == pytest.approx(300.15)


def test_cell_term():
    # Two cells of 2 pF read through C1 = 1 pF: sqrt(2 kT / 2 pF) * 1 pF = sqrt(kT * 1 pF)
    assert noise.enc_cell(2e-12, 1e-12, 300) == pytest.approx(402, rel=2e-3, abs=0)


def test_latch_term():
    # CL = Ch' = 1 pF: each opening leaves kT/2 pF a side, so the difference holds
    # 2 kT / 1 pF, and the divider halves the gain of 1 V/pC
    assert noise.enc_latch(1e-12, 1e-12, 1e12, 300) == pytest.approx(2 * np.sqrt(2) * 402, rel=2e-3, abs=0)


def test_reread_gain_in_mv_per_fc():
    assert noise.reread_gain(300e-15) * 1e-12 == pytest.approx(7.78, abs=0.005)


def test_write_and_reread_referral():
    assert noise.enc_write(1e-3, 300e-15) == pytest.approx(1e-3 * 300e-15 / noise.Q)
    assert noise.enc_reread(1e-3, 7.78e12) == pytest.approx(1e-3 / 7.78e12 / noise.Q)


def test_quadrature():
    assert noise.quadrature(300, 400) == pytest.approx(500)


# Soft release

def test_soft_release_known_answer():
    # 5.8 nV/sqrt(Hz) across the inputs, 12 pF and R C1 of 69 ns: 12 pF * 5.8 nV / sqrt(4 * 69 ns)
    psd = np.full_like(FREQUENCY, 5.8e-9 ** 2)
    assert noise.soft_release(FREQUENCY, psd, 12e-12, 69e-9, 1, 1e10) == pytest.approx(830, rel=0.02, abs=0)


def test_soft_release_falls_as_the_path_slows():
    psd = np.full_like(FREQUENCY, 4e-18)
    fast = noise.soft_release(FREQUENCY, psd, 10e-12, 50e-9, 1, 1e10)
    slow = noise.soft_release(FREQUENCY, psd, 10e-12, 200e-9, 1, 1e10)
    assert fast / slow == pytest.approx(2, rel=2e-3)


def test_soft_release_passes_only_below_the_corner():
    # Corner at 1.6 MHz: noise confined below 16 kHz passes whole, above 160 MHz hardly at all
    below = np.where(FREQUENCY < 16e3, 1e-16, 1e-40)
    above = np.where(FREQUENCY > 160e6, 1e-16, 1e-40)
    def whole(psd):
        return 1e-12 * np.sqrt(noise.band_integral(FREQUENCY, psd, 1, 1e10)) / noise.Q

    assert noise.soft_release(FREQUENCY, below, 1e-12, 100e-9, 1, 1e10) == pytest.approx(whole(below), rel=1e-3)
    assert noise.soft_release(FREQUENCY, above, 1e-12, 100e-9, 1, 1e10) < 0.01 * whole(above)


@pytest.mark.parametrize("capacitance, tau", [(0, 69e-9), (12e-12, 0), (12e-12, -69e-9), (float("nan"), 69e-9)])
def test_soft_release_refuses_nonsense(capacitance, tau):
    with pytest.raises(noise.NoiseError):
        noise.soft_release(FREQUENCY, np.ones_like(FREQUENCY), capacitance, tau, 1, 1e10)


def test_soft_release_band_outside_the_sweep_fails():
    with pytest.raises(noise.NoiseError):
        noise.soft_release(FREQUENCY, np.ones_like(FREQUENCY), 12e-12, 69e-9, 0.1, 1e10)


# Input node

NODE_FREQUENCY = np.geomspace(1e3, 30e6, 60)


def soft_state(strip=10e-12, own=1.5e-12, c1=0.3e-12, resistance=250e3, gain=800, pole=1e6):
    """Phasors of one half of the soft state: strip behind 50 ohm, an OTA of one pole."""
    s = 2j * np.pi * NODE_FREQUENCY
    amplifier = gain / (1 + s / (2 * np.pi * pole))
    feedback = 1 / resistance + s * c1
    far, node, across = [], [], []
    for index, point in enumerate(s):
        # Unknowns far, node, out; one ampere into far
        matrix = np.array([[point * strip + 1 / 50, -1 / 50, 0],
                           [-1 / 50, 1 / 50 + point * own + feedback[index], -feedback[index]],
                           [0, amplifier[index], 1]])
        v_far, v_node, v_out = np.linalg.solve(matrix, [1, 0, 0])
        far.append(v_far)
        node.append(v_node)
        across.append(v_node - v_out)
    return np.array(far), np.array(node), np.array(across)


def test_input_node_gives_back_the_network():
    conductance, c1, own, misfit = noise.input_node(NODE_FREQUENCY, *soft_state(), 10e-12)
    assert 1 / conductance == pytest.approx(250e3, rel=1e-6)
    assert c1 == pytest.approx(0.3e-12, rel=1e-6)
    assert own == pytest.approx(1.5e-12, rel=1e-6)
    assert misfit < 1e-6


def test_input_node_tells_the_node_from_the_feedback():
    # Twice the node's own capacitance, the same soft path
    conductance, c1, own, _ = noise.input_node(NODE_FREQUENCY, *soft_state(own=3e-12, resistance=500e3), 10e-12)
    assert own == pytest.approx(3e-12, rel=1e-6) and 1 / conductance == pytest.approx(500e3, rel=1e-6)
    assert c1 == pytest.approx(0.3e-12, rel=1e-6)


def test_input_node_refuses_a_reversed_feedback():
    far, node, across = soft_state()
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.input_node(NODE_FREQUENCY, far, node, -across, 10e-12)


def test_input_node_refuses_missing_values():
    far, node, across = soft_state()
    node[5] = np.nan
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.input_node(NODE_FREQUENCY, far, node, across, 10e-12)


# Integrals

FREQUENCY = np.geomspace(1, 1e10, 201)


def test_white_band_integral():
    psd = np.full_like(FREQUENCY, 4e-18)
    assert noise.band_integral(FREQUENCY, psd, 1e3, 1e6) == pytest.approx(4e-18 * (1e6 - 1e3), rel=1e-9, abs=0)


def test_flicker_band_integral_between_grid_points():
    psd = 1e-12 / FREQUENCY
    low, high = 2.3e3, 7.7e7
    assert noise.band_integral(FREQUENCY, psd, low, high) == pytest.approx(1e-12 * np.log(high / low), rel=1e-6, abs=0)


def test_band_outside_the_sweep_fails():
    with pytest.raises(noise.NoiseError):
        noise.band_integral(FREQUENCY, np.ones_like(FREQUENCY), 0.1, 1e3)


def test_cds_of_white_noise_is_twice_the_band():
    band = 1e9
    psd = np.where(FREQUENCY <= band, 1e-17, 1e-30)
    variance = noise.cds_integral(FREQUENCY, psd, psd, 288.5e-9, 1, 1e10)
    assert variance == pytest.approx(2 * 1e-17 * band, rel=1e-2, abs=0)


def test_cds_keeps_the_sinc_term():
    band, period = 1e6, 0.3e-6
    psd = np.full_like(FREQUENCY, 1e-17)
    expected = 2e-17 * ((band - 1) - (np.sin(2 * np.pi * band * period) - np.sin(2 * np.pi * period)) / (2 * np.pi * period))
    assert noise.cds_integral(FREQUENCY, psd, psd, period, 1, band) == pytest.approx(expected, rel=1e-3, abs=0)


def test_cds_removes_slow_noise():
    psd = np.where(FREQUENCY <= 1e3, 1e-12, 1e-40)
    assert noise.cds_integral(FREQUENCY, psd, psd, 288.5e-9, 1, 1e10) < 1e-3 * noise.band_integral(FREQUENCY, psd, 1, 1e3)


def test_cds_with_one_state_silent():
    psd = np.full_like(FREQUENCY, 1e-17)
    quiet = np.zeros_like(FREQUENCY)
    assert noise.cds_integral(FREQUENCY, psd, quiet, 288.5e-9, 1e3, 1e6) == pytest.approx(1e-17 * (1e6 - 1e3), rel=1e-6, abs=0)
    assert noise.cds_integral(FREQUENCY, quiet, psd, 288.5e-9, 1e3, 1e6) == pytest.approx(1e-17 * (1e6 - 1e3), rel=1e-6, abs=0)


# Write transfer

def charge_amplifier(c1, low, high):
    s = 2j * np.pi * FREQUENCY
    return np.abs(1 / (s * c1) * (s / (s + 2 * np.pi * low)) / (1 + s / (2 * np.pi * high)))


def test_write_transfer_known_c1_and_corner():
    c1, corner = noise.write_transfer(FREQUENCY, charge_amplifier(300e-15, 5e3, 10e6))
    assert c1 == pytest.approx(300e-15, rel=2e-3, abs=0)
    assert corner == pytest.approx(5e3, rel=2e-2, abs=0)


def test_write_transfer_needs_a_low_corner():
    with pytest.raises(noise.NoiseError, match="low"):
        noise.write_transfer(FREQUENCY, charge_amplifier(300e-15, 1e-3, 10e6))


def test_write_transfer_needs_an_upper_corner():
    with pytest.raises(noise.NoiseError, match="rises"):
        noise.write_transfer(FREQUENCY, charge_amplifier(300e-15, 5e3, 1e12) * FREQUENCY)


# ENC bench

def test_deck_sets_each_state():
    write = enc.deck("write", Path("h"), Path("n"), [])
    closed = enc.deck("closed", Path("h"), Path("n"), [], hold=(0.48, 0.49))
    opened = enc.deck("open", Path("h"), Path("n"), [], hold=(0.48, 0.49))
    assert "vis is 0 {vddd}" in write and "vlr lr 0 0" in write and "vsr sr 0 0" in write
    assert "vlr lr 0 {vddd}" in closed and "vis is 0 0" in closed and "vls ls 0 {vddd}" in closed
    assert "vlr lr 0 0" in opened and "vsr sr 0 {vddd}" in opened and "vrs rs 0 0" in opened
    for text in (write, closed, opened):
        assert "vwl0 wl0 0 {vddd}" in text and "vwl1 wl1 0 0" in text
        assert "set num_threads=1" in text and ".options sparse" in text
    assert "rhold" not in write
    assert "vholdn holdn 0 0.49" in closed and "rholdp holdp inp 100meg noisy=0" in opened


def test_soft_deck_closes_soft_alone():
    text = enc.deck("soft", Path("h"), Path("n"), [Path("/up/lerix_channel.spice")])
    assert "vsoft soft 0 {vddd}" in text
    for name in ("is", "sr", "cs", "rs", "ls", "lr", "wl0", "wl31"):
        assert f"v{name} {name} 0 0" in text
    assert "rhold" not in text and '.include "/up/lerix_channel.spice"' in text
    assert "noise v(inp, inn) iq" in text and "wrdata soft_ac.dat far_re far_im node_re node_im across_re across_im" in text


def test_strip_capacitance_from_make():
    assert enc.capacitance("10p") == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert enc.capacitance("4.7pF") == pytest.approx(4.7e-12, rel=1e-12, abs=0)
    assert enc.capacitance("1.2e-11") == pytest.approx(12e-12, rel=1e-12, abs=0)
    assert "cstripn farn vssa 2e-11" in enc.deck("write", Path("h"), Path("n"), [], strip=20e-12)


@pytest.mark.parametrize("text", ["ten", "-10p", "0p", "10meg", ""])
def test_garbled_strip_capacitance_fails(text):
    with pytest.raises(enc.BenchError):
        enc.capacitance(text)


def test_enc_fails_without_its_settings(tmp_path, run_bench):
    done = run_bench("benches/enc.py", tmp_path)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
    assert "enc_e" not in done.stdout


def test_enc_fails_without_the_channel(tmp_path, run_bench):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    done = run_bench("benches/enc.py", tmp_path, SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice",
                     SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    assert done.returncode != 0 and "lerix_core.spice is missing" in done.stderr
    assert "enc_e" not in done.stdout


# Drawn cells

CASES = ROOT / "tests/cases"


def test_enc_stops_on_a_cell_defined_twice(tmp_path, run_bench):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    done = run_bench("benches/enc.py", ROOT, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                     SIGNOFF_NETLIST=str(CASES / "enc_core_twice.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    assert done.returncode != 0 and "defined twice: lerix_core" in done.stderr
    assert "enc_e" not in done.stdout and not list(tmp_path.glob("*.sp"))
