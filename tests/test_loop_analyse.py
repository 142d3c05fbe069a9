"""Unit tests of model/bench.py's analyse(): the loop bench's reading of its own run.

Synthetic runs are written here as ngspice wrdata files (one time column, named vectors) with
known answers: the lock flag, the code bus and the two outputs.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import measure  # noqa: E402

PS = 1e-12
NS = 1e-9
FIN = 4e9
T = 1 / FIN
VDD = 0.7
DIV = 8 * T          # ck_div period, 2 ns


def square(t, first_rise, high, period, edge=10 * PS, level=VDD):
    phase = np.mod(t - first_rise + edge / 2, period)
    v = level * (np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1))
    v[t < first_rise - edge / 2] = 0.0
    return v


def write_run(path, quarter_ps, lock_at_ns, fine_seq, coarse=1, t_stop_ns=40.0):
    """ck_div rising at 1 ns + k*2 ns; the bus changes 50 ps after each rise to fine_seq[k]."""
    t = np.arange(0, t_stop_ns * NS, 1 * PS)
    cols = {"ck_pad": square(t, 25 * PS, T / 2, T),
            "out0": square(t, 100 * PS, T / 2, T),
            "out90": square(t, 100 * PS + T / 4 + quarter_ps * PS, T / 2, T),
            "ck_div": square(t, 1 * NS, DIV / 2, DIV)}
    k = np.clip(((t - 1 * NS - 50 * PS) // DIV).astype(int), 0, len(fine_seq) - 1)
    fine = np.asarray(fine_seq)[k]
    fine[t < 1 * NS + 50 * PS] = fine_seq[0]
    cols["lock"] = np.where(t >= lock_at_ns * NS, 1.0, 0.0) if lock_at_ns is not None else np.zeros_like(t)
    cols["cal"] = np.zeros_like(t)
    cbus = (1 << coarse) - 1
    for i in range(8):
        cols[f"c{i}"] = np.full_like(t, VDD * ((cbus >> i) & 1))
    for i in range(6):
        cols[f"f{i}"] = VDD * ((fine >> i) & 1).astype(float)
    names = list(cols)
    with open(path, "w") as out:
        out.write("time " + " ".join(f"v({n})" for n in names) + "\n")
        for row in range(len(t)):
            out.write(f"{t[row]:.6e} " + " ".join(f"{cols[n][row]:.5e}" for n in names) + "\n")


def dither(n_before, start, n_after):
    """Walk down three steps from start+3, then alternate start / start+1."""
    seq = [start + 3] * 3 + [start + 2] * 2 + [start + 1] * 2 + [start] * 2
    seq = seq[:n_before] if n_before < len(seq) else seq + [start] * (n_before - len(seq))
    return seq + [start + (i % 2) for i in range(n_after)]


@pytest.mark.parametrize("q", [2.0, -3.0])
def test_locked_run_gives_its_quarter_error_with_sign_kept_in_the_mean(tmp_path, q):
    path = tmp_path / "loop.txt"
    write_run(path, q, lock_at_ns=18.2, fine_seq=dither(9, 38, 12))
    r = bench.analyse(path, FIN, VDD)
    assert r["locked"] == 1
    assert r["quarter_err_ps"] == pytest.approx(abs(q), abs=0.05)
    assert r["quarter_mean_ps"] == pytest.approx(q, abs=0.05)
    assert r["final_c"] == 1
    assert r["final_f"] in (38, 39)


def test_no_lock_flag_gives_zero_and_no_quarter_error(tmp_path):
    path = tmp_path / "loop.txt"
    write_run(path, 1.0, lock_at_ns=None, fine_seq=dither(9, 38, 12))
    r = bench.analyse(path, FIN, VDD)
    assert r["locked"] == 0
    assert "quarter_err_ps" not in r


def test_code_wandering_after_the_flag_is_not_locked(tmp_path):
    path = tmp_path / "loop.txt"
    wander = [38, 40, 36, 41, 35, 42, 34, 43, 33, 44, 32, 45]
    write_run(path, 1.0, lock_at_ns=18.2, fine_seq=dither(9, 38, 0) + wander)
    assert bench.analyse(path, FIN, VDD)["locked"] == 0


def test_coarse_code_counts_in_the_position(tmp_path):
    # a hand-over C1/f63 -> C2/f(64-K) keeps the position continuous; the bus reads as C2
    path = tmp_path / "loop.txt"
    write_run(path, 0.5, lock_at_ns=18.2, fine_seq=dither(9, 20, 12), coarse=2)
    r = bench.analyse(path, FIN, VDD)
    assert r["final_c"] == 2 and r["locked"] == 1


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.analyse(tmp_path / "absent.txt", FIN, VDD)


def test_run_without_an_output_column_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("time v(ck_pad) v(out0)\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(measure.MeasureError):
        bench.analyse(path, FIN, VDD)


# ---------------------------------------------------------------- the transistor run

def train(t, rise_times, high, edge=10 * PS, level=VDD):
    """Trapezoid pulses with vdd/2 rises at rise_times, each `high` long."""
    v = np.zeros_like(t)
    for r in rise_times:
        a = np.clip((t - r + edge / 2) / edge, 0, 1) - np.clip((t - r - high + edge / 2) / edge, 0, 1)
        v += level * a
    return v


def write_transistor_run(path, sign=1.0, stop_ns=38.0, count=8):
    """ck_div rises at 1 ns + k 2 ns (k = 0..); the override C1/f23 loads at the sixth rise
    (11 ns), dithers 23/24 with the lock flag from 23 ns, the reference slows at 25.3 ns and the
    code walks up 25..27. The detector's input error follows the code in effect (1.5 ps a step,
    zero between f23 and f24 before the step, f30.5 after); sign -1 swaps it."""
    t = np.arange(0, stop_ns * NS, 2 * PS)
    ref_r = 25 * PS + np.arange(int(stop_ns * NS / T) + 1) * T
    div_r = 1 * NS + np.arange(int(stop_ns / 2)) * (count * T)
    codes = {6: 23, 8: 24, 10: 23, 12: 24, 14: 25, 16: 26, 18: 27, 20: 28}
    def code_at(time):                       # bus value just after the last rise before `time`
        k = np.searchsorted(div_r, time - 50 * PS) - 1
        f = None
        for kk, ff in codes.items():
            if kk - 1 <= k:
                f = ff
        return f
    def code_in_line(time):                  # the line takes a code 1.5 ns after its rise
        return code_at(time - 1.5 * NS)
    pd_r = ref_r + 20 * PS
    errs = []
    for tp in pd_r:
        f = code_in_line(tp)
        target = 23.5 if tp < 25.3 * NS else 30.5
        errs.append(sign * 1.5 * PS * ((f if f is not None else 23.5) - target))
    cols = {"ck_pad": train(t, ref_r, T / 2), "ck_div": train(t, div_r, count * T / 2),
            "xcore.ck_pd": train(t, pd_r, T / 2), "xcore.m4": train(t, pd_r + np.array(errs), T / 2)}
    lock_on = t >= 23 * NS + 50 * PS
    cols["lock"] = np.where(lock_on, 1.0, 0.0)
    out0 = ref_r[ref_r > 23.5 * NS] + 60 * PS
    cols["out0"] = train(t, out0, T / 2)
    cols["out90"] = train(t, out0 + T / 4 + 1.2 * PS, T / 2)
    bus_f = np.array([code_at(x) if code_at(x) is not None else 63 for x in t[::50]])
    bus_f = np.repeat(bus_f, 50)[:len(t)]
    meas = np.repeat(np.array([code_at(x) is None for x in t[::50]]), 50)[:len(t)]
    for i in range(8):
        cols[f"c{i}"] = np.where(meas, VDD, VDD * (i == 0))
    for i in range(6):
        cols[f"f{i}"] = VDD * ((bus_f >> i) & 1).astype(float)
    names = list(cols)
    data = np.column_stack([t] + [cols[n] for n in names])
    np.savetxt(path, data, fmt="%.6e", header="time " + " ".join(f"v({n})" for n in names), comments="")


PLAN = {"t_load": 11 * NS, "t_step": 25.3 * NS, "sign": 1}


@pytest.fixture(scope="module")
def transistor_run(tmp_path_factory):
    path = tmp_path_factory.mktemp("tr") / "loop.txt"
    write_transistor_run(path)
    return path


def test_transistor_run_known_answer(transistor_run, tmp_path):
    r = bench.analyse_transistor(transistor_run, FIN, VDD, PLAN, 0.0, (1, 23), csv_dir=tmp_path)
    assert r["tr_div_count"] == 8
    assert r["tr_ref_cycles_in_lock"] >= 40
    assert r["tr_corrections"] == 3 and r["tr_wrong_sign"] == 0
    assert r["tr_step_corrections"] == 3 and r["tr_step_dirs"] == "+++"
    assert r["quarter_err_ps"] == pytest.approx(1.2, abs=0.05)
    assert r["ok"] == 1
    assert (tmp_path / "tr_error.csv").read_text().startswith("time_ns,m4_minus_ck_pd_ps\n")
    assert len((tmp_path / "tr_code.csv").read_text().splitlines()) > 15


def test_transistor_run_swapped_error_sign_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_transistor_run(path, sign=-1.0)
    r = bench.analyse_transistor(path, FIN, VDD, PLAN, 0.0, (1, 23))
    assert r["tr_wrong_sign"] == 6 and r["tr_corrections"] == 0 and r["ok"] == 0


def test_transistor_run_wrong_divider_count_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_transistor_run(path, count=9)
    r = bench.analyse_transistor(path, FIN, VDD, PLAN, 0.0, (1, 23))
    assert r["tr_div_count"] == 9 and r["ok"] == 0


def test_transistor_run_without_the_override_fails(transistor_run):
    with pytest.raises(bench.BenchError):
        bench.analyse_transistor(transistor_run, FIN, VDD, PLAN, 0.0, (2, 23))


# ---------------------------------------------------------------- the settling run's core

def test_settle_core_swaps_segments_and_divider_keeps_the_rest():
    core = (ROOT / "cells" / "lq_core.sp").read_text()
    text = bench.settle_core(core)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt lq_core_settle ") and lines[-1] == ".ends lq_core_settle"
    assert sum(line.endswith(" lqb_seg") for line in lines) == 5
    assert not any(line.split() and line.split()[-1] in ("lq_seg", "lq_div8") for line in lines)
    assert sum(" lqb_div8 " in line for line in lines) == 1
    # each behavioural part keeps its input load; every transistor block stays
    assert sum(line.startswith("XBL") and line.endswith("lq_segin") for line in lines) == 5
    for block in ("lq_inbuf", "lq_tdc", "lq_bbpd", "lq_obuf", "lq_refdet", "lq_tdcdummy"):
        assert any(line.split() and line.split()[-1] == block for line in lines)


def test_settle_core_without_the_core_fails():
    with pytest.raises(bench.BenchError):
        bench.settle_core(".subckt other a b\n.ends other\n")
    with pytest.raises(bench.BenchError):
        bench.settle_core(".subckt lq_core a b\nXM1 a b lq_seg\n.ends lq_core\n")


def test_delay_table_shift_and_order():
    table = {(0, 0): (30.0, 31.0), (0, 63): (50.0, 52.0), (1, 0): (45.0, 46.0), (1, 20): (52.0, 53.0),
             (1, 63): (66.0, 68.0)}
    rise, fall = bench.delay_table(table, 2.0)
    xs = [x for x, _ in rise]
    assert xs == sorted(xs) and xs[0] == 0 and xs[-1] == pytest.approx(7 + 63 / 64)
    assert dict(rise)[1 + 20 / 64] == pytest.approx(54.0e-3)
    assert dict(fall)[1 + 20 / 64] == pytest.approx(55.0e-3)
    # above the highest measured coarse code, its last coarse step repeats
    assert dict(rise)[2.0] == pytest.approx((45.0 + 15.0 + 2.0) * 1e-3)


def test_zero_code_uses_the_two_points_nearest_zero_in_either_order():
    points = [(59, 60.5), (35, 2.6), (24, -23.7)]
    for order in (points, points[::-1]):
        zero, slope = bench.zero_code(order)
        assert slope == pytest.approx(26.3 / 11)
        assert zero == pytest.approx(35 - 2.6 / (26.3 / 11))
    with pytest.raises(bench.BenchError):
        bench.zero_code([(20, 1.0), (20, 2.0)])
