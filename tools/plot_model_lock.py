#!/usr/bin/env python3
"""Plot the model's lock from reset at 3.6, 4.0 and 4.4 GHz.

    python3 -m tools.plot_model_lock build/model-tt [OUT.png]

Reads the model bench's run records (FOLDER/scenarios/closure_results.json, written by
python3 -m model.bench --model) and plots the code position (coarse x 44 + fine, read just
after every ck_div rise) and the quarter error (slave delay against T/4) against time from the
reset's release. This file generated doc/lock_model_tt.png from the run named in its title.
"""
import json
import sys
from pathlib import Path

K = 44


def main():
    folder = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else folder / "lock_model.png"
    results = {r["name"]: r for r in json.loads((folder / "scenarios" / "closure_results.json").read_text())}
    fit = json.loads((folder / "fit.json").read_text())
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for name, label in (("lock_3g6", "3.6 GHz"), ("lock_4g0", "4.0 GHz"), ("lock_4g4", "4.4 GHz")):
        if name not in results:
            raise SystemExit(f"plot: no run {name} in {folder}")
        rec = results[name]
        t0 = rec["t_release_ps"]
        rows = [r for r in rec["rows"] if r[1] != 0xFF]
        t = [(r[0] - t0) / 1e3 for r in rows]
        pos = [r[1].bit_length() * K + r[2] for r in rows]
        line = top.step(t, pos, where="post", label=label)[0]
        locked = [(r[0] - t0) / 1e3 for r in rows if r[5]]
        if locked:
            top.axvline(locked[0], color=line.get_color(), linestyle=":", linewidth=1)
        q = [(tq - t0) / 1e3 for tq, _ in rec["quarter"]]
        bottom.plot(q, [e for _, e in rec["quarter"]], color=line.get_color(), linewidth=0.8)
    top.set_ylabel("code (C x 44 + f)")
    top.legend(loc="lower right")
    top.set_title(f"Model, lock from reset ({fit['corner']}; dotted: lock flag)\n{fit['generator']}", fontsize=8)
    bottom.axhline(5, color="grey", linewidth=0.5)
    bottom.axhline(-5, color="grey", linewidth=0.5)
    bottom.set_ylim(-20, 20)
    bottom.set_ylabel("quarter error (ps)")
    bottom.set_xlabel("time from reset release (ns)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"plot: wrote {out}")


if __name__ == "__main__":
    main()
