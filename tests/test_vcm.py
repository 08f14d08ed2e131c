"""Known answers for the VCM sweep: the deck edit, the log reader and the range."""

import pytest

from lerix.vcm import SweepError, gain, retarget, vcm_range

LOG = "step_level_mv = 25.127\nstep_empty_mv = -1.6294\ngain_mv_fc = 6.6892\n"


def test_retarget_sets_only_the_source():
    deck = "Vdda vdda 0 1.8\nVcm vcm 0 0.6\nRx vcm 0 1k\n"
    assert retarget(deck, 0.55) == "Vdda vdda 0 1.8\nVcm vcm 0 0.55\nRx vcm 0 1k\n"


@pytest.mark.parametrize("deck", ["Vdda vdda 0 1.8\n", "Vcm vcm 0 0.6\nVcm vcm 0 0.6\n", "Vcm vcm 0 0.65\n"])
def test_retarget_fails_without_exactly_one_source(deck):
    with pytest.raises(SweepError):
        retarget(deck, 0.5)


def test_gain_reads_the_printed_figure():
    assert gain(LOG) == pytest.approx(6.6892)


def test_gain_is_none_when_the_trigger_missed():
    assert gain("step_level_mv = 0.1\nstep_empty_mv = 0.2\n") is None


@pytest.mark.parametrize("log", ["", "Error: no such vector\nstep_level_mv = 1\n", "step_level_mv = nan\n",
                                 "gain_mv_fc = 6.7\n"])
def test_gain_fails_on_a_broken_log(log):
    with pytest.raises(Exception):
        gain(log)


def test_range_is_the_unbroken_run_around_the_design_point():
    good = {0.5: 6.0, 0.55: 6.5, 0.6: 6.7, 0.65: 6.8, 0.7: 8.5, 0.75: 6.9}
    results = {"ss_cold": dict(good), "tt": dict(good), "ff_hot": {**good, 0.5: None}}
    assert vcm_range(results, 5.6, 7.9) == (0.55, 0.65)


def test_range_takes_the_worst_corner_in_either_order():
    high_low = {"a": {0.55: 5.0, 0.6: 6.0, 0.65: 6.0}, "b": {0.55: 6.0, 0.6: 6.0, 0.65: 9.0}}
    low_high = {"b": high_low["b"], "a": high_low["a"]}
    assert vcm_range(high_low, 5.6, 7.9) == vcm_range(low_high, 5.6, 7.9) == (0.6, 0.6)


def test_range_fails_when_the_design_point_misses():
    with pytest.raises(SweepError):
        vcm_range({"tt": {0.55: 6.0, 0.6: 5.0}}, 5.6, 7.9)
    with pytest.raises(SweepError):
        vcm_range({"tt": {0.55: 6.0}}, 5.6, 7.9)
