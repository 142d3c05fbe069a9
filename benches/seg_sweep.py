#!/usr/bin/env python3
"""Delay of one lq_seg against coarse and fine code at one corner (benches/seg_tune.sp).

    python3 -m benches.seg_sweep --corner tt|ss|ff [--plot] [--jobs N] [--fin HZ]

Runs seg_tune.sp for C = 0..7 at f = 0 and 63, and for f = 0..60 step 4, 15, 16, 31, 32, 47,
48 and 63 at C = 3, each in its own folder build/bench/seg_sweep-<corner>/c<C>_f<ff>/ with the
corner's header from benches/ngrun.py, at most 4 ngspice processes at once. Writes
build/bench/seg_sweep-<corner>.csv (C, f, d_rise, d_fall in ps) and prints, as "name = value":

    d(C, f)            = (d_rise + d_fall) / 2
    seg_min_ps         = d(0, 0)
    seg_max_ps         = d(7, 63)
    coarse step s_C    = d(C+1, 0) - d(C, 0),              C = 0..6
    coarse_step_min_ps = min s_C,  coarse_step_max_ps = max s_C
    fine range r_C     = d(C, 63) - d(C, 0),               C = 0..7
    fine_range_min_ps  = min r_C
    fine_over_coarse   = min over C = 0..6 of r_C / s_C
    fine_lsb_max_ps    = max over adjacent measured codes f_i < f_j at C = 3 and over both edges
                         of (d_edge(3, f_j) - d_edge(3, f_i)) / (f_j - f_i)
    fine_monotonic     = 1 if every such step is > 0 for d_rise and for d_fall, else 0
    duty_err_ps_max    = max over all points of |d_rise - d_fall|
    duty_err_ps_c0_3   = the same over the points at C = 0..3 (where the loop settles)

seg_tune.sp times the first input and output edges after 1.2 periods, so a delay above about
0.88 T pairs with the previous input edge and reads as d - T. At ss d(7, 63) is about 225 ps
(0.9 T at 4 GHz), so ss runs at 3 GHz; tt and ff run at 4 GHz. A delay outside (0, T) fails.
With --plot, also writes doc/seg_tuning_<corner>.png (needs matplotlib).
"""
import argparse
import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import ngrun

ROOT = ngrun.ROOT
SEG_TUNE = ROOT / "benches" / "seg_tune.sp"
FIN = {"tt": 4e9, "ff": 4e9, "ss": 3e9}
MAX_JOBS = 4
FINE_C = 3
COLUMNS = ("C", "f", "d_rise", "d_fall")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SweepError(Exception):
    """A run or a table that can't give the figures."""


# ---------------------------------------------------------------- the points

def sweep_points():
    """(C, f) of every run: C = 0..7 at f = 0 and 63, then the fine codes at C = 3."""
    points = [(c, f) for c in range(8) for f in (0, 63)]
    fine = sorted(set(range(0, 64, 4)) | {15, 16, 31, 32, 47, 48, 63})
    points += [(FINE_C, f) for f in fine if (FINE_C, f) not in points]
    return points


# ---------------------------------------------------------------- one run

def compose(deck_text, params):
    """The deck with `.include header.spice / cells.spice` after its title and the .param
    overrides before its last .end (as ngrun.py does)."""
    title, body = deck_text.split("\n", 1)
    lines = body.splitlines()
    extra = [f".param {k}={v}" for k, v in params.items()]
    end = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not end:
        raise SweepError("deck has no .end line")
    lines[end[-1]:end[-1]] = extra
    return f"{title}\n.include header.spice\n.include cells.spice\n" + "\n".join(lines) + "\n"


def parse_values(log, names):
    """The values of `name = number` lines for each of names; each must appear exactly once."""
    found = {}
    for name, value in VALUE.findall(log):
        found.setdefault(name.lower(), []).append(value)
    out = {}
    for name in names:
        values = found.get(name.lower(), [])
        if len(values) != 1:
            raise SweepError(f"log has {len(values)} values of {name}")
        x = float(values[0])
        if not math.isfinite(x):
            raise SweepError(f"{name} = {values[0]} is not finite")
        out[name] = x
    return out


def run_point(corner_name, c, f, fin, base):
    """Run seg_tune.sp at (C, f) in base/c<C>_f<ff>/; return (C, f, d_rise, d_fall) in ps."""
    folder = base / f"c{c}_f{f:02d}"
    deck = compose(SEG_TUNE.read_text(), {"ccode": c, "fcode": f, "fin": f"{fin:g}"})
    try:
        log = ngrun.run_deck(folder, deck, ngrun.corner(corner_name))
    except SystemExit as e:
        raise SweepError(f"C={c} f={f}: {e}") from None
    try:
        ngrun.check_log(log)
    except SystemExit as e:
        raise SweepError(f"C={c} f={f}: {e}; see {folder}/run.log") from None
    v = parse_values(log, ("d_rise", "d_fall"))
    period_ps = 1e12 / fin
    for name in ("d_rise", "d_fall"):
        if not 0 < v[name] < period_ps:
            raise SweepError(f"C={c} f={f}: {name} = {v[name]:.2f} ps outside (0, {period_ps:.1f})"
                             " ps: edges paired across a period")
    return c, f, v["d_rise"], v["d_fall"]


# ---------------------------------------------------------------- the table

def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(COLUMNS)
        for c, f, r, fa in sorted(rows):
            w.writerow([c, f, f"{r:.4f}", f"{fa:.4f}"])


def read_csv(path):
    """{(C, f): (d_rise, d_fall)} from a sweep csv; columns found by name, any order.

    Raises SweepError on a missing file, a missing column, a row of the wrong length, a value
    that is not a number (or not finite), a code out of range, a repeated point, or no rows.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    with open(path, newline="") as src:
        rows = [row for row in csv.reader(src) if row and any(x.strip() for x in row)]
    if not rows:
        raise SweepError(f"{path}: empty file")
    header = [h.strip() for h in rows[0]]
    index = {}
    for name in COLUMNS:
        if header.count(name) != 1:
            raise SweepError(f"{path}: header has {header.count(name)} columns named {name}")
        index[name] = header.index(name)
    table = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise SweepError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            c = int(row[index["C"]])
            f = int(row[index["f"]])
            r = float(row[index["d_rise"]])
            fa = float(row[index["d_fall"]])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {row}") from None
        if not (math.isfinite(r) and math.isfinite(fa)):
            raise SweepError(f"{path}:{number}: nan or inf in {row}")
        if not (0 <= c <= 7 and 0 <= f <= 63):
            raise SweepError(f"{path}:{number}: code C={c} f={f} out of range")
        if (c, f) in table:
            raise SweepError(f"{path}:{number}: point C={c} f={f} repeated")
        table[(c, f)] = (r, fa)
    if not table:
        raise SweepError(f"{path}: no data rows")
    return table


def _get(table, c, f):
    if (c, f) not in table:
        raise SweepError(f"no point C={c} f={f} in the table")
    return table[(c, f)]


def mean(table, c, f):
    r, fa = _get(table, c, f)
    return (r + fa) / 2


# ---------------------------------------------------------------- the figures

def coarse_steps(table):
    """s_C = d(C+1, 0) - d(C, 0) for C = 0..6 (rise/fall means)."""
    return [mean(table, c + 1, 0) - mean(table, c, 0) for c in range(7)]


def fine_ranges(table):
    """r_C = d(C, 63) - d(C, 0) for C = 0..7 (rise/fall means)."""
    return [mean(table, c, 63) - mean(table, c, 0) for c in range(8)]


def fine_over_coarse(table):
    """Least over C = 0..6 of r_C / s_C; a coarse step that is not positive raises."""
    steps = coarse_steps(table)
    ranges = fine_ranges(table)
    for c, s in enumerate(steps):
        if s <= 0:
            raise SweepError(f"coarse step {c}->{c + 1} is {s:.3f} ps, not positive")
    return min(r / s for r, s in zip(ranges, steps))


def fine_steps(table, c=FINE_C):
    """[(f_i, f_j, rise step per code, fall step per code)] between adjacent measured codes."""
    codes = sorted(f for (cc, f) in table if cc == c)
    if len(codes) < 2:
        raise SweepError(f"fewer than two fine codes measured at C={c}")
    out = []
    for lo, hi in zip(codes, codes[1:]):
        (r0, f0), (r1, f1) = table[(c, lo)], table[(c, hi)]
        out.append((lo, hi, (r1 - r0) / (hi - lo), (f1 - f0) / (hi - lo)))
    return out


def fine_lsb_max(table, c=FINE_C):
    return max(max(r, fa) for _, _, r, fa in fine_steps(table, c))


def fine_monotonic(table, c=FINE_C):
    return int(all(r > 0 and fa > 0 for _, _, r, fa in fine_steps(table, c)))


def duty_err_max(table, coarse=range(8)):
    """Largest |d_rise - d_fall| over the points whose coarse code is in `coarse`."""
    values = [abs(r - fa) for (c, _), (r, fa) in table.items() if c in coarse]
    if not values:
        raise SweepError(f"no point at C in {list(coarse)}")
    return max(values)


def figures(table):
    """Every figure of the sweep, in print order; a point the sweep needs that is missing raises."""
    for c, f in sweep_points():
        _get(table, c, f)
    steps = coarse_steps(table)
    return {
        "seg_min_ps": mean(table, 0, 0),
        "seg_max_ps": mean(table, 7, 63),
        "coarse_step_min_ps": min(steps),
        "coarse_step_max_ps": max(steps),
        "fine_range_min_ps": min(fine_ranges(table)),
        "fine_over_coarse": fine_over_coarse(table),
        "fine_lsb_max_ps": fine_lsb_max(table),
        "fine_monotonic": fine_monotonic(table),
        "duty_err_ps_max": duty_err_max(table),
        "duty_err_ps_c0_3": duty_err_max(table, range(4)),
    }


# ---------------------------------------------------------------- the plot

def plot(table, corner_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for c in range(8):
        codes = sorted(f for (cc, f) in table if cc == c)
        a.plot(codes, [mean(table, c, f) for f in codes], marker=".", ms=3, lw=1,
               label=f"C={c}")
    a.set_xlabel("fine code f")
    a.set_ylabel("delay (ps), rise/fall mean")
    a.set_title(f"lq_seg delay, {corner_name}", fontsize=9)
    a.legend(fontsize=6, ncol=2)
    a.grid(alpha=0.3)
    steps = fine_steps(table)
    mid = [(lo + hi) / 2 for lo, hi, _, _ in steps]
    b.step(mid, [r for _, _, r, _ in steps], where="mid", label="rise")
    b.step(mid, [fa for _, _, _, fa in steps], where="mid", label="fall")
    b.axhline(0, color="k", lw=0.5)
    b.set_xlabel("fine code (middle of the measured step)")
    b.set_ylabel("step per code (ps)")
    b.set_title(f"C={FINE_C} fine steps, {corner_name}", fontsize=9)
    b.legend(fontsize=7)
    b.grid(alpha=0.3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------- main

def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True, choices=("tt", "ss", "ff"))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (1 to 4)")
    ap.add_argument("--fin", type=float, default=None, help="input frequency (Hz)")
    ap.add_argument("--plot", action="store_true")
    a = ap.parse_args()
    if not 1 <= a.jobs <= MAX_JOBS:
        raise SystemExit(f"seg_sweep: --jobs must be 1 to {MAX_JOBS}")
    fin = a.fin if a.fin else FIN[a.corner]
    base = ROOT / "build" / "bench" / f"seg_sweep-{a.corner}"
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        futures = [pool.submit(run_point, a.corner, c, f, fin, base) for c, f in sweep_points()]
        errors, rows = [], []
        for fut in futures:
            try:
                rows.append(fut.result())
            except SweepError as e:
                errors.append(str(e))
    if errors:
        raise SystemExit("seg_sweep failed:\n  " + "\n  ".join(errors))
    out = ROOT / "build" / "bench" / f"seg_sweep-{a.corner}.csv"
    write_csv(rows, out)
    table = read_csv(out)
    print(f"# corner {a.corner}, input {fin / 1e9:g} GHz, {len(rows)} runs, table {out}")
    for name, value in figures(table).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if a.plot:
        png = ROOT / "doc" / f"seg_tuning_{a.corner}.png"
        plot(table, a.corner, png)
        print(f"# plot {png}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as e:
        raise SystemExit(f"seg_sweep: {e}")
