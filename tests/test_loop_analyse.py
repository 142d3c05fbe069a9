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


# ---------------------------------------------------------------- the settling run's core

def test_settle_core_swaps_segments_and_divider_keeps_the_rest():
    core = (ROOT / "cells" / "lq_core.sp").read_text()
    text = bench.settle_core(core)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt lq_core_settle ") and lines[-1] == ".ends lq_core_settle"
    assert sum(line.endswith(" lqb_seg") for line in lines) == 5
    # the behavioural slave takes its own bus, the masters theirs
    segs = {line.split()[0]: line.split()[11:25] for line in lines if line.endswith(" lqb_seg")}
    assert segs["XS1"] == [f"cs{i}" for i in range(8)] + [f"fs{i}" for i in range(6)]
    for k in range(1, 5):
        assert segs[f"XM{k}"] == [f"c{i}" for i in range(8)] + [f"f{i}" for i in range(6)]
    assert " cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 fs0 fs1 fs2 fs3 fs4 fs5 tdc_en " in lines[0]
    assert not any(line.split() and line.split()[-1] in ("lq_seg", "lq_div8") for line in lines)
    assert sum(" lqb_div8 " in line for line in lines) == 1
    # a behavioural segment keeps its input load where a transistor block drives it (ck_m,
    # ck_s); every transistor block stays
    assert sorted(line.split()[1] for line in lines if line.startswith("XBL") and line.endswith("lq_segin")) \
        == ["ck_m", "ck_s"]
    for block in ("lq_inbuf", "lq_bbpd", "lq_obuf", "lq_refdet"):
        assert any(line.split() and line.split()[-1] == block for line in lines)
    # the TDC's samplers load behavioural taps only: its gate stays on ck_x, strobe and tdc_en,
    # and the 32 word bits are held low
    assert not any(line.split() and line.split()[-1] == "lq_tdc" for line in lines)
    gate = [line.split() for line in lines if line.split() and line.split()[-1] == "lqt_gate"]
    assert len(gate) == 1 and gate[0][1:4] == ["ck_x", "strobe", "tdc_en"]
    caps = {line.split()[1]: line.split()[3] for line in lines if line.startswith("CXTDC")}
    assert caps == {gate[0][4]: "{cwire*4}", gate[0][5]: "{cwire*4}"}
    held = sorted(line.split()[1] for line in lines if line.startswith("VXTDCQ"))
    assert held == sorted(f"q{i}" for i in range(1, 33))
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


# ---------------------------------------------------------------- the transistor run's bus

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
    decks = _fake_runs(monkeypatch, tmp_path, [START, SMALL, "Error: no such vector\n"])
    with pytest.raises(bench.BenchError):
        bench.run_behavioural(tmp_path, "d.sp", DECK, None)
    assert len(decks) == 3
    decks = _fake_runs(monkeypatch, tmp_path, [START, START, START])
    with pytest.raises(bench.BenchError):
        bench.run_behavioural(tmp_path, "d.sp", DECK, None)
    assert len(decks) == 3


def test_behavioural_run_last_repeat_adds_a_shunt(monkeypatch, tmp_path):
    deck = "* t\nVdd vdd 0 {vdd}\n.options method=trap klu\n.tran 2.5p 6n uic\n.end\n"
    decks = _fake_runs(monkeypatch, tmp_path, [SMALL, SMALL, START, None])
    assert bench.run_behavioural(tmp_path, "d.sp", deck, None) == "ok" and len(decks) == 4
    assert bench.SHUNT_TO not in decks[2] and bench.SUPPLY_RAMP in decks[2]
    assert bench.SHUNT_TO in decks[3] and bench.SUPPLY_RAMP in decks[3] and ".tran 2p " in decks[3]
    decks = _fake_runs(monkeypatch, tmp_path, [SMALL, SMALL, SMALL, START, None])
    assert bench.run_behavioural(tmp_path, "d.sp", deck, None) == "ok" and len(decks) == 5
    assert bench.SHUNT_TO in decks[4] and bench.SUPPLY_RAMP in decks[4] and ".tran 1.5p " in decks[4]
    decks = _fake_runs(monkeypatch, tmp_path, [SMALL, SMALL, SMALL, SMALL, SMALL])
    with pytest.raises(bench.BenchError):
        bench.run_behavioural(tmp_path, "d.sp", deck, None)
    assert len(decks) == 5


def test_transistor_run_repeats_once_at_2p_only(monkeypatch, tmp_path):
    decks = _fake_runs(monkeypatch, tmp_path, [SMALL, None])
    assert bench.run_transistor(tmp_path, "d.sp", DECK, None) == "ok" and len(decks) == 2
    assert ".tran 2p " in decks[1] and bench.SUPPLY in decks[1]
    decks = _fake_runs(monkeypatch, tmp_path, [SMALL, SMALL])
    with pytest.raises(bench.BenchError):
        bench.run_transistor(tmp_path, "d.sp", DECK, None)
    assert len(decks) == 2
    decks = _fake_runs(monkeypatch, tmp_path, ["Error: no such vector\n"])
    with pytest.raises(bench.BenchError):
        bench.run_transistor(tmp_path, "d.sp", DECK, None)
    assert len(decks) == 1
