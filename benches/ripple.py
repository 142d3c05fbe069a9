#!/usr/bin/env python3
"""Supply-ripple bench: jitter of out0 and out90 for 7 mV pp at 50 MHz on vdd, codes held.

The maximum time step is 2.5 ps, not T/200 (1.39 ps at 3.6 GHz), to keep the bench near 3
CPU-minutes a corner. The step does not matter against the 3 ps limit: a run without ripple
(--floor, schematic) gave a peak-to-peak of 0.001, 0.002 and below 0.001 ps at tt, ss and ff
from the step alone. The step moves the sensitivities a little more: at ss a whole run at
1.25 ps (--max-step 1.25p) gave 2.034 ps against 2.016 ps at 2.5 ps (out0 1.043 against 1.021).

The transient's peak-to-peak must agree with the quasi-static answer, the change of each path's
mean delay between two runs at vdd +3.5 mV and -3.5 mV, within TOLERANCE_PS plus TOLERANCE_REL
of the static figure. The ripple is slow against every delay (a 20 ns period against paths of
at most 150 ps), so the two differ only by the sampling of the sine's crests by 72 input edges a
period (at most 0.1 %), the lag of a path behind the supply (below 0.01 %) and the step's floor.
They agreed within 0.001 ps at all three corners.
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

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
LOAD_END = 0.3e-9          # ld falls here; the preset latches take the bus once rst_n rises at 0.1 ns
RIPPLE_START = 0.6e-9      # the path has settled; the ripple and every measurement start here
STATIC_PERIODS = 2
LOCK_FINE = (0, 63)
SWEEP_CODES = [(c, f) for c in range(4) for f in (0, 63)]
TOLERANCE_PS = 0.02
TOLERANCE_REL = 0.01
SETTLED_PS = 0.05
SUPPLY_MEAN_TOL = 50e-6
SUPPLY_PP_TOL = 0.02
PATHS = ("out0", "out90", "quarter")
BUS = [f"c{i}" for i in range(8)] + [f"f{i}" for i in range(6)]
STORED = codestep.STORED_C + codestep.STORED_F
PROBES = ["ck_pad", "out0", "out90", "vdd"] + STORED


class BenchError(Exception):
    """A run that gives no figure, or figures that disagree."""


# ---------------------------------------------------------------- measurements (tested)

def edge_delays(inputs, outputs, period):
    """Delay from each input rise to the output rise that follows it within one period.

    Consecutive input rises must take consecutive output rises: a missing or an extra output
    rise between them raises.
    """
    ins = np.asarray(inputs, dtype=float)
    outs = np.asarray(outputs, dtype=float)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} is not a positive time")
    for what, times in (("input", ins), ("output", outs)):
        if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise MeasureError(f"{what} rises must be a 1-D array of increasing times")
    if len(ins) < 2:
        raise MeasureError(f"{len(ins)} input rises, need at least 2")
    j = np.searchsorted(outs, ins, side="right")
    if np.any(j >= len(outs)):
        k = int(np.argmax(j >= len(outs)))
        raise MeasureError(f"input rise at {ins[k]:.6g} s has no output rise after it")
    delays = outs[j] - ins
    if np.any(delays >= period):
        k = int(np.argmax(delays >= period))
        raise MeasureError(f"input rise at {ins[k]:.6g} s has no output rise within one period")
    if np.any(np.diff(j) != 1):
        k = int(np.argmax(np.diff(j) != 1))
        raise MeasureError(f"{int(j[k + 1] - j[k]) - 1} extra output rises after the input rise at {ins[k]:.6g} s")
    return delays


def path_delays(w, level, t_from, t_to, period):
    """Delays of out0 and out90 from each ck_pad rise in [t_from, t_to), and the quarter
    (out90 minus out0) of each, as {path: array}."""
    t = w["time"]
    ins = measure.crossings(t, w["ck_pad"], level, "rise")
    ins = ins[(ins >= t_from) & (ins < t_to)]
    d0 = edge_delays(ins, measure.crossings(t, w["out0"], level, "rise"), period)
    d90 = edge_delays(ins, measure.crossings(t, w["out90"], level, "rise"), period)
    return {"out0": d0, "out90": d90, "quarter": d90 - d0}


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


def static_changes(plus, minus):
    """Change of each path's mean delay from the run below to the run above (plus minus minus),
    signed: negative where a higher supply shortens the path."""
    if set(plus) != set(PATHS) or set(minus) != set(PATHS):
        raise MeasureError(f"static runs need the paths {PATHS}")
    change = {}
    for path in PATHS:
        for run, delays in (("plus", plus[path]), ("minus", minus[path])):
            if len(delays) < 2 or not np.all(np.isfinite(delays)):
                raise MeasureError(f"{path}: the {run} run has fewer than 2 delays, or nan")
        change[path] = float(np.mean(plus[path]) - np.mean(minus[path]))
    return change


def check_settled(delays, name):
    """Every path's delays in a run at a steady supply must lie within SETTLED_PS of each other."""
    for path, values in delays.items():
        spread = peak_to_peak(values) * 1e12
        if spread > SETTLED_PS:
            raise MeasureError(f"{name}: {path} delays spread {spread:.3f} ps at a steady supply, "
                               f"more than {SETTLED_PS} ps (the path has not settled)")


def disagreements(transient, static, absolute=TOLERANCE_PS, relative=TOLERANCE_REL):
    """Paths whose transient peak-to-peak differs from the static one by more than absolute plus
    relative times the static one, as {path: (difference, allowed)}; all in ps."""
    if set(transient) != set(static):
        raise MeasureError("the transient and static figures name different paths")
    failed = {}
    for path, pp in transient.items():
        allowed = absolute + relative * abs(static[path])
        difference = pp - abs(static[path])
        if not np.isfinite(difference) or abs(difference) > allowed:
            failed[path] = (difference, allowed)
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

def window_end(name):
    """End of the window of input rises that a run measures."""
    return RIPPLE_START + (STATIC_PERIODS * PERIOD if name.startswith("static") else WINDOW)


def run_plan(floor):
    """Each run's supply shift and ripple amplitude (half the peak-to-peak), volts."""
    if floor:
        return {"floor": (0.0, 0.0)}
    return {"ripple": (0.0, RIPPLE_PP / 2), "static_plus": (RIPPLE_PP / 2, 0.0),
            "static_minus": (-RIPPLE_PP / 2, 0.0)}


def ripple_deck(name, code, shift, amplitude, max_step=MAX_STEP):
    """The output path at 3.6 GHz with the code held, vdd + shift and a sine of amplitude on the
    supply from RIPPLE_START, run one period past the run's window."""
    bits = codestep.code_bits(codestep.thermometer(code[0]), code[1])
    held = "\n".join(f"V{n} {n} {'vdd' if b else '0'} 0" for n, b in zip(BUS, bits))
    supply = f"Vdd vdd 0 sin({{vdd{shift:+.6g}}} {amplitude:.6g} {RIPPLE_HZ:.6g} {RIPPLE_START:.6e} 0 0)"
    extra = f"""* code held at C{code[0]} f{code[1]}: set bits on the supply, cleared bits on ground (bench parts)
{held}
* preset while rst_n is low, then the code loads while ld is high
Vrst vdd rst_n pwl(0 {{vdd}} 90p {{vdd}} 100p 0)
Vld ld 0 pwl(0 {{vdd}} {LOAD_END:.6e} {{vdd}} {LOAD_END + 20e-12:.6e} 0)
Voe oe vdd 0
* ck_x's loads in place: the divider's and the reference detector's inputs, the TDC's gate
XCX0 ck_x vdd vss lq_stdin
XCX1 ck_x vdd vss cs_gate nfin=4
XCX2 ck_x vdd vss lq_stdin
"""
    bus = " ".join(BUS) + " ld"
    stop = window_end(name) + PERIOD
    probes = " ".join(f"v({n})" for n in PROBES)
    return f"""* ripple bench, {name} run: output path at C{code[0]} f{code[1]}, vdd {shift * 1e3:+.1f} mV, {2 * amplitude * 1e3:.1f} mV pp at 50 MHz
.include header.spice
.include cells.spice
.param per={PERIOD:.6e}
{codestep.LOADS}
{codestep.output_path(bus, extra, supply)}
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


def analyse(path, name, code, vdd, shift, amplitude):
    """Check the run's supply and held code, then its path delays over its window."""
    w = measure.load_wrdata(path, PROBES)
    t_to = window_end(name)
    check_supply(w["time"], w["vdd"], RIPPLE_START, t_to, vdd + shift, 2 * amplitude)
    check_held(w, code, vdd, np.array([RIPPLE_START, t_to]))
    return path_delays(w, vdd / 2, RIPPLE_START, t_to, PERIOD)


# ---------------------------------------------------------------- report

def report(delays, lock, sweep, started):
    """Print the figures; raise BenchError afterwards if transient and static disagree."""
    print(f"lock_coarse = {lock[0]}\nlock_fine = {lock[1]}")
    for (c, f), d in sweep.items():
        print(f"seg_delay_c{c}_f{f}_ps = {d * 1e12:.3f}")
    measured = "floor" if "floor" in delays else "ripple"
    prefix = "floor_pp" if measured == "floor" else "jitter_pp"
    pp = {path: peak_to_peak(delays[measured][path]) * 1e12 for path in PATHS}
    name, value = worst(pp)
    print(f"{prefix}_ps = {value:.3f}")
    for path in PATHS:
        print(f"{prefix}_{path}_ps = {pp[path]:.3f}")
    print(f"edges = {len(delays[measured]['out0'])}")
    print(f"delay_out0_ps = {np.mean(delays[measured]['out0']) * 1e12:.3f}")
    print(f"delay_out90_ps = {np.mean(delays[measured]['out90']) * 1e12:.3f}")
    print(f"quarter_ps = {np.mean(delays[measured]['quarter']) * 1e12:.3f}")
    print(f"# worst path: {name}", file=sys.stderr)
    failed = {}
    if measured == "ripple":
        for name in ("static_plus", "static_minus"):
            check_settled(delays[name], name)
        change = {path: d * 1e12 for path, d in static_changes(delays["static_plus"], delays["static_minus"]).items()}
        static = {path: abs(d) for path, d in change.items()}
        print(f"ripple_static_pp_ps = {worst(static)[1]:.3f}")
        for path in PATHS:
            print(f"ripple_static_pp_{path}_ps = {static[path]:.3f}")
            print(f"sensitivity_{path}_ps_per_mv = {change[path] / (RIPPLE_PP * 1e3):.4f}")
            print(f"ripple_minus_static_{path}_ps = {pp[path] - static[path]:.3f}")
        failed = disagreements(pp, static)
    print(f"bench_cpu_minutes = {measure.child_cpu_minutes():.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    if failed:
        raise BenchError("transient and static peak-to-peak disagree: " + ", ".join(
            f"{path} {d:+.3f} ps (allowed {a:.3f})" for path, (d, a) in failed.items()))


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

    # run the held path, two ngspice processes at once, the longest first
    if not a.analyse:
        def run(name):
            shift, amplitude = plan[name]
            codestep.run_ngspice(folder, name, ripple_deck(name, lock, shift, amplitude, a.max_step), env)

        with ThreadPoolExecutor(max_workers=2) as pool:
            for job in [pool.submit(run, name) for name in plan]:
                job.result()
    else:
        for name in plan:
            codestep.check_log((folder / f"{name}.log").read_text())

    delays = {name: analyse(folder / f"{name}.txt", name, lock, vdd, *plan[name]) for name in plan}
    report(delays, lock, sweep, started)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, codestep.BenchError, MeasureError) as error:
        raise SystemExit(f"ripple bench failed: {error}")
