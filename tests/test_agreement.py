"""Unit tests of model/agreement.py: the model's step response against the transistor run's."""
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
