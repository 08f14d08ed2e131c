import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import reset_noise  # noqa: E402
from lerix import noise  # noqa: E402
from reset_noise import BenchError  # noqa: E402

CORE = (ROOT / "cells/lerix_core.spice").read_text()
FEEDBACK = (ROOT / "cells/lerix_feedback.spice").read_text()
OTA = (ROOT / "cells/lerix_ota.spice").read_text()
FREQUENCY = np.geomspace(1e3, 1e10, 141)


# Source sizing

def test_held_sigma_of_a_known_density():
    # 2 sigma^2 step = 2e-18 V^2/Hz with a 1 ns step: sigma = 31.6 uV
    assert reset_noise.held_sigma(2e-18, 1e-9) == pytest.approx(31.62e-6, rel=1e-3)


def test_held_source_gives_back_its_variance():
    # A held Gaussian of sigma^2 spreads 2 sigma^2 step sinc^2 over all frequencies
    density, step = 8e-18, 5e-9
    power = reset_noise.held_power(FREQUENCY, density, np.ones_like(FREQUENCY), step)
    assert power == pytest.approx(reset_noise.held_sigma(density, step) ** 2, rel=0.01)


def test_held_power_follows_the_gain():
    # A first-order gain well below 1/step passes S pi f0 / 2
    gain = 1 / (1 + (FREQUENCY / 1e6) ** 2)
    power = reset_noise.held_power(FREQUENCY, 1e-18, gain, 0.5e-9)
    assert power == pytest.approx(1e-18 * np.pi * 1e6 / 2, rel=0.01)


def test_white_level_undoes_the_transfer():
    gain = 1 / (1 + (FREQUENCY / 30e6) ** 2)
    assert reset_noise.white_level(FREQUENCY, 3e-17 * gain, gain, (1e6, 1e9)) == pytest.approx(3e-17, rel=1e-6)


def test_white_level_is_a_power_average():
    # Twice the density over half the band's weight: 1.5 times on average
    gain = np.ones_like(FREQUENCY)
    psd = np.where(FREQUENCY < 1e8, 2e-18, 1e-18)
    level = reset_noise.white_level(FREQUENCY, psd, gain, (1e6, 1.99e8))
    assert 1.4e-18 < level < 1.6e-18


@pytest.mark.parametrize("density, step", [(-1e-18, 1e-9), (1e-18, 0), (float("nan"), 1e-9)])
def test_held_sigma_refuses_nonsense(density, step):
    with pytest.raises(BenchError):
        reset_noise.held_sigma(density, step)


def test_white_level_refuses_a_band_outside_the_sweep():
    gain = np.ones_like(FREQUENCY)
    with pytest.raises(noise.NoiseError):
        reset_noise.white_level(FREQUENCY, gain, gain, (1e2, 1e9))


def test_white_level_refuses_a_dead_transfer():
    with pytest.raises(BenchError):
        reset_noise.white_level(FREQUENCY, np.ones_like(FREQUENCY), np.zeros_like(FREQUENCY), (1e6, 1e9))


def test_densities_split_a_shared_group():
    # Both gates carry the OTA group, each with the same transfer: half the group each
    spectra = {"reset": {"frequency": FREQUENCY, "ota": np.full_like(FREQUENCY, 4e-17)}}
    gains = {("reset", name): np.ones_like(FREQUENCY) for name in reset_noise.SOURCES}
    density = reset_noise.densities(spectra, gains, "reset", ["gp", "gn"])
    assert density["gp"] == pytest.approx(2e-17, rel=1e-9)
    assert density["gn"] == pytest.approx(2e-17, rel=1e-9)


# Residues

def test_residue_in_electrons_with_sign():
    # 0.5 mV on 300 fF is 936 e
    values = reset_noise.residues([1e-3, 0], 0.5e-3, 300e-15)
    assert values[0] == pytest.approx(936.2, rel=1e-3)
    assert values[1] == pytest.approx(-936.2, rel=1e-3)


def test_rms_of_known_values():
    assert reset_noise.rms([3, -4]) == pytest.approx(np.sqrt(12.5))
    assert reset_noise.rms([-4, 3]) == pytest.approx(np.sqrt(12.5))


@pytest.mark.parametrize("values, reference", [([], 0), ([1e-3, float("nan")], 0), ([1e-3], float("inf"))])
def test_residues_refuse_missing_values(values, reference):
    with pytest.raises(BenchError):
        reset_noise.residues(values, reference, 300e-15)


def fake_runs(levels, drift=0.0):
    runs = {}
    for mode in reset_noise.MODES:
        for seed, level in zip((0, *reset_noise.SEEDS), levels):
            runs[mode, seed] = {"c1_first": level - drift / 2, "c1_second": level + drift / 2}
    return runs


def test_judge_subtracts_the_reference():
    levels = [1e-3, *(1e-3 + 1e-4 * (index + 1) * (-1) ** index for index in range(len(reset_noise.SEEDS)))]
    level, spread, mean = reset_noise.judge("soft", fake_runs(levels), 300e-15)
    assert level[0] == pytest.approx(187.2, rel=1e-3)
    assert spread == pytest.approx(reset_noise.rms(level))


def test_judge_refuses_seeds_that_repeat():
    with pytest.raises(BenchError, match="seed"):
        reset_noise.judge("hard", fake_runs([0] + [1e-3] * len(reset_noise.SEEDS)), 300e-15)


def test_judge_refuses_a_moving_c1():
    runs = fake_runs([0, *(1e-4 * (index + 1) for index in range(len(reset_noise.SEEDS)))])
    for seed in reset_noise.SEEDS:
        runs["soft", seed]["c1_second"] += 1e-4 * seed
    with pytest.raises(BenchError, match="moved"):
        reset_noise.judge("soft", runs, 300e-15)


# Netlist rewiring

def test_noisy_cells_move_the_gates_and_switches():
    text = reset_noise.noisy_cells(CORE, FEEDBACK)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip() and line[0] != "*"}
    assert lines["Xota"][1:3] == ["GP", "GN"]
    assert lines["XMrpn"][3] == "RSP" and lines["XMrpp"][3] == "RSP"
    assert lines["XMrnn"][3] == "RSN" and lines["XMsn"][3] == "SFN"
    assert lines["XMsp"][1] == "OUTP"
    assert lines["Xfb"][-5:] == ["RSP", "RSN", "SFP", "SFN", "lerix_feedback_noisy"]
    header = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt lerix_core_noisy")][0]
    assert header[2:6] == ["INP", "INN", "GP", "GN"] and header[-4:] == ["RSP", "RSN", "SFP", "SFN"]


def test_noisy_cells_fail_on_a_missing_switch():
    with pytest.raises(BenchError, match="XMsp"):
        reset_noise.noisy_cells(CORE, FEEDBACK.replace("XMsp ", "XMsoftp "))


def test_noisy_cells_fail_on_a_switch_moved_off_the_input():
    with pytest.raises(BenchError, match="INN"):
        reset_noise.noisy_cells(CORE, FEEDBACK.replace("XMrpn OUTP rsg INN", "XMrpn OUTP rsg mid"))


def test_noisy_cells_fail_on_a_truncated_cell():
    with pytest.raises(BenchError, match="lerix_feedback"):
        reset_noise.noisy_cells(CORE, FEEDBACK.replace(".ends", "*"))


def test_c1_is_three_units():
    units = reset_noise.c1_units(FEEDBACK)
    assert len(units) == 3
    assert all(model == "sky130_fd_pr__cap_mim_m3_1" for model, _ in units)


def test_noise_groups_name_the_devices():
    groups = reset_noise.noise_groups(OTA, FEEDBACK)
    assert "onoise.m.xcore.xota.xminp.msky130_fd_pr__pfet_01v8_lvt" in groups["ota"]
    assert groups["rsp"] == ["onoise.m.xcore.xfb.xmrpn.msky130_fd_pr__nfet_01v8_lvt",
                             "onoise.m.xcore.xfb.xmrpp.msky130_fd_pr__pfet_01v8_lvt"]
    assert groups["sfn"] == ["onoise.m.xcore.xfb.xmsn.msky130_fd_pr__nfet_01v8_lvt"]


def test_noise_groups_count_the_ota_resistors():
    ota = ".subckt lerix_ota a b\nXM1 a b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\nXR1 a 0 0 sky130_fd_pr__res_high_po w=1.41 l=9\n.ends\n"
    groups = reset_noise.noise_groups(ota, FEEDBACK)
    assert groups["ota"] == ["onoise.m.xcore.xota.xm1.msky130_fd_pr__nfet_01v8",
                             "onoise_r.xcore.xota.xr1.rbody", "onoise_r.xcore.xota.xr1.rhead"]


# Decks and ngspice

def test_core_instance_fills_every_port():
    header = [line.split() for line in reset_noise.noisy_cells(CORE, FEEDBACK).splitlines()
              if line.lower().startswith(".subckt lerix_core_noisy")][0]
    deck = reset_noise.circuit(Path("/run"), dict.fromkeys(reset_noise.CONTROLS, 0))
    instance = [line.split() for line in deck if line.startswith("xcore ")][0]
    assert len(instance) - 2 == len(header) - 2
    assert instance[-1] == "lerix_core_noisy" and instance[1:5] == ["inp", "inn", "gp", "gn"]


def test_soft_sequence_times():
    controls, quiet, stop = reset_noise.timing("soft")
    assert controls["rs"][-1] == (reset_noise.RELEASE + reset_noise.EDGE, 0)
    assert controls["soft"][2] == (reset_noise.RELEASE + reset_noise.EDGE, reset_noise.VDDD)
    assert controls["soft"][-1][0] == pytest.approx(reset_noise.RELEASE + 385e-9, abs=1e-9)
    assert controls["soft"][-1][1] == 0
    assert quiet > controls["soft"][-1][0] and stop > quiet + reset_noise.SETTLE


def test_hard_sequence_keeps_soft_off():
    controls, quiet, _ = reset_noise.timing("hard")
    assert controls["soft"] == 0
    assert quiet == pytest.approx(reset_noise.RELEASE + reset_noise.EDGE + reset_noise.QUIET)


def test_reference_deck_is_noiseless():
    deck = reset_noise.run_deck(Path("/run"), "hard", 0, dict.fromkeys(reset_noise.SOURCES, 1e-4))
    assert "trrandom(2 5e-10 2.5e-10 0 0)" in deck and "1e-04" not in deck and "0.0001" not in deck


def test_seeded_deck_carries_its_seed_and_sigma():
    deck = reset_noise.run_deck(Path("/run"), "soft", 7, dict.fromkeys(reset_noise.SOURCES, 1e-4))
    assert ".option seed=7" in deck and deck.count("trrandom(2 5e-10 2.5e-10 0.0001 0)") == len(reset_noise.SOURCES)


def test_ngspice_returns_figures(tmp_path):
    figures = reset_noise.ngspice(tmp_path, "ok", "* ok\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(a)*2\n"
                                  "print x\n.endc\n.end\n", ["x"])
    assert figures["x"] == pytest.approx(2)


def test_ngspice_fails_on_an_error(tmp_path):
    with pytest.raises(BenchError, match="failed"):
        reset_noise.ngspice(tmp_path, "bad", "* bad\nr1 a 0 1k\nx1 a nosuchcell\n.control\nop\n.endc\n.end\n", ["x"])


def test_ngspice_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(BenchError, match="has no y"):
        reset_noise.ngspice(tmp_path, "short", "* short\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = 1\n"
                            "print x\n.endc\n.end\n", ["x", "y"])


def test_sizing_fails_on_a_missing_file(tmp_path):
    with pytest.raises(Exception, match="missing"):
        reset_noise.read_sizing(tmp_path, {"ota": []})
