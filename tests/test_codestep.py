"""Unit tests of benches/codestep.py's pulse measurement, log check, early stop and run analysis."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import codestep as cs
from model import measure
from model.measure import MeasureError
from tests import synth

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9
T = 1 / cs.FIN
VDD = 0.7
RAMP = 4 * PS


def wave(t, toggles, start=0.0):
    """Level 0/vdd from start, flipping at each time in toggles (vdd/2 crossing mid-ramp)."""
    return synth.wave(t, toggles, start, VDD, RAMP)


def axis(toggle_lists, stop):
    """Time points at every ramp corner of every wave, so linear interpolation is exact."""
    points = {0.0, stop}
    for toggles in toggle_lists:
        for at in toggles:
            points |= {at - RAMP / 2, at + RAMP / 2}
    return np.array(sorted(p for p in points if 0 <= p <= stop))


def clock(first, high, count, period=T):
    toggles = []
    for k in range(count):
        toggles += [first + k * period, first + k * period + high]
    return toggles


# ---------------------------------------------------------------- pulses

def test_pulses_known_high_and_low_times():
    toggles = clock(100 * PS, 110 * PS, 20)
    t = axis([toggles], 5 * NS)
    rows = cs.pulses(t, wave(t, toggles), VDD / 2)
    widths = (rows[:, 1] - rows[:, 0]) / PS
    high = rows[:, 2] == 1
    assert len(rows) == 39
    assert high[0] and not high[1]
    assert np.allclose(widths[high], 110.0, atol=0.01)
    assert np.allclose(widths[~high], T / PS - 110.0, atol=0.01)


def test_pulses_leave_out_the_incomplete_first_and_last():
    toggles = clock(100 * PS, 110 * PS, 3)
    t = axis([toggles], 1 * NS)
    rows = cs.pulses(t, wave(t, toggles), VDD / 2)
    assert len(rows) == 5
    assert rows[0, 0] == pytest.approx(100 * PS, abs=0.01 * PS)
    assert rows[-1, 1] == pytest.approx(100 * PS + 2 * T + 110 * PS, abs=0.01 * PS)


def test_pulses_drop_the_stretch_held_by_oe_but_keep_a_runt_inside_it():
    toggles = clock(100 * PS, 110 * PS, 4) + [2 * NS, 2 * NS + 30 * PS] + clock(3 * NS, 110 * PS, 4)
    oe = [0.95 * NS, 2.9 * NS]
    t = axis([toggles, oe], 5 * NS)
    holds = cs.low_stretches(t, wave(t, oe, start=VDD), VDD / 2)
    assert len(holds) == 1 and holds[0][0] == pytest.approx(0.95 * NS, abs=0.01 * PS)
    rows = cs.pulses(t, wave(t, toggles), VDD / 2, holds, T)
    widths = (rows[:, 1] - rows[:, 0]) / PS
    assert np.isclose(widths, 30.0, atol=0.01).sum() == 1
    assert widths.max() < T / PS
    assert len(cs.pulses(t, wave(t, toggles), VDD / 2)) == len(rows) + 2


def test_pulses_need_a_period_with_holds_and_two_crossings():
    t = np.linspace(0, 1 * NS, 101)
    with pytest.raises(MeasureError):
        cs.pulses(t, np.zeros(101), VDD / 2)
    toggles = clock(100 * PS, 110 * PS, 3)
    t = axis([toggles], 1 * NS)
    with pytest.raises(MeasureError):
        cs.pulses(t, wave(t, toggles), VDD / 2, [(0.0, 0.1 * NS)], None)


def test_least_pulse_in_both_orders():
    short = np.array([[1 * NS, 1 * NS + 112 * PS, 1], [2 * NS, 2 * NS + 99 * PS, 0]])
    long = np.array([[1 * NS, 1 * NS + 101 * PS, 1], [2 * NS, 2 * NS + 130 * PS, 0]])
    for order in (("out0", "out90"), ("out90", "out0")):
        rows = {"out0": long, "out90": short}
        width, name, start, high = cs.least_pulse({k: rows[k] for k in order})
        assert width == pytest.approx(99 * PS)
        assert (name, start, high) == ("out90", 2 * NS, False)


def test_least_pulse_within_one_output_in_both_orders():
    rows = np.array([[1 * NS, 1 * NS + 105 * PS, 1], [2 * NS, 2 * NS + 95 * PS, 1]])
    for order in (rows, rows[::-1]):
        assert cs.least_pulse({"out0": order})[0] == pytest.approx(95 * PS)


def test_least_pulse_refuses_no_pulses():
    with pytest.raises(MeasureError):
        cs.least_pulse({"out0": np.zeros((0, 3))})
    with pytest.raises(MeasureError):
        cs.least_pulse({})


# ---------------------------------------------------------------- logs

def test_log_of_a_finished_run_passes():
    cs.check_log((CASES / "codestep_log_good.txt").read_text())


@pytest.mark.parametrize("name", ["codestep_log_error.txt", "codestep_log_meas_failed.txt"])
def test_log_with_an_error_or_a_failed_measure_fails(name):
    with pytest.raises(MeasureError):
        cs.check_log((CASES / name).read_text())


def test_failed_measure_alone_fails():
    text = (CASES / "codestep_log_good.txt").read_text() + " meas tran t_end_check find v(ck_pad) at=9n failed!\n"
    with pytest.raises(MeasureError, match="measure failed"):
        cs.check_log(text)


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        cs.check_log("")


def test_paused_log_passes_with_its_pauses_only():
    text = (CASES / "codestep_log_paused.txt").read_text()
    cs.check_log(text, pauses=2)
    for pauses in (0, 1, 3):
        with pytest.raises(MeasureError, match="expected"):
            cs.check_log(text, pauses=pauses)
    with pytest.raises(MeasureError, match="finished transient"):
        cs.check_log(text, pauses=2, finished=False)


def test_log_ended_at_its_pause_needs_the_end_check():
    text = (CASES / "codestep_log_ended_at_pause.txt").read_text()
    cs.check_log(text, pauses=2, finished=False)
    with pytest.raises(MeasureError, match="data rows"):
        cs.check_log(text, pauses=2)
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("t_end_check"))
    with pytest.raises(MeasureError, match="t_end_check"):
        cs.check_log(cut, pauses=2, finished=False)


def test_log_ended_at_its_pause_with_an_error_or_a_failed_measure_fails():
    text = (CASES / "codestep_log_ended_at_pause.txt").read_text()
    with pytest.raises(MeasureError, match="ngspice failed"):
        cs.check_log(text + "Error: no such vector nosuch\n", pauses=2, finished=False)
    with pytest.raises(MeasureError, match="measure failed"):
        cs.check_log(text + " meas tran t_end_check find v(a) at=9n failed!\n", pauses=2, finished=False)
    with pytest.raises(MeasureError):
        cs.check_log("", finished=False)


# ---------------------------------------------------------------- the early stop

LOW, HIGH = 0.004 * VDD, 0.996 * VDD

# lock code, the slave's hand-over codes at each boundary and loadable codes as at tt, ss and ff
# (lock positions 59.4; 19; 97 and 106)
PLANS = [((1, 16), {0: (44, 19), 1: (43, 20)}, cs.loadable_codes([59.4], 31, 44, 32)),
         ((0, 21), {0: (51, 12)}, cs.loadable_codes([19.0], 31, 44, 32)),
         ((2, 20), {0: (36, 27), 1: (35, 28), 2: (36, 27)}, cs.loadable_codes([97.0, 106.0], 31, 44, 32))]


def plan_rows(i):
    lock, handovers, loadable = PLANS[i]
    return cs.sequence_rows(lock, handovers, 44, [1, 2, 4, 8, 16], loadable)
C3, C4 = (0b111, 63), (0b1111, 63)
SEQUENCE = [cs.row("start", "start", C3, 0), cs.row("oe_rise", "oe_rise", C3, 1),
            cs.row("up1", "coarse_up", C4, 1), cs.row("back", "handover_back", C3, 1),
            cs.row("up2", "coarse_up", C4, 1), cs.row("up3", "coarse_up", C4, 1)]


def levels(code):
    return [HIGH if bit else LOW for bit in cs.code_bits(*code)]


def test_stop_after_the_second_change_that_does_not_land():
    assert cs.stop_after(SEQUENCE, [levels(C3)] * 6, VDD) == 4
    assert cs.stop_after(SEQUENCE, [levels(C3)] * 5, VDD) == 4


def test_no_stop_on_one_change_that_does_not_land():
    assert cs.stop_after(SEQUENCE, [levels(C3)] * 4, VDD) is None
    rows = SEQUENCE[:3] + [cs.row("back", "handover_back", C3, 1)] * 3
    assert cs.stop_after(rows, [levels(C3)] * 6, VDD) is None


def test_no_stop_on_rows_whose_bus_is_the_stored_code():
    rows = [cs.row("start", "start", C3, 0)] + [cs.row("hold", "lost_wait", C3, 1)] * 5
    assert cs.stop_after(rows, [levels(C3)] * 6, VDD) is None
    landed = [levels((r["c"], r["f"])) for r in SEQUENCE]
    assert cs.stop_after(SEQUENCE, landed, VDD) is None


def test_no_stop_when_the_stored_code_moved_between_the_failed_rows():
    other = (0b111, 62)
    moved = [levels(C3)] * 4 + [levels(other)] * 2
    assert cs.stop_after(SEQUENCE, moved[:5], VDD) is None
    assert cs.stop_after(SEQUENCE, moved, VDD) == 5
    alternating = [levels(C3)] * 3 + [levels(other), levels(C3), levels(other)]
    assert cs.stop_after(SEQUENCE, alternating, VDD) is None


def test_a_stored_level_between_the_rails_is_not_unchanged():
    for middle in (0.5 * VDD, 0.3 * VDD, 0.8 * VDD, float("nan")):
        garbled = levels(C3)
        garbled[9] = middle
        assert cs.stop_after(SEQUENCE, [levels(C3)] * 4 + [garbled, levels(C3)], VDD) is None
        assert cs.stop_after(SEQUENCE, [levels(C3)] * 2 + [garbled] + [levels(C3)] * 3, VDD) == 5


def test_the_reset_row_never_counts():
    rows = [cs.row("start", "start", C4, 0)] + SEQUENCE[1:2] + [cs.row("back", "handover_back", C3, 1)] * 2 + SEQUENCE[4:5]
    assert cs.stop_after(rows, [levels(C3)] * 5, VDD) is None
    rows = [cs.row("start", "start", C4, 0), cs.row("up", "coarse_up", C4, 1)] + SEQUENCE[2:]
    assert cs.stop_after(rows, [levels(C3)] * 6, VDD) == 2


def test_stop_after_refuses_a_short_or_long_read():
    with pytest.raises(MeasureError):
        cs.stop_after(SEQUENCE, [levels(C3)] * 2 + [levels(C3)[:13]], VDD)
    with pytest.raises(MeasureError):
        cs.stop_after(SEQUENCE[:2], [levels(C3)] * 3, VDD)


def test_stop_in_the_hand_overs_where_the_stored_code_stays_at_c2():
    rows = plan_rows(2)
    names = [r["name"] for r in rows]
    k = names.index("slave_handover_up_c2")
    held = (0b11, 63)
    stored = [levels((r["c"], r["f"])) for r in rows[:k]] + [levels(held)] * (len(rows) - k)
    assert (rows[k - 1]["c"], rows[k - 1]["f"]) == held
    assert cs.stop_after(rows, stored, VDD) == k + 1
    assert cs.stop_after(rows, stored[:k + 1], VDD) is None


def test_pause_time_from_the_rises_seen():
    rises = [1.1 * NS, 1.1 * NS + cs.DIV_PERIOD]
    after = cs.SETTLE + cs.PAUSE_MARGIN
    assert cs.pause_time(rises, 1, 2.0 * NS) == pytest.approx(rises[1] + after)
    assert cs.pause_time(rises, 2, 3.3 * NS) == pytest.approx(rises[1] + cs.DIV_PERIOD + after)
    assert cs.pause_time(rises, 3, 3.3 * NS) == pytest.approx(rises[1] + 2 * cs.DIV_PERIOD + after)
    assert cs.pause_time([], 0, 0.0) == pytest.approx(cs.FIRST_RISE + after)
    late = rises[1] + cs.DIV_PERIOD + 0.5 * NS
    assert cs.pause_time(rises, 2, late) == pytest.approx(late + after)


def test_pause_time_refuses_a_divider_that_stopped():
    with pytest.raises(cs.BenchError, match="no ck_div rise for row 2"):
        cs.pause_time([1.1 * NS, 1.1 * NS + cs.DIV_PERIOD], 2, 1.1 * NS + 3.1 * cs.DIV_PERIOD)
    with pytest.raises(cs.BenchError, match="no ck_div rise for row 0"):
        cs.pause_time([], 0, cs.FIRST_RISE + 1.1 * cs.DIV_PERIOD)


# ---------------------------------------------------------------- a whole run

ROWS = [cs.row("start", "start", (1, 16), 0),
        cs.row("oe_rise", "oe_rise", (1, 16), 1),
        cs.row("fine1_up", "fine1_up", (1, 17), 1)]
DIV = [1.3 * NS + k * 8 * T for k in range(4)]


def synthetic_run(path, chop_at=None, lands=True, early=False):
    """A three-row run: ck_div rising at DIV, oe up at the first rise, f 16 -> 17 at the second;
    out0 and out90 run with 113 / 114.27 ps once oe is up, out90 has a 91 ps high pulse at chop_at
    and a 105 ps low pulse in the oe row; the slave's delay is 57 ps. With early, out90 has a
    40 ps pulse at 0.5 ns, before the first change."""
    stop = DIV[3] + 0.5 * NS
    ck_div = [d for k in range(4) for d in (DIV[k], DIV[k] + 4 * T)]
    oe = [DIV[0] + 21 * PS]
    f0 = [DIV[1] + 21 * PS]
    fq0 = [DIV[1] + 1.2 * NS] if lands else []
    count = int((stop - DIV[0] - 0.4 * NS) / T)
    out0 = clock(DIV[0] + 0.4 * NS, 113 * PS, count)
    out90 = clock(DIV[0] + 0.45 * NS, 113 * PS, count)
    low = int((DIV[0] + 0.8 * NS - out90[0]) / T)
    out90[2 * low + 2] = out90[2 * low + 1] + 105 * PS
    if chop_at is not None:
        k = int((chop_at - out90[0]) / T)
        out90[2 * k + 1] = out90[2 * k] + 91 * PS
    if early:
        out90 = [0.5 * NS, 0.54 * NS] + out90
    ck_s = clock(0.2 * NS, T / 2, int(stop / T) - 1)
    s1 = [x + 57 * PS for x in ck_s]
    waves = {"out0": out0, "out90": out90, "ck_div": ck_div, "ck_s": ck_s, "s1": s1, "oe": oe, "fs0": f0,
             "xs1.fq0": fq0}
    high = {"cs0", "xs1.cq0", "fs4", "xs1.fq4"}
    t = axis(waves.values(), stop)
    names = ["out0", "out90", "ck_div", "ck_s", "s1"] + cs.BUS + cs.STORED_C + cs.STORED_F
    columns = [t] + [wave(t, waves.get(n, []), start=VDD if n in high else 0.0) for n in names]
    lines = ["time " + " ".join(f"v({n})" for n in names)]
    lines += [" ".join(f"{x:.12e}" for x in values) for values in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_run_known_answer(tmp_path):
    synthetic_run(tmp_path / "run.txt", chop_at=DIV[1] + 1.3 * NS)
    changes, kept, at, delay = cs.analyse(tmp_path / "run.txt", ROWS, VDD)
    assert delay == pytest.approx(57 * PS, abs=0.01 * PS)
    assert [c["landed"] for c in changes] == [1, 1, 1]
    assert changes[0]["min_ps"] is None and changes[0]["start_pulses"] == 0
    assert changes[1]["min_ps"] == pytest.approx(105.0, abs=0.01)
    assert changes[2]["min_ps"] == pytest.approx(91.0, abs=0.01)
    assert changes[2]["min_out"] == "out90"
    width, name, start, high = cs.least_pulse(kept)
    assert (width / PS, name, high) == (pytest.approx(91.0, abs=0.01), "out90", True)


def test_run_pulse_before_the_first_change_is_counted_not_measured(tmp_path):
    synthetic_run(tmp_path / "run.txt", chop_at=DIV[1] + 1.3 * NS, early=True)
    changes, kept, _, _ = cs.analyse(tmp_path / "run.txt", ROWS, VDD)
    assert changes[0]["start_pulses"] == 1
    assert cs.least_pulse(kept)[0] == pytest.approx(91 * PS, abs=0.01 * PS)


def test_run_change_that_does_not_land(tmp_path):
    synthetic_run(tmp_path / "run.txt", lands=False)
    changes, _, _, _ = cs.analyse(tmp_path / "run.txt", ROWS, VDD)
    assert [c["landed"] for c in changes] == [1, 1, 0]
    assert changes[2]["wrong_bits"] == 1


def test_run_with_a_bus_other_than_the_sequence_fails(tmp_path):
    synthetic_run(tmp_path / "run.txt")
    rows = ROWS[:2] + [cs.row("fine2_up", "fine2_up", (1, 18), 1)]
    with pytest.raises(MeasureError, match="bus after change 2"):
        cs.analyse(tmp_path / "run.txt", rows, VDD)


def test_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        cs.analyse(tmp_path / "none.txt", ROWS, VDD)
    with pytest.raises(MeasureError):
        cs.analyse(CASES / "codestep_wave_garbled.txt", ROWS, VDD)


def test_run_missing_column_fails(tmp_path):
    synthetic_run(tmp_path / "run.txt")
    lines = (tmp_path / "run.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "cut.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(MeasureError):
        cs.analyse(tmp_path / "cut.txt", ROWS, VDD)


def test_run_of_changes_that_all_land_is_simulated_whole(tmp_path):
    synthetic_run(tmp_path / "run.txt")
    assert cs.simulated_rows(tmp_path / "run.txt", ROWS, VDD) == 3


HELD = ROWS + [cs.row("fine1_hold", "fine1_up", (1, 17), 1), cs.row("fine2_up", "fine2_up", (1, 18), 1)]


def test_run_ended_after_the_second_change_that_does_not_land(tmp_path):
    synthetic_run(tmp_path / "run.txt", lands=False)
    w = measure.load_wrdata(tmp_path / "run.txt", ["ck_div"] + cs.STORED_C + cs.STORED_F)
    rises, stored = cs.stored_reads(w, 5, VDD)
    assert len(rises) == 4 and len(stored) == 4
    assert rises[1] == pytest.approx(DIV[1], abs=0.01 * PS)
    assert [cs.code_bits(1, 16) == tuple(int(v > VDD / 2) for v in levels) for levels in stored] == [True] * 4
    assert cs.stop_after(HELD, stored, VDD) == 3
    assert cs.simulated_rows(tmp_path / "run.txt", HELD, VDD) == 4
    changes, kept, at, _ = cs.analyse(tmp_path / "run.txt", HELD[:4], VDD)
    assert [c["landed"] for c in changes] == [1, 1, 0, 0]
    assert at[3] == pytest.approx(DIV[2], abs=0.01 * PS)


def test_simulated_rows_of_a_missing_or_garbled_run_fail(tmp_path):
    with pytest.raises(MeasureError):
        cs.simulated_rows(tmp_path / "none.txt", HELD, VDD)
    with pytest.raises(MeasureError):
        cs.simulated_rows(CASES / "codestep_wave_garbled.txt", HELD, VDD)


def test_report_lists_the_rows_not_simulated(tmp_path, capsys):
    synthetic_run(tmp_path / "run.txt", chop_at=DIV[1] + 1.3 * NS, lands=False)
    runs = {"lock": cs.analyse(tmp_path / "run.txt", ROWS, VDD),
            "handover": cs.analyse(tmp_path / "run.txt", HELD[:4], VDD)}
    skipped = {"lock": [], "handover": HELD[4:]}
    cs.report(tmp_path, runs, skipped, (1, 16), {(1, 16): 57 * PS}, 0.0)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["lock_rows_not_simulated"] == "0"
    assert printed["handover_rows_not_simulated"] == "1"
    assert float(printed["min_pulse_ps"]) == pytest.approx(91.0, abs=0.01)
    assert printed["min_pulse_change"] == "2"
    assert "landed_fine2_up" not in printed and printed["landed_fine1_hold"] == "0"
    table = (tmp_path / "changes.csv").read_text().splitlines()
    header = table[0].split(",")
    assert len(table) == 1 + 3 + 5
    last = dict(zip(header, table[-1].split(",")))
    assert (last["number"], last["run"], last["change"], last["f"]) == ("7", "handover", "fine2_up", "18")
    assert last["landed"] == last["at_ns"] == last["stored_c"] == last["min_ps"] == ""
    assert last["note"].startswith("not simulated")
    simulated = [dict(zip(header, line.split(","))) for line in table[1:-1]]
    assert all(len(line.split(",")) == len(header) for line in table)
    assert [r["landed"] for r in simulated] == ["1", "1", "0", "1", "1", "0", "0"]
    assert all(r["note"] == "" for r in simulated)


# ---------------------------------------------------------------- the sequence

SIZES = [1, 2, 4, 8, 16]


def stated_step(c, f, up, size, k):
    """The hand-over rule as the tracker's header states it, with no coarse window."""
    if up and f + size > 63:
        return c + 1, f + size - k
    if not up and f - size < 0:
        return c - 1, f - size + k
    return c, f + size if up else f - size


def code_of(r):
    return int(r["c"]).bit_length(), r["f"]


def test_logic_constants_from_the_rtl():
    k, sizes = cs.logic_constants()
    assert k == 44
    assert sizes == SIZES
    assert cs.fine_middle() == 32


@pytest.mark.parametrize("k", [35, 44, 49])
def test_track_step_follows_the_stated_rule(k):
    for c in range(1, 7):
        for f in range(64):
            for size in SIZES:
                for up in (True, False):
                    assert cs.track_step((c, f), c, up, size, k) == stated_step(c, f, up, size, k)


def test_track_step_is_cut_at_the_window_and_the_line_ends():
    assert cs.track_step((3, 63), 2, True, 1, 44) == (3, 63)
    assert cs.track_step((1, 0), 2, False, 1, 44) == (1, 0)
    assert cs.track_step((2, 63), 2, True, 1, 44) == (3, 20)
    assert cs.track_step((7, 60), 7, True, 8, 44) == (7, 63)
    assert cs.track_step((0, 3), 0, False, 4, 44) == (0, 0)


def test_lock_positions_known_answer():
    # C1 runs 50 to 70 ps, C2 60 to 80 ps: a quarter of 4.4 GHz (56.82 ps) at f21.5 and none at C2
    delay = {(1, 0): 50 * PS, (1, 63): 70 * PS, (2, 0): 60 * PS, (2, 63): 80 * PS}
    points = cs.lock_positions(delay, 44)
    assert points == [pytest.approx(44 + (0.25e12 / cs.FIN - 50) / 20 * 63, abs=0.01)]
    delay[(2, 0)] = 52 * PS
    assert len(cs.lock_positions(delay, 44)) == 2


def test_lock_positions_refuse_a_bad_sweep():
    with pytest.raises(MeasureError, match="f63"):
        cs.lock_positions({(1, 0): 50 * PS}, 44)
    with pytest.raises(MeasureError, match="not above"):
        cs.lock_positions({(1, 0): 60 * PS, (1, 63): 50 * PS}, 44)
    with pytest.raises(MeasureError, match="quarter"):
        cs.lock_positions({(1, 0): 20 * PS, (1, 63): 30 * PS}, 44)


# a third of a ps a fine step at every coarse code: C0 40 to 61 ps, C1 50 to 71, C2 63 to 84
LINES = {0: 40.0, 1: 50.0, 2: 63.0, 3: 75.0, 4: 88.0}


def line_sweep(starts=LINES):
    return {(c, f): (d + f / 3) * PS for c, d in starts.items() for f in (0, 63)}


def test_equal_delay_fine_known_answer():
    delay = line_sweep()
    # C1 f0 is 50 ps, C0 f30 down; C0 f63 is 61 ps, C1 f33 up
    assert cs.equal_delay_fine(delay, (1, 0), 0) == 30
    assert cs.equal_delay_fine(delay, (0, 63), 1) == 33
    assert cs.equal_delay_fine(delay, (2, 0), 1) == 39
    assert cs.equal_delay_fine(delay, (1, 63), 2) == 24
    # a code between the sweep's points: C1 f12 is 54 ps, C0 f42
    assert cs.equal_delay_fine(delay, (1, 12), 0) == 42
    assert cs.equal_delay_fine(delay, (1, 0), 1) == 0


def test_equal_delay_fine_rounds_to_the_nearest_code():
    delay = line_sweep()
    for shift, fine in ((0.1, 30), (0.13, 30), (0.2, 31), (0.45, 31), (0.55, 32), (-0.1, 30), (-0.2, 29)):
        delay[(1, 0)] = (50 + shift) * PS
        assert cs.equal_delay_fine(delay, (1, 0), 0) == fine, shift


def test_equal_delay_fine_is_clamped_to_the_fine_range():
    delay = line_sweep({0: 40.0, 1: 38.0})
    assert cs.equal_delay_fine(delay, (1, 0), 0) == 0
    delay = line_sweep({0: 40.0, 1: 62.0})
    assert cs.equal_delay_fine(delay, (0, 63), 1) == 0
    assert cs.equal_delay_fine(delay, (1, 63), 0) == 63


def test_slave_handovers_known_answer_in_both_directions():
    handovers = cs.slave_handovers(line_sweep(), [0, 1])
    assert handovers == {0: (30, 33), 1: (39, 24)}
    assert cs.slave_handovers(line_sweep(), [1, 0]) == handovers
    assert cs.slave_handovers(line_sweep(), []) == {}


def test_slave_handovers_from_the_benchs_sweeps():
    # tt, ss and ff: against K = 44 the tracker's own hand-over lands on C f43 and C+1 f20
    tt = {code: d * PS for code, d in zip(cs.SWEEP_CODES, SWEEPS["tt"])}
    ss = {code: d * PS for code, d in zip(cs.SWEEP_CODES, SWEEPS["ss"])}
    ff = {code: d * PS for code, d in zip(cs.SWEEP_CODES, SWEEPS["ff"])}
    assert cs.slave_handovers(tt, [0, 1]) == {0: (44, 19), 1: (43, 20)}
    assert cs.slave_handovers(ss, [0]) == {0: (51, 12)}
    assert cs.slave_handovers(ff, [0, 1, 2]) == {0: (36, 27), 1: (35, 28), 2: (36, 27)}


def test_slave_handovers_refuse_a_bad_sweep():
    delay = line_sweep()
    del delay[(1, 63)]
    with pytest.raises(MeasureError, match="f63"):
        cs.slave_handovers(delay, [0])
    with pytest.raises(MeasureError, match="C5"):
        cs.slave_handovers(line_sweep(), [4])
    for bad in (float("nan"), float("inf")):
        delay = line_sweep()
        delay[(0, 0)] = bad
        with pytest.raises(MeasureError, match="not a number"):
            cs.slave_handovers(delay, [0])
    delay = line_sweep()
    delay[(1, 63)] = 49 * PS
    with pytest.raises(MeasureError, match="not above"):
        cs.slave_handovers(delay, [0])


def sweep_waves(path, starts=LINES, cut=None):
    """The sweep's ck_s and s1 as the sweep deck steps the codes, the slave's delay at each
    code from starts (a third of a ps a fine step); with cut, s1 stops toggling at that code."""
    hold = cs.SWEEP_PERIODS * T
    stop = len(cs.SWEEP_CODES) * hold + T
    ck_s = clock(20 * PS, T / 2, int(stop / T) - 1)
    s1 = []
    for at in ck_s:
        j = min(int(at / hold), len(cs.SWEEP_CODES) - 1)
        if cut is not None and j >= cs.SWEEP_CODES.index(cut):
            break
        c, f = cs.SWEEP_CODES[j]
        s1.append(at + (starts[c] + f / 3) * PS)
    t = axis([ck_s, s1], stop)
    lines = ["time v(ck_s) v(s1)"]
    lines += [f"{x:.12e} {a:.12e} {b:.12e}" for x, a, b in zip(t, wave(t, ck_s), wave(t, s1))]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_waveforms_to_the_slaves_handovers(tmp_path):
    sweep_waves(tmp_path / "sweep.txt")
    lock, delay = cs.pick_lock_code(tmp_path / "sweep.txt", VDD)
    assert set(delay) == set(cs.SWEEP_CODES)
    for (c, f), d in delay.items():
        assert d == pytest.approx((LINES[c] + f / 3) * PS, abs=0.01 * PS)
    assert lock == (1, 20)
    assert cs.slave_handovers(delay, [0, 1]) == {0: (30, 33), 1: (39, 24)}


def test_sweep_waveforms_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        cs.pick_lock_code(tmp_path / "none.txt", VDD)
    sweep_waves(tmp_path / "sweep.txt")
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    with pytest.raises(MeasureError):
        cs.pick_lock_code(tmp_path / "cut.txt", VDD)
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        cs.pick_lock_code(tmp_path / "garbled.txt", VDD)
    sweep_waves(tmp_path / "stuck.txt", cut=(3, 0))
    with pytest.raises(MeasureError, match="no slave output"):
        cs.pick_lock_code(tmp_path / "stuck.txt", VDD)


def loadable_coarse(points, reach, k, fmid):
    return sorted({c for c, _ in cs.loadable_codes(points, reach, k, fmid)})


def test_loadable_codes_and_boundaries():
    # tt-like: one lock position at 57
    assert loadable_coarse([57.0], 31, 44, 32) == [0, 1]
    assert cs.handover_boundaries([0, 1]) == [0, 1]
    # ff-like: lock at C1 f53 and C2 f18
    assert loadable_coarse([97.0, 106.0], 31, 44, 32) == [1, 2]
    assert cs.handover_boundaries([1, 2]) == [0, 1, 2]
    # ss-like, and the decoder's clamp at both ends of the line
    assert loadable_coarse([19.0], 31, 44, 32) == [0]
    assert cs.handover_boundaries([0]) == [0]
    assert loadable_coarse([7 * 44 + 10.0], 31, 44, 32) == [6, 7]
    assert loadable_coarse([8 * 44 + 60.0], 31, 44, 32) == [7]
    assert loadable_coarse([-20.0], 31, 44, 32) == [0]
    assert cs.handover_boundaries([7]) == [6]
    # a position one step past a decoded range's end moves to the next code
    assert loadable_coarse([54.0], 0, 44, 32) == [1]
    assert loadable_coarse([53.0], 0, 44, 32) == [0]
    assert loadable_coarse([53.0], 1, 44, 32) == [0, 1]


def test_loadable_codes_known_answer():
    codes = cs.loadable_codes([59.4], 31, 44, 32)
    assert codes[0] == (0, 28) and codes[-1] == (1, 47) and len(codes) == 64
    assert cs.loadable_codes([5.0], 0, 44, 32) == [(0, 5)]
    assert (7, 63) in cs.loadable_codes([7 * 44 + 70.0], 0, 44, 32)


@pytest.mark.parametrize("lock, handovers, loadable", PLANS)
def test_sequence_follows_the_tracker(lock, handovers, loadable):
    k = 44
    rows = cs.sequence_rows(lock, handovers, k, SIZES, loadable)
    assert (rows[0]["c"], rows[0]["f"], rows[0]["oe"]) == (cs.thermometer(lock[0]), lock[1], 0)
    assert rows[1]["kind"] == "oe_rise" and rows[1]["oe"] == 1
    assert len({r["name"] for r in rows}) == len(rows)
    assert len(rows) <= 48

    # every step follows the stated rule from the row before, with oe high
    for before, after in zip(rows, rows[1:]):
        if after["move"][0] == "step":
            _, up, size = after["move"]
            assert code_of(after) == stated_step(*code_of(before), bool(up), size, k), after["name"]
            assert after["oe"] == 1

    # both of the slave's hand-overs at each boundary, from the fine end to the equal-delay code,
    # with oe high and the window centre kept; no other row is a hand-over
    for b, (f_down, f_up) in handovers.items():
        up = [i for i, r in enumerate(rows) if r["name"] == f"slave_handover_up_c{b}"]
        down = [i for i, r in enumerate(rows) if r["name"] == f"slave_handover_down_c{b}"]
        assert len(up) == len(down) == 1
        assert (code_of(rows[up[0] - 1]), code_of(rows[up[0]])) == ((b, 63), (b + 1, f_up))
        assert (code_of(rows[down[0] - 1]), code_of(rows[down[0]])) == ((b + 1, 0), (b, f_down))
        assert rows[up[0]]["kind"] == "slave_handover_up" and rows[down[0]]["kind"] == "slave_handover_down"
        assert rows[up[0]]["oe"] == rows[down[0]]["oe"] == 1
    moves = [r["move"][0] for r in rows]
    assert moves.count("handover") == sum("handover" in r["kind"] for r in rows) == 2 * len(handovers)

    # each fine size up from the lock code and back
    for size in SIZES:
        ups = [r for r in rows if r["kind"] == f"fine{size}_up"]
        downs = [r for r in rows if r["kind"] == f"fine{size}_down"]
        assert [code_of(r) for r in ups] == [(lock[0], lock[1] + size)]
        assert [code_of(r) for r in downs] == [lock]

    # one loss of lock while enabled; a load only after it, at a loadable code, oe rising after it
    names = [r["name"] for r in rows]
    at = names.index("lost_oe_fall")
    assert names[at:at + 5] == ["lost_oe_fall", "lost_wait1", "lost_meas", "lost_wait2", "lost_tdc_en"]
    assert rows[at - 1]["oe"] == 1 and all(r["oe"] == 0 for r in rows[at:at + 5])
    assert (rows[at + 2]["c"], rows[at + 2]["f"]) == cs.MEAS and rows[at + 4]["tdc_en"] == 1
    loads = [i for i, r in enumerate(rows) if r["move"][0] == "load"]
    assert loads[0] == 0 and all(i == at + 5 for i in loads[1:])
    for i in loads[1:]:
        assert code_of(rows[i]) in loadable and rows[i]["oe"] == 0 and rows[i + 1]["kind"] == "oe_rise"


# the sweep's delays (ps) of the code-step bench's runs at tt, ss and ff
SWEEPS = {
    "tt": [35.042, 58.139, 51.118, 74.485, 66.993, 90.315, 83.450, 106.817, 99.262, 122.676],
    "ss": [47.608, 75.040, 69.734, 97.481, 91.480, 119.348, 114.174, 141.779, 135.815, 163.628],
    "ff": [26.254, 47.392, 38.251, 59.567, 50.140, 71.468, 62.471, 83.840, 74.267, 95.650],
}


@pytest.mark.parametrize("corner, lock, positions, loadable, handovers, count", [
    ("tt", (1, 16), [59.40, 59.37], [0, 1], PLANS[0][1], 31),
    ("ss", (0, 21), [21.15], [0], PLANS[1][1], 25),
    ("ff", (2, 20), [98.88, 107.73], [1, 2], PLANS[2][1], 44),
])
def test_plan_from_the_benchs_sweeps(corner, lock, positions, loadable, handovers, count):
    sweep = {code: d * PS for code, d in zip(cs.SWEEP_CODES, SWEEPS[corner])}
    points, coarse, found, rows = cs.plan(sweep, 44, SIZES, lock)
    assert points == [pytest.approx(p, abs=0.01) for p in positions]
    assert (coarse, found, len(rows)) == (loadable, handovers, count)


def test_sequence_reaches_the_boundaries_by_steps():
    rows = plan_rows(0)
    names = [r["name"] for r in rows]
    assert names[12:14] == ["reach1_16_down", "slave_handover_down_c0"]
    assert names.index("slave_handover_up_c0") < names.index("slave_handover_up_c1") < names.index("lost_oe_fall")


def test_sequence_outside_the_lock_window_follows_a_loss_of_lock():
    rows = plan_rows(2)
    names = [r["name"] for r in rows]
    assert names.index("lost_tdc_en") < names.index("slave_handover_down_c0")
    assert names.index("lost_oe_fall") > max(names.index("slave_handover_up_c1"), names.index("slave_handover_up_c2"))
    with pytest.raises(cs.BenchError, match="loadable"):
        cs.sequence_rows((2, 20), PLANS[2][1], 44, SIZES, [(2, 30)])


TRACK_TB = """`timescale 1ps / 1ps
module tb;
    logic clk = 0, rst_n = 0;
    logic [17:0] moves [0:127];
    logic load, set_meas, step, up;
    logic [4:0] size;
    logic [2:0] load_c, c_code, centre;
    logic [5:0] load_f, f_bus;
    logic [7:0] c_bus;
    logic mcode, fresh, at_hi, at_lo;
    integer count, i;

    lq_track dut (.clk(clk), .rst_n(rst_n), .set_meas(set_meas), .load(load), .load_c(load_c),
                  .load_f(load_f), .step(step), .up(up), .size(size), .k(7'dK), .clamp(1'b0),
                  .hold(1'b0), .c_bus(c_bus),
                  .f_bus(f_bus), .c_code(c_code), .centre(centre), .mcode(mcode), .fresh(fresh),
                  .at_hi(at_hi), .at_lo(at_lo));

    initial begin
        $readmemh("moves.hex", moves);
        if (!$value$plusargs("count=%d", count)) $fatal(1, "no count");
        {load_f, load_c, size, up, step, set_meas, load} = 18'd0;
        #5 rst_n = 1;
        for (i = 0; i < count; i++) begin
            {load_f, load_c, size, up, step, set_meas, load} = moves[i];
            #5 clk = 1;
            #1 $display("row %0d %02x %0d", i, c_bus, f_bus);
            #4 clk = 0;
        end
        $finish;
    end
endmodule
"""


def move_word(move):
    assert move[0] != "handover"
    if move[0] == "load":
        return 1 | (move[1] << 9) | (move[2] << 12)
    if move[0] == "meas":
        return 2
    if move[0] == "step":
        return 4 | (move[1] << 3) | (move[2] << 4)
    assert move == ("hold",)
    return 0


def tracker_moves(rows, k):
    """The tracker's moves for the rows, as (move, expected (c bus, f) or None, what it is). A
    slave hand-over becomes the masters' own: the step of 1 past the fine end (C+1 f0 -> C f(K-1),
    C f63 -> C+1 f(64-K)) and their search in steps of 16, 8, 4, 2 and 1 to the slave's new code;
    the search's intermediate codes are not checked. A move that ends a row is named by the row."""
    moves = []
    for before, r in zip([None] + rows, rows):
        if r["move"][0] != "handover":
            moves.append((r["move"], (r["c"], r["f"]), r["name"]))
            continue
        _, c, f = r["move"]
        up = c > code_of(before)[0]
        start = 64 - k if up else k - 1
        moves.append((("step", int(up), 1), (cs.thermometer(c), start), "masters' hand-over"))
        left = f - start
        assert abs(left) <= 31, r["name"]
        for size in (16, 8, 4, 2, 1):
            if abs(left) >= size:
                moves.append((("step", int(left > 0), size), None, "masters' search"))
                left -= size if left > 0 else -size
        moves.append((("hold",), (r["c"], r["f"]), r["name"]))
    return moves


@pytest.mark.parametrize("lock, handovers, loadable", PLANS)
def test_sequence_against_lq_track_in_icarus(tmp_path, lock, handovers, loadable):
    """The RTL's own tracker, driven by the sequence's loads and steps, with the masters'
    hand-over and search in place of each of the slave's hand-overs, puts the same bus."""
    k = 44
    rows = cs.sequence_rows(lock, handovers, k, SIZES, loadable)
    moves = tracker_moves(rows, k)
    assert len(moves) <= 128
    assert [name for _, _, name in moves if not name.startswith("masters")] == [r["name"] for r in rows]
    assert sum(name == "masters' hand-over" for _, _, name in moves) == 2 * len(handovers)
    (tmp_path / "tb.sv").write_text(TRACK_TB.replace("7'dK", f"7'd{k}"))
    (tmp_path / "moves.hex").write_text("".join(f"{move_word(move):05x}\n" for move, _, _ in moves))
    built = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.sv", str(ROOT / "rtl" / "lq_track.sv")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", "tb.vvp", f"+count={len(moves)}"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    seen = [line.split()[2:] for line in done.stdout.splitlines() if line.startswith("row ")]
    assert len(seen) == len(moves)
    for (_, want, name), (c, f) in zip(moves, seen):
        if want is not None:
            assert (int(c, 16), int(f)) == want, name


def test_hex_rows_hold_the_last_row():
    text = cs.hex_rows([cs.row("a", "a", (0x7F, 20), 1, 1)], depth=4)
    assert text.split() == ["d47f"] * 4
