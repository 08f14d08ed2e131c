import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from posthelper import figures, run_post_script  # noqa: E402
from lerix.measure import MeasureError  # noqa: E402
from lerix.spice import SpiceError  # noqa: E402
from lerix.wake import (Timing, last_crossing, last_out, measure, read_timing,  # noqa: E402
                        settled_band, worst_distance)

CASES = Path(__file__).parent / "cases"
BX = 96.15e-9
FIRST_EDGE = 48.075e-9
LEAD = 3e-9
RELEASE = 301e-9
INJECT = 305e-9
TIMING = Timing(RELEASE, BX, FIRST_EDGE, 46, LEAD, INJECT, 500e-9)


def instant(k):
    return FIRST_EDGE + k * BX - LEAD


def grid(end=200e-6):
    """1 ns steps through the clocked window, then 100 ns steps as in the frozen tail."""
    return np.concatenate([np.arange(0, 4.5e-6, 1e-9), np.arange(4.5e-6, end + 1e-12, 100e-9)])


def settle(time, tau=140e-9, start=-0.38):
    return np.where(time < INJECT, 0, start * np.exp(-np.clip(time - INJECT, 0, None) / tau))


def drift(time, peak=-1.24e-3, at=5.03e-6, tau=32e-6):
    """Ramp from the release to the peak, then an exponential return to 0."""
    ramp = peak * np.clip(time - RELEASE, 0, None) / (at - RELEASE)
    return np.where(time < at, ramp, peak * np.exp(-np.clip(time - at, 0, None) / tau))


def waves(time, vd, cm_offset=2e-3):
    cm = cm_offset + np.where(time < INJECT, 0, 0.15 * np.exp(-np.clip(time - INJECT, 0, None) / 80e-9))
    vbn = np.where(time < RELEASE, 0, 0.75 * (1 - np.exp(-np.clip(time - RELEASE, 0, None) / 5e-9)))
    return {"time": time, "vd": vd, "cm": cm, "vbn": vbn}


# Settled level

def test_clean_settle_gives_the_bx_after_the_last_sample_out():
    time = grid()
    figures, withheld = measure(TIMING, waves(time, settle(time)))
    # 380 mV falls to 1 mV at 305 ns + 140 ns * ln(380) = 1136.6 ns, between the samples of BX 11 and 12
    assert instant(11) < INJECT + 140e-9 * np.log(380) < instant(12)
    assert not withheld
    assert figures["wake_us"] == pytest.approx((instant(11) + BX - RELEASE) * 1e6, abs=1e-6)
    assert figures["vd_band_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["cm_end_mv"] == pytest.approx(2, abs=1e-9)
    assert figures["t_bias_us"] == pytest.approx(5e-3 * np.log(10), abs=1e-4)
    assert figures["vd_swing_mv"] == pytest.approx(380, abs=1e-6)
    assert figures["cm_swing_mv"] == pytest.approx(150, abs=1e-6)


def test_drift_is_judged_against_the_settled_level():
    time = grid()
    vd = settle(time) + drift(time)
    figures, withheld = measure(TIMING, waves(time, vd))

    # The tail ends at -1.24 mV * exp(-(200 - 5.03) / 32), and the fit's slope is close to the
    # exponential's at 190 us. Samples are out while below the band's upper end less 1 mV.
    end = -1.24e-3 * np.exp(-(200e-6 - 5.03e-6) / 32e-6)
    upper = end + 1.24e-3 / 32e-6 * np.exp(-(190e-6 - 5.03e-6) / 32e-6) * 100e-6
    leaves = 5.03e-6 + 32e-6 * np.log(1.24e-3 / (1e-3 - upper))
    assert instant(126) + 30e-9 < leaves < instant(127) - 30e-9
    assert not withheld
    assert figures["vd_band_high_mv"] == pytest.approx(upper * 1e3, abs=2e-4)
    assert figures["wake_us"] == pytest.approx((instant(126) + BX - RELEASE) * 1e6, abs=1e-6)

    # The last clocked sample as the level would have passed the same output
    clocked = np.array([instant(k) for k in range(3, 46)])
    level = np.interp(instant(45), time, vd)
    old = last_out(clocked, np.interp(clocked, time, vd), np.full(len(clocked), 2e-3), (level, level), 2e-3)
    assert (old + BX - RELEASE) * 1e6 < 2


def test_swapped_sign_of_the_settled_level_is_out():
    assert last_out(np.array([1e-6]), [-0.6e-3], [0], (0.5e-3, 0.5e-3), 0) == 1e-6
    assert last_out(np.array([1e-6]), [-0.6e-3], [0], (-0.5e-3, -0.5e-3), 0) is None


def test_common_mode_out_of_its_band():
    instants = np.array([1e-6, 2e-6, 3e-6])
    assert last_out(instants, [0, 0, 0], [8e-3, -7e-3, 3e-3], (0, 0), -1e-3) == 2e-6


def test_tail_too_short_gives_no_figure():
    # The line fitted over 20 to 40 us takes the drift's slope near 30 us, 0.018 mV/us, so the
    # band over 100 us is 1.8 mV
    time = grid(40e-6)
    figures, withheld = measure(TIMING, waves(time, settle(time) + drift(time)))
    assert "wake_us" not in figures
    assert any("settled level" in reason for reason in withheld)
    assert figures["vd_band_mv"] == pytest.approx(1.24 * np.exp(-(30e-6 - 5.03e-6) / 32e-6) / 32e-6 * 100e-6, rel=0.05)


def test_tail_shorter_than_the_fit_after_the_clock_raises():
    time = grid(20e-6)
    with pytest.raises(MeasureError, match="frozen tail"):
        measure(TIMING, waves(time, settle(time)))


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_over_the_band_in_both_orders(sign):
    time = np.linspace(0, 200e-6, 2001)
    band = settled_band(time, sign * 2.0 * (time - time[-1]))
    assert band == pytest.approx((0, sign * 0.2e-3), abs=1e-12)
    assert worst_distance([-sign * 0.9e-3], band) == pytest.approx([1.1e-3])
    assert worst_distance([sign * 0.9e-3], band) == pytest.approx([0.9e-3])


def test_last_crossing_in_either_direction():
    time = np.arange(6.0)
    assert last_crossing(time, np.array([0, 1, 0.2, 0.8, 1, 1.0]), 0.5) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        last_crossing(time, np.zeros(6), 0.5)


@pytest.mark.parametrize("offset, reason", [(40e-3, "from VCM"), (-31e-3, "from VCM")])
def test_no_figure_far_from_vcm(offset, reason):
    time = grid()
    figures, withheld = measure(TIMING, waves(time, settle(time), cm_offset=offset))
    assert "wake_us" not in figures
    assert reason in withheld[0]


def test_no_figure_without_a_pull_back():
    time = grid()
    figures, withheld = measure(TIMING, waves(time, settle(time, start=-0.05)))
    assert "wake_us" not in figures
    assert "came back by only 50 mV" in withheld[0]


# Constants from the log

def test_timing_from_the_log():
    timing = read_timing((CASES / "wake_ok.log").read_text())
    assert timing == TIMING
    assert timing.instants(instant(45))[[0, -1]] == pytest.approx([instant(3), instant(45)])


def test_timing_refuses_a_missing_constant():
    text = (CASES / "wake_ok.log").read_text().replace("release_s = 3.01E-07\n", "")
    with pytest.raises(SpiceError, match="release_s"):
        read_timing(text)


def test_timing_refuses_a_count_that_is_not_whole():
    text = (CASES / "wake_ok.log").read_text().replace("clock_edges = 46", "clock_edges = 45.5")
    with pytest.raises(SpiceError, match="not a count"):
        read_timing(text)


# Post script

def write_dat(path, table):
    columns = []
    for name in ("vd", "cm", "vbn"):
        columns += [table["time"], table[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def run_post(folder, log="wake_ok.log", table=None):
    if table is not None:
        write_dat(folder / "wake.dat", table)
    return run_post_script("benches/wake_post.py", folder, log)


def test_post_reports_the_wake_figure(tmp_path):
    time = grid()
    done = run_post(tmp_path, table=waves(time, settle(time) + drift(time)))
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["wake_us"] == pytest.approx((instant(126) + BX - RELEASE) * 1e6, abs=1e-3)
    assert result["cm_end_mv"] == pytest.approx(2, abs=1e-4)
    for name in ("vd_band_low_mv", "vd_band_high_mv", "vd_band_mv", "t_bias_us", "vd_swing_mv", "cm_swing_mv"):
        assert name in result


def test_post_withholds_the_figure_and_says_why(tmp_path):
    time = grid()
    done = run_post(tmp_path, table=waves(time, settle(time), cm_offset=40e-3))
    assert done.returncode == 0, done.stderr
    assert "wake_us" not in done.stdout
    assert figures(done.stdout)["cm_end_mv"] == pytest.approx(40, abs=1e-4)
    assert "from VCM" in done.stderr


@pytest.mark.parametrize("log, dat, message", [
    ("wake_ok.log", None, "wake.dat"),
    (None, "table", "run.log"),
    ("wake_missing.log", "table", "sample_lead_s"),
    ("wake_garbled.log", "table", "bx_s"),
    ("wake_ok.log", "wake_garbled.dat", "not a row of numbers"),
    ("wake_ok.log", "wake_two_columns.dat", "columns"),
    ("wake_ok.log", "empty.dat", "no data"),
])
def test_post_fails_on_missing_or_garbled_input(tmp_path, log, dat, message):
    table = None
    if dat == "table":
        time = grid()
        table = waves(time, settle(time))
    elif dat:
        shutil.copy(CASES / dat, tmp_path / "wake.dat")
    done = run_post(tmp_path, log, table)
    assert done.returncode != 0
    assert message in done.stderr
    assert "wake_us" not in done.stdout
