"""Unit tests of benches/handover.py's table, plan, testbench reading and quarters."""
import numpy as np
import pytest

from benches import handover
from model.measure import MeasureError
from tests import synth

PS = 1e-12
VDD = 0.7
PER = 1 / handover.FIN


def linear_delay(d0=30 * PS, coarse=15 * PS, fine=0.5 * PS):
    return {(c, f): d0 + c * coarse + f * fine for c in handover.TABLE_COARSE for f in handover.TABLE_FINE}


# ---------------------------------------------------------------- tables

def test_fine_table_is_straight_between_points():
    row = handover.fine_table({0: 10.0, 21: 31.0, 42: 40.0, 63: 61.0})
    assert row[0] == 10.0 and row[63] == 61.0
    assert row[10] == pytest.approx(20.0)
    assert row[31] == pytest.approx(31.0 + 9.0 * 10 / 21)


@pytest.mark.parametrize("points", [{0: 1.0, 32: 2.0}, {0: 2.0, 63: 1.0}, {0: 1.0, 30: 1.0, 63: 2.0}])
def test_fine_table_refuses_short_or_falling_points(points):
    with pytest.raises(MeasureError):
        handover.fine_table(points)


def test_line_table_continues_the_last_coarse_step():
    table = handover.line_table(linear_delay())
    assert len(table) == 512
    assert table[2 * 64 + 10] == pytest.approx(30 * PS + 2 * 15 * PS + 10 * 0.5 * PS)
    assert table[6 * 64 + 5] == pytest.approx(30 * PS + 6 * 15 * PS + 5 * 0.5 * PS)


def test_table_text_in_femtoseconds():
    text = handover.table_text([62.5 * PS] * 512)
    assert text.splitlines()[0] == f"{62500:08x}"
    with pytest.raises(MeasureError):
        handover.table_text([1.0] * 511)


def test_equal_code_known_answer():
    table = handover.line_table(linear_delay())
    # C2 f0 = 60 ps equals C1 f30 (45 + 15 ps) with 30 fine steps a coarse step
    assert handover.equal_code(table, 1, table[2 * 64]) == pytest.approx(30.0)
    assert handover.equal_code(table, 1, 200 * PS) is None


def test_case_plan_both_directions():
    table = handover.line_table(linear_delay())
    down = handover.case_plan(table, 1, "dn")
    assert down["start"] == (2, 1) and down["ref"] == (2, 0) and down["to"] == 1
    assert down["t0"] == pytest.approx(4 * (60 * PS + 0.25 * PS))
    assert down["t1"] == pytest.approx(4 * (60 * PS - 0.25 * PS))
    up = handover.case_plan(table, 1, "up")
    assert up["start"] == (1, 62) and up["ref"] == (1, 63) and up["to"] == 2
    assert up["t1"] > 4 * table[1 * 64 + 63] > up["t0"]


# ---------------------------------------------------------------- testbench lines

def tb_text(rows):
    body = [f"rise {i} c {m[0]} f {m[1]} sc {s[0]} sf {s[1]} lock {lk} oe {oe}"
            for i, (m, s, lk, oe) in enumerate(rows)]
    return "\n".join(["drift"] + body + ["done"])


def test_read_tb_and_landing():
    rows = [((2, 0), (2, 0), 1, 1), ((1, 43), (2, 0), 1, 1), ((1, 27), (2, 0), 1, 1),
            ((1, 28), (1, 28), 1, 1), ((1, 27), (1, 27), 1, 1), ((1, 28), (1, 28), 1, 1)]
    read = handover.read_tb(tb_text(rows))
    at, codes = handover.landing(read, 2, (2, 0))
    assert at == 1
    assert codes == [(1, 28), (1, 27)]


def test_landing_refuses_a_loss_of_lock_or_no_hand_over():
    fell = handover.read_tb(tb_text([((2, 0), (2, 0), 1, 1), ((1, 43), (1, 43), 0, 0)]))
    with pytest.raises(MeasureError):
        handover.landing(fell, 2, (2, 0))
    stayed = handover.read_tb(tb_text([((2, 0), (2, 0), 1, 1), ((2, 1), (2, 1), 1, 1)]))
    with pytest.raises(MeasureError):
        handover.landing(stayed, 2, (2, 0))


@pytest.mark.parametrize("text", ["drift\nrise 0 c 1 f 2 sc 1 f 2 lock 1 oe 1\ndone",
                                  "drift\nrise 0 c 1 f 2 sc 1 sf 2 lock 1 oe 1",
                                  "rise 0 c 1 f 2 sc 1 sf 2 lock 1 oe 1\ndone",
                                  "drift\nrise 1 c 1 f 2 sc 1 sf 2 lock 1 oe 1\ndone",
                                  "drift\ndone"])
def test_read_tb_refuses_garbled_output(text):
    with pytest.raises(MeasureError):
        handover.read_tb(text)


# ---------------------------------------------------------------- quarters

def outputs(codes, quarter_ps, fall_extra_ps=0.0):
    """ck_s from 0.3 periods, out0 20 ps after each input edge, out90 the code's quarter later."""
    count = len(codes) * handover.HOLD_PERIODS + 1
    ins, o0, o90 = [], [], []
    for k in range(count):
        for half in (0, 1):
            at = (k + 0.3 + 0.5 * half) * PER
            j = min(int(at // (handover.HOLD_PERIODS * PER)), len(codes) - 1)
            q = quarter_ps[codes[j]] + (fall_extra_ps if half else 0.0)
            ins.append(at)
            o0.append(at + 20 * PS)
            o90.append(at + 20 * PS + q * PS)
    points = set(np.linspace(0, (count + 1) * PER, 20))
    for at in ins + o0 + o90:
        points |= {at - 2 * PS, at + 2 * PS}
    t = np.array(sorted(points))
    return t, synth.wave(t, ins), synth.wave(t, o0), synth.wave(t, o90)


def test_quarters_known_answer_and_edges_kept_apart():
    codes = [(1, 0), (1, 43)]
    t, ck_s, out0, out90 = outputs(codes, {(1, 0): 62.0, (1, 43): 70.5}, fall_extra_ps=-3.0)
    q = handover.quarters(t, ck_s, out0, out90, VDD / 2, codes)
    assert q[(1, 0)][0] == pytest.approx(62.0 * PS, abs=0.05 * PS)
    assert q[(1, 0)][1] == pytest.approx(59.0 * PS, abs=0.05 * PS)
    assert q[(1, 43)][0] == pytest.approx(70.5 * PS, abs=0.05 * PS)


def test_quarters_refuse_a_missing_output():
    codes = [(1, 0)]
    t, ck_s, out0, _ = outputs(codes, {(1, 0): 62.0})
    with pytest.raises(MeasureError):
        handover.quarters(t, ck_s, out0, np.zeros(len(t)), VDD / 2, codes)


def test_worst_in_both_orders():
    assert handover.worst({"a": 2.0, "b": -3.0}) == (-3.0, "b")
    assert handover.worst({"b": -3.0, "a": 2.0}) == (-3.0, "b")
    assert handover.worst({"a": 4.0, "b": -3.0}) == (4.0, "a")
    with pytest.raises(MeasureError):
        handover.worst({})


def test_edge_errors_take_the_rising_quarter_at_the_reference():
    quarter = {(1, 63): (62.0 * PS, 58.0 * PS), (2, 29): (62.5 * PS, 61.0 * PS)}
    rise = handover.edge_errors(quarter, (1, 63), [(2, 29)], 0)
    fall = handover.edge_errors(quarter, (1, 63), [(1, 63), (2, 29)], 1)
    assert rise[(2, 29)] == pytest.approx(0.5 * PS)
    assert fall[(1, 63)] == pytest.approx(-4.0 * PS)
    assert fall[(2, 29)] == pytest.approx(-1.0 * PS)


def test_timed_edge_skips_an_edge_still_in_the_segment_when_the_bus_moves():
    ins = [(50 + 125 * k) * PS for k in range(6)]
    outs = [at + 140 * PS for at in ins]
    t = np.array(sorted({0.0, 1000 * PS} | {at + d for at in ins + outs for d in (-2 * PS, 2 * PS)}))
    ck_s, out = synth.wave(t, ins), synth.wave(t, outs)
    # the bus moves at 500 ps: the fall at 425 ps would still be in the segment, so 175 ps is timed
    t_in, (t_out,) = handover.timed_edge(t, ck_s, (out,), VDD / 2, "fall", 0.0, 500 * PS)
    assert t_in == pytest.approx(175 * PS, abs=0.1 * PS)
    assert t_out - t_in == pytest.approx(140 * PS, abs=0.1 * PS)
    t_in, _ = handover.timed_edge(t, ck_s, (out,), VDD / 2, "rise", 0.0, 500 * PS)
    assert t_in == pytest.approx(300 * PS, abs=0.1 * PS)
    with pytest.raises(MeasureError):
        handover.timed_edge(t, ck_s, (out,), VDD / 2, "fall", 0.0, 300 * PS)
