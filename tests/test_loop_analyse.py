"""Unit tests of model/bench.py's analyse(): the loop bench's reading of its own run.

Synthetic runs are written here as ngspice wrdata files (one time column, named vectors) with
known answers: the lock flag, the code bus and the two outputs.
"""
from pathlib import Path

import numpy as np
import pytest

from model import bench, measure

ROOT = Path(__file__).resolve().parent.parent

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
        cols[f"lc{i}"] = np.where(meas, VDD, VDD * (i == 0))
    for i in range(6):
        cols[f"lf{i}"] = VDD * ((bus_f >> i) & 1).astype(float)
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
    r = bench.analyse_transistor(path, FIN, VDD, dict(PLAN, t_load=1 * NS + 5 * 9 * T), 0.0, (1, 23))
    assert r["tr_div_count"] == 9 and r["ok"] == 0


def test_transistor_run_load_off_the_plan_fails(transistor_run):
    # the bench hands the logic the bus 1 ns after the planned load: a load two ck_div cycles
    # later would have met the bench's held code with another
    with pytest.raises(bench.BenchError, match="loaded the override"):
        bench.analyse_transistor(transistor_run, FIN, VDD, dict(PLAN, t_load=9 * NS), 0.0, (1, 23))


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
    # a behavioural segment keeps its input load where a transistor block drives it (ck_m,
    # ck_s); every transistor block stays
    assert sorted(line.split()[1] for line in lines if line.startswith("XBL") and line.endswith("lq_segin")) \
        == ["ck_m", "ck_s"]
    for block in ("lq_inbuf", "lq_tdc", "lq_bbpd", "lq_obuf", "lq_refdet"):
        assert any(line.split() and line.split()[-1] == block for line in lines)
    # loads on the behavioural outputs go: the slave's tap dummy and the replica loads on m1..m4, s1
    names = {line.split()[0] for line in lines if line.split()}
    assert not names & {"XTDS", "XL1", "XL2", "XL3", "XL4", "XL5"}
    assert {"XL6", "XL7", "XL8", "XL9", "XL10", "XL11"} <= names


def test_settle_core_keeps_a_load_that_a_transistor_block_drives():
    core = (".subckt lq_core a b vdd vss\nXM1 a m1 t1 t2 t3 t4 t5 t6 t7 t8 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 "
            "ld rst vdd vss lq_seg\nXDIV a rst ckd ld str vdd vss lq_div8\nXLA m1 vdd vss lq_stdin\n"
            "XLB a vdd vss lq_stdin\nXLC m1 ckd vdd vss lq_mixed\n.ends lq_core\n")
    with pytest.raises(bench.BenchError):
        bench.settle_core(core)
    core = core.replace("XM1", "XM1").replace("lq_seg\n", "lq_seg\n" + "".join(
        f"XM{k} a m{k} t1 t2 t3 t4 t5 t6 t7 t8 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst vdd vss lq_seg\n"
        for k in range(2, 6)), 1)
    names = [line.split()[0] for line in bench.settle_core(core).splitlines() if line.split()]
    assert "XLA" not in names and "XLB" in names and "XLC" in names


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


# ---------------------------------------------------------------- the stepped codes

R1 = 1.1 * NS        # first ck_div rise


def write_stepped(path, errs_ps, bbs, stop_ns=None, r1=R1, drop=None):
    """A stepped run's waveforms: ck_div rise k (k = 1, 2, ..) at r1 + (k - 1) 2 ns; code j
    (j >= 1 from rise j) is in the line from 5 periods after that rise, so the detector's input
    error is errs_ps[j] there; its decision bbs[j] stands on bb_q from rise j + 2 + 50 ps to the
    next rise + 50 ps."""
    n = len(errs_ps)
    stop = (stop_ns * NS) if stop_ns else r1 + n * DIV + 0.2 * NS
    t = np.arange(0, stop, 1 * PS)
    rises = r1 + np.arange(n + 2) * DIV
    pd_r = 0.3 * NS + np.arange(int(stop / T) + 1) * T
    in_line = np.searchsorted(rises + 5 * T, pd_r, side="right")    # code index in the line
    err = np.asarray(errs_ps)[np.clip(in_line, 0, n - 1)] * PS
    bb = np.zeros_like(t)
    for j, b in enumerate(bbs):
        bb[(t >= rises[j + 1] + 50 * PS) & (t < rises[j + 2] + 50 * PS)] = VDD * b
    cols = {"ck_pad": square(t, 25 * PS, T / 2, T), "xcore.ck_x": square(t, 40 * PS, T / 2, T),
            "xcore.ck_m": square(t, 0.3 * NS + 0.2 * PS, T / 2, T),
            "xcore.ck_pd": train(t, pd_r, T / 2), "xcore.m4": train(t, pd_r + err, T / 2),
            "ck_div": square(t, r1, DIV / 2, DIV),
            "ld": VDD - square(t, r1 + 4 * T, DIV / 2, DIV), "xcore.strobe": square(t, r1 + T, T, DIV),
            "bb_q": bb}
    if drop:
        del cols[drop]
    names = list(cols)
    data = np.column_stack([t] + [cols[k] for k in names])
    np.savetxt(path, data, fmt="%.7e", header="time " + " ".join(f"v({k})" for k in names), comments="")


CODES = [(1, 21), (1, 22), (1, 23), (1, 24)]


def test_stepped_decisions_known_answer_either_sign(tmp_path):
    path = tmp_path / "pre.txt"
    for errs, bbs in (([-5.1, -3.3, -1.5, 0.4], [1, 1, 0, 0]), ([6.2, 2.0, -2.2, -7.5], [0, 0, 1, 1])):
        write_stepped(path, errs, bbs)
        got = bench.stepped_decisions(path, FIN, VDD, R1, CODES, "test")
        assert [g[0] for g in got] == CODES
        assert [g[1] for g in got] == bbs
        assert [g[2] for g in got] == pytest.approx(errs, abs=0.02)


def test_stepped_decisions_ending_before_the_last_read_fails(tmp_path):
    path = tmp_path / "pre.txt"
    write_stepped(path, [-5.1, -3.3, -1.5, 0.4], [1, 1, 0, 0], stop_ns=(R1 + 4 * DIV + 0.05 * NS) / NS)
    with pytest.raises(bench.BenchError, match="data end|ck_div rises"):
        bench.stepped_decisions(path, FIN, VDD, R1, CODES, "test")


def test_stepped_decisions_with_the_divider_moved_fails(tmp_path):
    path = tmp_path / "pre.txt"
    write_stepped(path, [-5.1, -3.3, -1.5, 0.4], [1, 1, 0, 0], r1=R1 + 60 * PS)
    with pytest.raises(bench.BenchError, match="moved"):
        bench.stepped_decisions(path, FIN, VDD, R1, CODES, "test")


def test_stepped_decisions_without_bb_q_fails(tmp_path):
    path = tmp_path / "pre.txt"
    write_stepped(path, [-5.1, -3.3, -1.5, 0.4], [1, 1, 0, 0], drop="bb_q")
    with pytest.raises(measure.MeasureError):
        bench.stepped_decisions(path, FIN, VDD, R1, CODES, "test")


def test_stepped_schedule_moves_the_bus_150_ps_after_each_rise():
    schedule, t_read = bench.stepped_schedule(FIN, R1, CODES)
    assert schedule[0] == (0.0, 1, 21)
    assert [s[0] for s in schedule[1:]] == pytest.approx([R1 + 150 * PS, R1 + DIV + 150 * PS, R1 + 2 * DIV + 150 * PS])
    assert [s[1:] for s in schedule] == CODES
    assert t_read == pytest.approx(R1 + 4 * DIV + 100 * PS)


# ---------------------------------------------------------------- the transistor run's bus

def test_hold_command_sets_the_flip_code():
    text = bench.hold_command(VDD, (2, 37))     # c bus 0000011, f 100101
    levels = {line.split()[1]: float(line.split()[-1]) for line in text.splitlines()}
    assert levels == {"vhc0": VDD, "vhc1": VDD, **{f"vhc{i}": 0.0 for i in range(2, 8)},
                      "vhf0": VDD, "vhf1": 0.0, "vhf2": VDD, "vhf3": 0.0, "vhf4": 0.0, "vhf5": VDD}


def test_bus_hand_over_takes_stepped_held_then_logic():
    text = bench.bus_hand_over([(0.0, 1, 21), (1.25 * NS, 1, 22)], 9.25 * NS, 18.1 * NS)
    lines = text.splitlines()
    for name in bench.BUS_BITS:
        logic = "d" + name
        assert f"ams{name} [ds{name} ~dsela] ms{name} dand" in lines
        assert f"amh{name} [dh{name} dsela ~dselb] mh{name} dand" in lines
        assert f"aml{name} [{logic} dselb] ml{name} dand" in lines
        assert f"am{name} [ms{name} mh{name} ml{name}] m{name} dor" in lines
    assert "aml_oe" not in text and "amloe [doe dselb] mloe dand" in lines
    assert "amstdc_en [dsten ~dselb] mstdc_en dand" in lines
    assert "Vsela sela 0 pwl(0 0 9.2500n 0 9.2700n {vdd})" in lines
    assert "Vselb selb 0 pwl(0 0 18.1000n 0 18.1200n {vdd})" in lines
    # f0 is 1 at C1 f21 and 0 at C1 f22: one fall 1.25 ns in
    assert "Vsf0 sf0 0 pwl(0 {1.0*vdd} 1.2500n {1.0*vdd} 1.2700n {0.0*vdd})" in lines
    # the transistor deck's bus drivers take the mux, and the logic is watched on l*
    deck = bench.loop_deck("t", FIN, None, 40.0, pause=True,
                           hand_over=([(0.0, 1, 21)], 9.25 * NS, 18.1 * NS))
    assert "abus [mc0 mc1 mc2 mc3 mc4 mc5 mc6 mc7 mf0 mf1 mf2 mf3 mf4 mf5 mtdc_en moe]" in deck
    assert "+ [lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lf0 lf1 lf2 lf3 lf4 lf5 ltdc_en loe] dacb" in deck


def test_step_plan_refuses_stepped_codes_that_run_into_the_write():
    est = {"c": 1, "f_est": 24, "kc_below": 44, "kc_above": 44, "slope_held": 1.7,
           "held": {"phases": {"tdiv": R1}, "div_rise": R1}}
    plan = bench.step_plan(FIN, est)
    assert plan["t_pause"] < bench.T_WRITE_NS * NS and plan["t_hold"] > plan["t_pause"]
    assert plan["t_sel"] == pytest.approx(plan["t_load"] + 1 * NS)
    late = dict(est, held={"phases": {"tdiv": 2.0 * NS}, "div_rise": 2.0 * NS})
    with pytest.raises(bench.BenchError, match="too close to the write"):
        bench.step_plan(FIN, late)


# ---------------------------------------------------------------- the behavioural runs' retries

def _fake_runs(monkeypatch, tmp_path, logs):
    """run_ngspice that fails with the given logs in turn (None passes) and records each deck."""
    decks = []

    def fake(folder, deck_name, text, env):
        log = logs[len(decks)]
        decks.append(text)
        (folder / (deck_name + ".log")).write_text(log or "")
        if log is not None:
            raise bench.BenchError("ngspice exit code 1")
        return "ok"
    monkeypatch.setattr(bench, "run_ngspice", fake)
    return decks


DECK = "* t\nVdd vdd 0 {vdd}\n.tran 2.5p 6n uic\n.end\n"
SMALL = "doAnalyses: TRAN:  Timestep too small; trouble with node \"m4\"\n"
START = "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"ck_pad\"\n"


def test_behavioural_run_retries_at_2p_then_with_a_supply_ramp(monkeypatch, tmp_path):
    decks = _fake_runs(monkeypatch, tmp_path, [START, START, None])
    assert bench.run_behavioural(tmp_path, "d.sp", DECK, None) == "ok"
    assert ".tran 2.5p " in decks[0] and ".tran 2p " in decks[1] and ".tran 2p " in decks[2]
    assert bench.SUPPLY in decks[1] and bench.SUPPLY_RAMP in decks[2] and bench.SUPPLY not in decks[2]


def test_behavioural_run_stops_after_2p_when_it_passes(monkeypatch, tmp_path):
    decks = _fake_runs(monkeypatch, tmp_path, [SMALL, None])
    assert bench.run_behavioural(tmp_path, "d.sp", DECK, None) == "ok" and len(decks) == 2


def test_behavioural_run_keeps_other_failures(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, tmp_path, ["Error: no such vector\n"])
    with pytest.raises(bench.BenchError):
        bench.run_behavioural(tmp_path, "d.sp", DECK, None)
    decks = _fake_runs(monkeypatch, tmp_path, [START, SMALL])
    with pytest.raises(bench.BenchError):
        bench.run_behavioural(tmp_path, "d.sp", DECK, None)
    assert len(decks) == 2
    decks = _fake_runs(monkeypatch, tmp_path, [START, START, START])
    with pytest.raises(bench.BenchError):
        bench.run_behavioural(tmp_path, "d.sp", DECK, None)
    assert len(decks) == 3
