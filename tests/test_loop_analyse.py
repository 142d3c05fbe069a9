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
