"""Model against transistors on the loop's response to a frequency step."""
from pathlib import Path

import numpy as np


class AgreementError(Exception):
    """Series that cannot be compared."""


def _series(times, values, what):
    t = np.asarray(times, float)
    v = np.asarray(values, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise AgreementError(f"{what}: times and values need one equal length of 2 or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise AgreementError(f"{what}: a time or value is not a number")
    if np.any(np.diff(t) <= 0):
        raise AgreementError(f"{what}: times do not increase")
    return t, v


def read_columns(path, columns):
    """Columns of a CSV file with a header row, as arrays of floats. Lines that start with # are
    comments. A missing file, column or value, or one that is not a number, raises."""
    try:
        lines = [line for line in Path(path).read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise AgreementError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise AgreementError(f"{path}: no header and rows")
    head = lines[0].split(",")
    missing = [c for c in columns if c not in head]
    if missing:
        raise AgreementError(f"{path}: no column {', '.join(missing)}")
    idx = [head.index(c) for c in columns]
    rows = []
    for n, line in enumerate(lines[1:], 2):
        cells = line.split(",")
        if len(cells) != len(head):
            raise AgreementError(f"{path}: row {n} has {len(cells)} fields, the header {len(head)}")
        try:
            rows.append([float(cells[i]) for i in idx])
        except ValueError:
            raise AgreementError(f"{path}: row {n} is not numbers: {line!r}") from None
    return [np.array(col) for col in zip(*rows)]


def corrections(code_times, positions, t_step):
    """Times of the code changes after t_step (ns), from the code at every ck_div rise."""
    t, p = _series(code_times, positions, "codes")
    moved = np.flatnonzero(np.diff(p) != 0) + 1
    return t[moved][t[moved] > t_step]


def response(err_times, errors, code_times, positions, t_step, cycle, landing=1.0):
    """Delay from the step to the first correction (ns), and the slew of the detector's input
    error over the first three corrections (ps/ns). The error is averaged over one whole ck_div
    cycle (`cycle` ns) at a time, since it moves within each cycle with the divider's and the
    latches' edges: the cycle before the first correction lands (`landing` ns after its rise,
    and not before the step) and the cycle after the third has landed; the slew is their
    difference over the time from the first to the third correction."""
    te, e = _series(err_times, errors, "errors")
    fixes = corrections(code_times, positions, t_step)
    if len(fixes) < 3:
        raise AgreementError(f"{len(fixes)} corrections after the step, 3 needed")
    t1, t3 = fixes[0], fixes[2]
    before = e[(te >= max(t_step, t1 + landing - cycle)) & (te < t1 + landing)]
    after = e[(te >= t3 + landing) & (te < t3 + landing + cycle)]
    if len(before) == 0 or len(after) == 0 or te[-1] < t3 + landing + cycle:
        raise AgreementError("no whole cycle of detector error before the first or after the third correction")
    return t1 - t_step, (np.mean(after) - np.mean(before)) / (t3 - t1)


def step_error_pct(transistor, model, t_step, cycle):
    """The worse of the model's relative errors in delay to the first correction and in slew
    over the first three corrections, percent of the transistor run's. Each of transistor and
    model is (error times ns, errors ps, code times ns, code positions)."""
    d_tr, s_tr = response(*transistor, t_step, cycle)
    d_m, s_m = response(*model, t_step, cycle)
    if d_tr <= 0 or s_tr == 0:
        raise AgreementError(f"the transistor run's response has no delay or slew ({d_tr}, {s_tr})")
    delay_pct = abs(d_m - d_tr) / d_tr * 100
    slew_pct = abs(s_m - s_tr) / abs(s_tr) * 100
    return max(delay_pct, slew_pct), delay_pct, slew_pct, (d_tr, s_tr, d_m, s_m)
