#!/usr/bin/env python3
"""Code-step bench: least output pulse through the code changes at 4.4 GHz."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches import kitcells, ngrun, slots
from model import measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

FIN = 4.4e9
MAX_STEP = "2.5p"
RESET_END = 0.32e-9        # rst_n high from here (uic starts ck_div high for a moment)
SETTLE = 0.3e-9            # latches closed and nodes settled this long after a ck_div rise
FIRST_RISE = 1.3e-9        # the divider's first ck_div rise comes within about 1 ns of reset
DIV_PERIOD = 8 / FIN
PAUSE_MARGIN = 10e-12
RAIL = 0.1                 # a stored bit within this fraction of vdd of a rail is firm
POLL_S = 0.2
SWEEP_CODES = [(c, f) for c in range(5) for f in (0, 63)]
SWEEP_PERIODS = 2          # periods at each code of the delay sweep; the last one is timed
LOCK_FINE = (16, 47)       # the lock code's fine part, so that the 16-step stays inside its coarse code
MEAS = (0xFF, 0)           # the measurement code (c bus, f bus)
STORED_C = [f"xs1.cq{i}" for i in range(8)]
STORED_F = [f"xs1.fq{i}" for i in range(6)]
# the slave's own code bus, as on the core's XS1
SLAVE_BUS = [f"cs{i}" for i in range(8)] + [f"fs{i}" for i in range(6)]
BUS = SLAVE_BUS + ["oe", "tdc_en"]
SEQUENCE_PROBES = " ".join(f"v({n})" for n in ["out0", "out90", "ck_div", "ck_s", "s1"] + BUS + STORED_C + STORED_F)
PAUSE_PROBES = " ".join(f"v({n})" for n in ["ck_div"] + STORED_C + STORED_F)
FAILED_MEAS = re.compile(r"^\s*(\w+)\s*=\s*failed|^\s*\.?meas\w*\s.*\bfailed\b", re.I | re.M)
PAUSE_REQUESTED = re.compile(r"^\s*doAnalyses: pause requested\s*$")
PAUSE_INTERRUPTED = re.compile(r"^\s*(run )?simulation interrupted\s*$")
PAUSE_CONDITION = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when time >")
END_CHECK = re.compile(r"^\s*t_end_check\s*=\s*[-+0-9.eE]+\s*$", re.M)


class BenchError(Exception):
    """A run that gives no figure."""


# ---------------------------------------------------------------- pulses (tested)

def edge_list(t, v, level):
    """Crossings of level as (times, rising), in time order; rising and falling alternate."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    times = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(len(rises), bool), np.zeros(len(falls), bool)))
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    if len(times) > 1 and (np.any(rising[1:] == rising[:-1]) or np.any(np.diff(times) <= 0)):
        raise MeasureError("crossings do not alternate")
    return times, rising


def low_stretches(t, v, level):
    """Intervals (start, end) where v is below level, including one open at either end of the run."""
    times, rising = edge_list(t, v, level)
    starts = list(times[~rising])
    ends = list(times[rising])
    if v[0] < level:
        starts.insert(0, t[0])
    if v[-1] < level:
        ends.append(t[-1])
    if len(starts) != len(ends):
        raise MeasureError("low stretches do not pair up")
    return list(zip(starts, ends))


def pulses(t, v, level, holds=(), period=None):
    """Complete pulses of v at level as an array of rows (start, end, high).

    A pulse runs from one crossing to the next, so the part before the first crossing and after
    the last one (the incomplete first and last pulse) is never a pulse. A pulse that overlaps a
    hold (an interval where oe is low) and is longer than period is the output held by oe and is
    left out; so is nothing else.
    """
    times, rising = edge_list(t, v, level)
    if len(times) < 2:
        raise MeasureError(f"{len(times)} crossings of {level:.3g} V, no complete pulse")
    rows = np.column_stack((times[:-1], times[1:], rising[:-1].astype(float)))
    if len(holds):
        if not (period and period > 0):
            raise MeasureError("holds need the period")
        keep = np.ones(len(rows), bool)
        for start, end in holds:
            overlap = (rows[:, 0] < end) & (rows[:, 1] > start)
            keep &= ~(overlap & (rows[:, 1] - rows[:, 0] > period))
        rows = rows[keep]
    return rows


def least_pulse(by_output):
    """The shortest pulse over the outputs: (width, output, start, high); the first on a tie."""
    best = None
    for name, rows in by_output.items():
        rows = np.asarray(rows, dtype=float)
        if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) == 0:
            raise MeasureError(f"{name}: no pulses")
        widths = rows[:, 1] - rows[:, 0]
        if not np.all(np.isfinite(widths)) or np.any(widths <= 0):
            raise MeasureError(f"{name}: a pulse of no length")
        k = int(np.argmin(widths))
        if best is None or widths[k] < best[0]:
            best = (float(widths[k]), name, float(rows[k, 0]), bool(rows[k, 2]))
    if best is None:
        raise MeasureError("no outputs")
    return best


def check_log(text, pauses=0, finished=True):
    """Raise MeasureError unless an ngspice log shows a good transient with no failed measure.

    A run paused on purpose prints its three pause lines exactly `pauses` times each, and they are
    taken out before the check. A run that ended at its last pause (finished False) never prints
    its data rows, so its t_end_check measure must show a value in their place.
    """
    if not isinstance(text, str) or not text.strip():
        raise MeasureError("empty ngspice log")
    lines = text.splitlines()
    for pattern in (PAUSE_REQUESTED, PAUSE_INTERRUPTED, PAUSE_CONDITION):
        count = sum(1 for line in lines if pattern.search(line))
        if count != pauses:
            raise MeasureError(f"'{pattern.pattern}' {count} times in the log, expected {pauses}")
    kept = "\n".join(line for line in lines if not (PAUSE_REQUESTED.search(line) or PAUSE_INTERRUPTED.search(line)))
    failed = [m[0].strip() for m in FAILED_MEAS.finditer(kept)]
    if failed:
        raise MeasureError("measure failed: " + " | ".join(failed[:3]))
    measure.check_ngspice_log(kept, finished)
    if not finished and not END_CHECK.search(kept):
        raise MeasureError("a run ended at its pause shows no t_end_check value")


# ---------------------------------------------------------------- the early stop (tested)

def code_bits(c, f):
    return tuple((c >> i) & 1 for i in range(8)) + tuple((f >> i) & 1 for i in range(6))


def stop_after(rows, stored, vdd):
    """The row after whose load phase the sequence stops, or None to run on.

    stored[k] holds the 14 levels of the stored code (c0..c7, f0..f5) after row k's load phase,
    for the rows read so far. A row counts when its bus differs from the stored code, so the change
    did not land. The second counted row stops the sequence when the stored code, firm at a rail
    in every bit, has not moved since the first one: the latch window then repeats every ck_div
    cycle and no later change can land. A moved or unsettled stored code starts the count again.
    Row 0 is the reset value and never counts.
    """
    if len(stored) > len(rows):
        raise MeasureError(f"{len(stored)} stored codes for {len(rows)} rows")
    held = None
    for k in range(1, len(stored)):
        levels = [float(v) for v in stored[k]]
        if len(levels) != len(STORED_C) + len(STORED_F):
            raise MeasureError(f"row {k}: {len(levels)} stored levels")
        if not all(v <= RAIL * vdd or v >= (1 - RAIL) * vdd for v in levels):
            held = None
            continue
        code = tuple(int(v > vdd / 2) for v in levels)
        if held is not None and code != held:
            held = None
        if code == code_bits(rows[k]["c"], rows[k]["f"]):
            continue
        if held is not None:
            return k
        held = code
    return None


def stored_reads(w, count, vdd):
    """The ck_div rises after reset and the stored code's levels after each row's load phase (the
    row's own rise plus SETTLE), for at most count rows inside the waveforms w."""
    t = w["time"]
    rises = measure.crossings(t, w["ck_div"], vdd / 2, "rise")
    rises = rises[rises > RESET_END]
    reads = rises[:count] + SETTLE
    reads = reads[reads <= t[-1]]
    levels = [measure.sample(t, w[n], reads) for n in STORED_C + STORED_F]
    return rises, [[float(column[k]) for column in levels] for k in range(len(reads))]


def simulated_rows(path, rows, vdd):
    """How many rows a finished run simulated: up to the row stop_after ended it at, or all."""
    w = measure.load_wrdata(path, ["ck_div"] + STORED_C + STORED_F)
    _, stored = stored_reads(w, len(rows), vdd)
    k = stop_after(rows, stored, vdd)
    return len(rows) if k is None else k + 1


# ---------------------------------------------------------------- the sequence (tested)

def logic_constants(root=ROOT):
    """K (fine steps per coarse step) and the SEARCH sizes, read from the logic's sources."""
    logic = (root / "rtl" / "lq_logic.sv").read_text()
    k = re.search(r"parameter\s+logic\s*\[6:0\]\s*K\s*=\s*7'd(\d+)", logic)
    seq = (root / "rtl" / "lq_seq.sv").read_text()
    first = re.findall(r"ssize_n\s*=\s*\d+'d(\d+)", seq)
    if not k or not first:
        raise BenchError("K or the first SEARCH size not found in rtl/")
    size, sizes = max(int(s) for s in first), []
    while size >= 1:
        sizes.append(size)
        size //= 2
    return int(k[1]), sorted(set(sizes) | {16})


def fine_middle(root=ROOT):
    """FMID, the decoder's fine code at the middle of a coarse step, read from the logic."""
    logic = (root / "rtl" / "lq_logic.sv").read_text()
    fmid = re.search(r"parameter\s+logic\s*\[5:0\]\s*FMID\s*=\s*6'd(\d+)", logic)
    if not fmid:
        raise BenchError("FMID not found in rtl/lq_logic.sv")
    return int(fmid[1])


def thermometer(coarse):
    return (1 << coarse) - 1


def row(name, kind, code, oe, tdc_en=0, move=None):
    return {"name": name, "kind": kind, "c": code[0], "f": code[1], "oe": oe, "tdc_en": tdc_en,
            "move": move}


def track_step(code, centre, up, size, k):
    """The code (C, f) after one tracker step from code, as rtl/lq_track.sv makes it: f +- size,
    a hand-over past a fine end (f + size > 63 -> C + 1, f + size - K; f - size < 0 -> C - 1,
    f - size + K, clamped to 0..63), and a step cut at the code end where the coarse code would
    leave centre +- 1 or 0..7."""
    c, f = code
    c_hi, c_lo = min(7, centre + 1), max(0, centre - 1)
    fs = f + size if up else f - size
    if fs > 63:
        return (c + 1, min(max(fs - k, 0), 63)) if c < c_hi else (c, 63)
    if fs < 0:
        return (c - 1, min(max(fs + k, 0), 63)) if c > c_lo else (c, 0)
    return c, fs


def coarse_line(delay, c):
    """The swept delays (f0, f63) of coarse code c, checked."""
    if (c, 0) not in delay or (c, 63) not in delay:
        raise MeasureError(f"C{c}: the sweep lacks f0 or f63")
    d0, d63 = delay[(c, 0)], delay[(c, 63)]
    if not (math.isfinite(d0) and math.isfinite(d63)):
        raise MeasureError(f"C{c}: a swept delay is not a number")
    if d63 <= d0:
        raise MeasureError(f"C{c}: delay at f63 not above f0")
    return d0, d63


def equal_delay_fine(delay, code, coarse):
    """The fine code at coarse whose delay equals that of code (C, f), on the sweep's straight
    line within each coarse code, rounded to the nearest code and clamped to 0..63."""
    c, f = code
    d0, d63 = coarse_line(delay, c)
    target = d0 + (d63 - d0) * f / 63
    e0, e63 = coarse_line(delay, coarse)
    fine = math.floor((target - e0) / (e63 - e0) * 63 + 0.5)
    return min(max(fine, 0), 63)


def slave_handovers(delay, boundaries):
    """The slave's hand-over codes at each boundary b, as {b: (down, up)}: down is the fine code
    at C = b of the delay of C = b + 1 f0, up the fine code at C = b + 1 of the delay of C = b
    f63. The masters search these codes after their own hand-over, and the slave then moves to
    them in one change."""
    return {b: (equal_delay_fine(delay, (b + 1, 0), b), equal_delay_fine(delay, (b, 63), b + 1))
            for b in boundaries}


def lock_positions(delay, k, fin=FIN):
    """Code positions (K C + f, fine steps from C0 f0, the tracker's own coordinate) where the
    swept segment delay, linear in f within each coarse code, is a quarter period at fin."""
    quarter = 0.25 / fin
    points = []
    for c in sorted({c for c, _ in delay}):
        d0, d63 = coarse_line(delay, c)
        f = (quarter - d0) / (d63 - d0) * 63
        if 0 <= f <= 63:
            points.append(k * c + f)
    if not points:
        raise MeasureError("no swept coarse code holds a quarter period")
    return points


def loadable_codes(points, reach, k, fmid):
    """Codes (C, f) that a count can load: every code position p within SEARCH's reach of a lock
    position (a count farther off could not be corrected by SEARCH), put where the decoder puts
    it, at C = floor((p - fmid + K/2) / K) (fine codes fmid - K/2 to fmid + K/2 - 1), C0 and C7
    taking what lies beyond the line's ends."""
    low = int(np.floor(min(points) - reach))
    high = int(np.ceil(max(points) + reach))
    first = fmid - k // 2
    codes = set()
    for p in range(low, high + 1):
        c = min(7, max(0, (p - first) // k))
        codes.add((c, min(63, max(0, p - k * c))))
    return sorted(codes)


def handover_boundaries(loadable):
    """Boundaries b (between C = b and b + 1) inside the tracker's coarse window, centre +- 1,
    of some loadable centre."""
    return sorted({b for c in loadable for b in (c - 1, c) if 0 <= b <= 6})


class Walk:
    """The bus rows and the tracker's state (code, window centre) as the logic moves them."""

    def __init__(self, code, k, sizes):
        self.k, self.sizes = k, sizes
        self.code, self.centre = code, code[0]
        self.rows = [row("start", "start", self.bus(), 0, move=("load",) + code)]
        self.reaches = 0

    def bus(self):
        return (thermometer(self.code[0]), self.code[1])

    def add(self, name, kind, oe, move, tdc_en=0, bus=None):
        self.rows.append(row(name, kind, bus or self.bus(), oe, tdc_en, move))

    def step(self, name, kind, up, size):
        self.code = track_step(self.code, self.centre, up, size, self.k)
        self.add(name, kind, 1, ("step", int(up), size))

    def load(self, name, kind, code, oe):
        self.code, self.centre = code, code[0]
        self.add(name, kind, oe, ("load",) + code)

    def hold(self, name, kind, oe, tdc_en=0, bus=None):
        self.add(name, kind, oe, ("hold",), tdc_en, bus)

    def hand_over(self, name, kind, code):
        self.code = code
        self.add(name, kind, 1, ("handover",) + code)

    def path(self, start, target, centre=None):
        """The fewest tracker steps (up, size) from start to target inside the window of centre
        (by default the walk's own), or None."""
        centre = self.centre if centre is None else centre
        if start == target:
            return []
        seen, frontier = {start: None}, [start]
        while frontier:
            following = []
            for code in frontier:
                for size in self.sizes:
                    for up in (True, False):
                        after = track_step(code, centre, up, size, self.k)
                        if after in seen:
                            continue
                        seen[after] = (code, up, size)
                        if after == target:
                            steps = []
                            while seen[after] is not None:
                                after, up, size = seen[after]
                                steps.append((up, size))
                            return steps[::-1]
                        following.append(after)
            frontier = following
        return None

    def reach(self, target):
        steps = self.path(self.code, target)
        if steps is None:
            raise BenchError(f"no tracker steps from C{self.code[0]} f{self.code[1]} to C{target[0]} f{target[1]}")
        for up, size in steps:
            self.reaches += 1
            self.step(f"reach{self.reaches}_{size}_{'up' if up else 'down'}", "reach", up, size)

    def lose_lock(self):
        """A loss of lock as the logic makes it: oe falls, two cycles, the measurement code, two
        cycles, tdc_en."""
        self.hold("lost_oe_fall", "oe_fall", 0)
        self.hold("lost_wait1", "lost_wait", 0)
        self.add("lost_meas", "lost_meas", 0, ("meas",), bus=MEAS)
        self.hold("lost_wait2", "lost_wait", 0, bus=MEAS)
        self.hold("lost_tdc_en", "lost_tdc_en", 0, 1, bus=MEAS)


def pair_starts(b):
    """The two orders of a boundary's hand-overs: (first start, first up, second start)."""
    top, bottom = (b, 63), (b + 1, 0)
    return [(top, True, bottom), (bottom, False, top)]


def sequence_rows(lock, handovers, k, sizes, loadable=()):
    """The bench's rows, each a load, a step of the tracker, a hand-over of the slave or a hold:
    from the lock code, the oe rise and every fine size up and back; then both of the slave's
    hand-overs at each boundary of handovers ({b: (down, up)} fine codes, from slave_handovers),
    C+1 f0 -> C down and C f63 -> C+1 up, reached by the tracker's own steps inside its window;
    then a loss of lock while enabled. A boundary outside the lock code's window is reached
    after the loss of lock, from the loadable code (loadable, (C, f) pairs) nearest it, with oe
    raised again.

    At a hand-over in lock the masters step past the fine end and search while the slave holds
    its code, so the search leaves the slave's bus as it is and takes no row; the slave's one
    change follows, and the window centre stays. The logic searches with oe low and raises oe
    only with lock; the bench runs every step with oe high, the harder case. The order of the
    step sizes on the way to a boundary is the bench's own, each step being one the tracker
    makes from that code.
    """
    walk = Walk(lock, k, sizes)
    walk.hold("oe_rise_lock", "oe_rise", 1)
    for size in sizes:
        walk.step(f"fine{size}_up", f"fine{size}_up", True, size)
        walk.step(f"fine{size}_down", f"fine{size}_down", False, size)
    if walk.code != lock:
        raise BenchError(f"the fine steps left the lock code for C{walk.code[0]} f{walk.code[1]}")

    left, lost = sorted(handovers), False
    while left:
        # the nearest boundary inside the window, in either order of its hand-overs
        inside = [b for b in left if walk.centre - 1 <= b <= walk.centre]
        options = []
        for b in inside:
            for first, up, second in pair_starts(b):
                steps = walk.path(walk.code, first)
                if steps is not None:
                    options.append((len(steps), b, first, up, second))
        if not options:
            if lost:
                raise BenchError(f"no loadable code reaches the boundaries {left}")
            walk.lose_lock()
            lost = True

            # the loadable code nearest a boundary left, by the tracker's steps
            best = None
            for code in loadable:
                for b in left:
                    if not code[0] - 1 <= b <= code[0]:
                        continue
                    for first, _, _ in pair_starts(b):
                        steps = walk.path(code, first, code[0])
                        if steps is not None and (best is None or len(steps) < best[0]):
                            best = (len(steps), code)
            if best is None:
                raise BenchError(f"no loadable code has the boundaries {left} inside its window")
            code = best[1]
            walk.load(f"load_c{code[0]}_f{code[1]}", "load", code, 0)
            walk.hold(f"oe_rise_c{code[0]}_f{code[1]}", "oe_rise", 1)
            continue
        _, b, first, up, second = min(options)
        left.remove(b)
        for start, direction in ((first, up), (second, not up)):
            walk.reach(start)
            way = "up" if direction else "down"
            code = (b + 1, handovers[b][1]) if direction else (b, handovers[b][0])
            walk.hand_over(f"slave_handover_{way}_c{b}", f"slave_handover_{way}", code)

    if not lost:
        walk.lose_lock()
    return walk.rows


def hex_rows(rows, depth=128):
    words = [(r["tdc_en"] << 15) | (r["oe"] << 14) | (r["f"] << 8) | r["c"] for r in rows]
    if len(words) > depth:
        raise BenchError(f"{len(words)} rows, the sequencer holds {depth}")
    words += [words[-1]] * (depth - len(words))
    return "".join(f"{w:04x}\n" for w in words)


# ---------------------------------------------------------------- decks

def output_path(bus, sequencer, supply="Vdd vdd 0 {vdd}"):
    """Input buffer, slave segment and both output buffers with the core's loads."""
    return f"""{supply}
Vss vss 0 0
* reference: 15 ps edges behind 50 ohm (bench parts)
Vck src 0 pulse(0 {{vdd}} {{0.1*per}} 15p 15p {{0.5*per-15p}} {{per}})
Rsrc src ck_pad {{50*rmul}}
XIN ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss lq_inbuf
XS1 ck_s s1 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 {bus} rst_n vdd vss lq_seg
XTDS ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 vdd vss lq_tdcdummy
* the TDC samplers' off-state copies on the slave output and the replica clocks
XTU5 s1 vdd vss lqt_dummy
XTU6 ck_m vdd vss lqt_dummy
XTU7 ck_s vdd vss lqt_dummy
XTU8 ck_pd vdd vss lqt_dummy
XTU9 ck_o vdd vss lqt_dummy
XO0 ck_o oe out0 vdd vss lq_obuf
XO90 s1 oe out90 vdd vss lq_obuf
Cl0 out0 0 10f
Cl90 out90 0 10f
* the core's loads on the slave output and the replica clocks
XL5 s1 vdd vss lq_segin
XL7 ck_o vdd vss lq_stdin
XL8 ck_m vdd vss lq_segin
XL9 ck_s vdd vss lq_segin
XL10 ck_pd vdd vss lq_segin
XL11 ck_o vdd vss lq_segin
* first master segment's input on ck_m, the detector's clock input and XL6 on ck_pd
XM1 ck_m vdd vss lq_segin
XPD ck_pd vdd vss lq_stdin
XL6 ck_pd vdd vss lq_stdin
Cs1 s1 0 {{cwire}}
Cckm ck_m 0 {{cwire}}
Cckpd ck_pd 0 {{cwire}}
Ccks ck_s 0 {{cwire}}
Ccko ck_o 0 {{cwire}}
Cckx ck_x 0 {{cwire}}
{sequencer}"""


LOADS = """* ---- bench-side loads of the blocks left out
.subckt cs_gate in vdd vss nfin=1
Np y in vdd vdd pmos_rvt l=20n nfin={nfin}
Nn y in vss vss nmos_rvt l=20n nfin={nfin}
Cy y 0 {cwire}
.ends
"""


def sweep_deck(fin=FIN, codes=SWEEP_CODES, periods=SWEEP_PERIODS, probes=("ck_s", "s1"),
               title="sweep: slave segment delay at a few codes"):
    """The output path at fin with ld high and c7 set, so the slave's latches follow the bus,
    which steps through codes every `periods` periods."""
    per = 1 / fin
    hold = periods * per
    sources = []
    for i in range(8):
        sources.append((f"cs{i}", [1 if i == 7 else (thermometer(c) >> i) & 1 for c, _ in codes]))
    for i in range(6):
        sources.append((f"fs{i}", [(f >> i) & 1 for _, f in codes]))
    lines = []
    for name, bits in sources:
        points = [f"0 {{{bits[0]}*vdd}}"]
        for j in range(1, len(bits)):
            at = j * hold
            points.append(f"{at:.6e} {{{bits[j - 1]}*vdd}} {at + 10e-12:.6e} {{{bits[j]}*vdd}}")
        lines.append(f"V{name} {name} 0 pwl({' '.join(points)})")
    # run one period past the last code: at ss the slowest code's output rise came after it
    stop = len(codes) * hold + per
    bus = " ".join(SLAVE_BUS) + " ld"
    sequencer = "\n".join(lines) + "\nVld ld 0 {vdd}\nVoe oe 0 {vdd}\nVrst rst_n 0 pwl(0 0 20p 0 30p {vdd})\n"
    return f"""* {title}, {fin / 1e9:.1f} GHz
.include header.spice
.include cells.spice
.param per={per:.6e}
{output_path(bus, sequencer)}
.options method=trap klu
.tran 1p {stop:.6e} 0 {MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata sweep.txt {" ".join(f"v({name})" for name in probes)}
.endc
.end
"""


# one segment's latch input, closed, measured at tt (fF): a coarse bit and f4, f5 (two-fin
# transmission gates), f0 to f3 (one fin)
LATCH_PIN_FF = {**{f"cs{i}": 0.047 for i in range(8)}, **{f"fs{i}": 0.024 for i in range(4)},
                "fs4": 0.047, "fs5": 0.047}


def bus_drivers():
    """The kit buffers onto the slave's bus, oe and tdc_en, each with its wire. A bus bit keeps
    the load of a bit that runs to all five segments (five wires and four closed latch inputs),
    more than the slave's own bus carries in the core, so that the bench's figures stand."""
    nets = [(f"b{name}", name, f"{{5*cwire+{4 * pin:.3f}e-15*cmul}}") for name, pin in LATCH_PIN_FF.items()]
    nets += [("boe", "oe", "{2*cwire}"), ("btdc_en", "tdc_en", "{cwire}")]
    try:
        return kitcells.bus_drivers(nets)
    except kitcells.KitError as error:
        raise BenchError(f"bus drivers: {error}")


def main_deck(stop):
    """The sequence's deck for ngspice's pipe mode: no control block, the bench sends the commands."""
    per = 1 / FIN
    bus = " ".join(SLAVE_BUS) + " ld"
    sequencer = """Vrst rst_n 0 pwl(0 0 300p 0 320p {vdd})
XDIV ck_x rst_n ck_div ld strobe vdd vss lq_div8
* the divider's other loads: four more window gates on ld (3 fins), the detector's recapture
* inverter on ck_div, the TDC's 4-fin sampling gate on ck_x and strobe, the reference detector's
* standard input on ck_x
XLD1 ld vdd vss cs_gate nfin=3
XLD2 ld vdd vss cs_gate nfin=3
XLD3 ld vdd vss cs_gate nfin=3
XLD4 ld vdd vss cs_gate nfin=3
XCD ck_div vdd vss cs_gate nfin=1
XCX1 ck_x vdd vss cs_gate nfin=4
XCX2 ck_x vdd vss lq_stdin
XST strobe vdd vss cs_gate nfin=4
Cstr strobe 0 {cwire}
* ---- the sequencer (bench part) moves the bus on each ck_div rise, as the logic does
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
abr [ck_div rst_n] [dck drst] adcb
aseq [drst dck] [dten doe df5 df4 df3 df2 df1 df0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] cs_seq
.model cs_seq d_cosim simulation="ivlng" sim_args=["./codestep_seq.vvp"] delay=1p
* ---- bridges with 5 ps edges (bench parts), each into one kit BUFx2 as the logic's own output
* driver, as in the loop deck; a slave bus bit carries the wire of five segments and four closed
* latch inputs, as a bit of one bus for all five segments would
.model dacb dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p
abus [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 df0 df1 df2 df3 df4 df5 dten doe]
+ [bcs0 bcs1 bcs2 bcs3 bcs4 bcs5 bcs6 bcs7 bfs0 bfs1 bfs2 bfs3 bfs4 bfs5 btdc_en boe] dacb
""" + bus_drivers()
    return f"""* codestep: output path through the code sequence, 4.4 GHz
.include header.spice
.include cells.spice
.param per={per:.6e}
{LOADS}
{output_path(bus, sequencer)}
.options method=trap klu
.tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP} uic
.end
"""


# ---------------------------------------------------------------- runs

def setup(corner_name, folder=None):
    """Folder, header and cells for this corner, under signoff or by hand (in folder, by default
    the code-step bench's own)."""
    dummies = (ROOT / "cells" / "lq_core.sp").read_text().split(".ends lq_core", 1)
    if len(dummies) != 2:
        raise BenchError("cells/lq_core.sp: no '.ends lq_core' before the load dummies")
    folder, header, cells, corner, env = ngrun.bench_environment(
        corner_name, folder or ROOT / "build" / "h-codestep" / corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells + "\n" + dummies[1])
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
    if vdd:
        return folder, corner, env, float(vdd[1])
    if os.environ.get("SIGNOFF_VDD"):
        return folder, corner, env, float(os.environ["SIGNOFF_VDD"])
    raise BenchError("the header sets no vdd")


def run_ngspice(folder, name, text, env):
    print(f"# {name}: ngspice started", file=sys.stderr, flush=True)
    begun = time.time()
    (folder / f"{name}.sp").write_text(text)
    with slots.Slot():
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                              capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit code {done.returncode} on {name}.sp")
    check_log(log)
    print(f"# {name}: done in {(time.time() - begun) / 60:.2f} min", file=sys.stderr, flush=True)
    return log


def build_sequencer(folder):
    if not shutil.which("iverilog"):
        raise BenchError("iverilog not found")
    out = folder / "codestep_seq.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out),
                           str(ROOT / "benches" / "codestep_seq.sv")], capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        raise BenchError("iverilog failed on benches/codestep_seq.sv: " + done.stderr.strip()[:300])


def send(proc, text):
    try:
        proc.stdin.write(text)
        proc.stdin.flush()
    except BrokenPipeError:
        raise BenchError("ngspice closed its input") from None


def wait_pause(proc, path):
    """The waveforms ngspice writes at a pause (it moves the finished file to path)."""
    while not path.exists():
        if proc.poll() is not None:
            raise BenchError(f"ngspice ended (exit code {proc.returncode}) before its pause")
        time.sleep(POLL_S)
    w = measure.load_wrdata(path, ["ck_div"] + STORED_C + STORED_F)
    path.unlink()
    return w


def pause_time(rises, k, t_end):
    """When row k's stored code can be read, given the ck_div rises after reset in the waveforms
    so far (which end at t_end): its rise plus SETTLE, with the rise expected one divider period
    after the last one seen (FIRST_RISE for the first)."""
    if len(rises) > k:
        return rises[k] + SETTLE + PAUSE_MARGIN
    expected = rises[-1] + (k + 1 - len(rises)) * DIV_PERIOD if len(rises) else FIRST_RISE + k * DIV_PERIOD
    if t_end > expected + DIV_PERIOD:
        raise BenchError(f"no ck_div rise for row {k} by {t_end * 1e9:.3f} ns")
    return max(expected, t_end) + SETTLE + PAUSE_MARGIN


def steer(proc, sub, rows, stop, vdd):
    """Pause after the load phase of every row but the last, read the stored code and end the run
    where stop_after says. Returns the pauses, the run's end and the rows simulated."""
    rises, stored, pauses, t_end = [], [], 0, 0.0
    while len(stored) < len(rows) - 1:
        at = pause_time(rises, len(stored), t_end)
        if at >= stop:
            break

        # run to the pause and read the stored code; the stop time is rounded up, as a time
        # rounded down let the run stop just before the pause it was asked for
        pause = f"stop when time > {math.ceil(at * 1e13) / 1e4:.4f}n\n"
        send(proc, (f"delete all\n{pause}resume\n" if pauses else f"{pause}run\n")
             + f"wrdata pause.tmp {PAUSE_PROBES}\nshell mv pause.tmp pause.txt\n")
        pauses += 1
        w = wait_pause(proc, sub / "pause.txt")
        t_end = float(w["time"][-1])
        if t_end < at:
            raise BenchError(f"the run ended at {t_end * 1e9:.3f} ns, before its pause at {at * 1e9:.3f} ns")
        rises, stored = stored_reads(w, len(rows) - 1, vdd)
        last = stop_after(rows, stored, vdd)
        if last is not None:
            return pauses, t_end, last + 1

    send(proc, "delete all\nresume\n" if pauses else "run\n")
    return pauses, stop, len(rows)


def run_sequence(folder, env, name, rows, vdd):
    """Run one sequence in its own subfolder (the sequencer reads its table from the cwd) in
    ngspice's pipe mode, ended early once the stored code can no longer change. Returns the
    waveforms' path and the rows simulated."""
    sub = folder / name
    sub.mkdir(exist_ok=True)
    for part in ("header.spice", "cells.spice", "codestep_seq.vvp"):
        shutil.copy(folder / part, sub / part)
    (sub / "codestep_seq.hex").write_text(hex_rows(rows))
    for stale in (f"{name}.txt", f"{name}.tmp", "pause.txt", "pause.tmp"):
        (sub / stale).unlink(missing_ok=True)
    stop = FIRST_RISE + len(rows) * DIV_PERIOD + 2 * SETTLE
    (sub / f"{name}.sp").write_text(main_deck(stop))
    print(f"# {name}: ngspice started", file=sys.stderr, flush=True)
    begun = time.time()

    with slots.Slot():
        with open(sub / f"{name}.log", "w") as log:
            proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=sub, env=env, text=True,
                                    stdin=subprocess.PIPE, stdout=log, stderr=subprocess.STDOUT)
            try:
                send(proc, "set wr_singlescale\nset wr_vecnames\nset noaskquit\n")
                pauses, end, simulated = steer(proc, sub, rows, stop, vdd)
                send(proc, f"meas tran t_end_check find v(ck_pad) at={end - 20e-12:.6e}\n"
                           f"wrdata {name}.tmp {SEQUENCE_PROBES}\nshell mv {name}.tmp {name}.txt\nquit\n")
                proc.stdin.close()
                code = proc.wait()
            finally:
                if proc.poll() is None:
                    proc.kill()
                    proc.wait()

    if code != 0:
        raise BenchError(f"ngspice exit code {code} on {name}.sp")
    check_log((sub / f"{name}.log").read_text(), pauses, finished=simulated == len(rows))
    print(f"# {name}: {simulated} of {len(rows)} rows, {pauses} pauses, done in "
          f"{(time.time() - begun) / 60:.2f} min", file=sys.stderr, flush=True)
    return sub / f"{name}.txt", simulated


# ---------------------------------------------------------------- analysis

def slave_delays(t, ck_s, s1, level, t_from, t_to):
    """Mean rise-to-rise and fall-to-fall delay of the slave for input edges in [t_from, t_to)."""
    delays = []
    for edge in ("rise", "fall"):
        ins = measure.crossings(t, ck_s, level, edge)
        outs = measure.crossings(t, s1, level, edge)
        ins = ins[(ins >= t_from) & (ins < t_to)]
        for t_in in ins:
            later = outs[outs > t_in]
            if len(later) == 0:
                raise MeasureError(f"no slave output {edge} after {t_in:.4g} s")
            delays.append(later[0] - t_in)
    if not delays:
        raise MeasureError(f"no slave input edge in [{t_from:.4g}, {t_to:.4g}) s")
    return float(np.mean(delays))


def pick_lock_code(path, vdd, fin=FIN, fine=LOCK_FINE, codes=SWEEP_CODES):
    """The code nearest a quarter period of the sweep through codes at fin, with its fine part in
    fine (the sweep's linear fit within each coarse code)."""
    w = measure.load_wrdata(path, ["ck_s", "s1"])
    t, hold = w["time"], SWEEP_PERIODS / fin
    delay = {}
    for j, code in enumerate(codes):
        end = (j + 1) * hold - 0.5 / fin
        delay[code] = slave_delays(t, w["ck_s"], w["s1"], vdd / 2, end - 1 / fin, end)
    quarter = 0.25 / fin
    best = None
    for c in sorted({c for c, _ in codes}):
        d0, d63 = coarse_line(delay, c)
        f = int(round((quarter - d0) / (d63 - d0) * 63))
        f = min(max(f, fine[0]), fine[1])
        error = abs(d0 + (d63 - d0) * f / 63 - quarter)
        if best is None or error < best[0]:
            best = (error, c, f)
    return (best[1], best[2]), delay


def analyse(path, rows, vdd):
    """Per change: the bus check, landed, least pulse; and every kept pulse."""
    names = ["out0", "out90", "ck_div", "ck_s", "s1"] + BUS + STORED_C + STORED_F
    w = measure.load_wrdata(path, names)
    t, level, period = w["time"], vdd / 2, 1 / FIN
    rises = measure.crossings(t, w["ck_div"], level, "rise")
    rises = rises[rises > RESET_END]
    if len(rises) < len(rows):
        raise MeasureError(f"{len(rises)} ck_div rises for {len(rows) - 1} changes and the last load")
    # row k takes the bus at the k-th rise after reset; row 0 is the reset value
    at = np.concatenate(([RESET_END], rises[:len(rows)]))
    reads = np.concatenate(([rises[0] - 0.1e-9], at[1:len(rows)] + 0.2e-9))
    bits = {n: measure.levels_to_bits(measure.sample(t, w[n], reads), vdd) for n in BUS}
    for k, r in enumerate(rows):
        c = int(sum(bits[f"cs{i}"][k] << i for i in range(8)))
        f = int(sum(bits[f"fs{i}"][k] << i for i in range(6)))
        if (c, f, int(bits["oe"][k]), int(bits["tdc_en"][k])) != (r["c"], r["f"], r["oe"], r["tdc_en"]):
            raise MeasureError(f"bus after change {k} ({r['name']}) reads c {c:#04x} f {f} oe "
                               f"{bits['oe'][k]} tdc_en {bits['tdc_en'][k]}, not the sequence's")
    # the stored code once the change's load phase is over: just after the next rise
    done = at[1:] + SETTLE
    if done[-1] > t[-1]:
        raise MeasureError("the run ends before the last change's load phase")
    stored = {n: measure.sample(t, w[n], done) for n in STORED_C + STORED_F}
    changes = []
    for k, r in enumerate(rows):
        want = [(r["c"] >> i) & 1 for i in range(8)] + [(r["f"] >> i) & 1 for i in range(6)]
        got = [stored[n][k] for n in STORED_C + STORED_F]
        middle = sum(1 for v in got if 0.3 * vdd < v < 0.7 * vdd)
        wrong = sum(1 for v, b in zip(got, want) if (v > level) != bool(b))
        stored_c = sum(1 << i for i, v in enumerate(got[:8]) if v > level)
        stored_f = sum(1 << i for i, v in enumerate(got[8:]) if v > level)
        changes.append({**r, "t": at[k], "landed": int(wrong == 0 and middle == 0),
                        "wrong_bits": wrong + middle, "stored": (stored_c, stored_f),
                        "min_ps": None, "min_out": None, "min_at": None})
    # pulses from the first change on; earlier ones are the start from all-zero nodes and the
    # output buffers' unreset enable latches taking oe, and are only counted
    holds = low_stretches(t, w["oe"], level)
    kept, start_pulses = {}, 0
    for out in ("out0", "out90"):
        every = pulses(t, w[out], level, holds, period)
        early = every[:, 0] < at[1]
        start_pulses += int(early.sum())
        kept[out] = every[~early]
        if len(kept[out]) < 4:
            raise MeasureError(f"{out}: {len(kept[out])} pulses")
        index = np.searchsorted(at[:len(rows)], kept[out][:, 0], side="right") - 1
        for k in range(1, len(rows)):
            chosen = kept[out][index == k]
            if len(chosen) == 0:
                continue
            j = int(np.argmin(chosen[:, 1] - chosen[:, 0]))
            width = float(chosen[j, 1] - chosen[j, 0])
            if changes[k]["min_ps"] is None or width * 1e12 < changes[k]["min_ps"]:
                changes[k].update(min_ps=width * 1e12, min_out=out, min_at=float(chosen[j, 0]))
    # the slave's delay at the run's first code (before the first change lands)
    first_delay = slave_delays(t, w["ck_s"], w["s1"], level, at[1] - 0.8e-9, at[1])
    changes[0]["start_pulses"] = start_pulses
    return changes, kept, at[:len(rows)], first_delay


# ---------------------------------------------------------------- report

def every_row(runs, skipped):
    """Every run's rows in order as (run, change, simulated): the analysed changes, then the rows
    after the run's early end."""
    every = []
    for name, (changes, _, _, _) in runs.items():
        every += [(name, ch, True) for ch in changes]
        every += [(name, r, False) for r in skipped.get(name, [])]
    return every


def change_table(every):
    table = ["number,run,change,kind,at_ns,c,f,oe,tdc_en,landed,stored_c,stored_f,min_ps,min_out,note"]
    for number, (run_name, ch, simulated) in enumerate(every):
        head = f"{number},{run_name},{ch['name']},{ch['kind']}"
        bus = f"{ch['c']:#04x},{ch['f']},{ch['oe']},{ch['tdc_en']}"
        if not simulated:
            table.append(f"{head},,{bus},,,,,,not simulated (stored code held)")
            continue
        shown = "" if ch["min_ps"] is None else f"{ch['min_ps']:.3f}"
        table.append(f"{head},{ch['t'] * 1e9:.3f},{bus},{ch['landed']},{ch['stored'][0]:#04x},{ch['stored'][1]},"
                     f"{shown},{ch['min_out'] or ''},")
    return table


def report(folder, runs, skipped, lock, sweep, started, layout=None):
    every = every_row(runs, skipped)
    width, out, start, high = least_pulse({f"{name}.{o}": kept[o]
                                           for name, (_, kept, _, _) in runs.items() for o in kept})
    run_name, out_name = out.split(".")
    changes, _, rises, _ = runs[run_name]
    k = int(np.searchsorted(rises, start, side="right") - 1)
    number = [i for i, (name, ch, _) in enumerate(every) if name == run_name and ch is changes[k]][0]
    print(f"min_pulse_ps = {width * 1e12:.3f}")
    print(f"min_pulse_out = {90 if out_name == 'out90' else 0}")
    print(f"min_pulse_high = {int(high)}")
    print(f"min_pulse_at_ns = {start * 1e9:.3f}")
    print(f"min_pulse_change = {number}")
    print(f"# least pulse: {out_name} {'high' if high else 'low'} time in run {run_name}, change "
          f"{k} ({changes[k]['name']})", file=sys.stderr)

    # least pulse of each kind of change, and where
    simulated = [(name, ch) for name, ch, done in every if done]
    kinds = {}
    for run_name, ch in simulated:
        if ch["min_ps"] is not None and (ch["kind"] not in kinds or ch["min_ps"] < kinds[ch["kind"]]["min_ps"]):
            kinds[ch["kind"]] = ch
    for kind, ch in kinds.items():
        print(f"min_pulse_{kind}_ps = {ch['min_ps']:.3f}")
        print(f"min_pulse_{kind}_at_ns = {ch['min_at'] * 1e9:.3f}")
    for run_name, ch in simulated:
        if ch["kind"] != "start":
            print(f"landed_{ch['name']} = {ch['landed']}")
    for name in runs:
        print(f"{name}_rows_not_simulated = {len(skipped.get(name, []))}")
    print(f"start_pulses = {sum(ch.get('start_pulses', 0) for _, ch in simulated)}")
    print(f"lock_coarse = {lock[0]}\nlock_fine = {lock[1]}")
    print(f"lock_delay_ps = {next(iter(runs.values()))[3] * 1e12:.3f}")
    if layout:
        points, loadable, handovers = layout
        print(f"lock_position_low = {min(points):.2f}\nlock_position_high = {max(points):.2f}")
        print(f"loadable_coarse_low = {min(loadable)}\nloadable_coarse_high = {max(loadable)}")
        print(f"handover_boundaries = {len(handovers)}")
        for b, (down, up) in handovers.items():
            print(f"slave_handover_down_c{b}_fine = {down}\nslave_handover_up_c{b}_fine = {up}")
    print(f"quarter_ps = {0.25e12 / FIN:.3f}")
    for (c, f), d in sweep.items():
        print(f"seg_delay_c{c}_f{f}_ps = {d * 1e12:.3f}")

    table = change_table(every)
    (folder / "changes.csv").write_text("\n".join(table) + "\n")
    for line in table:
        print("# " + line.replace(",", " "), file=sys.stderr)
    print(f"bench_cpu_minutes = {measure.child_cpu_minutes():.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


def plan(sweep, k, sizes, lock):
    """Lock positions, loadable coarse codes, the slave's hand-overs at each boundary and the
    rows at this corner."""
    points = lock_positions(sweep, k)
    codes = loadable_codes(points, sum(sizes), k, fine_middle())
    loadable = sorted({c for c, _ in codes})
    handovers = slave_handovers(sweep, handover_boundaries(loadable))
    return points, loadable, handovers, sequence_rows(lock, handovers, k, sizes, codes)


def print_plan(points, loadable, handovers, reach):
    print("# lock positions (fine steps from C0 f0): " + " ".join(f"{p:.1f}" for p in points), file=sys.stderr)
    print(f"# coarse codes a count can load (within {reach} fine steps of a lock position): "
          + " ".join(f"C{c}" for c in loadable), file=sys.stderr)
    for b, (down, up) in handovers.items():
        print(f"# slave's hand-overs at C{b}|C{b + 1}: C{b + 1} f0 -> C{b} f{down}, "
              f"C{b} f63 -> C{b + 1} f{up}", file=sys.stderr)


def main():
    ap = argparse.ArgumentParser(description="least output pulse through the code changes, 4.4 GHz")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--analyse", action="store_true", help="read the corner's finished runs again")
    a = ap.parse_args()
    started = time.time()
    folder, corner, env, vdd = setup(a.corner)
    k, sizes = logic_constants()
    print(f"# corner {corner}, K = {k}, fine steps {sizes}, run folder {folder}", file=sys.stderr)
    name = "sequence"
    if a.analyse:
        check_log((folder / "sweep.log").read_text())
    else:
        build_sequencer(folder)
        run_ngspice(folder, "sweep", sweep_deck(), env)
    lock, sweep = pick_lock_code(folder / "sweep.txt", vdd)
    print(f"# lock code C{lock[0]} f{lock[1]}", file=sys.stderr)
    points, loadable, handovers, rows = plan(sweep, k, sizes, lock)
    print_plan(points, loadable, handovers, sum(sizes))

    path = folder / name / f"{name}.txt"
    if a.analyse:
        count = simulated_rows(path, rows, vdd)
        log = (folder / name / f"{name}.log").read_text()
        pauses = sum(1 for line in log.splitlines() if PAUSE_CONDITION.search(line))
        check_log(log, pauses, finished=count == len(rows))
    else:
        path, count = run_sequence(folder, env, name, rows, vdd)

        # check that the finished waveforms end the run where its pauses did
        if simulated_rows(path, rows, vdd) != count:
            raise BenchError(f"{name}: the waveforms do not end the run after row {count - 1}, as its pauses did")

    runs = {name: analyse(path, rows[:count], vdd)}
    skipped = {name: rows[count:]}
    report(folder, runs, skipped, lock, sweep, started, (points, loadable, handovers))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        raise SystemExit(f"codestep bench failed: {error}")
