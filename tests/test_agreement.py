"""Unit tests of model/agreement.py: the model's step response against the transistor run's."""
import re
from pathlib import Path

import numpy as np
import pytest

from model import agreement

T_STEP = 30.0
CYCLE = 2.0


def run(first_ns=2.3, every_ns=4.0, per_fix_ps=1.8, jump_ps=-12.9):
    """A loop after a frequency step at T_STEP: the error jumps, then each correction (every
    `every_ns` from `first_ns` after the step) moves it up by per_fix_ps, landing 1 ns later."""
    ck = np.arange(0.0, 50.0, 2.0) + 0.9
    fixes = T_STEP + first_ns + every_ns * np.arange(5)
    pos = np.array([22 + np.count_nonzero(fixes <= t + 1e-9) for t in ck])
    # code changes only at ck_div rises: move the fixes onto the rises
    fixes_on_rises = [ck[np.flatnonzero(np.diff(pos) != 0)[k] + 1] for k in range(3)]
    te = np.arange(0.1, 50.0, 0.25)
    landed = np.array([np.count_nonzero(np.asarray(fixes_on_rises) + 1.0 <= t) for t in te])
    e = np.where(te > T_STEP, jump_ps, 0.0) - 2.4 + per_fix_ps * landed
    return te, e, ck, pos


def test_same_response_gives_zero():
    r = run()
    worst, delay, slew, _ = agreement.step_error_pct(r, r, T_STEP, CYCLE)
    assert worst == pytest.approx(0.0) and delay == 0 and slew == pytest.approx(0.0)


def test_known_slew_and_delay():
    tr = run()
    d, s = agreement.response(*tr, T_STEP, CYCLE)
    assert d == pytest.approx(32.9 - T_STEP)           # first ck_div rise after 32.3 ns
    assert s == pytest.approx(3 * 1.8 / 8.0)           # three landed steps over 8 ns


def test_slower_or_faster_model_reads_the_worse_in_either_order():
    tr = run()
    slow = run(per_fix_ps=1.8 * 0.7)
    fast = run(per_fix_ps=1.8 * 1.3)
    for model in (slow, fast):
        worst, delay, slew, _ = agreement.step_error_pct(tr, model, T_STEP, CYCLE)
        assert worst == pytest.approx(30.0, abs=0.5) and delay == 0
    late = run(first_ns=4.3)
    worst, delay, slew, _ = agreement.step_error_pct(tr, late, T_STEP, CYCLE)
    assert delay == pytest.approx((34.9 - 32.9) / 2.9 * 100) and worst == delay


def test_swapped_sign_is_far_off():
    tr = run()
    wrong = run(per_fix_ps=-1.8)
    assert agreement.step_error_pct(tr, wrong, T_STEP, CYCLE)[0] == pytest.approx(200.0, abs=1)


def test_too_few_corrections_or_garbled_series_fail():
    te, e, ck, pos = run()
    with pytest.raises(agreement.AgreementError):
        agreement.response(te, e, ck, np.full_like(pos, 22), T_STEP, CYCLE)
    with pytest.raises(agreement.AgreementError):
        agreement.response(te[::-1], e, ck, pos, T_STEP, CYCLE)
    with pytest.raises(agreement.AgreementError):
        agreement.response(te, e[:-1], ck, pos, T_STEP, CYCLE)
    bad = e.copy()
    bad[3] = np.nan
    with pytest.raises(agreement.AgreementError):
        agreement.response(te, bad, ck, pos, T_STEP, CYCLE)


def test_a_pattern_inside_each_cycle_averages_out():
    # a 2 ps saw repeating every ck_div cycle leaves the slew as it was
    te, e, ck, pos = run()
    saw = 2.0 * (np.mod(te - 0.9, CYCLE) / CYCLE)
    d0, s0 = agreement.response(te, e, ck, pos, T_STEP, CYCLE)
    d1, s1 = agreement.response(te, e + saw, ck, pos, T_STEP, CYCLE)
    assert d1 == d0 and s1 == pytest.approx(s0, abs=0.02)


# ---------------------------------------------------------------- a transistor run's response

CASES = Path(__file__).resolve().parent / "cases"
# the run's own printout: agreement_delay_ns and agreement_slew_ps_per_ns of the transistors
KNOWN_DELAY_NS = 1.985
KNOWN_SLEW = 0.5080


def transistor_case():
    """The committed tt transistor run (tests/cases/agreement_tr_tt_*.csv): the response, the
    step time and the ck_div cycle from its header."""
    head = (CASES / "agreement_tr_tt_error.csv").read_text().splitlines()[1]
    t_step, cycle = (float(x) for x in re.findall(r"= (\S+?),? ", head + " "))
    te, e = agreement.read_columns(CASES / "agreement_tr_tt_error.csv", ["time_ns", "m4_minus_ck_pd_ps"])
    tc, coarse, fine = agreement.read_columns(CASES / "agreement_tr_tt_code.csv", ["time_ns", "coarse", "fine"])
    return (te, e, tc, coarse * 44 + fine), t_step, cycle


def late(response, t_step, cycle):
    """The same response with every sample after the step one ck_div cycle later."""
    te, e, tc, pos = response
    return (np.where(te > t_step, te + cycle, te), e, np.where(tc > t_step, tc + cycle, tc), pos)


def half_fine_slope(response, t_step, cycle, landing=1.0):
    """The same response with each code change after the step moving the error by half as much:
    the run's step in error (the mean over the cycle after each change lands less the mean over
    the cycle before) is halved for every code landed since the step."""
    te, e, tc, pos = response
    moved = [k for k in range(1, len(tc)) if pos[k] != pos[k - 1] and tc[k] > t_step]
    steps = []
    for k in moved:
        t = tc[k] + landing
        after = e[(te >= t) & (te < t + cycle)].mean()
        before = e[(te >= t - cycle) & (te < t)].mean()
        steps.append((after - before) / (pos[k] - pos[k - 1]))
    slope = float(np.mean(steps))
    landed = np.array([pos[np.searchsorted(tc, t - landing, side="right") - 1] for t in te])
    base = pos[np.searchsorted(tc, t_step, side="right") - 1]
    return (te, np.where(te > t_step, e - 0.5 * slope * (landed - base), e), tc, pos), slope


def test_transistor_run_against_itself():
    tr, t_step, cycle = transistor_case()
    worst, delay, slew, (d_tr, s_tr, _, _) = agreement.step_error_pct(tr, tr, t_step, cycle)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert KNOWN_DELAY_NS - 0.01 < d_tr < KNOWN_DELAY_NS + 0.01
    assert s_tr == pytest.approx(KNOWN_SLEW, rel=0.01)


def test_model_one_decision_cycle_late_is_far_off_in_both_orders():
    tr, t_step, cycle = transistor_case()
    slow = late(tr, t_step, cycle)
    worst, delay, slew, _ = agreement.step_error_pct(tr, slow, t_step, cycle)
    assert worst > 20 and delay == pytest.approx(cycle / KNOWN_DELAY_NS * 100, rel=0.01)
    assert slew == pytest.approx(0.0, abs=1e-9)
    assert agreement.step_error_pct(slow, tr, t_step, cycle)[0] > 20


def test_model_with_half_the_fine_slope_is_far_off_in_both_orders():
    tr, t_step, cycle = transistor_case()
    half, slope = half_fine_slope(tr, t_step, cycle)
    assert 1.0 < abs(slope) < 3.0
    worst, delay, slew, _ = agreement.step_error_pct(tr, half, t_step, cycle)
    assert worst > 20 and delay == 0 and 35 < slew < 65
    assert agreement.step_error_pct(half, tr, t_step, cycle)[0] > 20


def test_missing_or_garbled_case_fails(tmp_path):
    with pytest.raises(agreement.AgreementError):
        agreement.read_columns(tmp_path / "none.csv", ["time_ns"])
    with pytest.raises(agreement.AgreementError):
        agreement.read_columns(CASES / "agreement_tr_tt_code_garbled.csv", ["time_ns", "coarse", "fine"])
    with pytest.raises(agreement.AgreementError):
        agreement.read_columns(CASES / "agreement_tr_tt_error.csv", ["time_ns", "m4_minus_ck_pd"])
