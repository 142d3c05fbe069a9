#!/usr/bin/env python3
"""Hand-over latch writes on the mismatch seeds' segments at their lock codes."""
import argparse
import hashlib
import math
import os
import pickle
import re
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import codestep, kitcells, mismatch, ngrun
from benches.codestep import pulses
from benches.mismatch import Copier, code_bits
from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

FREQS = mismatch.FREQS
SEEDS = mismatch.SEEDS
LIMIT_PS = 100.0
MAX_STEP = "2.5p"
SEGMENTS = ("xm1", "xm2", "xm3", "xm4", "xs1")
OUTPUTS = {"xm1": "m1", "xm2": "m2", "xm3": "m3", "xm4": "m4", "xs1": "s1"}
INPUTS = {"xm1": "ck_m", "xm2": "m1", "xm3": "m2", "xm4": "m3", "xs1": "ck_s"}
STORED = [f"cq{i}" for i in range(8)] + [f"fq{i}" for i in range(6)]
BUS = mismatch.BUS
# rst_n high from here: the preset lets go and the divider counts. Released at 0.1 ns, the
# divider of four seeds in eight at ss had not settled from the uic start and gave its first
# ck_div rise after the second ck fall, not the third or fourth.
RESET_END = 320e-12
OLD_AT = RESET_END + 20e-12    # the bus leaves the measurement code for the old one (c7 window open)
ARM = RESET_END + 50e-12       # the bus moves on the first ck_div rise after this
FIRST_FALLS = 4            # the divider's first ck_div rise follows the third or fourth ck fall after reset
FLOP_DELAY = 150e-12       # a pad fall to the ck_div rise it clocks, at most (73 ps at ss)
READ_AFTER = 30e-12        # the stored bits are read this long after ld falls
RAIL = 0.1                 # a stored level within this share of vdd of a rail is firm
WRITTEN = 0.1              # a stored node this share of vdd off its old rail has been written
T_START = 30e-12           # the reference's first rise
NEW_PERIODS = 2.6          # the run goes on this long after ld's fall, for the new code's pulses
PROBES = (["ck_pad", "ck_m", "ck_s", "m1", "m2", "m3", "m4", "s1", "out0", "out90", "ck_div", "ld"] + BUS
          + [f"{seg}.{node}" for seg in SEGMENTS for node in ["en", "arm"] + STORED])
BLOCKS = ([("xin", "lq_inbuf"), ("xdiv", "lq_div8"), ("xpd", "lq_bbpd"), ("xo0", "lq_obuf"), ("xo90", "lq_obuf"),
           ("xtds", "lq_tdcdummy")] + [(seg, "lq_seg") for seg in SEGMENTS]
          + [(f"xl{i}", "lq_stdin") for i in (1, 2, 3, 6, 7)]
          + [(f"xl{i}", "lq_segin") for i in (4, 5, 8, 9, 10, 11)])
WAVES = ["m1", "m2", "m3", "m4", "s1", "out0", "out90"]
CLOCKS = ("s1", "out0", "out90")     # the waves the outputs carry
# At ss, 4.4 GHz the seeds lock at C0 f9 to f14, about 30 fine steps under the C0|C1 hand-over
# codes, which lie about 25 ps over T/4 there, so their windows are no lock state. The case is
# run and printed, and the verdict leaves it out.
OUTSIDE_LOCK = {("ss", "4g4", 0)}

Case = namedtuple("Case", "label fin boundary name old new counted")


class BenchError(Exception):
    """A run that gives no figure."""


# ---------------------------------------------------------------- the hand-overs

def handovers(k, boundary):
    """The tracker's two hand-overs at the coarse boundary C|C+1 (C = boundary) as (name, old,
    new), the new code from its own step rule (codestep.track_step) and K."""
    c = boundary
    up = ((c, 63), codestep.track_step((c, 63), c, True, 1, k))
    down = ((c + 1, 0), codestep.track_step((c + 1, 0), c + 1, False, 1, k))
    return [("up", *up), ("down", *down)]


def position(code, k):
    """A code's place in the tracker's own coordinate, K C + f."""
    return k * code[0] + code[1]


def boundary_distance(at, boundary, k):
    """Fine steps from position at to the nearest code of the boundary's two hand-overs
    (C f(K-1) to C f63 and on to C+1 f(64-K)); zero between them."""
    low, high = k * boundary + k - 1, k * boundary + 64
    return max(low - at, 0.0, at - high)


def nearest_boundary(positions, k):
    """The boundary C|C+1 (C in 0..6) whose hand-over codes lie nearest the lock positions,
    by the sum of their distances; the lower one on a tie."""
    if not positions:
        raise MeasureError("no lock positions")
    return min(range(7), key=lambda c: (sum(boundary_distance(p, c, k) for p in positions), c))


def lock_cases(corner, locks, k):
    """Each frequency's hand-overs at the boundary nearest its seeds' lock positions (locks
    {label: {seed: (lo, hi, position)}}), counted in the verdict unless listed outside lock,
    and every listed case of the corner beside them, not counted."""
    cases = []
    for label, fin in FREQS:
        if not locks.get(label):
            raise MeasureError(f"{label}: no seed's lock codes")
        near = nearest_boundary([at for _, _, at in locks[label].values()], k)
        wanted = [near] + sorted(c for name, lab, c in OUTSIDE_LOCK if name == corner and lab == label and c != near)
        for c in wanted:
            counted = (corner, label, c) not in OUTSIDE_LOCK
            cases += [Case(label, fin, c, name, old, new, counted) for name, old, new in handovers(k, c)]
    return cases


def case_group(case):
    return f"{case.label}_c{case.boundary}c{case.boundary + 1}"


def case_tag(seed, case):
    return f"{label(seed)}_{case_group(case)}_{case.name}"


def seed_locks(r, ev, k):
    """{label: {seed: (lo code, hi code, flip position K C + f)}} from the mismatch bench's runs
    r and their evaluation ev (mismatch.evaluate)."""
    out = {}
    for label, _ in FREQS:
        base = r["inplace"][label]["base"]
        seeds = ev["freq"][label]["seeds"]
        if set(seeds) != set(r["seeds"]):
            raise MeasureError(f"{label}: lock codes for seeds {sorted(seeds)}, not {sorted(r['seeds'])}")
        out[label] = {}
        for seed, s in seeds.items():
            lo, hi = mismatch.code_at(s["lo"], base), mismatch.code_at(s["lo"] + 1, base)
            at = k * base + s["pstar"]
            if not position(lo, k) <= at <= position(hi, k):
                raise MeasureError(f"{label} seed {seed}: flip at {at:.2f} outside its pair "
                                   f"{mismatch.code_name(lo)}, {mismatch.code_name(hi)}")
            out[label][seed] = (lo, hi, at)
    return out


def lock_key(header, cells, seeds):
    """What the saved lock runs depend on: the corner, the cells, the seeds and the bench."""
    core = (ROOT / "cells" / "lq_core.sp").read_text()
    own = (ROOT / "benches" / "mismatch.py").read_text()
    return hashlib.sha256("\n".join([header, cells, core, own, repr(tuple(seeds))]).encode()).hexdigest()


def lock_codes(corner, seeds, folder, again=False):
    """Each seed's lock codes at 3.6 and 4.4 GHz: the mismatch bench's own runs (mismatch.Bench)
    at the corner, in folder. They are saved there and taken again while the corner, cells,
    seeds and bench are unchanged, or with again. Returns (locks, CPU-minutes spent)."""
    folder, header, cells, corner, env = ngrun.bench_environment(corner, folder)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    saved, key = folder / "results.pkl", lock_key(header, cells, seeds)
    k = mismatch.K_FINE
    old = pickle.loads(saved.read_bytes()) if saved.exists() else None
    if old is not None and (old.get("lock_key") == key or again):
        if tuple(old["seeds"]) != tuple(seeds):
            raise BenchError(f"{saved}: saved for seeds {old['seeds']}, not {seeds}")
        mismatch.log(f"# lock codes: the mismatch bench's runs saved in {saved}")
        r, spent = old, 0.0
    elif again:
        raise BenchError(f"{saved}: no saved lock runs")
    else:
        vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
        _, _, _, sigma = corner_setup(corner)
        mismatch.log(f"# lock codes: the mismatch bench's runs at {corner} in {folder}")
        before = measure.child_cpu_minutes()
        bench = mismatch.Bench(corner, folder, env, header, cells, float(vdd[1]), sigma, seeds)
        r = bench.run()
        r["lock_key"] = key
        saved.write_bytes(pickle.dumps(r))
        spent = measure.child_cpu_minutes() - before
    return seed_locks(r, mismatch.evaluate(r), k), spent


def stop_time(fin):
    """The run's end: the latest first ck_div rise, eight periods to ld's fall, then NEW_PERIODS
    periods of the new code."""
    per = 1 / fin
    falls = T_START + per / 2 + per * np.arange(12)
    first = falls[falls > RESET_END][FIRST_FALLS - 1] + FLOP_DELAY
    return first + (8 + NEW_PERIODS) * per


# ---------------------------------------------------------------- the deck

def bus_sources(old, new, vdd):
    """Each bus bit's buffer input: the measurement code until OLD_AT, the old code, then the
    new one as `move` rises (bench parts)."""
    meas, was, now = mismatch.MEASUREMENT_BITS, code_bits(old), code_bits(new)
    lines = [f"Vpre pre 0 pwl(0 0 {OLD_AT * 1e12:.1f}p 0 {OLD_AT * 1e12 + 10:.1f}p {{vdd}})"]
    for name, m, o, n in zip(BUS, meas, was, now):
        lines.append(f"Bb{name} b{name} 0 v={{{m}*vdd}}+{o - m}*v(pre)+{n - o}*v(move)")
    return "\n".join(lines)


def deck(copier, old, new, stop, vdd, fin):
    """The input buffer, the four masters in a chain, the slave, both output buffers, the
    detector and the real divider, every one the copier's copy under its lq_core name, with
    the core's loads, driven through 50 ohm at fin. The bus moves to new on the first ck_div
    rise after ARM through the kit's bus buffers."""
    n = {path: copier.copy(cell, path) for path, cell in BLOCKS}
    per = 1 / fin
    periods = [per] * int(math.ceil((stop - T_START) / per) + 1)
    ref, _, _ = mismatch.reference(periods, T_START)
    bus = " ".join(BUS)
    taps = [" ".join(f"tp{8 * k + i}" for i in range(1, 9)) for k in range(4)]
    drivers = kitcells.bus_drivers([(f"b{name}", name, "{5*cwire}") for name in BUS])
    body = f"""{copier.text()}
{mismatch.LOADS}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* reference behind 50 ohm, reset, oe high (bench parts)
{ref}
Rsrc src ck_pad {{50*rmul}}
Cpad ck_pad 0 {{cwire}}
Vrst rst_n 0 pwl(0 0 {RESET_END * 1e12 - 10:.1f}p 0 {RESET_END * 1e12:.1f}p {{vdd}})
Voe oe 0 {{vdd}}
XIN ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss {n['xin']}
XDIV ck_x rst_n ck_div ld strobe vdd vss {n['xdiv']}
XM1 ck_m m1 {taps[0]} {bus} ld rst_n vdd vss {n['xm1']}
XM2 m1 m2 {taps[1]} {bus} ld rst_n vdd vss {n['xm2']}
XM3 m2 m3 {taps[2]} {bus} ld rst_n vdd vss {n['xm3']}
XM4 m3 m4 {taps[3]} {bus} ld rst_n vdd vss {n['xm4']}
XS1 ck_s s1 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 {bus} ld rst_n vdd vss {n['xs1']}
XTDS ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 vdd vss {n['xtds']}
XPD m4 ck_pd ck_div bb_q vdd vss {n['xpd']}
XO0 ck_o oe out0 vdd vss {n['xo0']}
XO90 s1 oe out90 vdd vss {n['xo90']}
Cl0 out0 0 10f
Cl90 out90 0 10f
* the masters' taps and outputs and the replica clocks: the TDC's off samplers (bench parts)
XT1 {taps[0]} vdd vss lq_tdcdummy
XT2 {taps[1]} vdd vss lq_tdcdummy
XT3 {taps[2]} vdd vss lq_tdcdummy
XT4 {taps[3]} vdd vss lq_tdcdummy
XTM1 m1 vdd vss lqt_dummy
XTM2 m2 vdd vss lqt_dummy
XTM3 m3 vdd vss lqt_dummy
XTU4 m4 vdd vss lqt_dummy
XTU5 s1 vdd vss lqt_dummy
XTU6 ck_m vdd vss lqt_dummy
XTU7 ck_s vdd vss lqt_dummy
XTU8 ck_pd vdd vss lqt_dummy
XTU9 ck_o vdd vss lqt_dummy
XL1 m1 vdd vss {n['xl1']}
XL2 m2 vdd vss {n['xl2']}
XL3 m3 vdd vss {n['xl3']}
XL4 m4 vdd vss {n['xl4']}
XL5 s1 vdd vss {n['xl5']}
XL6 ck_pd vdd vss {n['xl6']}
XL7 ck_o vdd vss {n['xl7']}
XL8 ck_m vdd vss {n['xl8']}
XL9 ck_s vdd vss {n['xl9']}
XL10 ck_pd vdd vss {n['xl10']}
XL11 ck_o vdd vss {n['xl11']}
* the reference detector's input and the TDC's clock gate (bench parts)
XRD ck_x vdd vss lq_stdin
XCX ck_x vdd vss mm_gate nfin=4
XST strobe vdd vss mm_gate nfin=4
Cckdiv ck_div 0 {mismatch.CKDIV_LOAD}
Cstr strobe 0 {{cwire}}
Cq bb_q 0 {{0.5f*cmul+cwire}}
Cm1 m1 0 {{cwire}}
Cm2 m2 0 {{cwire}}
Cm3 m3 0 {{cwire}}
Cm4 m4 0 {{cwire}}
Cs1 s1 0 {{cwire}}
{mismatch.REPLICA_WIRES}
* the logic's registers move the bus on the first ck_div rise after ARM (bench parts)
Varm arm 0 pwl(0 0 {ARM * 1e12:.1f}p 0 {ARM * 1e12 + 10:.1f}p {{vdd}})
.model hb_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model hb_inv d_inverter rise_delay=1p fall_delay=1p
.model hb_one d_pullup
.model hb_dff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model hb_dac dac_bridge out_low=0 out_high={{vdd}} t_rise=5p t_fall=5p
ahb_in [ck_div arm] [dck darm] hb_adc
ahb_rst darm dclear hb_inv
ahb_one dhigh hb_one
ahb_ff dhigh dck NULL dclear dmove NULL hb_dff
ahb_out [dmove] [move] hb_dac
{bus_sources(old, new, vdd)}
* the logic's output buffers, each bus bit's wire to five segments
{drivers}"""
    return f"""* handover_mismatch: C{old[0]} f{old[1]} -> C{new[0]} f{new[1]} at {fin / 1e9:.1f} GHz, seed {copier.seed}
.include header.spice
.include cells.spice
{body}
.options method=trap klu
.tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
meas tran t_end_check find v(ck_pad) at={stop - 2e-12:.6e}
wrdata handover.txt {" ".join(f"v({p})" for p in PROBES)}
.endc
.end
"""


# ---------------------------------------------------------------- analysis (tested)

def high_intervals(t, v, level, t_from, t_to):
    """v's high intervals (start, end) that overlap [t_from, t_to], cut to it."""
    rows = codestep.low_stretches(t, -np.asarray(v, dtype=float), -level)
    return [(max(a, t_from), min(b, t_to)) for a, b in rows if b > t_from and a < t_to]


def first_after(edges, t, what):
    later = edges[edges > t]
    if len(later) == 0:
        raise MeasureError(f"no {what} after {t * 1e9:.4f} ns")
    return float(later[0])


def bus_margin(t, en, bus_at, vdd):
    """Time from a segment's last window close to the bus's first move at bus_at: positive when
    the window closed before, negative (the time the window stays open) when it was open."""
    closes = measure.crossings(t, en, vdd / 2, "fall")
    if measure.sample(t, en, [bus_at])[0] >= vdd / 2:
        return bus_at - first_after(closes, bus_at, "window close")
    before = closes[closes <= bus_at]
    if len(before) == 0:
        raise MeasureError(f"no window closed before the bus moved at {bus_at * 1e9:.4f} ns")
    return bus_at - float(before[-1])


def bit_write(t, x, old, new, vdd, t_from, t_read):
    """How a stored node moves over [t_from, t_read] from its old rail: its first departure
    from the band of WRITTEN * vdd at that rail (or None), its returns into the band (writes
    that the keeper undid), the farthest it got from the old rail before the first return (a
    share of vdd), its last vdd/2 crossing towards new (or None) and its level at t_read."""
    keep = (t >= t_from) & (t <= t_read)
    ts = np.concatenate((t[keep], [t_read]))
    xs = np.concatenate((x[keep], measure.sample(t, x, [t_read])))
    edge = (1 - WRITTEN) * vdd if old else WRITTEN * vdd
    leave, come_back = ("fall", "rise") if old else ("rise", "fall")
    if (xs[0] < edge) if old else (xs[0] > edge):
        raise MeasureError(f"the node is off its old rail at {t_from * 1e9:.4f} ns")
    departs = measure.crossings(ts, xs, edge, leave)
    returns = measure.crossings(ts, xs, edge, come_back)
    lands = measure.crossings(ts, xs, vdd / 2, "rise" if new else "fall") if new != old else []
    peak = 0.0
    if len(returns):
        before = ts <= returns[0]
        peak = float(np.max(np.abs(xs[before] - old * vdd)) / vdd)
    return {"depart": float(departs[0]) if len(departs) else None, "returns": [float(r) for r in returns],
            "peak": peak, "land": float(lands[-1]) if len(lands) else None, "level": float(xs[-1])}


def window_index(windows, at):
    """The window a time belongs to: j for at in (close of window j-1, close of window j]; the
    count of windows for a time after the last one."""
    return sum(1 for _, close in windows if close < at)


def judge_bit(windows, old, new, vdd, write):
    """Why a bit failed its write, or None. A changed bit must leave its old rail inside a
    window, never come back to it, cross vdd/2 before the next window opens and stand firm at
    the new rail at the read; an unchanged bit must stand firm at its rail."""
    depart, returns, land, level = write["depart"], write["returns"], write["land"], write["level"]
    firm = level >= (1 - RAIL) * vdd if new else level <= RAIL * vdd
    if old == new:
        return None if firm else f"unchanged bit reads {level:.3f} V"
    if depart is None or land is None or not firm:
        return f"not landed (reads {level:.3f} V after ld fell)"
    if returns:
        return f"written from {depart * 1e9:.4f} ns, pulled back at {returns[0] * 1e9:.4f} ns, landed at {land * 1e9:.4f} ns"
    j = window_index(windows, depart)
    if j >= len(windows) or depart < windows[j][0] - 20e-12:
        return f"written outside a window at {depart * 1e9:.4f} ns"
    if j + 1 < len(windows) and land >= windows[j + 1][0]:
        return f"written in window {j}, landed in a later one at {land * 1e9:.4f} ns"
    return None


def judge_segment(w, seg, old, new, vdd, t_move, t_read):
    """One segment's write: its latch windows, the bits that failed and why, whether the ones
    that failed left a mixed code behind (others of the change landed on time), the farthest a
    pulled-back bit got, the unchanged bits that moved, and the least slack of a landing to the
    input's fall with that in & out window's width."""
    t = w["time"]
    windows = high_intervals(t, w[f"{seg}.en"], vdd / 2, t_move, t_read)
    if not windows:
        raise MeasureError(f"{seg}: no latch window after the bus moved")
    out_rises = measure.crossings(t, w[OUTPUTS[seg]], vdd / 2, "rise")
    in_falls = measure.crossings(t, w[INPUTS[seg]], vdd / 2, "fall")
    late, changed, disturbed, peak, slack, width = [], 0, 0, 0.0, None, None
    for name, o, n in zip(STORED, code_bits(old), code_bits(new)):
        write = bit_write(t, w[f"{seg}.{name}"], o, n, vdd, t_move, t_read)
        why = judge_bit(windows, o, n, vdd, write)
        if why:
            late.append((name, why))
        peak = max(peak, write["peak"])
        if o == n:
            disturbed += write["depart"] is not None
            continue
        changed += 1
        if write["land"] is None:
            continue
        rise = out_rises[out_rises <= write["land"]]
        if len(rise) == 0:
            raise MeasureError(f"{seg}.{name}: no output rise before its landing")
        fall = first_after(in_falls, rise[-1], f"{seg} input fall")
        if slack is None or fall - write["land"] < slack:
            slack, width = fall - write["land"], fall - rise[-1]
    if slack is None:
        raise MeasureError(f"{seg}: no bit of the change landed ({late[0][0]}: {late[0][1]})")

    # A window still open when the bus moves was opened for the old code (it closes some
    # 14 ps after ld's fall at ff), so only the windows opened and closed after the move count.
    whole = [close - open_ for open_, close in windows if t_move < open_ and close < t_read]
    if not whole:
        raise MeasureError(f"{seg}: no whole latch window between the move and the read")
    return {"windows": windows, "late": late, "mixed": int(0 < len(late) < changed), "peak": peak,
            "disturbed": disturbed, "slack": slack, "width": width, "least_window": min(whole)}


def pulse_extremes(t, v, level, t_from, t_to, need):
    """(least high, least low) of v's complete pulses that start in [t_from, t_to)."""
    rows = pulses(t, v, level)
    rows = rows[(rows[:, 0] >= t_from) & (rows[:, 0] < t_to)]
    if len(rows) < need:
        raise MeasureError(f"{len(rows)} complete pulses from {t_from * 1e9:.3f} to {t_to * 1e9:.3f} ns, {need} needed")
    widths = rows[:, 1] - rows[:, 0]
    high = rows[:, 2] == 1
    if not high.any() or high.all():
        raise MeasureError("no high or no low pulse")
    return float(widths[high].min()), float(widths[~high].min())


def stored_levels(w, seg, at):
    return [float(measure.sample(w["time"], w[f"{seg}.{name}"], [at])[0]) for name in STORED]


def analyse(w, old, new, vdd, fin):
    """The run's figures: the bus move, ld's high phase after it, each segment's write and every
    output's pulses through the change and at the old code before it."""
    t, level, per = w["time"], vdd / 2, 1 / fin
    t_move = first_after(measure.crossings(t, w["ck_div"], level, "rise"), ARM, "ck_div rise")
    ld_rise = first_after(measure.crossings(t, w["ld"], level, "rise"), t_move, "ld rise")
    ld_fall = first_after(measure.crossings(t, w["ld"], level, "fall"), ld_rise, "ld fall")
    if abs(ld_rise - t_move - 4 * per) > per / 2 or abs(ld_fall - ld_rise - 4 * per) > per / 2:
        raise MeasureError(f"ld high from {ld_rise * 1e9:.4f} to {ld_fall * 1e9:.4f} ns after the move at "
                           f"{t_move * 1e9:.4f} ns, not the divider's four periods low and four high")
    t_read = ld_fall + READ_AFTER
    if t_read > t[-1]:
        raise MeasureError(f"the run ends at {t[-1] * 1e9:.4f} ns, before the read at {t_read * 1e9:.4f} ns")

    # the bus and the stored old code
    for at, code in ((t_move - 20e-12, old), (t_read, new)):
        got = tuple(int(measure.levels_to_bits(measure.sample(t, w[n], [at]), vdd)[0]) for n in BUS)
        if got != code_bits(code):
            raise MeasureError(f"the bus reads {got} at {at * 1e9:.4f} ns, not C{code[0]} f{code[1]}")
    for seg in SEGMENTS:
        levels = stored_levels(w, seg, t_move)
        want = code_bits(old)
        if not all((v >= (1 - RAIL) * vdd) if b else (v <= RAIL * vdd) for v, b in zip(levels, want)):
            raise MeasureError(f"{seg} does not hold C{old[0]} f{old[1]} when the bus moves")

    # the bus's first move at the latches' inputs
    moves = [x for name in BUS for edge in ("rise", "fall") for x in measure.crossings(t, w[name], level, edge)
             if x > t_move - 5e-12]
    if not moves:
        raise MeasureError(f"no bus bit moves after {t_move * 1e9:.4f} ns")
    bus_at = min(moves)

    segs = {seg: judge_segment(w, seg, old, new, vdd, t_move, t_read) for seg in SEGMENTS}
    for seg in SEGMENTS:
        segs[seg]["bus_margin"] = bus_margin(t, w[f"{seg}.en"], bus_at, vdd)
    through = {out: (pulse_extremes(t, w[out], level, ld_rise - per, t[-1], 8),
                     pulse_extremes(t, w[out], level, t_move, ld_rise - per, 4),
                     pulse_extremes(t, w[out], level, t_read, t[-1], 3)) for out in WAVES}
    return {"t_move": t_move, "bus_at": bus_at, "ld": (ld_rise, ld_fall), "segments": segs, "pulses": through}


def read_run(path, old, new, vdd, fin):
    return analyse(measure.load_wrdata(path, PROBES), old, new, vdd, fin)


# ---------------------------------------------------------------- runs and report

def corner_setup(name):
    """(corner entry, header text, vdd, sigma): sigma is SIGNOFF_SIGVT, else the header's sigvt."""
    entry = ngrun.corner_or_crossing(name)
    header = ngrun.header(entry)
    found = re.search(r"^\.param\s+sigvt\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
    sigma = os.environ.get("SIGNOFF_SIGVT") or (found[1] if found else None)
    if sigma is None:
        raise BenchError("no sigma: neither SIGNOFF_SIGVT nor a sigvt parameter in the header")
    return entry, header, float(entry["vdd"]), float(sigma)


def label(seed):
    return "nominal" if seed is None else f"seed{seed}"


def run_case(folder, entry, subs, sigma, vdd, seed, case, again=False):
    """One seed's hand-over: the deck through benches/ngrun.py (or, again, its finished run
    read anew), its log and its figures."""
    name, old, new, tag = case.name, case.old, case.new, case_tag(seed, case)
    sub = folder / tag
    if again:
        if not (sub / "run.log").is_file():
            raise BenchError(f"{tag}: no finished run in {sub}")
        log = (sub / "run.log").read_text()
    else:
        (sub / "handover.txt").unlink(missing_ok=True)
        text = deck(Copier(subs, seed, sigma, label(seed)), old, new, stop_time(case.fin), vdd, case.fin)
        mismatch.log(f"# {tag}: C{old[0]} f{old[1]} -> C{new[0]} f{new[1]}, ngspice started")
        try:
            log = ngrun.run_deck(sub, text, entry, "deck.sp")
        except SystemExit as error:
            raise BenchError(f"{tag}: {error}") from None
    try:
        mismatch.check_log(log)
        figures = read_run(sub / "handover.txt", old, new, vdd, case.fin)
    except (mismatch.BenchError, MeasureError) as error:
        raise BenchError(f"{tag}: {error} (see {sub})") from None
    mismatch.log(f"# {tag}: done")
    return figures


def lock_lines(locks, cases, k):
    """The seeds' lock positions and each case's boundary as printed lines, and the lock codes
    as notes."""
    lines, notes = [], []
    for label, by_seed in locks.items():
        for seed, (lo, hi, at) in sorted(by_seed.items()):
            lines.append(f"lock_{label}_seed{seed} = {at:.2f}")
            notes.append(f"# lock {label} seed {seed}: {mismatch.code_name(lo)} to {mismatch.code_name(hi)}, "
                         f"flip at {at:.2f} (K C + f)")
    for case in cases:
        if case.name != "up":
            continue
        group = case_group(case)
        near = min(boundary_distance(at, case.boundary, k) for _, _, at in locks[case.label].values())
        lines += [f"boundary_{group}_counted = {int(case.counted)}",
                  f"boundary_{group}_nearest_lock_steps = {near:.2f}"]
    return lines, notes


def report(results, cases, seeds):
    """The printed lines, notes and verdict: (lines, notes, totals over the counted cases), each
    case's worst taken over its seeds and segments. A pulse's chop is its least width through
    the change less the lesser of the same edge's least at the old and at the new code. A pulse
    under the limit is the change's own when both codes' pulses of that edge are above it."""
    if set(results) != {(seed, case) for seed in seeds for case in cases}:
        raise BenchError("a seed or a hand-over has no result")
    lines, notes, worst, groups = [], [], {}, {}
    limit = LIMIT_PS * 1e-12

    def keep(key, value, where):
        if key not in worst or value < worst[key][0]:
            worst[key] = (value, where)

    for case in cases:
        group = case_group(case)
        count = groups.setdefault(group, {"late": 0, "mixed": 0, "short_change": 0, "short_steady": 0,
                                          "counted": case.counted})
        for seed in seeds:
            r, tag = results[(seed, case)], case_tag(seed, case)
            for seg in SEGMENTS:
                s = r["segments"][seg]
                lines += [f"{tag}_{seg}_late_bits = {len(s['late'])}", f"{tag}_{seg}_mixed = {s['mixed']}",
                          f"{tag}_{seg}_pullback_pct = {100 * s['peak']:.1f}",
                          f"{tag}_{seg}_land_slack_ps = {s['slack'] * 1e12:.2f}",
                          f"{tag}_{seg}_window_ps = {s['width'] * 1e12:.2f}",
                          f"{tag}_{seg}_least_en_window_ps = {s['least_window'] * 1e12:.2f}",
                          f"{tag}_{seg}_bus_margin_ps = {s['bus_margin'] * 1e12:.2f}"]
                count["late"] += len(s["late"])
                count["mixed"] += s["mixed"]
                notes += [f"# late: {tag} {seg}.{bit}: {why}" for bit, why in s["late"]]
                keep((group, "land_slack"), s["slack"], f"{tag} {seg}")
                keep((group, "en_window"), s["least_window"], f"{tag} {seg}")
                keep((group, "bus_margin"), s["bus_margin"], f"{tag} {seg}")
            for out, (through, before, after) in r["pulses"].items():
                for k, edge in enumerate(("high", "low")):
                    steady = min(before[k], after[k])
                    lines += [f"{tag}_{out}_least_{edge}_ps = {through[k] * 1e12:.2f}",
                              f"{tag}_{out}_old_{edge}_ps = {before[k] * 1e12:.2f}",
                              f"{tag}_{out}_new_{edge}_ps = {after[k] * 1e12:.2f}"]
                    keep((group, out, edge), through[k], tag)
                    keep((group, out, edge, "steady"), steady, tag)
                    keep((group, "chop"), through[k] - steady, f"{tag} {out} {edge}")
                    if through[k] < limit:
                        count["short_steady" if steady < limit else "short_change"] += 1
                        notes.append(f"# under {LIMIT_PS:.0f} ps: {tag} {out} {edge} {through[k] * 1e12:.2f} ps, "
                                     f"old code {before[k] * 1e12:.2f}, new code {after[k] * 1e12:.2f}")
                keep((group, "pulse"), min(through), f"{tag} {out}")
                keep((group, "old_pulse"), min(before), f"{tag} {out}")
                keep((group, "new_pulse"), min(after), f"{tag} {out}")
                if out in CLOCKS:
                    keep((group, "out_pulse"), min(through), f"{tag} {out}")

    # each boundary's figures over its seeds and both hand-overs
    totals = {"late": 0, "mixed": 0, "short_change": 0, "short_steady": 0, "least_pulse": math.inf,
              "least_out_pulse": math.inf}
    for group, count in groups.items():
        ps = {key[1:]: value * 1e12 for key, (value, _) in worst.items() if key[0] == group}
        lines += [f"late_bits_{group} = {count['late']}", f"mixed_codes_{group} = {count['mixed']}",
                  f"least_land_slack_ps_{group} = {ps[('land_slack',)]:.2f}",
                  f"least_en_window_ps_{group} = {ps[('en_window',)]:.2f}",
                  f"least_bus_margin_ps_{group} = {ps[('bus_margin',)]:.2f}",
                  f"least_pulse_ps_{group} = {ps[('pulse',)]:.2f}",
                  f"least_pulse_out_ps_{group} = {ps[('out_pulse',)]:.2f}",
                  f"least_pulse_old_ps_{group} = {ps[('old_pulse',)]:.2f}",
                  f"least_pulse_new_ps_{group} = {ps[('new_pulse',)]:.2f}",
                  f"least_chop_ps_{group} = {round(ps[('chop',)], 2) + 0.0:.2f}",
                  f"pulses_under_limit_change_{group} = {count['short_change']}",
                  f"pulses_under_limit_steady_{group} = {count['short_steady']}"]
        for out in WAVES:
            for edge in ("high", "low"):
                lines += [f"least_{edge}_ps_{group}_{out} = {ps[(out, edge)]:.2f}",
                          f"steady_{edge}_ps_{group}_{out} = {ps[(out, edge, 'steady')]:.2f}"]
        notes.append(f"# {group}{'' if count['counted'] else ' (outside lock, not counted)'}: least pulse in "
                     f"{worst[(group, 'pulse')][1]}, least chop in {worst[(group, 'chop')][1]}, least slack in "
                     f"{worst[(group, 'land_slack')][1]}, least window in {worst[(group, 'en_window')][1]}, "
                     f"least bus margin in {worst[(group, 'bus_margin')][1]}")
        if count["counted"]:
            for key in ("late", "mixed", "short_change", "short_steady"):
                totals[key] += count[key]
            totals["least_pulse"] = min(totals["least_pulse"], ps[("pulse",)])
            totals["least_out_pulse"] = min(totals["least_out_pulse"], ps[("out_pulse",)])
    if math.isinf(totals["least_pulse"]):
        raise BenchError("no case is counted")
    lines += [f"late_bits = {totals['late']}", f"mixed_codes = {totals['mixed']}",
              f"least_pulse_ps = {totals['least_pulse']:.2f}", f"least_pulse_out_ps = {totals['least_out_pulse']:.2f}",
              f"pulses_under_limit_change = {totals['short_change']}",
              f"pulses_under_limit_steady = {totals['short_steady']}"]
    return lines, notes, totals


def main():
    ap = argparse.ArgumentParser(description="hand-over latch writes on the mismatch seeds' segments at their lock codes")
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--seeds", default=",".join(str(s) for s in SEEDS), help="comma-separated seeds")
    ap.add_argument("--nominal", action="store_true", help="the same decks without mismatch as well")
    ap.add_argument("--analyse", action="store_true", help="read the corner's finished runs again")
    a = ap.parse_args()
    started = time.time()
    seeds = [int(s) for s in a.seeds.split(",") if s.strip()] + ([None] if a.nominal else [])
    lock_seeds = tuple(s for s in seeds if s is not None)
    if not lock_seeds:
        raise BenchError("no seeds")

    entry, _, vdd, sigma = corner_setup(a.corner)
    k, _ = codestep.logic_constants()
    if k != mismatch.K_FINE:
        raise BenchError(f"the logic's K is {k}, the mismatch bench's {mismatch.K_FINE}")
    folder = ROOT / "build" / f"handover-{a.corner}"
    subs = mismatch.parse_subckts(ngrun.cells_text())
    print(f"# corner {a.corner}, sigma {sigma * 1e3:.1f} mV, K = {k}, seeds {seeds}, run folder {folder}",
          file=sys.stderr, flush=True)

    # the seeds' lock codes, then the boundaries nearest them
    locks, lock_cpu = lock_codes(a.corner, lock_seeds, folder / "lock", a.analyse)
    cases = lock_cases(a.corner, locks, k)
    heads, lock_notes = lock_lines(locks, cases, k)
    print("\n".join(lock_notes), file=sys.stderr, flush=True)
    print("\n".join(heads), flush=True)

    # every seed and hand-over side by side; ngrun takes a slot for each run
    before = measure.child_cpu_minutes()
    jobs = [(seed, case) for case in cases for seed in seeds]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        done = list(pool.map(lambda job: run_case(folder, entry, subs, sigma, vdd, *job, a.analyse), jobs))
    results = dict(zip(jobs, done))

    lines, notes, totals = report(results, cases, seeds)
    print("\n".join(lines))
    print(f"sigma_mv = {sigma * 1e3:.2f}")
    print(f"lock_cpu_minutes = {lock_cpu:.2f}")
    print(f"handover_cpu_minutes = {measure.child_cpu_minutes() - before:.2f}")
    print(f"cpu_minutes = {measure.child_cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")
    print("\n".join(notes), file=sys.stderr)
    failed = []
    if totals["mixed"]:
        failed.append(f"{totals['mixed']} mixed codes")
    if totals["late"]:
        failed.append(f"{totals['late']} bits landed late")
    if totals["least_pulse"] < LIMIT_PS:
        failed.append(f"pulse under 100 ps ({totals['least_pulse']:.2f} ps; {totals['short_change']} made by "
                      f"the change, {totals['short_steady']} where the old or new code has one)")
    if failed:
        print(f"handover_mismatch at {a.corner}: " + "; ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, mismatch.NetlistError, mismatch.BenchError) as error:
        print(f"handover_mismatch failed: {error}", file=sys.stderr)
        sys.exit(2)
