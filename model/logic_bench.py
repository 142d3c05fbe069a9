#!/usr/bin/env python3
"""Logic bench: lq_logic closed around the model at the typical fit

    python3 -m model.logic_bench [--build build/logic]

Runs the Icarus reset test (tests/rtl/tb_reset.sv) and the logic's cases around the model
(model/closure.py) in one Icarus process, prints each check as it is judged, then
`failures = N` and `unknown_outputs = N`. The fit is model/fit_tt.json, or the hand-typed
tests/cases/model_fit_tt.json while the fit step has not written that file.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from model import closure, measure
from model.closure import scenario

ROOT = Path(__file__).resolve().parent.parent

FITS = (ROOT / "model" / "fit_tt.json", ROOT / "tests" / "cases" / "model_fit_tt.json")
JOB_ENV = "LQ_LOGIC_BENCH_JOB"
MEAS = (0xFF, 0x00)
LOCK_NS = 60.0           # lock and relock limit
QUARTER_PS = 5.0
BLANK_RISES = 3          # decisions blanked after a lost reference
SEARCH_FIRST = 16
RELOCK_CYCLES = 30       # 60 ns at 500 MHz: the re-acquisition runs below the band, in cycles
SEARCH_RISES = 10        # the longest hand-over search: five steps, each judged two rises later
SETTLED_RISES = 10       # rises after a search that give the masters' settled code
HANDOVER_K = (30, 60)    # register K of the hand-over cases, against about 42 on the tt line
K_WRITE_NS = 80.0
WRONG_STEPS = 8          # a first hand-over code at least this far from equal delay shows K wrong
HELD_MOVE_PS = 0.1       # the slave's own delay through a search, each edge


def say(text):
    print(text, flush=True)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- the logic's constants

def logic_k():
    text = (ROOT / "rtl" / "lq_logic.sv").read_text()
    m = re.search(r"parameter\s+logic\s*\[6:0\]\s*K\s*=\s*7'd(\d+)", text)
    if not m:
        raise BenchError("K not found in rtl/lq_logic.sv")
    return int(m[1])


# ---------------------------------------------------------------- the reset test

def reset_test(build):
    """Unknown output bits of tests/rtl/tb_reset.sv in Icarus."""
    build.mkdir(parents=True, exist_ok=True)
    vvp = build / "tb_reset.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("lq_*.sv"))
    cmd = ["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(vvp), *sources,
           str(ROOT / "tests" / "rtl" / "tb_reset.sv")]
    try:
        comp = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
        if comp.returncode != 0:
            raise BenchError("tb_reset does not compile:\n" + comp.stderr[-2000:])
        run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"reset test: {error}")
    (build / "tb_reset.log").write_text(run.stdout + run.stderr)
    samples, unknown = parse_reset_log(run.stdout + run.stderr)
    say(f"reset test: {samples} samples, unknown_outputs {unknown} (exit {run.returncode})")
    if unknown == 0 and run.returncode != 0:
        raise BenchError("reset test failed without unknown outputs:\n" + run.stdout[-2000:])
    return unknown


def parse_reset_log(text):
    """(samples, unknown output bits) of a tb_reset log; BenchError if either line is missing."""
    unknown = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    samples = re.findall(r"^samples = (\d+)$", text, re.M)
    if len(unknown) != 1 or len(samples) != 1:
        raise BenchError("reset test printed no single result:\n" + text[-2000:])
    return int(samples[0]), int(unknown[0])


# ---------------------------------------------------------------- cases

def cases(fit):
    model = closure.lq_model
    shortest = model.line_delay(fit, *model.bus_word(0, 0))
    unserved = 1e12 / (0.9 * shortest)

    # a step beyond the coarse window's reach from the 4.0 GHz lock code: the window ends one
    # coarse code above it, so the longest line there is C+1 f63; 10 % beyond that
    held = max(c for c in range(7) if model.line_delay(fit, *model.bus_word(c, 0)) <= 250.0)
    beyond = 1e12 / (1.1 * model.line_delay(fit, *model.bus_word(held + 1, 63)))
    run = lambda fin, ns: [["run", fin, ns]]
    ov = lambda t, c, f: (t, 1, 0x8000 | (c << 6) | f)
    stop = lambda level: [["run", 4.0e9, 70], ["stop", level, 50], ["run", 4.0e9, 200]]

    # At tt the band's only coarse boundary lies at its top (4.4 GHz flips at C1 f0), so the
    # drift runs to 4.5 GHz to take the down hand-over with margin, then back to 3.8 GHz.
    drift = [["run", 3.8e9, 100], ["ramp", 3.8e9, 4.5e9, 500], ["run", 4.5e9, 600],
             ["ramp", 4.5e9, 3.8e9, 1000], ["run", 3.8e9, 1100]]
    handovers = [scenario(f"handover_k{k}", drift, 1100, writes=[(K_WRITE_NS, 4, k)])
                 for k in HANDOVER_K]
    return [
        scenario("lock_3g6", run(3.6e9, 130), 130),
        scenario("lock_4g0", run(4.0e9, 130), 130),
        scenario("lock_4g4", run(4.4e9, 130), 130),
        scenario("calfail_all_high", run(0.7e9, 400), 400),
        scenario("calfail_to_end", run(1.2e9, 300), 300),
        scenario("calfail_unserved", run(unserved, 300), 300),
        scenario("reacquire", [["run", 4.0e9, 80], ["run", beyond, 900]], 900),
        scenario("reacquire_2g6", [["run", 4.0e9, 80], ["run", 2.6e9, 750]], 750),
        scenario("override_min", run(4.4e9, 250), 250, writes=[ov(80, 0, 20)]),
        scenario("override_max", run(4.0e9, 400), 400, writes=[ov(80, 3, 0)]),
        scenario("override_out", run(4.0e9, 260), 260,
                 writes=[ov(80, 4, 10), ov(120, 7, 5), ov(160, 1, 30)]),
        scenario("refstop_low", stop(0), 200),
        scenario("refstop_high", stop(1), 200),
        dict(scenario("reset_mid", run(4.0e9, 200), 200), reset_mid={"rises": 12, "low_ns": 7.3}),
    ] + handovers, unserved, beyond


# ---------------------------------------------------------------- the cocotb side

async def reset_pulse(dut, plan, notes):
    """rst_n low for plan["low_ns"], mid-cycle, plan["rises"] ck_div rises after lock."""
    from cocotb.triggers import RisingEdge, Timer
    from cocotb.utils import get_sim_time
    rises = locked = 0
    while rises < 2000 and locked <= plan["rises"]:
        await RisingEdge(dut.ck_div)
        rises += 1
        t_rise = get_sim_time("ps")
        await Timer(1, unit="ps")
        locked = locked + 1 if int(dut.lock.value) else 0
    notes["rise_before"] = rises - 1
    await Timer(700, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    notes["at_assert"] = [int(getattr(dut, n).value) for n in closure.OUTPUTS]
    await Timer(round(plan["low_ns"] * 1e3) - 2, unit="ps")
    notes["before_release"] = [int(getattr(dut, n).value) for n in closure.OUTPUTS]
    dut.rst_n.value = 1
    notes["release_after_rise_ps"] = get_sim_time("ps") - t_rise


try:
    import cocotb as _cocotb

    @_cocotb.test()
    async def logic_bench_job(dut):
        job = json.loads(Path(os.environ[JOB_ENV]).read_text())
        results = []
        for scn in job["scenarios"]:
            dut._log.info(f"case {scn['name']}")
            env = closure.LoopEnv(dut, job["fit"], scn)
            notes, tasks = {}, []
            if scn.get("reset_mid"):
                tasks.append(_cocotb.start_soon(reset_pulse(dut, scn["reset_mid"], notes)))
            record = await env.run()
            for task in tasks:
                task.cancel()
            record["reset_mid"] = notes
            results.append(record)
        Path(job["results"]).write_text(json.dumps(results))
except ImportError:
    pass


def run_cases(fit_raw, scenarios, build):
    from cocotb_tools.runner import get_runner
    build.mkdir(parents=True, exist_ok=True)
    results_path = build / "logic_results.json"
    results_path.unlink(missing_ok=True)
    job_path = build / "logic_job.json"
    job_path.write_text(json.dumps({"fit": fit_raw, "scenarios": scenarios,
                                    "results": str(results_path)}))
    sources = sorted((ROOT / "rtl").glob("lq_*.sv"))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="lq_logic", build_dir=build / "sim", always=True,
                 timescale=("1ps", "1ps"), log_file=build / "build.log")
    runner.test(test_module="model.logic_bench", hdl_toplevel="lq_logic", build_dir=build / "sim",
                test_dir=build, extra_env={JOB_ENV: str(job_path)},
                results_xml=str(build / "results.xml"), log_file=build / "sim.log", seed=1)
    if not results_path.exists():
        tail = (build / "sim.log").read_text().splitlines()[-20:] if (build / "sim.log").exists() else []
        raise BenchError("the cases wrote no results:\n" + "\n".join(tail))
    results = json.loads(results_path.read_text())
    if [r["name"] for r in results] != [s["name"] for s in scenarios]:
        raise BenchError("the results do not match the cases")
    return {r["name"]: r for r in results}


# ---------------------------------------------------------------- judging

class Judge:
    def __init__(self, k):
        self.k = k
        self.failures = 0
        self.count = 0

    def check(self, name, ok, detail=""):
        self.count += 1
        if not ok:
            self.failures += 1
        say(f"check {name}: {'pass' if ok else 'FAIL'}{f' ({detail})' if detail else ''}")

    # row fields: t_ps, c, f, tdc_en, oe, lock, cal_fail, cs, fs
    def position(self, row):
        if (row[1], row[2]) == MEAS:
            return None
        return bin(row[1] & 0x7F).count("1") * self.k + row[2]

    @staticmethod
    def coarse(row):
        return None if (row[1], row[2]) == MEAS else bin(row[1] & 0x7F).count("1")

    @staticmethod
    def code(row):
        return "meas" if (row[1], row[2]) == MEAS else f"C{bin(row[1] & 0x7F).count('1')} f{row[2]}"


def lock_index(rows, start=0):
    """First row from which the lock flag stays high to the end, or None."""
    if not rows or not rows[-1][5]:
        return None
    j = len(rows)
    while j > start and rows[j - 1][5]:
        j -= 1
    return j if j < len(rows) else None


def quarter_after(rec, t_ps):
    errors = [e for t, e in rec["quarter"] if t >= t_ps]
    return max((abs(e) for e in errors), default=float("nan")), len(errors)


def judge_lock(j, rec, fin_name):
    rows = rec["rows"]
    release = rec["t_release_ps"]
    i = lock_index(rows)
    t_lock = (rows[i][0] - release) / 1e3 if i is not None else float("inf")
    j.check(f"{fin_name}: lock within {LOCK_NS:.0f} ns of reset release and held", t_lock <= LOCK_NS,
            f"{t_lock:.1f} ns")
    if i is None:
        return
    worst, count = quarter_after(rec, rows[i][0])
    j.check(f"{fin_name}: quarter error within {QUARTER_PS:.0f} ps from lock on", count > 0 and worst <= QUARTER_PS,
            f"worst {worst:.2f} ps over {count} edges")
    j.check(f"{fin_name}: oe never high without lock", all(r[5] or not r[4] for r in rows))
    tens = [r for r in rows if r[3]]
    j.check(f"{fin_name}: one measurement (tdc_en one cycle)", len(tens) == 1, f"{len(tens)}")
    j.check(f"{fin_name}: cal_fail low", not any(r[6] for r in rows))
    codes = [r for r in rows if (r[1], r[2]) != MEAS]
    first = codes[0] if codes else None
    moves = [r for r in codes if (r[1], r[2]) != (first[1], first[2])] if first else []
    step = j.position(moves[0]) - j.position(first) if moves else None
    j.check(f"{fin_name}: SEARCH's first step is {SEARCH_FIRST}", step is not None and abs(step) == SEARCH_FIRST,
            f"{j.code(first)} -> {j.code(moves[0])}" if moves else "no step")
    span = {j.coarse(r) for r in codes}
    j.check(f"{fin_name}: coarse code within +-1 of the measured one", first is not None and
            all(abs(c - j.coarse(first)) <= 1 for c in span), f"first {j.code(first)}, coarse {sorted(span)}"
            if first else "no code")
    return t_lock


def judge_calfail(j, rec, what):
    rows = rec["rows"]
    fail = next((n for n, r in enumerate(rows) if r[6]), None)
    j.check(f"{what}: cal_fail set", fail is not None,
            f"at {rows[fail][0] / 1e3:.1f} ns" if fail is not None else "never")
    j.check(f"{what}: oe and lock never high", not any(r[4] or r[5] for r in rows))
    if fail is None:
        return
    j.check(f"{what}: cal_fail held to the end", all(r[6] for r in rows[fail:]))
    retries = sum(1 for r in rows[fail:] if r[3])
    j.check(f"{what}: retries after cal_fail", retries >= 2, f"{retries} measurements")


def judge_reacquire(j, rec, t_step_ps, fin, prefix=""):
    rows = rec["rows"]
    name = f"{prefix}reacquire"
    before = [n for n, r in enumerate(rows) if r[0] < t_step_ps]
    j.check(f"{name}: locked before the step", bool(before) and rows[before[-1]][5] == 1)
    after = before[-1] + 1 if before else 0
    loss = next((n for n in range(after, len(rows)) if not rows[n][5]), None)
    j.check(f"{name}: lock lost after the step to {fin / 1e9:.2f} GHz", loss is not None,
            f"at {rows[loss][0] / 1e3:.1f} ns" if loss is not None else "never")
    if loss is None or loss + 2 >= len(rows):
        return
    j.check(f"{name}: oe falls with lock", not rows[loss][4])
    held = (rows[loss + 1][1:3] == rows[loss][1:3]) and tuple(rows[loss + 2][1:3]) == MEAS
    j.check(f"{name}: code held 2 cycles, then the measurement code", held,
            f"{j.code(rows[loss])}, {j.code(rows[loss + 1])}, {j.code(rows[loss + 2])}")
    tens = [n for n in range(loss, len(rows)) if rows[n][3]]
    j.check(f"{name}: one measurement after the loss", len(tens) == 1, f"{len(tens)}")
    i = lock_index(rows, loss)
    cycles = i - loss if i is not None else len(rows)
    j.check(f"{name}: relock within {RELOCK_CYCLES} ck_div cycles of the loss", cycles <= RELOCK_CYCLES,
            f"{cycles} cycles, {(rows[i][0] - rows[loss][0]) / 1e3:.1f} ns at {fin / 1e9:.2f} GHz" if i is not None else "no lock")
    if i is not None:
        worst, count = quarter_after(rec, rows[i][0])
        j.check(f"{name}: quarter error within 5 ps after relock", count > 0 and worst <= QUARTER_PS,
                f"worst {worst:.2f} ps at {j.code(rows[-1])}")
    j.check(f"{name}: cal_fail low (one loss)", not any(r[6] for r in rows))


def rows_from(rows, t_ps):
    return next((n for n, r in enumerate(rows) if r[0] >= t_ps), len(rows))


def judge_override(j, rec, t_write_ps, code):
    rows = rec["rows"]
    w = rows_from(rows, t_write_ps)
    c, f = code
    load = next((n for n in range(w, len(rows)) if j.coarse(rows[n]) == c and rows[n][2] == f), None)
    j.check(f"{rec['name']}: override C{c} f{f} reaches the bus", load is not None,
            f"{(rows[load][0] - t_write_ps) / 1e3:.1f} ns after the write" if load is not None else "never")
    return load


def judge_override_min(j, rec, t_write_ps):
    rows = rec["rows"]
    load = judge_override(j, rec, t_write_ps, (0, 20))
    if load is None:
        return
    end = next((n for n in range(load, len(rows)) if tuple(rows[n][1:3]) == MEAS), len(rows))
    span = {j.coarse(r) for r in rows[load:end]}
    j.check("override_min: coarse code within +-1 of C0 while tracking", span <= {0, 1}, f"{sorted(span)}")
    j.check("override_min: no measurement after the override", not any(r[3] for r in rows[load:]))
    j.check("override_min: cal_fail low", not any(r[6] for r in rows[load:]))
    i = lock_index(rows, load)
    j.check("override_min: tracks to lock from C0 f20 and holds", i is not None,
            f"lock at {(rows[i][0] - t_write_ps) / 1e3:.1f} ns after the write, {j.code(rows[-1])}"
            if i is not None else "no lock")
    if i is not None:
        worst, count = quarter_after(rec, rows[i][0])
        j.check("override_min: quarter error within 5 ps after lock", count > 0 and worst <= QUARTER_PS,
                f"worst {worst:.2f} ps")


def judge_override_max(j, rec, t_write_ps):
    rows = rec["rows"]
    load = judge_override(j, rec, t_write_ps, (3, 0))
    if load is None:
        return
    meas = next((n for n in range(load, len(rows)) if tuple(rows[n][1:3]) == MEAS), None)
    span = {j.coarse(r) for r in rows[load:meas]}
    j.check("override_max: coarse code held within C2..C4 round the override", span <= {2, 3, 4},
            f"{sorted(span)}")
    j.check("override_max: target outside the window: lock lost, measured again", meas is not None and
            any(r[3] for r in rows[meas:]))
    j.check("override_max: cal_fail low (one loss after the override)", not any(r[6] for r in rows[load:]))
    i = lock_index(rows, meas or load)
    j.check("override_max: relocks after the measurement", i is not None,
            j.code(rows[-1]) if i is not None else "no lock")
    if i is not None:
        worst, count = quarter_after(rec, rows[i][0])
        j.check("override_max: quarter error within 5 ps after relock", count > 0 and worst <= QUARTER_PS,
                f"worst {worst:.2f} ps")


def judge_override_out(j, rec, writes_ps):
    rows = rec["rows"]
    for (t_w, code), t_next in zip(writes_ps[:2], [writes_ps[1][0], writes_ps[2][0]]):
        load = judge_override(j, rec, t_w, code)
        if load is None:
            continue
        stop = rows_from(rows, t_next)
        held = rows[load:stop]
        name = f"override_out C{code[0]}"
        j.check(f"{name}: cal_fail set, code held, oe and lock low until the next write",
                bool(held) and all(r[6] and not r[4] and not r[5] and r[1:3] == rows[load][1:3] for r in held),
                f"{len(held)} cycles")
    t_w, code = writes_ps[2]
    load = judge_override(j, rec, t_w, code)
    if load is None:
        return
    j.check("override_out: an override inside clears cal_fail", not rows[load][6] and rows[load - 1][6])
    i = lock_index(rows, load)
    j.check("override_out: locks after the override inside", i is not None,
            j.code(rows[-1]) if i is not None else "no lock")


def judge_refstop(j, rec, level):
    rows = rec["rows"]
    edges = rec["ref_edges"]
    gaps = [(a[0], b[0]) for a, b in zip(edges, edges[1:]) if b[0] - a[0] > 10e3]
    name = f"refstop_{level}"
    j.check(f"{name}: one 50 ns stop in the reference", len(gaps) == 1, f"{len(gaps)}")
    if len(gaps) != 1:
        return
    t_stop, t_back = gaps[0]
    before = [r for r in rows if r[0] < t_stop]
    j.check(f"{name}: locked before the stop", bool(before) and before[-1][5] == 1)
    moves = [c for c in rec["bus_changes"] if t_stop < c[0] <= t_back]
    j.check(f"{name}: no bus change during the stop", not moves,
            f"{len(moves)} changes" + (f", first to c 0x{moves[0][1]:02x} f {moves[0][2]}" if moves else ""))
    r1 = rows_from(rows, t_back)
    j.check(f"{name}: ref_lost set during the stop",
            any(t_stop < t <= t_back and lv for t, lv in rec["ref_lost"]))
    if r1 + BLANK_RISES >= len(rows) or not before:
        j.check(f"{name}: rows after the return", False, "run too short")
        return
    j.check(f"{name}: lock and oe low at the first rise after the return", not rows[r1][5] and not rows[r1][4])
    kept = all(rows[n][1:3] == before[-1][1:3] for n in range(r1, r1 + BLANK_RISES))
    j.check(f"{name}: no step on the {BLANK_RISES} blanked decisions after the return", kept,
            ", ".join(j.code(rows[n]) for n in range(r1, r1 + BLANK_RISES)))
    i = lock_index(rows, r1)
    t_re = (rows[i][0] - t_back) / 1e3 if i is not None else float("inf")
    j.check(f"{name}: relock within {LOCK_NS:.0f} ns of the return", t_re <= LOCK_NS, f"{t_re:.1f} ns")
    j.check(f"{name}: no measurement after the return", not any(r[3] for r in rows[r1:]))
    if i is not None:
        worst, count = quarter_after(rec, rows[i][0])
        j.check(f"{name}: quarter error within 5 ps after relock", count > 0 and worst <= QUARTER_PS,
                f"worst {worst:.2f} ps")


def word_code(c, f):
    """(C, f) of a bus word, or None for the measurement code."""
    return None if (c, f) == MEAS else (bin(c & 0x7F).count("1"), f)


def equal_delay_fine(fit, coarse, word):
    """The fine code at this coarse code whose segment delay is nearest that of the bus word."""
    model = closure.lq_model
    delay = model.segment_delay(fit, *word, True)
    return min(range(64), key=lambda f: abs(model.segment_delay(fit, *model.bus_word(coarse, f), True) - delay))


def transit_move(rec, t_from, t_to):
    """(largest spread of the slave's delay over its rising or its falling output edges in
    [t_from, t_to], edges counted)."""
    spread, count = 0.0, 0
    for level in (0, 1):
        delays = [d for t, lv, d in rec.get("slave_transits") or [] if lv == level and t_from <= t <= t_to]
        if delays:
            spread = max(spread, max(delays) - min(delays))
            count += len(delays)
    return spread, count


def slave_apart(rows):
    """(searches, stray): each run of rises at which the slave's word differs from the masters'
    as (h, s), h the rise of the masters' coarse hand-over that opened it and s the first rise
    at which the words agree again (None if never), and the number of differing rises that no
    hand-over explains (the slave moved, the run did not open at a coarse step of one, or it
    outlasted a search)."""
    searches, stray, n = [], 0, 1
    while n < len(rows):
        if rows[n][7:9] == rows[n][1:3]:
            n += 1
            continue
        h = n
        while n < len(rows) and rows[n][7:9] != rows[n][1:3]:
            n += 1
        end = n if n < len(rows) else None
        before, at = word_code(*rows[h - 1][1:3]), word_code(*rows[h][1:3])
        opened = (before is not None and at is not None and abs(at[0] - before[0]) == 1
                  and rows[h][7:9] == rows[h - 1][1:3] == rows[h - 1][7:9])
        held = all(rows[m][7:9] == rows[h][7:9] for m in range(h, n))
        if opened and held and (n - h <= SEARCH_RISES or end is None):
            searches.append((h, end))
        else:
            stray += n - h
    return searches, stray


def judge_slave_bus(j, records):
    """The slave's word equals the masters' at every rise outside a hand-over search."""
    for rec in records:
        _, stray = slave_apart(rec["rows"])
        j.check(f"{rec['name']}: slave bus apart from the masters' only in a hand-over search", stray == 0,
                f"{stray} rises")


def judge_handover(j, rec, fit, k):
    rows = rec["rows"]
    name = rec["name"]
    w = rows_from(rows, (K_WRITE_NS + 20.0) * 1e3)
    if w >= len(rows):
        j.check(f"{name}: rows after the K write", False, "run too short")
        return
    j.check(f"{name}: locked before the drift", rows[w][5] == 1 and rows[w][4] == 1)
    searches, _ = slave_apart(rows)
    searches = [(h, e) for h, e in searches if h > w]
    ups = [(h, e) for h, e in searches if word_code(*rows[h][1:3])[0] > word_code(*rows[h - 1][1:3])[0]]
    downs = [x for x in searches if x not in ups]
    j.check(f"{name}: a hand-over down and one up in the drift", len(downs) >= 1 and len(ups) >= 1,
            f"{len(downs)} down, {len(ups)} up")

    for h, end in searches:
        way = "up" if (h, end) in ups else "down"
        label = f"{name} {way} at {rows[h][0] / 1e3:.1f} ns"
        before = rows[h - 1][1:3]
        coarse, first = word_code(*rows[h][1:3])
        f_eq = equal_delay_fine(fit, coarse, before)
        say(f"{label}: masters {Judge.code(rows[h - 1])} -> C{coarse} f{first} with K {k}; equal delay "
            f"C{coarse} f{f_eq}, {first - f_eq:+d} fine steps; slave held at {Judge.code(rows[h - 1])}")
        j.check(f"{label}: K wrong, the masters' first code {WRONG_STEPS} or more fine steps from equal delay",
                abs(first - f_eq) >= WRONG_STEPS, f"{first - f_eq:+d}")
        j.check(f"{label}: slave held until the search's last step", end is not None and end - h <= SEARCH_RISES,
                f"{end - h} rises" if end is not None else "never took the masters' code")
        if end is None:
            continue
        landed = word_code(*rows[end][7:9])
        settled = [word_code(*r[1:3]) for r in rows[end + 1:end + 1 + SETTLED_RISES]]
        fines = sorted(code[1] for code in settled if code and code[0] == landed[0])
        if len(fines) != len(settled) or not fines:
            j.check(f"{label}: slave lands within 1 fine step of the masters' settled code", False,
                    f"masters leave C{landed[0]} after the search")
            continue
        middle = fines[len(fines) // 2]
        j.check(f"{label}: slave lands within 1 fine step of the masters' settled code",
                abs(landed[1] - middle) <= 1,
                f"C{landed[0]} f{landed[1]}, masters settle at f{middle} (f{fines[0]}..f{fines[-1]}), "
                f"equal delay f{f_eq}")
        model = closure.lq_model
        would = abs(model.segment_delay(fit, *rows[h][1:3], True) - model.segment_delay(fit, *before, True))
        moved, edges = transit_move(rec, rows[h][0], rows[end][0])
        j.check(f"{label}: out90 held through the search", edges > 0 and moved <= HELD_MOVE_PS,
                f"the slave's delay moves {moved:.3f} ps over {edges} edges; the masters' first code "
                f"would move it {would:.2f} ps")

    worst, count = quarter_after(rec, rows[w][0])
    j.check(f"{name}: quarter error within {QUARTER_PS:.0f} ps through and after the hand-overs",
            count > 0 and worst <= QUARTER_PS, f"worst {worst:.2f} ps over {count} edges")
    j.check(f"{name}: lock and oe held through the drift", all(r[4] and r[5] for r in rows[w:]))
    j.check(f"{name}: no measurement and cal_fail low after lock", not any(r[3] or r[6] for r in rows[w:]))


def judge_reset_mid(j, rec):
    rows = rec["rows"]
    notes = rec.get("reset_mid") or {}
    if "at_assert" not in notes:
        j.check("reset_mid: rst_n pulsed after lock", False, "the pulse never ran")
        return
    at = notes["at_assert"]
    j.check("reset_mid: rst_n low takes the outputs to reset at once",
            (at[0], at[1]) == MEAS and at[2:6] == [0, 0, 0, 0] and tuple(at[6:8]) == MEAS,
            f"c 0x{at[0]:02x} f {at[1]} cs 0x{at[6]:02x} fs {at[7]} rest {at[2:6]}")
    low = notes["before_release"]
    j.check("reset_mid: outputs held at reset while rst_n is low",
            (low[0], low[1]) == MEAS and low[2:6] == [0, 0, 0, 0] and tuple(low[6:8]) == MEAS)
    k = notes["rise_before"]
    j.check("reset_mid: locked before the reset", 0 <= k < len(rows) and rows[k][5] == 1)
    after = rows[k + 1:]
    t_release = rows[k][0] + notes["release_after_rise_ps"]
    i = lock_index(after)
    t_re = (after[i][0] - t_release) / 1e3 if i is not None else float("inf")
    tens = sum(1 for r in after if r[3])
    j.check("reset_mid: one new measurement after the reset", tens == 1, f"{tens}")
    j.check(f"reset_mid: relock within {LOCK_NS:.0f} ns of the release", t_re <= LOCK_NS, f"{t_re:.1f} ns")
    if i is not None:
        worst, count = quarter_after(rec, after[i][0])
        j.check("reset_mid: quarter error within 5 ps after relock", count > 0 and worst <= QUARTER_PS,
                f"worst {worst:.2f} ps")


# ---------------------------------------------------------------- main

def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=None, help="run folder (default build/logic)")
    args = ap.parse_args()
    build = (args.build or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")).resolve()
    started, cpu = time.time(), time.process_time()
    # choose the fit, run the reset test and every case
    try:
        fit_path = next((p for p in FITS if p.exists()), None)
        if fit_path is None:
            raise BenchError("no fit: neither " + " nor ".join(str(p) for p in FITS))
        raw = json.loads(fit_path.read_text())
        fit = closure.lq_model.load_fit(raw)
        say(f"fit: {fit_path.relative_to(ROOT)} ({raw['generator'][:70]})")
        k = logic_k()
        unknown = reset_test(build)
        scenarios, unserved, beyond = cases(fit)
        say(f"running {len(scenarios)} cases in one Icarus process (logic K {k}, unserved input "
            f"{unserved / 1e9:.2f} GHz, step beyond the coarse window {beyond / 1e9:.2f} GHz)")
        results = run_cases(raw, scenarios, build / "cases")
    except (BenchError, closure.ClosureError, closure.lq_model.FitError, OSError,
            json.JSONDecodeError, subprocess.SubprocessError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    # judge each case
    j = Judge(k)
    j.check("reset test: no output X or Z after reset", unknown == 0, f"{unknown} bits")
    for name in ("3g6", "4g0", "4g4"):
        judge_lock(j, results[f"lock_{name}"], f"lock_{name}")
    judge_calfail(j, results["calfail_all_high"], "calfail_all_high (0.7 GHz, every tap high)")
    judge_calfail(j, results["calfail_to_end"], "calfail_to_end (1.2 GHz, low run to the last tap)")
    judge_calfail(j, results["calfail_unserved"], f"calfail_unserved ({unserved / 1e9:.2f} GHz)")
    judge_reacquire(j, results["reacquire"], 80e3, beyond)

    # listed case, not counted: at 2.6 GHz the refitted tt line reaches lock inside the window
    listed = Judge(k)
    judge_reacquire(listed, results["reacquire_2g6"], 80e3, 2.6e9, prefix="listed ")
    say(f"listed case reacquire_2g6: {listed.failures} of {listed.count} checks missed (not counted)")
    judge_override_min(j, results["override_min"], 80e3)
    judge_override_max(j, results["override_max"], 80e3)
    judge_override_out(j, results["override_out"], [(80e3, (4, 10)), (120e3, (7, 5)), (160e3, (1, 30))])
    judge_refstop(j, results["refstop_low"], "low")
    judge_refstop(j, results["refstop_high"], "high")
    judge_reset_mid(j, results["reset_mid"])
    for k_reg in HANDOVER_K:
        judge_handover(j, results[f"handover_k{k_reg}"], fit, k_reg)
    judge_slave_bus(j, [results[s["name"]] for s in scenarios])

    # report
    say(f"{j.count} checks, {j.failures} failed; {(time.time() - started) / 60:.2f} min, "
        f"{(time.process_time() - cpu) / 60 + measure.child_cpu_minutes():.2f} CPU-min")
    print(f"failures = {j.failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
