#!/usr/bin/env python3
"""Latch-window test: lq_seg's output pulses through hand-overs that come while its edge is inside.

    python3 -m benches.seg_step [--corner ss]

benches/seg_step.sp runs once for each case below, through benches/ngrun.py, at 4.4 GHz. The bus
moves while the segment's rising edge is inside it, as when the divider's ld rises in the input's
high phase: the latch window (ld & in & out) must hold the code until the output has risen. The
script reads out's complete pulses from one period before the change to the end of the run and
prints the least high and low time of each case. It exits 1 and prints "pulse under 100 ps"
when one of them falls under 100 ps (row min_pulse); a run that fails, a code that does not land
or a short waveform is an error (exit 2).
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import ngrun
from benches.codestep import pulses
from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "seg_step.sp"
FIN = 4.4e9
LIMIT_PS = 100.0
SAYS = "pulse under 100 ps"
LEAST_PULSES = 8

# The ss boundary C0|C1 in both directions (the tracker's own hand-overs there), the bus moved
# this long after the source's rise. At ss the clean segment gave 110.6 ps at both; without the
# window's output term the high or low time fell to 97.9 to 99.0 ps from 35 to 60 ps after it.
CASES = [
    ("handover_up_c0", (0, 63), (1, 20), 40e-12),
    ("handover_down_c0", (1, 0), (0, 43), 55e-12),
]


def least_pulses(t, out, vdd, t_from):
    """(least high time, least low time, pulses counted) of out's complete pulses from t_from."""
    rows = pulses(t, out, vdd / 2)
    rows = rows[rows[:, 0] >= t_from]
    if len(rows) < LEAST_PULSES:
        raise MeasureError(f"{len(rows)} complete pulses from {t_from * 1e9:.3f} ns, {LEAST_PULSES} needed")
    widths = rows[:, 1] - rows[:, 0]
    high = rows[:, 2] == 1
    if not high.any() or high.all():
        raise MeasureError("no high or no low pulse")
    return float(widths[high].min()), float(widths[~high].min()), len(rows)


def deck_text(old, new, after):
    """The deck with the change's codes and bus time set before its .end."""
    title, body = DECK.read_text().split("\n", 1)
    lines = body.rstrip("\n").splitlines()
    if lines[-1].strip().lower() != ".end":
        raise SystemExit(f"{DECK.name}: the last line is not .end")
    params = (f".param cold={old[0]} fold={old[1]} cnew={new[0]} fnew={new[1]}\n"
              f".param tbus={{4.25*per+{after:.4e}}}")
    return "\n".join([title, ".include header.spice", ".include cells.spice"] + lines[:-1] + [params, ".end"]) + "\n"


def run_case(case, corner):
    name, old, new, after = case
    folder = ROOT / "build" / "bench" / f"seg_step-{name}-{corner}"
    (folder / "seg_step.txt").unlink(missing_ok=True)
    print(f"# {name}: C{old[0]} f{old[1]} -> C{new[0]} f{new[1]}, ngspice started", file=sys.stderr, flush=True)
    log = ngrun.run_deck(folder, deck_text(old, new, after), ngrun.corner(corner), "seg_step.sp")
    ngrun.check_log(log)
    landed = [line.split("=")[1].strip() for line in log.splitlines() if line.startswith("landed =")]
    if landed != ["1"]:
        raise MeasureError(f"{name}: the new code did not land (landed {landed})")
    w = measure.load_wrdata(folder / "seg_step.txt", ["out", "vdd"])
    per = 1 / FIN
    return least_pulses(w["time"], w["out"], float(w["vdd"][-1]), 3.25 * per + after)


def judge(results, cases=CASES):
    """The printed lines of each case's least high and low time, and the least of them (ps)."""
    if len(results) != len(cases) or not results:
        raise MeasureError(f"{len(results)} results for {len(cases)} cases")
    lines, least = [], None
    for (name, _, _, _), (high, low, count) in zip(cases, results):
        lines += [f"{name}_least_high_ps = {high * 1e12:.3f}", f"{name}_least_low_ps = {low * 1e12:.3f}",
                  f"{name}_pulses = {count}"]
        least = min(high, low) if least is None else min(least, high, low)
    lines.append(f"least_pulse_ps = {least * 1e12:.3f}")
    return lines, least * 1e12


def main():
    ap = argparse.ArgumentParser(description="segment pulses through hand-overs landing inside its edge")
    ap.add_argument("--corner", default="ss")
    a = ap.parse_args()

    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        results = list(pool.map(lambda case: run_case(case, a.corner), CASES))

    lines, least = judge(results)
    print("\n".join(lines))
    print(f"cpu_minutes = {measure.child_cpu_minutes():.2f}")
    if least < LIMIT_PS:
        print(f"seg_step at {a.corner}: {SAYS} ({least:.3f} ps)")
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"seg_step failed: {error}", file=sys.stderr)
        sys.exit(2)
