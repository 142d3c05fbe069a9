"""Unit tests of benches/seg_step.py's pulse reading and verdict."""
import numpy as np
import pytest

from benches import seg_step
from model.measure import MeasureError
from tests import synth

PS = 1e-12
NS = 1e-9
T = 1 / seg_step.FIN
VDD = 0.7


def run_of(high_ps, count, runt=None):
    """Toggles of a clock from 100 ps with high_ps high times, one pulse of the given (index, width)
    pair, and time points at every ramp corner."""
    toggles = []
    for k in range(count):
        toggles += [100 * PS + k * T, 100 * PS + k * T + high_ps * PS]
    if runt:
        index, width = runt
        toggles[index + 1] = toggles[index] + width * PS
    points = {0.0, (count + 1) * T}
    for at in toggles:
        points |= {at - 2 * PS, at + 2 * PS}
    t = np.array(sorted(points))
    return t, synth.wave(t, toggles, 0.0, VDD)


def test_least_pulses_known_answer():
    t, v = run_of(110, 12)
    high, low, count = seg_step.least_pulses(t, v, VDD, 0.0)
    assert high == pytest.approx(110 * PS, abs=0.01 * PS)
    assert low == pytest.approx(T - 110 * PS, abs=0.01 * PS)
    assert count == 23


@pytest.mark.parametrize("index, width", [(6, 98), (7, 97)])
def test_least_pulses_finds_a_short_high_or_low_time(index, width):
    t, v = run_of(110, 12, (index, width))
    high, low, _ = seg_step.least_pulses(t, v, VDD, 0.0)
    short, other = (high, low) if index % 2 == 0 else (low, high)
    assert short == pytest.approx(width * PS, abs=0.01 * PS)
    assert other > 100 * PS


def test_least_pulses_count_from_t_from():
    t, v = run_of(110, 12, (2, 40))
    assert seg_step.least_pulses(t, v, VDD, 0.0)[0] == pytest.approx(40 * PS, abs=0.01 * PS)
    assert seg_step.least_pulses(t, v, VDD, 2 * T)[0] == pytest.approx(110 * PS, abs=0.01 * PS)


def test_least_pulses_refuse_a_short_or_flat_run():
    t, v = run_of(110, 3)
    with pytest.raises(MeasureError, match="complete pulses"):
        seg_step.least_pulses(t, v, VDD, 0.0)
    with pytest.raises(MeasureError):
        seg_step.least_pulses(np.linspace(0, 2 * NS, 50), np.zeros(50), VDD, 0.0)


def test_judge_takes_the_least_over_cases_in_both_orders():
    cases = seg_step.CASES
    a, b = (110.6 * PS, 98.1 * PS, 10), (99.9 * PS, 111.0 * PS, 10)
    for results in ([a, b], [b, a]):
        lines, least = seg_step.judge(results, cases)
        assert least == pytest.approx(98.1)
        assert f"{cases[0][0]}_least_high_ps = {results[0][0] * 1e12:.3f}" in lines
    assert seg_step.judge([(100.0 * PS, 113.0 * PS, 10), (101.0 * PS, 112.0 * PS, 10)], cases)[1] >= seg_step.LIMIT_PS
    with pytest.raises(MeasureError):
        seg_step.judge([a], cases)


def test_deck_sets_the_change_before_its_end():
    text = seg_step.deck_text((0, 63), (1, 20), 40e-12)
    lines = text.splitlines()
    assert lines[0].startswith("* seg_step")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert lines[-1] == ".end"
    assert lines[-3] == ".param cold=0 fold=63 cnew=1 fnew=20"
    assert lines[-2] == ".param tbus={4.25*per+4.0000e-11}"


def test_least_pulses_refuse_a_garbled_run():
    t, v = run_of(110, 12)
    v[20] = np.nan
    with pytest.raises(MeasureError):
        seg_step.least_pulses(t, v, VDD, 0.0)
    t, v = run_of(110, 12)
    with pytest.raises(MeasureError):
        seg_step.least_pulses(t[::-1].copy(), v, VDD, 0.0)
