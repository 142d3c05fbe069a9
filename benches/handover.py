#!/usr/bin/env python3
"""Hand-over bench: quarter error after the tracker's own coarse hand-over in lock."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches import codestep, ngrun
from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

FIN = 3.6e9               # the band's low end: C3 f63 at ss, 0.665 V, 125 C still ends within its hold
HOLD_PERIODS = 2           # periods at each code
SETTLE_S = 100e-12         # after the bus moves, before a timed input edge
MAX_STEP = "2.5p"
TABLE_COARSE = (0, 1, 2, 3)
TABLE_FINE = (0, 21, 42, 63)
BOUNDARIES = (0, 1, 2)     # C|C+1, where the loop settles from 3.6 to 4.4 GHz over the corners
LANDING_CODES = 2          # the slave's first codes after the hand-over that are timed
TB_RISES = 80
DIRECTIONS = ("dn", "up")


class BenchError(Exception):
    """A run that gives no figure."""


# ---------------------------------------------------------------- tables (tested)

def fine_table(points):
    """Delays at all 64 fine codes from {f: delay} by straight lines between the points."""
    fs = sorted(points)
    if len(fs) < 2 or fs[0] != 0 or fs[-1] != 63:
        raise MeasureError(f"fine points {fs} do not span 0 to 63")
    values = [points[f] for f in fs]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise MeasureError(f"delays {values} at fine points {fs} do not rise")
    return [float(v) for v in np.interp(np.arange(64), fs, values)]


def line_table(delay):
    """512 segment delays (C*64 + f) from {(C, f): delay} at TABLE_COARSE x TABLE_FINE; the
    coarse codes above the table continue its last coarse step."""
    rows = {c: fine_table({f: delay[(c, f)] for f in TABLE_FINE}) for c in TABLE_COARSE}
    top = max(TABLE_COARSE)
    step = np.array(rows[top]) - np.array(rows[top - 1])
    for c in range(top + 1, 8):
        rows[c] = list(np.array(rows[c - 1]) + step)
    return [d for c in range(8) for d in rows[c]]


def table_text(table):
    """$readmemh text: each delay in fs."""
    if len(table) != 512:
        raise MeasureError(f"the line table has {len(table)} entries, not 512")
    return "".join(f"{int(round(d * 1e15)):08x}\n" for d in table)


def equal_code(table, c, delay):
    """The fine code (fractional) at coarse code c whose delay equals delay."""
    row = table[c * 64:(c + 1) * 64]
    if not row[0] <= delay <= row[63]:
        return None
    return float(np.interp(delay, row, np.arange(64)))


def case_plan(table, c, direction):
    """Start code, lock and drift periods (s) and reference code of a hand-over in lock at C|C+1:
    the loop locks on the fine end's last two codes, then the flip moves half a step past it."""
    def d(cc, f):
        return table[cc * 64 + f]
    if direction == "dn":
        step = d(c + 1, 1) - d(c + 1, 0)
        return {"start": (c + 1, 1), "ref": (c + 1, 0), "t0": 4 * (d(c + 1, 0) + step / 2),
                "t1": 4 * (d(c + 1, 0) - step / 2), "to": c}
    if direction == "up":
        step = d(c, 63) - d(c, 62)
        return {"start": (c, 62), "ref": (c, 63), "t0": 4 * (d(c, 63) - step / 2),
                "t1": 4 * (d(c, 63) + step / 2), "to": c + 1}
    raise ValueError(direction)


RISE_LINE = re.compile(r"^rise (\d+) c (\d+) f (\d+) sc (\d+) sf (\d+) lock ([01]) oe ([01])$")


def read_tb(text):
    """Rows (masters' code, slave's code, lock, oe) of the testbench's rises after the drift."""
    lines = text.splitlines()
    if "drift" not in lines or "done" not in lines:
        raise MeasureError("the testbench did not reach its drift and end")
    rows = []
    for line in lines[lines.index("drift") + 1:lines.index("done")]:
        m = RISE_LINE.match(line.strip())
        if not m:
            raise MeasureError(f"unparsed testbench line: {line!r}")
        if int(m[1]) != len(rows):
            raise MeasureError(f"rise {m[1]} out of order")
        rows.append(((int(m[2]), int(m[3])), (int(m[4]), int(m[5])), m[6] == "1", m[7] == "1"))
    if not rows:
        raise MeasureError("the testbench printed no rises")
    return rows


def landing(rows, start_coarse, ref, count=LANDING_CODES):
    """The rise of the masters' hand-over and the slave's first distinct codes after it, the
    reference code left out; lock and oe must hold from the hand-over on."""
    at = next((i for i, (m, _, _, _) in enumerate(rows) if m[0] != start_coarse), None)
    if at is None:
        raise MeasureError("the masters never left their coarse code")
    if not all(lk and oe for _, _, lk, oe in rows[at:]):
        raise MeasureError("lock or oe fell after the hand-over")
    codes = []
    for _, s, _, _ in rows[at:]:
        if s != ref and s not in codes:
            codes.append(s)
    if not codes:
        raise MeasureError("the slave never left the reference code")
    return at, codes[:count]


# ---------------------------------------------------------------- edges (tested)

def timed_edge(t, ck_s, outs, level, edge, start, end):
    """(input time, [output times]) of the latest input edge in [start + SETTLE_S, end) whose
    every output edge comes before end: the bus moves at end, and ld is high, so an edge still
    in the segment then would see the next code."""
    ins = measure.crossings(t, ck_s, level, edge)
    for t_in in reversed(ins[(ins >= start + SETTLE_S) & (ins < end)]):
        times = []
        for wave in outs:
            later = measure.crossings(t, wave, level, edge)
            later = later[later > t_in]
            times.append(later[0] if len(later) else np.inf)
        if max(times) < end:
            return t_in, times
    raise MeasureError(f"no input {edge} in [{start:.4g}, {end:.4g}) s whose outputs come before the next code")


def quarters(t, ck_s, out0, out90, level, codes, fin=FIN):
    """{code: (rise, fall)} of out90 less out0 (s) for each code's timed edges."""
    hold = HOLD_PERIODS / fin
    out = {}
    for j, code in enumerate(codes):
        pair = []
        for edge in ("rise", "fall"):
            _, (t0, t90) = timed_edge(t, ck_s, (out0, out90), level, edge, j * hold, (j + 1) * hold)
            pair.append(t90 - t0)
        out[code] = tuple(pair)
    return out


def edge_errors(quarter, ref, codes, index):
    """{code: error} of one edge (0 rise, 1 fall) against a quarter period taken as the rising
    edges' quarter at the reference code, where the detector's rising edges hold the loop."""
    return {code: quarter[code][index] - quarter[ref][0] for code in codes}


def worst(errors):
    """(value, key) of the largest absolute error in {key: value}."""
    if not errors:
        raise MeasureError("no quarter error to judge")
    key = max(errors, key=lambda k: abs(errors[k]))
    return errors[key], key


# ---------------------------------------------------------------- runs

def sweep_deck(codes, fin=FIN):
    """The code-step bench's sweep of the output path, timing both outputs too."""
    return codestep.sweep_deck(fin, codes, HOLD_PERIODS, ("ck_s", "s1", "out0", "out90"),
                               f"hand-over: the output path at {len(codes)} codes")


def run_sweep(folder, name, codes, env, vdd):
    """Slave delays (rise) and quarters at codes from one deck."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    for part in ("header.spice", "cells.spice"):
        (run / part).write_text((folder / part).read_text())
    codestep.run_ngspice(run, "sweep", sweep_deck(codes), env)
    w = measure.load_wrdata(run / "sweep.txt", ["ck_s", "s1", "out0", "out90"])
    t, hold = w["time"], HOLD_PERIODS / FIN
    delay = {}
    for j, code in enumerate(codes):
        t_in, (t_out,) = timed_edge(t, w["ck_s"], (w["s1"],), vdd / 2, "rise", j * hold, (j + 1) * hold)
        delay[code] = t_out - t_in
    return delay, quarters(t, w["ck_s"], w["out0"], w["out90"], vdd / 2, codes)


def build_tb(folder):
    out = folder / "handover_tb.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("lq_*.sv")) + [str(ROOT / "benches" / "handover_tb.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "handover_tb", "-o", str(out)] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        raise BenchError("iverilog failed on benches/handover_tb.sv: " + done.stderr.strip()[:300])
    return out


def run_tb(vvp, table_path, plan):
    args = [f"+table={table_path}", f"+start_c={plan['start'][0]}", f"+start_f={plan['start'][1]}",
            f"+t0_fs={int(round(plan['t0'] * 1e15))}", f"+t1_fs={int(round(plan['t1'] * 1e15))}",
            f"+rises={TB_RISES}"]
    done = subprocess.run(["vvp", "-n", str(vvp)] + args, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"vvp exit code {done.returncode}: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def setup(corner_name, vdd=None, temp=None):
    """Folder, env, vdd and temperature under signoff (the code-step bench's set-up), or by hand
    at a corner with its supply and temperature moved to a crossing."""
    tag = corner_name + (f"-{vdd}V" if vdd is not None else "") + (f"-{temp}C" if temp is not None else "")
    try:
        folder, corner, env, _ = codestep.setup(corner_name, ROOT / "build" / "h-handover" / tag)
    except codestep.BenchError as error:
        raise BenchError(str(error)) from None
    header = (folder / "header.spice").read_text()
    if vdd is not None or temp is not None:
        if os.environ.get("SIGNOFF_DIR"):
            raise BenchError("--vdd and --temp are for runs by hand; signoff sets the crossing")
        entry = ngrun.corner(corner_name)
        entry = {**entry, "vdd": vdd if vdd is not None else entry["vdd"],
                 "temp": temp if temp is not None else entry["temp"]}
        header = ngrun.header(entry)
        (folder / "header.spice").write_text(header)
    found = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
    if not found:
        raise BenchError("the header sets no vdd")
    temp_found = re.search(r"^\.temp\s+([-+0-9.eE]+)", header, re.M | re.I)
    return folder, env, float(found[1]), temp_found[1] if temp_found else "?", corner


def main():
    ap = argparse.ArgumentParser(description="quarter error after the tracker's own hand-over in lock")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=None, help="by hand: the supply of a crossing")
    ap.add_argument("--temp", type=float, default=None, help="by hand: the temperature of a crossing")
    a = ap.parse_args()
    started = time.time()
    folder, env, vdd, temp, corner = setup(a.corner, a.vdd, a.temp)
    print(f"# corner {corner}, {vdd} V, {temp} C, run folder {folder}", file=sys.stderr)

    # measure the slave's table on transistors
    table_codes = [(c, f) for c in TABLE_COARSE for f in TABLE_FINE]
    delay, table_quarter = run_sweep(folder, "table", table_codes, env, vdd)
    table = line_table(delay)
    table_path = folder / "line_table.hex"
    table_path.write_text(table_text(table))

    # the logic's own hand-overs around four such segments
    vvp = build_tb(folder)
    cases = {}
    for c in BOUNDARIES:
        for direction in DIRECTIONS:
            plan = case_plan(table, c, direction)
            rows = read_tb(run_tb(vvp, table_path, plan))
            at, codes = landing(rows, plan["start"][0], plan["ref"])
            eq = equal_code(table, plan["to"], table[plan["ref"][0] * 64 + plan["ref"][1]])
            cases[(direction, c)] = {"plan": plan, "codes": codes, "at": at, "equal": eq}
            print(f"# {direction} C{c}|C{c + 1}: masters hand over at rise {at}; slave codes after it "
                  + " ".join(f"C{x}f{y}" for x, y in codes)
                  + (f"; equal delay at f{eq:.1f}" if eq is not None else ""), file=sys.stderr)

    # quarters on transistors at the landing codes; the reference codes (f0 and f63) are table
    # codes, whose quarters a second deck repeats to within 0.001 ps
    timed = []
    for case in cases.values():
        for code in case["codes"]:
            if code not in timed and code not in table_quarter:
                timed.append(code)
    quarter = dict(table_quarter)
    if timed:
        quarter.update(run_sweep(folder, "landing", timed, env, vdd)[1])
    errors, before = {}, {}
    for (direction, c), case in cases.items():
        ref = case["plan"]["ref"]
        for edge, index in (("rise", 0), ("fall", 1)):
            before[(direction, c, ref, edge)] = edge_errors(quarter, ref, [ref], index)[ref]
            for code, error in edge_errors(quarter, ref, case["codes"], index).items():
                errors[(direction, c, code, edge)] = error

    value, key = worst(errors)
    print(f"quarter_err_ps = {abs(value) * 1e12:.3f}")
    print(f"quarter_err_before_ps = {abs(worst(before)[0]) * 1e12:.3f}")
    print(f"quarter_err_signed_ps = {value * 1e12:.3f}")
    print(f"# worst: {key[0]} C{key[1]}|C{key[1] + 1}, slave at C{key[2][0]} f{key[2][1]}, {key[3]}",
          file=sys.stderr)
    for (direction, c), case in cases.items():
        mine = {k: v for k, v in errors.items() if k[:2] == (direction, c)}
        print(f"quarter_err_ps_{direction}_c{c} = {worst(mine)[0] * 1e12:.3f}")
        print(f"landing_f_{direction}_c{c} = {case['codes'][0][1]}")
        if case["equal"] is not None:
            print(f"equal_f_{direction}_c{c} = {case['equal']:.2f}")
    for c in BOUNDARIES:
        print(f"fine_steps_per_coarse_c{c} = {(table[(c + 1) * 64] - table[c * 64]) / (table[c * 64 + 63] - table[c * 64]) * 63:.2f}")
    print(f"bench_cpu_minutes = {measure.child_cpu_minutes():.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        raise SystemExit(f"handover bench failed: {error}")
