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


# hand-over cases
CK = 2000


def handover_record():
    """Locked at 500 MHz, K written at 80 ns: a hand-over down C1 f0 -> C0 f29 at row 100 and
    one up C0 f63 -> C1 f34 at row 200, each searched in 10 rises with the slave held."""
    masters = [(1, (k + 1) % 2) for k in range(100)]
    masters += [(0, f) for f in (29, 29, 45, 45, 37, 37, 41, 41, 39, 39)]
    masters += [(0, 40 - k % 2) for k in range(88)] + [(0, 63)] * 2
    masters += [(1, f) for f in (34, 34, 18, 18, 26, 26, 22, 22, 24, 24)]
    masters += [(1, 23 + k % 2) for k in range(40)]
    slave = list(masters)
    slave[100:110] = [(1, 0)] * 10
    slave[200:210] = [(0, 63)] * 10
    rows = []
    for n, ((c, f), (cs, fs)) in enumerate(zip(masters, slave)):
        rows.append([2000 + n * CK, (1 << c) - 1, f, 0, 1, 1, 0, (1 << cs) - 1, fs])
    quarter = [[r[0] + 50, 0.5 if k % 2 else -0.5] for k, r in enumerate(rows)]
    transits = [[r[0] + 300 + 500 * e, e, 70.0 + 0.5 * e] for r in rows for e in (1, 0)]
    return {"name": "handover_k30", "rows": rows, "quarter": quarter, "slave_transits": transits}


def handover_judged(rec):
    fit = lb.closure.lq_model.load_fit(CASES / "model_fit_tt.json")
    return judged(lb.judge_handover, rec, fit, 30)


def test_slave_apart_known_answer():
    rows = handover_record()["rows"]
    assert lb.slave_apart(rows) == ([(100, 110), (200, 210)], 0)


def test_slave_apart_without_a_hand_over_is_stray():
    rows = handover_record()["rows"]
    rows[50][8] = 7                    # slave off the masters for one rise, no coarse move
    rows[205][8] = 62                  # slave moves inside a search
    searches, stray = lb.slave_apart(rows)
    assert searches == [(100, 110)] and stray == 1 + 10


def test_slave_apart_search_too_long_is_stray():
    rows = handover_record()["rows"]
    for r in rows[110:112]:
        r[7], r[8] = 1, 0              # slave held two rises past the size-1 step
    searches, stray = lb.slave_apart(rows)
    assert searches == [(200, 210)] and stray == 12


def test_transit_move_in_both_orders():
    a = {"slave_transits": [[10, 1, 70.0], [20, 0, 71.0], [30, 1, 70.3], [40, 0, 71.0]]}
    b = {"slave_transits": [[10, 1, 70.3], [20, 0, 71.0], [30, 1, 70.0], [40, 0, 71.0]]}
    assert lb.transit_move(a, 0, 50) == (pytest.approx(0.3), 4)
    assert lb.transit_move(b, 0, 50) == (pytest.approx(0.3), 4)
    assert lb.transit_move(a, 15, 25) == (0.0, 1)


def test_handover_good_passes_every_check():
    failures, seen = handover_judged(handover_record())
    assert failures == 0
    assert seen["handover_k30: a hand-over down and one up in the drift"]
    assert seen["handover_k30 down at 202.0 ns: slave lands within 1 fine step of the masters' settled code"]
    assert seen["handover_k30 up at 402.0 ns: out90 held through the search"]


def test_handover_masters_settle_away_from_the_slave_fails():
    rec = handover_record()
    for r in rec["rows"][111:125]:
        r[2] = r[8] = 43 + r[2] % 2    # both buses move 3 steps right after the search
    failures, seen = handover_judged(rec)
    assert failures == 1
    assert not seen["handover_k30 down at 202.0 ns: slave lands within 1 fine step of the masters' settled code"]


@pytest.mark.parametrize("row", [101, 109])
def test_handover_slave_moving_in_the_search_fails(row):
    rec = handover_record()
    t = rec["rows"][row][0]
    for tr in rec["slave_transits"]:
        if t < tr[0] < t + CK and tr[1] == 1:
            tr[2] += 0.3
    failures, seen = handover_judged(rec)
    assert failures == 1 and not seen["handover_k30 down at 202.0 ns: out90 held through the search"]


def test_handover_quarter_lock_and_missing_transits_fail():
    rec = handover_record()
    rec["quarter"][150][1] = -5.5
    rec["rows"][160][5] = 0
    del rec["slave_transits"]
    failures, seen = handover_judged(rec)
    assert not seen["handover_k30: quarter error within 5 ps through and after the hand-overs"]
    assert not seen["handover_k30: lock and oe held through the drift"]
    assert not seen["handover_k30 down at 202.0 ns: out90 held through the search"]
    assert failures == 4


def test_handover_without_the_up_hand_over_fails():
    rec = handover_record()
    rec["rows"] = rec["rows"][:190]
    failures, seen = handover_judged(rec)
    assert failures == 1 and not seen["handover_k30: a hand-over down and one up in the drift"]


def test_handover_k_right_is_not_the_case_it_claims():
    rec = handover_record()
    for r in rec["rows"][100:102]:
        r[2] = 40                      # the first code lands at equal delay
    failures, seen = handover_judged(rec)
    assert not seen["handover_k30 down at 202.0 ns: K wrong, the masters' first code 8 or more fine steps from equal delay"]
