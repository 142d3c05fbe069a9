#!/usr/bin/env python3
"""Writes the seg_random_reset_* test inputs beside this script.

    python3 -m tests.cases.seg_random_make_cases

Each is a wrdata file of benches/seg_random.py's columns over 0.8 ns, 4 ps a row, in and out
a 4.4 GHz square wave. The storage nodes start at seed 1's word (benches.seg_random.word) and
each node whose bit differs from the measurement code's crosses vdd/2 at 10 ps plus 5 ps for
each place in STORE, in a 10 ps ramp: good (every node reaches its bit, the last crossing at
fq5's 75 ps), late (fq5 stays at its power-up 1) and garbled (good with one number cut in two).
"""
from pathlib import Path

import numpy as np

from benches import seg_random

HERE = Path(__file__).resolve().parent
VDD = 0.7
FIN = 4.4e9
RAMP = 10e-12


def crossing_time(k):
    return 10e-12 + 5e-12 * k


def columns(stuck=()):
    t = np.arange(0, 201) * 4e-12
    square = VDD * (((t * FIN) % 1.0) < 0.5)
    cols = {"time": t, "v(in)": square, "v(out)": np.roll(square, 15)}
    start = seg_random.word(1)
    for k, node in enumerate(seg_random.STORE):
        b0, b1 = start[node], seg_random.MEAS_BITS[node]
        if b0 == b1 or node in stuck:
            cols[f"v(xdut.{node})"] = np.full_like(t, VDD * b0)
            continue
        x = np.clip((t - crossing_time(k)) / RAMP + 0.5, 0, 1)
        cols[f"v(xdut.{node})"] = VDD * (b0 + (b1 - b0) * x)
    return cols


def text(cols):
    names = list(cols)
    rows = [" ".join(f"{cols[n][i]:.5e}" for n in names) for i in range(len(cols["time"]))]
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


def main():
    good = text(columns())
    (HERE / "seg_random_reset_good.txt").write_text(good)
    (HERE / "seg_random_reset_late.txt").write_text(text(columns(stuck=("fq5",))))
    lines = good.splitlines()
    fields = lines[100].split()
    fields[5] = fields[5][:4] + "-" + fields[5][4:] + "x"
    lines[100] = " ".join(fields)
    (HERE / "seg_random_reset_garbled.txt").write_text("\n".join(lines) + "\n")
    print("wrote seg_random_reset_good.txt, seg_random_reset_late.txt, seg_random_reset_garbled.txt")


if __name__ == "__main__":
    main()
