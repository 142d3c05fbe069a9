#!/usr/bin/env python3
"""Lerka-Quad model runs and figures at one corner's fit

    python3 -m model.scenarios --fit FIT.json [--build build/model-h1/tt]
"""
import argparse
import json
import random
import sys
import time
from collections import namedtuple
from pathlib import Path

from model import closure, lq_model, measure
from model.closure import scenario

ROOT = Path(__file__).resolve().parent.parent

QUARTER_PS = 5.0
HOLD_NS = 30.0           # lock must hold this long before the run ends
NOT_LOCKED_NS = 1000.0   # printed for a run that does not lock
LOCK_RUN_NS = 130.0
K_FINE = 44              # fine steps per coarse step, the logic's reset value
SEED = 7


def say(text):
    print(text, file=sys.stderr, flush=True)


# ---------------------------------------------------------------- figures of one run

def lock_time_ps(rec, t_from=None):
    """Time at which the lock flag is set for good with every quarter error within +-5 ps from
    then on, or (None, why)."""
    rows = rec["rows"]
    t_from = rec["t_release_ps"] if t_from is None else t_from
    rows = [r for r in rows if r[0] >= t_from]
    if not rows:
        return None, "no ck_div rise after the start"
    if not rows[-1][5]:
        return None, "lock flag low at the end"
    j = len(rows)
    while j > 0 and rows[j - 1][5]:
        j -= 1
    t_lock = rows[j][0]
    bad = [t for t, e in rec["quarter"] if abs(e) > QUARTER_PS and t >= t_from]
    if bad and bad[-1] > t_lock:
        t_lock = bad[-1]
    if rec["t_end_ps"] - t_lock < HOLD_NS * 1e3:
        return None, f"lock held only {(rec['t_end_ps'] - t_lock) / 1e3:.1f} ns before the end"
    return t_lock, ""


def code_position(c, f, k=K_FINE):
    """Fine steps from C0 f0 of a bus word (c thermometer, (1 << C) - 1); None for the
    measurement code (c = 0xFF) or a word that is not a thermometer code."""
    if c == 0xFF:
        return None
    coarse = int(c).bit_length()
    if c != (1 << coarse) - 1:
        return None
    return coarse * k + f


def first_code_error(rec, t_lock):
    """(first, settled, error): the first code the count loads, the median code after lock, and
    the first less the settled, in fine steps (positive: the first code was slower)."""
    coded = [(r[0], code_position(r[1], r[2])) for r in rec["rows"]]
    coded = [(t, p) for t, p in coded if p is not None]
    after = sorted(p for t, p in coded if t >= t_lock)
    first = coded[0][1] if coded else None
    if first is None or not after:
        raise SystemExit("first_code_error: no code loaded, or none after lock")
    settled = after[len(after) // 2]
    return first, settled, first - settled


def periods_of_line(rec):
    return rec["line_end_ps"] / rec["period_end_ps"]


def bus_moves(rec, t_from, t_to):
    return sum(1 for t, *_ in rec["bus_changes"] if t_from < t <= t_to)


def words_at_first_sample(rec, start_words):
    """Each segment's latch word at the run's first TDC sample, m1..m4 then the slave; a segment
    that loaded nothing by then holds its power-up word with the coarse bits preset."""
    if not rec["tdc_words"]:
        raise SystemExit(f"{rec['name']}: no TDC sample")
    t_sample = rec["tdc_words"][0][0]
    words = []
    for name, (c, f) in zip(("m1", "m2", "m3", "m4", "s"), start_words):
        loaded = [tuple(word) for t, word in rec["loads"][name] if t <= t_sample]
        words.append(loaded[-1] if loaded else (lq_model.MEAS_WORD[0], f))
    return words


# ---------------------------------------------------------------- starts

def lock_code(fit, fin):
    """Bus code whose in-place line is nearest the detector's flip at fin."""
    target = 1e12 / fin + fit["pd_offset_ps"] + fit["skew_ps"]
    return min(((c, f) for c in range(8) for f in range(64)),
               key=lambda cf: abs(lq_model.line_delay(fit, *lq_model.bus_word(*cf)) - target))


def code_for_line(fit, line_ps, codes=None):
    codes = codes or [(c, f) for c in range(8) for f in range(64)]
    return min(codes, key=lambda cf: abs(lq_model.line_delay(fit, *lq_model.bus_word(*cf)) - line_ps))


def words(code, count=5):
    return [lq_model.bus_word(*code)] * count


def lock_scenarios():
    return [scenario(f"lock_{name}", [["run", fin, LOCK_RUN_NS]], LOCK_RUN_NS)
            for name, fin in (("3g6", 3.6e9), ("4g0", 4.0e9), ("4g4", 4.4e9))]


def harmonic_scenarios(fit):
    """Starts that could leave the line at two periods; (scenario, how it is made)."""
    runs = []
    for fin in (3.6e9, 4.0e9, 4.4e9):
        code = code_for_line(fit, 2e12 / fin)
        runs.append((scenario(f"h_2T_{fin / 1e9:.1f}", [["run", fin, 150]], 150, start_words=words(code)),
                     f"every latch word at C{code[0]} f{code[1]} (line 2T) at power-up, coarse bits "
                     f"preset by rst_n, reference running through reset"))
    fin = 4.0e9
    code = code_for_line(fit, 2e12 / fin)
    runs.append((scenario("h_2T_quiet_4.0", [["at", 4.0], ["run", fin, 150]], 150, start_words=words(code)),
                 f"latch words at C{code[0]} f{code[1]} (2T) at power-up, coarse bits preset by rst_n, "
                 f"reference starting at the reset release"))
    runs.append((scenario("h_long_4.4", [["run", 4.4e9, 150]], 150, start_words=words((7, 63))),
                 "latch words C7 f63 without the measurement term (c 0x7F), 4.4 GHz"))
    # draw all fourteen bits: the coarse ones are preset by rst_n, the fine ones have no preset
    # and hold their power-up bits until the first c7 window
    rng = random.Random(SEED)
    for fin in (3.6e9, 4.4e9):
        start = [(rng.randrange(256), rng.randrange(64)) for _ in range(5)]
        runs.append((scenario(f"h_random_{fin / 1e9:.1f}", [["run", fin, 150]], 150, start_words=start),
                     f"random latch words (seed {SEED}, c and f) {start}"))
    runs.append((scenario("h_runt_4.0", [["at", 3.9], ["pulse", 20, 180], ["pulse", 15, 300],
                                         ["run", 4.0e9, 150]], 150),
                 "runts of 20 and 15 ps around the reset release, then 4.0 GHz"))
    runs.append((scenario("h_runt_2T_4.0", [["at", 4.2], ["pulse", 20, 230], ["run", 4.0e9, 150]], 150,
                          start_words=words(code)),
                 f"a 20 ps runt after the release, latch words at C{code[0]} f{code[1]} (2T), then 4.0 GHz"))
    for name, fin0, fin1 in (("4.0_4.4", 4.0e9, 4.4e9), ("4.0_3.6", 4.0e9, 3.6e9),
                             ("3.6_4.4", 3.6e9, 4.4e9), ("4.4_3.6", 4.4e9, 3.6e9)):
        # 400 ns: at ff the step from 4.4 to 3.6 GHz walks the window's far end before the
        # loss re-measures (locked again at 229 ns); every start must end decided
        runs.append((scenario(f"h_step_{name}", [["run", fin0, 70], ["run", fin1, 400]], 400),
                     f"lock at {fin0 / 1e9:.1f} GHz, the input stepped to {fin1 / 1e9:.1f} GHz at 70 ns"))
    runs.append((scenario("h_ramp_4.4_3.6", [["run", 4.0e9, 60], ["ramp", 4.0e9, 4.4e9, 90],
                                             ["ramp", 4.4e9, 3.6e9, 150], ["run", 3.6e9, 400]], 400),
                 "lock at 4.0 GHz, ramp to 4.4 GHz in 30 ns, to 3.6 GHz in 60 ns, then held"))

    # L6: the line nearest two periods at 4.4 GHz among the codes within +-2 coarse codes of the
    # lock's, a span wider than the tracker's window (+-1), so the case is the harder one
    fin = 4.4e9
    c_lock = lock_code(fit, fin)[0]
    inside = [(c, f) for c in range(max(0, c_lock - 2), min(7, c_lock + 2) + 1) for f in range(64)]
    code = code_for_line(fit, 2e12 / fin, inside)
    line = lq_model.line_delay(fit, *lq_model.bus_word(*code))
    runs.append((scenario("h_2T_window_4.4", [["run", fin, 150]], 150, start_words=words(code)),
                 f"latch words at C{code[0]} f{code[1]}, the code nearest 2T within +-2 (the window is +-1) of the lock's "
                 f"C{c_lock} (line {line / (1e12 / fin):.2f} T), 4.4 GHz"))
    return runs


def refstop_scenarios():
    return [scenario(f"refstop_{name}", [["run", 4.0e9, 60], ["stop", level, 50], ["run", 4.0e9, 180]], 180)
            for name, level in (("low", 0), ("high", 1))]


CALFAIL_RATIOS = (0.92, 0.85)   # periods against the shortest line in place


def calfail_fins(fit):
    """Inputs no code serves at one period: T = 0.92 and 0.85 of the shortest line in place
    (5.48 and 5.93 GHz at ss, where 5.5 GHz is the first cut's case)."""
    shortest = lq_model.line_delay(fit, *lq_model.bus_word(0, 0))
    return [1e12 / (ratio * shortest) for ratio in CALFAIL_RATIOS]


def calfail_scenarios(fit):
    return [scenario(f"calfail_{i}", [["run", fin, 150]], 150) for i, fin in enumerate(calfail_fins(fit))]


# ---------------------------------------------------------------- the response to a step

StepResponse = namedtuple("StepResponse", "err_time_ns err_ps code_time_ns code_c code_f position")


def step_response(fit, start_code, fin, t_step_ns, per2_ps, t_stop_ns, build_dir=None,
                  t_write_ns=10.0, t_release_ns=0.31, preset=False):
    """One override write of start_code (the logic loads it and tracks), then the reference's
    period changes to per2_ps from the first period that starts after t_step_ns. Returns the
    detector's input error (m4 rise minus ck_pd rise, ps) at every ck_pd rise and the code at
    every ck_div rise, with times in ns from the run's start; position = C * 44 + f. The reset
    is released at t_release_ns and the reference's first rise comes a tenth of a period after
    the start, as in the transistor bench. With preset the logic starts in lock at start_code
    (closure.track_preset) and the latches hold it from the start, with no write."""
    from model import measure
    c, f = start_code
    per = 1e3 / fin * 1e9
    # periods that start before t_step keep the old period, as in the transistor bench
    ref = [["at", 0.1 * per / 1e3], ["run", fin, t_step_ns + per / 1e3], ["run", 1e12 / per2_ps, t_stop_ns]]
    if preset:
        scn = scenario("step", ref, t_stop_ns, start_words=[((1 << c) - 1, f)] * 5,
                       t_release_ns=t_release_ns, track=(c, f))
    else:
        scn = scenario("step", ref, t_stop_ns, writes=[(t_write_ns, 1, 0x8000 | (c << 6) | f)],
                       t_release_ns=t_release_ns)
    rec = closure.run_scenarios(fit, [scn], build_dir or ROOT / "build" / "model-h1" / "step")[0]
    pd_t, err = measure.cycle_errors(rec["m4_rises"], rec["pd_rises"], per)
    rows = rec["rows"]
    coarse = [r[1].bit_length() if r[1] != 0xFF else 8 for r in rows]
    return StepResponse([t / 1e3 for t in pd_t], list(err), [r[0] / 1e3 for r in rows], coarse,
                        [r[2] for r in rows], [cc * K_FINE + r[2] for cc, r in zip(coarse, rows)])


# ---------------------------------------------------------------- the corner's runs

def run_all(fit_path, build_dir):
    fit = lq_model.load_fit(fit_path)
    harmonic = harmonic_scenarios(fit)
    runs = lock_scenarios() + [h[0] for h in harmonic] + refstop_scenarios() + calfail_scenarios(fit)
    say(f"scenarios: {len(runs)} runs at corner {fit['corner']} ({fit['generator'][:60]})")
    results = {r["name"]: r for r in closure.run_scenarios(fit_path, runs, build_dir)}
    figures = {}

    # lock from reset
    for name in ("3g6", "4g0", "4g4"):
        rec = results[f"lock_{name}"]
        t, why = lock_time_ps(rec)
        if t is None:
            say(f"lock_{name}: not locked ({why}); last code {rec['rows'][-1][1:3]}")
            figures[f"lock_ns_{name}"] = NOT_LOCKED_NS
        else:
            figures[f"lock_ns_{name}"] = (t - rec["t_release_ps"]) / 1e3
            first, settled, err = first_code_error(rec, t)
            figures[f"first_code_err_{name}"] = err
            say(f"lock_{name}: first code at {first} fine steps from C0 f0, settled at {settled}")
        first = next((r for r in rec["rows"] if r[1] != 0xFF), None)
        say(f"lock_{name}: first code c 0x{first[1]:02x} f {first[2]}" if first else f"lock_{name}: no code")

    # starts that could settle at two periods
    harmonic_count = unlocked = late = 0
    for scn, how in harmonic:
        rec = results[scn["name"]]
        n = periods_of_line(rec)
        t, why = lock_time_ps(rec, t_from=0.0)
        settled = "locked" if t is not None else f"not locked ({why})"
        if abs(n - 1) > 0.25:
            harmonic_count += 1
        if t is None:
            unlocked += 1
        say(f"{scn['name']}: {how}: line {n:.3f} periods at the end, {settled}")

        # count power-up words still off the measurement code at the first TDC sample
        if scn["start_words"]:
            words = words_at_first_sample(rec, scn["start_words"])
            off = [w for w in words if w != lq_model.MEAS_WORD]
            late += len(off)
            say(f"{scn['name']}: words at the first TDC sample {words}"
                f"{'' if not off else f', {len(off)} off the measurement code'}")
    figures["harmonic_locks"] = harmonic_count
    figures["power_up_words_late"] = late
    figures["harmonic_unlocked"] = unlocked
    figures["harmonic_runs"] = len(harmonic)

    # reference stops
    moves, relock = [], []
    for level in ("low", "high"):
        rec = results[f"refstop_{level}"]
        edges = rec["ref_edges"]
        gaps = [(a[0], b[0]) for a, b in zip(edges, edges[1:]) if b[0] - a[0] > 10e3]
        if len(gaps) != 1:
            raise SystemExit(f"refstop_{level}: {len(gaps)} stops in the reference")
        t_stop, t_back = gaps[0]
        moves.append(bus_moves(rec, t_stop, t_back))
        t, why = lock_time_ps(rec, t_from=t_back)
        t_flag = next((r[0] for r in rec["rows"] if r[0] > t_back and r[5]), None)
        if t is None or t_flag is None:
            say(f"refstop_{level}: no relock ({why})")
            relock.append(NOT_LOCKED_NS)
        else:
            relock.append((t_flag - t_back) / 1e3)
        before = [r for r in rec["rows"] if r[0] < t_stop]
        say(f"refstop_{level}: locked before the stop {bool(before and before[-1][5])}, "
            f"ref_lost {rec['ref_lost']}, bus moves {moves[-1]}, relock {relock[-1]:.2f} ns")
    figures["refstop_code_moves"] = max(moves)
    figures["refstop_relock_ns"] = max(relock)

    # inputs no code serves at one period
    oks = []
    for i, fin in enumerate(calfail_fins(fit)):
        rec = results[f"calfail_{i}"]
        rows = rec["rows"]
        first_fail = next((j for j, r in enumerate(rows) if r[6]), None)
        oe_seen = any(r[4] for r in rows)
        retries = sum(1 for r in rows[first_fail:] if r[3]) if first_fail is not None else 0
        oks.append(first_fail is not None and not oe_seen and retries >= 2 and rows[-1][6] == 1)
        t_fail = rows[first_fail][0] / 1e3 if first_fail is not None else float("nan")
        say(f"calfail at {fin / 1e9:.2f} GHz: cal_fail first at {t_fail:.1f} ns, oe seen {int(oe_seen)}, "
            f"measurements after it {retries}, cal_fail at the end {rows[-1][6]}, "
            f"line {periods_of_line(rec):.2f} periods at the end")
    figures["calfail_ok"] = int(all(oks))
    return figures


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--fit", required=True, help="the corner's fit.json")
    ap.add_argument("--build", default=None, help="run folder (default build/model-h1/<corner>)")
    ap.add_argument("--window-min-ps", type=float, default=None,
                    help="least latch window that loads a code (the fit's latch_window_min_ps, default 0)")
    a = ap.parse_args()
    started, cpu = time.time(), time.process_time()
    try:
        raw = json.loads(Path(a.fit).read_text())
        if a.window_min_ps is not None:
            raw["latch_window_min_ps"] = a.window_min_ps
        fit = lq_model.load_fit(raw)
    except (OSError, json.JSONDecodeError, lq_model.FitError) as error:
        raise SystemExit(f"scenarios: {error}")
    build = a.build or ROOT / "build" / "model-h1" / fit["corner"]
    figures = run_all(raw, build)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"scenarios_cpu_minutes = {(time.process_time() - cpu) / 60 + measure.child_cpu_minutes():.2f}")
    print(f"scenarios_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
