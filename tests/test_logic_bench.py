"""Unit tests of model/logic_bench.py's judging of closed-loop records and its reset-log reader."""
import json
from pathlib import Path

import pytest

from model import logic_bench as lb

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"


def record(name):
    return json.loads((CASES / name).read_text())


def judged(fn, *args):
    """(failures, {check name: passed}) of one judging function."""
    judge = lb.Judge(44)
    seen = {}
    original = judge.check

    def check(name, ok, detail=""):
        seen[name] = bool(ok)
        original(name, ok, detail)

    judge.check = check
    fn(judge, *args)
    return judge.failures, seen


# reset log
def test_reset_log_known_answer():
    assert lb.parse_reset_log((CASES / "logic_reset_good.txt").read_text()) == (336, 0)


@pytest.mark.parametrize("name", ["logic_reset_missing.txt", "logic_reset_garbled.txt",
                                  "logic_reset_twice.txt"])
def test_reset_log_bad_input_fails(name):
    with pytest.raises(lb.BenchError):
        lb.parse_reset_log((CASES / name).read_text())


def test_reset_log_counts_unknown_bits():
    text = (CASES / "logic_reset_good.txt").read_text().replace("unknown_outputs = 0", "unknown_outputs = 12")
    assert lb.parse_reset_log(text) == (336, 12)


# lock runs
def test_lock_good_passes_every_check():
    failures, seen = judged(lb.judge_lock, record("logic_lock_good.json"), "lock")
    assert failures == 0
    assert seen["lock: SEARCH's first step is 16"]
    assert seen["lock: lock within 60 ns of reset release and held"]


def test_lock_first_step_of_8_fails():
    failures, seen = judged(lb.judge_lock, record("logic_lock_step8.json"), "lock")
    assert failures == 1 and not seen["lock: SEARCH's first step is 16"]


def test_lock_leaving_the_window_fails():
    failures, seen = judged(lb.judge_lock, record("logic_lock_window.json"), "lock")
    assert not seen["lock: coarse code within +-1 of the measured one"]
    assert failures == 1


def test_lock_index_known_answer():
    rows = [[0, 1, 0, 0, 0, lock, 0] for lock in (0, 1, 0, 1, 1, 1)]
    assert lb.lock_index(rows) == 3
    rows[-1][5] = 0
    assert lb.lock_index(rows) is None


def test_lock_late_fails():
    rec = record("logic_lock_good.json")
    rec["t_release_ps"] = -40e3          # the same lock 40 ns later after the release
    failures, seen = judged(lb.judge_lock, rec, "lock")
    assert not seen["lock: lock within 60 ns of reset release and held"]


def test_quarter_worst_in_both_orders():
    a = {"quarter": [[10, 3.0], [20, -6.0], [30, 1.0]]}
    b = {"quarter": [[10, -6.0], [20, 3.0], [30, 1.0]]}
    assert lb.quarter_after(a, 0) == (6.0, 3)
    assert lb.quarter_after(b, 0) == (6.0, 3)
    assert lb.quarter_after(b, 15) == (3.0, 2)


def test_lock_quarter_over_limit_fails():
    rec = record("logic_lock_good.json")
    rec["quarter"][-1][1] = -5.5
    failures, seen = judged(lb.judge_lock, rec, "lock")
    assert failures == 1 and not seen["lock: quarter error within 5 ps from lock on"]


# reference stops
def test_refstop_clean_passes():
    failures, seen = judged(lb.judge_refstop, record("logic_refstop_clean.json"), "low")
    assert failures == 0
    assert seen["refstop_low: relock within 60 ns of the return"]


@pytest.mark.parametrize("name", ["logic_refstop_moved.json", "logic_refstop_edge.json"])
def test_refstop_bus_move_during_the_stop_fails(name):
    failures, seen = judged(lb.judge_refstop, record(name), "low")
    assert failures == 1 and not seen["refstop_low: no bus change during the stop"]


def test_refstop_step_on_a_blanked_decision_fails():
    rec = record("logic_refstop_clean.json")
    first = next(n for n, r in enumerate(rec["rows"]) if r[0] >= 150000)
    rec["rows"][first + 1][2] = 23
    failures, seen = judged(lb.judge_refstop, rec, "low")
    assert not seen["refstop_low: no step on the 3 blanked decisions after the return"]


def test_refstop_without_a_stop_fails():
    rec = record("logic_refstop_clean.json")
    rec["ref_edges"] = [[k * 250.0, k % 2] for k in range(900)]
    failures, _ = judged(lb.judge_refstop, rec, "low")
    assert failures == 1


# cases and fit
def test_cases_unserved_input_beyond_the_shortest_line():
    fit = lb.closure.lq_model.load_fit(CASES / "model_fit_tt.json")
    scenarios, unserved, beyond = lb.cases(fit)
    shortest = lb.closure.lq_model.line_delay(fit, 0, 0)
    assert 1e12 / unserved < shortest
    assert len({s["name"] for s in scenarios}) == len(scenarios)


def test_cases_reacquire_step_beyond_the_window():
    # the 4.0 GHz lock holds C1 on this fit (C1 f0 <= 250 ps < C2 f0); the window's longest line
    # is C2 f63, and the step lies 10 % beyond it
    fit = lb.closure.lq_model.load_fit(CASES / "model_fit_tt.json")
    line = lb.closure.lq_model.line_delay
    assert line(fit, 1, 0) <= 250.0 < line(fit, 3, 0)
    _, _, beyond = lb.cases(fit)
    assert abs(1e12 / beyond - 1.1 * line(fit, 3, 63)) < 1e-6
    assert 1e12 / beyond > line(fit, 3, 63)
