#!/usr/bin/env python3
"""Hand-over latch writes on the mismatch seeds' segments, 4.4 GHz."""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import codestep, kitcells, mismatch, ngrun
from benches.codestep import pulses
from benches.mismatch import Copier, code_bits
from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

FIN = 4.4e9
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
OLD_AT = RESET_END + 20e-12    # the bus leaves the measurement code for the old one (preset window open)
ARM = RESET_END + 50e-12       # the bus moves on the first ck_div rise after this
FIRST_FALLS = 4            # the divider's first ck_div rise follows the third or fourth ck fall after reset
FLOP_DELAY = 150e-12       # a pad fall to the ck_div rise it clocks, at most (73 ps at ss)
READ_AFTER = 30e-12        # the stored bits are read this long after ld falls
RAIL = 0.1                 # a stored level within this share of vdd of a rail is firm
WRITTEN = 0.1              # a stored node this share of vdd off its old rail has been written
T_START = 30e-12           # the reference's first rise
PROBES = (["ck_pad", "ck_m", "ck_s", "m1", "m2", "m3", "m4", "s1", "out90", "ck_div", "ld"] + BUS
          + [f"{seg}.{node}" for seg in SEGMENTS for node in ["en"] + STORED])
BLOCKS = ([("xin", "lq_inbuf"), ("xdiv", "lq_div8"), ("xpd", "lq_bbpd"), ("xo90", "lq_obuf"),
           ("xtds", "lq_tdcdummy")] + [(seg, "lq_seg") for seg in SEGMENTS]
          + [(f"xl{i}", "lq_stdin") for i in (1, 2, 3, 6, 7)]
          + [(f"xl{i}", "lq_segin") for i in (4, 5, 8, 9, 10, 11)])


class BenchError(Exception):
    """A run that gives no figure."""


# ---------------------------------------------------------------- the hand-overs

def handovers(k):
    """The tracker's two hand-overs at the C0|C1 boundary as (name, old, new), the new code from
    its own step rule (codestep.track_step) and K."""
    up = ((0, 63), codestep.track_step((0, 63), 0, True, 1, k))
    down = ((1, 0), codestep.track_step((1, 0), 1, False, 1, k))
    return [("up", *up), ("down", *down)]


def stop_time():
    """The run's end: the latest first ck_div rise, eight periods to ld's fall, 0.6 of a period
    for the last window's edges."""
    per = 1 / FIN
    falls = T_START + per / 2 + per * np.arange(12)
    first = falls[falls > RESET_END][FIRST_FALLS - 1] + FLOP_DELAY
    return first + 8.6 * per


# ---------------------------------------------------------------- the deck

def bus_sources(old, new, vdd):
    """Each bus bit's buffer input: the measurement code until OLD_AT, the old code, then the
    new one as `move` rises (bench parts)."""
    meas, was, now = mismatch.MEASUREMENT_BITS, code_bits(old), code_bits(new)
    lines = [f"Vpre pre 0 pwl(0 0 {OLD_AT * 1e12:.1f}p 0 {OLD_AT * 1e12 + 10:.1f}p {{vdd}})"]
    for name, m, o, n in zip(BUS, meas, was, now):
        lines.append(f"Bb{name} b{name} 0 v={{{m}*vdd}}+{o - m}*v(pre)+{n - o}*v(move)")
    return "\n".join(lines)


def deck(copier, old, new, stop, vdd):
    """The input buffer, the four masters in a chain, the slave with out90's buffer, the
    detector and the real divider, every one the copier's copy under its lq_core name, with
    the core's loads, driven through 50 ohm. The bus moves to new on the first ck_div rise
    after ARM through the kit's bus buffers."""
    n = {path: copier.copy(cell, path) for path, cell in BLOCKS}
    per = 1 / FIN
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
XO90 s1 oe out90 vdd vss {n['xo90']}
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
* out0's buffer input, the reference detector's input and the TDC's clock gate (bench parts)
XO0 ck_o vdd vss lq_stdin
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
    return f"""* handover_mismatch: C{old[0]} f{old[1]} -> C{new[0]} f{new[1]}, seed {copier.seed}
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
    return {"windows": windows, "late": late, "mixed": int(0 < len(late) < changed), "peak": peak,
            "disturbed": disturbed, "slack": slack, "width": width}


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


def analyse(w, old, new, vdd):
    """The run's figures: the bus move, ld's high phase after it, each segment's write and every
    output's pulses through the change and at the old code before it."""
    t, level, per = w["time"], vdd / 2, 1 / FIN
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

    segs = {seg: judge_segment(w, seg, old, new, vdd, t_move, t_read) for seg in SEGMENTS}
    through = {}
    for seg in SEGMENTS:
        out = OUTPUTS[seg]
        through[out] = (pulse_extremes(t, w[out], level, ld_rise - per, t[-1], 8),
                        pulse_extremes(t, w[out], level, t_move, ld_rise - per, 4))
    through["out90"] = (pulse_extremes(t, w["out90"], level, ld_rise - per, t[-1], 8),
                        pulse_extremes(t, w["out90"], level, t_move, ld_rise - per, 4))
    return {"t_move": t_move, "ld": (ld_rise, ld_fall), "segments": segs, "pulses": through}


def read_run(path, old, new, vdd):
    return analyse(measure.load_wrdata(path, PROBES), old, new, vdd)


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
    name, old, new = case
    sub = folder / f"{label(seed)}_{name}"
    if again:
        if not (sub / "run.log").is_file():
            raise BenchError(f"{label(seed)} {name}: no finished run in {sub}")
        log = (sub / "run.log").read_text()
    else:
        (sub / "handover.txt").unlink(missing_ok=True)
        text = deck(Copier(subs, seed, sigma, label(seed)), old, new, stop_time(), vdd)
        mismatch.log(f"# {label(seed)} {name}: C{old[0]} f{old[1]} -> C{new[0]} f{new[1]}, ngspice started")
        try:
            log = ngrun.run_deck(sub, text, entry, "deck.sp")
        except SystemExit as error:
            raise BenchError(f"{label(seed)} {name}: {error}") from None
    try:
        mismatch.check_log(log)
        figures = read_run(sub / "handover.txt", old, new, vdd)
    except (mismatch.BenchError, MeasureError) as error:
        raise BenchError(f"{label(seed)} {name}: {error} (see {sub})") from None
    mismatch.log(f"# {label(seed)} {name}: done")
    return figures


def report(results, cases, seeds):
    """The printed lines and the verdicts: (lines, late bits, least pulse of s1 and out90 in ps)."""
    if set(results) != {(seed, name) for seed in seeds for name, _, _ in cases}:
        raise BenchError("a seed or a hand-over has no result")
    lines, late, worst = [], [], {}

    def keep(key, value, where):
        if key not in worst or value < worst[key][0]:
            worst[key] = (value, where)

    for seed in seeds:
        for name, _, _ in cases:
            r, tag = results[(seed, name)], f"{label(seed)}_{name}"
            for seg in SEGMENTS:
                s = r["segments"][seg]
                lines += [f"{tag}_{seg}_late_bits = {len(s['late'])}", f"{tag}_{seg}_mixed = {s['mixed']}",
                          f"{tag}_{seg}_pullback_pct = {100 * s['peak']:.1f}",
                          f"{tag}_{seg}_land_slack_ps = {s['slack'] * 1e12:.2f}",
                          f"{tag}_{seg}_window_ps = {s['width'] * 1e12:.2f}"]
                late += [(tag, seg, bit, why) for bit, why in s["late"]]
                keep("land_slack", s["slack"], f"{tag} {seg}")
            for out, (through, before) in r["pulses"].items():
                lines += [f"{tag}_{out}_least_high_ps = {through[0] * 1e12:.2f}",
                          f"{tag}_{out}_least_low_ps = {through[1] * 1e12:.2f}",
                          f"{tag}_{out}_old_high_ps = {before[0] * 1e12:.2f}",
                          f"{tag}_{out}_old_low_ps = {before[1] * 1e12:.2f}"]
                kind = "out" if out in ("s1", "out90") else "master"
                keep(f"{kind}_pulse", min(through), f"{tag} {out}")
                keep(f"{kind}_old_pulse", min(before), f"{tag} {out}")
    lines += [f"late_bits = {len(late)}",
              f"late_segments = {len({(tag, seg) for tag, seg, _, _ in late})}",
              f"mixed_codes = {sum(results[k]['segments'][seg]['mixed'] for k in results for seg in SEGMENTS)}",
              f"least_pulse_out_ps = {worst['out_pulse'][0] * 1e12:.2f}",
              f"least_pulse_out_old_ps = {worst['out_old_pulse'][0] * 1e12:.2f}",
              f"least_pulse_master_ps = {worst['master_pulse'][0] * 1e12:.2f}",
              f"least_pulse_master_old_ps = {worst['master_old_pulse'][0] * 1e12:.2f}",
              f"least_land_slack_ps = {worst['land_slack'][0] * 1e12:.2f}"]
    notes = [f"# least pulse of s1 and out90 in {worst['out_pulse'][1]}, of a master in {worst['master_pulse'][1]}, "
             f"least slack in {worst['land_slack'][1]}"]
    notes += [f"# late: {tag} {seg}.{bit}: {why}" for tag, seg, bit, why in late]
    return lines, notes, len(late), worst["out_pulse"][0] * 1e12


def main():
    ap = argparse.ArgumentParser(description="hand-over latch writes on the mismatch seeds' segments, 4.4 GHz")
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--seeds", default=",".join(str(s) for s in SEEDS), help="comma-separated seeds")
    ap.add_argument("--nominal", action="store_true", help="the same decks without mismatch as well")
    ap.add_argument("--analyse", action="store_true", help="read the corner's finished runs again")
    a = ap.parse_args()
    seeds = [int(s) for s in a.seeds.split(",") if s.strip()] + ([None] if a.nominal else [])
    if not [s for s in seeds if s is not None]:
        raise BenchError("no seeds")

    entry, _, vdd, sigma = corner_setup(a.corner)
    k, _ = codestep.logic_constants()
    cases = handovers(k)
    folder = ROOT / "build" / f"handover-{a.corner}"
    subs = mismatch.parse_subckts(ngrun.cells_text())
    print(f"# corner {a.corner}, sigma {sigma * 1e3:.1f} mV, K = {k}, seeds {seeds}, run folder {folder}",
          file=sys.stderr, flush=True)

    # every seed and hand-over side by side; ngrun takes a slot for each run
    jobs = [(seed, case) for seed in seeds for case in cases]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        done = list(pool.map(lambda job: run_case(folder, entry, subs, sigma, vdd, *job, a.analyse), jobs))
    results = {(seed, case[0]): r for (seed, case), r in zip(jobs, done)}

    lines, notes, late, least = report(results, cases, seeds)
    print("\n".join(lines))
    print(f"sigma_mv = {sigma * 1e3:.2f}")
    print(f"cpu_minutes = {measure.child_cpu_minutes():.2f}")
    print("\n".join(notes), file=sys.stderr)
    failed = []
    if late:
        failed.append(f"{late} bits landed late")
    if least < LIMIT_PS:
        failed.append(f"pulse under 100 ps ({least:.2f} ps)")
    if failed:
        print(f"handover_mismatch at {a.corner}: " + "; ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, mismatch.NetlistError) as error:
        print(f"handover_mismatch failed: {error}", file=sys.stderr)
        sys.exit(2)
