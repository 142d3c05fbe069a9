#!/usr/bin/env python3
"""lq_seg started from random latch words passes edges within two input periods (R3).

    python3 -m benches.seg_random --corner tt|ss|ff [--jobs N] [--reset]

For each fixed seed 1..8 a random.Random(seed) draws the fourteen stored bits (c0..c7, f0..f5);
benches/seg_random.sp runs with `.ic` on every latch storage node (xdut.cq*, xdut.fq* at the bit,
xdut.cqb*, xdut.fqb* at its complement, the window shut), `uic`, rst_n high and ld low, at
4.4 GHz, each seed in build/bench/seg_random-<corner>/seed<k>/ (at most 4 ngspice at once).
From the run's wrdata the script counts the output's rising edges (v(out) crossing vdd/2) in
input periods 1, 2, 3, period k being [0.25 T + (k-1) T, 0.25 T + k T) (the source's rises):

    pass(seed)     = rises in period 3 >= 1       (edges within two periods)
    held(seed)     = every storage node at the end of the run on the side of vdd/2 it started on
    random_starts  = number of seeds run,  random_stuck = seeds that did not pass,
    random_held    = seeds whose word held (fewer than random_starts means ld low did not hold
                     the word, so the start was not the random one: the script then fails)

A run that fails (or runs other than once), a missing or short wrdata file, a level between
0.3 and 0.7 vdd on a storage node at the end, or a supply that does not match the corner fails
the script. The counting functions are tested in tests/test_seg_sweep.py.

With --reset the same seeds' words start the segment in reset instead: rst_n low, ld high and
the bus at the measurement code (c0..c7 high, f0..f5 low), at 4.4 and 3.6 GHz. The coarse
latches are preset and the fine ones, which have no preset, must load fine 0 through the c7
window once the input has been low. Per frequency it prints the seeds that reached the
measurement code (every storage node at its bit at the end of the run) and the time the last
node crossed vdd/2, and exits 1 when a seed did not reach it:

    reset_starts   = seeds run at both frequencies,  reset_reached = those that reached it
"""
import argparse
import random
import re
from concurrent.futures import ThreadPoolExecutor

from benches import ngrun
from model import measure

ROOT = ngrun.ROOT
DECK = ROOT / "benches" / "seg_random.sp"
SEEDS = range(1, 9)
MAX_JOBS = 4
FIN = 4.4e9
COARSE = [f"cq{k}" for k in range(8)]
FINE = [f"fq{k}" for k in range(6)]
STORE = COARSE + FINE
PERIODS = 3
RESET_FINS = (4.4e9, 3.6e9)
RESET_PARAMS = ".param rst_level=0 ld_level=1 bus_c=1"
MEAS_BITS = {node: 1 for node in COARSE} | {node: 0 for node in FINE}


class RandomError(Exception):
    """A run that can't say whether the segment passes edges."""


def word(seed):
    """{storage node: 0 or 1} for one seed."""
    rng = random.Random(seed)
    return {node: rng.randint(0, 1) for node in STORE}


def ic_lines(bits, vdd):
    """.ic lines: each storage node at its bit, its complement opposite, the window shut."""
    out = []
    for node, b in bits.items():
        comp = node[:2] + "b" + node[2:]
        out.append(f".ic v(xdut.{node})={vdd * b:g} v(xdut.{comp})={vdd * (1 - b):g}")
    out.append(f".ic v(xdut.en)=0 v(xdut.enb)={vdd:g}")
    return out


def compose(deck_text, extra):
    title, body = deck_text.split("\n", 1)
    lines = body.splitlines()
    end = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not end:
        raise RandomError("deck has no .end line")
    lines[end[-1]:end[-1]] = extra
    return f"{title}\n.include header.spice\n.include cells.spice\n" + "\n".join(lines) + "\n"


def rises_per_period(t, v, vdd, period, periods=PERIODS):
    """Output rises in input periods 1..periods, period k = [0.25 T + (k-1) T, 0.25 T + k T)."""
    if len(t) < 2 or t[-1] < 0.25 * period + periods * period:
        raise RandomError(f"run ends at {t[-1]:.4g} s, before period {periods} ends")
    try:
        rises = measure.crossings(t, v, vdd / 2, "rise")
    except measure.MeasureError as e:
        raise RandomError(f"output wave: {e}") from None
    edges = [0.25 * period + k * period for k in range(periods + 1)]
    return [int(((rises >= a) & (rises < b)).sum()) for a, b in zip(edges, edges[1:])]


def passes(counts):
    """Edges within two periods: at least one output rise in each period after the first two."""
    if len(counts) < 3:
        raise RandomError(f"need counts of 3 periods, got {len(counts)}")
    return all(n >= 1 for n in counts[2:])


def ends_at(data, want, vdd):
    """True when every storage node named in want ends on the side of vdd/2 of its bit."""
    try:
        end = [data[f"v(xdut.{node})"][-1] for node in want]
        got = measure.levels_to_bits(end, vdd)
    except (KeyError, IndexError, measure.MeasureError) as e:
        raise RandomError(f"storage levels at the end of the run: {e}") from None
    return all(int(g) == b for g, b in zip(got, want.values()))


def held(data, bits, vdd):
    """True when every storage node ends on the side of vdd/2 that its bit set."""
    return ends_at(data, bits, vdd)


def reached(data, vdd, want=MEAS_BITS):
    """True when every storage node ends at the measurement code's bit."""
    return ends_at(data, want, vdd)


def last_crossing(data, vdd, nodes=STORE):
    """Time of the last vdd/2 crossing of any storage node, s (0 when none crossed)."""
    t = data["time"]
    last = 0.0
    for node in nodes:
        try:
            v = data[f"v(xdut.{node})"]
        except KeyError:
            raise RandomError(f"no column v(xdut.{node})") from None
        side = v > vdd / 2
        flips = (side[1:] != side[:-1]).nonzero()[0]
        if len(flips):
            last = max(last, float(t[flips[-1] + 1]))
    return last


def read_reset_run(dat, log, vdd, fin):
    """(reached, last crossing) of one reset run from its wrdata file and ngspice log."""
    ngrun.check_log(log)
    rows = [int(n) for n in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)]
    if len(rows) != 1 or rows[0] < 2:
        raise RandomError(f"transient data rows {rows}, want one run")
    supply = [float(line.split("=")[1]) for line in log.splitlines()
              if line.strip().lower().startswith("vdd_end")]
    if len(supply) != 1 or abs(supply[0] - vdd) > 1e-6:
        raise RandomError(f"supply read {supply}, corner {vdd} V")
    try:
        data = measure.load_wrdata(dat, ["v(in)", "v(out)"] + [f"v(xdut.{n})" for n in STORE])
    except measure.MeasureError as e:
        raise RandomError(str(e)) from None
    if data["time"][-1] < 3.2 / fin:
        raise RandomError(f"run ends at {data['time'][-1]:.4g} s, before 3.2 input periods")
    return reached(data, vdd), last_crossing(data, vdd)


def run_reset_seed(corner_name, seed, fin, base):
    entry = ngrun.corner(corner_name)
    vdd = float(entry["vdd"])
    bits = word(seed)
    folder = base / f"reset-{fin / 1e9:.1f}" / f"seed{seed}"
    dat = folder / "seg_random.dat"
    dat.unlink(missing_ok=True)
    deck = compose(DECK.read_text(), [f".param fin={fin:g}", RESET_PARAMS] + ic_lines(bits, vdd))
    try:
        log = ngrun.run_deck(folder, deck, entry)
        ok, t_last = read_reset_run(dat, log, vdd, fin)
    except (SystemExit, RandomError) as e:
        raise RandomError(f"reset at {fin / 1e9:.1f} GHz, seed {seed}: {e}; see {folder}/run.log") from None
    return seed, fin, bits, ok, t_last


def run_all(jobs, calls, what):
    """Run (function, args...) calls side by side; every failure is gathered, then the script
    stops naming them all."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(*call) for call in calls]
        results, errors = [], []
        for fut in futures:
            try:
                results.append(fut.result())
            except RandomError as e:
                errors.append(str(e))
    if errors:
        raise SystemExit(f"{what} failed:\n  " + "\n  ".join(errors))
    return results


def main_reset(corner_name, jobs):
    base = ROOT / "build" / "bench" / f"seg_random-{corner_name}"
    results = run_all(jobs, [(run_reset_seed, corner_name, seed, fin, base)
                             for fin in RESET_FINS for seed in SEEDS], "seg_random --reset")

    # seeds and words
    for seed, fin, bits, ok, t_last in results:
        c = "".join(str(bits[n]) for n in reversed(COARSE))
        f = "".join(str(bits[n]) for n in reversed(FINE))
        print(f"# reset at {fin / 1e9:.1f} GHz, seed {seed}: c7..c0 {c} f5..f0 {f}  "
              f"{'reached' if ok else 'NOT REACHED'}, last storage crossing at {t_last * 1e12:.1f} ps")
    print(f"reset_corner = {corner_name}")
    print(f"reset_seeds_run = {' '.join(str(seed) for seed in SEEDS)}")
    for fin in RESET_FINS:
        name = f"{fin / 1e9:.1f}".replace(".", "g")
        done = [str(r[0]) for r in results if r[1] == fin and r[3]]
        print(f"reset_seeds_reached_{name} = {' '.join(done) or 'none'}")
        print(f"reset_last_crossing_ps_{name} = {max(r[4] for r in results if r[1] == fin) * 1e12:.1f}")
    print(f"reset_starts = {len(results)}")
    print(f"reset_reached = {sum(r[3] for r in results)}")
    if sum(r[3] for r in results) != len(results):
        raise SystemExit("seg_random: a random word did not reach the measurement code in reset")


def run_seed(corner_name, seed, base):
    entry = ngrun.corner(corner_name)
    vdd = float(entry["vdd"])
    bits = word(seed)
    folder = base / f"seed{seed}"
    dat = folder / "seg_random.dat"
    dat.unlink(missing_ok=True)
    deck = compose(DECK.read_text(), [f".param fin={FIN:g}"] + ic_lines(bits, vdd))
    try:
        log = ngrun.run_deck(folder, deck, entry)
    except SystemExit as e:
        raise RandomError(f"seed {seed}: {e}") from None
    try:
        ngrun.check_log(log)
        rows = [int(n) for n in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)]
        if len(rows) != 1 or rows[0] < 2:
            raise RandomError(f"seed {seed}: transient data rows {rows}, want one run")
        names = ["v(in)", "v(out)"] + [f"v(xdut.{n})" for n in STORE]
        data = measure.load_wrdata(dat, names)
        supply = [float(line.split("=")[1]) for line in log.splitlines()
                  if line.strip().lower().startswith("vdd_end")]
        if len(supply) != 1 or abs(supply[0] - vdd) > 1e-6:
            raise RandomError(f"supply read {supply}, corner {vdd} V")
        counts = rises_per_period(data["time"], data["v(out)"], vdd, 1 / FIN)
        ok_held = held(data, bits, vdd)
    except SystemExit as e:
        raise RandomError(f"seed {seed}: {e}; see {folder}/run.log") from None
    except measure.MeasureError as e:
        raise RandomError(f"seed {seed}: {e}; see {folder}") from None
    return seed, bits, counts, passes(counts), ok_held


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True, choices=("tt", "ss", "ff"))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (1 to 4)")
    ap.add_argument("--reset", action="store_true", help="start in reset at the measurement code")
    a = ap.parse_args()
    if not 1 <= a.jobs <= MAX_JOBS:
        raise SystemExit(f"seg_random: --jobs must be 1 to {MAX_JOBS}")
    if a.reset:
        main_reset(a.corner, a.jobs)
        return
    base = ROOT / "build" / "bench" / f"seg_random-{a.corner}"
    results = run_all(a.jobs, [(run_seed, a.corner, seed, base) for seed in SEEDS], "seg_random")
    for seed, bits, counts, ok, ok_held in results:
        c = "".join(str(bits[n]) for n in reversed(COARSE))
        f = "".join(str(bits[n]) for n in reversed(FINE))
        print(f"# seed {seed}: c7..c0 {c} f5..f0 {f}  rises in periods 1-3 {counts}  "
              f"{'pass' if ok else 'STUCK'}  {'held' if ok_held else 'NOT HELD'}")
    print(f"random_starts = {len(results)}")
    print(f"random_stuck = {sum(not r[3] for r in results)}")
    print(f"random_held = {sum(r[4] for r in results)}")
    if sum(r[4] for r in results) != len(results):
        raise SystemExit("seg_random: a random word did not hold with ld low; the start was not"
                         " the drawn one")


if __name__ == "__main__":
    main()
