import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from posthelper import figures, run_post_script  # noqa: E402
from lerix.measure import (MeasureError, control_edges, edges, fit_line,  # noqa: E402
                           reread_steps, window_average, worst_residual)

CASES = Path(__file__).parent / "cases"
BX = 96.15e-9
EDGE = 2e-9


def channel_waveforms(steps, baseline=0.1, high=1.8, start=1e-6, spacing=2e-6, tail=1e-6):
    """Output, LR and LS of back-to-back re-reads, each holding its step until the next one.

    LR closes at BX 1 and opens at BX 3, the cell moves at BX 4 and LS opens at BX 6.
    The output falls back to the baseline while LR is closed, so a baseline taken on
    the wrong LR edge sees the previous result instead.
    """
    knots_lr, knots_ls, knots_out = [(0, 0)], [(0, 0)], [(0, baseline)]
    for k, step in enumerate(steps):
        begin = start + k * spacing
        knots_lr += [(begin, 0), (begin + EDGE, high), (begin + 2 * BX, high), (begin + 2 * BX + EDGE, 0)]
        knots_ls += [(begin, 0), (begin + EDGE, high), (begin + 5 * BX, high), (begin + 5 * BX + EDGE, 0)]
        held = knots_out[-1][1]
        knots_out += [(begin, held), (begin + 20e-9, baseline),
                      (begin + 3 * BX, baseline), (begin + 3 * BX + 20e-9, baseline + step)]
    end = start + (len(steps) - 1) * spacing + tail

    # An uneven time step, as ngspice writes
    time = np.cumsum(np.tile([0.1e-9, 0.7e-9, 1.9e-9], int(end / 2.7e-9) + 2))
    time = np.concatenate([[0], time[time < end], [end]])

    def wave(knots):
        points = np.array(knots + [(end, knots[-1][1])])
        return np.interp(time, points[:, 0], points[:, 1])

    return time, wave(knots_out), wave(knots_lr), wave(knots_ls)


def write_dat(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


# Edges and windows

def test_edges_tell_rising_from_falling():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    pulse = np.array([0, 0, 2, 2, 0, 0.0])
    assert edges(time, pulse, 1, rising=True) == pytest.approx([1.5])
    assert edges(time, pulse, 1, rising=False) == pytest.approx([3.5])


def test_control_threshold_follows_its_high_level():
    time = np.array([0, 1, 2, 3.0])
    control = np.array([0, 0.4, 1.62, 1.62])
    # Half of 1.62 V is crossed 70% of the way from 0.4 to 1.62 V
    assert control_edges(time, control, rising=True) == pytest.approx([1 + (0.81 - 0.4) / 1.22])


def test_control_that_never_rises_fails():
    with pytest.raises(MeasureError):
        control_edges(np.arange(3.0), np.zeros(3), rising=True)


def test_window_average_on_uneven_steps():
    time = np.array([0, 0.1, 0.5, 2.0, 4.0])
    ramp = 3 * time
    assert window_average(time, ramp, 0.3, 2.5) == pytest.approx(3 * 1.4)


def test_window_outside_the_data_fails():
    with pytest.raises(MeasureError):
        window_average(np.arange(5.0), np.ones(5), -1, 1)


# Re-read steps

def test_steps_keep_their_sign():
    steps = reread_steps(*channel_waveforms([0.026, -0.013]))
    assert steps == pytest.approx([0.026, -0.013], abs=1e-9)


def test_last_step_is_read_before_the_data_ends():
    time, output, lr, ls = channel_waveforms([-0.02], tail=0.5e-6)
    assert reread_steps(time, output, lr, ls) == pytest.approx([-0.02], abs=1e-9)


def test_steps_need_an_lr_edge_before_ls():
    time, output, lr, ls = channel_waveforms([0.01, 0.02])
    with pytest.raises(MeasureError, match="no LR falling edge"):
        reread_steps(time, output, np.where(time < 2.5e-6, 0, lr), ls)


# Fit and residual

def test_fit_returns_known_gain_and_pedestal():
    charge = np.array([-4, 0, 4, 8.0])
    gain, pedestal = fit_line(charge, 6.63 * charge - 2.1)
    assert gain == pytest.approx(6.63)
    assert pedestal == pytest.approx(-2.1)


def test_fit_needs_two_charges():
    with pytest.raises(MeasureError):
        fit_line([4, 4], [26, 26.5])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_in_both_orders(order):
    charge = np.array([2, -3.0])[::order]
    error = np.array([0.05, -0.3])[::order]
    step = 6.5 * (charge + error) + 1.5
    assert worst_residual(charge, step, 6.5, 1.5) == pytest.approx(0.3)


def test_residual_with_zero_gain_fails():
    with pytest.raises(MeasureError):
        worst_residual([1.0], [2.0], 0, 0)


# Post script of the channel bench

def run_post(folder, log="channel_ok.log", steps=None):
    if steps is not None:
        write_dat(folder / "channel.dat", *channel_waveforms(steps))
    return run_post_script("benches/channel_post.py", folder, log)


def test_post_reports_pattern_error(tmp_path):
    # Isolated reads of +4 and -4 fC, then 2 fC read 0.13 fC high
    done = run_post(tmp_path, steps=[6.5e-3 * 4 + 1.5e-3, -6.5e-3 * 4 + 1.5e-3, 6.5e-3 * 2.13 + 1.5e-3])
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["gain_mv_fc"] == pytest.approx(6.5, rel=1e-5)
    assert result["pedestal_mv"] == pytest.approx(1.5, abs=1e-4)
    assert result["step_2_mv"] == pytest.approx(-24.5, abs=1e-4)
    assert result["pattern_error_fc"] == pytest.approx(0.13, abs=1e-4)


def test_post_fails_on_an_inverted_channel(tmp_path):
    done = run_post(tmp_path, steps=[-26e-3, 26e-3, -13e-3])
    assert done.returncode != 0
    assert "pattern_error_fc" not in done.stdout


@pytest.mark.parametrize("log, steps, message", [
    ("channel_garbled.log", [0.026, -0.026, 0.013], "read_2_q"),
    ("channel_missing.log", [0.026, -0.026, 0.013], "read_3_iso"),
    ("channel_isolated.log", [0.026, -0.026, 0.013], "no pattern"),
    ("channel_ok.log", [0.026, -0.026], "2 LS falling edges for 3"),
    ("channel_ok.log", None, "channel.dat"),
    (None, [0.026, -0.026, 0.013], "run.log"),
])
def test_post_fails_without_a_pattern_error(tmp_path, log, steps, message):
    done = run_post(tmp_path, log, steps)
    assert done.returncode != 0
    assert message in done.stderr
    assert "pattern_error_fc" not in done.stdout


@pytest.mark.parametrize("name", ["empty.dat", "channel_short.dat", "channel_garbled.dat"])
def test_post_fails_on_a_bad_table(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "channel.dat")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "pattern_error_fc" not in done.stdout
