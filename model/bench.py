#!/usr/bin/env python3
"""Lerka-Quad's loop bench (signoff bench `loop`) and the whole transistor loop (make loop-full).

    python3 -m model.bench --loop [--corner tt] [--fin 4e9]      the signoff bench's two runs
    python3 -m model.bench --full [--corner tt] [--stop-ns 80]   the whole transistor loop
    python3 -m model.bench --model [--corner tt]

Under signoff it runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and the cells of
$SIGNOFF_NETLIST; by hand it makes both from the locked limits file and cells/ in
build/loop-<corner>/ (--loop) or build/loop-full-<corner>/ (--full). Every core deck loads ck_div
with the logic's clock input (CKDIV_LOAD).

Lock point of --loop, from the detector's own decision in place:
1. The segment's transistor bench (benches/seg_tune.sp) at f 0 and 63 of C = 0, 1, .. until
   T/4 lies inside C, then at two interpolated fine codes, gives the code (C, f) nearest T/4 and
   the delay table d(C, f) at the corner.
2. The whole transistor core with the bus held at that code and 24 steps below (bench sources,
   no logic) gives the fourth segment's rise against ck_pd at both, so the code where the timing
   in place crosses zero, the line's slope in place and the divider's phases. The run first
   holds the measurement code with tdc_en high for one ck_div cycle, and the TDC's word is
   decoded by the logic itself in Icarus (model/lq_tdc_first.sv) into the first code.

--loop, the specification's two runs (each figure names its run):
- settling run: behavioural segments (model/behavioural/lqb_seg.sp, delay from the segment's
  table moved so that the behavioural line's m4 - ck_pd at step 2's codes crosses zero where the
  transistor line's does) and a behavioural divider at the measured phases; every other block of
  the core, the detector included, as transistors; the logic in d_cosim; one register write
  starts it SETTLE_OFFSET fine steps above the zero; it must set the lock flag and hold 4
  settled decisions within +-1 step.
- transistor run: the whole transistor core and the logic started in lock at the settling run's
  lower settled code (model/lq_cosim_track.sv presets the registers at time 0; the latches take
  the bus word in the first ld after the core's reset, since the preset measurement code opens
  their window for all of ld). No reset of the logic, no write, no stepped search: the flip and
  the detector's input error at both its codes come from the run's own dither. Corrections count
  from the third ck_div rise. The dither moves on rises 2, 4 and 6, the reference's period
  steps by 6 or more fine steps in place after rise 7, and the run ends one cycle after the
  third correction (track_plan). The detector's input error of every reference cycle and the
  logic's code of every ck_div cycle go to tr_error.csv and tr_code.csv. quarter_err_ps is this
  run's, on both edges of out0 and out90 from the third rise to the step.
- model_agreement: the model as the model bench fits it (model/fit.py's block decks, rerun in
  this bench's own folder at the corner), started in lock at the transistor run's code, with the
  same step. A fit from this bench's own runs (own_run_fit) is printed beside it and never feeds
  the figure.
--full: the whole transistor core and the logic in d_cosim from reset, for FULL_STOP_NS: the
logic measures with the TDC on transistors, decodes, searches and tracks, and sets the lock flag
itself. No register is written. The flip and the first code's distance from it come from the
run's own dither (analyse_reset).
"""
import argparse
import json
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import kitcells, ngrun, slots
from model import measure
from tools import devcount

ROOT = Path(__file__).resolve().parent.parent

VVP = ROOT / "build" / "cosim" / "lq_cosim.vvp"
TRACK_VVP = ROOT / "build" / "cosim" / "lq_cosim_track.vvp"      # make loop-vvp
TDC_FIRST_VVP = ROOT / "build" / "cosim" / "lq_tdc_first.vvp"    # make loop-vvp
# the logic's clock input: the input of one BUFx24 in front of its 206 flops (95.4 fF), from
# benches/ckdiv_load.tcl (make ckdiv-load) on the kit's TT RVT libraries
CKDIV_LOAD = "2.3503f"
MEAS_CODE = (8, 0)      # the measurement code as (C, f): C8 sets all eight coarse bits
TDC_CHANGE = 1.86e-9   # held run with the TDC: the measurement code until after its first sample
BEHAVIOURAL = ROOT / "model" / "behavioural"
K_FINE = 44          # fine steps per coarse step, the logic's reset value (hand-over)
SETTLE_OFFSET = 6    # the settling run starts this many fine steps above the timing's zero
STEP_FINE = 6        # the least frequency step, in fine steps of the line in place
# the whole loop from reset: the model locks 43 to 52 ns after release over 3.6 to 4.4 GHz, and
# hold needs 4 settled decisions (16 ns) more
FULL_STOP_NS = 80.0
MAX_STEP = "2.5p"    # a 4 ps step moved line edges by 5 ps
T_WRITE_NS = 10.41   # the one register write: third hclk rise (200 MHz) after reset
STEP_PLAN = 7.5      # the frequency step in fine steps of the held run's slope in place
NGSPICE_SLOTS = [threading.Semaphore(3)]   # ngspice runs at once (--jobs)


class BenchError(Exception):
    pass


def setup(corner_name, kind="loop"):
    """Folder, header text and cells text for this corner, under signoff or by hand."""
    folder, header, cells, corner, env = ngrun.bench_environment(corner_name, ROOT / "build" / f"{kind}-{corner_name}")
    folder.mkdir(parents=True, exist_ok=True)
    core = (ROOT / "cells" / "lq_core.sp").read_text()
    (folder / "loop_header.spice").write_text(header)
    (folder / "loop_cells.spice").write_text(cells + "\n" + core)
    (folder / "settle_cells.spice").write_text(settle_core(core) + "\n"
                                               + (BEHAVIOURAL / "lqb_seg.sp").read_text() + "\n"
                                               + (BEHAVIOURAL / "lqb_div8.sp").read_text())
    return folder, corner, env


def run_ngspice(folder, deck_name, text, env):
    (folder / deck_name).write_text(text)
    with NGSPICE_SLOTS[0], slots.Slot():
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (deck_name + ".log")).write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit code {done.returncode} on {deck_name}")
    measure.check_ngspice_log(log)
    return log


SUPPLY = "Vdd vdd 0 {vdd}\n"
SUPPLY_RAMP = "Vdd vdd 0 pwl(0 0 20p {vdd})\n"


SHUNT_FROM = ".options method=trap klu\n"
SHUNT_TO = ".options method=trap klu rshunt=1e9\n"


def run_transistor(folder, deck_name, text, env):
    """run_ngspice for a whole-core deck on transistors; a run whose time step collapsed is
    repeated once at 2 ps, as the fit's decks are: with the input buffer's 2-fin replica stages
    the held core at ff stopped at 1.34 ns on ck_pad."""
    attempts = [(text, "")]
    if f".tran {MAX_STEP} " in text:
        attempts.append((text.replace(f".tran {MAX_STEP} ", ".tran 2p ", 1), "at 2p"))
    return run_attempts(folder, deck_name, attempts, env)


def run_attempts(folder, deck_name, attempts, env):
    """run_ngspice on each (deck, label) of attempts in turn while the time step collapses;
    the last attempt's failure, or any other failure, stands."""
    for k, (deck, _) in enumerate(attempts):
        try:
            return run_ngspice(folder, deck_name, deck, env)
        except (BenchError, measure.MeasureError) as error:
            log = (folder / (deck_name + ".log")).read_text().lower()
            if "timestep too small" not in log or k == len(attempts) - 1:
                raise
            print(f"# {deck_name}: time step too small, repeated {attempts[k + 1][1]} ({error})", flush=True)


def run_behavioural(folder, deck_name, text, env):
    """run_ngspice for a deck with the behavioural line. Its clipped B-sources can stall the time
    step (at ss a held run stopped at 64 ps with "timestep too small" and ran through at a 2 ps
    maximum step), so such a run is repeated at 2 ps. At ff (-40 C) the calibration's held run
    failed at its initial time point at 2.5, 2 and 1.5 ps, with or without KLU, gear or a longer
    iteration limit, and ran with the supply ramped up over its first 20 ps (not over 50 ps); so
    a run that still fails is repeated once more that way. A tt held run once stopped at 432 ps
    at 2 ps and ran through with 1 Gohm from every node to ground as well (rshunt, a leak of
    0.7 nA that moves no edge), so the next repeat adds that. With the kit-buffer bus and the
    gate-loaded TDC an ff held run failed at 37 ps through all four and ran with the ramp and the
    shunt at 1.5 ps (and with gear), so the last repeat takes 1.5 ps. Any other failure stands."""
    attempts = [(text, "")]
    if f".tran {MAX_STEP} " in text:
        attempts.append((text.replace(f".tran {MAX_STEP} ", ".tran 2p ", 1), "at 2p"))
        if text.count(SUPPLY) == 1:
            attempts.append((attempts[-1][0].replace(SUPPLY, SUPPLY_RAMP, 1), "at 2p with the supply ramped over 20 ps"))
        if text.count(SHUNT_FROM) == 1:
            attempts.append((attempts[-1][0].replace(SHUNT_FROM, SHUNT_TO, 1), attempts[-1][1] + " and 1 Gohm from every node"))
            attempts.append((attempts[-1][0].replace(".tran 2p ", ".tran 1.5p ", 1),
                             attempts[-1][1].replace("at 2p", "at 1.5p", 1)))
    return run_attempts(folder, deck_name, attempts, env)


def devices(folder, cells_files, top):
    subs = devcount.parse("\n".join((folder / name).read_text() for name in cells_files))
    return devcount.count(subs, top)


# ---------------------------------------------------------------- segment bench

def seg_delays(folder, env, ccode, fcode, fin, tag):
    """(rise, fall) delay of one segment (seg_tune.sp) at a code, ps."""
    body = (ROOT / "benches" / "seg_tune.sp").read_text().split("\n", 1)[1]
    body = body.replace(".end\n", "").rstrip()
    if body.endswith(".end"):
        body = body[:-4]
    deck = (f"* seg_tune {tag}\n.include loop_header.spice\n.include loop_cells.spice\n{body}\n"
            f".param ccode={ccode} fcode={fcode} fin={fin}\n.end\n")
    log = run_ngspice(folder, f"seg_{tag}.sp", deck, env)
    vals = {m[1]: float(m[2]) for m in re.finditer(r"^(d_rise|d_fall)\s*=\s*(\S+)", log, re.M)}
    if set(vals) != {"d_rise", "d_fall"}:
        raise BenchError(f"seg_tune {tag}: no delay in the log")
    period_ps = 1e12 / fin
    if not all(0 < v < period_ps for v in vals.values()):
        raise BenchError(f"seg_tune {tag}: a delay outside (0, T): {vals}")
    return vals["d_rise"], vals["d_fall"]


def lock_point(folder, env, fin):
    """The code (C, f) whose bench delay (mean of rise and fall) lies nearest T/4 among the codes
    measured (C from 0 up at f 0 and 63, then two interpolated fine codes), the fine slope at C
    (ps a step, from f 0 and 63) and every (C, f) -> (rise, fall) measured on the way."""
    target = 0.25e12 / fin
    table = {}

    def run(points):
        with ThreadPoolExecutor(2) as pool:
            got = list(pool.map(lambda p: seg_delays(folder, env, p[0], p[1], fin, f"c{p[0]}f{p[1]}"), points))
        table.update(zip(points, got))

    def mean(c, f):
        return sum(table[(c, f)]) / 2

    for c in range(8):
        run([(c, 0), (c, 63)])
        if mean(c, 0) <= target <= mean(c, 63):
            break
        if mean(c, 0) > target:
            raise BenchError(f"T/4 = {target:.1f} ps lies below coarse {c} fine 0 ({mean(c, 0):.1f} ps)")
    else:
        raise BenchError(f"T/4 = {target:.1f} ps lies above the slowest code")
    # two rounds of interpolation between the nearest codes either side of T/4 (the fine bank is
    # near linear, so the second lands within a step; the held run in place re-centres anyway)
    def bracket():
        fs = [f for cc, f in table if cc == c]
        return (max((f for f in fs if mean(c, f) < target), default=0),
                min((f for f in fs if mean(c, f) >= target), default=63))

    for _ in range(2):
        below, above = bracket()
        if above - below <= 1:
            break
        guess = below + (target - mean(c, below)) / (mean(c, above) - mean(c, below)) * (above - below)
        guess = min(above - 1, max(below + 1, int(round(guess))))
        run([(c, guess)])
    lo, hi = bracket()
    slope = (mean(c, 63) - mean(c, 0)) / 63.0
    f = lo if abs(mean(c, lo) - target) <= abs(mean(c, hi) - target) else hi
    return c, f, slope, table


def delay_table(table, shift_ps):
    """pwl() points (x = C + f/64, rise ns) and (x, fall ns) over C = 0..7 from the segment's
    measured codes; coarse codes above the highest measured one repeat its last coarse step."""
    coarse = sorted({c for c, _ in table})
    top = max(coarse)
    step = [(table[(top, f)][k] - table[(top - 1, f)][k]) if top >= 1 and (top - 1, f) in table else 12.5
            for f in (0, 63) for k in (0, 1)]
    points = {}
    for (c, f), rf in table.items():
        points[c + f / 64] = rf
    for c in range(top + 1, 8):
        for n, f in enumerate((0, 63)):
            points[c + f / 64] = tuple(table[(top, f)][k] + (c - top) * step[2 * n + k] for k in (0, 1))
    xs = sorted(points)
    rise = [(x, (points[x][0] + shift_ps) * 1e-3) for x in xs]
    fall = [(x, (points[x][1] + shift_ps) * 1e-3) for x in xs]
    return rise, fall


# ---------------------------------------------------------------- decks

BUS_BITS = [f"c{i}" for i in range(8)] + [f"f{i}" for i in range(6)]
SLAVE_BITS = [f"cs{i}" for i in range(8)] + [f"fs{i}" for i in range(6)]


def core_pins(name="lq_core", slave=BUS_BITS):
    """The core's instance line. The slave's code pins take the nets slave: its own bus where
    the logic drives it, the masters' nets where bench sources hold one code on both."""
    if len(slave) != len(BUS_BITS):
        raise BenchError(f"the slave's bus has {len(slave)} nets, not {len(BUS_BITS)}")
    qs = " ".join(f"q{i}" for i in range(1, 33))
    return (f"Xcore ck_pad rst_n {' '.join(BUS_BITS)}\n"
            f"+ {' '.join(slave)}\n"
            f"+ tdc_en oe out0 out90 ck_div ld bb_q ref_lost\n"
            f"+ {qs} vdd vss {name}")


LOAD_DUMMIES = ("lq_segin", "lq_stdin", "lq_tdcdummy", "lqt_dummy")


def settle_core(core_text):
    """lq_core with the five segments and the divider behavioural (model/behavioural/), every
    other block as in cells/lq_core.sp. Each behavioural part's input keeps the transistor
    part's input load (a segment's: lq_segin; the divider's: lq_stdin) where a transistor block
    drives it. A load dummy whose every net a behavioural part drives is left out: those outputs
    are ideal sources, which a load cannot move. So are the TDC's samplers, whose gates on those
    sources stopped ngspice's time step (design note 89); the TDC's gate stays, and its word
    reads all low."""
    m = re.search(r"^\.subckt lq_core .*?^\.ends lq_core", core_text, re.M | re.S)
    if not m:
        raise BenchError("cells/lq_core.sp: no .subckt lq_core ... .ends lq_core")
    lines = m[0].splitlines()
    driven = set()
    for line in lines:
        words = line.split()
        if words and words[-1].lower() == "lq_seg":
            driven.update(words[2:11])
        elif words and words[-1].lower() == "lq_div8":
            driven.update(words[3:6])
    out, segs, div = [], 0, 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(line.replace(" lq_core ", " lq_core_settle ", 1))
        elif words and words[0].lower() == ".ends":
            out.append(".ends lq_core_settle")
        elif words and words[-1].lower() == "lq_seg":
            out.append(" ".join(words[:-1] + ["lqb_seg"]))
            if words[1] not in driven:
                out.append(f"XBL{words[0]} {words[1]} vdd vss lq_segin")
            segs += 1
        elif words and words[-1].lower() == "lq_div8":
            ck, rst, ckdiv, ld, strobe = words[1:6]
            out.append(f"{words[0]} {ck} {rst} {ckdiv} {ld} {strobe} vdd vss lqb_div8 "
                       "tdiv={tdiv} tdivf={tdivf} tldf={tldf} tldr={tldr} tstr={tstr} tstrf={tstrf} "
                       "per8={per8} tedge={tedge}")
            out.append(f"XBL{words[0]} {ck} vdd vss lq_stdin")
            div += 1
        elif words and words[-1].lower() in LOAD_DUMMIES and set(words[1:-3]) <= driven:
            continue
        elif words and words[-1].lower() == "lq_tdc" and set(words[1:33]) <= driven:
            # the samplers only load behavioural taps: the gate stays on ck_x and strobe, and
            # the word reads all low (no count), which the override clears
            ck, strobe, en = words[33:36]
            out.append(f"{words[0]}G {ck} {strobe} {en} {words[0]}_p {words[0]}_pb vdd vss lqt_gate")
            # keep lq_tdc's wire on the gate's outputs: without it ngspice's step collapsed at
            # ff as tdc_en rose
            out += [f"C{words[0]}p {words[0]}_p 0 {{cwire*4}}", f"C{words[0]}pb {words[0]}_pb 0 {{cwire*4}}"]
            out += [f"V{words[0]}Q{i} {q} vss 0" for i, q in enumerate(words[36:68], 1)]
        else:
            out.append(line)
    if segs != 5 or div != 1:
        raise BenchError(f"lq_core: found {segs} segments and {div} dividers, expected 5 and 1")
    return "\n".join(out) + "\n"


# the wire each logic output drives: the masters' bus to four segments' latches, the slave's
# bus to one, oe to both output buffers, tdc_en to the TDC's gate
BUS_WIRES = {**{name: "{4*cwire}" for name in BUS_BITS}, **{name: "{cwire}" for name in SLAVE_BITS},
             "oe": "{2*cwire}", "tdc_en": "{cwire}"}


def bus_drivers(outs):
    """The kit buffers from bridge nodes b<name> onto the core's nets <name>, each on its wire."""
    try:
        return kitcells.bus_drivers([(f"b{name}", name, BUS_WIRES[name]) for name in outs])
    except kitcells.KitError as error:
        raise BenchError(f"bus drivers: {error}")


def bus_level(bit, c, f):
    """Level (0 or 1) of bus bit `bit` (0..7 the coarse thermometer c0..c7, 8..13 f0..f5) at (C, f)."""
    return ((1 << c) - 1 >> bit) & 1 if bit < 8 else (f >> (bit - 8)) & 1


def bus_pwl(schedule, vdd_name="vdd", prefix=""):
    """Bench sources for the code bus (nodes prefix + c0 .. f5): schedule [(t_s, C, f)], the
    first at t = 0; each change takes 20 ps."""
    lines = []
    for bit, name in enumerate(BUS_BITS):
        pts = [f"0 {{{bus_level(bit, schedule[0][1], schedule[0][2]) * 1.0}*{vdd_name}}}"]
        prev = bus_level(bit, schedule[0][1], schedule[0][2])
        for t, c, f in schedule[1:]:
            now = bus_level(bit, c, f)
            if now != prev:
                pts.append(f"{t * 1e9:.4f}n {{{prev * 1.0}*{vdd_name}}} {t * 1e9 + 0.02:.4f}n {{{now * 1.0}*{vdd_name}}}")
                prev = now
        lines.append(f"V{prefix}{name} {prefix}{name} 0 pwl({' '.join(pts)})")
    return "\n".join(lines)


def ref_pulse():
    return ("Vck src 0 pulse(0 {vdd} {0.1*per} 15p 15p {0.5*per-15p} {per})\n"
            "Rsrc src ck_pad {50*rmul}")


def ref_step(per, t_step, per2, t_stop):
    """The reference as a PWL with 15 ps edges: period per, then per2 from the first period
    that starts after t_step."""
    pts, t = ["0 0"], 0.1 * per
    while t < t_stop:
        p = per if t < t_step else per2
        pts.append(f"{t * 1e12:.3f}p 0 {t * 1e12 + 15:.3f}p {{vdd}} {(t + p / 2) * 1e12:.3f}p {{vdd}} "
                   f"{(t + p / 2) * 1e12 + 15:.3f}p 0")
        t += p
    body = "\n".join("+ " + " ".join(pts[i:i + 4]) for i in range(0, len(pts), 4))
    return f"Vck src 0 pwl(\n{body} )\nRsrc src ck_pad {{50*rmul}}"


def logic_block(word):
    """The logic in d_cosim, its bridges, and one register write of `word` to register 1 at
    the hclk rise of T_WRITE_NS (hclk 200 MHz, rising at 0.41 ns + k 5 ns; reset released at
    0.31 ns, so this is the first rise after the hclk reset synchroniser). With word None there
    is no write: we stays low and the logic runs from reset on its own."""
    qs = " ".join(f"q{i}" for i in range(1, 33))
    outs = BUS_BITS + ["tdc_en", "oe"] + SLAVE_BITS
    bridged = " ".join(f"b{name}" for name in outs)
    drivers = bus_drivers(outs)
    ins = " ".join(f"d{name}" for name in BUS_BITS) + " dten doe " + " ".join(f"d{name}" for name in SLAVE_BITS)
    slave_pins = " ".join(f"d{name}" for name in SLAVE_BITS[7::-1] + SLAVE_BITS[:7:-1])
    wbits = " ".join("hi" if word is not None and (word >> (15 - i)) & 1 else "lo" for i in range(16))
    dqs = " ".join(f"dq{i}" for i in range(1, 33))
    t0 = T_WRITE_NS - 2.5
    write = (f"pwl(0 0 {t0:.3f}n 0 {t0 + 0.02:.3f}n {{vdd}} {t0 + 5:.3f}n {{vdd}} {t0 + 5.02:.3f}n 0)"
             if word is not None else "0")
    wnote = ("One write to register 1: bit 15 (go) and the codes." if word is not None
             else "No register write.")
    return f"""Vhck ahck 0 pulse(0 {{vdd}} 0.4n 20p 20p 2.48n 5n)
Vwe awe 0 {write}
* ---- bridges into the logic (bench parts): thresholds at mid-supply, 1 ps delays
.model adcb adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
abr [ck_div ahck rst_n bb_q ref_lost awe {qs}]
+ [dck dhck drst dbb drl dwe {dqs}] adcb
alo lo d_lo
.model d_lo d_pulldown
ahi hi d_hi
.model d_hi d_pullup
* input pins, din[56] first: tdc_q[31:0] (tap 32 first), wdata[15:0], addr[2:0], we, ref_lost,
* bb_q, rst_n, hclk, ck_div. {wnote}
* output pins, each field from its highest bit: rdata[15:0], cal_fail, lock, oe, tdc_en, f[5:0],
* c[7:0], then the slave's cs[7:0] and fs[5:0]
adut [ {" ".join(f"dq{i}" for i in range(32, 0, -1))}
+ {wbits}
+ lo lo hi dwe drl dbb drst dhck dck ]
+ [ rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ dcal dlock doe dten df5 df4 df3 df2 df1 df0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ {slave_pins} ] lq_logic
.model lq_logic d_cosim simulation="ivlng" sim_args=["./lq_cosim.vvp"] delay=1p
* ---- the logic's outputs into the core: bridges with 5 ps edges (bench parts), each into one
* kit BUFx2 as the logic's own output driver, on the wire to its loads
.model dacb dac_bridge out_low=0 out_high={{vdd}} t_rise=5p t_fall=5p
abus [{ins}]
+ [{bridged}] dacb
{drivers}.model dobs dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
aobs [dlock dcal] [lock cal] dobs"""


def override_word(c, f):
    if not (0 <= c <= 7 and 0 <= f <= 63):
        raise BenchError(f"override C{c} f{f} is not a code")
    return 0x8000 | (c << 6) | f


LOOP_VECTORS = ("v(ck_pad) v(out0) v(out90) v(ck_div) v(lock) v(cal) v(xcore.m4) v(xcore.ck_pd) "
                "v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) "
                "v(bb_q) v(oe) v(tdc_en) " + " ".join(f"v({name})" for name in SLAVE_BITS))
CONTROL = """.control
set wr_singlescale
set wr_vecnames
{start}
meas tran t_end_check find v(ck_pad) at={t_check:.3f}n
wrdata loop.txt """ + LOOP_VECTORS + """
.endc
"""


def deck_head(title, fin, cells, params, ref):
    """Title, corner header, cells, supplies, the reference and reset: the start of every core deck."""
    return f"""* {title}
.include loop_header.spice
{"".join(f".include {name}" + chr(10) for name in cells)}.param per={1.0 / fin}
{params}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{ref}
Vrst rst_n 0 pwl(0 0 300p 0 320p {{vdd}})
* the logic's load on ck_div
Cckdiv ck_div 0 {CKDIV_LOAD}
"""


def loop_deck(title, fin, word, t_stop_ns, core="lq_core", cells=("loop_cells.spice",), ref=None,
              params="", control=None):
    """A core deck with the logic in d_cosim; control replaces the usual .control block."""
    ref = "* reference: ideal edges (15 ps) behind 50 ohm (bench parts)\n" + (ref or ref_pulse())
    control = control or CONTROL.format(start="run", t_check=t_stop_ns - 0.05)
    return deck_head(title, fin, cells, params, ref) + f"""{core_pins(core, SLAVE_BITS)}
* each output drives 10 fF
Cl0 out0 0 10f
Cl90 out90 0 10f
{logic_block(word)}
.options method=trap klu
.tran {MAX_STEP} {t_stop_ns:.3f}n uic
{control}.end
"""


FULL_VECTORS = LOOP_VECTORS + " v(rst_n)"


def full_deck(fin, vdd, t_stop_ns):
    """The whole transistor core and the logic from reset, with no register write. The TDC's
    word is read where tdc_en first falls, at the ck_div rise at which the logic captures it; a
    run in which tdc_en never rose reads none."""
    level = vdd / 2
    words = "\n".join(f"meas tran tdcq{i} find v(q{i}) when v(tdc_en)={level:.4f} fall=1" for i in range(1, 33))
    control = f""".control
set wr_singlescale
set wr_vecnames
run
meas tran t_end_check find v(ck_pad) at={t_stop_ns - 0.05:.3f}n
let tdc_en_top = vecmax(v(tdc_en))
if tdc_en_top > {level:.4f}
{words}
end
wrdata loop.txt {FULL_VECTORS}
.endc
"""
    return loop_deck("Lerka-Quad whole transistor loop: transistor core, the logic in d_cosim from reset",
                     fin, None, t_stop_ns, control=control)


def held_deck(title, fin, schedule, t_stop_ns, out_name, core="lq_core", cells=("loop_cells.spice",),
              params="", tdc=False):
    """The core with the bus from bench sources (no logic): tdc_en low, oe high. With tdc, tdc_en
    is high until TDC_CHANGE and the TDC's gate and outputs are written too."""
    ten = "Vten tdc_en 0 0"
    extra = ""
    if tdc:
        ten = f"Vten tdc_en 0 pwl(0 {{vdd}} {TDC_CHANGE * 1e9:.4f}n {{vdd}} {TDC_CHANGE * 1e9 + 0.02:.4f}n 0)"
        extra = " v(xcore.xtdc.p) " + " ".join(f"v(q{i})" for i in range(1, 33))
    return deck_head(title, fin, cells, params, ref_pulse()) + f"""{ten}
Voe oe 0 {{vdd}}
{bus_pwl(schedule)}
{core_pins(core)}
Cl0 out0 0 10f
Cl90 out90 0 10f
.options method=trap klu
.tran {MAX_STEP} {t_stop_ns:.3f}n uic
.control
set wr_singlescale
set wr_vecnames
run
meas tran t_end_check find v(ck_pad) at={t_stop_ns - 0.05:.3f}n
wrdata {out_name} v(ck_pad) v(xcore.ck_x) v(xcore.ck_m) v(xcore.ck_pd) v(xcore.m4) v(ck_div) v(ld) v(xcore.strobe) v(bb_q){extra}
.endc
.end
"""


HELD_NAMES = ["ck_pad", "xcore.ck_x", "xcore.ck_m", "xcore.ck_pd", "xcore.m4", "ck_div", "ld",
              "xcore.strobe", "bb_q"]


# ---------------------------------------------------------------- lock point in place

TDC_NAMES = ["xcore.xtdc.p"] + [f"q{i}" for i in range(1, 33)]


def held_edges(path, vdd, tdc=False):
    w = measure.load_wrdata(path, HELD_NAMES + (TDC_NAMES if tdc else []))
    t = w["time"]
    e = {"time": t, "w": w}
    for name in HELD_NAMES:
        key = name.split(".")[-1]
        # from uic every node starts at 0: the divider's outputs move before reset holds them
        after = 0.4e-9 if key in ("ck_div", "ld", "strobe") else 0.0
        for edge in ("rise", "fall"):
            x = measure.crossings(t, w[name], vdd / 2, edge)
            e[f"{key}_{edge[0]}"] = x[x > after]
    return e


def rise_time(t, v, vdd, after):
    """20 to 80 % time of the rises of v after `after`, mean, s."""
    r20 = measure.crossings(t, v, 0.2 * vdd, "rise")
    r80 = measure.crossings(t, v, 0.8 * vdd, "rise")
    r20 = r20[r20 > after]
    j = np.searchsorted(r80, r20)
    ok = j < len(r80)
    d = r80[j[ok]] - r20[ok]
    d = d[(d > 0) & (d < 50e-12)]
    if len(d) == 0:
        raise BenchError("no m4 rise to time")
    return float(np.mean(d))


def held_run(folder, env, fin, vdd, code_a, code_b, name="core_held", runner=None, tdc=False, **deck):
    """The whole core at two held codes: the fourth segment's rise against ck_pd at each, ck_pd
    against ck_m, the divider's phases and the m4 edge. For 6 ns, code_a is held from reset and
    code_b from 3.35 ns, inside ck_div's second high phase whether the divider's first rise comes
    3 or 4 ck falls after reset (0.97 to 1.25 ns here), so it loads in that cycle's ld. With tdc
    the run is one ck_div cycle longer: the bus holds the measurement code with tdc_en high until
    TDC_CHANGE (after the TDC's first sample, inside ck_div's first high phase), then code_a, and
    code_b one cycle later; the TDC's word is returned too."""
    per = 1.0 / fin
    div = 8 * per
    late = div if tdc else 0.0
    t_b = 3.35e-9 + late
    schedule = [(0.0,) + code_a, (t_b,) + code_b]
    if tdc:
        schedule = [(0.0,) + MEAS_CODE, (TDC_CHANGE,) + code_a, (t_b,) + code_b]
    (runner or run_ngspice)(folder, name + ".sp",
                            held_deck("core at two held codes: in-place line error, divider phases"
                                      + (", the TDC's word at the measurement code" if tdc else ""), fin,
                                      schedule, 6.0 + late * 1e9, name + ".txt", tdc=tdc, **deck), env)
    e = held_edges(folder / (name + ".txt"), vdd, tdc)
    div_r, div_f = e["ck_div_r"], e["ck_div_f"]
    k = 1 if tdc else 0
    if len(div_r) < 3 + k or len(div_f) < 1:
        raise BenchError(f"{name}: ck_div rose fewer than {3 + k} times")
    if not div_r[1 + k] + 20e-12 < t_b < div_r[1 + k] + 4 * per - 20e-12:
        raise BenchError(f"{name}: the second code came outside ck_div's high phase "
                         f"({t_b * 1e9:.2f} ns, rise at {div_r[1 + k] * 1e9:.2f} ns)")
    if tdc and not div_r[0] + 20e-12 < TDC_CHANGE < div_r[0] + 4 * per - 20e-12:
        raise BenchError(f"{name}: the first code came outside ck_div's first high phase")
    tpd, err = measure.cycle_errors(e["m4_r"], e["ck_pd_r"], per)
    at_a = (tpd > div_r[k] + 2 * per) & (tpd < div_r[1 + k] + 4.5 * per)
    at_b = tpd > div_r[1 + k] + 6 * per
    if np.count_nonzero(at_a) < 3 or np.count_nonzero(at_b) < 3:
        raise BenchError(f"{name}: fewer than 3 settled cycles at a code")
    skew = measure.cycle_errors(e["ck_m_r"], e["ck_pd_r"], per)[1]
    r1 = div_r[0]
    f1 = div_f[div_f > r1][0]
    ldf = e["ld_f"][0]
    ldr = e["ld_r"][e["ld_r"] > ldf][0]
    strr = e["strobe_r"][e["strobe_r"] > r1][0]
    strf = e["strobe_f"][e["strobe_f"] > strr][0]
    phases = {"tdiv": r1, "tdivf": f1, "tldf": ldf, "tldr": ldr, "tstr": strr, "tstrf": strf,
              "per8": 8 * per, "tedge": 15e-12}
    out = {"err_ps": float(np.mean(err[at_a])) * 1e12, "err_b_ps": float(np.mean(err[at_b])) * 1e12,
           "skew_ps": -float(np.mean(skew)) * 1e12, "phases": phases, "div_rise": r1,
           "m4_rise_ps": rise_time(e["time"], e["w"]["xcore.m4"], vdd, 1.5e-9 + late) * 1e12}
    if tdc:
        out["tdc_word"] = tdc_word(e["w"], vdd)
    return out


def tdc_word(w, vdd):
    """The TDC's 32-bit word (bit i = q(i+1)) just after its samplers close in the strobe, the
    close found as in the fit (model.fit.marked_close); the run must still be at the measurement
    code then."""
    from model import fit as fitting
    t, level = w["time"], vdd / 2
    close, _ = fitting.marked_close(t, w["ck_pad"], w["xcore.ck_x"], w["xcore.strobe"], w["xcore.xtdc.p"], level)
    if not close < TDC_CHANGE - 50e-12:
        raise BenchError(f"the TDC closed at {close * 1e9:.3f} ns, too near the code change")
    read = close + 20e-12
    bits = [int(measure.levels_to_bits(measure.sample(t, w[f"q{i}"], [read]), vdd)[0]) for i in range(1, 33)]
    return sum(b << i for i, b in enumerate(bits))


TDC_FIRST_LINE = re.compile(r"^(tdc_word|tdc_n|tdc_valid|tdc_first_c|tdc_first_f|tdc_cal_fail) = (\S+)$", re.M)


def parse_tdc_first(text):
    """The figures of one lq_tdc_first run: {"word", "n", "valid", "c", "f"} (c and f None when
    the count was invalid and cal_fail rose)."""
    got = {m[1]: m[2] for m in TDC_FIRST_LINE.finditer(text)}
    for name in ("tdc_word", "tdc_n", "tdc_valid"):
        if name not in got:
            raise BenchError(f"lq_tdc_first: no {name} line")
    try:
        r = {"word": int(got["tdc_word"], 16), "n": int(got["tdc_n"]), "valid": int(got["tdc_valid"])}
        if "tdc_first_c" in got and "tdc_first_f" in got:
            r["c"], r["f"] = int(got["tdc_first_c"]), int(got["tdc_first_f"])
        elif got.get("tdc_cal_fail") == "1":
            r["c"] = r["f"] = None
        else:
            raise BenchError("lq_tdc_first: neither a first code nor cal_fail")
    except ValueError as error:
        raise BenchError(f"lq_tdc_first: unreadable figure ({error})")
    if r["valid"] != (r["c"] is not None):
        raise BenchError("lq_tdc_first: the count's validity and the load disagree")
    return r


def tdc_first(word, vvp=TDC_FIRST_VVP):
    """The first code lq_logic (rtl/, in Icarus) loads from the TDC word."""
    if not Path(vvp).exists():
        raise BenchError(f"{vvp} is missing; run make loop-vvp first")
    if not 0 <= int(word) < 1 << 32:
        raise BenchError(f"TDC word {word!r} is not 32 bits")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+word={int(word):08x}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text:
        raise BenchError(f"lq_tdc_first failed (exit code {done.returncode}): {text.strip()[-300:]}")
    r = parse_tdc_first(text)
    if r["word"] != int(word):
        raise BenchError(f"lq_tdc_first read the word {r['word']:08x}, not {int(word):08x}")
    return r


def code_at(c, p, kc_below, kc_above):
    """The bus code (C, f) of fine position p counted from coarse c's f 0."""
    if p < 0:
        return c - 1, p + kc_below
    if p > 63:
        return c + 1, p - kc_above
    return c, p


HELD_SPAN = 24   # the held run's second code, this many fine steps below the bench's lock code


def zero_code(points):
    """Fine position where the detector's input error crosses zero, from (position, error ps)
    points: a straight line through them (the two nearest zero when there are more)."""
    pts = sorted(points, key=lambda pe: abs(pe[1]))[:2]
    (p1, e1), (p2, e2) = pts
    if p1 == p2 or e1 == e2:
        raise BenchError(f"no slope between the codes {pts}")
    slope = (e2 - e1) / (p2 - p1)
    return p1 - e1 / slope, slope


def lock_estimate(folder, env, fin, vdd, log, tdc=False):
    """Steps 1 and 2 of the lock point: the segment bench's code and table, the held core run at
    that code and HELD_SPAN steps below (with tdc, after the TDC's word at the measurement code),
    and the code where the timing in place crosses zero."""
    c, f_seg, slope, table = lock_point(folder, env, fin)
    log(f"seg_lock_c = {c}\nseg_lock_f = {f_seg}\nseg_fine_slope_ps = {slope:.4f}")
    kc_below = kc_above = int(round(12.5 / slope))
    if c >= 1 and (c - 1, 0) in table:
        kc_below = int(round((sum(table[(c, 0)]) - sum(table[(c - 1, 0)])) / 2
                             / ((sum(table[(c - 1, 63)]) - sum(table[(c - 1, 0)])) / 2 / 63)))
    held = held_run(folder, env, fin, vdd, (c, f_seg), code_at(c, f_seg - HELD_SPAN, kc_below, kc_above), tdc=tdc,
                    runner=run_transistor)
    log(f"core_line_err_ps = {held['err_ps']:.3f}\ncore_line_err_below_ps = {held['err_b_ps']:.3f}\n"
        f"core_ckpd_skew_ps = {held['skew_ps']:.3f}")
    zero, slope_held = zero_code([(f_seg, held["err_ps"]), (f_seg - HELD_SPAN, held["err_b_ps"])])
    f_est = int(round(zero))
    log(f"lock_f_estimate = {f_est}\nline_slope_held_ps = {slope_held:.4f}")
    return {"c": c, "f_seg": f_seg, "slope": slope, "table": table, "held": held, "f_est": f_est,
            "zero": zero, "slope_held": slope_held, "kc_below": kc_below, "kc_above": kc_above}


# ---------------------------------------------------------------- the two runs

def settle_params(flip, shift):
    """The behavioural parts' parameters: delay tables, edge and the divider's phases."""
    held = flip["held"]
    rise, fall = delay_table(flip["table"], shift)
    pwl_r = ", ".join(f"{x:.6f}, {y:.7f}" for x, y in rise)
    pwl_f = ", ".join(f"{x:.6f}, {y:.7f}" for x, y in fall)
    edge_ns = held["m4_rise_ps"] / 0.6 * 1e-3
    ph = held["phases"]
    return (f".param lqb_edge={edge_ns:.5f}\n"
            f".func lqb_drise(x) {{pwl(x, {pwl_r})}}\n"
            f".func lqb_dfall(x) {{pwl(x, {pwl_f})}}\n"
            + "".join(f".param {k}={v:.6e}\n" for k, v in ph.items()))


def settle_deck(fin, flip, word, t_stop_ns, shift):
    """The settling run: behavioural segments and divider fitted at the corner."""
    params = settle_params(flip, shift)
    deck = loop_deck("Lerka-Quad settling run: behavioural segments and divider, every other block as "
                     "transistors, the logic in d_cosim", fin, word, t_stop_ns, core="lq_core_settle",
                     cells=("loop_cells.spice", "settle_cells.spice"), params=params)
    return deck


# ---------------------------------------------------------------- analysis

def read_bus(w, reads, vdd, prefix=""):
    """(coarse count, fine code, coarse bus word) of the bus (nodes prefix + c0 .. f5) at reads."""
    cbits = [measure.levels_to_bits(measure.sample(w["time"], w[f"{prefix}c{i}"], reads), vdd) for i in range(8)]
    fbits = [measure.levels_to_bits(measure.sample(w["time"], w[f"{prefix}f{i}"], reads), vdd) for i in range(6)]
    cbus = measure.bus_value(cbits)
    coarse = np.array([bin(int(v) & 0x7F).count("1") for v in cbus])
    return coarse, measure.bus_value(fbits), cbus


def analyse(path, fin, vdd):
    names = ["ck_pad", "out0", "out90", "ck_div", "lock", "cal"] + [f"c{i}" for i in range(8)] + [f"f{i}" for i in range(6)]
    w = measure.load_wrdata(path, names)
    t = w["time"]
    per = 1.0 / fin
    rises = measure.crossings(t, w["ck_div"], vdd / 2, "rise")
    reads = rises[(rises > 2e-9)] + 0.2e-9          # the logic's outputs just after each rise
    reads = reads[reads < t[-1]]
    if len(reads) < 10:
        raise BenchError("fewer than 10 ck_div cycles simulated")
    lock = measure.levels_to_bits(measure.sample(t, w["lock"], reads), 1.0)
    coarse, fine, _ = read_bus(w, reads, vdd)
    pos = coarse * K_FINE + fine
    flag, start = measure.locked(reads, lock, pos, need=4)
    result = {"locked": flag, "reads": len(reads), "final_c": int(coarse[-1]), "final_f": int(fine[-1]),
              "tail": [(int(c), int(f)) for c, f in zip(coarse[-12:], fine[-12:])]}
    if flag:
        result["settled"] = sorted({(int(p), int(c), int(f)) for p, c, f in
                                    zip(pos[start:], coarse[start:], fine[start:])})
        t_from = reads[start]
        t0 = measure.crossings(t, w["out0"], vdd / 2, "rise")
        t90 = measure.crossings(t, w["out90"], vdd / 2, "rise")
        errs = measure.quarter_errors(t0, t90, per, t_from, t_end=t[-1])
        result["quarter_err_ps"] = measure.worst_abs(errs) * 1e12
        result["quarter_mean_ps"] = float(np.mean(errs)) * 1e12
        result["lock_ns"] = t_from * 1e9
        result["lock_flag_ns"] = (reads[start] - 0.2e-9) * 1e9
    return result


TDC_BIT_LINE = re.compile(r"^tdcq(\d+)\s*=\s*(\S+)", re.M)


def parse_tdc_bits(text, vdd):
    """The TDC's word (bit i = q(i+1)) from the whole loop's tdcq1 .. tdcq32 lines, or None when
    the log has none of them."""
    got = {}
    for m in TDC_BIT_LINE.finditer(text):
        k = int(m[1])
        if k in got or not 1 <= k <= 32:
            raise BenchError(f"whole loop: TDC bit line tdcq{k} twice or out of range")
        try:
            got[k] = float(m[2])
        except ValueError:
            raise BenchError(f"whole loop: unreadable TDC bit tdcq{k} = {m[2]}")
    if not got:
        return None
    if len(got) != 32:
        raise BenchError(f"whole loop: {len(got)} of the 32 TDC bits in the log")
    bits = measure.levels_to_bits([got[k] for k in range(1, 33)], vdd)
    return sum(int(b) << i for i, b in enumerate(bits))


def thermometer_count(cbus):
    """Coarse code of each coarse bus word (1 << C) - 1; None for the measurement code 0xFF."""
    counts = []
    for word in cbus:
        word = int(word)
        if word == 0xFF:
            counts.append(None)
        elif word & (word + 1) == 0 and word < 0x80:
            counts.append(word.bit_length())
        else:
            raise BenchError(f"the coarse bus read {word:02x}, neither a code nor the measurement code")
    return counts


def code_name(c, f):
    return f"C{c} f{f}"


def analyse_reset(path, fin, vdd):
    """The whole loop from reset: the logic's code at every ck_div rise after the release, the
    first code after the measurement, the lock flag and its hold (measure.locked), the settled
    codes, the flip from the settled dither, and the quarter error on both edges of out0 and
    out90 over the settled dither."""
    names = (["ck_pad", "out0", "out90", "ck_div", "lock", "cal", "oe", "tdc_en", "rst_n", "bb_q",
              "xcore.m4", "xcore.ck_pd"] + list(BUS_BITS))
    w = measure.load_wrdata(path, names)
    t = w["time"]
    per = 1.0 / fin
    release = measure.crossings(t, w["rst_n"], vdd / 2, "rise")
    if len(release) != 1:
        raise BenchError(f"rst_n rose {len(release)} times, not once")
    release = float(release[0])

    # the logic's code just after every ck_div rise
    rises = measure.crossings(t, w["ck_div"], vdd / 2, "rise")
    rises = rises[rises > release]
    reads = rises + 0.2e-9
    reads = reads[reads < t[-1]]
    if len(reads) < 10:
        raise BenchError("fewer than 10 ck_div cycles after the release")
    _, fine, cbus = read_bus(w, reads, vdd)
    coarse = thermometer_count(cbus)
    if coarse[0] is not None:
        raise BenchError(f"the bus held {code_name(coarse[0], fine[0])} at the first rise, not the measurement code")
    lock = measure.levels_to_bits(measure.sample(t, w["lock"], reads), 1.0)
    bb = measure.levels_to_bits(measure.sample(t, w["bb_q"], reads), vdd)
    oe = measure.levels_to_bits(measure.sample(t, w["oe"], reads), vdd)
    # the measurement code sits far from every code, so a stretch that holds it never reads settled
    pos = np.array([-1000 if c is None else c * K_FINE + int(f) for c, f in zip(coarse, fine)])
    changes_t = reads - 0.2e-9
    r = {"release_ns": release * 1e9, "reads": len(reads), "t_end_ns": float(t[-1]) * 1e9,
         "measures": len(measure.crossings(t, w["tdc_en"], vdd / 2, "rise")),
         "cal_fail_seen": int(np.any(w["cal"][t > release] > 0.5)),
         "trace": [(float(x), c, int(f), int(lk), int(b), int(e))
                   for x, c, f, lk, b, e in zip(changes_t, coarse, fine, lock, bb, oe)]}
    first = next((k for k, c in enumerate(coarse) if c is not None), None)
    r["first"] = None if first is None else (coarse[first], int(fine[first]))
    r["first_ns"] = None if first is None else float(changes_t[first]) * 1e9 - r["release_ns"]
    # the codes the logic took from the first code on (SEARCH, then TRACK)
    path_codes = []
    if first is not None:
        for k in range(first, len(reads)):
            if k == first or pos[k] != pos[k - 1]:
                path_codes.append((float(changes_t[k]) * 1e9, coarse[k], int(fine[k])))
    r["codes"] = path_codes

    flag, start = measure.locked(reads, lock, pos, need=4)
    r["locked"] = flag
    if not flag:
        return r
    lock_rises = measure.crossings(t, w["lock"], 0.5, "rise")
    lock_rises = lock_rises[lock_rises < reads[start]]
    if len(lock_rises) == 0:
        raise BenchError("the lock flag reads high with no rise before it")
    r["lock_ns"] = float(lock_rises[-1] - release) * 1e9
    r["hold_decisions"] = (len(reads) - 1 - start) // 2
    r["oe_held"] = int(np.all(oe[start:] == 1))
    r["settled"] = sorted({(coarse[k], int(fine[k])) for k in range(start, len(reads))},
                          key=lambda cf: cf[0] * K_FINE + cf[1])

    # quarter error from the first edge pair after the flag on which both outputs run
    edges = {kind: (measure.crossings(t, w["out0"], vdd / 2, kind), measure.crossings(t, w["out90"], vdd / 2, kind))
             for kind in ("rise", "fall")}
    firsts = []
    for kind in ("rise", "fall"):
        for name, x in zip(("out0", "out90"), edges[kind]):
            after = x[x > reads[start]]
            if len(after) == 0:
                raise BenchError(f"{name} has no {kind} after the lock flag")
            firsts.append(after[0])
    t_from = max(firsts)
    worst, by_edge, means = measure.quarter_errors_both(edges, per, t_from, t_end=t[-1])
    r.update({"quarter_err_ps": worst * 1e12, "quarter_rise_ps": by_edge["rise"] * 1e12,
              "quarter_fall_ps": by_edge["fall"] * 1e12, "quarter_mean_rise_ps": means["rise"] * 1e12,
              "quarter_mean_fall_ps": means["fall"] * 1e12,
              "quarter_mean_ps": (means["rise"] + means["fall"]) / 2 * 1e12,
              "quarter_from_ns": float(t_from) * 1e9})

    # the detector's flip from the settled dither, where it holds exactly two codes
    try:
        lo, hi, holds = measure.dither_flip(changes_t, pos, changes_t[start], t[-1])
        pd_r = measure.crossings(t, w["xcore.ck_pd"], vdd / 2, "rise")
        m4_r = measure.crossings(t, w["xcore.m4"], vdd / 2, "rise")
        t_err, err = measure.cycle_errors(m4_r, pd_r, per)
        errs = hold_errors(holds, t_err, err, per)
        r["flip"] = (divmod(lo, K_FINE), divmod(hi, K_FINE), errs[lo], errs[hi])
        r["first_err_steps"] = int(pos[first]) - lo
    except measure.MeasureError as error:
        r["flip"] = None
        r["flip_note"] = str(error)
    return r


def report_reset(r, tdc=None):
    """Print the whole loop's figures; tdc is lq_tdc_first's reading of the run's TDC word."""
    print(f"release_ns = {r['release_ns']:.3f}\nmeasures = {r['measures']}\ncal_fail_seen = {r['cal_fail_seen']}")
    if tdc is None:
        print("tdc_word = none")
    else:
        print(f"tdc_word = {tdc['word']:08x}\ntdc_n = {tdc['n']}\ntdc_valid = {tdc['valid']}")
        decoded = "cal_fail" if tdc["c"] is None else code_name(tdc["c"], tdc["f"])
        print(f"tdc_decoded = {decoded}")
    if r["first"] is None:
        print("first_code = none (the bus never left the measurement code)")
    else:
        print(f"first_code = {code_name(*r['first'])}\nfirst_code_ns = {r['first_ns']:.2f}")
        if tdc is not None and tdc["c"] is not None:
            print(f"first_code_is_decoded = {int(r['first'] == (tdc['c'], tdc['f']))}")
    print("codes = " + " ".join(f"{code_name(c, f)}@{x - r['release_ns']:.1f}" for x, c, f in r["codes"]))
    print(f"locked = {r['locked']}")
    if r["locked"]:
        print(f"lock_ns = {r['lock_ns']:.2f}\nhold_decisions = {r['hold_decisions']}\noe_held = {r['oe_held']}")
        print("settled_codes = " + " ".join(code_name(c, f) for c, f in r["settled"]))
        for name in ("quarter_err_ps", "quarter_rise_ps", "quarter_fall_ps", "quarter_mean_rise_ps",
                     "quarter_mean_fall_ps", "quarter_mean_ps"):
            print(f"{name} = {r[name]:.3f}")
        if r["flip"] is None:
            print(f"flip = none ({r['flip_note']})")
        else:
            lo, hi, e_lo, e_hi = r["flip"]
            print(f"flip = {code_name(*lo)} | {code_name(*hi)}\nflip_err_lo_ps = {e_lo:.3f}\nflip_err_hi_ps = {e_hi:.3f}\n"
                  f"first_code_err_steps = {r['first_err_steps']:+d}")
    else:
        tail = r["trace"][-12:]
        print("last_codes = " + " ".join("meas" if c is None else code_name(c, f) for _, c, f, *_ in tail))


def write_trace(path, r):
    with open(path, "w") as out:
        out.write("time_ns,coarse,fine,lock,bb_q,oe\n")
        for x, c, f, lk, b, e in r["trace"]:
            out.write(f"{x * 1e9:.4f},{'meas' if c is None else c},{f},{lk},{b},{e}\n")


# ---------------------------------------------------------------- the loop bench, started in lock

STEP_RISE = 7             # the frequency step comes STEP_DELAY after this ck_div rise (rises from 1)
STEP_DELAY = 0.1e-9
STEP_CORRECTIONS = 3      # the run ends one cycle after the third correction after the step
FIRST_COUNTED_RISE = 3    # corrections count from this rise, once the preset pipeline has flushed
LANDING = 1e-9            # a code reaches the line in the low phase after its rise


def override_load_time(fin, r1):
    """The ck_div rise at which the logic loads one override write at T_WRITE_NS: the third after
    the first rise that follows the write."""
    div = 8.0 / fin
    k = int(np.ceil((T_WRITE_NS * 1e-9 + 20e-12 - r1) / div))
    return r1 + (k + 3) * div


def settle_calibrate(run_dir, env, fin, vdd, est, log):
    """The behavioural line's shift (ps a segment) from the transistor held run alone: the
    behavioural line held at the same two codes must give the same m4 - ck_pd where the transistor
    line's crosses zero (a straight line through each run's two codes), so the shift moves by a
    quarter of the difference. The settling core's detector is on transistors and finds its own
    flip. Returns the shift and the behavioural line's slope in place (ps a fine step)."""
    c, held = est["c"], est["held"]
    p_a, p_b = est["f_seg"], est["f_seg"] - HELD_SPAN
    code_a, code_b = (c, p_a), code_at(c, p_b, est["kc_below"], est["kc_above"])
    zero = est["zero"]
    # first guess from the segment bench: 4 d(zero) = T + (ck_pd - ck_m)
    shift = (1e12 / fin + held["skew_ps"]) / 4 - measure.table_delay(est["table"], c, min(63.0, max(0.0, zero)), 0)
    for attempt in range(2):
        r = held_run(run_dir, env, fin, vdd, code_a, code_b, name=f"settle_held_{attempt}",
                     runner=run_behavioural, core="lq_core_settle", cells=("loop_cells.spice", "settle_cells.spice"),
                     params=settle_params(est, shift))
        slope = (r["err_ps"] - r["err_b_ps"]) / (p_a - p_b)
        miss = r["err_ps"] + slope * (zero - p_a)
        log(f"settle_cal_miss_ps_{attempt} = {miss:.3f}")
        shift -= miss / 4
        if abs(miss) < 0.2:
            break
    return shift, slope


def settle_start_code(settled):
    """The transistor run's start from the settling run's settled codes [(position, C, f)]: the
    lower of two dither codes, the middle of three."""
    if not settled or len(settled) > 3:
        raise BenchError(f"the settling run settled on {len(settled or [])} codes")
    _, c, f = sorted(settled)[len(settled) // 2 if len(settled) == 3 else 0]
    return c, f


def settle_run(folder, env, fin, vdd, est, log):
    """The settling run, calibrated on the held run: one register write SETTLE_OFFSET fine steps
    above the timing's zero in place (the detector flips 1 to 2 steps below it), through lock
    and hold."""
    c, f = code_at(est["c"], est["f_est"] + SETTLE_OFFSET, est["kc_below"], est["kc_above"])
    # load, a step every 2 cycles to the flip (1 to 2 below the zero), lock (3 alternating
    # decisions), 4 settled decisions (8 reads), 1 ns to spare
    t_load = override_load_time(fin, est["held"]["div_rise"])
    t_stop = t_load * 1e9 + 16 * (SETTLE_OFFSET + 2) / fin * 1e9 + 12 + 16 + 1
    run_dir = folder / "settle"
    run_dir.mkdir(exist_ok=True)
    for name in ("loop_header.spice", "loop_cells.spice", "settle_cells.spice", "lq_cosim.vvp"):
        shutil.copy(folder / name, run_dir / name)
    shift, slope = settle_calibrate(run_dir, env, fin, vdd, est, log)
    n_dev = devices(folder, ["loop_cells.spice", "settle_cells.spice"], "lq_core_settle")
    log(f"settle_devices = {n_dev}\nsettle_steps_min = {int(t_stop / 2.5e-3)}\n"
        f"settle_start_c = {c}\nsettle_start_f = {f}\nsettle_start_steps = {SETTLE_OFFSET}")
    t0 = time.time()
    for attempt in range(2):
        log(f"settle_line_shift_ps = {shift:.3f}")
        run_behavioural(run_dir, "loop.sp", settle_deck(fin, est, override_word(c, f), t_stop, shift), env)
        r = analyse(run_dir / "loop.txt", fin, vdd)
        if r["locked"]:
            break
        # A code whose m4 - ck_pd sits on the detector's flip reads both ways (at ff, C2 f28 read
        # up after f27 and down after f29, and the run dithered over three codes without lock),
        # so the line is moved by half a fine step once and the run repeated.
        log(f"# settling run not locked, last codes {' '.join(f'C{cc}f{ff}' for cc, ff in r['tail'])}; "
            "repeated with the line half a step longer")
        shift += slope / 2 / 4
    r["minutes"] = (time.time() - t0) / 60
    return r


def track_plan(fin, est):
    """Times of the transistor run started in lock: ck_div rises from the held run's first (the
    divider is reset alike), the frequency step STEP_DELAY after rise STEP_RISE, and the end one
    cycle after the third correction the step asks for. Every used decision moves the code and
    the next rise's decision is not used (lq_track's fresh), and fresh is preset, so the moves
    fall on even rises: the dither on 2, 4 and 6, the corrections on 8, 10 and 12. The step is
    STEP_PLAN fine steps of the held run's slope in place, up unless the zero lies near the top
    fine codes."""
    per = 1.0 / fin
    div = 8 * per
    r1 = est["held"]["div_rise"]

    def rise(k):
        return r1 + (k - 1) * div

    third = STEP_RISE + 1 + 2 * (STEP_CORRECTIONS - 1)
    d_t = STEP_PLAN * abs(est["slope_held"]) * 1e-12
    sign = 1 if est["f_est"] + STEP_PLAN + 2 <= 63 else -1
    per2 = per + sign * d_t
    # the rises after the step come 8 per2 apart, and the agreement needs the detector's error
    # over a whole nominal cycle after the third correction has landed, up to a ck_pd rise past it
    slow_div, slow_per = max(div, 8 * per2), max(per, per2)
    t_third = rise(STEP_RISE) + (third - STEP_RISE) * slow_div
    return {"r1": r1, "div": div, "t_count": rise(FIRST_COUNTED_RISE) - 0.1e-9,
            "t_dither": rise(2) - 0.1e-9, "t_step": rise(STEP_RISE) + STEP_DELAY,
            "t_stop": t_third + LANDING + div + slow_per + 0.05e-9, "per2": per2, "sign": sign,
            "d_t": d_t}


def track_logic_block():
    """The logic in d_cosim started in lock (model/lq_cosim_track.sv): logic_block's bridges and
    bus drivers with no register write."""
    text = logic_block(0)
    text = re.sub(r"^Vwe awe 0 pwl\(.*\)$", "Vwe awe 0 0", text, count=1, flags=re.M)
    text = text.replace('sim_args=["./lq_cosim.vvp"]', 'sim_args=["./lq_cosim_track.vvp"]')
    if "Vwe awe 0 0" not in text or "lq_cosim_track.vvp" not in text:
        raise BenchError("the logic block of the started run could not be made")
    return text


def track_deck(fin, plan):
    per = 1.0 / fin
    ref = "* reference: ideal edges (15 ps) behind 50 ohm (bench parts)\n" + ref_step(
        per, plan["t_step"], plan["per2"], plan["t_stop"])
    t_stop_ns = plan["t_stop"] * 1e9
    return deck_head("Lerka-Quad transistor run: whole transistor core, the logic in d_cosim started "
                     "in lock at the settled code, then a frequency step", fin, ("loop_cells.spice",), "",
                     ref) + f"""{core_pins(slave=SLAVE_BITS)}
* each output drives 10 fF
Cl0 out0 0 10f
Cl90 out90 0 10f
{track_logic_block()}
.options method=trap klu
.tran {MAX_STEP} {t_stop_ns:.3f}n uic
{CONTROL.format(start="run", t_check=t_stop_ns - 0.05)}.end
"""


PRESET_LINE = re.compile(r"^lq_cosim_track: preset in TRACK and lock at C(\d) f(\d+)$", re.M)


def track_run(folder, env, fin, vdd, est, start, log):
    """The transistor run started in lock at `start`, analysed by analyse_started."""
    plan = track_plan(fin, est)
    run_dir = folder / "transistor"
    run_dir.mkdir(exist_ok=True)
    for name in ("loop_header.spice", "loop_cells.spice"):
        shutil.copy(folder / name, run_dir / name)
    shutil.copy(TRACK_VVP, run_dir / "lq_cosim_track.vvp")
    (run_dir / "lq_start.txt").write_text(f"{start[0]} {start[1]}\n")
    log(f"tr_devices = {devices(folder, ['loop_cells.spice'], 'lq_core')}\n"
        f"tr_sim_ns = {plan['t_stop'] * 1e9:.2f}\ntr_steps_min = {int(plan['t_stop'] / 2.5e-12)}\n"
        f"tr_start_c = {start[0]}\ntr_start_f = {start[1]}\n"
        f"tr_step_ps = {plan['sign'] * plan['d_t'] * 1e12:+.3f}\ntr_step_at_ns = {plan['t_step'] * 1e9:.3f}")
    t0 = time.time()
    text = run_transistor(run_dir, "loop.sp", track_deck(fin, plan), env)
    preset = PRESET_LINE.findall(text)
    if preset != [(str(start[0]), str(start[1]))]:
        raise BenchError(f"transistor run: the logic's preset line reads {preset}, not C{start[0]} f{start[1]} once")
    r = analyse_started(run_dir / "loop.txt", fin, vdd, plan, csv_dir=run_dir)
    r["minutes"] = (time.time() - t0) / 60
    r["plan"], r["run_dir"] = plan, run_dir
    return r


def hold_errors(holds, t_err, err, per):
    """Mean m4 - ck_pd (ps) of each code over its holds (start, end, position), from 6 periods
    after the change that set it (the code has reached the line) to 4.5 periods after the change
    that ends it (the next code reaches it later)."""
    got = {}
    for start, end, p in holds:
        sel = (t_err > start + 6 * per) & (t_err < end + 4.5 * per)
        if np.count_nonzero(sel) < 3:
            raise BenchError(f"fewer than 3 ck_pd rises while the line holds code {p}")
        got.setdefault(p, []).extend(err[sel].tolist())
    return {p: float(np.mean(v)) * 1e12 for p, v in got.items()}


def analyse_started(path, fin, vdd, plan, csv_dir=None):
    """The transistor run started in lock: the flip from its own dither, the divider's count,
    corrections and their sign from FIRST_COUNTED_RISE on, the dither's alternations and the
    quarter error on both edges of both outputs before the step, the corrections after it."""
    names = (["ck_pad", "out0", "out90", "ck_div", "lock", "oe", "xcore.m4", "xcore.ck_pd"]
             + list(BUS_BITS))
    w = measure.load_wrdata(path, names)
    t = w["time"]
    per = 1.0 / fin
    t_step = plan["t_step"]
    div_r = measure.crossings(t, w["ck_div"], vdd / 2, "rise")
    div_r = div_r[div_r > 0.4e-9]
    div_f = measure.crossings(t, w["ck_div"], vdd / 2, "fall")
    if len(div_r) == 0 or abs(div_r[0] - plan["r1"]) > 20e-12:
        raise BenchError(f"the first ck_div rise moved from the held run's ({div_r[:1]} against {plan['r1']})")
    reads = div_r + 0.2e-9
    reads = reads[reads < t[-1]]
    changes_t = reads - 0.2e-9
    coarse, fine, cbus = read_bus(w, reads, vdd)
    if np.any(cbus == 0xFF):
        raise BenchError("the bus showed the measurement code")
    pos = coarse * K_FINE + fine
    lock = measure.levels_to_bits(measure.sample(t, w["lock"], reads), 1.0)
    oe = measure.levels_to_bits(measure.sample(t, w["oe"], reads), vdd)
    pd_r = measure.crossings(t, w["xcore.ck_pd"], vdd / 2, "rise")
    m4_r = measure.crossings(t, w["xcore.m4"], vdd / 2, "rise")
    t_err, err = measure.cycle_errors(m4_r, pd_r, per)
    if csv_dir is not None:
        with open(Path(csv_dir) / "tr_error.csv", "w") as out:
            out.write("time_ns,m4_minus_ck_pd_ps\n")
            for a, b in zip(t_err, err):
                out.write(f"{a * 1e9:.5f},{b * 1e12:.4f}\n")
        with open(Path(csv_dir) / "tr_code.csv", "w") as out:
            out.write("time_ns,coarse,fine,lock\n")
            for a, c, f, lk in zip(changes_t, coarse, fine, lock):
                out.write(f"{a * 1e9:.5f},{c},{f},{lk}\n")

    # the flip from the dither: holds set from rise 2 on and ended by a decision before the step
    lo, hi, holds = measure.dither_flip(changes_t, pos, plan["t_dither"], t_step)
    errs = hold_errors(holds, t_err, err, per)
    flip_err = (errs[lo] + errs[hi]) / 2

    # code changes from the first counted rise: direction and sign against the flip
    moved = np.flatnonzero(np.diff(pos) != 0) + 1
    moved = moved[changes_t[moved] >= plan["t_count"]]
    dirs = np.sign(pos[moved] - pos[moved - 1]).astype(int)
    step_t = changes_t[moved]
    before = step_t < t_step
    # judge each step against the zero of the samples that decide, not of the hold means: the
    # decision reads the ld-low cycle, up to 1 ps off the cycle's mean, and at tt a deciding
    # sample sat 0.02 ps past the hold means' flip
    zero = measure.decision_zero(step_t[before], dirs[before], t_err, err, div_f)
    signs = measure.correction_signs(step_t, dirs, t_err, err, div_f, zero=zero)
    after_dirs = dirs[~before]
    # dither alternations before the step: moves that reverse the move before them
    all_moves = np.flatnonzero(np.diff(pos) != 0) + 1
    all_dirs = np.sign(pos[all_moves] - pos[all_moves - 1])
    in_window = (changes_t[all_moves] >= plan["t_count"]) & (changes_t[all_moves] < t_step)
    reversals = int(np.count_nonzero(in_window[1:] & (all_dirs[1:] != all_dirs[:-1])))

    # divider count from the first rise to the step
    ref_r = measure.crossings(t, w["ck_pad"], vdd / 2, "rise")
    span = div_r[div_r <= t_step]
    counts = measure.divider_counts(ref_r, span)
    # quarter error on both edges of both outputs, from the first counted rise to the step
    edges = {kind: (measure.crossings(t, w["out0"], vdd / 2, kind), measure.crossings(t, w["out90"], vdd / 2, kind))
             for kind in ("rise", "fall")}
    worst, by_edge, means = measure.quarter_errors_both(edges, per, plan["t_count"], t_step)
    c_lo, c_hi = divmod(lo, K_FINE), divmod(hi, K_FINE)
    r = {"tr_div_count": int(counts.min()) if counts.min() == counts.max() else -1,
         "tr_div_count_min": int(counts.min()), "tr_div_count_max": int(counts.max()),
         "tr_lock_all": int(bool(np.all(lock == 1) and np.all(oe == 1))),
         "tr_corrections": int(np.count_nonzero(signs[before] == 1)),
         "tr_wrong_sign": int(np.count_nonzero(signs == -1)),
         "tr_step_corrections": int(np.count_nonzero(signs[~before] == 1)),
         "tr_step_dirs": "".join("+" if d > 0 else "-" for d in after_dirs),
         "tr_dither_alternations": reversals,
         "quarter_err_ps": worst * 1e12, "quarter_rise_ps": by_edge["rise"] * 1e12,
         "quarter_fall_ps": by_edge["fall"] * 1e12,
         "quarter_mean_ps": (means["rise"] + means["fall"]) / 2 * 1e12,
         "flip_lo": c_lo, "flip_hi": c_hi, "flip_lo_pos": lo, "flip_err_ps": flip_err,
         "lo_err_ps": errs[lo], "hi_err_ps": errs[hi], "dither_slope_ps": errs[hi] - errs[lo],
         "tr_first_rise_ns": float(div_r[0]) * 1e9, "tr_decision_zero_ps": zero * 1e12}
    step_dirs_ok = len(after_dirs) >= STEP_CORRECTIONS and bool(np.all(after_dirs[:2] == plan["sign"]))
    r["tr_step_first_dirs_ok"] = int(step_dirs_ok)
    r["ok"] = int(r["tr_div_count"] == 8 and r["tr_lock_all"] == 1 and r["tr_corrections"] >= 1
                  and r["tr_wrong_sign"] == 0 and r["tr_step_corrections"] >= STEP_CORRECTIONS
                  and step_dirs_ok and reversals >= 2)
    return r


def model_agreement(folder, fin, fit, plan, tr_dir, start, log):
    """step_err_pct: the model on `fit`, started in lock at the transistor run's start code with
    the same frequency step, against the transistor run's detector error and codes. The model's
    ck_div rises are brought onto the transistor run's by the difference of the first."""
    from model import agreement, scenarios
    te, e = agreement.read_columns(tr_dir / "tr_error.csv", ["time_ns", "m4_minus_ck_pd_ps"])
    tc, cc, ff = agreement.read_columns(tr_dir / "tr_code.csv", ["time_ns", "coarse", "fine"])
    t_step = plan["t_step"] * 1e9
    shift = 0.0
    for _ in range(2):
        # the model runs 2 ns longer: its last detector errors lie up to two periods before its end
        resp = scenarios.step_response(fit, start, fin, t_step + shift, plan["per2"] * 1e12,
                                       plan["t_stop"] * 1e9 + shift + 2.0, build_dir=folder / "model_step",
                                       preset=True)
        if not resp.code_time_ns:
            raise BenchError("the model gave no ck_div rise")
        delta = resp.code_time_ns[0] - tc[0]
        if abs(delta - shift) < 0.01:
            break
        shift = delta
    log(f"agreement_model_first_rise_ns = {resp.code_time_ns[0]:.3f}\nagreement_step_shift_ns = {shift:.3f}")
    transistor = (te, e, tc, cc * K_FINE + ff)
    model = (np.asarray(resp.err_time_ns) - shift, resp.err_ps, np.asarray(resp.code_time_ns) - shift,
             resp.position)
    # the codes of both runs at each ck_div rise up to the transistor run's end
    model_codes = [p for t, p in zip(model[2], model[3]) if t <= tc[-1] + 0.01]
    log(f"agreement_codes_transistors = {' '.join(str(int(p)) for p in transistor[3])}\n"
        f"agreement_codes_model = {' '.join(str(int(p)) for p in model_codes)}")
    worst, delay_pct, slew_pct, (d_tr, s_tr, d_m, s_m) = agreement.step_error_pct(transistor, model, t_step, 8e9 / fin)
    log(f"agreement_delay_ns = {d_tr:.3f} (transistors), {d_m:.3f} (model)\n"
        f"agreement_slew_ps_per_ns = {s_tr:.4f} (transistors), {s_m:.4f} (model)")
    return worst, delay_pct, slew_pct


def line_errors(fit, fin, c):
    """The model's detector input error (ps) at f 0 to 63 of coarse c on its fit."""
    from model import lq_model
    checked = lq_model.load_fit(fit)
    per_ps = 1e12 / fin
    return np.array([lq_model.line_delay(checked, (1 << c) - 1, f) - per_ps - checked["skew_ps"] for f in range(64)])


def flip_position(fit, fin, c):
    """Fine position from coarse c's f 0 at which the model's line, on its fit, puts the
    detector's input error on its offset; the line is linear between whole fine codes."""
    errs = line_errors(fit, fin, c)
    if np.any(np.diff(errs) <= 0):
        raise BenchError(f"the model's line does not lengthen with every fine step at C{c}")
    return float(np.interp(fit["pd_offset_ps"], errs, np.arange(64.0), left=np.nan, right=np.nan))


# ---------------------------------------------------------------- reports

def report(r, prefix=""):
    print(f"{prefix}locked = {r['locked']}")
    if "quarter_err_ps" in r:
        print(f"{prefix}quarter_err_ps = {r['quarter_err_ps']:.3f}")
        print(f"{prefix}quarter_mean_ps = {r['quarter_mean_ps']:.3f}")
        print(f"{prefix}lock_settled_ns = {r['lock_ns']:.2f}")
        print(f"{prefix}lock_ns = {r['lock_flag_ns']:.2f}")
    print(f"{prefix}final_coarse = {r['final_c']}\n{prefix}final_fine = {r['final_f']}")


def prepare(kind, corner_name):
    if not VVP.exists():
        raise SystemExit(f"bench: {VVP} is missing; run make cosim-vvp first")
    if kind in ("loop", "loop-full"):
        done = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "-s", "loop-vvp"],
                              capture_output=True, text=True)
        if done.returncode != 0 or not TRACK_VVP.exists() or not TDC_FIRST_VVP.exists():
            raise SystemExit(f"bench: make loop-vvp failed: {(done.stdout + done.stderr).strip()[-500:]}")
    folder, corner, env = setup(corner_name, kind)
    link = folder / "lq_cosim.vvp"
    link.unlink(missing_ok=True)
    shutil.copy(VVP, link)
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "loop_header.spice").read_text())[1])
    return folder, corner, env, vdd


def log_line(text):
    print(text, flush=True)


TYPICAL_FIT = ROOT / "model" / "fit_tt.json"


def own_run_fit(flip, fin):
    """A diagnostic printed beside step_err_pct, which it never feeds: the model's fit from this
    bench's own measurements at the corner, the segment table of
    the lock point, its fine part scaled so that the table's slope round the flip's lower code
    equals the line's mean slope in place over the held run's 24 fine steps (the model's
    segment is linear between its table points; the four stepped codes round the flip carry the
    fine bank's own step-to-step spread, 1.74 to 2.04 ps a step at ff), the
    line's in-place excess set at the flip's lower code, the detector's flip in place, the
    skew and the divider's phases of the held run. The TDC's, the reference detector's and the
    input buffer's keys, which act in neither the override start nor the step, are the typical
    fit's (model/fit_tt.json)."""
    fit = json.loads(TYPICAL_FIT.read_text())
    table = flip["table"]
    c, lo_f = flip["lo"]
    # the table's own slope between its codes either side of the flip
    fs = sorted(f for cc, f in table if cc == c)
    below = max([f for f in fs if f <= lo_f], default=fs[0])
    above = min([f for f in fs if f > lo_f], default=fs[-1])
    if above == below:
        below, above = fs[0], fs[-1]
    bench_slope = (sum(table[(c, above)]) - sum(table[(c, below)])) / 2 / (above - below)
    scale = flip["slope_held"] / (4 * bench_slope)
    scaled = {}
    for (cc, f), (rise, fall) in table.items():
        r0, f0 = table[(cc, 0)] if (cc, 0) in table else (rise, fall)
        scaled[(cc, f)] = (r0 + (rise - r0) * scale, f0 + (fall - f0) * scale)
    # coarse codes the lock point never measured: the last measured one's step repeated
    top = max(k for k, _ in table)
    step = [(table[(top, f)][0] - table[(top - 1, f)][0]) if (top - 1, f) in table else 12.5 for f in (0, 63)]
    for cc in range(top + 1, 8):
        for n, f in enumerate((0, 63)):
            rise, fall = table[(top, f)]
            scaled[(cc, f)] = (rise + (cc - top) * step[n], fall + (cc - top) * step[n])
    fit["seg"] = [[cc, f, rise, fall] for (cc, f), (rise, fall) in sorted(scaled.items())]
    lo_rise = measure.table_delay(scaled, c, lo_f, 0)
    lo_err = flip["lo_err_ps"]
    held = flip["held"]
    per_ps = 1e12 / fin
    fit["line_extra_ps"] = per_ps + held["skew_ps"] + lo_err - 4 * lo_rise
    fit["skew_ps"] = held["skew_ps"]
    fit["pd_offset_ps"] = flip["flip_err_ps"]
    fit["pd_offset_source"] = "in place"
    ph = held["phases"]
    pad_fall = 0.1 / fin + 0.5 / fin + 7.5e-12      # the reference source's falls, 15 ps edges
    k = np.floor((ph["tdiv"] - pad_fall) * fin)
    fit["ckdiv_delay_ps"] = (ph["tdiv"] - (pad_fall + k / fin)) * 1e12
    fit["ld_lead_ps"] = (ph["tdiv"] - ph["tldf"]) * 1e12
    fit["generator"] = "the loop bench's own measurements (python3 -m model.bench --loop); TDC, reference detector and input buffer typical"
    return fit, scale


def run_loop(a):
    """The signoff bench: lock point (segment bench, held core run with the TDC's word), settling
    run, transistor run started in lock at the settled code, the model's agreement."""
    started = time.time()
    folder, corner, env, vdd = prepare("loop", a.corner)
    cpu = [measure.child_cpu_minutes()]

    # lock point and the TDC's first code
    est = lock_estimate(folder, env, a.fin, vdd, log_line, tdc=True)
    first = tdc_first(est["held"]["tdc_word"])
    log_line(f"tdc_word = {first['word']:08x}\ntdc_n = {first['n']}\ntdc_valid = {first['valid']}")
    cpu.append(measure.child_cpu_minutes())
    log_line(f"cpu_minutes_lock_point = {cpu[1] - cpu[0]:.2f}")

    # settling run
    st = settle_run(folder, env, a.fin, vdd, est, log_line)
    cpu.append(measure.child_cpu_minutes())
    log_line(f"cpu_minutes_settle = {cpu[2] - cpu[1]:.2f}")
    print(f"settle_locked = {st['locked']}")
    if st["locked"]:
        print(f"settle_lock_ns = {st['lock_flag_ns']:.2f}\nsettle_quarter_err_ps = {st['quarter_err_ps']:.3f}\n"
              f"settle_codes = {' '.join(f'C{c}f{f}' for _, c, f in st['settled'])}")
    print(f"settle_final_c = {st['final_c']}\nsettle_final_f = {st['final_f']}\nsettle_minutes = {st['minutes']:.2f}",
          flush=True)
    if not st["locked"]:
        raise BenchError("the settling run did not lock: no start code for the transistor run")
    start = settle_start_code(st["settled"])

    # transistor run
    trr = track_run(folder, env, a.fin, vdd, est, start, log_line)
    cpu.append(measure.child_cpu_minutes())
    log_line(f"cpu_minutes_transistor = {cpu[3] - cpu[2]:.2f}")
    plan = trr["plan"]
    for k in ("tr_div_count", "tr_div_count_min", "tr_div_count_max", "tr_lock_all", "tr_corrections",
              "tr_wrong_sign", "tr_dither_alternations", "tr_step_corrections", "tr_step_first_dirs_ok"):
        print(f"{k} = {trr[k]}")
    print(f"tr_step_dirs = {trr['tr_step_dirs'] or 'none'}")
    print(f"tr_decision_zero_ps = {trr['tr_decision_zero_ps']:.3f}")
    step_fine = plan["d_t"] * 1e12 / abs(est["slope_held"])
    print(f"tr_step_fine_steps = {step_fine:.2f}\n"
          f"tr_step_fine_steps_dither = {plan['d_t'] * 1e12 / abs(trr['dither_slope_ps']):.2f}")
    lo, hi = trr["flip_lo"], trr["flip_hi"]
    print(f"lock_flip_c = {lo[0]}\nlock_flip_f = {lo[1]}\nlock_flip_hi_c = {hi[0]}\nlock_flip_hi_f = {hi[1]}\n"
          f"lock_flip_err_ps = {trr['flip_err_ps']:.3f}\nline_slope_dither_ps = {trr['dither_slope_ps']:.4f}")
    settle_lo = min(st["settled"])[0]
    print(f"settle_flip_err_steps = {settle_lo - trr['flip_lo_pos']}")
    tr_ok = int(bool(trr["ok"]) and step_fine >= STEP_FINE)
    print(f"tr_ok = {tr_ok}\ntr_minutes = {trr['minutes']:.2f}\ntr_sim_ns = {plan['t_stop'] * 1e9:.2f}")
    print(f"locked = {int(bool(st['locked']) and bool(tr_ok))}")
    print(f"quarter_err_ps = {trr['quarter_err_ps']:.3f}\nquarter_rise_ps = {trr['quarter_rise_ps']:.3f}\n"
          f"quarter_fall_ps = {trr['quarter_fall_ps']:.3f}\nquarter_mean_ps = {trr['quarter_mean_ps']:.3f}")

    # the TDC's first code against the transistor run's flip (positive: the first code is slower)
    if first["c"] is None:
        print("tdc_first_c = none\ntdc_first_f = none\ntdc_first_err_steps = none (cal_fail)")
    else:
        print(f"tdc_first_c = {first['c']}\ntdc_first_f = {first['f']}\n"
              f"tdc_first_err_steps = {first['c'] * K_FINE + first['f'] - trr['flip_lo_pos']}")

    # the model bench's fit, rerun here from its own block decks
    from model import fit as fitting
    fitted = fitting.fit(folder / "fit", env, a.corner, log=log_line)
    model_fit = fitting.fit_file(fitted, f"generated by python3 -m model.bench --loop (model/fit.py's block decks) at {corner}")
    (folder / "model_fit.json").write_text(json.dumps(model_fit, indent=1) + "\n")
    cpu.append(measure.child_cpu_minutes())
    log_line(f"cpu_minutes_fit = {cpu[4] - cpu[3]:.2f}")

    # the model's agreement on that fit
    flip = dict(est, lo=lo, hi=hi, flip_err_ps=trr["flip_err_ps"], lo_err_ps=trr["lo_err_ps"])
    own, scale = own_run_fit(flip, fin=a.fin)
    (folder / "own_run_fit.json").write_text(json.dumps(own, indent=1) + "\n")
    worst, delay_pct, slew_pct = model_agreement(folder, a.fin, model_fit, plan, trr["run_dir"], start, log_line)
    cpu.append(measure.child_cpu_minutes())
    print(f"step_delay_err_pct = {delay_pct:.2f}\nstep_slew_err_pct = {slew_pct:.2f}\nstep_err_pct = {worst:.2f}")
    # both fits beside the transistors: the detector's offset, the line's excess, the error at
    # the flip's lower code and the fine position of the flip on coarse lo
    print(f"tr_flip_err_ps = {trr['flip_err_ps']:.3f}\ntr_flip_lo_err_ps = {trr['lo_err_ps']:.3f}\n"
          f"tr_flip_f = {lo[1] + 0.5:.1f}")
    for name, fit in (("fit", model_fit), ("own_run_fit", own)):
        print(f"{name}_pd_offset_ps = {fit['pd_offset_ps']:.3f}\n{name}_line_extra_ps = {fit['line_extra_ps']:.3f}\n"
              f"{name}_flip_lo_err_ps = {line_errors(fit, a.fin, lo[0])[lo[1]]:.3f}\n"
              f"{name}_flip_f = {flip_position(fit, a.fin, lo[0]):.2f}")
    print(f"own_run_fit_fine_scale = {scale:.4f}")
    print(f"cpu_minutes_agreement = {cpu[5] - cpu[4]:.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}\nbench_cpu_minutes = {measure.child_cpu_minutes():.2f}")


MODEL_FIGURES = ["lock_ns_3g6", "lock_ns_4g0", "lock_ns_4g4", "harmonic_locks", "harmonic_unlocked",
                 "harmonic_runs", "power_up_words_late", "refstop_code_moves", "refstop_relock_ns",
                 "calfail_ok"]


def run_model(a):
    """The model bench: the fit at the corner (model/fit.py), the segment's range rows from its
    table, then the model's runs from reset with the logic's constants (model/scenarios.py)."""
    from model import fit as fitting
    from model import scenarios
    started = time.time()
    folder, corner, env = setup(a.corner, "model")
    result = fitting.fit(folder / "fit", env, a.corner, log=log_line)
    fit_json = fitting.fit_file(result, f"generated by python3 -m model.bench --model (fit step) at {corner}")
    (folder / "fit.json").write_text(json.dumps(fit_json, indent=1) + "\n")
    for name in ("seg_min_ps", "seg_max_ps", "fine_over_coarse"):
        print(f"{name} = {result[name]:.4f}")
    for name in ("line_extra_ps", "skew_ps", "pd_offset_ps", "tdc_close_ps"):
        print(f"fit_{name} = {result[name]:.3f}")
    print(f"fit_cpu_minutes = {result['details']['cpu_minutes']['all']:.2f}", flush=True)
    figures = scenarios.run_all(fit_json, folder / "scenarios")
    for name in MODEL_FIGURES:
        value = figures[name]
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    # the first code's distance from the settled code, fine steps (a run that did not lock has
    # none, and its lock row fails)
    for name in ("3g6", "4g0", "4g4"):
        if f"first_code_err_{name}" in figures:
            print(f"first_code_err_{name} = {figures[f'first_code_err_{name}']}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}\nbench_cpu_minutes = {measure.child_cpu_minutes():.2f}")


def source_commit():
    """The work tree's commit, marked when tracked sources differ from it."""
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise BenchError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def full_tdc(log, vdd):
    """The run's TDC word from its log and lq_tdc_first's decode of it, or None."""
    word = parse_tdc_bits(log, vdd)
    return None if word is None else tdc_first(word)


def run_full(a):
    """The whole transistor loop from reset (make loop-full)."""
    started = time.time()
    folder, corner, env, vdd = prepare("loop-full", a.corner)
    stop_ns = a.stop_ns or FULL_STOP_NS
    commit = source_commit()
    (folder / "run.txt").write_text(f"commit {commit}\ncorner {corner}\nfin {a.fin:.6g}\nstop_ns {stop_ns:.1f}\n"
                                    f"command python3 -m model.bench --full --corner {a.corner}\n")
    print(f"full_commit = {commit}\nfull_devices = {devices(folder, ['loop_cells.spice'], 'lq_core')}\n"
          f"full_sim_ns = {stop_ns:.1f}\nfull_steps_min = {int(stop_ns / 2.5e-3)}", flush=True)

    # run from reset
    t0 = time.time()
    log = run_transistor(folder, "loop.sp", full_deck(a.fin, vdd, stop_ns), env)
    print(f"loop_minutes = {(time.time() - t0) / 60:.2f}", flush=True)

    # read it
    r = analyse_reset(folder / "loop.txt", a.fin, vdd)
    write_trace(folder / "full_code.csv", r)
    report_reset(r, full_tdc(log, vdd))
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}\nbench_cpu_minutes = {measure.child_cpu_minutes():.2f}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--loop", action="store_true", help="the signoff bench: settling and transistor runs")
    ap.add_argument("--full", action="store_true", help="the whole transistor loop")
    ap.add_argument("--model", action="store_true", help="the model bench: fit at the corner, then the model's runs")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--fin", type=float, default=4e9)
    ap.add_argument("--stop-ns", type=float, default=None, help=f"--full: simulated ns (default {FULL_STOP_NS:.0f})")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    ap.add_argument("--analyse", metavar="FOLDER", help="read a finished run (loop.sp.log, loop.txt) again; with --full, the whole loop from reset")
    a = ap.parse_args()
    if not 1 <= a.jobs <= 3:
        raise SystemExit("bench: --jobs must be 1, 2 or 3")
    NGSPICE_SLOTS[0] = threading.Semaphore(a.jobs)
    if a.analyse:
        folder = Path(a.analyse)
        log = (folder / "loop.sp.log").read_text()
        measure.check_ngspice_log(log)
        vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "loop_header.spice").read_text())[1])
        if a.full:
            report_reset(analyse_reset(folder / "loop.txt", a.fin, vdd), full_tdc(log, vdd))
        else:
            report(analyse(folder / "loop.txt", a.fin, vdd))
        return
    if a.model:
        run_model(a)
        return
    if a.full:
        run_full(a)
    elif a.loop:
        run_loop(a)
    else:
        raise SystemExit("bench: give --loop, --full or --model")


if __name__ == "__main__":
    from model import agreement, fit as fitting
    try:
        main()
    except (BenchError, measure.MeasureError, agreement.AgreementError, fitting.FitError) as error:
        raise SystemExit(f"loop bench failed: {error}")
