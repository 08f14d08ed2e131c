"""Readers of the datasheet plots: the ENC sweep, the model transfer and the wake run."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from lerix.measure import MeasureError
from lerix.plots import PlotError, enc_points, plot_wake, strip_capacitance, transfer_points

CASES = Path(__file__).parent / "cases"


def sweep(folder, table):
    for strip, temperature, enc in table:
        path = folder / strip / f"tt_temp_{temperature}"
        path.mkdir(parents=True)
        (path / "command.log").write_text(f"note: an estimate\nstrip_pf = 1\nenc_e = {enc}\n")


def test_enc_points_sorted_by_strip(tmp_path):
    sweep(tmp_path, [("10p", 27, 1427), ("2p", 27, 977), ("5p", 27, 1152),
                     ("10p", 85, 1580), ("2p", 85, 1100), ("5p", 85, 1287)])
    points = enc_points(tmp_path)
    assert list(points[27][0]) == [2, 5, 10]
    assert list(points[27][1]) == [977, 1152, 1427]
    assert list(points[85][1]) == [1100, 1287, 1580]


def test_enc_points_fail_on_a_missing_figure(tmp_path):
    sweep(tmp_path, [("10p", 27, 1427), ("2p", 27, 977), ("5p", 27, 1152)])
    (tmp_path / "5p" / "tt_temp_27" / "command.log").write_text("enc: ngspice failed\n")
    with pytest.raises(PlotError):
        enc_points(tmp_path)


def test_enc_points_fail_on_uneven_or_empty_sweeps(tmp_path):
    with pytest.raises(PlotError):
        enc_points(tmp_path)
    sweep(tmp_path, [("10p", 27, 1427), ("2p", 27, 977), ("5p", 27, 1152), ("10p", 85, 1580)])
    with pytest.raises(PlotError):
        enc_points(tmp_path)


@pytest.mark.parametrize("name", ["10", "10f", "p", "-2p"])
def test_strip_capacitance_refuses_other_names(name):
    with pytest.raises(PlotError):
        strip_capacitance(name)


def test_transfer_points():
    text = "gain_error_pct = 1\n" + "".join(f"transfer {q} {q * 6.7}\n" for q in (-20, -10, 0, 10, 20))
    charge, step = transfer_points(text)
    assert list(charge) == [-20, -10, 0, 10, 20]
    assert np.allclose(step, 6.7 * charge)


@pytest.mark.parametrize("text", ["", "transfer 1 2\n" * 6, "transfer 1 nan\ntransfer 2 1\ntransfer 3 1\ntransfer 4 1\ntransfer 5 1\n"])
def test_transfer_points_fail_on_garbled_logs(text):
    with pytest.raises(PlotError):
        transfer_points(text)


def wake_run(folder, end=200e-6):
    shutil.copy(CASES / "wake_ok.log", folder / "run.log")
    time = np.concatenate([np.arange(0, 4.5e-6, 1e-9), np.arange(4.5e-6, end + 1e-12, 100e-9)])
    after = np.clip(time - 305e-9, 0, None)
    vd = np.where(time < 305e-9, 0, -0.38 * np.exp(-after / 140e-9))
    cm = 2e-3 + np.where(time < 305e-9, 0, 0.15 * np.exp(-after / 80e-9))
    vbn = np.where(time < 301e-9, 0, 0.75)
    np.savetxt(folder / "wake.dat", np.column_stack([time, vd, time, cm, time, vbn]), fmt="%.10e")


def test_wake_plot_from_the_run_folder(tmp_path):
    wake_run(tmp_path)
    plot_wake(tmp_path, tmp_path / "wake.png")
    assert (tmp_path / "wake.png").stat().st_size > 1000


def test_wake_plot_fails_without_its_log_or_a_settled_level(tmp_path):
    with pytest.raises(PlotError, match="run.log"):
        plot_wake(tmp_path, tmp_path / "wake.png")
    wake_run(tmp_path, end=10e-6)
    with pytest.raises(MeasureError):
        plot_wake(tmp_path, tmp_path / "wake.png")
    assert not (tmp_path / "wake.png").exists()
