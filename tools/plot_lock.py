#!/usr/bin/env python3
"""Plot the closed transistor loop's lock transient at each corner (doc/lock_transient.png).

    python3 -m tools.plot_lock [build/loop-full-tt build/loop-full-ss build/loop-full-ff]

Reads each run folder's loop.txt (the whole transistor loop, python3 -m model.bench --full, or
a loop bench's settle/ or transistor/ folder) and plots the code position
(coarse x K + fine, read just after every ck_div rise) and the lock flag against time. This file
generated doc/lock_transient.png; the runs it read are named in the figure's title lines.
"""
import sys
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent

K = 44
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def trace(folder):
    corner = next(p for p in reversed(folder.parts) if p.split("-")[-1] in VDD).split("-")[-1]
    vdd = VDD[corner]
    names = ["ck_div", "lock"] + [f"c{i}" for i in range(8)] + [f"f{i}" for i in range(6)]
    w = measure.load_wrdata(folder / "loop.txt", names)
    t = w["time"]
    reads = measure.crossings(t, w["ck_div"], vdd / 2, "rise") + 0.2e-9
    reads = reads[reads < t[-1]]
    bits = lambda n, lv: measure.levels_to_bits(measure.sample(t, w[n], reads), lv)
    cbus = measure.bus_value([bits(f"c{i}", vdd) for i in range(8)])
    fine = measure.bus_value([bits(f"f{i}", vdd) for i in range(6)])
    coarse = np.array([bin(int(v) & 0x7F).count("1") for v in cbus])
    pos = np.where(cbus == 0xFF, np.nan, coarse * K + fine)
    return corner, reads, pos, bits("lock", 1.0)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folders = [Path(a) for a in sys.argv[1:]] or [ROOT / "build" / f"loop-full-{c}" for c in ("tt", "ss", "ff")]
    fig, axes = plt.subplots(1, len(folders), figsize=(9, 2.8), sharey=False)
    for ax, folder in zip(np.atleast_1d(axes), folders):
        corner, t, pos, lock = trace(folder)
        ax.step(t * 1e9, pos, where="post", label="code (C x 44 + f)")
        ax2 = ax.twinx()
        ax2.step(t * 1e9, lock, where="post", color="tab:red", label="lock")
        ax2.set_ylim(-0.1, 1.5)
        ax2.set_yticks([0, 1])
        ax.set_title(f"{corner}, 4 GHz", fontsize=9)
        ax.set_xlabel("time (ns)")
        ax.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("code position")
    fig.suptitle("closed transistor loop: one override write, tracking, lock and hold (model/bench.py --full)", fontsize=9)
    fig.tight_layout()
    out = ROOT / "doc" / "lock_transient.png"
    fig.savefig(out, dpi=90)
    print(f"# wrote {out}")


if __name__ == "__main__":
    main()
