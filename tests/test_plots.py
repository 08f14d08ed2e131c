"""Readers of the datasheet plots: the ENC sweep, the model transfer and the wake deck edit."""

import numpy as np
import pytest

from lerix.plots import PlotError, enc_points, strip_capacitance, transfer_points, wake_deck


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


def test_wake_deck_writes_the_waves_after_the_transient():
    deck = wake_deck("title\n.control\ntran 0.5n 4.4u\nlet vd = 1\n.endc\n")
    lines = deck.splitlines()
    assert lines[lines.index("tran 0.5n 4.4u") + 1].startswith("wrdata wake_wave.dat")
    with pytest.raises(PlotError):
        wake_deck("title\n.control\n.endc\n")
