#!/usr/bin/env python3
"""Model fit at the corner"""
import argparse
import json
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import ngrun, seg_sweep, slots
from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

SEG_FIN = 3e9
CORE_FIN = 4e9
REFDET_FIN = 3.6e9
MAX_STEP = "2.5p"          # the loop bench's step, so the fit and the loop decks integrate alike
FINE_POINTS = (0, 21, 42, 63)
MEAS_CODE = (0xFF, 0)
SEG_PERIODS = 2
SETTLE = 60e-12            # a timed input edge comes at least this long after the bus change
MARGIN = 15e-12            # and its output edge this long before the next one
CORE_STOP = 3.5e-9
CORE_CHANGE = 1.86e-9      # the held code: after the TDC's sample, before ld rises again
EXTRA_GUESS = 20.0         # in-place line error assumed when picking the held code, ps
FLIP_GUESS = -2.5          # detector flip assumed when picking the held code, ps
PD_SWEEP = np.round(np.arange(3.0, -4.01, -0.5), 2)   # m4 - ck_pd offsets of the sweep, ps
REFDET_STOP = 8e-9
TAPS = 32
# the core's node under each TDC tap: segments 1 to 3 give their eight taps and their output
TAP_NODES = [f"tp{i}" for i in range(1, 9)] + ["m1"] + [f"tp{i}" for i in range(10, 18)] + ["m2"] \
    + [f"tp{i}" for i in range(19, 27)] + ["m3"] + [f"tp{i}" for i in range(28, 33)]


class FitError(Exception):
    """A fit that gives no figure."""


# ---------------------------------------------------------------- measurements (tested)

def code_bus(c, f):
    """(c bus, f bus) of code C f with the c7 term set, so the latches follow the bus while ld is high."""
    if not (0 <= c <= 7 and 0 <= f <= 63):
        raise MeasureError(f"C{c} f{f} is not a code")
    return ((1 << c) - 1) | 0x80, f


def slot_delays(t, vin, vout, level, start, end, period):
    """(rise, fall) delay of the last input edge of each kind in [start + SETTLE, end) whose
    output edge, the first after it, comes within a period and before end - MARGIN."""
    out = []
    for edge in ("rise", "fall"):
        ins = measure.crossings(t, vin, level, edge)
        outs = measure.crossings(t, vout, level, edge)
        best = None
        for t_in in ins[(ins >= start + SETTLE) & (ins < end)]:
            later = outs[outs > t_in]
            if len(later) and later[0] - t_in < period and later[0] < end - MARGIN:
                best = later[0] - t_in
        if best is None:
            raise MeasureError(f"no timed {edge} in the slot {start * 1e9:.3f} to {end * 1e9:.3f} ns")
        out.append(best)
    return tuple(out)


def chain_delays(t, ref_edge, taps, level, edge, period):
    """Each tap's first crossing (edge) at or after the previous tap's, less ref_edge; a tap
    further than half a period behind the previous one, or none, raises."""
    delays, last = [], ref_edge
    for i, v in enumerate(taps, 1):
        x = measure.crossings(t, v, level, edge)
        x = x[x >= last]
        if len(x) == 0:
            raise MeasureError(f"tap {i}: no {edge} after {last * 1e9:.4f} ns")
        if x[0] - last > period / 2:
            raise MeasureError(f"tap {i}: {edge} {(x[0] - last) * 1e12:.1f} ps after tap {i - 1}")
        delays.append(x[0] - ref_edge)
        last = x[0]
    return delays


def free_chain_delays(t, ref_edges, taps, level, edge, period, open_spans):
    """chain_delays of the first of ref_edges whose passage, from the edge to its last tap,
    meets none of open_spans [(start, end), s], the spans in which the samplers are open and
    load their taps."""
    for ref in ref_edges:
        try:
            delays = chain_delays(t, ref, taps, level, edge, period)
        except MeasureError:
            continue
        end = ref + delays[-1]
        if all(end < a or ref > b for a, b in open_spans):
            return delays
    raise MeasureError(f"no line input {edge} passes the taps while the samplers are shut")


def marked_close(t, ck_pad, ck_x, strobe, gate, level):
    """(close, marked ck_pad fall): the first ck_x fall while strobe is high marks the ck_pad fall
    just before it; the samplers close where the gate p falls after that ck_pad fall."""
    st_r = measure.crossings(t, strobe, level, "rise")
    st_f = measure.crossings(t, strobe, level, "fall")
    if len(st_r) == 0:
        raise MeasureError("strobe never rises")
    st_f = st_f[st_f > st_r[0]]
    if len(st_f) == 0:
        raise MeasureError("strobe never falls after its rise")
    xf = measure.crossings(t, ck_x, level, "fall")
    xf = xf[(xf > st_r[0]) & (xf < st_f[0])]
    if len(xf) != 1:
        raise MeasureError(f"{len(xf)} ck_x falls while strobe is high, not one")
    pf = measure.crossings(t, ck_pad, level, "fall")
    pf = pf[pf < xf[0]]
    if len(pf) == 0:
        raise MeasureError("no ck_pad fall before the marked ck_x fall")
    gf = measure.crossings(t, gate, level, "fall")
    gf = gf[gf > pf[-1]]
    if len(gf) == 0:
        raise MeasureError("the sampling gate never closes after the marked fall")
    return gf[0], pf[-1]


def low_run_end(bits):
    """The tap (1..32) that ends the first low run after the leading high taps, as the logic
    reads T: the first high tap after it. None when the word has no such run."""
    i, n = 0, len(bits)
    while i < n and bits[i]:
        i += 1
    if i == n:
        return None
    while i < n and not bits[i]:
        i += 1
    return i + 1 if i < n else None


def sampling_instant(t, taps, level, word, start, stop, step=0.25e-12):
    """(instant, misses): where the samplers took the taps that end a low run, from the tap
    waveforms (see matching_instant)."""
    grid = np.arange(start, stop + step / 2, step)
    if len(taps) != len(word) or len(grid) < 2:
        raise MeasureError("one word bit per tap, and a search span, are needed")
    levels = np.array([measure.sample(t, v, grid) > level for v in taps])
    return matching_instant(levels, grid, word)


def line_levels(rises, falls, rise_delays, fall_delays, grid):
    """Tap levels (taps x grid, bool) of a line whose taps trail the line input's edges (rises,
    falls, s) by fixed delays (s a tap): each tap shows the level of the last edge that has
    reached it. Before any edge has reached a tap it shows the level opposite to that edge's."""
    edges = sorted([(float(e), True) for e in rises] + [(float(e), False) for e in falls])
    if len(edges) < 2 or len(rise_delays) != len(fall_delays):
        raise MeasureError("two line input edges, and a fall delay for each rise delay, are needed")
    levels = np.zeros((len(rise_delays), len(grid)), dtype=bool)
    for i, (dr, df) in enumerate(zip(rise_delays, fall_delays)):
        arrive = np.array([e + (dr if up else df) for e, up in edges])
        kind = np.array([up for _, up in edges])
        order = np.argsort(arrive, kind="stable")
        arrive, kind = arrive[order], kind[order]
        last = np.searchsorted(arrive, grid, side="right") - 1
        levels[i] = np.where(last >= 0, kind[np.maximum(last, 0)], not kind[0])
    return levels


def matching_instant(levels, grid, word):
    """(instant, misses): every low tap followed by a high one in the word marks the front of a
    falling edge on the line, as the far end of the first low run does (the only part of the word
    the logic reads); the instant is the middle of the longest run of grid instants at which the
    levels show the most of those pairs as the word does. The samplers' apertures differ between
    rising and falling taps, so the other bits are not fitted: misses counts the bits of the
    whole word that differ from the levels at the instant."""
    if levels.shape != (len(word), len(grid)) or len(grid) < 2:
        raise MeasureError("one word bit per tap, and a search span, are needed")
    word = [bool(b) for b in word]
    if low_run_end(word) is None:
        raise MeasureError("the word taken has no low run ending inside the taps")
    fronts = [k for k in range(len(word) - 1) if not word[k] and word[k + 1]]
    shown = np.sum([(~levels[k]) & levels[k + 1] for k in fronts], axis=0)
    if shown.max() == 0:
        raise MeasureError("the taps never show the word's low-to-high pairs")
    at = np.flatnonzero(shown == shown.max())
    runs = np.split(at, np.flatnonzero(np.diff(at) > 1) + 1)
    run = max(runs, key=len)
    if run[0] == 0 or run[-1] == len(grid) - 1:
        raise MeasureError("the matching instants reach the end of the search span")
    mid = int(run[len(run) // 2])
    misses = int(np.sum(levels[:, mid] != np.asarray(word)))
    return float(grid[run].mean()), misses


def divider_phases(t, ck_pad, ck_x, ck_div, ld, level, after):
    """(ck_div rise after the ck_pad fall that clocks it, ld fall before ck_div rise), means over
    the ck_div rises after `after`, s. The clocking fall is the last ck_x fall before the rise,
    taken back to the ck_pad fall before it."""
    rises = measure.crossings(t, ck_div, level, "rise")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise MeasureError("no ck_div rise")
    xf = measure.crossings(t, ck_x, level, "fall")
    pf = measure.crossings(t, ck_pad, level, "fall")
    lf = measure.crossings(t, ld, level, "fall")
    delay, lead = [], []
    for r in rises:
        x = xf[xf < r]
        if len(x) == 0:
            raise MeasureError(f"no ck_x fall before the ck_div rise at {r * 1e9:.3f} ns")
        p = pf[pf < x[-1]]
        q = lf[lf < r]
        if len(p) == 0 or len(q) == 0:
            raise MeasureError(f"no ck_pad or ld fall before the ck_div rise at {r * 1e9:.3f} ns")
        delay.append(r - p[-1])
        lead.append(r - q[-1])
    return float(np.mean(delay)), float(np.mean(lead))


def flip_point(offsets, decisions):
    """(after a 0, after a 1, mean) of the offsets where the decision flips, from a sweep that
    runs down and then back up; decisions are 1 for an offset below the flip. The down sweep's
    first 1 brackets the flip after a 0, the up sweep's first 0 the flip after a 1, each midway
    between the two sweep points either side, both decided after a decision like the first. Where the flip after a 0 lies above the flip after
    a 1 (ss), an offset between them reads the opposite of the decision before, so the decisions
    alternate there; every decision must follow the flip of the decision before it."""
    x = np.asarray(offsets, dtype=float)
    d = np.asarray(decisions)
    if x.ndim != 1 or x.shape != d.shape or len(x) < 4:
        raise MeasureError("flip_point needs four or more offsets with one decision each")
    if np.any((d != 0) & (d != 1)) or not np.all(np.isfinite(x)):
        raise MeasureError("a decision is not 0 or 1, or an offset is not a number")
    turn = int(np.argmin(x))
    brackets = []
    for part, order in ((slice(0, turn + 1), "down"), (slice(turn, None), "up")):
        xs, ds = x[part], d[part]
        steps = np.diff(xs)
        if len(xs) < 2 or (order == "down" and np.any(steps >= 0)) or (order == "up" and np.any(steps <= 0)):
            raise MeasureError(f"the sweep's {order} part is not monotonic")
        want = (0, 1) if order == "down" else (1, 0)
        if (ds[0], ds[-1]) != want:
            raise MeasureError(f"no flip {want[0]} to {want[1]} in the {order} sweep: "
                               f"{''.join(str(int(v)) for v in ds)}")
        # the point before the change must itself follow a decision like its own, so that
        # both points of the bracket were decided after the same decision
        k = int(np.flatnonzero(ds != ds[0])[0])
        if k < 2:
            raise MeasureError(f"the {order} sweep changes at its {'first' if k == 0 else 'second'} point, "
                               f"so its flip is not bracketed: {''.join(str(int(v)) for v in ds)}")
        brackets.append(tuple(sorted((xs[k - 1], xs[k]))))

    # check every decision against the bracket of the flip that follows the decision before
    for i in range(1, len(x)):
        low, high = brackets[int(d[i - 1])]
        if (d[i] == 1 and x[i] >= high) or (d[i] == 0 and x[i] <= low):
            raise MeasureError(f"decision {int(d[i])} at {x[i]:+.2f} ps after a {int(d[i - 1])} lies outside "
                               f"that flip's bracket {low:+.2f} to {high:+.2f} ps: "
                               f"{''.join(str(int(v)) for v in d)}")
    after0, after1 = (sum(b) / 2 for b in brackets)
    return after0, after1, (after0 + after1) / 2


def stop_times(t, ck_pad, lost, level, stop_start, stop_end):
    """(set, clear) of the reference detector for one stop: ref_lost's rise after the last ck_pad
    edge before stop_end's stop, and its fall after the first ck_pad edge after the stop, s."""
    edges = np.sort(np.concatenate([measure.crossings(t, ck_pad, level, e) for e in ("rise", "fall")]))
    before = edges[edges < stop_start]
    back = edges[edges > stop_end]
    if len(before) == 0 or len(back) == 0:
        raise MeasureError("no ck_pad edge before or after the stop")
    if np.any((edges > before[-1]) & (edges < back[0]) & (edges > stop_start) & (edges < stop_end)):
        raise MeasureError("ck_pad moves during the stop")
    lr = measure.crossings(t, lost, level, "rise")
    lr = lr[(lr > before[-1]) & (lr < back[0])]
    if len(lr) == 0:
        raise MeasureError("ref_lost never rises during the stop")
    lf = measure.crossings(t, lost, level, "fall")
    lf = lf[lf > back[0]]
    if len(lf) == 0:
        raise MeasureError("ref_lost never falls after the stop")
    return lr[0] - before[-1], lf[0] - back[0]


def range_rows(table):
    """seg_min_ps, seg_max_ps and fine_over_coarse of the table {(C, f): (rise, fall)}."""
    return {"seg_min_ps": seg_sweep.mean(table, 0, 0), "seg_max_ps": seg_sweep.mean(table, 7, 63),
            "fine_over_coarse": seg_sweep.fine_over_coarse(table)}


def rise_at(table, c, f):
    """Rise delay at (C, f), linear between the table's fine points at C, ps."""
    return measure.table_delay(table, c, f, 0)


def sampler_load_guess(table, c):
    """What the TDC samplers' loads add to one segment at coarse code c, ps, guessed: 1.5 ps at tt
    (C0 f0 32.9 ps) for each tapped node in the edge's path (fw1, fw3, .. up to element c, r2,
    r4, .. down from element c + 1, and the output), scaled by the corner's C0 f0 delay."""
    nodes = 2 * ((c + 1) // 2) + 1
    return 1.5 * nodes * rise_at(table, 0, 0) / 32.9


def held_code(table, fin):
    """The lowest code whose bench rise delay, four times over, plus the in-place error and the
    detector's flip guessed, fills one period: the loop's lock code, near enough."""
    target = (1e12 / fin - EXTRA_GUESS + FLIP_GUESS) / 4
    for c in range(8):
        if rise_at(table, c, 0) <= target <= rise_at(table, c, 63):
            fs = np.arange(64)
            ds = np.array([rise_at(table, c, f) for f in fs])
            return c, int(fs[np.argmin(np.abs(ds - target))])
    raise MeasureError(f"no code reaches {target:.1f} ps a segment")


# ---------------------------------------------------------------- decks

def bus_sources(schedule, edge=20e-12):
    """PWL sources c0..c7 f0..f5 from [(t, c bus, f bus)], the first at t = 0."""
    lines = []
    for name, width, pick in (("c", 8, 1), ("f", 6, 2)):
        for bit in range(width):
            level = [(word[pick] >> bit) & 1 for word in schedule]
            pts = [f"0 {{{level[0]}*vdd}}"]
            for k in range(1, len(schedule)):
                if level[k] != level[k - 1]:
                    at = schedule[k][0]
                    pts.append(f"{at:.6e} {{{level[k - 1]}*vdd}} {at + edge:.6e} {{{level[k]}*vdd}}")
            if len(pts) == 1:
                lines.append(f"V{name}{bit} {name}{bit} 0 dc {{{level[0]}*vdd}}")
            else:
                lines.append(f"V{name}{bit} {name}{bit} 0 pwl({' '.join(pts)})")
    return "\n".join(lines)


def seg_body():
    """seg_tune.sp's circuit without its code, timing and measures."""
    body = (ROOT / "benches" / "seg_tune.sp").read_text().split("\n", 1)[1]
    keep = []
    for line in body.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in (".param", ".tran", ".meas", ".options", ".end") or re.match(r"v[cf]\d$", word):
            continue
        if line.startswith(("* the code loads", "* fifth give")):
            continue
        keep.append(line)
    text = "\n".join(keep)
    if "Xdut in out" not in text or "Vck src" not in text:
        raise FitError("benches/seg_tune.sp: its segment or clock source is missing")
    return text


def seg_schedule(codes, fin):
    """[(t, c bus, f bus)] and the slots [(start, end)]: each code SEG_PERIODS periods, the bus
    moving a tenth of a period into each slot, before the input's rise."""
    per = 1 / fin
    slot = SEG_PERIODS * per
    schedule, slots = [], []
    for k, code in enumerate(codes):
        start = 0.0 if k == 0 else 0.1 * per + k * slot
        schedule.append((start,) + code)
        slots.append((start, 0.1 * per + (k + 1) * slot))
    return schedule, slots


def deck_head(title, per):
    """The first lines of every fit deck: title, the corner's header and cells, the period."""
    return (f"* fit: {title}\n.include fit_header.spice\n.include fit_cells.spice\n"
            f".param per={per:.6e}\n")


def deck_tail(stop, out, vectors, before=""):
    """The last lines of every fit deck: KLU, the transient from uic, and the waves written."""
    return (f".options method=trap klu\n.tran {MAX_STEP} {stop:.6e} uic\n.control\n"
            f"set wr_singlescale\nset wr_vecnames\nrun\n{before}wrdata {out} {vectors}\n.endc\n.end\n")


def seg_deck(codes, fin):
    schedule, slots = seg_schedule(codes, fin)
    return deck_head(f"one segment through {len(codes)} codes, seg_tune's conditions", 1 / fin) + f"""{seg_body()}
* ---- the code bus (bench sources), c7 set so the latches follow it
{bus_sources(schedule)}
""" + deck_tail(slots[-1][1], "seg.txt", "v(in) v(out)"), slots


def core_deck(held, fin):
    """The whole core: the measurement code from reset with tdc_en high, then the held code."""
    qs = " ".join(f"q{i}" for i in range(1, TAPS + 1))
    taps = " ".join(f"v(xcore.{node})" for node in TAP_NODES)
    schedule = [(0.0,) + MEAS_CODE, (CORE_CHANGE, (1 << held[0]) - 1, held[1])]
    return deck_head("the core at the measurement code, then at a held code", 1 / fin) + f"""Vdd vdd 0 {{vdd}}
Vss vss 0 0
* reference: 15 ps edges behind 50 ohm (bench parts)
Vck src 0 pulse(0 {{vdd}} {{0.1*per}} 15p 15p {{0.5*per-15p}} {{per}})
Rsrc src ck_pad {{50*rmul}}
Vrst rst_n 0 pwl(0 0 300p 0 320p {{vdd}})
Vten tdc_en 0 pwl(0 {{vdd}} {CORE_CHANGE:.6e} {{vdd}} {CORE_CHANGE + 20e-12:.6e} 0)
Voe oe 0 {{vdd}}
{bus_sources(schedule)}
* the slave's own bus (cs, fs) on the masters' nets: one held code for all five segments
Xcore ck_pad rst_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5
+ c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 tdc_en oe out0 out90 ck_div ld bb_q ref_lost
+ {qs} vdd vss lq_core
Cl0 out0 0 10f
Cl90 out90 0 10f
""" + deck_tail(CORE_STOP, "core.txt",
                "v(ck_pad) v(xcore.ck_x) v(xcore.ck_m) v(xcore.ck_pd) v(xcore.m4) v(ck_div) v(ld)\n"
                f"+ v(xcore.strobe) v(xcore.xtdc.p) {taps} {' '.join(f'v(q{i})' for i in range(1, TAPS + 1))}",
                before=f"meas tran t_end_check find v(ck_pad) at={CORE_STOP - 50e-12:.6e}\n")


def pd_schedule(fin, delay_ps):
    """The detector clock's pad edges: source B's edges trail source A's by delay_ps plus the
    sweep's offset in each cycle (one cycle at each offset, down then up), after two cycles at
    the first offset. Returns the PWL text and, per swept cycle, the ck_pd rise it sets."""
    per = 1 / fin
    offsets = list(PD_SWEEP) + list(PD_SWEEP[::-1][1:])
    shifts = [offsets[0]] * 2 + offsets
    pts, t0 = ["0 0"], 0.1 * per
    for k, s in enumerate(shifts):
        rise = t0 + k * per + (delay_ps - s) * 1e-12
        pts.append(f"{rise * 1e12:.3f}p 0 {rise * 1e12 + 15:.3f}p {{vdd}} "
                   f"{(rise + per / 2) * 1e12:.3f}p {{vdd}} {(rise + per / 2) * 1e12 + 15:.3f}p 0")
    stop = t0 + len(shifts) * per + 0.1 * per + delay_ps * 1e-12
    body = "\n".join("+ " + " ".join(pts[i:i + 3]) for i in range(0, len(pts), 3))
    return f"Vckb srcb 0 pwl(\n{body} )", offsets, stop


def pd_deck(held, fin, delay_ps):
    """The detector with its in-place drivers: the fourth segment's output (one segment at the
    held code, input from an input buffer's ck_m, taps on the TDC's off samplers) on d, a second
    input buffer's ck_pd on ck; each buffer output loaded as in the core."""
    wave, offsets, stop = pd_schedule(fin, delay_ps)
    c, f = held
    return deck_head("the detector between a segment and an input buffer, clock edges swept", 1 / fin) + f"""Vdd vdd 0 {{vdd}}
Vss vss 0 0
* two references: 15 ps edges behind 50 ohm each (bench parts)
Vcka srca 0 pulse(0 {{vdd}} {{0.1*per}} 15p 15p {{0.5*per-15p}} {{per}})
Rsrca srca pa {{50*rmul}}
{wave}
Rsrcb srcb pb {{50*rmul}}
Vrst rst_n 0 pwl(0 0 100p 0 120p {{vdd}})
Vld ld 0 {{vdd}}
Vdiv sdiv 0 0
Rdiv sdiv ck_div {{50*rmul}}
{bus_sources([(0.0, (1 << c) - 1, f)])}
XINA pa ck_m ka2 ka3 ka4 ka5 vdd vss lq_inbuf
XINB pb kb1 ck_pd kb3 kb4 kb5 vdd vss lq_inbuf
XM4 ck_m m4 t1 t2 t3 t4 t5 t6 t7 t8 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss lq_seg
XTD t1 t2 t3 t4 t5 t6 t7 t8 vdd vss lq_tdcdummy
XTDO m4 vdd vss lqt_dummy
XTDM ck_m vdd vss lqt_dummy
XTDP ck_pd vdd vss lqt_dummy
XPD m4 ck_pd ck_div bb_q vdd vss lq_bbpd
XL4 m4 vdd vss lq_segin
* buffer outputs' core loads: ck_m and ck_pd as in lq_core, the rest one segment input each
XL8 ck_m vdd vss lq_segin
XL6 ck_pd vdd vss lq_stdin
XL10 ck_pd vdd vss lq_segin
XLA2 ka2 vdd vss lq_segin
XLA3 ka3 vdd vss lq_segin
XLA4 ka4 vdd vss lq_segin
XLA5 ka5 vdd vss lq_segin
XLB1 kb1 vdd vss lq_segin
XLB3 kb3 vdd vss lq_segin
XLB4 kb4 vdd vss lq_segin
XLB5 kb5 vdd vss lq_segin
Cm4 m4 0 {{cwire}}
Cckm ck_m 0 {{cwire}}
Cckpd ck_pd 0 {{cwire}}
Cka2 ka2 0 {{cwire}}
Cka3 ka3 0 {{cwire}}
Cka4 ka4 0 {{cwire}}
Cka5 ka5 0 {{cwire}}
Ckb1 kb1 0 {{cwire}}
Ckb3 kb3 0 {{cwire}}
Ckb4 kb4 0 {{cwire}}
Ckb5 kb5 0 {{cwire}}
Cpa pa 0 {{cwire}}
Cpb pb 0 {{cwire}}
Cdiv ck_div 0 {{cwire}}
Cq bb_q 0 {{0.5f*cmul+cwire}}
""" + deck_tail(stop, "pd.txt", "v(ck_m) v(ck_pd) v(m4) v(xpd.sb)"), offsets


def refdet_deck(fin):
    """The reference detector behind an input buffer: ck_pad stopped low, then high."""
    per = 1 / fin
    ta = 0.1 * per + 4.5 * per + 30e-12      # inside the low half after the fifth fall
    tb = ta + REFDET_STOP
    tc = tb + 3 * per
    td = tc + REFDET_STOP
    stop = td + 2 * per
    return deck_head("reference detector behind the input buffer, ck_pad stopped low then high", per) + f"""Vdd vdd 0 {{vdd}}
Vss vss 0 0
* reference: a 15 ps-edge pulse gated by ideal levels behind 50 ohm (bench parts); the gates
* switch while the pulse is flat
Vp p 0 pulse(0 {{vdd}} {{0.1*per}} 15p 15p {{0.5*per-15p}} {{per}})
Ven en 0 pwl(0 1 {ta:.6e} 1 {ta + 1e-12:.6e} 0 {tb:.6e} 0 {tb + 1e-12:.6e} 1 {tc:.6e} 1 {tc + 1e-12:.6e} 0 {td:.6e} 0 {td + 1e-12:.6e} 1)
Vhi hi 0 pwl(0 0 {tc:.6e} 0 {tc + 1e-12:.6e} 1 {td:.6e} 1 {td + 1e-12:.6e} 0)
Bck src 0 v=v(p)*v(en)+{{vdd}}*v(hi)
Rsrc src ck_pad {{50*rmul}}
Vrst rst_n 0 pwl(0 0 300p 0 320p {{vdd}})
XIN ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss lq_inbuf
XRD ck_x rst_n ref_lost vdd vss lq_refdet
* ck_x's other loads: the divider's and the TDC gate's inputs
XLX1 ck_x vdd vss lq_stdin
XLX2 ck_x vdd vss lq_segin
XLM ck_m vdd vss lq_segin
XLP ck_pd vdd vss lq_segin
XLS ck_s vdd vss lq_segin
XLO ck_o vdd vss lq_segin
Cq ref_lost 0 {{0.5f*cmul+cwire}}
Cpad ck_pad 0 {{cwire}}
Cckx ck_x 0 {{cwire}}
.option rshunt=1e12
""" + deck_tail(stop, "refdet.txt", "v(ck_pad) v(ref_lost)"), (ta, tb, tc, td)


# ---------------------------------------------------------------- runs

REUSE = [False]   # --analyse: read the finished runs again


def run_ngspice(folder, name, text, env):
    """Run one deck in folder; the log must show a finished transient. A deck whose time step
    collapsed is repeated once at 2 ps: the whole core at ff stopped at 1.59 ns on ck_pad."""
    decks = [text]
    if f".tran {MAX_STEP} " in text:
        decks.append(text.replace(f".tran {MAX_STEP} ", ".tran 2p ", 1))
    if REUSE[0]:
        if (folder / f"{name}.sp").read_text() not in decks:
            raise FitError(f"{folder / name}.sp differs from the deck it would run now")
        log = (folder / f"{name}.log").read_text()
        measure.check_ngspice_log(log)
        return log
    print(f"# {name}: ngspice started", flush=True)
    begun = time.time()
    for k, deck in enumerate(decks):
        (folder / f"{name}.sp").write_text(deck)
        with slots.Slot():
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        if done.returncode == 0 or "timestep too small" not in log.lower() or k == len(decks) - 1:
            break
        print(f"# {name}: time step too small, repeated at 2p", flush=True)
    if done.returncode != 0:
        raise FitError(f"ngspice exit code {done.returncode} on {name}.sp")
    measure.check_ngspice_log(log)
    if re.search(r"^\s*(\w+)\s*=\s*failed", log, re.M):
        raise FitError(f"{name}: a measure failed")
    print(f"# {name}: done in {(time.time() - begun) / 60:.2f} min", flush=True)
    return log


def prepare(folder, corner_name):
    """The corner's header and the cells (leaf cells and lq_core) written into folder, under
    signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) or by hand; returns (corner, env, vdd)."""
    _, header, cells, corner, env = ngrun.bench_environment(corner_name, folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit_header.spice").write_text(header)
    (folder / "fit_cells.spice").write_text(cells + "\n" + (ROOT / "cells" / "lq_core.sp").read_text())
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
    if not vdd:
        raise FitError("the corner's header sets no vdd")
    return corner, env, float(vdd[1])


def seg_table(folder, env, vdd, log):
    """The segment table from two decks at once (C0..C3 after the measurement code, C4..C7)."""
    low = [MEAS_CODE] + [code_bus(c, f) for c in range(4) for f in FINE_POINTS]
    high = [code_bus(c, f) for c in range(4, 8) for f in FINE_POINTS]
    keys = [None] + [(c, f) for c in range(8) for f in FINE_POINTS]

    def one(name, codes):
        text, slots = seg_deck(codes, SEG_FIN)
        sub = folder / name
        sub.mkdir(exist_ok=True)
        for part in ("fit_header.spice", "fit_cells.spice"):
            (sub / part).write_text((folder / part).read_text())
        run_ngspice(sub, "seg", text, env)
        w = measure.load_wrdata(sub / "seg.txt", ["in", "out"])
        return [slot_delays(w["time"], w["in"], w["out"], vdd / 2, s, e, 1 / SEG_FIN) for s, e in slots]

    with ThreadPoolExecutor(2) as pool:
        a, b = pool.submit(one, "seg_low", low), pool.submit(one, "seg_high", high)
        got = a.result() + b.result()
    table = {k: tuple(v * 1e12 for v in d) for k, d in zip(keys[1:], got[1:])}
    meas = tuple(v * 1e12 for v in got[0])
    log(f"# segment table: {len(table)} codes, measurement code {meas[0]:.2f} / {meas[1]:.2f} ps")
    return table, meas


def core_figures(path, vdd, held, table, fin):
    names = (["ck_pad", "xcore.ck_x", "xcore.ck_m", "xcore.ck_pd", "xcore.m4", "ck_div", "ld",
              "xcore.strobe", "xcore.xtdc.p"] + [f"xcore.{node}" for node in TAP_NODES]
             + [f"q{i}" for i in range(1, TAPS + 1)])
    w = measure.load_wrdata(path, names)
    t, level, per = w["time"], vdd / 2, 1 / fin
    taps = [w[f"xcore.{node}"] for node in TAP_NODES]
    # taps at the measurement code, from the first ck_m edges after 0.4 ns that pass every tap
    # while the samplers are shut
    m_r = measure.crossings(t, w["xcore.ck_m"], level, "rise")
    m_f = measure.crossings(t, w["xcore.ck_m"], level, "fall")
    g_r = measure.crossings(t, w["xcore.xtdc.p"], level, "rise")
    g_f = measure.crossings(t, w["xcore.xtdc.p"], level, "fall")
    shut = [(a, min([b for b in g_f if b > a], default=t[-1])) for a in g_r]
    rise = free_chain_delays(t, m_r[m_r > 0.4e-9], taps, level, "rise", per, shut)
    fall = free_chain_delays(t, m_f[m_f > 0.4e-9], taps, level, "fall", per, shut)
    # TDC close against the marked ck_pad fall, and the word it took
    close, marked = marked_close(t, w["ck_pad"], w["xcore.ck_x"], w["xcore.strobe"], w["xcore.xtdc.p"], level)
    if not close < CORE_CHANGE - 50e-12:
        raise MeasureError(f"the TDC closed at {close * 1e9:.3f} ns, too near the code change")
    # read the word just after the close and the taps at the close; count the gate's pulses
    # inside the strobe, which must be one
    p_r = measure.crossings(t, w["xcore.xtdc.p"], level, "rise")
    st_f = measure.crossings(t, w["xcore.strobe"], level, "fall")
    st_f = st_f[st_f > close]
    reopen = p_r[(p_r > close) & (p_r < (st_f[0] if len(st_f) else t[-1]))]
    read = close + 20e-12 if len(reopen) == 0 else min(close + 20e-12, (close + reopen[0]) / 2)
    q = [int(measure.levels_to_bits(measure.sample(t, w[f"q{i}"], [read]), vdd)[0]) for i in range(1, TAPS + 1)]
    # the word the logic would read (diagnostic: a reopened gate can leave a bit mid-rail)
    kept = [float(measure.sample(t, w[f"q{i}"], [CORE_CHANGE - 20e-12])[0]) for i in range(1, TAPS + 1)]
    seen = [int(measure.sample(t, v, [close])[0] > level) for v in taps]
    # the samplers take the taps some tens of ps before p falls through half the supply: the
    # span starts 150 ps before the gate's fall
    span = (close - 150e-12, close + 20e-12)
    seized, seized_misses = sampling_instant(t, taps, level, q, *span)
    # The open samplers load their taps and slow the edge that ends the first low run by about a
    # quarter while p is high, so the word reads short of the taps timed on a free edge. The
    # model times its TDC on free taps, so its close is fitted on them: the instant at which a
    # line with the free taps' delays shows the word.
    grid = np.arange(span[0], span[1] + 0.125e-12, 0.25e-12)
    free = line_levels(m_r, m_f, rise, fall, grid)
    effective, misses = matching_instant(free, grid, q)
    # divider phases over both ck_div rises after reset
    ckdiv, lead = divider_phases(t, w["ck_pad"], w["xcore.ck_x"], w["ck_div"], w["ld"], level, 0.4e-9)
    # held code: ck_m rises once every latch has loaded, m4 rises a line later
    ld_r = measure.crossings(t, w["ld"], level, "rise")
    ld_r = ld_r[ld_r > CORE_CHANGE]
    if len(ld_r) == 0:
        raise MeasureError("ld never rises after the code change")
    m4_r = measure.crossings(t, w["xcore.m4"], level, "rise")
    guess = 4 * rise_at(table, *held) * 1e-12 + EXTRA_GUESS * 1e-12
    lines = []
    for r in m_r[m_r > ld_r[0] + 150e-12]:
        near = m4_r[np.abs(m4_r - (r + guess)) < per / 2]
        if len(near) == 1:
            lines.append(near[0] - r)
    if len(lines) < 2:
        raise MeasureError(f"{len(lines)} line delays at the held code, need 2")
    pd_r = measure.crossings(t, w["xcore.ck_pd"], level, "rise")
    _, skew = measure.cycle_errors(pd_r, m_r, per)
    # input buffer: ck_m's rise after ck_pad's, the origin of the taps against the TDC's close
    pad_r = measure.crossings(t, w["ck_pad"], level, "rise")
    _, inbuf = measure.cycle_errors(m_r[m_r > 0.5e-9], pad_r[pad_r > 0.4e-9], per)
    line_ps = float(np.mean(lines)) * 1e12
    return {"taps_rise_ps": [d * 1e12 for d in rise], "taps_fall_ps": [d * 1e12 for d in fall],
            "tdc_close_ps": (effective - marked) * 1e12, "tdc_gate_fall_ps": (close - marked) * 1e12,
            "tdc_close_misses": misses, "tdc_seized_ps": (seized - marked) * 1e12,
            "tdc_seized_misses": seized_misses, "ckdiv_delay_ps": ckdiv * 1e12,
            "ld_lead_ps": lead * 1e12, "line_ps": line_ps,
            "line_extra_ps": line_ps - 4 * rise_at(table, *held),
            "skew_ps": float(np.mean(skew)) * 1e12, "inbuf_delay_ps": float(np.mean(inbuf)) * 1e12,
            "tdc_word": q, "tdc_seen": seen, "tdc_kept": kept,
            "tdc_gate_reopens": len(reopen), "tdc_reopen_ps": [(x - marked) * 1e12 for x in reopen],
            "line_cycles": len(lines)}


def pd_figures(path, vdd, offsets, fin):
    w = measure.load_wrdata(path, ["ck_m", "ck_pd", "m4", "xpd.sb"])
    t, level, per = w["time"], vdd / 2, 1 / fin
    pd_r = measure.crossings(t, w["ck_pd"], level, "rise")
    m4_r = measure.crossings(t, w["m4"], level, "rise")
    times, err = measure.cycle_errors(m4_r, pd_r, per)
    times, err = times[2:], err[2:]
    if len(times) < len(offsets):
        raise MeasureError(f"{len(times)} detector cycles, the sweep has {len(offsets)}")
    times, err = times[:len(offsets)], err[:len(offsets)]
    reads = times + 0.4 * per
    if reads[-1] > t[-1]:
        raise MeasureError("the run ends before the last decision")
    dec = measure.levels_to_bits(measure.sample(t, w["xpd.sb"], reads), vdd)
    after0, after1, mean = flip_point(err * 1e12, dec)
    return {"pd_offset_ps": mean, "pd_flip_after0_ps": after0, "pd_flip_after1_ps": after1,
            "pd_errors_ps": [float(e) * 1e12 for e in err], "pd_decisions": [int(d) for d in dec]}


def sweep_shift(path, vdd, offsets, fin):
    """Mean of the detector sweep's measured m4 - ck_pd errors less the offsets it aimed at, ps."""
    w = measure.load_wrdata(path, ["ck_pd", "m4"])
    t, level, per = w["time"], vdd / 2, 1 / fin
    _, err = measure.cycle_errors(measure.crossings(t, w["m4"], level, "rise"),
                                  measure.crossings(t, w["ck_pd"], level, "rise"), per)
    err = err[2:2 + len(offsets)] * 1e12
    if len(err) < len(offsets):
        raise MeasureError(f"{len(err)} detector cycles, the sweep has {len(offsets)}")
    return float(np.mean(err - np.asarray(offsets)))


def refdet_figures(path, vdd, stops):
    w = measure.load_wrdata(path, ["ck_pad", "ref_lost"])
    t, level = w["time"], vdd / 2
    ta, tb, tc, td = stops
    set_low, clear_low = stop_times(t, w["ck_pad"], w["ref_lost"], level, ta, tb)
    set_high, clear_high = stop_times(t, w["ck_pad"], w["ref_lost"], level, tc, td)
    return {"refdet_set_low_ns": set_low * 1e9, "refdet_set_high_ns": set_high * 1e9,
            "refdet_clear_ps": max(clear_low, clear_high) * 1e12,
            "refdet_clear_low_ps": clear_low * 1e12, "refdet_clear_high_ps": clear_high * 1e12}


KEYS = ["generator", "corner", "vdd", "seg_fin_hz", "seg", "seg_meas", "held_code", "line_extra_ps",
        "skew_ps", "pd_offset_ps", "pd_offset_source", "taps_rise_ps", "taps_fall_ps", "tdc_close_ps",
        "ckdiv_delay_ps", "ld_lead_ps", "refdet_set_low_ns", "refdet_set_high_ns", "refdet_clear_ps",
        "inbuf_delay_ps"]


def fit(folder, env, corner_name, log=print):
    """The fit file's figures at the corner, plus the segment's range rows (seg_min_ps,
    seg_max_ps, fine_over_coarse) and the run's details under "details". The decks run in
    folder with env (None: the project's start-up file); the header and cells come from
    signoff's files when it runs the bench, else from the limits file and cells/."""
    folder = Path(folder)
    corner, own_env, vdd = prepare(folder, corner_name)
    env = env or own_env
    cpu = {}
    started = measure.child_cpu_minutes()

    # run the segment table, with the reference detector beside it
    rd_text, stops = refdet_deck(REFDET_FIN)
    with ThreadPoolExecutor(1) as pool:
        rd_job = pool.submit(run_ngspice, folder, "refdet", rd_text, env)
        table, meas = seg_table(folder, env, vdd, log)
        rd_job.result()
    cpu["segment table and refdet"] = measure.child_cpu_minutes() - started
    rd = refdet_figures(folder / "refdet.txt", vdd, stops)
    held = held_code(table, CORE_FIN)
    log(f"# held code C{held[0]} f{held[1]}")

    # run the core, with the detector sweep beside it, centred on the bench delay and the taps'
    # sampler loads in the segment's path
    centre = rise_at(table, *held) + sampler_load_guess(table, held[0])
    pd_text, offsets = pd_deck(held, CORE_FIN, centre)
    before = measure.child_cpu_minutes()
    with ThreadPoolExecutor(1) as pool:
        pd_job = pool.submit(run_ngspice, folder, "pd", pd_text, env)
        run_ngspice(folder, "core", core_deck(held, CORE_FIN), env)
        pd_job.result()
    core = core_figures(folder / "core.txt", vdd, held, table, CORE_FIN)
    try:
        pd = pd_figures(folder / "pd.txt", vdd, offsets, CORE_FIN)
    except MeasureError as error:
        # sweep again once, moved by what the first sweep's errors missed their offsets by
        shift = sweep_shift(folder / "pd.txt", vdd, offsets, CORE_FIN)
        log(f"# detector sweep missed its flip ({error}); again, moved by {shift:+.2f} ps")
        pd_text, offsets = pd_deck(held, CORE_FIN, centre + shift)
        run_ngspice(folder, "pd", pd_text, env)
        pd = pd_figures(folder / "pd.txt", vdd, offsets, CORE_FIN)
    cpu["core run and detector sweep"] = measure.child_cpu_minutes() - before

    result = {
        "generator": "generated by model/fit.py; do not edit",
        "corner": corner,
        "vdd": vdd,
        "seg_fin_hz": SEG_FIN,
        "seg": [[c, f, table[(c, f)][0], table[(c, f)][1]] for c in range(8) for f in FINE_POINTS],
        "seg_meas": list(meas),
        "held_code": list(held),
        "line_extra_ps": core["line_extra_ps"],
        "skew_ps": core["skew_ps"],
        "inbuf_delay_ps": core["inbuf_delay_ps"],
        "pd_offset_ps": pd["pd_offset_ps"],
        "pd_offset_source": "detector bench",
        "taps_rise_ps": core["taps_rise_ps"],
        "taps_fall_ps": core["taps_fall_ps"],
        "tdc_close_ps": core["tdc_close_ps"],
        "ckdiv_delay_ps": core["ckdiv_delay_ps"],
        "ld_lead_ps": core["ld_lead_ps"],
        "refdet_set_low_ns": rd["refdet_set_low_ns"],
        "refdet_set_high_ns": rd["refdet_set_high_ns"],
        "refdet_clear_ps": rd["refdet_clear_ps"],
    }
    result.update(range_rows(table))
    cpu["all"] = measure.child_cpu_minutes() - started
    result["details"] = {"core": core, "pd": pd, "refdet": rd, "cpu_minutes": cpu}
    return result


def dump(obj):
    """JSON text with one key a line and numbers to 4 decimals."""
    def tidy(v):
        if isinstance(v, float):
            return round(v, 4)
        if isinstance(v, (list, tuple)):
            return [tidy(x) for x in v]
        if isinstance(v, dict):
            return {k: tidy(x) for k, x in v.items()}
        return v
    lines = [f" {json.dumps(k)}: {json.dumps(tidy(v))}" for k, v in obj.items()]
    return "{\n" + ",\n".join(lines) + "\n}\n"


def fit_file(result, generator):
    """The fit file's object: exactly the schema's keys."""
    out = {k: result[k] for k in KEYS}
    out["generator"] = generator
    return out


def seg_tune_check(folder, env, table, meas, codes, log):
    """seg_tune.sp itself (0.5 ps step) at a few codes against the table: (code, rise, fall,
    differences) rows."""
    rows = []
    body = (ROOT / "benches" / "seg_tune.sp").read_text().split("\n", 1)[1]
    for c, f in codes:
        deck = (f"* seg_tune C{c} f{f}\n.include fit_header.spice\n.include fit_cells.spice\n"
                + body.replace(".end", f".param ccode={c} fcode={f} fin={SEG_FIN}\n.end"))
        text = run_ngspice(folder, f"check_c{c}f{f}", deck, env)
        v = {m[1]: float(m[2]) for m in re.finditer(r"^(d_rise|d_fall)\s*=\s*(\S+)", text, re.M)}
        if set(v) != {"d_rise", "d_fall"}:
            raise FitError(f"seg_tune C{c} f{f}: no delay in the log")
        rise, fall = table[(c, f)]
        rows.append((c, f, v["d_rise"], v["d_fall"], rise - v["d_rise"], fall - v["d_fall"]))
        log(f"# seg_tune C{c} f{f}: {v['d_rise']:.3f} / {v['d_fall']:.3f} ps, table {rise:.3f} / "
            f"{fall:.3f}, difference {rise - v['d_rise']:+.3f} / {fall - v['d_fall']:+.3f}")
    return rows


def main():
    ap = argparse.ArgumentParser(description="the model's fit at one corner")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--write-typical", action="store_true", help="also write model/fit_tt.json (tt only)")
    ap.add_argument("--write-corner", action="store_true",
                    help="also write model/fit_CORNER.json (the decode table's other corners)")
    ap.add_argument("--check", action="store_true", help="also run seg_tune.sp at a few codes")
    ap.add_argument("--analyse", action="store_true", help="read the corner's finished runs again")
    a = ap.parse_args()
    REUSE[0] = a.analyse
    if a.write_typical and a.corner != "tt":
        raise SystemExit("fit: --write-typical needs --corner tt")
    folder = ROOT / "build" / f"fit-{a.corner}"
    started = time.time()
    result = fit(folder, None, a.corner)
    details = result["details"]
    command = ("python3 -m model.fit --corner " + a.corner + (" --write-typical" if a.write_typical else "")
               + (" --write-corner" if a.write_corner else ""))
    out = fit_file(result, f"generated by `{command}` (model/fit.py); do not edit")
    (folder / "fit.json").write_text(dump(out))
    (folder / "fit_details.json").write_text(dump(details))
    if a.write_typical:
        (ROOT / "model" / "fit_tt.json").write_text(dump(out))
    if a.write_corner:
        (ROOT / "model" / f"fit_{a.corner}.json").write_text(dump(out))
    for k in KEYS[2:]:
        v = out[k]
        if isinstance(v, float):
            print(f"{k} = {v:.4f}")
    for k in ("seg_min_ps", "seg_max_ps", "fine_over_coarse"):
        print(f"{k} = {result[k]:.4f}")
    print(f"pd_flip_after0_ps = {details['pd']['pd_flip_after0_ps']:.3f}")
    print(f"pd_flip_after1_ps = {details['pd']['pd_flip_after1_ps']:.3f}")
    core = details["core"]
    # bits of the word taken that differ from the taps at the gate's 50 % fall, and at the
    # effective instant fitted on the end of the first low run
    print(f"tdc_word_misses = {sum(a != b for a, b in zip(core['tdc_word'], core['tdc_seen']))}")
    print(f"tdc_close_misses = {core['tdc_close_misses']}")
    print(f"tdc_seized_ps = {core['tdc_seized_ps']:.3f}")
    print(f"tdc_seized_misses = {core['tdc_seized_misses']}")
    print(f"tdc_gate_reopens = {core['tdc_gate_reopens']}")
    print(f"tdc_word_changed_after_close = {sum(a != (b > out['vdd'] / 2) for a, b in zip(core['tdc_word'], core['tdc_kept']))}")
    print(f"tdc_bits_mid_rail = {sum(0.3 * out['vdd'] < b < 0.7 * out['vdd'] for b in core['tdc_kept'])}")
    print(f"line_ps = {core['line_ps']:.3f}\nline_cycles = {core['line_cycles']}")
    for name, minutes in details["cpu_minutes"].items():
        print(f"# cpu minutes, {name}: {minutes:.2f}")
    if a.check:
        table = {(c, f): (r, fa) for c, f, r, fa in out["seg"]}
        seg_tune_check(folder, None or ngrun.bench_environment(a.corner, folder)[4], table, out["seg_meas"],
                       [(0, 0), (1, 21), (3, 42), (7, 63)], print)
    print(f"fit_minutes = {(time.time() - started) / 60:.2f}")
    print(f"fit_cpu_minutes = {measure.child_cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError) as error:
        raise SystemExit(f"fit failed: {error}")
