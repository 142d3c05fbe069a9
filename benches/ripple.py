#!/usr/bin/env python3
"""Supply-ripple bench: jitter of out0 and out90 for 7 mV pp at 50 MHz on vdd, codes held.

The output path and the divider (lq_div8, driven from ck_x as in the core) share the rippled
supply. The divider's ld drives the slave's latch window and four window-gate loads, so the
latch opens once a ck_div cycle with the code held. Both edges of out0 and out90 are timed
against ck_pad's, and the quarter between them.

The maximum time step is 2.5 ps, not T/200 (1.39 ps at 3.6 GHz), to keep the bench within its
CPU budget. A run without ripple (--floor) at tt gave at most 0.001 ps between edges of the
same divider phase, the step alone. Before the divider was added, at ss a whole run at 1.25 ps
gave 2.034 ps against 2.016 ps at 2.5 ps.

ld's level moves the slave's delay a little, so each path's delay repeats a pattern of eight
input periods. The quasi-static answer therefore keeps the pattern: the static run holds vdd at
+3.5 mV and then at -3.5 mV for nine periods each, and each transient edge is predicted from
the static delays of its own divider phase, interpolated to the supply at its input edge. The
peak-to-peak of the prediction must match the transient's within TOLERANCE_PS plus
TOLERANCE_REL of it. The ripple is slow against every path (20 ns against at most 0.2 ns), so
the two differ only by the lag of a path behind the supply and the step's floor.
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

from benches import codestep
from model import measure
from model.measure import MeasureError

ROOT = codestep.ROOT

FIN = 3.6e9
PERIOD = 1 / FIN
MAX_STEP = "2.5p"
RIPPLE_HZ = 50e6
RIPPLE_PP = 7e-3
WINDOW = 1 / RIPPLE_HZ     # one whole ripple period of input edges
DIVIDE = 8
# the divider's first ld fall comes 3 or 4 ck falls after rst_n rises at 0.1 ns (about 1.1 ns),
# and the path is settled one period after it
RIPPLE_START = 1.2e-9
STATIC_PERIODS = DIVIDE + 1  # one divider phase repeats, which shows that the run has settled
STEP_RAMP = 50e-12
# ld's falls follow the ripple by about a picosecond; a slipped count moves them a whole period
DIVIDER_TOL = 0.1
HELD_AFTER = 50e-12
LOCK_FINE = (0, 63)
SWEEP_CODES = [(c, f) for c in range(4) for f in (0, 63)]
TOLERANCE_PS = 0.02
TOLERANCE_REL = 0.01
SETTLED_PS = 0.05
SUPPLY_MEAN_TOL = 50e-6
SUPPLY_PP_TOL = 0.02
EDGES = ("rise", "fall")
PATHS = ("out0", "out90", "quarter")
SERIES = tuple(f"{path}_{edge}" for path in PATHS for edge in EDGES)
BUS = codestep.SLAVE_BUS
STORED = codestep.STORED_C + codestep.STORED_F
PROBES = ["ck_pad", "out0", "out90", "vdd", "ld"] + STORED


class BenchError(Exception):
    """A run that gives no figure, or figures that disagree."""


class Window(NamedTuple):
    """The timed edges of one window: {series: delays}, and for each edge kind {edge: array}
    the input edges' divider phases and the supply at the input edges."""
    delays: dict
    phases: dict
    supply: dict


def edge_of(series):
    return series.rsplit("_", 1)[1]


# ---------------------------------------------------------------- measurements (tested)

def edge_delays(inputs, outputs, period, edge="rise"):
    """Delay from each input edge to the output edge of the same kind that follows it within
    one period.

    Consecutive input edges must take consecutive output edges: a missing or an extra output
    edge between them raises.
    """
    ins = np.asarray(inputs, dtype=float)
    outs = np.asarray(outputs, dtype=float)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} is not a positive time")
    for what, times in (("input", ins), ("output", outs)):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise MeasureError(f"{what} {edge}s must be a 1-D array of increasing times")
    if len(ins) < 2:
        raise MeasureError(f"{len(ins)} input {edge}s, need at least 2")
    j = np.searchsorted(outs, ins, side="right")
    if np.any(j >= len(outs)):
        k = int(np.argmax(j >= len(outs)))
        raise MeasureError(f"input {edge} at {ins[k]:.6g} s has no output {edge} after it")
    delays = outs[j] - ins
    if np.any(delays >= period):
        k = int(np.argmax(delays >= period))
        raise MeasureError(f"input {edge} at {ins[k]:.6g} s has no output {edge} within one period")
    if np.any(np.diff(j) != 1):
        k = int(np.argmax(np.diff(j) != 1))
        raise MeasureError(f"{int(j[k + 1] - j[k]) - 1} extra output {edge}s after the input {edge} at {ins[k]:.6g} s")
    return delays


def latch_windows(t, ld, level, t_from, t_to, period):
    """The ld falls from the last one before t_from to the last one before t_to. The divider
    must close a latch window every DIVIDE periods: consecutive falls DIVIDE periods apart
    within DIVIDER_TOL of a period, with exactly one ld rise between them."""
    falls = measure.crossings(t, ld, level, "fall")
    rises = measure.crossings(t, ld, level, "rise")
    before = falls[falls < t_from]
    if len(before) == 0:
        raise MeasureError(f"no ld fall before {t_from * 1e9:.3f} ns: the divider has not started")
    falls = falls[(falls >= before[-1]) & (falls < t_to)]
    if t_to - falls[-1] > (DIVIDE + DIVIDER_TOL) * period:
        raise MeasureError(f"no ld fall after {falls[-1] * 1e9:.3f} ns before {t_to * 1e9:.3f} ns: the divider stopped")
    gaps = np.diff(falls)
    bad = np.abs(gaps / period - DIVIDE) > DIVIDER_TOL
    if np.any(bad):
        k = int(np.argmax(bad))
        raise MeasureError(f"ld falls at {falls[k] * 1e9:.3f} and {falls[k + 1] * 1e9:.3f} ns are "
                           f"{gaps[k] / period:.3f} periods apart, not {DIVIDE}")
    for a, b in zip(falls[:-1], falls[1:]):
        opened = int(np.count_nonzero((rises > a) & (rises < b)))
        if opened != 1:
            raise MeasureError(f"{opened} ld rises between the falls at {a * 1e9:.3f} and {b * 1e9:.3f} ns")
    return falls


def divider_phases(times, falls, period):
    """Each instant's divider phase: the whole periods since the last ld fall before it, 0 to
    DIVIDE - 1."""
    times = np.asarray(times, dtype=float)
    j = np.searchsorted(falls, times, side="right") - 1
    if np.any(j < 0):
        raise MeasureError(f"an edge at {times[int(np.argmax(j < 0))] * 1e9:.3f} ns comes before every ld fall")
    phases = np.floor((times - np.asarray(falls)[j]) / period).astype(int)
    if np.any(phases >= DIVIDE):
        k = int(np.argmax(phases >= DIVIDE))
        raise MeasureError(f"the edge at {times[k] * 1e9:.3f} ns lies {phases[k]} periods after an ld fall")
    return phases


def path_delays(w, level, t_from, t_to, period):
    """Delays of out0 and out90 from each ck_pad edge in [t_from, t_to), and the quarter (out90
    minus out0) of each, as {series: array}, with the input edges as {edge: array}."""
    t = w["time"]
    delays, inputs = {}, {}
    for edge in EDGES:
        ins = measure.crossings(t, w["ck_pad"], level, edge)
        ins = ins[(ins >= t_from) & (ins < t_to)]
        d0 = edge_delays(ins, measure.crossings(t, w["out0"], level, edge), period, edge)
        d90 = edge_delays(ins, measure.crossings(t, w["out90"], level, edge), period, edge)
        delays.update({f"out0_{edge}": d0, f"out90_{edge}": d90, f"quarter_{edge}": d90 - d0})
        inputs[edge] = ins
    return delays, inputs


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("a peak-to-peak needs at least 2 values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("nan or inf among the values")
    return float(values.max() - values.min())


def worst(figures):
    """(name, value) of the largest figure; the first on a tie."""
    if not figures:
        raise MeasureError("no figures to take the worst of")
    best = None
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name}: {value!r} is not a number")
        if best is None or value > best[1]:
            best = (name, float(value))
    return best


def phase_means(values, phases, name):
    """Mean of values at each divider phase; every phase must be present."""
    values, phases = np.asarray(values, dtype=float), np.asarray(phases)
    if values.shape != phases.shape or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: values and phases differ in length, or nan")
    missing = [k for k in range(DIVIDE) if not np.any(phases == k)]
    if missing:
        raise MeasureError(f"{name}: no edge at divider phases {missing}")
    return np.array([values[phases == k].mean() for k in range(DIVIDE)])


def phase_spread(values, phases):
    """The largest peak-to-peak among edges of the same divider phase, and how many phases repeat."""
    values, phases = np.asarray(values, dtype=float), np.asarray(phases)
    spreads = [np.ptp(values[phases == k]) for k in range(DIVIDE) if np.count_nonzero(phases == k) > 1]
    return (float(max(spreads)) if spreads else 0.0), len(spreads)


def check_settled(window, name):
    """Delays of the same divider phase in a run at a steady supply must lie within SETTLED_PS
    of each other, in every series."""
    for series, values in window.delays.items():
        spread, repeated = phase_spread(values, window.phases[edge_of(series)])
        if repeated == 0:
            raise MeasureError(f"{name}: no divider phase repeats in {series}, so settling is not shown")
        if spread * 1e12 > SETTLED_PS:
            raise MeasureError(f"{name}: {series} delays of one divider phase spread {spread * 1e12:.3f} ps "
                               f"at a steady supply, more than {SETTLED_PS} ps (the path has not settled)")


def static_changes(plus, minus):
    """Change of each series' delay from the window below to the window above (plus minus
    minus), averaged over the divider phases, signed: negative where a higher supply shortens
    the path."""
    for run, window in (("plus", plus), ("minus", minus)):
        if set(window.delays) != set(SERIES):
            raise MeasureError(f"the {run} window needs the series {SERIES}")
    change = {}
    for series in SERIES:
        edge = edge_of(series)
        high = phase_means(plus.delays[series], plus.phases[edge], f"plus {series}")
        low = phase_means(minus.delays[series], minus.phases[edge], f"minus {series}")
        change[series] = float(np.mean(high - low))
    return change


def quasi_static(transient, plus, minus, v_plus, v_minus):
    """Each transient edge's delay predicted from the static windows: its divider phase's
    delays at v_plus and v_minus, interpolated to the supply at its input edge. {series: array}"""
    if not v_plus > v_minus:
        raise MeasureError(f"static supplies {v_plus!r} and {v_minus!r} are not above and below")
    predicted = {}
    for series in transient.delays:
        edge = edge_of(series)
        high = phase_means(plus.delays[series], plus.phases[edge], f"plus {series}")
        low = phase_means(minus.delays[series], minus.phases[edge], f"minus {series}")
        k = transient.phases[edge]
        share = (np.asarray(transient.supply[edge]) - v_minus) / (v_plus - v_minus)
        predicted[series] = low[k] + (high[k] - low[k]) * share
    return predicted


def divider_pattern(plus, minus):
    """Peak-to-peak over the divider phases of each series' delay, the mean of both windows."""
    pattern = {}
    for series in SERIES:
        edge = edge_of(series)
        both = (phase_means(plus.delays[series], plus.phases[edge], series)
                + phase_means(minus.delays[series], minus.phases[edge], series)) / 2
        pattern[series] = float(np.ptp(both))
    return pattern


def disagreements(transient, static, absolute=TOLERANCE_PS, relative=TOLERANCE_REL):
    """Series whose transient peak-to-peak differs from the static one by more than absolute
    plus relative times the static one, as {series: (difference, allowed)}; all in ps."""
    if set(transient) != set(static):
        raise MeasureError("the transient and static figures name different series")
    failed = {}
    for series, pp in transient.items():
        allowed = absolute + relative * abs(static[series])
        difference = pp - abs(static[series])
        if not np.isfinite(difference) or abs(difference) > allowed:
            failed[series] = (difference, allowed)
    return failed


def check_supply(t, v, t_from, t_to, mean, pp):
    """Time average and peak-to-peak of the supply over [t_from, t_to], which must match mean
    within SUPPLY_MEAN_TOL and pp within SUPPLY_PP_TOL of the ripple's own peak-to-peak."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= t_from) & (t <= t_to)
    if inside.sum() < 2:
        raise MeasureError(f"no supply samples in [{t_from:.4g}, {t_to:.4g}] s")
    ts, vs = t[inside], v[inside]
    average = float(np.trapezoid(vs, ts) / (ts[-1] - ts[0]))
    swing = float(vs.max() - vs.min())
    if abs(average - mean) > SUPPLY_MEAN_TOL:
        raise MeasureError(f"supply averages {average:.6f} V, the run sets {mean:.6f} V")
    if abs(swing - pp) > SUPPLY_PP_TOL * RIPPLE_PP:
        raise MeasureError(f"supply swings {swing * 1e3:.3f} mV pp, the run sets {pp * 1e3:.3f} mV")
    return average, swing


def check_span(delays, fin):
    """The quarter period of fin must lie between the least and the greatest swept delay, so
    that the lock code is not a clamped end of the sweep."""
    if not delays:
        raise MeasureError("no swept delays")
    quarter = 0.25 / fin
    low, high = min(delays.values()), max(delays.values())
    if not low <= quarter <= high:
        raise MeasureError(f"the quarter period {quarter * 1e12:.2f} ps lies outside the swept delays "
                           f"{low * 1e12:.2f} to {high * 1e12:.2f} ps")


def check_held(w, code, vdd, at_times):
    """The slave's stored code must read code (coarse, fine) at every instant of at_times."""
    want = codestep.code_bits(codestep.thermometer(code[0]), code[1])
    for name, bit in zip(STORED, want):
        got = measure.levels_to_bits(measure.sample(w["time"], w[name], at_times), vdd)
        if np.any(got != bit):
            k = int(np.argmax(got != bit))
            raise MeasureError(f"stored bit {name} reads {got[k]} at {at_times[k] * 1e9:.3f} ns, "
                               f"the held code C{code[0]} f{code[1]} has {bit}")


# ---------------------------------------------------------------- runs

def run_plan(floor):
    """Each run's windows as (name, start, end, supply shift, ripple amplitude), volts."""
    if floor:
        return {"floor": [("floor", RIPPLE_START, RIPPLE_START + WINDOW, 0.0, 0.0)]}
    plus_end = RIPPLE_START + STATIC_PERIODS * PERIOD
    minus_start = plus_end + 2 * PERIOD
    return {"ripple": [("ripple", RIPPLE_START, RIPPLE_START + WINDOW, 0.0, RIPPLE_PP / 2)],
            "static": [("static_plus", RIPPLE_START, plus_end, RIPPLE_PP / 2, 0.0),
                       ("static_minus", minus_start, minus_start + STATIC_PERIODS * PERIOD, -RIPPLE_PP / 2, 0.0)]}


def supply_source(windows):
    """The vdd source of a run: a sine from RIPPLE_START for a ripple window, else each
    window's shift, stepped in STEP_RAMP one period after the window before ends."""
    if len(windows) == 1:
        _, start, _, shift, amplitude = windows[0]
        return f"Vdd vdd 0 sin({{vdd{shift:+.6g}}} {amplitude:.6g} {RIPPLE_HZ:.6g} {start:.6e} 0 0)"
    if any(amplitude for *_, amplitude in windows):
        raise BenchError("a run of several windows must hold a steady supply in each")
    points = [f"0 {{vdd{windows[0][3]:+.6g}}}"]
    for before, after in zip(windows[:-1], windows[1:]):
        at = before[2] + PERIOD
        points.append(f"{at:.6e} {{vdd{before[3]:+.6g}}} {at + STEP_RAMP:.6e} {{vdd{after[3]:+.6g}}}")
    return f"Vdd vdd 0 pwl({' '.join(points)})"


def ripple_deck(name, code, windows, max_step=MAX_STEP):
    """The output path and the divider at 3.6 GHz with the code held, on the run's supply, run
    one period past its last window."""
    bits = codestep.code_bits(codestep.thermometer(code[0]), code[1])
    held = "\n".join(f"V{n} {n} {'vdd' if b else '0'} 0" for n, b in zip(BUS, bits))
    extra = f"""* code held at C{code[0]} f{code[1]}: set bits on the supply, cleared bits on ground (bench parts)
{held}
* preset while rst_n is low; the divider then starts and its ld opens the latch window
Vrst vdd rst_n pwl(0 {{vdd}} 90p {{vdd}} 100p 0)
Voe oe vdd 0
XDIV ck_x rst_n ck_div ld strobe vdd vss lq_div8
* the divider's loads in the core: the four master segments' window gates on ld, the detector's
* recapture inverter and transmission gates on ck_div, the TDC's sampling gate on strobe
XLD1 ld vdd vss cs_gate nfin=3
XLD2 ld vdd vss cs_gate nfin=3
XLD3 ld vdd vss cs_gate nfin=3
XLD4 ld vdd vss cs_gate nfin=3
XCD ck_div vdd vss cs_gate nfin=2
XST strobe vdd vss cs_gate nfin=4
Cstr strobe 0 {{cwire}}
* ck_x's other loads: the TDC's gate and the reference detector's input
XCX1 ck_x vdd vss cs_gate nfin=4
XCX2 ck_x vdd vss lq_stdin
"""
    bus = " ".join(BUS) + " ld"
    stop = windows[-1][2] + PERIOD
    probes = " ".join(f"v({n})" for n in PROBES)
    levels = ", then ".join(f"{shift * 1e3:+.1f} mV" + (f" and {2 * amplitude * 1e3:.1f} mV pp at 50 MHz" if amplitude else "")
                            for _, _, _, shift, amplitude in windows)
    return f"""* ripple bench, {name} run: output path and divider at C{code[0]} f{code[1]}, vdd {levels}
.include header.spice
.include cells.spice
.param per={PERIOD:.6e}
{codestep.LOADS}
{codestep.output_path(bus, extra, supply_source(windows))}
.options method=trap klu
.tran 1p {stop:.6e} 0 {max_step} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {probes}
.endc
.end
"""


def analyse(path, windows, code, vdd):
    """Check each window's supply, the divider's latch windows and the held code, then time
    its edges: {window name: Window}."""
    w = measure.load_wrdata(path, PROBES)
    t, level = w["time"], vdd / 2
    timed = {}
    for name, t_from, t_to, shift, amplitude in windows:
        check_supply(t, w["vdd"], t_from, t_to, vdd + shift, 2 * amplitude)
        falls = latch_windows(t, w["ld"], level, t_from, t_to, PERIOD)
        closed = falls[falls >= t_from] + HELD_AFTER
        check_held(w, code, vdd, np.concatenate(([t_from], closed[closed < t_to], [t_to])))
        delays, inputs = path_delays(w, level, t_from, t_to, PERIOD)
        phases = {edge: divider_phases(ins, falls, PERIOD) for edge, ins in inputs.items()}
        supply = {edge: measure.sample(t, w["vdd"], ins) for edge, ins in inputs.items()}
        timed[name] = Window(delays, phases, supply)
    return timed


# ---------------------------------------------------------------- report

def report(timed, lock, sweep, vdd, started):
    """Print the figures; raise BenchError afterwards if transient and static disagree."""
    print(f"lock_coarse = {lock[0]}\nlock_fine = {lock[1]}")
    for (c, f), d in sweep.items():
        print(f"seg_delay_c{c}_f{f}_ps = {d * 1e12:.3f}")
    measured = "floor" if "floor" in timed else "ripple"
    window = timed[measured]
    for edge in EDGES:
        print(f"edges_{edge} = {len(window.phases[edge])}")
    for series in SERIES:
        print(f"delay_{series}_ps = {np.mean(window.delays[series]) * 1e12:.3f}")
    failed = {}
    if measured == "floor":
        # the step alone: the spread of each divider phase over the run's cycles
        floor = {series: phase_spread(window.delays[series], window.phases[edge_of(series)])[0] * 1e12
                 for series in SERIES}
        print(f"floor_pp_ps = {worst(floor)[1]:.3f}")
        for series in SERIES:
            print(f"floor_pp_{series}_ps = {floor[series]:.3f}")
            print(f"floor_tie_pp_{series}_ps = {peak_to_peak(window.delays[series]) * 1e12:.3f}")
    else:
        pp = {series: peak_to_peak(window.delays[series]) * 1e12 for series in SERIES}
        name, value = worst(pp)
        print(f"jitter_pp_ps = {value:.3f}")
        for series in SERIES:
            print(f"jitter_pp_{series}_ps = {pp[series]:.3f}")
        print(f"# worst series: {name}", file=sys.stderr)

        # quasi-static answer from the static windows of the same deck
        plus, minus = timed["static_plus"], timed["static_minus"]
        for label in ("static_plus", "static_minus"):
            check_settled(timed[label], label)
        predicted = quasi_static(window, plus, minus, vdd + RIPPLE_PP / 2, vdd - RIPPLE_PP / 2)
        static = {series: peak_to_peak(predicted[series]) * 1e12 for series in SERIES}
        change = {series: d * 1e12 for series, d in static_changes(plus, minus).items()}
        pattern = {series: d * 1e12 for series, d in divider_pattern(plus, minus).items()}
        print(f"ripple_static_pp_ps = {worst(static)[1]:.3f}")
        for series in SERIES:
            print(f"ripple_static_pp_{series}_ps = {static[series]:.3f}")
            print(f"ripple_minus_static_{series}_ps = {pp[series] - static[series]:.3f}")
            print(f"sensitivity_{series}_ps_per_mv = {change[series] / (RIPPLE_PP * 1e3):.4f}")
            print(f"divider_pattern_pp_{series}_ps = {pattern[series]:.3f}")
        failed = disagreements(pp, static)
    print(f"bench_cpu_minutes = {measure.child_cpu_minutes():.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    if failed:
        raise BenchError("transient and static peak-to-peak disagree: " + ", ".join(
            f"{series} {d:+.3f} ps (allowed {a:.3f})" for series, (d, a) in failed.items()))


def main():
    ap = argparse.ArgumentParser(description="jitter of out0 and out90 for 7 mV pp supply ripple at 50 MHz, 3.6 GHz")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--floor", action="store_true", help="one run without ripple: the peak-to-peak of the step alone")
    ap.add_argument("--max-step", default=MAX_STEP, help=f"maximum time step (default {MAX_STEP})")
    ap.add_argument("--analyse", action="store_true", help="read the corner's finished runs again")
    a = ap.parse_args()
    started = time.time()
    tag = ("floor-" if a.floor else "") + ("" if a.max_step == MAX_STEP else f"step{a.max_step}-")
    folder, corner, env, vdd = codestep.setup(a.corner, ROOT / "build" / f"ripple-{tag}{a.corner}")
    plan = run_plan(a.floor)
    print(f"# corner {corner}, {FIN / 1e9:.1f} GHz, maximum step {a.max_step}, runs {' '.join(plan)}, "
          f"run folder {folder}", file=sys.stderr)

    # pick the lock code from the delay sweep
    if not a.analyse:
        codestep.run_ngspice(folder, "sweep", codestep.sweep_deck(FIN, SWEEP_CODES), env)
    else:
        codestep.check_log((folder / "sweep.log").read_text())
    lock, sweep = codestep.pick_lock_code(folder / "sweep.txt", vdd, FIN, LOCK_FINE, SWEEP_CODES)
    check_span(sweep, FIN)
    print(f"# lock code C{lock[0]} f{lock[1]}", file=sys.stderr)

    # run the held path and the divider, two ngspice processes at once, the longest first
    if not a.analyse:
        def run(name):
            codestep.run_ngspice(folder, name, ripple_deck(name, lock, plan[name], a.max_step), env)

        with ThreadPoolExecutor(max_workers=2) as pool:
            for job in [pool.submit(run, name) for name in plan]:
                job.result()
    else:
        for name in plan:
            codestep.check_log((folder / f"{name}.log").read_text())

    timed = {}
    for name, windows in plan.items():
        timed.update(analyse(folder / f"{name}.txt", windows, lock, vdd))
    report(timed, lock, sweep, vdd, started)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, codestep.BenchError, MeasureError) as error:
        raise SystemExit(f"ripple bench failed: {error}")
