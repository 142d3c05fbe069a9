#!/usr/bin/env python3
"""Plot the whole transistor loop's lock transient from reset (doc/lock_transient.png).

    python3 -m tools.plot_lock [build/loop-full-tt] [out.png]

Reads a finished `python3 -m model.bench --full` run folder (loop.txt, loop_header.spice and
run.txt, which names the commit and command) and plots the logic's code after every ck_div
rise with the lock flag, and the quarter error of every rising and falling edge pair once both
outputs run. The title names the run.
"""
import re
import sys
from pathlib import Path

import numpy as np

from model import bench, measure

ROOT = Path(__file__).resolve().parent.parent


def run_info(folder):
    info = dict(line.split(" ", 1) for line in (folder / "run.txt").read_text().splitlines() if " " in line)
    for key in ("commit", "corner", "fin", "command"):
        if key not in info:
            raise SystemExit(f"plot_lock: {folder / 'run.txt'} has no {key}")
    return info


def quarter_series(path, fin, vdd, t_from):
    """(time, error ps) of each out0 edge's pair from t_from on, for rises and for falls."""
    w = measure.load_wrdata(path, ["out0", "out90"])
    t, per, out = w["time"], 1.0 / fin, {}
    for kind in ("rise", "fall"):
        t0 = measure.crossings(t, w["out0"], vdd / 2, kind)
        t90 = measure.crossings(t, w["out90"], vdd / 2, kind)
        errs = measure.quarter_errors(t0, t90, per, t_from, t_end=t[-1])
        chosen = t0[(t0 >= t_from) & (t0 <= t[-1] - per)]
        out[kind] = (chosen, errs * 1e12)
    return out


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read the run
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "loop-full-tt"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "lock_transient.png"
    info = run_info(folder)
    fin = float(info["fin"])
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "loop_header.spice").read_text())[1])
    print(f"# reading {folder / 'loop.txt'}", flush=True)
    r = bench.analyse_reset(folder / "loop.txt", fin, vdd)
    release = r["release_ns"]
    times = np.array([x * 1e9 - release for x, *_ in r["trace"]])
    pos = np.array([np.nan if c is None else c * bench.K_FINE + f for _, c, f, *_ in r["trace"]])
    lock = np.array([lk for _, _, _, lk, *_ in r["trace"]])

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 4.6), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 2]})

    # codes and lock flag
    top.step(times, pos, where="post", color="tab:blue", label=f"code (C x {bench.K_FINE} + f)")
    meas = np.isnan(pos)
    if meas.any():
        end = r["first_ns"] if r["first"] is not None else times[-1]
        top.axvspan(0, end, color="0.9", label="measurement code")
    notes = []
    if r["first"] is not None:
        notes.append("first code C{} f{}".format(*r["first"]))
    if r["locked"]:
        notes.append("settled " + ", ".join(f"C{c} f{f}" for c, f in r["settled"]))
    top.text(0.98, 0.05, "\n".join(notes), transform=top.transAxes, ha="right", va="bottom", fontsize=8)
    flag = top.twinx()
    flag.step(times, lock, where="post", color="tab:red", label="lock")
    flag.set_ylim(-0.1, 1.6)
    flag.set_yticks([0, 1])
    flag.set_ylabel("lock", color="tab:red")
    top.set_ylabel("code position")
    top.grid(alpha=0.3)
    top.legend(loc="upper left", fontsize=8)

    # quarter error once both outputs run
    if r["locked"]:
        series = quarter_series(folder / "loop.txt", fin, vdd, r["quarter_from_ns"] * 1e-9)
        for kind, colour in (("rise", "tab:green"), ("fall", "tab:purple")):
            x, e = series[kind]
            bottom.plot(x * 1e9 - release, e, ".", ms=3, color=colour, label=f"{kind}, worst {np.max(np.abs(e)):.2f} ps")
        bottom.axhline(0, color="0.5", lw=0.8)
        bottom.legend(loc="upper left", fontsize=8)
    bottom.set_ylabel("quarter error (ps)")
    bottom.set_xlabel("time after reset release (ns)")
    bottom.grid(alpha=0.3)

    lock_text = f"lock flag at {r['lock_ns']:.1f} ns" if r["locked"] else "no lock"
    fig.suptitle(f"Whole transistor loop from reset, {info['corner']}, {fin / 1e9:.1f} GHz, schematic, {lock_text}\n"
                 f"commit {info['commit']}: {info['command']}", fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=90)
    print(f"# wrote {target}")


if __name__ == "__main__":
    main()
