"""Measurements on the closed-loop transistor run of the DLL.

The loop bench writes its run with ngspice's `wrdata` (`set wr_singlescale`, `set wr_vecnames`)
and reads it back here: output edges give the quarter-cycle error, the logic's outputs read at the
ck_div rises give the lock flag and the code position. Every function raises MeasureError on an
input it can't measure; none returns 0 or a pass in its place.

    t_k(rise)  = t_i + (level - v_i) (t_{i+1} - t_i) / (v_{i+1} - v_i),  v_i < level <= v_{i+1}
    e_k        = (t90_k - t0_k) - T/4,   t90_k the first out90 rise after out0 rise t0_k
    bus        = sum_i b_i 2^i,          b_i = [v_i > vdd/2], no v_i in (0.3 vdd, 0.7 vdd)
    locked     = lock rose at read r, stayed 1 to the last read N-1, N-1-r >= 2 need,
                 |p_j - median(p_r..p_{N-1})| <= 1 for every read j >= r
"""
import re
import resource
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A run or an input that can't be measured."""


def _name(raw):
    """`V(Out0)`, `v(out0)` and `out0` all name the vector `out0`; `i(Vdd)` and `vdd#branch`
    both name `vdd#branch`, a source's current."""
    name = raw.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].strip()
    elif name.startswith("i(") and name.endswith(")"):
        name = name[2:-1].strip() + "#branch"
    return name


def load_wrdata(path, names):
    """Read a wrdata file: a header of vector names (the first is `time`), then rows of numbers.

    Returns {name: array} for each requested name (keyed as the caller spelled it) plus 'time'.
    A time point that ngspice repeats at a breakpoint is kept once (its first row).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    numbered = [(n, line) for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
                if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    header = [_name(field) for field in numbered[0][1].split()]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is '{header[0]}', not time "
                           "(written without wr_vecnames?)")
    if "time" in header[1:]:
        raise MeasureError(f"{path}: more than one time column (written without wr_singlescale?)")
    columns = {}
    for raw in names:
        want = _name(raw)
        hits = [i for i, h in enumerate(header) if h == want]
        if len(hits) != 1:
            raise MeasureError(f"{path}: header has {len(hits)} columns named '{want}'")
        columns[raw] = hits[0]
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: nan or inf in '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        number = numbered[1 + int(np.argmax(step < 0)) + 1][0]
        raise MeasureError(f"{path}:{number}: time goes backwards")
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than 2 distinct time points")
    out = {"time": data[:, 0]}
    for raw, i in columns.items():
        out[raw] = data[:, i]
    return out


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time and value need the same length >= 2, got {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("nan or inf in a waveform")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, edge):
    """Times where v crosses level going up (edge='rise') or down ('fall'), linearly interpolated.

    A sample at or above the level counts as high: a touch that turns back is no crossing.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _series(t, v)
    high = v >= level
    if edge == "rise":
        i = np.flatnonzero(~high[:-1] & high[1:])
    else:
        i = np.flatnonzero(high[:-1] & ~high[1:])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def sample(t, v, at_times):
    """v interpolated at the instants at_times, all of which must lie within the run."""
    t, v = _series(t, v)
    at = np.asarray(at_times, dtype=float)
    if at.ndim != 1 or len(at) == 0 or not np.all(np.isfinite(at)):
        raise MeasureError("no sampling instants, or nan among them")
    if at.min() < t[0] or at.max() > t[-1]:
        raise MeasureError(f"sampling instant outside the run [{t[0]:.4g}, {t[-1]:.4g}] s")
    return np.interp(at, t, v)


def levels_to_bits(v, vdd):
    """Logic levels read at sampling instants -> 0/1 at vdd/2; a level in (0.3, 0.7) vdd raises."""
    v = np.asarray(v, dtype=float)
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply {vdd!r} is not a positive voltage")
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no levels, or nan among them")
    middle = (v > 0.3 * vdd) & (v < 0.7 * vdd)
    if np.any(middle):
        k = int(np.argmax(middle))
        raise MeasureError(f"level {v[k]:.3f} V at read {k} is in the forbidden band "
                           f"{0.3 * vdd:.3f} to {0.7 * vdd:.3f} V")
    return (v > vdd / 2).astype(np.int64)


def bus_value(bit_arrays):
    """Integer value of a bus from its bits' arrays, LSB first: sum_i b_i 2^i."""
    if len(bit_arrays) == 0:
        raise MeasureError("a bus needs at least one bit")
    bits = [np.asarray(b) for b in bit_arrays]
    if any(b.ndim != 1 or b.shape != bits[0].shape or b.size == 0 for b in bits):
        raise MeasureError("bus bits need arrays of one equal, non-zero length")
    if any(np.any((b != 0) & (b != 1)) for b in bits):
        raise MeasureError("a bus bit is not 0 or 1")
    value = np.zeros(bits[0].shape, dtype=np.int64)
    for i, b in enumerate(bits):
        value += b.astype(np.int64) << i
    return value


def _edges(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError(f"{what}: edge times must be a 1-D array of numbers")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{what}: edge times are not strictly increasing")
    return times


def quarter_errors(t0_rises, t90_rises, period, t_from, t_end=None):
    """Quarter-cycle error of each out0 rise at or after t_from: (t90 - t0) - period/4.

    t90 is the first out90 rise after t0; none within one period raises. With t_end (the run's
    end), out0 rises later than t_end - period are left out, as their out90 may lie past the end.
    Fewer than 4 pairs raises.
    """
    t0 = _edges(t0_rises, "out0")
    t90 = _edges(t90_rises, "out90")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} is not a positive time")
    chosen = t0 >= t_from
    if t_end is not None:
        chosen &= t0 <= t_end - period
    t0 = t0[chosen]
    j = np.searchsorted(t90, t0, side="right")
    if np.any(j >= len(t90)):
        k = int(np.argmax(j >= len(t90)))
        raise MeasureError(f"out0 rise at {t0[k]:.6g} s has no out90 rise after it")
    gap = t90[j] - t0
    if np.any(gap > period):
        k = int(np.argmax(gap > period))
        raise MeasureError(f"out0 rise at {t0[k]:.6g} s has no out90 rise within one period")
    if len(t0) < 4:
        raise MeasureError(f"{len(t0)} out0/out90 pairs after {t_from:.6g} s, need at least 4")
    return gap - period / 4


def worst_abs(values):
    """Greatest magnitude among values, as a non-negative number."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("nan or inf among the values")
    return float(np.max(np.abs(values)))


def locked(dec_times, lock_bits, positions, need=4):
    """(1, r) if the loop locked at read r and held, else (0, None).

    Reads are taken at the ck_div rises dec_times. Lock holds when the lock flag went from 0 to 1
    at read r and stayed 1 through the last read, at least 2*need reads follow read r (one settled
    decision takes two ck_div cycles), and every position from read r on lies within +-1 of the
    median position over reads r to the last. A flag already 1 at the first read shows no rise.
    """
    times = _edges(dec_times, "decision reads")
    lock = np.asarray(lock_bits)
    pos = np.asarray(positions)
    if int(need) != need or need < 1:
        raise MeasureError(f"need={need!r} is not a positive whole number")
    if len(times) == 0 or lock.shape != times.shape or pos.shape != times.shape:
        raise MeasureError("read times, lock flags and positions need one equal, non-zero length")
    if np.any((lock != 0) & (lock != 1)):
        raise MeasureError("a lock flag is not 0 or 1")
    if not np.all(np.isfinite(pos.astype(float))) or np.any(pos != np.round(pos)):
        raise MeasureError("a code position is not a whole number")
    zeros = np.flatnonzero(lock == 0)
    if len(zeros) == 0 or zeros[-1] == len(lock) - 1:
        return 0, None
    r = int(zeros[-1]) + 1
    if len(lock) - 1 - r < 2 * need:
        return 0, None
    stretch = pos[r:].astype(float)
    if np.any(np.abs(stretch - np.median(stretch)) > 1):
        return 0, None
    return 1, r


_LOG_BAD = re.compile(
    r"^\s*(error|fatal)\b"
    r"|simulation\(s\)\s+aborted"
    r"|timestep too small"
    r"|^\s*doAnalyses:"
    r"|no simulations run"
    r"|instance line, ignored",
    re.I | re.M)
_LOG_ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)", re.M)
_LOG_TRAN = re.compile(r"^\s*(Initial Transient Solution|Measurements for Transient Analysis"
                       r"|now using transient initial conditions)", re.M)


def check_ngspice_log(text, finished=True):
    """Raise MeasureError unless an ngspice log shows a transient run that finished (or, with
    finished False, a transient stopped in pipe mode before it wrote any data rows).

    ASAP7 runs abort with exit code 0, so the log decides. A log fails on an error or fatal line,
    an aborted run, a time step too small, a doAnalyses message, "no simulations run", a netlist
    line dropped as invalid; and it fails unless it shows a transient analysis ("Initial Transient
    Solution", a transient .meas block when the deck sets `.options noinit`, or the start from
    initial conditions that `uic` prints), some
    "No. of Data Rows" of at least 2 (an .op prints 1) and none of 0.
    """
    if not isinstance(text, str) or not text.strip():
        raise MeasureError("empty ngspice log")
    bad = [line.strip() for line in text.splitlines() if _LOG_BAD.search(line)]
    if bad:
        raise MeasureError("ngspice failed: " + " | ".join(bad[:3]))
    if not _LOG_TRAN.search(text):
        raise MeasureError("ngspice log shows no transient analysis")
    rows = [int(n) for n in _LOG_ROWS.findall(text)]
    if not finished:
        if rows:
            raise MeasureError("the log of a run ended at its pause shows a finished transient")
        return
    if not rows or max(rows) < 2 or 0 in rows:
        raise MeasureError(f"ngspice transient did not finish (data rows {rows})")


def cycle_errors(m4_rises, pd_rises, period):
    """Detector input error of each ck_pd rise: t(m4) - t(ck_pd), with the m4 rise nearest to it.

    A ck_pd rise with no m4 rise within half a period is left out; fewer than one pair raises.
    Returns (times of the ck_pd rises kept, errors).
    """
    m4 = _edges(m4_rises, "m4")
    pd = _edges(pd_rises, "ck_pd")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} is not a positive time")
    if len(m4) == 0 or len(pd) == 0:
        raise MeasureError("no m4 or ck_pd rises")
    j = np.clip(np.searchsorted(m4, pd), 1, len(m4) - 1) if len(m4) > 1 else np.zeros(len(pd), int)
    if len(m4) > 1:
        near = np.where(np.abs(m4[j - 1] - pd) < np.abs(m4[j] - pd), j - 1, j)
    else:
        near = j
    err = m4[near] - pd
    keep = np.abs(err) < period / 2
    if not np.any(keep):
        raise MeasureError("no m4 rise within half a period of any ck_pd rise")
    return pd[keep], err[keep]


def divider_counts(ref_rises, div_rises):
    """Reference rises in each ck_div period [div_k, div_{k+1}); a divide-by-8 gives 8 each."""
    ref = _edges(ref_rises, "reference")
    div = _edges(div_rises, "ck_div")
    if len(div) < 2:
        raise MeasureError(f"{len(div)} ck_div rises, need at least 2 for a count")
    if len(ref) == 0 or ref[0] > div[0] or ref[-1] < div[-1]:
        raise MeasureError("the reference rises do not span the ck_div periods")
    return np.diff(np.searchsorted(ref, div, side="left"))


def flip_codes(positions, decisions):
    """The two adjacent codes where the detector's decision flips, (lo, hi), hi = lo + 1.

    decisions are 1 (line too short: m4 high at the ck_pd rise) or 0, one for each position;
    positions must be distinct whole numbers. Sorted by position, the decisions must read 1 ... 1
    0 ... 0 with the change between two adjacent positions; otherwise this raises (no flip in the
    codes tried, the flip between codes not both tried, or a decision against the order).
    """
    pos = np.asarray(positions)
    dec = np.asarray(decisions)
    if pos.ndim != 1 or pos.shape != dec.shape or len(pos) < 2:
        raise MeasureError("flip_codes needs two or more positions with one decision each")
    if np.any(pos != np.round(pos)) or len(set(pos.tolist())) != len(pos):
        raise MeasureError("positions must be distinct whole numbers")
    if np.any((dec != 0) & (dec != 1)):
        raise MeasureError("a decision is not 0 or 1")
    order = np.argsort(pos)
    pos, dec = pos[order].astype(int), dec[order].astype(int)
    ones = np.flatnonzero(dec == 1)
    zeros = np.flatnonzero(dec == 0)
    if len(ones) == 0:
        raise MeasureError(f"every code tried ({pos[0]}..{pos[-1]}) reads too long: the flip lies below")
    if len(zeros) == 0:
        raise MeasureError(f"every code tried ({pos[0]}..{pos[-1]}) reads too short: the flip lies above")
    if ones[-1] > zeros[0]:
        raise MeasureError(f"decisions out of order: {dict(zip(pos.tolist(), dec.tolist()))}")
    lo, hi = pos[ones[-1]], pos[zeros[0]]
    if hi != lo + 1:
        raise MeasureError(f"the flip lies between {lo} and {hi}, codes not adjacent")
    return int(lo), int(hi)


def correction_signs(step_times, step_dirs, err_times, errors, decision_times, zero=0.0):
    """Whether each code step corrects the detector's input error: +1 right sign, -1 wrong.

    A step at step_times[k] (direction +1 slower, -1 faster) was decided by the detector's sample
    at the last ck_pd rise before the last decision instant (ck_div fall, when the decision is
    recaptured) before the step. The error there, less the detector's own zero (its flip point in
    place), must be negative for a step up (m4 early: the line is short) and positive for a step
    down. A step with no error sample before its decision raises.
    """
    st = _edges(step_times, "steps") if len(step_times) else np.zeros(0)
    dirs, et, err, dt = _step_inputs(st, step_dirs, err_times, errors, decision_times)
    signs = []
    for t, d, sample in zip(st, dirs, _deciding_errors(st, et, err, dt)):
        e = sample - zero
        if e == 0:
            raise MeasureError(f"step at {t:.6g} s: its error sample sits exactly on the zero")
        signs.append(1 if (d > 0) == (e < 0) else -1)
    return np.array(signs, dtype=int)


def _step_inputs(st, step_dirs, err_times, errors, decision_times):
    """Directions, error times, errors and decision instants of a step judgement, checked."""
    dirs = np.asarray(step_dirs)
    et = _edges(err_times, "error samples")
    err = np.asarray(errors, dtype=float)
    dt = _edges(decision_times, "decision instants")
    if dirs.shape != st.shape or err.shape != et.shape:
        raise MeasureError("steps and directions, or error times and errors, differ in length")
    if np.any((dirs != 1) & (dirs != -1)):
        raise MeasureError("a step direction is not +1 or -1")
    if not np.all(np.isfinite(err)):
        raise MeasureError("nan or inf among the errors")
    return dirs, et, err, dt


def _deciding_errors(st, et, err, dt):
    """The error sample that decided each step: the last before the last decision instant
    before the step."""
    out = []
    for t in st:
        k = np.searchsorted(dt, t) - 1
        if k < 0:
            raise MeasureError(f"step at {t:.6g} s has no decision instant before it")
        i = np.searchsorted(et, dt[k]) - 1
        if i < 0:
            raise MeasureError(f"step at {t:.6g} s has no error sample before its decision")
        out.append(err[i])
    return np.array(out, dtype=float)


def decision_zero(step_times, step_dirs, err_times, errors, decision_times):
    """The detector's zero as its deciding samples place it: midway between the largest error
    that stepped the code up and the smallest that stepped it down (the samples that
    correction_signs judges). Where these overlap no zero separates them, and the midpoint then
    makes correction_signs find the wrong signs. Steps of one direction only raise."""
    st = _edges(step_times, "steps")
    dirs, et, err, dt = _step_inputs(st, step_dirs, err_times, errors, decision_times)
    e = _deciding_errors(st, et, err, dt)
    if not np.any(dirs > 0) or not np.any(dirs < 0):
        raise MeasureError("a zero needs steps of both directions")
    return float((e[dirs > 0].max() + e[dirs < 0].min()) / 2)


def child_cpu_minutes():
    """User and system CPU time of this process's finished children (ngspice, Icarus), minutes."""
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (use.ru_utime + use.ru_stime) / 60


def table_delay(table, c, f, k):
    """Segment delay (ps; k = 0 rise, 1 fall) at (c, f) of a table {(C, f): (rise, fall)},
    linear between the measured fine codes at c."""
    fs = sorted(ff for cc, ff in table if cc == c)
    if not fs or not fs[0] <= f <= fs[-1]:
        raise MeasureError(f"no segment delay measured round C{c} f{f}")
    return float(np.interp(f, fs, [table[(c, ff)][k] for ff in fs]))


def quarter_errors_both(edges, period, t_from, t_end=None):
    """Worst quarter error over the rising and the falling edges of out0 and out90.

    edges = {"rise": (out0 rises, out90 rises), "fall": (out0 falls, out90 falls)}; each edge
    kind goes through quarter_errors. Returns (worst magnitude, {kind: signed error of greatest
    magnitude}, {kind: mean}); a missing edge kind raises.
    """
    if not isinstance(edges, dict) or set(edges) != {"rise", "fall"}:
        raise MeasureError("quarter errors need both the rise and the fall edges")
    worst, means = {}, {}
    for kind in ("rise", "fall"):
        t0, t90 = edges[kind]
        errs = quarter_errors(t0, t90, period, t_from, t_end)
        worst[kind] = float(errs[np.argmax(np.abs(errs))])
        means[kind] = float(np.mean(errs))
    return max(abs(v) for v in worst.values()), worst, means


def dither_flip(code_times, positions, t_from, t_to):
    """The detector's flip read from the loop's own dither: (lo, hi, holds).

    positions are the code at each ck_div rise code_times. A hold is the stretch between two code
    changes; each hold that starts at or after t_from and whose closing change lies at or before
    t_to is judged by that change (up: the code read too short, 1; down: too long, 0). The holds
    must cover exactly two adjacent codes, each with one decision throughout, the lower read 1 and
    the upper 0 (flip_codes). holds lists (start, end, position) of the holds used.
    """
    t = _edges(code_times, "code times")
    pos = np.asarray(positions)
    if pos.shape != t.shape or len(t) < 3:
        raise MeasureError("code times and positions need one equal length of 3 or more")
    if not np.all(np.isfinite(pos.astype(float))) or np.any(pos != np.round(pos)):
        raise MeasureError("a code position is not a whole number")
    moves = np.flatnonzero(np.diff(pos) != 0) + 1
    holds, decided = [], {}
    for a, b in zip(moves[:-1], moves[1:]):
        if t[a] < t_from or t[b] > t_to:
            continue
        p = int(pos[a])
        up = int(pos[b] > p)
        if decided.setdefault(p, up) != up:
            raise MeasureError(f"code {p} read both ways inside the dither")
        holds.append((float(t[a]), float(t[b]), p))
    if len(decided) != 2:
        raise MeasureError(f"the dither holds {len(decided)} codes ({sorted(decided)}), not two")
    codes = sorted(decided)
    lo, hi = flip_codes(codes, [decided[p] for p in codes])
    return lo, hi, holds
