#!/usr/bin/env python3
"""Detector flip in place"""
import argparse
import re
import sys
import time

import numpy as np

from model import fit, measure
from model.measure import MeasureError

ROOT = fit.ROOT
FIN = 4e9
PRE = 12          # periods at the first step while the held code loads
HOLD = 8          # periods at each step: one ck_div cycle
STEPS = 8
STEP_PS = 0.3
DIVIDE = 8


# ---------------------------------------------------------------- measurements (tested)

def step_offsets(centre, count=STEPS, step=STEP_PS):
    """Offsets of ck_pd, ps, from centre + (count - 1) * step / 2 down to the other side."""
    top = centre + (count - 1) * step / 2
    return [round(top - k * step, 4) for k in range(count)]


def ck_div_cycles(times, falls, divide=DIVIDE):
    """Index arrays of the ck_pd rises between each two ck_div falls that hold exactly divide of
    them; the last index of each is the cycle whose decision the recapture takes."""
    times = np.asarray(times, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if np.any(np.diff(times) <= 0) or np.any(np.diff(falls) <= 0):
        raise MeasureError("ck_pd rises and ck_div falls must increase")
    cycles = []
    for a, b in zip(falls[:-1], falls[1:]):
        inside = np.flatnonzero((times > a) & (times < b))
        if len(inside) == divide:
            cycles.append(inside)
    if not cycles:
        raise MeasureError(f"no ck_div cycle of {divide} ck_pd rises")
    return cycles


def capture_excess(deviations, cycles):
    """Mean over the cycles of the last deviation less the cycle's mean."""
    deviations = np.asarray(deviations, dtype=float)
    if not np.all(np.isfinite(deviations)):
        raise MeasureError("a deviation is not a number")
    return float(np.mean([deviations[c[-1]] - deviations[c].mean() for c in cycles]))


def captured_flip(errors, decisions):
    """(highest error read 0, lowest error read 1, midway) of the captured decisions of a sweep
    whose errors fall: the decisions must read 0 above and 1 below one point."""
    e = np.asarray(errors, dtype=float)
    d = np.asarray(decisions)
    if e.shape != d.shape or len(e) < 2 or not np.all(np.isfinite(e)):
        raise MeasureError("captured_flip needs two or more errors with one decision each")
    order = np.argsort(-e)
    e, d = e[order], d[order]
    change = np.flatnonzero(d[:-1] != d[1:])
    if len(change) != 1 or (d[0], d[-1]) != (0, 1):
        raise MeasureError("the captured decisions do not read 0 above and 1 below one error: "
                           + "".join(str(int(v)) for v in d))
    k = change[0]
    return float(e[k]), float(e[k + 1]), float((e[k] + e[k + 1]) / 2)


# ---------------------------------------------------------------- deck

def split_core(core_text):
    """lq_core with ck_pd from a second input buffer on its own pad; the first buffer's ck_pd
    output keeps the detector clock's loads, and the second buffer's other outputs carry about
    a replica clock's."""
    m = re.search(r"^\.subckt lq_core .*?^\.ends lq_core", core_text, re.M | re.S)
    if not m:
        raise MeasureError("cells/lq_core.sp: no .subckt lq_core ... .ends lq_core")
    text = m[0].replace(".subckt lq_core ck_pad ", ".subckt lq_core_split ck_pad ck_pad_b ", 1)
    text = text.replace(".ends lq_core", ".ends lq_core_split")
    buffer = "XIN ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss lq_inbuf"
    if buffer not in text:
        raise MeasureError("cells/lq_core.sp: the input buffer's line is not as expected")
    return text.replace(buffer, """XIN ck_pad ck_m ck_pd_spare ck_s ck_o ck_x vdd vss lq_inbuf
XINB ck_pad_b xb1 ck_pd xb3 xb4 xb5 vdd vss lq_inbuf
XU1 ck_pd_spare vdd vss lq_stdin
XU2 ck_pd_spare vdd vss lq_segin
Cu ck_pd_spare 0 {cwire}
XB1 xb1 vdd vss lq_segin
XB1b xb1 vdd vss lq_segin
XB3 xb3 vdd vss lq_segin
XB3b xb3 vdd vss lq_segin
XB4 xb4 vdd vss lq_segin
XB4b xb4 vdd vss lq_stdin
XB5 xb5 vdd vss lq_segin
XB5b xb5 vdd vss lq_segin
Cb1 xb1 0 {cwire}
Cb3 xb3 0 {cwire}
Cb4 xb4 0 {cwire}
Cb5 xb5 0 {cwire}""")


def pad_wave(fin, delay_ps, offsets):
    """Pad B's PWL: its edges trail pad A's by delay_ps less the offset, PRE periods at the first
    offset, then HOLD at each."""
    per = 1 / fin
    shifts = [offsets[0]] * PRE + [o for o in offsets for _ in range(HOLD)]
    pts, t0 = ["0 0"], 0.1 * per
    for k, s in enumerate(shifts):
        rise = t0 + k * per + (delay_ps - s) * 1e-12
        pts.append(f"{rise * 1e12:.3f}p 0 {rise * 1e12 + 15:.3f}p {{vdd}} "
                   f"{(rise + per / 2) * 1e12:.3f}p {{vdd}} {(rise + per / 2) * 1e12 + 15:.3f}p 0")
    body = "\n".join("+ " + " ".join(pts[i:i + 3]) for i in range(0, len(pts), 3))
    stop = t0 + (len(shifts) + 0.1) * per + max(delay_ps, 0) * 1e-12
    return f"Vckb srcb 0 pwl(\n{body} )", shifts, stop


def deck(code, fin, delay_ps, offsets):
    wave, shifts, stop = pad_wave(fin, delay_ps, offsets)
    c, f = code
    qs = " ".join(f"q{i}" for i in range(1, 33))
    sub = split_core((ROOT / "cells" / "lq_core.sp").read_text())
    return fit.deck_head(f"the core at C{c} f{f}, ck_pd stepped every ck_div cycle", 1 / fin) + f"""{sub}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* two references: 15 ps edges behind 50 ohm each (bench parts)
Vcka srca 0 pulse(0 {{vdd}} {{0.1*per}} 15p 15p {{0.5*per-15p}} {{per}})
Rsrca srca ck_pad {{50*rmul}}
{wave}
Rsrcb srcb ck_pad_b {{50*rmul}}
Vrst rst_n 0 pwl(0 0 300p 0 320p {{vdd}})
Vten tdc_en 0 0
Voe oe 0 {{vdd}}
* the logic's clock-tree input on ck_div
Cckdiv ck_div 0 2.35f
{fit.bus_sources([(0.0, (1 << c) - 1, f)])}
* the slave's own bus (cs, fs) on the masters' nets: one held code for all five segments
Xcore ck_pad ck_pad_b rst_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5
+ c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 tdc_en oe out0 out90 ck_div ld bb_q ref_lost
+ {qs} vdd vss lq_core_split
Cl0 out0 0 10f
Cl90 out90 0 10f
""" + fit.deck_tail(stop, "pd.txt", "v(xcore.ck_pd) v(xcore.m4) v(xcore.xpd.sb) v(ck_div)"), shifts


# ---------------------------------------------------------------- run

def analyse(path, vdd, fin, shifts):
    """Each whole ck_div cycle's mean error and captured decision, the capture excess and the
    flip of the mean error."""
    w = measure.load_wrdata(path, ["xcore.ck_pd", "xcore.m4", "xcore.xpd.sb", "ck_div"])
    t, level, per = w["time"], vdd / 2, 1 / fin
    pd_r = measure.crossings(t, w["xcore.ck_pd"], level, "rise")
    m4_r = measure.crossings(t, w["xcore.m4"], level, "rise")
    times, err = measure.cycle_errors(m4_r, pd_r, per)
    index = np.round((times - 0.1 * per) / per - 0.25).astype(int)
    keep = (index >= PRE) & (index < len(shifts))
    times, err, index = times[keep], err[keep] * 1e12, index[keep]
    if times[-1] + 0.4 * per > t[-1]:
        raise MeasureError("the run ends before the last decision")
    decisions = measure.levels_to_bits(measure.sample(t, w["xcore.xpd.sb"], times + 0.4 * per), vdd)
    cycles = ck_div_cycles(times, measure.crossings(t, w["ck_div"], level, "fall"))
    deviation = err - np.array([shifts[k] for k in index])
    excess = capture_excess(deviation, cycles)
    captured = [c[-1] for c in cycles]
    mean_err = err[captured] - excess
    flip = captured_flip(mean_err, decisions[captured])
    return {"capture_excess_ps": excess, "flip_mean_ps": flip[2], "flip_read0_ps": flip[0],
            "flip_read1_ps": flip[1], "cycles": len(cycles),
            "captured": list(zip(mean_err.tolist(), decisions[captured].tolist()))}


def main():
    ap = argparse.ArgumentParser(description="the detector's flip in place, from the core with ck_pd stepped")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--code", required=True, help="held code C,F (the loop's lower flip code)")
    ap.add_argument("--delay", type=float, required=True,
                    help="ps that ck_pd trails ck_m by at offset 0: the line's error at the code")
    ap.add_argument("--centre", type=float, required=True, help="mean error the steps centre on, ps")
    a = ap.parse_args()
    started = time.time()
    code = tuple(int(x) for x in a.code.split(","))
    folder = ROOT / "build" / "pd_inplace" / f"{a.corner}-C{code[0]}f{code[1]}"
    corner, env, vdd = fit.prepare(folder, a.corner)
    offsets = step_offsets(a.centre)
    text, shifts = deck(code, FIN, a.delay, offsets)
    print(f"# corner {corner}, C{code[0]} f{code[1]}, ck_pd offsets {offsets[0]} to {offsets[-1]} ps, "
          f"run folder {folder}", file=sys.stderr, flush=True)
    fit.run_ngspice(folder, "pd", text, env)
    r = analyse(folder / "pd.txt", vdd, FIN, shifts)
    for mean_err, decision in r["captured"]:
        print(f"# captured: mean error {mean_err:+.3f} ps, decision {decision}", file=sys.stderr)
    for name in ("flip_mean_ps", "flip_read0_ps", "flip_read1_ps", "capture_excess_ps"):
        print(f"{name} = {r[name]:.3f}")
    print(f"ck_div_cycles = {r['cycles']}")
    print(f"bench_cpu_minutes = {measure.child_cpu_minutes():.2f}\nbench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, fit.FitError) as error:
        raise SystemExit(f"pd_inplace failed: {error}")
