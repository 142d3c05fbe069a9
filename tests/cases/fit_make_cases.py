#!/usr/bin/env python3
"""Fit test inputs"""
from pathlib import Path

import numpy as np

from tests import synth

HERE = Path(__file__).resolve().parent
VDD = 0.7
EDGE = 4e-12
PER = 250e-12


def wave(t, toggles, start=0.0):
    """Level 0 or VDD from start, flipping at each toggle (vdd/2 crossing mid-ramp)."""
    return synth.wave(t, toggles, start, VDD, EDGE)


def grid(stop, toggles):
    """A 20 ps grid plus both corners of every ramp, so the piecewise-linear edges are exact."""
    corners = [a + s * EDGE / 2 for a in toggles for s in (-1, 1)]
    return np.unique(np.concatenate((np.arange(0, stop, 20e-12), corners)))


def write(name, columns, t):
    rows = [" ".join(["time"] + list(columns))]
    for i in range(len(t)):
        rows.append(" ".join(f"{x:.9e}" for x in [t[i]] + [columns[c][i] for c in columns]))
    (HERE / name).write_text("\n".join(rows) + "\n")


def pd_case():
    """A detector sweep: m4 rises 1 ps later than ck_pd in the sweep's first cycle, one cycle at
    each offset from 1 to -6 ps and back in 0.5 ps steps after two at the first; sb takes 1
    while m4 - ck_pd < -2.2 ps going down and < -1.7 ps going up (flips -2.25 and -1.75 midway
    between the points)."""
    offsets = list(np.round(np.arange(1.0, -6.01, -0.5), 2))
    sweep = [offsets[0]] * 2 + offsets + offsets[::-1][1:]
    pd_r = [50e-12 + k * PER for k in range(len(sweep) + 1)]
    m4_r = [r + s * 1e-12 for r, s in zip(pd_r, sweep)]
    state, sb = 0, []
    turn = len(offsets) + 1
    for k, s in enumerate(sweep):
        flip = -2.2 if k <= turn else -1.7
        state = 1 if s < flip else 0
        sb.append(state)
    toggles_sb, prev = [], 0
    for k, b in enumerate(sb):
        if b != prev:
            toggles_sb.append(pd_r[k] + 20e-12)
            prev = b
    every = pd_r + [r + PER / 2 for r in pd_r] + m4_r + [r + PER / 2 for r in m4_r] + toggles_sb
    t = grid((len(sweep) + 2) * PER, every)
    ck_pd = wave(t, sorted(pd_r + [r + PER / 2 for r in pd_r]))
    m4 = wave(t, sorted(m4_r + [r + PER / 2 for r in m4_r]))
    write("fit_pd_good.txt", {"v(ck_m)": ck_pd, "v(ck_pd)": ck_pd, "v(m4)": m4,
                              "v(xpd.sb)": wave(t, toggles_sb)}, t)


def refdet_case():
    """ck_pad runs at 4 GHz, stops low from 1.0 ns (last fall 0.925 ns) to 3.0 ns (next rise
    3.05 ns), runs, stops high (last rise 4.05 ns) to the fall at 6.175 ns; ref_lost rises
    1.5 ns after the last fall and 1.2 ns after the last rise, falls 60 ps and 80 ps after the
    returning edges."""
    edges = []
    for k in range(40):
        r = 50e-12 + k * PER
        f = r + PER / 2
        if not (1.0e-9 < r < 3.0e-9 or 4.06e-9 < r < 6.1e-9):
            edges.append(r)
        if not (1.0e-9 < f < 3.0e-9 or 4.06e-9 < f < 6.1e-9):
            edges.append(f)
    lost_at = [0.925e-9 + 1.5e-9, 3.05e-9 + 60e-12, 4.05e-9 + 1.2e-9, 6.175e-9 + 80e-12]
    t = grid(7e-9, edges + lost_at)
    lost = wave(t, lost_at)
    write("fit_refdet_good.txt", {"v(ck_pad)": wave(t, edges), "v(ref_lost)": lost}, t)


def broken():
    good = (HERE / "fit_refdet_good.txt").read_text().splitlines()
    garbled = good[:]
    garbled[40] = garbled[40].replace("e", "x", 1)
    (HERE / "fit_refdet_garbled.txt").write_text("\n".join(garbled) + "\n")
    (HERE / "fit_refdet_no_column.txt").write_text(
        "\n".join(" ".join(line.split()[:2]) for line in good) + "\n")


if __name__ == "__main__":
    pd_case()
    refdet_case()
    broken()
    print("fit cases written")
