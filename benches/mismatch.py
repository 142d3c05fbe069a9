#!/usr/bin/env python3
"""Mismatch bench: quarter error and duty of Lerka-Quad over fixed seeds of threshold mismatch.

    python3 -m benches.mismatch [--corner tt]          the signoff bench (rows quarter_3g6,
                                                       quarter_4g4, duty_low, duty_high)
    python3 -m benches.mismatch --check [--corner tt]  the same, then whole-core runs over the same
                                                       seeds against the per-block sums (outside CI)
    python3 -m benches.mismatch --seeds 1001-1032 --name wide [--corner tt]
                                                       other seeds (outside CI), into
                                                       build/mismatch-wide-tt, figures wide_*

Every device of the blocks gets a threshold offset through the BSIM-CMG instance parameter
delvtrand, drawn with sigma SIGNOFF_SIGVT from a hash of the seed and the device's hierarchical
path in lq_core (draw()), so a device has the same offset in every deck that holds it. A device
is one transistor as drawn: one instance takes one offset whatever its nfin and m, and instances
in parallel on the same four nets are one device with one offset, so a netlist rewrite that
leaves the circuit the same never moves a figure. The bench writes a
per-instance copy of each block it needs with the offsets appended (Copier), under its run
folder (build/ by hand, $SIGNOFF_DIR under signoff). A DC check (doc/design-notes.md, note 92)
showed that delvtrand = +10 mV on one nmos_rvt and one pmos_rvt gives exactly the current of the
gate driven 10 mV harder, at every gate voltage: a threshold shift of 10 mV (its sign lowers
|Vt|; the draws are symmetric).

The codes are those the line in place settles at (review Q5), at 3.6 and 4.4 GHz:

1. Table (output path, nominal): the slave's rise delay at C0..C3, f 0 and 63 (3 GHz), for a
   first guess of the lock codes A (3.6 GHz) and B (4.4 GHz).
2. Block decks, one a seed and one nominal (block_deck): the input buffer, the four master
   segments in a chain, the slave, the detector on m4 and ck_pd and both output buffers, every
   core load, with the core's names, driven as in place (ck_pad through 50 ohm): code A at
   3.6 GHz, then code B at 4.4 GHz, ld held high. Each block's change against the nominal deck
   at the same codes and edge: the four masters' rise delays, the replicas' skews, the slave's
   and the output buffers' delays, the quarter error and the duty. The line decks run first at
   the core's start codes; a seed whose flip lies more than LINE_REACH codes from its deck's
   code (first by the core's own step, then by the scan) runs again at a code near its flip,
   with a nominal deck at the same codes, up to LINE_ROUNDS decks. Two decks at adjacent codes
   that place the flip beyond each other (the line change jumps at a carry of the fine bank)
   give a change linear in the code between them, and the flip falls between them. A deck
   whose masters do not hold their codes while the timed rises pass runs again with a settling
   period a code.
3. Detector decks, one a seed and one nominal (pd_deck): the detector between drivers shaped as
   in place, the d edge swept across its flip down and up; the flip's change from the nominal.
4. Core (nominal, whole lq_core, bus from bench sources, real divider), one ngspice run a
   frequency in pipe mode: the code held through a whole ck_div cycle; the detector's decision in
   the ld-low phase (the one the logic reads) chooses the next code, until two adjacent codes
   read 1 and 0. Gives the in-place flip codes lo, hi, the line error in both ld states, the
   detector's flip in place (bracketed by every edge's error and decision), the quarter error on
   both edges and the duty at lo and hi in both ld states.
5. Scan (output path, nominal): the slave through every code the seeds' flips need, two periods a
   code, at 3.6 and at 4.4 GHz, for the code dependence of the quarter error, the duty and the
   line (four slaves, scaled by the line's change against the slave's between A and B).

Per seed and frequency: the mismatched line error e(p) = e_core + code dependence + the block
deck's change crosses the mismatched flip (core flip + detector change) between lo' and
hi' = lo' + 1; the quarter error at both (core + code dependence + the output path's change), on
both edges and in both ld states, the worst of them (that is the dither); the duty of out0 and
out90 likewise. Terms: systematic (the nominal quarter error at the nominal flip), slave,
masters (minus their mean change over the line's ratio), detector, buffers, replica skews and
dither, which sum to the figure (linear in the code between scan points).

Statistical figures beside the rows: quarter_3sigma_ps_<f> is the systematic term of greatest
magnitude over both edges and ld states at the nominal flip, plus three times the root sum of
squares of the spreads (standard deviation over the seeds, ddof 1) of the slave, masters,
detector, buffers and replica skew terms (dither left out, SIGMA_TERMS). duty_3sigma_min_pct and
duty_3sigma_max_pct: for each output at each frequency, the nominal duty's least (greatest) at the
nominal flip pair over both ld states, less (plus) three standard deviations over the seeds of
that output's duty (each seed's mean over its flip pair and ld states); the least (greatest) of
the four.
"""
import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import NormalDist

import numpy as np

from benches import ngrun, slots
from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)   # the fixed seeds, every run
FREQS = (("3g6", 3.6e9), ("4g4", 4.4e9))
LABELS = tuple(label for label, _ in FREQS)
K_FINE = 44                # fine steps per coarse step, the logic's hand-over (rtl/lq_logic.sv)
MAX_STEP = "2.5p"
EDGE = 15e-12              # the reference's edges (bench part), as in every core deck
TABLE_FIN = 3e9            # the table's clock: the slowest code of C3 fits its half period at ss
TABLE_CODES = [(c, f) for c in range(4) for f in (0, 63)]
E_GUESS_PS = {"3g6": -3.4, "4g4": -2.6}   # line error (ld high) where the loop flips, first guess
LINE_SLOPE_GUESS = 1.1     # a master's fine step in place over the table slave's, first guess
E_LOW_GUESS_PS = -1.5      # line error with ld low where the detector flips, while none is seen
LINE_GUESS_PS = 3.0        # the line in place less four slaves, first guess
PD_NOMINAL = (-5.0, 5.0, 0.5)      # nominal detector sweep: offsets from, to, step (ps)
LINE_REACH = 1.0           # a seed's line deck lies at most this many codes from its flip
LINE_PICK = 0.8            # a new deck's code lies this near the flip, so a small move keeps it in reach
LINE_ROUNDS = 7            # line decks a seed may take to come within reach of its flip
BISECT_ABOVE = 3           # a bracket of decks wider than this many codes is halved
PD_SEED_HALF, PD_SEED_STEP = 1.25, 0.25   # swept down only, as the nominal
PD_SEED_WIDE = 3            # a sweep with no flip in it is run again this many times as wide
PD_FIN = 4.4e9
PD_LEAD_PS = 4.3           # the d source's lag that sets the error near the offset at tt
CORE_MAX_CODES = 5
SCAN_EDGE = 0.3            # a first flip this near a code also scans the code beyond its pair
RAIL = 0.1                 # a decision level within this share of vdd of a rail is resolved
READ_AT = 0.9              # the sampler's output is read this share of a period after its ck rise
DRAW_SALT = "lerka-quad mismatch"
BUS = [f"c{i}" for i in range(8)] + [f"f{i}" for i in range(6)]
LOG_LOCK = threading.Lock()


class NetlistError(Exception):
    """A netlist the per-instance copy cannot read."""


class BenchError(Exception):
    """A run that gives no figure."""


def log(text):
    with LOG_LOCK:
        print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- netlist (tested)

def logical_lines(text):
    """The lines of a SPICE text with '+' continuations joined and comments and blanks dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_subckts(text):
    """{name: {"ports": [...], "params": {name: text}, "lines": [logical lines]}} of every
    .subckt in text, names in lower case; a nested or unclosed .subckt raises."""
    subs, cur = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise NetlistError(f".subckt {words[1] if len(words) > 1 else ''} inside .subckt {cur}")
            if len(words) < 2:
                raise NetlistError("a .subckt without a name")
            cur = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[2:] if "=" in w)
            subs[cur] = {"ports": ports, "params": params, "lines": []}
        elif key == ".ends":
            if cur is None:
                raise NetlistError(".ends without .subckt")
            cur = None
        elif cur is not None:
            subs[cur]["lines"].append(line)
    if cur is not None:
        raise NetlistError(f".subckt {cur} is not closed")
    return subs


def draw(seed, path, sigma):
    """The threshold offset (V) of the device at hierarchical path (lower case, dot-separated)
    for a seed: sigma times a standard normal number from a hash of the seed and the path, so
    that it depends on nothing else (not on the deck, nor on the order of its lines)."""
    if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma >= 0):
        raise NetlistError(f"sigma {sigma!r} is not a non-negative number")
    if not isinstance(path, str) or not path or path != path.strip().lower() or " " in path:
        raise NetlistError(f"device path {path!r} is not a lower-case name")
    digest = hashlib.sha256(f"{DRAW_SALT}|{seed}|{path}".encode()).digest()
    u = (int.from_bytes(digest[:8], "big") + 0.5) / 2.0 ** 64
    return sigma * NormalDist().inv_cdf(u)


def _value(text, env):
    """A parameter's value: a number, or {name} of a parameter in env."""
    text = text.strip()
    m = re.fullmatch(r"\{\s*([a-z_]\w*)\s*\}", text)
    if m:
        if m[1] not in env:
            raise NetlistError(f"parameter {m[1]} has no value here")
        return _value(env[m[1]], env)
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"cannot read the value {text!r}") from None


class Copier:
    """Per-instance copies of subcircuits with a threshold offset on every OSDI device (a line
    that starts with N): copy(name, path) writes one .subckt for the instance at path (its
    children copied under path.child) and returns the copy's name. One instance takes one
    offset of sigma whatever its nfin and m; instances on the same four nets (drain and source
    either way round) share one offset, drawn at the least of their names. seed None writes
    delvtrand=0 on every device: the same deck without mismatch."""

    def __init__(self, subckts, seed, sigma, tag):
        self.subs, self.seed, self.sigma, self.tag = subckts, seed, sigma, tag
        self.texts, self.names, self.offsets = [], {}, {}

    def copy(self, name, path, params=None):
        """The copy of .subckt name for the instance at path ("" for a top whose children's
        paths start at their own names, as inside lq_core)."""
        name, path = name.lower(), path.lower()
        if name not in self.subs:
            raise NetlistError(f"no .subckt {name}")
        if path in self.names:
            raise NetlistError(f"path {path} copied twice")
        sub = self.subs[name]
        env = dict(sub["params"])
        env.update(params or {})
        new = f"{name}__{self.tag}_{len(self.names)}"
        self.names[path] = new
        parallel = {}
        for line in sub["lines"]:
            words = line.split()
            if words[0].lower().startswith("n"):
                nets = [w.lower() for w in words[1:5]]
                if len(nets) < 4 or any("=" in w for w in nets):
                    raise NetlistError(f"{path}.{words[0].lower()}: fewer than four nets")
                key = (frozenset(nets[0::2]), nets[1], nets[3])
                parallel[key] = min(parallel.get(key, words[0].lower()), words[0].lower())
        body = []
        for line in sub["lines"]:
            words = line.split()
            first = words[0].lower()
            if first.startswith("n"):
                if any(w.lower().startswith("delvtrand=") for w in words):
                    raise NetlistError(f"{path}.{first} already has a delvtrand")
                if not path:
                    raise NetlistError(f"a device ({first}) in a top copied without a path")
                for w in words[5:]:
                    if w.lower().startswith("m=") and not _value(w.split("=", 1)[1].lower(), env) >= 1:
                        raise NetlistError(f"{path}.{first}: multiplier {w}")
                nets = [w.lower() for w in words[1:5]]
                drawn_at = f"{path}.{parallel[(frozenset(nets[0::2]), nets[1], nets[3])]}"
                dev = f"{path}.{first}"
                off = 0.0 if self.seed is None else draw(self.seed, drawn_at, self.sigma)
                self.offsets[dev] = off
                body.append(f"{line} delvtrand={off:.6e}")
            elif first.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                if not plain:
                    raise NetlistError(f"{path}.{first}: no subcircuit name")
                child = plain[-1].lower()
                if child not in self.subs:
                    raise NetlistError(f"{path}.{first}: no .subckt {child}")
                given = [w for w in words[1:] if "=" in w]
                kids = {}
                for w in given:
                    k, v = w.lower().split("=", 1)
                    m = re.fullmatch(r"\{\s*(\w+)\s*\}", v)
                    kids[k] = env[m[1]] if m and m[1] in env else v
                nodes = plain[:-1]
                if len(nodes) != len(self.subs[child]["ports"]):
                    raise NetlistError(f"{path}.{first}: {len(nodes)} nodes for {child}'s "
                                       f"{len(self.subs[child]['ports'])} ports")
                sub_new = self.copy(child, f"{path}.{first}" if path else first, kids)
                body.append(" ".join([words[0]] + nodes + [sub_new] + given))
            else:
                body.append(line)
        head = " ".join([".subckt", new] + sub["ports"] + [f"{k}={v}" for k, v in sub["params"].items()])
        self.texts.append(f"* {name} at {path}, seed {self.seed}\n{head}\n" + "\n".join(body) + f"\n.ends {new}\n")
        return new

    def text(self):
        return "\n".join(self.texts)


# ---------------------------------------------------------------- codes (tested)

def code_bits(code):
    """The 14 bus levels (c0..c7, f0..f5) of code (C, f): coarse as a thermometer, c7 clear."""
    c, f = code
    if not (0 <= c <= 7 and 0 <= f <= 63) or int(c) != c or int(f) != f:
        raise MeasureError(f"{code!r} is not a code")
    return tuple(((1 << c) - 1 >> i) & 1 for i in range(8)) + tuple((f >> i) & 1 for i in range(6))


# the measurement code, which the latches preset to: every coarse bit set, c7 too, fine 0
MEASUREMENT_BITS = (1,) * 8 + (0,) * 6


def code_at(pos, base):
    """The code the tracker holds at fine position pos counted from (base, f 0): within base
    while 0 <= pos <= 63, else one coarse code on (C+1, pos - K) or (C-1, pos + K) as its
    hand-overs make them; further raises."""
    pos = int(pos)
    if 0 <= pos <= 63:
        return (base, pos)
    if 63 < pos <= 63 + K_FINE and base < 7:
        return (base + 1, pos - K_FINE)
    if -K_FINE <= pos < 0 and base > 0:
        return (base - 1, pos + K_FINE)
    raise MeasureError(f"position {pos} from C{base} lies beyond one hand-over")


# ---------------------------------------------------------------- measurements (tested)

def first_after(edges, t, within):
    """The first of edges after t, which must come within `within` of t."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > t]
    if len(later) == 0 or later[0] - t > within:
        raise MeasureError(f"no edge within {within * 1e12:.1f} ps after {t * 1e9:.4f} ns")
    return float(later[0])


def nearest(edges, t, within):
    """The edge nearest t, which must lie within `within` of it."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError(f"no edge near {t * 1e9:.4f} ns")
    k = int(np.argmin(np.abs(edges - t)))
    if abs(edges[k] - t) > within:
        raise MeasureError(f"no edge within {within * 1e12:.1f} ps of {t * 1e9:.4f} ns")
    return float(edges[k])


def duty_pct(rise, fall, period):
    """Duty (%) of a pulse that rises at rise and falls at fall, in a period."""
    if not (np.isfinite(rise) and np.isfinite(fall) and period > 0) or not 0 < fall - rise < period:
        raise MeasureError(f"no pulse from {rise!r} to {fall!r} within a period of {period!r}")
    return 100.0 * (fall - rise) / period


def threshold(errors, decisions):
    """The detector's flip from (error, decision) pairs, decision 1 for an error below it: the
    middle of the span of splits between the errors that misread the fewest pairs (near the
    flip the decisions may alternate). Returns (flip, the error just below that span, the error
    just above it, pairs misread); every decision alike, or fewer than two errors, raises."""
    e = np.asarray(errors, dtype=float)
    d = np.asarray(decisions)
    if e.ndim != 1 or e.shape != d.shape or len(e) < 2:
        raise MeasureError("a flip needs two or more errors with one decision each")
    if not np.all(np.isfinite(e)) or np.any((d != 0) & (d != 1)):
        raise MeasureError("an error is not a number or a decision is not 0 or 1")
    if np.all(d == 1) or np.all(d == 0):
        raise MeasureError(f"every decision reads {int(d[0])} from {e.min():.3g} to {e.max():.3g}: no flip")
    xs = np.unique(e)
    cuts = (xs[:-1] + xs[1:]) / 2
    wrong = np.array([np.sum((e < c) & (d == 0)) + np.sum((e > c) & (d == 1)) for c in cuts])
    best = np.flatnonzero(wrong == wrong.min())
    below, above = float(xs[best[0]]), float(xs[best[-1] + 1])
    return (below + above) / 2, below, above, int(wrong.min())


def crossing_position(positions, values, level):
    """The position (continuous) where values, increasing with position and linear between
    points, reach level; outside the points raises."""
    p = np.asarray(positions, dtype=float)
    v = np.asarray(values, dtype=float)
    if p.ndim != 1 or p.shape != v.shape or len(p) < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("a crossing needs two or more points")
    order = np.argsort(p)
    p, v = p[order], v[order]
    if np.any(np.diff(p) <= 0) or np.any(np.diff(v) <= 0):
        raise MeasureError("the values do not rise with the position")
    if not v[0] <= level <= v[-1]:
        raise MeasureError(f"level {level:.3f} outside {v[0]:.3f} to {v[-1]:.3f}")
    return float(np.interp(level, v, p))


def flip_pair(position):
    """The two adjacent codes the loop dithers between when its flip lies at a (continuous)
    position: the one below and the one above."""
    if not np.isfinite(position):
        raise MeasureError("no flip position")
    lo = int(math.floor(position))
    return lo, lo + 1


def worst_abs(named):
    """(name, value) of the value of greatest magnitude in {name: value}; the first on a tie."""
    if not named:
        raise MeasureError("nothing to take the worst of")
    best = None
    for name, value in named.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{name}: {value!r} is not a number")
        if best is None or abs(value) > abs(best[1]):
            best = (name, float(value))
    return best


def extreme(named, largest):
    """(name, value) of the largest (or least) value in {name: value}; the first on a tie."""
    if not named:
        raise MeasureError("nothing to take the extreme of")
    best = None
    for name, value in named.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{name}: {value!r} is not a number")
        if best is None or (value > best[1] if largest else value < best[1]):
            best = (name, float(value))
    return best


def anchored(core, scan, pos):
    """A figure at code position pos: the core's value at the nearer of its codes plus the
    scan's change from that code to pos. core {pos: value} (lo and hi), scan {pos: value}."""
    if len(core) != 2:
        raise MeasureError("the core gives two codes")
    lo, hi = sorted(core)
    anchor = lo if pos <= lo else hi
    for p in (anchor, pos):
        if p not in scan:
            raise MeasureError(f"position {p} was not scanned")
    return core[anchor] + scan[pos] - scan[anchor]


def quarter_terms(systematic, code_shift, d_masters_sum, d_pd, d_skew_mpd, d_slave, d_buffers,
                  d_skew_so, dither, figure):
    """The quarter error's terms (ps) for one seed, edge and ld state, and what the figure has
    beyond their sum (nothing, but for rounding). systematic: the nominal quarter error at the
    nominal flip; code_shift: the nominal quarter error's change from the nominal flip to the
    mismatched one, which the masters' summed change (minus), the detector's flip change and
    the ck_pd less ck_m skew's change caused together and share in proportion; d_slave,
    d_buffers (out90's output buffer less out0's) and d_skew_so (ck_s less ck_o) add directly;
    dither: the figure at the code the loop holds less that at the continuous flip. The
    replica skew term holds both skews. Returns (terms, residual)."""
    values = {"systematic": systematic, "code_shift": code_shift, "masters": d_masters_sum,
              "detector": d_pd, "skew_mpd": d_skew_mpd, "slave": d_slave, "buffers": d_buffers,
              "skew_so": d_skew_so, "dither": dither, "figure": figure}
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"term {name} is {value!r}")
    level = d_pd + d_skew_mpd - d_masters_sum
    share = (lambda x: code_shift * x / level) if abs(level) > 1e-9 else (lambda x: 0.0)
    terms = {"systematic": systematic, "slave": d_slave, "masters": share(-d_masters_sum),
             "detector": share(d_pd), "buffers": d_buffers,
             "replica_skew": d_skew_so + share(d_skew_mpd), "dither": dither}
    return terms, figure - sum(terms.values())


def largest_term(terms):
    """(name, value) of the term of greatest magnitude other than the systematic one."""
    return worst_abs({k: v for k, v in terms.items() if k != "systematic"})


def duty_spread(named):
    """(least, greatest) of {name: duty %} as ((name, value), (name, value))."""
    return extreme(named, False), extreme(named, True)


# The quarter error's sigma holds the terms that device offsets cause. Dither is left out: it is
# the loop's quantisation between two fine codes, bounded by a fine step and budgeted on its
# own, and over the seeds it only samples where each flip falls between codes.
SIGMA_TERMS = ("slave", "masters", "detector", "buffers", "replica_skew")


def spread(values, name):
    """The standard deviation (ddof 1) of values over the seeds; fewer than two values or one
    that is no number raises."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 2:
        raise MeasureError(f"{name}: a spread needs two seeds or more, got {v.size}")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{name}: a value is not a number ({list(values)})")
    return float(np.std(v, ddof=1))


def quarter_sigma(terms_by_seed):
    """(sigma ps, {term: spread ps}): the root sum of squares of the mismatch terms' spreads
    over the seeds, from {seed: {term: ps}}."""
    spreads = {t: spread([terms[t] for terms in terms_by_seed.values()], f"term {t}") for t in SIGMA_TERMS}
    return math.sqrt(sum(v * v for v in spreads.values())), spreads


def quarter_three_sigma(systematic, sigma):
    """The quarter error's statistical figure (ps): the systematic term's magnitude plus three
    sigma."""
    if not (np.isfinite(systematic) and np.isfinite(sigma) and sigma >= 0):
        raise MeasureError(f"systematic {systematic!r} and sigma {sigma!r} give no figure")
    return abs(systematic) + 3 * sigma


def duty_three_sigma(nominal, by_seed):
    """((name, least), (name, greatest)) over each output at each frequency (name): the nominal
    duty's least less three spreads of the duty over the seeds, and its greatest plus three.
    nominal {name: (least %, greatest %)}, by_seed {name: [each seed's duty %]}."""
    if not nominal or set(nominal) != set(by_seed):
        raise MeasureError("the nominal duties and the seeds' duties name other outputs")
    low, high = {}, {}
    for name, (least, greatest) in nominal.items():
        sigma = spread(by_seed[name], f"duty of {name}")
        low[name] = least - 3 * sigma
        high[name] = greatest + 3 * sigma
    return extreme(low, False), extreme(high, True)


# ---------------------------------------------------------------- sources (tested)

def reference(periods, t0, highs=None):
    """A PWL reference of 15 ps edges: one rise a period, high for half of it or for highs[i].
    periods is the list of each period's length; returns (source text, rise times, fall times).
    Edge times are the ramps' middles."""
    highs = [per / 2 for per in periods] if highs is None else list(highs)
    if t0 <= 0 or not periods or len(highs) != len(periods) \
            or any(not (h > EDGE and p - h > EDGE) for p, h in zip(periods, highs)):
        raise MeasureError("a reference needs a start after 0 and high and low times longer than an edge")
    pts, rises, falls, t = ["0 0"], [], [], t0
    for per, high in zip(periods, highs):
        pts.append(f"{t * 1e12:.4f}p 0 {(t + EDGE) * 1e12:.4f}p {{vdd}} "
                   f"{(t + high) * 1e12:.4f}p {{vdd}} {(t + high + EDGE) * 1e12:.4f}p 0")
        rises.append(t + EDGE / 2)
        falls.append(t + high + EDGE / 2)
        t += per
    body = "\n".join("+ " + " ".join(pts[i:i + 3]) for i in range(0, len(pts), 3))
    return f"Vck src 0 pwl(\n{body} )", np.array(rises), np.array(falls)


def bus_pwl(schedule, ramp=20e-12):
    """Bench sources for the code bus c0..c7 f0..f5: schedule [(t, code)], the first at t = 0;
    each change ramps over `ramp` from its time."""
    if not schedule or schedule[0][0] != 0:
        raise MeasureError("a bus schedule starts at t = 0")
    if any(b[0] <= a[0] + ramp for a, b in zip(schedule[:-1], schedule[1:])):
        raise MeasureError("bus changes closer than their ramp")
    levels = [MEASUREMENT_BITS if code == "measure" else code_bits(code) for _, code in schedule]
    lines = []
    for i, name in enumerate(BUS):
        pts = [f"0 {{{levels[0][i]}*vdd}}"]
        for k in range(1, len(schedule)):
            if levels[k][i] != levels[k - 1][i]:
                at = schedule[k][0]
                pts.append(f"{at * 1e12:.4f}p {{{levels[k - 1][i]}*vdd}} {(at + ramp) * 1e12:.4f}p {{{levels[k][i]}*vdd}}")
        if len(pts) == 1:
            lines.append(f"V{name} {name} 0 {{{levels[0][i]}*vdd}}")
        else:
            lines.append(f"V{name} {name} 0 pwl({' '.join(pts)})")
    return "\n".join(lines)


def scan_plan(slots_, per_code):
    """The output path's code steps (table and scan): one settling period at the first slot,
    then per_code periods for each slot (fin, code), then one more period. The bus moves to a
    slot's code in the middle of the input's low phase in the period before the slot, when the
    slave's latch window (in and out high) is shut, so the code lands as the slot's first rise
    leaves the slave. Slot k is timed on its first period's next rise (one period a code: that
    rise only), and with two periods a code on that rise, its fall and the next rise (the low
    time). Returns (periods, bus schedule [(t from t0, code)], [period index of each slot's
    timed rise])."""
    if per_code not in (1, 2) or not slots_:
        raise MeasureError("one or two periods a code, and at least one code")
    periods, schedule, timed = [1 / slots_[0][0]], [(0.0, slots_[0][1])], []
    for k, (fin, code) in enumerate(slots_):
        if k > 0:
            schedule.append((sum(periods[:-1]) + 0.75 * periods[-1], code))
        timed.append(len(periods) + 1)
        periods += [1 / fin] * per_code
    periods.append(1 / slots_[-1][0])
    return periods, schedule, timed


# ---------------------------------------------------------------- decks

LOADS = """* ---- bench-side loads of blocks left out (nominal, bench parts)
.subckt mm_gate in vdd vss nfin=1
Np y in vdd vdd pmos_rvt l=20n nfin={nfin}
Nn y in vss vss nmos_rvt l=20n nfin={nfin}
Cy y 0 {cwire}
.ends
"""


def deck_text(title, params, body, stop, probes, out):
    """A whole deck: the corner's header, the cells, the bench's copies, the circuit, a
    transient from uic and the waves written."""
    return f"""* {title}
.include header.spice
.include cells.spice
{params}
{LOADS}
{body}
.options method=trap klu
.tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
meas tran t_end_check find v(ck_pad) at={stop - 2e-12:.6e}
wrdata {out} {" ".join(f"v({p})" for p in probes)}
.endc
.end
"""


OUTPATH_NODES = ["ck_pad", "ck_s", "s1", "ck_o", "out0", "out90"]
OUTPATH_PROBES = OUTPATH_NODES + [f"xs1.{b}" for b in [f"cq{i}" for i in range(7)] + [f"fq{i}" for i in range(6)]]


def scan_deck(slots_, per_code, title, copier, t0=60e-12):
    """The output path through the slots' codes, every block the copier's (a seed's, or the
    nominal copies): the input buffer, the slave, both output buffers into 10 fF and the core's
    loads, driven as in place; the first master's and the detector's inputs as the same loads.
    Returns (deck, periods, timed, rises, falls)."""
    n = {path: copier.copy(cell, path) for path, cell in OUTPUT_BLOCKS}
    periods, schedule, timed = scan_plan(slots_, per_code)
    ref, rises, falls = reference(periods, t0)
    schedule = [(0.0, schedule[0][1])] + [(t0 + t, code) for t, code in schedule[1:]]
    stop = rises[-1] + 0.6 * periods[-1] + 20e-12
    bus = " ".join(BUS)
    body = source_head(copier, ref, schedule, div=False) + f"""XIN ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss {n['xin']}
XS1 ck_s s1 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 {bus} ld rst_n vdd vss {n['xs1']}
XTDS ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 vdd vss {n['xtds']}
XO0 ck_o oe out0 vdd vss {n['xo0']}
XO90 s1 oe out90 vdd vss {n['xo90']}
* a TDC sampler's off-state load on the slave output and the replica clocks, as in place
XTU5 s1 vdd vss lqt_dummy
XTU6 ck_m vdd vss lqt_dummy
XTU7 ck_s vdd vss lqt_dummy
XTU8 ck_pd vdd vss lqt_dummy
XTU9 ck_o vdd vss lqt_dummy
Cl0 out0 0 10f
Cl90 out90 0 10f
XL5 s1 vdd vss {n['xl5']}
XL6 ck_pd vdd vss {n['xl6']}
XL7 ck_o vdd vss {n['xl7']}
XL8 ck_m vdd vss {n['xl8']}
XL9 ck_s vdd vss {n['xl9']}
XL10 ck_pd vdd vss {n['xl10']}
XL11 ck_o vdd vss {n['xl11']}
* the first master's and the detector's clock inputs; ck_x's blocks (bench parts)
XM1 ck_m vdd vss lq_segin
XPD ck_pd vdd vss lq_stdin
{CKX_LOADS}Cs1 s1 0 {{cwire}}
{REPLICA_WIRES}"""
    return deck_text(title, "", body, stop, OUTPATH_PROBES, "scan.txt"), periods, timed, rises, falls


# the line deck and the output path's scan: each block with the core's instance name and the
# seed's copy, the other part's inputs as the same loads
LINE_BLOCKS = ([("xin", "lq_inbuf")] + [(f"xm{i}", "lq_seg") for i in range(1, 5)] + [("xpd", "lq_bbpd")]
               + [(f"xl{i}", "lq_stdin") for i in (1, 2, 3, 6, 7)] + [(f"xl{i}", "lq_segin") for i in (4, 8, 9, 10, 11)])
OUTPUT_BLOCKS = ([("xin", "lq_inbuf"), ("xs1", "lq_seg"), ("xo0", "lq_obuf"), ("xo90", "lq_obuf"),
                  ("xtds", "lq_tdcdummy")] + [(f"xl{i}", "lq_stdin") for i in (6, 7)]
                 + [(f"xl{i}", "lq_segin") for i in (5, 8, 9, 10, 11)])
BLOCKS = sorted(set(LINE_BLOCKS) | set(OUTPUT_BLOCKS))
LINE_NODES = ["ck_pad", "ck_m", "ck_pd", "m1", "m2", "m3", "m4"]
LINE_STORED = [f"xm{j}.{b}" for j in range(1, 5) for b in [f"cq{i}" for i in range(7)] + [f"fq{i}" for i in range(6)]]
LINE_PROBES = LINE_NODES + LINE_STORED


def line_plan(code_a, code_b, settle=0):
    """The line deck's reference and bus: code A at 3.6 GHz, then code B at 4.4 GHz, each after
    `settle` whole periods of its own. The bus moves to B in the first master's latch window
    behind A's timed rise, so every master loads B behind that rise, each in its own window (its
    output's rise to its input's fall). B shortens the masters ahead of a master while A's fall
    passes them, so with A's fall half a period after its rise the fourth master's window was
    15.6 ps at tt and a fine bit did not land (seed 21). A's timed rise therefore stays high for
    A_HIGH of its period (some 100 ps of window for every master, more than the quarter period
    the loop gives) and is followed by half a 4.4 GHz period low, so B's timed rise sees the
    4.4 GHz low time. The first rise comes 0.6 of a 3.6 GHz period after the start: from the zero
    start every segment's output pulses high for some 200 ps, and with the bus moving during that
    pulse at ff the fourth master took B before its A rise (line_figures checks every master's
    stored code). The bus holds the measurement code through the preset and moves to A at
    PRESET_END, while the preset word's wide window is still open; with A on the bus from the
    start the preset fought the window's load. Returns (periods, high times, schedule, t0,
    indices of A's and B's timed rises)."""
    if settle not in range(LINE_SETTLE_MAX + 1):
        raise MeasureError(f"settle {settle!r}: 0 to {LINE_SETTLE_MAX} periods")
    ta, tb = 1 / 3.6e9, 1 / 4.4e9
    t0 = 0.6 * ta
    periods = [ta] * settle + [A_HIGH * ta + tb / 2] + [tb] * (settle + 2)
    highs = [ta / 2] * settle + [A_HIGH * ta] + [tb / 2] * (settle + 2)
    move = t0 + settle * ta + 0.45 * ta
    return periods, highs, [(0.0, "measure"), (PRESET_END, code_a), (move, code_b)], t0, (settle, 2 * settle + 1)


A_HIGH = 0.75              # share of a 3.6 GHz period A's timed rise stays high (line_plan)
LINE_SETTLE_MAX = 2        # whole periods a code the line deck may take before its timed rise
PRESET_END = 60e-12


CKX_LOADS = """XCX1 ck_x vdd vss lq_stdin
XCX2 ck_x vdd vss lq_stdin
XCX3 ck_x vdd vss mm_gate nfin=4
"""

REPLICA_WIRES = """Cckm ck_m 0 {cwire}
Cckpd ck_pd 0 {cwire}
Ccks ck_s 0 {cwire}
Ccko ck_o 0 {cwire}
Cckx ck_x 0 {cwire}
"""


def source_head(copier, ref, schedule, div):
    """The copies, the supplies, the reference behind 50 ohm, ld, reset, oe, ck_div held low
    where div, and the bus."""
    held = ", ck_div low" if div else ""
    vdiv = "Vdiv ck_div 0 0\n" if div else ""
    return f"""{copier.text()}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* reference behind 50 ohm, ld high, oe high{held} (bench parts)
{ref}
Rsrc src ck_pad {{50*rmul}}
Cpad ck_pad 0 {{cwire}}
Vld ld 0 {{vdd}}
Vrst rst_n 0 pwl(0 0 20p 0 30p {{vdd}})
Voe oe 0 {{vdd}}
{vdiv}{bus_pwl(schedule)}
"""


def block_head(copier, ref, schedule):
    return (source_head(copier, ref, schedule, div=True)
            + "* ck_x's blocks left out: the divider's and the reference detector's inputs, the TDC's gate\n"
            + CKX_LOADS + REPLICA_WIRES)


def line_deck(copier, code_a, code_b, title, settle=0):
    """The input buffer, the four masters in a chain and the detector on m4 and ck_pd, with the
    seed's copies and the core's loads, driven as in place; the slave's and the output
    buffers' inputs as the same loads. Returns (deck, periods, rises, falls, timed rises)."""
    n = {path: copier.copy(cell, path) for path, cell in LINE_BLOCKS}
    periods, highs, schedule, t0, timed = line_plan(code_a, code_b, settle)
    ref, rises, falls = reference(periods, t0, highs)
    bus = " ".join(BUS)
    taps = [" ".join(f"tp{8 * k + i}" for i in range(1, 9)) for k in range(4)]
    body = block_head(copier, ref, schedule) + f"""XIN ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss {n['xin']}
XM1 ck_m m1 {taps[0]} {bus} ld rst_n vdd vss {n['xm1']}
XM2 m1 m2 {taps[1]} {bus} ld rst_n vdd vss {n['xm2']}
XM3 m2 m3 {taps[2]} {bus} ld rst_n vdd vss {n['xm3']}
XM4 m3 m4 {taps[3]} {bus} ld rst_n vdd vss {n['xm4']}
* the masters' taps: the TDC's off samplers, as the slave's dummy copies them (bench parts)
XT1 {taps[0]} vdd vss lq_tdcdummy
XT2 {taps[1]} vdd vss lq_tdcdummy
XT3 {taps[2]} vdd vss lq_tdcdummy
XT4 {taps[3]} vdd vss lq_tdcdummy
* the masters' outputs and the replica clocks carry a sampler's load too
XTM1 m1 vdd vss lqt_dummy
XTM2 m2 vdd vss lqt_dummy
XTM3 m3 vdd vss lqt_dummy
XTU4 m4 vdd vss lqt_dummy
XTU6 ck_m vdd vss lqt_dummy
XTU7 ck_s vdd vss lqt_dummy
XTU8 ck_pd vdd vss lqt_dummy
XTU9 ck_o vdd vss lqt_dummy
XPD m4 ck_pd ck_div bb_q vdd vss {n['xpd']}
XL1 m1 vdd vss {n['xl1']}
XL2 m2 vdd vss {n['xl2']}
XL3 m3 vdd vss {n['xl3']}
XL4 m4 vdd vss {n['xl4']}
XL6 ck_pd vdd vss {n['xl6']}
XL7 ck_o vdd vss {n['xl7']}
XL8 ck_m vdd vss {n['xl8']}
XL9 ck_s vdd vss {n['xl9']}
XL10 ck_pd vdd vss {n['xl10']}
XL11 ck_o vdd vss {n['xl11']}
* the slave's and out0's buffer's inputs (bench parts)
XS1 ck_s vdd vss lq_segin
XO0 ck_o vdd vss lq_stdin
Cm1 m1 0 {{cwire}}
Cm2 m2 0 {{cwire}}
Cm3 m3 0 {{cwire}}
Cm4 m4 0 {{cwire}}
Cq bb_q 0 {{0.5f*cmul+cwire}}
"""
    # the last timed edge: B's m4, about a period after its ck_m
    stop = rises[timed[1]] + 1.3 * periods[timed[1]]
    return deck_text(title, "", body, stop, LINE_PROBES, "line.txt"), periods, rises, falls, timed


def pd_plan(offsets, fin=PD_FIN):
    """The detector sweep's cycles: two at the first offset, then each offset once; each is
    the d source's delay (ps) after the clock source's rise."""
    if len(offsets) < 4:
        raise MeasureError("a sweep needs four offsets or more")
    return [offsets[0]] * 2 + list(offsets)


def sweep_offsets(centre, half, step, back=True):
    """Offsets from centre + half down to centre - half, and with back up again (ps)."""
    if not (half > 0 and step > 0):
        raise MeasureError("a sweep needs a half range and a step")
    n = int(round(half / step))
    down = [round(centre + half - k * step, 6) for k in range(2 * n + 1)]
    return down + down[::-1][1:] if back else down


def wider_sweep(got):
    """Half width (ps) of a seed's second detector sweep, or None when its flip lies inside the
    first: twice as wide for a flip at the sweep's end, PD_SEED_WIDE times for none at all."""
    if got["flip_ps"] is None:
        return PD_SEED_WIDE * PD_SEED_HALF
    if not got["swept"][0] < got["flip_ps"] - got["error_less_offset_ps"] < got["swept"][1]:
        return 2 * PD_SEED_HALF
    return None


def pd_deck(copier, offsets, title, fin=PD_FIN):
    """The detector (the seed's copy) between nominal drivers shaped as in place: ck from the
    input buffer's four stages with the core's loads, d from a segment's return gate (three p
    fins) and output stage (four p fins, two n fins) with the fourth master's loads. The d
    source's fall (three inversions to m4's rise) trails the clock source's rise (four to
    ck_pd's) by the cycle's offset plus PD_LEAD_PS; the error itself is measured."""
    name = copier.copy("lq_bbpd", "xpd")
    per = 1 / fin
    shifts = pd_plan(offsets, fin)
    t0 = 0.4 * per
    pa, pb = ["0 0"], ["0 {vdd}"]
    for k, s in enumerate(shifts):
        r = t0 + k * per
        pa.append(f"{r * 1e12:.4f}p 0 {(r + EDGE) * 1e12:.4f}p {{vdd}} {(r + per / 2) * 1e12:.4f}p {{vdd}} "
                  f"{(r + per / 2 + EDGE) * 1e12:.4f}p 0")
        lead = s + PD_LEAD_PS
        if abs(lead) < 0.5:
            lead += 1.0 if lead >= 0 else -1.0   # edges at one instant stall ngspice's step
        rd = r + lead * 1e-12
        pb.append(f"{rd * 1e12:.4f}p {{vdd}} {(rd + EDGE) * 1e12:.4f}p 0 {(rd + per / 2) * 1e12:.4f}p 0 "
                  f"{(rd + per / 2 + EDGE) * 1e12:.4f}p {{vdd}}")
    stop = t0 + len(shifts) * per + READ_AT * per + 10e-12
    wave = lambda pts: "\n".join("+ " + " ".join(pts[i:i + 3]) for i in range(0, len(pts), 3))
    body = f"""{copier.text()}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* two references behind 50 ohm (bench parts)
Vcka srca 0 pwl(
{wave(pa)} )
Rsa srca pa {{50*rmul}}
Vckb srcb 0 pwl(
{wave(pb)} )
Rsb srcb pb {{50*rmul}}
* ck_pd: the input buffer's four stages (2, 4, 10 n and 11 p, 2 fins), the other four final
* stages' gates, and the core's loads on ck_pd
Nia0p a1 pa vdd vdd pmos_rvt l=20n nfin=2
Nia0n a1 pa vss vss nmos_rvt l=20n nfin=2
Nia1p a2 a1 vdd vdd pmos_rvt l=20n nfin=4
Nia1n a2 a1 vss vss nmos_rvt l=20n nfin=4
Nia3p a3 a2 vdd vdd pmos_rvt l=20n nfin=11
Nia3n a3 a2 vss vss nmos_rvt l=20n nfin=10
Nipdp ck_pd a3 vdd vdd pmos_rvt l=20n nfin=2
Nipdn ck_pd a3 vss vss nmos_rvt l=20n nfin=2
XLA3 a3 vdd vss mm_gate nfin=2
XLA4 a3 vdd vss mm_gate nfin=2
XLA5 a3 vdd vss mm_gate nfin=2
XLA6 a3 vdd vss mm_gate nfin=2
XL6 ck_pd vdd vss lq_stdin
XL10 ck_pd vdd vss lq_segin
Ca1 a1 0 {{cwire}}
Ca2 a2 0 {{cwire}}
Ca3 a3 0 {{cwire}}
Cpa ck_pad 0 {{cwire}}
* m4: a segment's return gate and output stage, the window gate's and the core's loads
Nib1p b1 pb vdd vdd pmos_rvt l=20n nfin=2
Nib1n b1 pb vss vss nmos_rvt l=20n nfin=2
Nr1p r1 b1 vdd vdd pmos_rvt l=20n nfin=3
Nr1n r1 b1 rx vss nmos_rvt l=20n nfin=2
Nr1m rx vdd vss vss nmos_rvt l=20n nfin=2
Nop ck_m4 r1 vdd vdd pmos_rvt l=20n nfin=4
Non ck_m4 r1 vss vss nmos_rvt l=20n nfin=2
XW ck_m4 vdd vss mm_gate nfin=3
XL4 ck_m4 vdd vss lq_segin
Vdiv ck_div 0 0
XPD ck_m4 ck_pd ck_div bb_q vdd vss {name}
Cb1 b1 0 {{cwire}}
Cr1 r1 0 {{cwire}}
Crx rx 0 {{cwire}}
Cm4 ck_m4 0 {{cwire}}
Cckpd ck_pd 0 {{cwire}}
Cq bb_q 0 {{0.5f*cmul+cwire}}
"""
    # ck_pad is a name deck_text's end check reads
    body = body.replace("Rsa srca pa", "Rsa srca ck_pad").replace("a1 pa vdd", "a1 ck_pad vdd").replace("a1 pa vss", "a1 ck_pad vss")
    return deck_text(title, "", body, stop, ["ck_pad", "ck_pd", "ck_m4", "xpd.sb"], "pd.txt"), shifts


# ---------------------------------------------------------------- runs

END_CHECK = re.compile(r"^\s*t_end_check\s*=\s*[-+0-9.eE]+", re.M)
FAILED_MEAS = re.compile(r"^\s*(\w+)\s*=\s*failed", re.I | re.M)


def check_log(text, finished=True):
    """Raise BenchError unless an ngspice log shows a good transient, its end check and no
    failed measure."""
    try:
        measure.check_ngspice_log(text, finished)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    failed = FAILED_MEAS.findall(text)
    if failed:
        raise BenchError("measure failed: " + ", ".join(failed[:5]))
    if not END_CHECK.search(text):
        raise BenchError("the run shows no t_end_check value (it ended early)")


class Runner:
    """Runs decks in one folder with the corner's header and cells, each ngspice run in one of
    the machine's slots."""

    def __init__(self, folder, env, header, cells):
        self.folder, self.env = Path(folder), env
        self.cpu_runs = {}
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "header.spice").write_text(header)
        (self.folder / "cells.spice").write_text(cells)

    def sub(self, name):
        sub = self.folder / name
        sub.mkdir(parents=True, exist_ok=True)
        for part in ("header.spice", "cells.spice"):
            (sub / part).write_text((self.folder / part).read_text())
        return sub

    def batch(self, name, text):
        """Run one deck in its own subfolder; returns the subfolder."""
        sub = self.sub(name)
        (sub / "deck.sp").write_text(text)
        begun = time.time()
        with slots.Slot():
            with open(sub / "run.log", "w") as out:
                proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=sub, env=self.env,
                                        stdout=out, stderr=subprocess.STDOUT)
                code = self.reap(name, proc)
        log_text = (sub / "run.log").read_text()
        if code != 0:
            raise BenchError(f"{name}: ngspice exit code {code} (see {sub}/run.log)")
        try:
            check_log(log_text)
        except BenchError as error:
            raise BenchError(f"{name}: {error} (see {sub}/run.log)") from None
        log(f"# {name}: {time.time() - begun:.0f} s, {self.cpu_runs[name]:.1f} CPU-s")
        return sub

    def reap(self, name, proc):
        """Wait for a child ngspice, keep its CPU seconds (user and system) under name and
        return its exit code."""
        _, status, use = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        with LOG_LOCK:
            self.cpu_runs[name] = use.ru_utime + use.ru_stime
        return proc.returncode


# ---------------------------------------------------------------- analyses (tested)

def edges(w, name, level):
    return {e: measure.crossings(w["time"], w[name], level, e) for e in ("rise", "fall")}


def path_edge(ed, node, t_in, edge, period):
    """The first edge (rise or fall) of node after t_in, within a period."""
    return first_after(ed[node][edge], t_in, period)


def check_slave_code(w, vdd, at, code):
    got = stored_word(w, vdd, at, "xs1")
    if got != tuple(code):
        raise MeasureError(f"the slave stores C{got[0]} f{got[1]} at {at * 1e9:.4f} ns, its slot C{code[0]} f{code[1]}")


def table_delays(w, vdd, periods, timed, rises, codes):
    """The slave's rise delay (ps) at each table slot: ck_s's rise after the timed pad rise,
    s1's rise after it; the slave must store the slot's code (codes) through it."""
    ed = {n: edges(w, n, vdd / 2) for n in ("ck_pad", "ck_s", "s1")}
    out = []
    for i, code in zip(timed, codes):
        per = periods[i]
        pad = nearest(ed["ck_pad"]["rise"], rises[i], 0.25 * per)
        s = first_after(ed["ck_s"]["rise"], pad, per / 2)
        s1 = first_after(ed["s1"]["rise"], s, per / 2)
        for at in (s, s1 - 1e-12):
            check_slave_code(w, vdd, at, code)
        out.append((s1 - s) * 1e12)
    return out


def output_path_edge(ed, pad, edge, per):
    """(ck_s, s1, ck_o, out0, out90) times of one pad edge through the output path."""
    cks = first_after(ed["ck_s"][edge], pad, per / 2)
    s1 = first_after(ed["s1"][edge], cks, per / 2)
    cko = first_after(ed["ck_o"][edge], pad, per / 2)
    o0 = first_after(ed["out0"][edge], cko, per / 2)
    o90 = first_after(ed["out90"][edge], s1, per / 2)
    return cks, s1, cko, o0, o90


def scan_figures(w, vdd, periods, timed, rises, falls, codes):
    """Per slot, from its timed period's rise and fall: the input buffer's delays and the ck_s
    against ck_o skew, the slave's and both output buffers' delays, the quarter error on both
    edges (ps), and the duty of out0 and out90 from their high time (%). The slave must store
    the slot's code (codes) while both edges pass it."""
    ed = {n: edges(w, n, vdd / 2) for n in OUTPATH_NODES}
    out = []
    for i, code in zip(timed, codes):
        per = periods[i]
        fig = {}
        ends = {}
        for edge, at in (("rise", rises[i]), ("fall", falls[i])):
            pad = nearest(ed["ck_pad"][edge], at, 0.25 * per)
            cks, s1, cko, o0, o90 = output_path_edge(ed, pad, edge, per)
            for t_ in (cks, s1 - 1e-12):
                check_slave_code(w, vdd, t_, code)
            fig[f"skew_so_{edge}_ps"] = (cks - cko) * 1e12
            fig[f"inbuf_s_{edge}_ps"] = (cks - pad) * 1e12
            fig[f"inbuf_o_{edge}_ps"] = (cko - pad) * 1e12
            fig[f"slave_{edge}_ps"] = (s1 - cks) * 1e12
            fig[f"obuf0_{edge}_ps"] = (o0 - cko) * 1e12
            fig[f"obuf90_{edge}_ps"] = (o90 - s1) * 1e12
            fig[f"q_{edge}_ps"] = (o90 - o0 - per / 4) * 1e12
            ends[edge] = (o0, o90)
        fig["duty_out0_pct"] = duty_pct(ends["rise"][0], ends["fall"][0], per)
        fig["duty_out90_pct"] = duty_pct(ends["rise"][1], ends["fall"][1], per)
        out.append(fig)
    return out


def stored_word(w, vdd, at, seg):
    """The code (C, f) stored in <seg>'s latches at instant at (w has <seg>.cq0..6, fq0..5); a
    bit between the rails or a coarse word that is no thermometer raises."""
    t = w["time"]
    cb = [int(measure.levels_to_bits(measure.sample(t, w[f"{seg}.cq{i}"], [at]), vdd)[0]) for i in range(7)]
    fb = [int(measure.levels_to_bits(measure.sample(t, w[f"{seg}.fq{i}"], [at]), vdd)[0]) for i in range(6)]
    c = sum(cb)
    if cb != [1] * c + [0] * (7 - c):
        raise MeasureError(f"{seg} stores the coarse word {cb}, no thermometer")
    return c, sum(b << i for i, b in enumerate(fb))


def line_figures(w, vdd, periods, rises, codes, timed=(0, 1)):
    """The line deck's figures at code A (3.6 GHz) and B (4.4 GHz), on the rises timed: each
    master's rise delay and the ck_pd against ck_m skew. Each master must store the timed
    rise's code (codes = (A, B)) from the rise's entry to its exit."""
    ed = {n: edges(w, n, vdd / 2) for n in LINE_NODES}
    out = {}
    for (label, i), code in zip((("a", timed[0]), ("b", timed[1])), codes):
        per = periods[i]
        r = nearest(ed["ck_pad"]["rise"], rises[i], 0.25 * per)
        ckm = first_after(ed["ck_m"]["rise"], r, per / 2)
        line, last = [], ckm
        for k in range(1, 5):
            t = first_after(ed[f"m{k}"]["rise"], last, per / 2)
            for at in (last, t - 1e-12):
                got = stored_word(w, vdd, at, f"xm{k}")
                if got != tuple(code):
                    raise MeasureError(f"master {k} stores C{got[0]} f{got[1]} at {at * 1e9:.4f} ns while rise {i} "
                                       f"passes it, not C{code[0]} f{code[1]}")
            line.append((t - last) * 1e12)
            last = t
        pd_here = first_after(ed["ck_pd"]["rise"], r, per / 2)
        out[label] = {"seg_rise_ps": line, "skew_mpd_ps": (pd_here - ckm) * 1e12}
    return out


def decision(level, vdd):
    """1 or 0 for a level within RAIL of a rail, else None (not resolved)."""
    if not np.isfinite(level):
        raise MeasureError("a decision level is not a number")
    if level >= (1 - RAIL) * vdd:
        return 1
    if level <= RAIL * vdd:
        return 0
    return None


def pd_pairs(w, vdd, shifts, per):
    """(errors ps, decisions, offsets ps, unresolved) of the detector sweep's cycles after the
    first two: each cycle's m4 rise less its ck_pd rise, the sampler's output (sb, 1: d was
    high) READ_AT of a period after that ck_pd rise, and the cycle's swept offset; unresolved reads
    are left out and counted."""
    t = w["time"]
    pd = measure.crossings(t, w["ck_pd"], vdd / 2, "rise")
    m4 = measure.crossings(t, w["ck_m4"], vdd / 2, "rise")
    tp, err = measure.cycle_errors(m4, pd, per)
    if len(tp) < len(shifts):
        raise MeasureError(f"{len(tp)} detector cycles for a sweep of {len(shifts)}")
    tp, err, offs = tp[2:len(shifts)], err[2:len(shifts)], np.asarray(shifts[2:], dtype=float)
    if tp[-1] + READ_AT * per > t[-1]:
        raise MeasureError("the run ends before the last decision")
    levels = measure.sample(t, w["xpd.sb"], tp + READ_AT * per)
    dec = [decision(v, vdd) for v in levels]
    keep = np.array([d is not None for d in dec])
    return (err[keep] * 1e12, np.array([d for d in dec if d is not None]), offs[keep],
            int(np.count_nonzero(~keep)))


# ---------------------------------------------------------------- the core (nominal, pipe mode)

CKDIV_LOAD = "2.3503f"     # the logic's clock input, as in the loop decks (model/bench.py)
STORED = [f"xcore.{seg}.{b}" for seg in ("xm1", "xm4", "xs1")
          for b in [f"cq{i}" for i in range(7)] + [f"fq{i}" for i in range(6)]]
CORE_PROBES = (["ck_pad", "xcore.ck_m", "xcore.ck_pd", "xcore.m4", "xcore.ck_s", "xcore.s1",
                "xcore.ck_o", "out0", "out90", "ck_div", "ld", "xcore.xpd.sb", "bb_q"] + STORED)
CORE_START_CLEAN = 0.45e-9  # the first code's ld-high edges count from here (reset ends at 0.1 ns)
PAUSE_FIRST = 0.8e-9
PAUSE_AFTER_FALL = 2.5      # periods after an ld fall: the first ld-low decision is in
LAST_LOW = 3.6              # periods of the last code's ld-low phase the run keeps
LD_SETTLE = 1.0             # periods after ld moves before a line edge is timed in the new phase
POLL_S = 0.2


def core_deck(fin, code, vdd, stop, core="lq_core", copies=""):
    """The whole core (cells/lq_core.sp, nominal; or a seed's copy of it, core and copies) with
    the bus from DC bench sources that the pipe alters, the reference behind 50 ohm, ck_div
    loaded as by the logic, oe high, tdc_en low."""
    bits = code_bits(code)
    bus = "\n".join(f"V{n} {n} 0 dc {b * vdd:.6g}" for n, b in zip(BUS, bits))
    qs = " ".join(f"q{i}" for i in range(1, 33))
    return f"""* mismatch bench: the nominal core at held codes, {fin / 1e9:.1f} GHz
.include header.spice
.include cells.spice
.param per={1 / fin:.6e}
{copies}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vck src 0 pulse(0 {{vdd}} {{0.1*per}} 15p 15p {{0.5*per-15p}} {{per}})
Rsrc src ck_pad {{50*rmul}}
Vrst rst_n 0 pwl(0 0 90p 0 100p {{vdd}})
Cckdiv ck_div 0 {CKDIV_LOAD}
Vten tdc_en 0 0
Voe oe 0 {{vdd}}
{bus}
* the slave's own bus (cs, fs) on the masters' nets: one held code for all five segments
Xcore ck_pad rst_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5
+ c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 tdc_en oe out0 out90 ck_div ld bb_q ref_lost
+ {qs} vdd vss {core}
Cl0 out0 0 10f
Cl90 out90 0 10f
.options method=trap klu
.tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP} uic
.end
"""


def ld_phases(t, ld, vdd, after=0.2e-9):
    """(falls, rises) of ld after `after`."""
    falls = measure.crossings(t, ld, vdd / 2, "fall")
    rises = measure.crossings(t, ld, vdd / 2, "rise")
    return falls[falls > after], rises[rises > after]


def line_edges(w, vdd, per, t_from, t_to):
    """(ck_pd rise, e ps, sb level READ_AT period later) for each ck_m rise in [t_from, t_to]
    whose m4 rise, and the ck_pd rise nearest it, lie before t_to + per; e is m4 less ck_pd."""
    t = w["time"]
    ckm = measure.crossings(t, w["xcore.ck_m"], vdd / 2, "rise")
    m4 = measure.crossings(t, w["xcore.m4"], vdd / 2, "rise")
    pd = measure.crossings(t, w["xcore.ck_pd"], vdd / 2, "rise")
    out = []
    for r in ckm[(ckm >= t_from) & (ckm <= t_to)]:
        later = m4[(m4 > r + 0.5 * per) & (m4 < r + 1.5 * per)]
        if len(later) != 1:
            continue
        near = pd[np.abs(pd - later[0]) < per / 2]
        if len(near) != 1 or near[0] + READ_AT * per > t[-1]:
            continue
        out.append((float(near[0]), (later[0] - near[0]) * 1e12,
                    float(measure.sample(t, w["xcore.xpd.sb"], [near[0] + READ_AT * per])[0])))
    return out


def first_high_edges(w, vdd, per, fall):
    """The clean line edges of the first code's ld-high phase, which ends at ld's first fall
    (core_figures' window)."""
    return line_edges(w, vdd, per, CORE_START_CLEAN, fall - 2e-12 - per - 10e-12)


def flip_bracket(e_low, theta):
    """(lo, hi): adjacent visited positions whose ld-low line errors lie below and above the
    detector's flip theta, or None. e_low {position: ps}."""
    for p in sorted(e_low):
        if p + 1 in e_low and e_low[p] <= theta <= e_low[p + 1]:
            return p, p + 1
    return None


def span_bracket(e_low, theta, below, above):
    """(lo, hi): the adjacent visited positions that bracket the flip theta (flip_bracket), else
    the adjacent pair whose ld-low errors reach into the flip's span [below, above] (threshold:
    where the decisions alternate, the flip is known only that well), the one whose errors lie
    nearest theta; or None. A seed's code can sit on its own flip: ff seed 3 at 4.4 GHz read
    -1.271 ps at C1 f36 settled (-1.595 on the edge the search stepped on) against a flip of
    -1.280 within -1.595 to -0.965 ps, so C1 f36 and f37 bracket it as well as f35 and f36 do."""
    if not below <= theta <= above:
        raise MeasureError(f"the flip {theta:+.3f} ps lies outside its span {below:+.3f} to {above:+.3f} ps")
    found = flip_bracket(e_low, theta)
    if found is not None:
        return found
    pairs = [(p, p + 1) for p in sorted(e_low) if p + 1 in e_low]
    near = [(max(e_low[a] - theta, theta - e_low[b], 0.0), a, b) for a, b in pairs
            if e_low[a] <= e_low[b] and e_low[a] <= above and e_low[b] >= below]
    if not near:
        return None
    _, a, b = min(near)
    return a, b


def core_next(e_low, theta, slope, decisions):
    """The next code position of the core's search, or None when two adjacent visited codes
    bracket the flip. e_low {position: ld-low line error ps} of the codes visited, theta the
    detector's flip from the edges so far (None while every decision reads alike), slope the
    line's error a code (ps) when fewer than two codes are known, decisions the resolved
    decisions so far (all 1: the line is short, go up). The step follows the line's slope to
    the flip, one to three codes, and never lands on a visited code."""
    if not e_low:
        raise MeasureError("no code visited")
    ps = sorted(e_low)
    if len(ps) >= 2:
        slope = (e_low[ps[-1]] - e_low[ps[0]]) / (ps[-1] - ps[0])
    if not slope > 0:
        raise MeasureError(f"the line's error does not rise with the code ({dict(sorted(e_low.items()))})")
    if theta is None:
        if not decisions or len(set(decisions)) != 1:
            raise MeasureError("no flip and no one-sided decisions to move by")
        if decisions[0] == 1:
            est = ps[-1] + (E_LOW_GUESS_PS - e_low[ps[-1]]) / slope
            return int(min(ps[-1] + 3, max(ps[-1] + 1, math.floor(est))))
        est = ps[0] + (E_LOW_GUESS_PS - e_low[ps[0]]) / slope
        return int(max(ps[0] - 3, min(ps[0] - 1, math.ceil(est))))
    if flip_bracket(e_low, theta) is not None:
        return None
    below = [p for p in ps if e_low[p] <= theta]
    above = [p for p in ps if e_low[p] > theta]
    if below and above:
        lo, hi = max(below), min(above)
        if lo > hi:
            raise MeasureError(f"the line's error is not monotonic ({dict(sorted(e_low.items()))})")
        est = lo + (theta - e_low[lo]) / slope
        return int(min(hi - 1, max(lo + 1, math.floor(est))))
    if below:
        ref = max(below)
        est = ref + (theta - e_low[ref]) / slope
        return int(min(ref + 3, max(ref + 1, math.floor(est))))
    ref = min(above)
    est = ref + (theta - e_low[ref]) / slope
    return int(max(ref - 3, min(ref - 1, math.ceil(est))))


class CoreRun:
    """One frequency's nominal core in ngspice's pipe mode: the code held through a ck_div
    cycle, the decision of its ld-low phase read at a pause before ld rises again, the next
    code set then (it lands at that ld rise), until two adjacent codes read 1 and 0."""

    def __init__(self, runner, label, fin, vdd, start, base, slope, core="lq_core", copies=""):
        self.runner, self.label, self.fin, self.vdd = runner, label, fin, vdd
        self.slope, self.core, self.copies = slope, core, copies
        self.per = 1 / fin
        self.base = base
        self.start = start
        self.pauses = 0
        self.skipped = 0        # ld falls before the first code's counted one (first_high_edges)
        self.cycles = []        # {"pos", "code", "fall"(ld fall), "pause_decision"}

    def send(self, text):
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.label}: ngspice closed its input") from None

    def pause(self, at):
        """Run to `at` and read the waves so far."""
        go = "run" if self.pauses == 0 else "resume"
        pre = "" if self.pauses == 0 else "delete all\n"
        self.send(f"{pre}stop when time > {at * 1e9:.5f}n\n{go}\n"
                  f"wrdata pause.tmp {' '.join(f'v({n})' for n in CORE_PROBES)}\n"
                  "shell mv pause.tmp pause.txt\n")
        self.pauses += 1
        path = self.sub / "pause.txt"
        while not path.exists():
            if self.proc.poll() is not None:
                raise BenchError(f"{self.label}: ngspice ended (exit code {self.proc.returncode}) before a pause")
            time.sleep(POLL_S)
        w = measure.load_wrdata(path, CORE_PROBES)
        path.unlink()
        if w["time"][-1] < at - 1e-12:
            raise BenchError(f"{self.label}: the run stopped at {w['time'][-1] * 1e9:.3f} ns, before {at * 1e9:.3f} ns")
        return w

    def set_code(self, code):
        self.send("".join(f"alter v{n} dc = {b * self.vdd:.6g}\n" for n, b in zip(BUS, code_bits(code))))

    def run(self):
        stop = PAUSE_FIRST + (CORE_MAX_CODES + 1) * 8 * self.per + 1e-9
        self.sub = self.runner.sub(f"core_{self.label}")
        code = code_at(self.start, self.base)
        (self.sub / "deck.sp").write_text(core_deck(self.fin, code, self.vdd, stop, self.core, self.copies))
        begun = time.time()
        with slots.Slot():
            with open(self.sub / "run.log", "w") as out:
                self.proc = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.sub, env=self.runner.env,
                                             text=True, stdin=subprocess.PIPE, stdout=out, stderr=subprocess.STDOUT)
                try:
                    self.send("set wr_singlescale\nset wr_vecnames\nset noaskquit\n")
                    end = self.steer()
                    self.send(f"delete all\nstop when time > {end * 1e9:.5f}n\nresume\n"
                              f"meas tran t_end_check find v(ck_pad) at={(end - 2e-12) * 1e9:.5f}n\n"
                              f"wrdata core.tmp {' '.join(f'v({n})' for n in CORE_PROBES)}\n"
                              "shell mv core.tmp core.txt\nquit\n")
                    self.pauses += 1
                    self.proc.stdin.close()
                    code_ = self.runner.reap(f"core_{self.label}", self.proc)
                finally:
                    if self.proc.poll() is None:
                        self.proc.kill()
                        self.proc.wait()
        if code_ != 0:
            raise BenchError(f"{self.label}: ngspice exit code {code_}")
        text = (self.sub / "run.log").read_text()
        from benches import codestep
        try:
            codestep.check_log(text, self.pauses, finished=False)
        except MeasureError as error:
            raise BenchError(f"{self.label}: {error} (see {self.sub}/run.log)") from None
        log(f"# {self.label}: {len(self.cycles)} codes, {self.pauses} pauses, {time.time() - begun:.0f} s, "
            f"{self.runner.cpu_runs[f'core_{self.label}']:.1f} CPU-s")
        return self.sub / "core.txt"

    def steer(self):
        """Pause after each code's first ld-low decision and choose the next code (core_next);
        returns the run's end, LAST_LOW periods into the last code's ld-low phase (a line edge
        that starts a period after ld falls, quarter errors and pulses of that phase are in).
        The next code is chosen on the phase's first line edge, which starts as ld falls and
        reads up to 0.25 ps shorter than the later ones (tt); the bracket is checked again on
        the later edges (core_figures)."""
        per, at = self.per, PAUSE_FIRST
        pos, e_low = self.start, {}
        while True:
            w = self.pause(at)
            falls, _ = ld_phases(w["time"], w["ld"], self.vdd)
            k = len(self.cycles)
            if len(falls) <= k + self.skipped:
                if at > PAUSE_FIRST + (k + self.skipped + 1) * 8 * per + 2e-9:
                    raise BenchError(f"{self.label}: ld does not fall for code {k + 1} (the divider?)")
                at += 0.25e-9
                continue
            fall = falls[k + self.skipped]
            if at < fall + PAUSE_AFTER_FALL * per - 1e-12:
                at = fall + PAUSE_AFTER_FALL * per
                continue
            if k == 0 and self.skipped == 0 and not first_high_edges(w, self.vdd, per, fall):
                # the divider's start left the first ld-high phase too short for a line edge
                # (ss seed 1, ld falls 0.82 ns): the code is held through the next ck_div cycle
                self.skipped = 1
                log(f"# {self.label}: the first ld-high phase ends at {fall * 1e9:.3f} ns with no clean "
                    "line edge; the first code is held a ck_div cycle more")
                at = fall + 8 * per + PAUSE_AFTER_FALL * per
                continue
            low = line_edges(w, self.vdd, per, fall + 2e-12, fall + 2 * per)
            if not low:
                raise BenchError(f"{self.label}: no ld-low line edge at C{code_at(pos, self.base)}")
            e_low[pos] = float(np.mean([e for _, e, _ in low]))
            pairs = [(e, d) for _, e, lev in line_edges(w, self.vdd, per, CORE_START_CLEAN, w["time"][-1])
                     if (d := decision(lev, self.vdd)) is not None]
            try:
                theta = threshold([e for e, _ in pairs], [d for _, d in pairs])[0]
            except MeasureError:
                theta = None
            self.cycles.append({"pos": pos, "code": code_at(pos, self.base), "fall": fall, "skipped": self.skipped})
            nxt = core_next(e_low, theta, self.slope, [d for _, d in pairs])
            c, f = code_at(pos, self.base)
            log(f"# {self.label}: C{c} f{f}, ld-low line error {e_low[pos]:+.2f} ps, flip "
                + ("not yet seen" if theta is None else f"{theta:+.2f} ps"))
            if nxt is None:
                return fall + LAST_LOW * per
            if len(self.cycles) + self.skipped >= CORE_MAX_CODES:     # the deck's stop holds this many
                raise BenchError(f"{self.label}: no flip within {CORE_MAX_CODES} codes: {e_low}")
            pos = nxt
            self.set_code(code_at(pos, self.base))
            at = fall + 8 * per + PAUSE_AFTER_FALL * per


def stored_code(w, vdd, at, seg):
    """The code (C, f) stored in xcore.<seg>'s latches at instant at; a bit between the rails
    or a coarse word that is no thermometer raises."""
    t = w["time"]
    cb = [int(measure.levels_to_bits(measure.sample(t, w[f"xcore.{seg}.cq{i}"], [at]), vdd)[0]) for i in range(7)]
    fb = [int(measure.levels_to_bits(measure.sample(t, w[f"xcore.{seg}.fq{i}"], [at]), vdd)[0]) for i in range(6)]
    c = sum(cb)
    if cb != [1] * c + [0] * (7 - c):
        raise MeasureError(f"{seg} stores the coarse word {cb}, no thermometer")
    return c, sum(b << i for i, b in enumerate(fb))


def logic_decision(t, w, vdd, ld_rise, k):
    """bb_q 2 ps before the first ck_div rise after ld_rise. The detector recaptures on the
    ck_div fall just after ld rises, and its output settles up to about 55 ps later (slow_cold),
    so a fixed read behind ld_rise can land on the edge."""
    rises = measure.crossings(t, w["ck_div"], vdd / 2, "rise")
    later = rises[rises > ld_rise]
    if len(later) == 0:
        raise MeasureError(f"no ck_div rise after code {k + 1}'s ld-low phase to read bb_q at")
    return int(measure.levels_to_bits(measure.sample(t, w["bb_q"], [later[0] - 2e-12]), vdd)[0])


def core_figures(w, vdd, per, cycles):
    """Per code of the core run: the line error e (ps) in the ld-high and ld-low phase (from the
    edges that start a period or more after ld moved: the first after ld falls read 0.25 ps
    shorter at tt), the
    quarter error on both edges and the duty of out0 and out90 in both phases, the logic's
    decision (bb_q just before the ck_div rise after the phase, where the logic samples it; the
    run ends inside the last code's ld-low phase, which has none), and every clean edge's (e, decision) for the
    detector's flip. A code must be stored in the first and fourth masters and the slave at the
    end of both phases."""
    t = w["time"]
    falls, rises = ld_phases(t, w["ld"], vdd)
    ed = {n: edges(w, n, vdd / 2) for n in ("ck_pad", "xcore.ck_s", "xcore.s1", "xcore.ck_o", "out0", "out90")}
    ed = {k.replace("xcore.", ""): v for k, v in ed.items()}
    out, pairs = [], []
    skip = cycles[0].get("skipped", 0) if cycles else 0
    for k, cyc in enumerate(cycles):
        if len(falls) <= k + skip:
            raise MeasureError(f"no ld fall for code {k + 1}")
        fall = falls[k + skip]
        if "fall" in cyc and abs(fall - cyc["fall"]) > 2e-12:
            raise MeasureError(f"code {k + 1}'s ld fall at {fall * 1e9:.3f} ns, the run counted it at "
                               f"{cyc['fall'] * 1e9:.3f} ns")
        nxt = rises[rises > fall]
        last = k == len(cycles) - 1
        if not last and (len(nxt) == 0 or nxt[0] + 0.05e-9 > t[-1]):
            raise MeasureError(f"the run ends before code {k + 1}'s ld-low phase does")
        if last and len(nxt) and nxt[0] < t[-1]:
            raise MeasureError(f"ld rises again at {nxt[0] * 1e9:.3f} ns, inside the last code's run")
        if last and t[-1] < fall + (LAST_LOW - 0.1) * per:
            raise MeasureError("the run ends before the last code's ld-low phase has run its course")
        rise_next = t[-1] if last else nxt[0]
        landed = CORE_START_CLEAN if k + skip == 0 else rises[rises < fall][-1] + per + 2e-12
        phases = {"high": (landed, fall - 2e-12), "low": (fall + LD_SETTLE * per, rise_next - 2e-12)}
        for at in (fall - 5e-12, rise_next - 5e-12):
            for seg in ("xm1", "xm4", "xs1"):
                got = stored_code(w, vdd, at, seg)
                if got != tuple(cyc["code"]):
                    raise MeasureError(f"{seg} stores C{got[0]} f{got[1]} at {at * 1e9:.3f} ns, the run holds "
                                       f"C{cyc['code'][0]} f{cyc['code'][1]}")
        fig = {"pos": cyc["pos"], "code": tuple(cyc["code"]), "q": {}, "duty": {}, "e": {}}
        for state, (a, b) in phases.items():
            lines = line_edges(w, vdd, per, a, b - per - 10e-12)
            if not lines:
                raise MeasureError(f"no clean line edge at C{cyc['code']} with ld {state}")
            fig["e"][state] = float(np.mean([e for _, e, _ in lines]))
            for edge in ("rise", "fall"):
                pads = ed["ck_pad"][edge]
                late = 0.5 * per if edge == "fall" and k > 0 and state == "high" else 0.0
                pads = pads[(pads >= a + late) & (pads <= b)]
                qs = []
                for pad in pads:
                    try:
                        cks, s1, cko, o0, o90 = output_path_edge(ed, pad, edge, per)
                    except MeasureError:
                        continue
                    if o90 <= b and o0 <= b:
                        qs.append((o90 - o0 - per / 4) * 1e12)
                if not qs:
                    raise MeasureError(f"no quarter error on the {edge} at C{cyc['code']} with ld {state}")
                fig["q"][(edge, state)] = float(np.mean(qs))
            for out_name in ("out0", "out90"):
                pads = ed["ck_pad"]["rise"]
                pads = pads[(pads >= a) & (pads <= b)]
                duties = []
                for pad in pads:
                    try:
                        up = output_path_edge(ed, pad, "rise", per)
                        pf = first_after(ed["ck_pad"]["fall"], pad, per)
                        down = output_path_edge(ed, pf, "fall", per)
                    except MeasureError:
                        continue
                    i = 3 if out_name == "out0" else 4
                    if down[i] <= b:
                        duties.append(duty_pct(up[i], down[i], per))
                if not duties:
                    raise MeasureError(f"no {out_name} pulse at C{cyc['code']} with ld {state}")
                fig["duty"][(out_name, state)] = float(np.mean(duties))
        # read bb_q where the logic samples it (none for the last code)
        fig["bb"] = None if last else logic_decision(t, w, vdd, rise_next, k)
        out.append(fig)
    pairs = [(e, d) for _, e, lev in line_edges(w, vdd, per, CORE_START_CLEAN, t[-1])
             if (d := decision(lev, vdd)) is not None]
    return out, pairs


# ---------------------------------------------------------------- the bench

def guess_position(table, target_ps, fmid):
    """(coarse, fine) from the table {(C, f): slave rise delay ps} (f 0 and 63, linear in f)
    that gives a target delay, in the coarse code the decoder would load: the highest one whose
    lowest preset fine code (fmid - K/2) is no slower than the target (the decoder presets
    fmid + K (frac - 1/2), so a coarse code serves the delays from its f = fmid - K/2 on)."""
    coarse = sorted({c for c, _ in table})
    for c in coarse:
        if (c, 0) not in table or (c, 63) not in table:
            raise MeasureError(f"C{c}: the table lacks f0 or f63")
        if not table[(c, 63)] > table[(c, 0)]:
            raise MeasureError(f"C{c}: the slave is not slower at f63 than at f0")
    at = lambda c, f: table[(c, 0)] + f / 63 * (table[(c, 63)] - table[(c, 0)])
    first = fmid - K_FINE // 2
    serving = [c for c in coarse if at(c, first) <= target_ps]
    c = max(serving) if serving else coarse[0]
    f = int(round(63 * (target_ps - table[(c, 0)]) / (table[(c, 63)] - table[(c, 0)])))
    if not 0 <= f <= 63:
        raise MeasureError(f"no code of the table gives {target_ps:.1f} ps "
                           f"({min(table.values()):.1f} to {max(table.values()):.1f})")
    return c, f


def interp_at(values, pos):
    """A figure at a continuous position from {integer position: value}, linear between the
    two integers around it."""
    lo = int(math.floor(pos))
    if lo not in values or lo + 1 not in values:
        raise MeasureError(f"positions {lo} and {lo + 1} are not both known")
    return values[lo] + (pos - lo) * (values[lo + 1] - values[lo])


class Bench:
    """The bench at one corner (see the module's text)."""

    def __init__(self, corner, folder, env, header, cells, vdd, sigma, seeds=SEEDS):
        self.corner, self.vdd, self.sigma, self.seeds = corner, vdd, sigma, tuple(seeds)
        core = (ROOT / "cells" / "lq_core.sp").read_text()
        if ".ends lq_core" not in core:
            raise BenchError("cells/lq_core.sp: no '.ends lq_core'")
        self.subs = parse_subckts(cells + "\n" + core)
        for need in ("lq_inbuf", "lq_seg", "lq_bbpd", "lq_obuf", "lq_core", "lq_segin", "lq_stdin", "lq_tdcdummy", "lqt_dummy"):
            if need not in self.subs:
                raise BenchError(f"no .subckt {need} in the cells")
        self.runner = Runner(folder, env, header, cells + "\n" + core)
        self.pool = ThreadPoolExecutor(max_workers=max(4, 2 * slots.count()))
        self.steps = ThreadPoolExecutor(max_workers=2)   # steps that wait on the pool's runs
        self.cpu = {}

    def stage(self, name, since):
        self.cpu[name] = measure.child_cpu_minutes() - since
        return measure.child_cpu_minutes()

    def copier(self, seed):
        return Copier(self.subs, seed, self.sigma, "nom" if seed is None else f"s{seed}")

    # ---- runs
    def table(self):
        slots_ = [(TABLE_FIN, code) for code in TABLE_CODES]
        text, periods, timed, rises, _ = scan_deck(slots_, 1, "mismatch bench: the slave's table, nominal",
                                                   self.copier(None))
        sub = self.runner.batch("table", text)
        w = measure.load_wrdata(sub / "scan.txt", OUTPATH_PROBES)
        return dict(zip(TABLE_CODES, table_delays(w, self.vdd, periods, timed, rises, TABLE_CODES)))

    def line(self, seed, codes, settle=0):
        """The seed's line deck at codes (A at 3.6 GHz, B at 4.4 GHz), settle periods a code before
        its timed rise: {"a": ..., "b": ...}."""
        tag = "nom" if seed is None else f"seed{seed}"
        text, periods, rises, _, timed = line_deck(self.copier(seed), codes[0], codes[1],
                                                   f"mismatch bench: the line, seed {seed}, A C{codes[0]} B C{codes[1]}",
                                                   settle)
        name = f"line_{tag}_c{codes[0][0]}f{codes[0][1]}_c{codes[1][0]}f{codes[1][1]}" + (f"_settle{settle}" if settle else "")
        sub = self.runner.batch(name, text)
        return line_figures(measure.load_wrdata(sub / "line.txt", LINE_PROBES), self.vdd, periods, rises, codes, timed)

    def lines(self, wanted, nominal):
        """The line decks of wanted {seed: codes} (seed None: the nominal) and nominal decks for
        every code and settling they end at, which each seed's change is taken against. A deck
        whose masters do not hold their codes while its timed rises pass, or whose nominal deck's
        do not, is run again with one more settling period a code, up to LINE_SETTLE_MAX; then
        the bench stops. nominal {(x, code, settle): figures} ("a" at 3.6 GHz, "b" at 4.4 GHz)
        gains what the nominal decks give; returns {seed: (codes, settle, figures)}."""
        out, pending = {}, {seed: (codes, 0) for seed, codes in wanted.items()}
        while pending:
            jobs = {(None, key): self.pool.submit(self.line, None, *key) for key in nominal_decks(pending.values(), nominal)}
            jobs.update({(seed, key): self.pool.submit(self.line, seed, *key)
                         for seed, key in pending.items() if seed is not None})
            failed = set()
            for (seed, key), job in jobs.items():
                (code_a, code_b), settle = key
                try:
                    got = job.result()
                except MeasureError as error:
                    log(f"# line deck of seed {seed} at {code_name(code_a)}, {code_name(code_b)}, "
                        f"settling {settle}: {error}")
                    failed |= {(seed, key)} if seed is not None else {("a", code_a, settle), ("b", code_b, settle)}
                    continue
                if seed is None:
                    nominal.update({("a", code_a, settle): got["a"], ("b", code_b, settle): got["b"]})
                else:
                    out[seed] = (*key, got)
            again = {}
            for seed, key in pending.items():
                (code_a, code_b), settle = key
                if failed & {(seed, key), ("a", code_a, settle), ("b", code_b, settle)}:
                    if settle >= LINE_SETTLE_MAX:
                        raise BenchError(f"seed {seed}: the masters do not hold {code_name(code_a)} and "
                                         f"{code_name(code_b)} with {settle} settling periods a code")
                    again[seed] = ((code_a, code_b), settle + 1)
                    out.pop(seed, None)
                elif seed is None:
                    out[None] = (*key, {"a": nominal[("a", code_a, settle)], "b": nominal[("b", code_b, settle)]})
            pending = again
        return out

    def place_lines(self, r, flips, views=None):
        """Run each seed's line again where its flip (flips {seed: {label: position}}) lies more
        than LINE_REACH codes from its deck's code, at a code near the flip (place_decks);
        returns whether any ran. A seed still out of reach after LINE_ROUNDS decks stops the
        bench. views {seed: {label: {deck position: flip position seen from it}}} (flip_views)
        gives what every deck sees on the current nominal line error: the scan widens between
        rounds, and a flip seen beyond an earlier scan's end moves with it (design note 124);
        without views the flips as first seen stand. A flip placed between two decks
        (bracket_flip) is in reach, whatever the last deck's code."""
        bases = {label: r["inplace"][label]["base"] for label in LABELS}
        at = deck_positions(r, bases)
        bracketed = {(s, label) for s in r["seeds"] for label in LABELS
                     if views is not None and views[s][label].get("bracket")}
        # keep each deck's own flip where it lies out of reach; a flip within reach may be
        # placed by two decks (seed_flip)
        seen = r.setdefault("line_seen", {})
        for seed in r["seeds"]:
            for label in LABELS:
                if (seed, label) in bracketed:
                    continue
                if abs(flips[seed][label] - at[seed][label]) > LINE_REACH:
                    seen.setdefault(seed, {}).setdefault(label, {})[at[seed][label]] = flips[seed][label]
                if views is not None and label in seen.get(seed, {}):
                    now = views[seed][label]["decks"]
                    seen[seed][label] = {d: now[d] for d in seen[seed][label]}
        moved = {label: place_decks({s: flips[s][label] for s in r["seeds"] if (s, label) not in bracketed},
                                    {s: at[s][label] for s in r["seeds"] if (s, label) not in bracketed})
                 for label in LABELS}
        seeds = sorted({s for m in moved.values() for s in m})
        if not seeds:
            return False
        spent = [s for s in seeds if r["line_decks"][s] >= LINE_ROUNDS]
        if spent:
            raise BenchError(f"after {LINE_ROUNDS} line decks the flips of seeds {spent} lie more than "
                             f"{LINE_REACH} codes from their decks' codes")
        # a seed already run at another code here moves by what its decks have seen
        for label in LABELS:
            for seed in moved[label]:
                if len(seen[seed][label]) >= 2:
                    try:
                        moved[label][seed] = next_deck(seen[seed][label])
                    except MeasureError as error:
                        raise BenchError(f"{label} seed {seed}: {error}") from None
        wanted = {s: tuple(code_at(moved[label].get(s, at[s][label]), bases[label]) for label in LABELS) for s in seeds}
        log("# line decks again at their flips: " + "; ".join(
            f"seed {s} " + " ".join(f"{label} {flips[s][label]:.2f} C{c} f{f}" for label, (c, f) in zip(LABELS, wanted[s]))
            for s in seeds))
        for seed, (codes, settle, figs) in self.lines(wanted, r["nom_lines"]).items():
            r["lines"][seed], r["line_at"][seed] = figs, (codes, settle)
            r.setdefault("line_runs", {}).setdefault(seed, []).append((codes, settle, figs))
            r["line_decks"][seed] += 1
        return True

    def scan(self, seed, positions, bases, name):
        """The seed's output path through each frequency's positions: {label: {pos: figures}}."""
        slots_ = [(fin, code_at(p, bases[label])) for label, fin in FREQS for p in positions[label]]
        text, periods, timed, rises, falls = scan_deck(slots_, 2, f"mismatch bench: the output path, seed {seed}",
                                                       self.copier(seed))
        sub = self.runner.batch(name, text)
        w = measure.load_wrdata(sub / "scan.txt", OUTPATH_PROBES)
        figs = iter(scan_figures(w, self.vdd, periods, timed, rises, falls, [code for _, code in slots_]))
        return {label: {p: next(figs) for p in positions[label]} for label, _ in FREQS}

    def widen_scan(self, r, extra, bases):
        """The nominal output path at the positions extra {label: positions}, scanned on their
        own and added to r["nom_scan"] (a label with none scans its first code, unused)."""
        more = self.scan(None, {l: v or [min(r["nom_scan"][l])] for l, v in extra.items()}, bases,
                         f"scan_nom_more{sum(k.startswith('scan_nom_more') for k in self.runner.cpu_runs)}")
        for label, ps in extra.items():
            r["nom_scan"][label].update({p: more[label][p] for p in ps})

    def pd(self, seed, offsets):
        text, shifts = pd_deck(self.copier(seed), offsets, f"mismatch bench: detector sweep, seed {seed}")
        sub = self.runner.batch(f"pd_{'nom' if seed is None else f'seed{seed}'}", text)
        w = measure.load_wrdata(sub / "pd.txt", ["ck_pd", "ck_m4", "xpd.sb"])
        e, d, offs, unresolved = pd_pairs(w, self.vdd, shifts, 1 / PD_FIN)
        base = {"unresolved": unresolved, "error_less_offset_ps": float(np.median(e - offs)),
                "swept": (min(offsets), max(offsets))}
        # a seed's flip beyond the sweep reads one decision throughout: the caller sweeps wider
        if seed is not None and len(d) >= 2 and np.all(d == d[0]):
            return {**base, "flip_ps": None, "span_ps": None, "misread": None, "alike": int(d[0])}
        flip, lo, hi, wrong = threshold(e, d)
        return {**base, "flip_ps": flip, "span_ps": (lo, hi), "misread": wrong}

    def core(self, label, fin, start, base, slope, seed=None):
        copies, core = "", "lq_core"
        if seed is not None:
            cp = Copier(self.subs, seed, self.sigma, f"c{seed}")
            core, copies = cp.copy("lq_core", ""), cp.text()
        run = CoreRun(self.runner, label, fin, self.vdd, start, base, slope, core, copies)
        path = run.run()
        w = measure.load_wrdata(path, CORE_PROBES)
        figs, pairs = core_figures(w, self.vdd, 1 / fin, run.cycles)
        return figs, pairs

    # ---- the measurement at the corner
    def run(self):
        from benches import codestep
        started, t0 = time.time(), measure.child_cpu_minutes()
        k, _ = codestep.logic_constants()
        if k != K_FINE:
            raise BenchError(f"the logic's K is {k}, this bench's {K_FINE}")
        fmid = codestep.fine_middle()
        seeds = self.seeds
        log(f"# corner {self.corner}, sigma {self.sigma * 1e3:.1f} mV, seeds {seeds}, folder {self.runner.folder}")

        # 1. the slave's table and the first guess of the codes
        table = self.table()
        guess = {label: guess_position(table, (1e12 / fin + E_GUESS_PS[label] - LINE_GUESS_PS) / 4, fmid)
                 for label, fin in FREQS}
        log("# table: " + " ".join(f"C{c}f{f} {d:.2f}" for (c, f), d in table.items())
            + "; guesses " + " ".join(f"{l} C{c} f{f}" for l, (c, f) in guess.items()))

        # 2. the nominal line at the guesses and the nominal detector sweep
        nom_pd_job = self.pool.submit(self.pd, None, sweep_offsets((PD_NOMINAL[0] + PD_NOMINAL[1]) / 2,
                                                                   (PD_NOMINAL[1] - PD_NOMINAL[0]) / 2, PD_NOMINAL[2], False))
        nom_lines = {}
        _, _, line0 = self.lines({None: (guess["3g6"], guess["4g4"])}, nom_lines)[None]
        t1 = self.stage("table and first line", t0)

        # 3. the core from the guesses moved by the line's error; the seeds' lines at the core's
        # start codes and their detectors
        starts, slopes = {}, {}
        for (label, fin), x in zip(FREQS, ("a", "b")):
            c, f = guess[label]
            slopes[label] = 4 * LINE_SLOPE_GUESS * (table[(c, 63)] - table[(c, 0)]) / 63
            n = int(round((E_GUESS_PS[label] - line_error(line0[x], fin)) / slopes[label]))
            starts[label] = (c, min(63, max(0, f + n)))
        log("# core starts: " + " ".join(f"{l} C{c} f{f}" for l, (c, f) in starts.items()))
        core_jobs = {label: self.pool.submit(self.core, label, fin, starts[label][1], starts[label][0], slopes[label])
                     for label, fin in FREQS}
        nom_pd = nom_pd_job.result()
        centre = nom_pd["flip_ps"] - nom_pd["error_less_offset_ps"]
        pd_jobs = {seed: self.pool.submit(self.pd, seed, sweep_offsets(centre, PD_SEED_HALF, PD_SEED_STEP, False))
                   for seed in seeds}
        codes = (starts["3g6"], starts["4g4"])
        lines_job = self.steps.submit(self.lines, {seed: codes for seed in (None,) + seeds}, nom_lines)
        cores = {label: job.result() for label, job in core_jobs.items()}

        # 4. the in-place flip
        inplace = {}
        for label, fin in FREQS:
            figs, pairs = cores[label]
            by_pos = {g["pos"]: g for g in figs}
            theta, below, above, wrong = threshold([e for e, _ in pairs], [d for _, d in pairs])
            bracket = flip_bracket({p: g["e"]["low"] for p, g in by_pos.items()}, theta)
            if bracket is None:
                raise BenchError(f"{label}: no two adjacent codes of the core bracket its flip {theta:+.2f} ps")
            inplace[label] = {"lo": bracket[0], "hi": bracket[1], "base": starts[label][0], "theta": theta,
                              "theta_bracket": (below, above), "misread": wrong, "figs": by_pos,
                              "pairs": len(pairs)}
        first = lines_job.result()
        pds = {seed: job.result() for seed, job in pd_jobs.items()}
        for seed, got in pds.items():
            half = wider_sweep(got)
            if half is not None:
                log(f"# pd_seed{seed}: " + ("no flip in the sweep" if got["flip_ps"] is None else "flip at the sweep's end")
                    + f", swept again over +-{half:.2f} ps")
                pds[seed] = self.pd(seed, sweep_offsets(centre, half, PD_SEED_STEP, False))
            if pds[seed]["flip_ps"] is None:
                raise BenchError(f"pd_seed{seed}: every decision {pds[seed]['alike']} over the wide sweep "
                                 f"{pds[seed]['swept'][0]:+.2f} to {pds[seed]['swept'][1]:+.2f} ps: no flip")
        bases = {label: inplace[label]["base"] for label, _ in FREQS}
        block_pos = {label: code_pos(code, bases[label]) for (label, _), code in zip(FREQS, codes)}
        r = {"seeds": seeds, "table": table, "guess": guess, "starts": starts, "codes": codes, "block_pos": block_pos,
             "inplace": inplace, "nom_line": first[None][2], "nom_lines": nom_lines, "nom_pd": nom_pd, "pds": pds,
             "lines": {seed: first[seed][2] for seed in seeds},
             "line_at": {seed: first[seed][:2] for seed in seeds}, "line_first": {seed: first[seed][:2] for seed in seeds},
             "line_decks": {seed: 1 for seed in seeds}, "line_runs": {seed: [first[seed]] for seed in seeds}}

        t2 = self.stage("cores, lines and detectors", t1)

        # 5. the nominal output path through every code the seeds' flips may need (first placed
        # from the core's own step); then each seed's flip, its line again at a code near its
        # flip while the flip lies more than LINE_REACH codes from its deck's code, its flip pair
        # and its output path there
        nom_pos = {}
        for label, x in zip(LABELS, ("a", "b")):
            ip = inplace[label]
            need = {ip["lo"], ip["hi"], block_pos[label]}
            for seed in seeds:
                need |= scan_codes(linear_flip(ip, seed_level(r, seed, label, x)))
            nom_pos[label] = list(range(min(need), max(need) + 1))
        for label in nom_pos:
            for pos in nom_pos[label]:
                code_at(pos, bases[label])
        log("# nominal scan: " + "; ".join(f"{l} f{min(v)}..f{max(v)}" for l, v in nom_pos.items()))
        r["nom_scan"] = self.scan(None, nom_pos, bases, "scan_nom")
        while True:
            views = flip_views(r)
            # the nominal scan first reaches every flip and what each far seed's decks see, so
            # a next deck is chosen on scanned line errors, not on the slope at the scan's end
            wider = scan_wanted(views, {l: r["nom_scan"][l] for l in LABELS}, {l: bases[l] for l in LABELS},
                                deck_positions(r, bases))
            if any(wider.values()):
                log(f"# the nominal scan widened to the flips and far decks' views: {wider}")
                self.widen_scan(r, wider, bases)
                continue
            if self.place_lines(r, {s: {label: v["at"] for label, v in by.items()} for s, by in views.items()},
                                views):
                continue
            pairs = flip_pairs(r)
            extra = {}
            for label in nom_pos:
                ps = [p for seed in seeds for p in pairs[seed][label]]
                have = r["nom_scan"][label]
                extra[label] = ([p for p in range(min(ps), min(have))] + [p for p in range(max(have) + 1, max(ps) + 1)])
            if not any(extra.values()):
                break
            # the codes beyond the scan, scanned on their own and added to it
            log(f"# flip pairs beyond the nominal scan: {extra}: those codes scanned")
            self.widen_scan(r, extra, bases)
            pairs = flip_pairs(r)
            for label in nom_pos:
                missing = [p for seed in seeds for p in pairs[seed][label] if p not in r["nom_scan"][label]]
                if missing:
                    raise BenchError(f"{label}: flip pairs {missing} outside the nominal scan after widening it")
        jobs = {seed: self.pool.submit(self.scan, seed, pairs[seed], bases, f"scan_seed{seed}") for seed in seeds}
        r["scans"] = {seed: job.result() for seed, job in jobs.items()}
        self.stage("scans and lines at the flips", t2)
        r["cpu"] = dict(self.cpu)
        r["cpu_runs"] = dict(self.runner.cpu_runs)
        r["minutes"] = (time.time() - started) / 60
        return r


def deck_positions(r, bases):
    """{seed: {label: the position of the seed's last line deck's code}}."""
    return {seed: {label: code_pos(r["line_at"][seed][0][k], bases[label]) for k, label in enumerate(LABELS)}
            for seed in r["seeds"]}


def code_name(code):
    return f"C{code[0]} f{code[1]}"


def code_pos(code, base):
    """The fine position of code (C, f) counted from (base, f 0), within one hand-over."""
    c, f = code
    if c == base:
        return f
    if c == base + 1:
        return f + K_FINE
    if c == base - 1:
        return f - K_FINE
    raise MeasureError(f"C{c} lies beyond one hand-over from C{base}")


def nominal_decks(keys, nominal):
    """The nominal line decks [(codes, settle)] that give every code of keys [(codes, settle)]
    not yet in nominal {(x, code, settle): figures}: the codes missing at each frequency paired
    in order, a shorter list filled with its first code. A nominal deck's figures at B equal
    to 1 fs whatever its A, and at A within 3 fs whatever its B (tt, A from C1 f29 to f37, B
    from C0 f42 to f48), so a seed's change at A and at B may come from two nominal decks."""
    decks = []
    for settle in sorted({k for _, k in keys}):
        missing = [sorted({codes[i] for codes, k in keys if k == settle and (x, codes[i], settle) not in nominal})
                   for i, x in enumerate("ab")]
        longest = max(len(m) for m in missing)
        if longest:
            pad = [m + [m[0] if m else next(codes[i] for codes, k in keys if k == settle)] * (longest - len(m))
                   for i, m in enumerate(missing)]
            decks += [((a, b), settle) for a, b in zip(*pad)]
    return decks


def seed_line(r, seed):
    """(the seed's line figures, {x: the nominal deck's figures at the same code and settling})."""
    if "line_at" not in r or seed not in r["line_at"]:
        raise MeasureError(f"seed {seed}: no line deck (runs of an earlier bench?)")
    (code_a, code_b), settle = r["line_at"][seed]
    keys = {"a": ("a", code_a, settle), "b": ("b", code_b, settle)}
    missing = [k for k in keys.values() if k not in r["nom_lines"]]
    if missing:
        raise MeasureError(f"seed {seed}: no nominal line deck at {missing}")
    return r["lines"][seed], {x: r["nom_lines"][k] for x, k in keys.items()}


def seed_level(r, seed, label, x):
    """The ld-low line error (ps) at which the seed's loop flips at one frequency: the core's
    flip moved by the detector's change, less the line's change (line deck x, "a" or "b")."""
    line, nominal = seed_line(r, seed)
    return r["inplace"][label]["theta"] + r["pds"][seed]["flip_ps"] - r["nom_pd"]["flip_ps"] \
        - delta_e(line[x], nominal[x])


def linear_flip(ip, level):
    """The code position (continuous) where the line's ld-low error reaches level, along the
    core's own step between its flip codes."""
    e_lo, e_hi = ip["figs"][ip["lo"]]["e"]["low"], ip["figs"][ip["hi"]]["e"]["low"]
    if not e_hi > e_lo:
        raise MeasureError(f"the core's line error does not rise from code {ip['lo']} to {ip['hi']}")
    return ip["lo"] + (level - e_lo) / (e_hi - e_lo)


def position_at(e, level):
    """The code position (continuous) where the nominal ld-low line error e {position: ps}
    reaches level, beyond the scanned codes by the slope at the scan's end."""
    ps = sorted(e)
    if level < e[ps[0]]:
        return ps[0] - (e[ps[0]] - level) / (e[ps[1]] - e[ps[0]])
    if level > e[ps[-1]]:
        return ps[-1] + (level - e[ps[-1]]) / (e[ps[-1]] - e[ps[-2]])
    return crossing_position(ps, [e[p] for p in ps], level)


def error_at(e, pos):
    """The nominal ld-low line error at a whole code position, beyond the scanned codes by the
    slope at the scan's end (position_at's inverse)."""
    ps = sorted(e)
    if len(ps) < 2:
        raise MeasureError("the line error needs two scanned codes or more")
    if pos in e:
        return e[pos]
    if ps[0] < pos < ps[-1]:
        raise MeasureError(f"code position {pos} lies inside the scan but was not scanned")
    a, b = (ps[0], ps[1]) if pos < ps[0] else (ps[-2], ps[-1])
    return e[a] + (pos - a) * (e[b] - e[a]) / (b - a)


def bracket_flip(e, levels):
    """(flip position, d, d + 1) where the decks at two adjacent code positions d and d + 1
    place the flip beyond each other, else None. levels {deck position: the ld-low line error
    at which the seed's loop flips, seen from that deck}, e {position: the nominal ld-low line
    error}. A seed's line change jumps where the fine bank's bits carry, so the deck at d can
    see the flip above d while the deck at d + 1 sees it below d + 1; the change is then taken
    as linear in the code between the two decks, and the flip falls between them."""
    if not all(isinstance(d, (int, np.integer)) and np.isfinite(v) for d, v in levels.items()):
        raise MeasureError(f"deck levels {levels!r}: whole positions and finite levels needed")
    found = []
    for d in sorted(levels):
        if d + 1 not in levels:
            continue
        above = levels[d] - error_at(e, d)
        below = levels[d + 1] - error_at(e, d + 1)
        if above > 0 > below:
            found.append((d + above / (above - below), d, d + 1))
    if len(found) > 1:
        raise MeasureError(f"deck levels {levels!r}: the flip is bracketed more than once "
                           f"({', '.join(f'{d} and {d + 1}' for _, d, _ in found)})")
    return found[0] if found else None


def seed_decks(r, seed, label, x):
    """{deck position: line_changes} of every line deck the seed ran at one frequency (x "a" or
    "b"), each against the nominal deck at the same code and settling; a later deck at the same
    position replaces an earlier one. Runs saved without their earlier decks give the last."""
    k, base = LABELS.index(label), r["inplace"][label]["base"]
    runs = r.get("line_runs", {}).get(seed) or [(*r["line_at"][seed], r["lines"][seed])]
    out = {}
    for codes, settle, figs in runs:
        key = (x, codes[k], settle)
        if key not in r["nom_lines"]:
            raise MeasureError(f"seed {seed}: no nominal line deck at {key}")
        out[code_pos(codes[k], base)] = line_changes(figs[x], r["nom_lines"][key])
    return out


def seed_flip(r, seed, label, x, e):
    """(flip position, line changes there, deck positions used) of one seed at one frequency.
    The last deck's change places the flip while it lies within LINE_REACH codes of that deck;
    else two adjacent decks that place it beyond each other give a change linear between them
    (bracket_flip); else the last deck's flip stands, out of reach."""
    ip, pd = r["inplace"][label], r["pds"][seed]["flip_ps"] - r["nom_pd"]["flip_ps"]
    line, nominal = seed_line(r, seed)
    last = line_changes(line[x], nominal[x])
    deck = code_pos(r["line_at"][seed][0][LABELS.index(label)], ip["base"])
    at = position_at(e, ip["theta"] + pd - last["e"])
    if abs(at - deck) <= LINE_REACH:
        return at, last, (deck,)
    decks = seed_decks(r, seed, label, x)
    found = bracket_flip(e, {d: ip["theta"] + pd - ch["e"] for d, ch in decks.items()})
    if found is None:
        return at, last, (deck,)
    at, d1, d2 = found
    w = at - d1
    lin = lambda a, b: a + w * (b - a)
    one, two = decks[d1], decks[d2]
    mixed = {"masters": [lin(a, b) for a, b in zip(one["masters"], two["masters"])],
             "skew_mpd": lin(one["skew_mpd"], two["skew_mpd"]), "e": lin(one["e"], two["e"])}
    return at, mixed, (d1, d2)


def flip_positions(r):
    """{seed: {label: position}}: each seed's flip (continuous code position) from the runs'
    results r with the nominal output path scan (seed_flip). A flip beyond the scanned codes is
    placed by the line's slope at the scan's end."""
    return {seed: {label: v["at"] for label, v in by.items()} for seed, by in flip_views(r).items()}


def flip_views(r):
    """{seed: {label: {"at": flip position, "bracket": whether two decks place it between
    them, "decks": {deck position: the flip seen from that deck alone}}}}, every position on
    the current nominal line error (the output path scan as far as it has been run)."""
    ratio = line_ratio(r)
    out = {}
    for label, x in zip(LABELS, ("a", "b")):
        ip = r["inplace"][label]
        e = inplace_functions(ip, r["nom_scan"][label], ratio)[0]
        for seed in r["seeds"]:
            at, _, used = seed_flip(r, seed, label, x, e)
            pd = r["pds"][seed]["flip_ps"] - r["nom_pd"]["flip_ps"]
            decks = {d: position_at(e, ip["theta"] + pd - ch["e"]) for d, ch in seed_decks(r, seed, label, x).items()}
            out.setdefault(seed, {})[label] = {"at": at, "bracket": len(used) == 2, "decks": decks}
    return out


def flip_pairs(r):
    """{seed: {label: [lo, hi]}}: each seed's flip pair by evaluate's own rule (flip_positions);
    a flip beyond the scanned codes has its pair outside the scan."""
    return {seed: {label: list(flip_pair(at)) for label, at in by.items()} for seed, by in flip_positions(r).items()}


def next_deck(seen, pick=LINE_PICK):
    """The next deck position of a seed whose decks at two or more positions left its flip out
    of reach: seen {deck position: flip position seen from that deck}. A seed's line change
    moves with the code (each unit of the fine bank has its own offset, so it jumps where the
    bank's bits carry), and two decks can each place the flip beyond the other: then the flip
    lies between them, and the next deck goes to the middle of a bracket wider than BISECT_ABOVE
    codes, else between them by the secant of the flip less the deck's position. Else it goes to the untried code nearest the flip seen from the deck that
    came nearest (ff seed 1015: the deck at 39 saw 40.79, the one at 41 saw 47.83, so 40), and
    where that was tried too and every deck sees the flip on one side, to the flip seen from the
    outermost deck on that side. Decks one
    code apart that place the flip beyond each other leave no position to try, which raises."""
    if len(seen) < 2 or not all(np.isfinite(v) for v in seen.values()):
        raise MeasureError(f"decks seen {seen!r}: two or more flips needed")
    ds = sorted(seen)
    for d1, d2 in zip(ds[:-1], ds[1:]):
        g1, g2 = seen[d1] - d1, seen[d2] - d2
        if g1 > 0 > g2:
            if d2 - d1 < 2:
                raise MeasureError(f"the deck at {d1} places the flip at {seen[d1]:.2f}, the deck at {d2} at "
                                   f"{seen[d2]:.2f}: no code within reach of its own flip")
            # bisect a wide bracket: a seed's change can jump by several codes inside it (ff
            # seed 4: +10.3 codes at 39, -2.6 at 45), where the secant creeps in from one side
            if d2 - d1 > BISECT_ABOVE:
                return (d1 + d2) // 2
            root = d1 + g1 * (d2 - d1) / (g1 - g2)
            return int(min(d2 - 1, max(d1 + 1, round(root))))
    best = min(ds, key=lambda d: abs(seen[d] - d))
    near = sorted((math.floor(seen[best]), math.ceil(seen[best])), key=lambda p: abs(p - seen[best]))
    for target in near:
        if abs(target - seen[best]) <= pick and target not in seen:
            return int(target)
    # every deck sees the flip on one side of itself: follow it from the outermost deck, as the
    # loop would walk (ff seed 1015: decks at 39, 40, 41 saw 40.79, 42.54, 47.83)
    gaps = [seen[d] - d for d in ds]
    if all(g > 0 for g in gaps) or all(g < 0 for g in gaps):
        outer = ds[-1] if gaps[0] > 0 else ds[0]
        target = int(round(seen[outer]))
        if target not in seen:
            return target
    raise MeasureError(f"decks seen {seen!r}: no new position near the flip")


def place_decks(flips, deck_pos, reach=LINE_REACH, pick=LINE_PICK):
    """{seed: new deck position} for the seeds whose flip (flips {seed: position}) lies more
    than reach codes from their deck's position (deck_pos {seed: position}). A new position lies
    within pick codes of the seed's flip, and seeds share one where they can, so they share a
    nominal deck: the position that serves the most seeds first, on a tie the one nearest
    their flips, then the lower."""
    for seed, p in flips.items():
        if not np.isfinite(p) or seed not in deck_pos:
            raise MeasureError(f"seed {seed}: flip {p!r} or no deck to place it against")
    if not 0.5 <= pick < reach:
        raise MeasureError(f"pick {pick} must lie from half a code to below the reach {reach}")
    far = {s: p for s, p in flips.items() if abs(p - deck_pos[s]) > reach}
    out = {}
    while far:
        options = {}
        for s, p in far.items():
            for q in range(math.floor(p - pick), math.ceil(p + pick) + 1):
                if abs(q - p) <= pick:
                    options.setdefault(q, []).append(s)
        best = min(options, key=lambda q: (-len(options[q]), sum(abs(q - far[s]) for s in options[q]), q))
        for s in options[best]:
            out[s] = best
            del far[s]
    return out


def line_error(fig, fin):
    """The line's error (ps) against one period in a block deck: the masters' rise delays less
    the ck_pd against ck_m skew, less the period (m4's rise against the next ck_pd rise)."""
    return sum(fig["seg_rise_ps"]) - fig["skew_mpd_ps"] - 1e12 / fin


def scan_wanted(views, have, bases, deck_pos, reach=LINE_REACH):
    """{label: positions to add to the nominal scan}: from the scan's end to each seed's flip
    pair, and for a seed whose flip lies more than reach codes from its last deck (and is not
    placed between two decks) to the flip each of its decks sees; contiguous with the scan, so
    every position inside it is scanned, and only positions the tracker can reach from the
    label's base (code_at). views as flip_views gives, have {label: {position: scan figures}},
    deck_pos {seed: {label: its last deck's position}}."""
    out = {}
    for label in have:
        if not have[label]:
            raise MeasureError(f"{label}: no nominal scan to widen")
        seen = []
        for seed, by in views.items():
            v = by[label]
            seen.append(v["at"])
            if not v["bracket"] and abs(v["at"] - deck_pos[seed][label]) > reach:
                seen += list(v["decks"].values())
        if not all(np.isfinite(q) for q in seen):
            raise MeasureError(f"{label}: a flip or a deck's view is not a number")
        need = {q for x in seen for q in (math.floor(x), math.ceil(x))}
        reachable = set()
        for q in need:
            try:
                code_at(q, bases[label])
                reachable.add(q)
            except MeasureError:
                pass
        lo, hi = min(have[label]), max(have[label])
        span = range(min(reachable | {lo}), max(reachable | {hi}) + 1)
        out[label] = [q for q in span if q not in have[label]]
    return out


def scan_codes(position):
    """The codes to scan for a flip first placed at position (from the core's own step): its
    pair, and the code beyond it on the side the position lies within SCAN_EDGE of."""
    lo = int(math.floor(position))
    frac = position - lo
    return set(range(lo - (frac < SCAN_EDGE), lo + 2 + (frac > 1 - SCAN_EDGE)))


def delta_e(seed_fig, nom_fig):
    """The change of the line's error (ps): the masters' rise delays less the ck_pd against
    ck_m skew, against the nominal deck."""
    d_line = sum(seed_fig["seg_rise_ps"]) - sum(nom_fig["seg_rise_ps"])
    return d_line - (seed_fig["skew_mpd_ps"] - nom_fig["skew_mpd_ps"])


# ---------------------------------------------------------------- figures (tested)

EDGES = ("rise", "fall")
STATES = ("high", "low")
OUTS = ("out0", "out90")


def line_ratio(r):
    """The line's change over four slaves' between the line deck's codes A and B (the slave's
    from the nominal output path scan at the same codes)."""
    nl, ns, pos = r["nom_line"], r["nom_scan"], r["block_pos"]
    d_line = sum(nl["a"]["seg_rise_ps"]) - sum(nl["b"]["seg_rise_ps"])
    d_slave = ns["3g6"][pos["3g6"]]["slave_rise_ps"] - ns["4g4"][pos["4g4"]]["slave_rise_ps"]
    if abs(d_slave) < 1.0:
        raise MeasureError(f"the slave moves {d_slave:.2f} ps between the line deck's codes: no ratio")
    ratio = d_line / (4 * d_slave)
    if not 0.5 < ratio < 2:
        raise MeasureError(f"the line moves {ratio:.2f} times four slaves")
    return ratio


def inplace_functions(ip, scan, ratio):
    """The nominal in-place figures at every scanned position: the line's ld-low error, the
    quarter error on each edge and the duty of each output in each ld state, each the core's at
    the nearer of its flip codes plus the scan's change (anchored)."""
    figs, lo, hi = ip["figs"], ip["lo"], ip["hi"]
    e = {p: anchored({lo: figs[lo]["e"]["low"], hi: figs[hi]["e"]["low"]},
                     {q: 4 * ratio * scan[q]["slave_rise_ps"] for q in scan}, p) for p in scan}
    quarter = {(edge, state): {p: anchored({c: figs[c]["q"][(edge, state)] for c in (lo, hi)},
                                           {q: scan[q][f"q_{edge}_ps"] for q in scan}, p) for p in scan}
               for edge in EDGES for state in STATES}
    duty = {(out, state): {p: anchored({c: figs[c]["duty"][(out, state)] for c in (lo, hi)},
                                       {q: scan[q][f"duty_{out}_pct"] for q in scan}, p) for p in scan}
            for out in OUTS for state in STATES}
    return e, quarter, duty


def line_changes(seed_fig, nom_fig):
    """The line's changes (seed less nominal) at one code: each master's rise delay, the ck_pd
    less ck_m skew, and the line's error (e)."""
    return {"masters": [a - b for a, b in zip(seed_fig["seg_rise_ps"], nom_fig["seg_rise_ps"])],
            "skew_mpd": seed_fig["skew_mpd_ps"] - nom_fig["skew_mpd_ps"], "e": delta_e(seed_fig, nom_fig)}


def output_changes(seed_fig, nom_fig, period_ps):
    """The output path's changes (seed less nominal) at one code: each block's delay on each
    edge, the ck_s less ck_o skew, the quarter error and the duty, and the duty's change by
    block (each block's fall delay change less its rise delay change, over the period)."""
    ch = {}
    for edge in EDGES:
        for key in ("slave", "obuf0", "obuf90", "skew_so", "q", "inbuf_s", "inbuf_o"):
            ch[f"{key}_{edge}"] = seed_fig[f"{key}_{edge}_ps"] - nom_fig[f"{key}_{edge}_ps"]
    for out in OUTS:
        ch[f"duty_{out}"] = seed_fig[f"duty_{out}_pct"] - nom_fig[f"duty_{out}_pct"]
    share = lambda key: 100.0 * (ch[f"{key}_fall"] - ch[f"{key}_rise"]) / period_ps
    ch["duty_terms"] = {"out0": {"inbuf": share("inbuf_o"), "obuf": share("obuf0")},
                        "out90": {"inbuf": share("inbuf_s"), "slave": share("slave"), "obuf": share("obuf90")}}
    return ch


def seed_figures(ip, functions, line_ch, out_ch, d_pd, base):
    """One seed at one frequency: the continuous flip, the codes the loop dithers between, the
    worst quarter error over both codes, edges and ld states with its terms, and the duty.
    out_ch {position: output_changes} at the seed's own codes."""
    e, quarter, duty = functions
    ps = sorted(e)
    theta = ip["theta"]
    p0 = crossing_position(ps, [e[p] for p in ps], theta)
    level = theta + d_pd - line_ch["e"]
    pstar = crossing_position(ps, [e[p] for p in ps], level)
    lo, hi = flip_pair(pstar)
    for p in (lo, hi):
        if p not in e:
            raise MeasureError(f"code position {p} was not scanned")
        if p not in out_ch:
            raise MeasureError(f"the seed's output path was not taken at code position {p}")
    cands, keys = {}, {}
    for p in (lo, hi):
        c, f = code_at(p, base)
        for edge in EDGES:
            for state in STATES:
                name = f"C{c} f{f} {edge} ld {state}"
                cands[name] = quarter[(edge, state)][p] + out_ch[p][f"q_{edge}"]
                keys[name] = (p, edge, state)
    name, fig = worst_abs(cands)
    p, edge, state = keys[name]
    ch = out_ch[p]
    systematic = interp_at(quarter[(edge, state)], p0)
    shifted = interp_at(quarter[(edge, state)], pstar)
    terms, residual = quarter_terms(systematic, shifted - systematic, float(np.sum(line_ch["masters"])), d_pd,
                                    line_ch["skew_mpd"], ch[f"slave_{edge}"], ch[f"obuf90_{edge}"] - ch[f"obuf0_{edge}"],
                                    ch[f"skew_so_{edge}"], fig - shifted - ch[f"q_{edge}"], fig)
    duties, duty_at = {}, {}
    for p_ in (lo, hi):
        c, f = code_at(p_, base)
        for out in OUTS:
            for st in STATES:
                key = f"{out} C{c} f{f} ld {st}"
                duties[key] = duty[(out, st)][p_] + out_ch[p_][f"duty_{out}"]
                duty_at[key] = (p_, out)
    dmin, dmax = extreme(duties, False), extreme(duties, True)
    duty_mean = {out: float(np.mean([v for k, v in duties.items() if duty_at[k][1] == out])) for out in OUTS}
    return {"p0": p0, "pstar": pstar, "lo": lo, "hi": hi, "worst": name, "worst_pos": p, "figure": fig,
            "terms": terms, "residual": residual, "duty_min": dmin, "duty_max": dmax, "duty_mean": duty_mean,
            "duty_terms": {"min": out_ch[duty_at[dmin[0]][0]]["duty_terms"][duty_at[dmin[0]][1]],
                           "max": out_ch[duty_at[dmax[0]][0]]["duty_terms"][duty_at[dmax[0]][1]]},
            "changes": ch}


def nominal_figures(ip, functions, base):
    """The nominal (no mismatch) worst quarter error and duty at the core's flip codes, and each
    output's least and greatest duty there."""
    _, quarter, duty = functions
    q, d = {}, {}
    for p in (ip["lo"], ip["hi"]):
        c, f = code_at(p, base)
        for edge in EDGES:
            for state in STATES:
                q[f"C{c} f{f} {edge} ld {state}"] = quarter[(edge, state)][p]
        for out in OUTS:
            for state in STATES:
                d[f"{out} C{c} f{f} ld {state}"] = duty[(out, state)][p]
    by_out = {out: (extreme({k: v for k, v in d.items() if k.startswith(out + " ")}, False)[1],
                    extreme({k: v for k, v in d.items() if k.startswith(out + " ")}, True)[1]) for out in OUTS}
    return worst_abs(q), extreme(d, False), extreme(d, True), by_out


def systematic_worst(quarter, p0):
    """(name, ps) of the nominal quarter error of greatest magnitude at the nominal flip p0 over
    both edges and ld states."""
    return worst_abs({f"{edge} ld {state}": interp_at(quarter[(edge, state)], p0)
                      for edge in EDGES for state in STATES})


def evaluate(r):
    """Every figure of the bench from its runs' results r (Bench.run)."""
    ratio = line_ratio(r)
    ev = {"ratio": ratio, "freq": {}}
    for (label, fin), x in zip(FREQS, ("a", "b")):
        ip = r["inplace"][label]
        nom_scan = r["nom_scan"][label]
        functions = inplace_functions(ip, nom_scan, ratio)
        nom = nominal_figures(ip, functions, ip["base"])
        seeds = {}
        for seed in r["seeds"]:
            _, line_ch, decks = seed_flip(r, seed, label, x, functions[0])
            out_ch = {p: output_changes(fig, nom_scan[p], 1e12 / fin) for p, fig in r["scans"][seed][label].items()}
            d_pd = r["pds"][seed]["flip_ps"] - r["nom_pd"]["flip_ps"]
            seeds[seed] = dict(seed_figures(ip, functions, line_ch, out_ch, d_pd, ip["base"]),
                               line=line_ch, d_pd=d_pd, decks=decks)
            k = LABELS.index(label)
            offsets = [d - seeds[seed]["pstar"] for d in decks]
            deck = max(offsets, key=abs)
            if abs(deck) > LINE_REACH:
                raise MeasureError(f"{label} seed {seed}: the line deck's code lies {deck:+.2f} codes from the flip")
            seeds[seed]["deck_offset"] = deck
            seeds[seed]["first_offset"] = code_pos(r["line_first"][seed][0][k], ip["base"]) - seeds[seed]["pstar"]
        worst_seed = max(seeds, key=lambda s: abs(seeds[s]["figure"]))
        p0 = seeds[worst_seed]["p0"]
        systematic = systematic_worst(functions[1], p0)
        sigma, spreads = quarter_sigma({seed: v["terms"] for seed, v in seeds.items()})
        ev["freq"][label] = {"nominal": nom, "seeds": seeds, "worst_seed": worst_seed,
                             "quarter_err_ps": abs(seeds[worst_seed]["figure"]), "p0": p0,
                             "systematic": systematic, "sigma_ps": sigma, "spreads": spreads,
                             "quarter_3sigma_ps": quarter_three_sigma(systematic[1], sigma)}
    duties_min = {f"{label} seed {s}": v["duty_min"][1] for label, f in ev["freq"].items() for s, v in f["seeds"].items()}
    duties_max = {f"{label} seed {s}": v["duty_max"][1] for label, f in ev["freq"].items() for s, v in f["seeds"].items()}
    ev["duty_min"] = extreme(duties_min, False)
    ev["duty_max"] = extreme(duties_max, True)
    nominal = {f"{label} {out}": f["nominal"][3][out] for label, f in ev["freq"].items() for out in OUTS}
    by_seed = {f"{label} {out}": [v["duty_mean"][out] for v in f["seeds"].values()]
               for label, f in ev["freq"].items() for out in OUTS}
    ev["duty_sigma_pct"] = {name: spread(v, name) for name, v in by_seed.items()}
    ev["duty_3sigma_min"], ev["duty_3sigma_max"] = duty_three_sigma(nominal, by_seed)
    return ev


# ---------------------------------------------------------------- report

TERMS = ("systematic", "slave", "masters", "detector", "buffers", "replica_skew", "dither")


FIGURE_PREFIX = ""      # a named run's figures start with its name (main)


def figure(name, value, fmt=".3f"):
    print(f"{FIGURE_PREFIX}{name} = {value:{fmt}}")


def report(r, ev):
    """Print the rows' figures, then the nominal in-place figures, each seed's figures and
    terms, the terms' spread over the seeds and the run's cost."""
    for label, f in ev["freq"].items():
        figure(f"quarter_err_ps_{label}", f["quarter_err_ps"])
    figure("duty_min_pct", ev["duty_min"][1])
    figure("duty_max_pct", ev["duty_max"][1])
    for label, f in ev["freq"].items():
        figure(f"quarter_3sigma_ps_{label}", f["quarter_3sigma_ps"])
    figure("duty_3sigma_min_pct", ev["duty_3sigma_min"][1])
    figure("duty_3sigma_max_pct", ev["duty_3sigma_max"][1])
    for label, f in ev["freq"].items():
        figure(f"quarter_sigma_ps_{label}", f["sigma_ps"])
    for label, f in ev["freq"].items():
        figure(f"quarter_systematic_ps_{label}", f["systematic"][1])
        log(f"# {label}: systematic {f['systematic'][1]:+.3f} ps ({f['systematic'][0]}) + 3 x {f['sigma_ps']:.3f} ps "
            "from " + " ".join(f"{t} {v:.3f}" for t, v in f["spreads"].items()))
    for name, v in ev["duty_sigma_pct"].items():
        figure(f"duty_sigma_pct_{name.replace(' ', '_')}", v)
    log(f"# duty 3 sigma: least {ev['duty_3sigma_min'][0]}, greatest {ev['duty_3sigma_max'][0]}")
    for label, f in ev["freq"].items():
        s = f["seeds"][f["worst_seed"]]
        big = largest_term(s["terms"])
        log(f"# {label}: worst quarter error {s['figure']:+.3f} ps, seed {f['worst_seed']}, {s['worst']}; "
            f"largest term {big[0]} {big[1]:+.3f} ps")
    log(f"# least duty: {ev['duty_min'][0]}; greatest: {ev['duty_max'][0]}")
    figure("line_ratio", ev["ratio"], ".4f")
    for label, f in ev["freq"].items():
        ip = r["inplace"][label]
        figs = ip["figs"]
        lo_c = code_at(ip["lo"], ip["base"])
        (qn, qv), (dn_lo, dv_lo), (dn_hi, dv_hi), _ = f["nominal"]
        figure(f"nominal_quarter_err_ps_{label}", abs(qv))
        figure(f"nominal_duty_min_pct_{label}", dv_lo)
        figure(f"nominal_duty_max_pct_{label}", dv_hi)
        log(f"# {label} nominal: quarter {qv:+.3f} ps at {qn}; duty {dv_lo:.3f} % ({dn_lo}) to {dv_hi:.3f} % ({dn_hi})")
        figure(f"inplace_flip_coarse_{label}", lo_c[0], "d")
        figure(f"inplace_flip_fine_{label}", lo_c[1], "d")
        figure(f"inplace_flip_position_{label}", f["p0"] - ip["lo"] + lo_c[1], ".3f")
        figure(f"inplace_flip_err_ps_{label}", ip["theta"])
        figure(f"inplace_flip_below_ps_{label}", ip["theta_bracket"][0])
        figure(f"inplace_flip_above_ps_{label}", ip["theta_bracket"][1])
        figure(f"inplace_flip_misread_{label}", ip["misread"], "d")
        for name, p in (("lo", ip["lo"]), ("hi", ip["hi"])):
            figure(f"inplace_line_err_ps_{label}_{name}_ldlow", figs[p]["e"]["low"])
            figure(f"inplace_line_err_ps_{label}_{name}_ldhigh", figs[p]["e"]["high"])
            if figs[p]["bb"] is not None:
                figure(f"inplace_logic_decision_{label}_{name}", figs[p]["bb"], "d")
        figure(f"inplace_codes_visited_{label}", len(figs), "d")
        code = r["codes"][0 if label == "3g6" else 1]
        figure(f"line_deck_coarse_{label}", code[0], "d")
        figure(f"line_deck_fine_{label}", code[1], "d")
    figure("pd_nominal_flip_ps", r["nom_pd"]["flip_ps"])
    figure("line_decks", len([name for name in r["cpu_runs"] if name.startswith("line_")]), "d")
    for seed in r["seeds"]:
        codes, settle = r["line_at"][seed]
        figure(f"line_deck_settle_seed{seed}", settle, "d")
        figure(f"line_deck_count_seed{seed}", r["line_decks"][seed], "d")
        log(f"# seed {seed}: line deck at {code_name(codes[0])}, {code_name(codes[1])}, settling {settle}, "
            f"deck {r['line_decks'][seed]}; " + " ".join(
                f"{label} {ev['freq'][label]['seeds'][seed]['first_offset']:+.2f} then "
                f"{ev['freq'][label]['seeds'][seed]['deck_offset']:+.2f} codes from the flip" for label in LABELS))
        for label in LABELS:
            s = ev["freq"][label]["seeds"][seed]
            if len(s["decks"]) == 2:
                base = r["inplace"][label]["base"]
                log(f"# seed {seed} {label}: line change linear between the decks at "
                    f"{code_name(code_at(s['decks'][0], base))} and {code_name(code_at(s['decks'][1], base))}, "
                    f"flip at {s['pstar']:.2f}")
    for label, f in ev["freq"].items():
        for seed, s in f["seeds"].items():
            c, fine = code_at(s["lo"], r["inplace"][label]["base"])
            tag = f"{label}_seed{seed}"
            figure(f"quarter_err_ps_{tag}", abs(s["figure"]))
            figure(f"quarter_signed_ps_{tag}", s["figure"])
            figure(f"flip_lo_coarse_{tag}", c, "d")
            figure(f"flip_lo_fine_{tag}", fine, "d")
            figure(f"flip_shift_codes_{tag}", s["pstar"] - s["p0"])
            figure(f"line_deck_offset_codes_{tag}", s["deck_offset"])
            figure(f"line_deck_first_offset_codes_{tag}", s["first_offset"])
            for term in TERMS:
                figure(f"term_{term}_ps_{tag}", s["terms"][term])
            figure(f"terms_residual_ps_{tag}", s["residual"])
            ch, lch = s["changes"], s["line"]
            for k, d in enumerate(lch["masters"], 1):
                figure(f"change_master{k}_ps_{tag}", d)
            figure(f"change_detector_ps_{tag}", s["d_pd"])
            figure(f"change_skew_mpd_ps_{tag}", lch["skew_mpd"])
            for edge in EDGES:
                figure(f"change_slave_{edge}_ps_{tag}", ch[f"slave_{edge}"])
                figure(f"change_skew_so_{edge}_ps_{tag}", ch[f"skew_so_{edge}"])
                figure(f"change_buffers_{edge}_ps_{tag}", ch[f"obuf90_{edge}"] - ch[f"obuf0_{edge}"])
            figure(f"duty_min_pct_{tag}", s["duty_min"][1])
            figure(f"duty_max_pct_{tag}", s["duty_max"][1])
            for which in ("min", "max"):
                for block, v in s["duty_terms"][which].items():
                    figure(f"duty_{which}_change_{block}_pct_{tag}", v)
            log(f"# {tag}: {s['figure']:+.3f} ps at {s['worst']}, flip {s['pstar'] - s['p0']:+.2f} codes from "
                f"nominal; " + " ".join(f"{t} {s['terms'][t]:+.3f}" for t in TERMS)
                + f"; duty {s['duty_min'][1]:.3f} to {s['duty_max'][1]:.3f} %")
        for term in TERMS[1:]:
            values = [s["terms"][term] for s in f["seeds"].values()]
            figure(f"term_spread_ps_{label}_{term}", spread(values, term))


def cpu_minutes():
    """User and system CPU of this process and its finished children (ngspice), minutes."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    return measure.child_cpu_minutes() + (own.ru_utime + own.ru_stime) / 60


def parse_seeds(text):
    """A seed list from text such as "1001-1032" or "9-24,30": positive whole numbers, ranges
    rising, no seed twice."""
    seeds = []
    for part in text.split(","):
        m = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not m:
            raise BenchError(f"seed list {text!r}: cannot read {part!r}")
        first, last = int(m[1]), int(m[2] or m[1])
        if first < 1 or last < first:
            raise BenchError(f"seed list {text!r}: {part!r} is no rising range of positive seeds")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        raise BenchError(f"seed list {text!r} names a seed twice")
    if len(seeds) < 2:
        raise BenchError(f"seed list {text!r}: the spreads need two seeds or more")
    return tuple(seeds)


def setup(corner_name, tag=""):
    """(folder, corner, env, header, cells, vdd, sigma) under signoff or by hand."""
    if tag and os.environ.get("SIGNOFF_DIR"):
        raise BenchError("a named run (--name) is made by hand, outside signoff")
    folder, header, cells, corner, env = ngrun.bench_environment(
        corner_name, ROOT / "build" / f"mismatch{tag}-{corner_name}")
    env = dict(env)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
    if not vdd:
        raise BenchError("the corner's header sets no vdd")
    found = re.search(r"^\.param\s+sigvt\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
    sig = os.environ.get("SIGNOFF_SIGVT") or (found[1] if found else None)
    if sig is None:
        raise BenchError("no sigma: neither SIGNOFF_SIGVT nor a sigvt parameter in the header")
    return Path(folder), corner, env, header, cells, float(vdd[1]), float(sig)


def whole_core_check(bench, r, ev):
    """The whole core of every seed (every device's offset, the same draws) at each frequency,
    its flip searched from the per-block sums' own codes: its flip codes, worst quarter error
    and duty beside the per-block sums', and the spread of each over the seeds."""
    jobs = {}
    for label, fin in FREQS:
        ip = r["inplace"][label]
        slope = ip["figs"][ip["hi"]]["e"]["low"] - ip["figs"][ip["lo"]]["e"]["low"]
        for seed in r["seeds"]:
            start = ev["freq"][label]["seeds"][seed]["lo"]
            jobs[(label, seed)] = bench.pool.submit(bench.core, f"check_{label}_seed{seed}", fin, start,
                                                    ip["base"], slope, seed)
    rows = {}
    for (label, seed), job in jobs.items():
        figs, pairs = job.result()
        by_pos = {g["pos"]: g for g in figs}
        theta, below, above, _ = threshold([e for e, _ in pairs], [d for _, d in pairs])
        e_low = {p: g["e"]["low"] for p, g in by_pos.items()}
        bracket = span_bracket(e_low, theta, below, above)
        if bracket is None:
            raise BenchError(f"check {label} seed {seed}: no two adjacent codes bracket the flip {theta:+.2f} ps")
        if flip_bracket(e_low, theta) is None:
            log(f"# check {label} seed {seed}: the flip {theta:+.3f} ps ({below:+.3f} to {above:+.3f}) lies "
                f"outside {code_name(code_at(bracket[0], r['inplace'][label]['base']))} to the next code's errors "
                f"({e_low[bracket[0]]:+.3f} to {e_low[bracket[1]]:+.3f} ps), inside its span: that pair taken")
        q = {f"{p} {edge} {st}": by_pos[p]["q"][(edge, st)] for p in bracket for edge in EDGES for st in STATES}
        d = {f"{p} {out} {st}": by_pos[p]["duty"][(out, st)] for p in bracket for out in OUTS for st in STATES}
        rows[(label, seed)] = {"lo": bracket[0], "quarter": worst_abs(q)[1], "duty_min": extreme(d, False)[1],
                               "duty_max": extreme(d, True)[1], "codes": len(figs)}
    for label, _ in FREQS:
        blocks, cores = [], []
        for seed in r["seeds"]:
            s, c = ev["freq"][label]["seeds"][seed], rows[(label, seed)]
            tag = f"{label}_seed{seed}"
            figure(f"check_flip_lo_blocks_{tag}", s["lo"] - r["inplace"][label]["lo"], "d")
            figure(f"check_flip_lo_core_{tag}", c["lo"] - r["inplace"][label]["lo"], "d")
            figure(f"check_quarter_ps_blocks_{tag}", s["figure"])
            figure(f"check_quarter_ps_core_{tag}", c["quarter"])
            figure(f"check_duty_min_pct_blocks_{tag}", s["duty_min"][1])
            figure(f"check_duty_min_pct_core_{tag}", c["duty_min"])
            figure(f"check_duty_max_pct_blocks_{tag}", s["duty_max"][1])
            figure(f"check_duty_max_pct_core_{tag}", c["duty_max"])
            blocks.append(s["figure"])
            cores.append(c["quarter"])
        blocks, cores = np.array(blocks), np.array(cores)
        figure(f"check_quarter_spread_ps_blocks_{label}", float(np.std(blocks, ddof=1)))
        figure(f"check_quarter_spread_ps_core_{label}", float(np.std(cores, ddof=1)))
        figure(f"check_quarter_worst_ps_blocks_{label}", float(np.max(np.abs(blocks))))
        figure(f"check_quarter_worst_ps_core_{label}", float(np.max(np.abs(cores))))
        figure(f"check_quarter_diff_ps_max_{label}", float(np.max(np.abs(np.abs(blocks) - np.abs(cores)))))
        figure(f"check_flip_agree_{label}", sum(ev["freq"][label]["seeds"][s]["lo"] == rows[(label, s)]["lo"]
                                                for s in r["seeds"]), "d")
    return rows


def cells_key(cells):
    return hashlib.sha256((cells + (ROOT / "cells" / "lq_core.sp").read_text()).encode()).hexdigest()


def main():
    ap = argparse.ArgumentParser(description="quarter error and duty over fixed mismatch seeds")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--analyse", action="store_true", help="evaluate the corner's saved runs again")
    ap.add_argument("--check", action="store_true",
                    help="then whole-core runs of every seed beside the per-block sums (outside CI)")
    ap.add_argument("--seeds", help="other seeds than the fixed ones, such as 1001-1032 (outside CI, with --name)")
    ap.add_argument("--name", help="a run's name: its folder build/mismatch-NAME-CORNER and its figures' prefix")
    a = ap.parse_args()
    global FIGURE_PREFIX
    seeds = SEEDS if a.seeds is None else parse_seeds(a.seeds)
    if a.name is not None and not re.fullmatch(r"[a-z][a-z0-9]*", a.name):
        raise BenchError(f"run name {a.name!r}: lower-case letters and digits")
    if seeds != SEEDS and a.name is None:
        raise BenchError("a run on other seeds than the fixed ones needs a --name (its folder and figures)")
    FIGURE_PREFIX = f"{a.name}_" if a.name else ""
    import pickle
    started = time.time()
    folder, corner, env, header, cells, vdd, sigma = setup(a.corner, f"-{a.name}" if a.name else "")
    saved = folder / "results.pkl"
    bench = Bench(corner, folder, env, header, cells, vdd, sigma, seeds)
    key = cells_key(cells)
    old = pickle.loads(saved.read_bytes()) if saved.exists() else None
    if old is not None and a.analyse and tuple(old.get("seeds", ())) != seeds:
        raise BenchError(f"{saved}: saved for seeds {old.get('seeds')}, not {seeds}")
    if a.analyse or (a.check and old is not None and old.get("cells_key") == key and tuple(old.get("seeds", ())) == seeds):
        if old is None:
            raise BenchError(f"{saved}: no saved runs")
        r = old
        log(f"# the runs saved in {saved}")
    else:
        r = bench.run()
        r["cells_key"] = key
        saved.write_bytes(pickle.dumps(r))
    ev = evaluate(r)
    report(r, ev)
    for name, minutes in r["cpu"].items():
        log(f"# cpu minutes, {name}: {minutes:.2f}")
    if a.check:
        before = cpu_minutes()
        whole_core_check(bench, r, ev)
        figure("check_cpu_minutes", cpu_minutes() - before, ".2f")
    figure("bench_cpu_minutes", cpu_minutes(), ".2f")
    figure("bench_minutes", (time.time() - started) / 60, ".2f")
    figure("seeds", len(seeds), "d")
    figure("sigma_mv", sigma * 1e3, ".2f")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, NetlistError) as error:
        raise SystemExit(f"mismatch bench failed: {error}")
