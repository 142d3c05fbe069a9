"""Lerka-Quad behavioural model: reference edges through the line, detector, TDC and divider"""
import bisect
import heapq
import json
import math
from pathlib import Path

MEAS_WORD = (0xFF, 0x00)
SEGMENTS = 4
TAPS = 32
# the master segment (0..3) of each TDC tap: eight taps and the output of segments 1 to 3, then
# the first five taps of segment 4 (cells/lq_core.sp)
TAP_SEGMENT = [0] * 9 + [1] * 9 + [2] * 9 + [3] * 5

# keys of the fit file and their kinds
FIT_NUMBERS = ("vdd", "seg_fin_hz", "line_extra_ps", "skew_ps", "pd_offset_ps", "tdc_close_ps",
               "ckdiv_delay_ps", "ld_lead_ps", "refdet_set_low_ns", "refdet_set_high_ns",
               "refdet_clear_ps")
FIT_TEXTS = ("generator", "corner", "pd_offset_source")

# Keys the fit file does not carry. The schema times the TDC, divider and reference detector from
# ck_pad but the taps from ck_m, so the input buffer's delay joins the two; the slave's in-place
# loads copy a master segment's, so by default it takes a master's share of the in-place error.
# latch_window_min_ps is the least time the window must stay open before a latch takes the bus
# (0: the first instant, as the schema times it).
FIT_EXTRA_DEFAULTS = {"inbuf_delay_ps": 20.0, "slave_extra_ps": None, "latch_window_min_ps": 0.0}


class FitError(ValueError):
    pass


def _number(fit, key):
    value = fit.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"fit key {key!r} is missing or not a finite number: {value!r}")
    return float(value)


def _numbers(fit, key, count):
    value = fit.get(key)
    if not isinstance(value, list) or len(value) != count:
        raise FitError(f"fit key {key!r} must be a list of {count} numbers: {value!r}")
    return [_number({key: v}, key) for v in value]


def check_fit(fit):
    """A complete fit with every number parsed, or FitError."""
    if not isinstance(fit, dict):
        raise FitError("the fit is not a JSON object")
    out = {}
    for key in FIT_TEXTS:
        if not isinstance(fit.get(key), str) or not fit[key]:
            raise FitError(f"fit key {key!r} is missing or not text")
        out[key] = fit[key]
    for key in FIT_NUMBERS:
        out[key] = _number(fit, key)

    # segment points: at least two fine codes for every coarse code
    rows = fit.get("seg")
    if not isinstance(rows, list) or not rows:
        raise FitError("fit key 'seg' is missing or empty")
    table = {}
    for row in rows:
        if not isinstance(row, list) or len(row) != 4:
            raise FitError(f"seg row {row!r} is not [C, f, rise_ps, fall_ps]")
        c, f, rise, fall = (_number({"seg": v}, "seg") for v in row)
        if c != int(c) or not 0 <= c <= 7 or f != int(f) or not 0 <= f <= 63:
            raise FitError(f"seg row {row!r}: C must be 0..7 and f 0..63")
        if rise <= 0 or fall <= 0:
            raise FitError(f"seg row {row!r}: delays must be positive")
        table.setdefault(int(c), {})[int(f)] = (rise, fall)
    for c in range(8):
        if len(table.get(c, {})) < 2:
            raise FitError(f"seg has fewer than two fine points at C = {c}")
    out["seg"] = {c: sorted((f, r, fl) for f, (r, fl) in table[c].items()) for c in range(8)}

    out["seg_meas"] = _numbers(fit, "seg_meas", 2)
    held = _numbers(fit, "held_code", 2)
    out["held_code"] = [int(held[0]), int(held[1])]
    for key in ("taps_rise_ps", "taps_fall_ps"):
        taps = _numbers(fit, key, TAPS)
        if any(b <= a for a, b in zip(taps, taps[1:])) or taps[0] <= 0:
            raise FitError(f"fit key {key!r}: tap times must be positive and increasing")
        out[key] = taps
    if out["pd_offset_source"] not in ("in place", "detector bench"):
        raise FitError(f"pd_offset_source {out['pd_offset_source']!r} is neither 'in place' nor 'detector bench'")
    for key in ("refdet_set_low_ns", "refdet_set_high_ns", "refdet_clear_ps", "ckdiv_delay_ps"):
        if out[key] <= 0:
            raise FitError(f"fit key {key!r} must be positive")

    # extra keys, each with its default
    for key, default in FIT_EXTRA_DEFAULTS.items():
        if key in fit:
            out[key] = _number(fit, key)
        else:
            out[key] = out["line_extra_ps"] / SEGMENTS if key == "slave_extra_ps" else default
    return out


def load_fit(source):
    """Read and check a fit from a path or a dict."""
    if isinstance(source, dict):
        return check_fit(source)
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise FitError(f"cannot read fit file {source}: {error}") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise FitError(f"fit file {source} is not JSON: {error}") from None
    return check_fit(raw)


# ---------------------------------------------------------------- codes and delays

def decode_word(c, f):
    """(C, f, k) a segment's prefix decode gives for a stored word: it turns at the first cleared
    bit of c[6:0], and bit 7 (the measurement code's term) only holds the latch window open."""
    coarse = 0
    while coarse < 7 and (c >> coarse) & 1:
        coarse += 1
    return coarse, f & 0x3F, (c >> 7) & 1


def bus_word(coarse, fine):
    return (1 << coarse) - 1, fine


def segment_delay(fit, c, f, rising):
    """Bench delay of one segment holding word (c, f), ps: interpolated in f within its C."""
    coarse, fine, k = decode_word(c, f)
    edge = 1 if rising else 2
    if k and coarse == 7 and fine == MEAS_WORD[1]:
        return fit["seg_meas"][0 if rising else 1]
    points = fit["seg"][coarse]
    fs = [p[0] for p in points]
    j = min(max(bisect.bisect_right(fs, fine), 1), len(points) - 1)
    (f0, *d0), (f1, *d1) = points[j - 1], points[j]
    a, b = d0[edge - 1], d1[edge - 1]
    return a + (b - a) * (fine - f0) / (f1 - f0)


def line_delay(fit, c, f, rising=True):
    """The four master segments in place at one word, ps."""
    return SEGMENTS * (segment_delay(fit, c, f, rising) + fit["line_extra_ps"] / SEGMENTS)


# ---------------------------------------------------------------- the reference

def reference_edges(pieces):
    """ck_pad edges [(t_ps, level)] from a list of pieces, starting low at 0:
    ["run", fin_hz, until_ns(, duty)]  whole periods (rise first) while they end by until_ns
    ["ramp", fin0_hz, fin1_hz, until_ns]  periods moving linearly in frequency
    ["stop", level, ns]               a stop high (a rise, the wait, a fall) or low (the wait)
    ["idle", ns]                      low for that long
    ["pulse", high_ps, low_ps]        one pulse (a runt when short)
    ["at", ns]                        the next piece starts at this time (must not go back)"""
    edges, t = [], 0.0

    def period_at(fin0, fin1, t0, t1, now):
        x = min(max((now - t0) / (t1 - t0), 0.0), 1.0) if t1 > t0 else 1.0
        return 1e12 / (fin0 + (fin1 - fin0) * x)

    for piece in pieces:
        kind = piece[0]
        if kind in ("run", "ramp"):
            if kind == "run":
                fin0 = fin1 = float(piece[1])
                until, duty = float(piece[2]) * 1e3, float(piece[3]) if len(piece) > 3 else 0.5
            else:
                fin0, fin1, until, duty = float(piece[1]), float(piece[2]), float(piece[3]) * 1e3, 0.5
            t_start = t
            while True:
                per = period_at(fin0, fin1, t_start, until, t)
                if t + per > until + 1e-6:
                    break
                edges += [(t, 1), (t + duty * per, 0)]
                t += per
        elif kind == "stop":
            level, length = int(piece[1]), float(piece[2]) * 1e3
            if level:
                edges.append((t, 1))
                t += length
                edges.append((t, 0))
            else:
                t += length
        elif kind == "idle":
            t += float(piece[1]) * 1e3
        elif kind == "pulse":
            edges += [(t, 1), (t + float(piece[1]), 0)]
            t += float(piece[1]) + float(piece[2])
        elif kind == "at":
            t_new = float(piece[1]) * 1e3
            if t_new < t - 1e-6:
                raise ValueError(f"reference piece {piece!r} goes back in time")
            t = t_new
        else:
            raise ValueError(f"unknown reference piece {piece!r}")
    return edges


# ---------------------------------------------------------------- the line

class Segment:
    """One lq_seg: its code latch, its input and output levels and the edges inside it.

    An edge inside the segment moves at the rate of the code it sees; a load while it is inside
    keeps the fraction it has travelled and finishes at the new code's rate (a chopped load).
    An edge that would leave no later than the one ahead of it swallows that pulse.
    The latch window is armed while ld is high once the input has been low (lqs_arm)."""

    def __init__(self, fit, name, extra_ps, word):
        self.fit, self.name, self.extra = fit, name, extra_ps
        self.word = word
        self.in_level = self.out_level = 0
        self.armed = False
        self.flight = []            # [t_in, level, t_out, delay]
        self.inputs = []            # (t, level, delay / delay at the measurement code)
        self.outputs = []           # (t, level)
        self.transits = []          # (t_out, level, t_out - t_in)
        self.loads = []             # (t, word)
        self.opened = None          # time the latch window opened

    def delay(self, rising, word=None):
        c, f = word or self.word
        return segment_delay(self.fit, c, f, rising) + self.extra

    def meas_delay(self, rising):
        return self.delay(rising, MEAS_WORD)

    @property
    def k(self):
        return decode_word(*self.word)[2]

    def arm(self, ld):
        """arm = ld & (!in | arm)"""
        self.armed = bool(ld) and (not self.in_level or self.armed)

    def take(self, t, level):
        self.in_level = level
        d = self.delay(level == 1)
        self.inputs.append((t, level, d / self.meas_delay(level == 1)))
        t_out = t + d
        if self.flight and t_out <= self.flight[-1][2]:
            self.flight.pop()
        else:
            self.flight.append([t, level, t_out, d])

    def load(self, t, word):
        self.word = word
        self.loads.append((t, word))
        for edge in self.flight:
            new_d = self.delay(edge[1] == 1)
            edge[2] = t + (edge[2] - t) / edge[3] * new_d
            edge[3] = new_d
        kept = []
        for edge in self.flight:
            if kept and edge[2] <= kept[-1][2]:
                kept.pop()
            else:
                kept.append(edge)
        self.flight = kept

    def next_out(self):
        return self.flight[0][2] if self.flight else math.inf

    def emit(self):
        t_in, level, t_out, _ = self.flight.pop(0)
        self.out_level = level
        self.outputs.append((t_out, level))
        self.transits.append((t_out, level, t_out - t_in))
        return t_out, level


def level_at(history, t, initial=0):
    """Level of an edge list [(t, level)] at time t (edges at t count)."""
    j = bisect.bisect_right(history, (t, 2))
    return history[j - 1][1] if j else initial


# ---------------------------------------------------------------- the whole block

REF, LD, CKDIV, PD_SAMPLE, TDC_CLOSE, REF_LOST, RELEASE, WINDOW = range(8)


class LerkaQuad:
    """The analog part of Lerka-Quad on edge times, driven by the logic's outputs.

    Times are ps from the scenario's start. advance() takes the logic's outputs that hold from
    the last ck_div rise on and runs to the next ck_div rise (or to t_limit), returning the
    changes of the logic's inputs on the way: (t, name, value) with name in rst_n, ck_div, bb_q,
    tdc_q, ref_lost. The four masters load the masters' bus (c, f), the slave its own bus
    (cs, fs)."""

    def __init__(self, fit, ref_edges, t_release_ps, start_words=None):
        self.fit = fit if "seg" in fit and isinstance(fit["seg"], dict) else check_fit(fit)
        fit = self.fit
        self.rst_n = 0 if t_release_ps > 0 else 1

        # power-up words: rst_n presets the coarse latches, the fine ones keep their bits
        words = list(start_words) if start_words else [MEAS_WORD] * (SEGMENTS + 1)
        if len(words) != SEGMENTS + 1:
            raise ValueError("start_words needs one word for each of the five segments")
        words = [self._preset((int(c) & 0xFF, int(f) & 0x3F)) for c, f in words]
        extra = fit["line_extra_ps"] / SEGMENTS
        self.masters = [Segment(fit, f"m{i + 1}", extra, tuple(words[i])) for i in range(SEGMENTS)]
        self.slave = Segment(fit, "s", fit["slave_extra_ps"], tuple(words[SEGMENTS]))
        self.segments = self.masters + [self.slave]
        self.inbuf = fit["inbuf_delay_ps"]
        self.t_release = t_release_ps
        self.ref_edges = list(ref_edges)

        # state
        self.now = 0.0
        self.bus = MEAS_WORD
        self.slave_bus = MEAS_WORD
        self.tdc_en = 0
        self.ld = 1                 # the divider is held in reset: ck_div low, ld high
        for seg in self.segments:
            seg.arm(self.ld)
        self.ck_div = 0
        self.falls = 0              # ck_pad falls counted since the reset release
        self.pd_last = 0
        self.tdc_samples = 0        # samplers' word
        self.ref_lost = 0
        self.last_ref_edge = None

        # records
        self.ck_m = []              # (t, level), also ck_s and ck_o
        self.pd_rises = []
        self.pd_samples = []        # (t_sample, decision)
        self.tdc_words = []         # (t_close, word)
        self.ckdiv_rises = []
        self.ld_changes = []        # (t, level)
        self.ref_lost_changes = []  # (t, level)

        self.queue, self.order = [], 0
        for t, level in self.ref_edges:
            self._schedule(t, REF, level)
        self._schedule(t_release_ps, RELEASE, 1)

    def _schedule(self, t, kind, value):
        heapq.heappush(self.queue, (t, kind, self.order, value))
        self.order += 1

    # ---- windows
    def _preset(self, word):
        """The word a latch bank holds under rst_n: the coarse bits at the measurement code's."""
        return word if self.rst_n else (MEAS_WORD[0], word[1])

    def _bus_of(self, seg):
        return self.slave_bus if seg is self.slave else self.bus

    def _open(self, seg):
        window = seg.armed and (seg.k or (seg.in_level and seg.out_level))
        return window and seg.word != self._preset(self._bus_of(seg))

    def _window(self, seg, t):
        if not self._open(seg):
            seg.opened = None
        elif self.fit["latch_window_min_ps"] <= 0:
            seg.load(t, self._preset(self._bus_of(seg)))
        elif seg.opened is None:
            seg.opened = t
            self._schedule(t + self.fit["latch_window_min_ps"], WINDOW, (seg, t))

    def _windows(self, t):
        for seg in self.segments:
            self._window(seg, t)

    # ---- the TDC's taps at its closing instant
    def tap_level(self, i, t):
        """Tap i (1..32) at time t: the level its segment's input had a tap delay earlier."""
        s = TAP_SEGMENT[i - 1]
        seg = self.masters[s]
        best, level = -math.inf, None
        for t_in, lv, scale in reversed(seg.inputs[-8:]):
            rising = lv == 1
            taps = self.fit["taps_rise_ps"] if rising else self.fit["taps_fall_ps"]
            base = sum(m.meas_delay(rising) for m in self.masters[:s])
            t_tap = t_in + max(taps[i - 1] - base, 0.0) * scale
            if t_tap <= t and t_tap > best:
                best, level = t_tap, lv
        if level is None:
            first = seg.inputs[-8:][0][1] if seg.inputs else 1
            level = 1 - first
        return level

    def tdc_word(self, t):
        return sum(self.tap_level(i, t) << (i - 1) for i in range(1, TAPS + 1))

    # ---- one event
    def _event(self, t, kind, value, out):
        if kind == REF:
            self._reference_edge(t, value, out)
        elif kind == RELEASE:
            self.rst_n = 1
            self._windows(t)
            out.append((t, "rst_n", 1))
            if self.last_ref_edge is not None:
                self._refdet_arm(max(t, self.last_ref_edge[0]), self.last_ref_edge[1])
        elif kind == LD:
            self.ld = value
            self.ld_changes.append((t, value))
            for seg in self.segments:
                seg.arm(value)
            self._windows(t)
        elif kind == CKDIV:
            self.ck_div = value
            if value:
                self.ckdiv_rises.append(t)
                out.append((t, "ck_div", 1))
                return True
            out += [(t, "bb_q", self.pd_last), (t, "tdc_q", self.tdc_samples), (t, "ck_div", 0)]
        elif kind == WINDOW:
            seg, t_open = value
            if seg.opened == t_open and self._open(seg):
                seg.opened = None
                seg.load(t, self._preset(self._bus_of(seg)))
        elif kind == PD_SAMPLE:
            self.pd_last = self.masters[-1].out_level
            self.pd_samples.append((t, self.pd_last))
        elif kind == TDC_CLOSE:
            if self.tdc_en:
                self.tdc_samples = self.tdc_word(t)
                self.tdc_words.append((t, self.tdc_samples))
        elif kind == REF_LOST:
            stamp, level = value
            if level and self.last_ref_edge is not None and self.last_ref_edge[0] == stamp \
                    and not self.ref_lost and t >= self.t_release:
                self.ref_lost = 1
                self.ref_lost_changes.append((t, 1))
                out.append((t, "ref_lost", 1))
            elif not level and self.ref_lost:
                self.ref_lost = 0
                self.ref_lost_changes.append((t, 0))
                out.append((t, "ref_lost", 0))
        return False

    def _refdet_arm(self, t_edge, level):
        wait = self.fit["refdet_set_high_ns" if level else "refdet_set_low_ns"] * 1e3
        self._schedule(max(t_edge + wait, self.t_release), REF_LOST, (self.last_ref_edge[0], 1))

    def _reference_edge(self, t, level, out):
        fit = self.fit
        if self.ref_lost:
            self._schedule(t + fit["refdet_clear_ps"], REF_LOST, (t, 0))
        self.last_ref_edge = (t, level)
        if t >= self.t_release:
            self._refdet_arm(t, level)

        # replicas: ck_m (line, slave, out0), ck_pd (detector)
        t_m = t + self.inbuf
        self.ck_m.append((t_m, level))
        self._line_input(t_m, level)
        if level:
            t_pd = t_m + fit["skew_ps"]
            self.pd_rises.append(t_pd)
            self._schedule(max(t_pd + fit["pd_offset_ps"], t), PD_SAMPLE, 0)

        # divider: counts ck falls after the reset release
        if not level and t >= self.t_release:
            self.falls += 1
            phase = self.falls % 8
            t_div = t + fit["ckdiv_delay_ps"]
            if phase == 4:
                self._schedule(t_div - fit["ld_lead_ps"], LD, 0)
                self._schedule(t_div, CKDIV, 1)
            elif phase == 0:
                self._schedule(t_div - fit["ld_lead_ps"], LD, 1)
                self._schedule(t_div, CKDIV, 0)
            elif phase == 6:
                self._schedule(t + fit["tdc_close_ps"], TDC_CLOSE, 0)

    def _input(self, seg, t, level):
        seg.take(t, level)
        seg.arm(self.ld)
        self._window(seg, t)

    def _line_input(self, t, level):
        self._input(self.masters[0], t, level)
        self._input(self.slave, t, level)

    def _segment_output(self, seg):
        t, level = seg.emit()
        self._window(seg, t)
        if seg is not self.slave and seg is not self.masters[-1]:
            self._input(self.masters[self.masters.index(seg) + 1], t, level)
        return t

    # ---- the driver
    def advance(self, bus=None, tdc_en=None, t_limit=math.inf, slave_bus=None):
        """slave_bus None: the slave takes the masters' bus."""
        if bus is not None:
            self.bus = (int(bus[0]), int(bus[1]))
            self.slave_bus = self.bus
        if slave_bus is not None:
            self.slave_bus = (int(slave_bus[0]), int(slave_bus[1]))
        if bus is not None or slave_bus is not None:
            self._windows(self.now)
        if tdc_en is not None:
            self.tdc_en = int(tdc_en)
        out = []
        while True:
            seg = min(self.segments, key=Segment.next_out)
            t_seg = seg.next_out()
            t_queue = self.queue[0][0] if self.queue else math.inf
            t = min(t_seg, t_queue)
            if t > t_limit or t == math.inf:
                self.now = max(self.now, min(t_limit, t))
                return out
            self.now = t
            if t_seg <= t_queue:
                self._segment_output(seg)
                continue
            t, kind, _, value = heapq.heappop(self.queue)
            if self._event(t, kind, value, out):
                return out

    # ---- figures from the records
    def quarter_errors(self):
        """(t, error) of each slave output edge: its delay after the same ck_m edge, which also
        makes out0, minus a quarter of that edge's reference period, ps."""
        rises = [t for t, lv in self.ck_m if lv]
        falls = [t for t, lv in self.ck_m if not lv]
        result = []
        for t_out, level in self.slave.outputs:
            same = rises if level else falls
            j = bisect.bisect_left(same, t_out) - 1
            if j < 1:
                continue
            period = same[j] - same[j - 1]
            if j + 1 < len(same):
                period = same[j + 1] - same[j]
            result.append((t_out, (t_out - same[j]) - period / 4))
        return result

    def m4_rises(self):
        return [t for t, lv in self.masters[-1].outputs if lv]

    def line_words(self):
        return [seg.word for seg in self.segments]

    def line_now(self, rising=True):
        """The four master segments' delay in place at the words they hold now, ps."""
        return sum(seg.delay(rising) for seg in self.masters)
