#!/usr/bin/env python3
"""Generates the logic_* test inputs beside this script.

    python3 -m tests.cases.logic_make_cases

logic_reset_good.txt is the log of tests/rtl/tb_reset.sv at the current RTL, copied by hand; the
other reset logs are cut or garbled from it here. The records are small hand-made runs in the
layout of model/closure.py (rows read after each ck_div rise: t_ps, c, f, tdc_en, oe, lock,
cal_fail; the slave's cs, fs that follow are left out, as no judge of these records reads
them), at 500 MHz, K 44:
  logic_lock_*.json     lock at C1 f30 after a load at C1 f14; the first SEARCH step is 16 (good)
                        or 8 (step8); the window file leaves the coarse window (C1 to C3)
  logic_refstop_*.json  locked at C1 f22, reference stopped from 100 to 150 ns; clean (no bus
                        change), moved (one change inside the stop), edge (one change exactly
                        at the return, which is still inside the stop)
"""
import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
MEAS = (0xFF, 0x00)
CK = 2000


def row(t, code, tdc_en=0, oe=0, lock=0, cal_fail=0):
    c, f = code
    return [t, (1 << c) - 1 if c is not None else 0xFF, f, tdc_en, oe, lock, cal_fail]


def lock_record(first_step, leave_window=False):
    rows = []
    t = 1000
    for i in range(4):
        rows.append(row(t, (None, MEAS[1]), tdc_en=int(i == 1)))
        t += CK
    path = [(1, 14), (1, 14 + first_step)]
    if leave_window:
        path.append((3, 10))
    path += [(1, 30), (1, 31)] * 6
    for n, code in enumerate(path):
        locked = int(n >= len(path) - 6)
        rows += [row(t, code, oe=locked, lock=locked), row(t + CK, code, oe=locked, lock=locked)]
        t += 2 * CK
    quarter = [[r[0] + 50, 0.4 if k % 2 else -0.6] for k, r in enumerate(rows)]
    return {"name": "lock", "t_release_ps": 0.0, "t_end_ps": float(t), "rows": rows, "quarter": quarter}


def refstop_record(change_at=None):
    rows, edges = [], []
    t = 1000
    while t < 100000:
        rows.append(row(t, (1, 22), oe=1, lock=1))
        t += CK
    for k in range(int(100000 / 250)):
        edges += [[k * 250.0, 1], [k * 250.0 + 125.0, 0]]
    back = 150000.0
    edges += [[back, 1], [back + 125.0, 0]]
    t = 151000
    n = 0
    while t < 220000:
        locked = int(n >= 8)
        rows.append(row(t, (1, 22 + (n >= 4) * (n % 2)), oe=locked, lock=locked))
        t += CK
        n += 1
    changes = [] if change_at is None else [[change_at, 0xFF, 22], [change_at + 1, 0xFF, 63]]
    quarter = [[r[0] + 50, 0.5] for r in rows]
    return {"name": "refstop_low", "rows": rows, "ref_edges": edges, "bus_changes": changes,
            "ref_lost": [[102000.0, 1], [150070.0, 0]], "quarter": quarter, "t_end_ps": 220000.0}


def main():
    good = (HERE / "logic_reset_good.txt").read_text()
    (HERE / "logic_reset_missing.txt").write_text(good.replace("unknown_outputs = 0\n", ""))
    (HERE / "logic_reset_garbled.txt").write_text(good.replace("unknown_outputs = 0", "unknown_outputs = 0x"))
    (HERE / "logic_reset_twice.txt").write_text(good + "unknown_outputs = 3\n")
    records = {
        "logic_lock_good.json": lock_record(16),
        "logic_lock_step8.json": lock_record(8),
        "logic_lock_window.json": lock_record(16, leave_window=True),
        "logic_refstop_clean.json": refstop_record(),
        "logic_refstop_moved.json": refstop_record(120000.0),
        "logic_refstop_edge.json": refstop_record(150000.0 - 1),
    }
    for name, rec in records.items():
        (HERE / name).write_text(json.dumps(rec) + "\n")


if __name__ == "__main__":
    main()
