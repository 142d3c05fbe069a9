"""Unit tests of benches/codestep.py's pulse measurement, log check and run analysis."""
from pathlib import Path

import numpy as np
import pytest

from benches import codestep as cs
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
    waves = {"out0": out0, "out90": out90, "ck_div": ck_div, "ck_s": ck_s, "s1": s1, "oe": oe, "f0": f0,
             "xs1.fq0": fq0}
    high = {"c0", "xs1.cq0", "f4", "xs1.fq4"}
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


# ---------------------------------------------------------------- the sequence

def test_sequence_from_the_logic():
    k, sizes = cs.logic_constants()
    assert k == 44
    assert sizes == [1, 2, 4, 8, 16]
    rows = cs.handover_rows(k)
    ups = [r for r in rows if r["kind"] == "handover_up"]
    backs = [r for r in rows if r["kind"] == "handover_back"]
    assert len(ups) == len(backs) == 7
    assert (ups[1]["c"], ups[1]["f"]) == (0b11, 20)
    assert (backs[1]["c"], backs[1]["f"]) == (0b1, 63)
    lost = [r["name"] for r in cs.lock_rows((1, 16), sizes)][-5:]
    assert lost == ["lost_oe_fall", "lost_wait1", "lost_meas", "lost_wait2", "lost_tdc_en"]


def test_hex_rows_hold_the_last_row():
    text = cs.hex_rows([cs.row("a", "a", (0x7F, 20), 1, 1)], depth=4)
    assert text.split() == ["d47f"] * 4
