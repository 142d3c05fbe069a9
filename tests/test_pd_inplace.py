"""Detector flip in place"""
import numpy as np
import pytest

from benches import pd_inplace
from model.measure import MeasureError

PS = 1e-12
NS = 1e-9


def rises_and_falls(cycles=3):
    """ck_pd rises every 250 ps from 0.1 ns, ck_div falls 150 ps after every eighth from the
    eighth."""
    times = 0.1 * NS + 250 * PS * np.arange(8 * cycles + 2)
    return times, times[7::8][:cycles] + 150 * PS


def test_step_offsets_centre_and_order():
    assert pd_inplace.step_offsets(-2.0, count=3, step=0.5) == [-1.5, -2.0, -2.5]
    assert pd_inplace.step_offsets(-2.49) == pytest.approx(
        [-1.44, -1.74, -2.04, -2.34, -2.64, -2.94, -3.24, -3.54])


def test_ck_div_cycles_end_at_the_rise_before_each_fall():
    times, falls = rises_and_falls()
    cycles = pd_inplace.ck_div_cycles(times, falls)
    assert [list(c) for c in cycles] == [list(range(8, 16)), list(range(16, 24))]


def test_ck_div_cycles_none_whole_raises():
    times, falls = rises_and_falls(cycles=1)
    with pytest.raises(MeasureError):
        pd_inplace.ck_div_cycles(times, falls)
    with pytest.raises(MeasureError):
        pd_inplace.ck_div_cycles(times[::-1], falls)


def test_capture_excess_known_answer_both_orders():
    times, falls = rises_and_falls()
    cycles = pd_inplace.ck_div_cycles(times, falls)
    deviations = np.resize([1, 0, 0, 0, 0, 0, 0, 5], len(times)).astype(float)
    assert pd_inplace.capture_excess(deviations, cycles) == pytest.approx(5 - 6 / 8)
    deviations = np.resize([5, 0, 0, 0, 0, 0, 0, 1], len(times)).astype(float)
    assert pd_inplace.capture_excess(deviations, cycles) == pytest.approx(1 - 6 / 8)


def test_capture_excess_garbled_raises():
    times, falls = rises_and_falls()
    cycles = pd_inplace.ck_div_cycles(times, falls)
    deviations = np.zeros(len(times))
    deviations[20] = np.nan
    with pytest.raises(MeasureError):
        pd_inplace.capture_excess(deviations, cycles)


def test_captured_flip_known_answer_in_any_order():
    errors = [-1.4, -1.7, -1.9, -2.2, -2.5]
    decisions = [0, 0, 1, 1, 1]
    assert pd_inplace.captured_flip(errors, decisions) == pytest.approx((-1.7, -1.9, -1.8))
    assert pd_inplace.captured_flip(errors[::-1], decisions[::-1]) == pytest.approx((-1.7, -1.9, -1.8))


def test_captured_flip_swapped_or_missing_raises():
    errors = [-1.4, -1.7, -1.9, -2.2, -2.5]
    with pytest.raises(MeasureError):
        pd_inplace.captured_flip(errors, [1, 1, 0, 0, 0])
    with pytest.raises(MeasureError):
        pd_inplace.captured_flip(errors, [0, 0, 0, 0, 0])
    with pytest.raises(MeasureError):
        pd_inplace.captured_flip(errors, [0, 1, 0, 1, 1])
    with pytest.raises(MeasureError):
        pd_inplace.captured_flip(errors[:-1], [0, 0, 1, 1, 1])


def test_split_core_gives_ck_pd_its_own_buffer():
    core = (pd_inplace.ROOT / "cells" / "lq_core.sp").read_text()
    text = pd_inplace.split_core(core)
    assert "XINB ck_pad_b xb1 ck_pd " in text
    assert ".subckt lq_core_split ck_pad ck_pad_b " in text
    with pytest.raises(MeasureError):
        pd_inplace.split_core(core.replace("XIN ck_pad ck_m ck_pd", "XIN ck_pad ck_pd ck_m"))
