#!/usr/bin/env python3
"""Lerka-Quad's transistor loop bench (signoff bench `loop`).

    python3 model/bench.py --loop [--corner tt] [--fin 4e9]
    python3 model/bench.py --model [--corner tt]

Under signoff it runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and the cells of
$SIGNOFF_NETLIST; by hand (make loop CORNER=tt) it makes both from the locked limits file and
cells/ in build/loop-<corner>/.

1. Lock point. The segment's delay is measured on transistors at this corner (benches/seg_tune.sp
   through the same header and cells): coarse codes at fine 0 and 63, then a bisection on the
   fine code, for the code (C, f) whose delay is nearest T/4.
   The same code in the whole core with the bus held (no logic) gives the in-place line's error
   against one period (fourth master segment against the detector's clock); the fine code is
   moved by that error over four times the segment's fine slope: the lock point in place.
2. Closed loop. The whole transistor core (cells/lq_core.sp: input buffer, four master segments,
   slave, TDC, phase detector, divider, reference detector, two output buffers) with the logic
   (rtl/, co-simulated through d_cosim and Icarus) starts from reset; two register writes on
   hclk load override codes three fine steps above the in-place lock point and release into tracking.
   The reference runs through 50 ohm with 15 ps edges; each output drives 10 fF.
3. Figures: locked (1 only if the lock flag rose and stayed up, with the code within +-1 fine
   step for at least 4 settled decisions), quarter_err_ps (worst |out90 - out0 - T/4| over the
   settled stretch, dither included), and the run's facts (devices, simulated ns, minutes).

`--model` is the model bench's first part only: the segment's range at the corner from its
transistor bench (seg_min_ps, seg_max_ps, fine_over_coarse). The behavioural model itself (fit,
lock rows, harmonic and reference-stop runs) is not written yet.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ngrun  # noqa: E402
import seg_sweep  # noqa: E402

VVP = ROOT / "build" / "cosim" / "lq_cosim.vvp"
K_FINE = 44          # fine steps per coarse step, the logic's reset value (hand-over)
OFFSET_STEPS = 3     # the override starts this many fine steps above the lock point


class BenchError(Exception):
    pass


def setup(corner_name, kind="loop"):
    """Folder, header text and cells text for this corner, under signoff or by hand."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        corner = os.environ.get("SIGNOFF_CORNER", corner_name)
        env = dict(os.environ)
    else:
        c = ngrun.corner(corner_name)
        folder = ROOT / "build" / f"{kind}-{corner_name}"
        header = ngrun.header(c)
        cells = ngrun.cells_text(core=False)
        corner = corner_name
        env = os.environ | {"SPICE_USERINIT_DIR": str(ngrun.spiceinit(ROOT / "build" / "spiceinit"))}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_header.spice").write_text(header)
    (folder / "loop_cells.spice").write_text(cells + "\n" + (ROOT / "cells" / "lq_core.sp").read_text())
    return folder, corner, env


def run_ngspice(folder, deck_name, text, env):
    (folder / deck_name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (deck_name + ".log")).write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exit code {done.returncode} on {deck_name}")
    measure.check_ngspice_log(log)
    return log


def seg_delay(folder, env, ccode, fcode, fin, tag):
    """Mean of rise and fall delay of one segment (seg_tune.sp) at a code, ps."""
    return sum(seg_delays(folder, env, ccode, fcode, fin, tag)) / 2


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


def segment_range(folder, env, fin=3e9):
    """The segment's range from its transistor bench at this corner: (C, f) = (0..7, 0 and 63),
    at 3 GHz so that the slowest code (226 ps at ss) stays inside one period of seg_tune's timing.
    Returns seg_min_ps = d(0, 0), seg_max_ps = d(7, 63) and fine_over_coarse = least over C of
    (d(C, 63) - d(C, 0)) / (d(C + 1, 0) - d(C, 0)), each d the mean of rise and fall."""
    from concurrent.futures import ThreadPoolExecutor
    points = [(c, f) for c in range(8) for f in (0, 63)]
    with ThreadPoolExecutor(2) as pool:
        done = list(pool.map(lambda p: seg_delays(folder, env, p[0], p[1], fin, f"r{p[0]}f{p[1]}"), points))
    table = dict(zip(points, done))
    return {"seg_min_ps": seg_sweep.mean(table, 0, 0), "seg_max_ps": seg_sweep.mean(table, 7, 63),
            "fine_over_coarse": seg_sweep.fine_over_coarse(table)}


def lock_point(folder, env, fin):
    """(C, f, delay, fine slope) nearest T/4 from the segment's transistor bench; the slope is
    (d(C, 63) - d(C, 0)) / 63 at that coarse code, ps per fine step."""
    target = 0.25e12 / fin
    lo_hi = {}
    for c in range(8):
        d0 = seg_delay(folder, env, c, 0, fin, f"c{c}f0")
        d63 = seg_delay(folder, env, c, 63, fin, f"c{c}f63")
        lo_hi[c] = (d0, d63)
        if d0 <= target <= d63:
            break
        if d0 > target:
            raise BenchError(f"T/4 = {target:.1f} ps lies below coarse {c} fine 0 ({d0:.1f} ps)")
    else:
        raise BenchError(f"T/4 = {target:.1f} ps lies above the slowest code")
    lo, hi = 0, 63
    dlo, dhi = lo_hi[c]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        d = seg_delay(folder, env, c, mid, fin, f"c{c}f{mid}")
        if d < target:
            lo, dlo = mid, d
        else:
            hi, dhi = mid, d
    slope = (lo_hi[c][1] - lo_hi[c][0]) / 63.0
    return (c, lo, dlo, slope) if abs(dlo - target) <= abs(dhi - target) else (c, hi, dhi, slope)


def core_phase_error(folder, env, fin, c, f):
    """ps by which the fourth master segment's rise trails ck_pd's in the whole core at a fixed
    code (bus from sources, no logic): the in-place line's error against one period."""
    cb = (1 << c) - 1
    bus = "\n".join(f"Vc{i} c{i} 0 {{{'vdd' if (cb >> i) & 1 else 0}}}" for i in range(8))
    bus += "\n" + "\n".join(f"Vf{i} f{i} 0 {{{'vdd' if (f >> i) & 1 else 0}}}" for i in range(6))
    qs = " ".join(f"q{i}" for i in range(1, 33))
    deck = f"""* core at a fixed code: in-place line error
.include loop_header.spice
.include loop_cells.spice
.param per={1.0 / fin}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vck src 0 pulse(0 {{vdd}} {{0.1*per}} 15p 15p {{0.5*per-15p}} {{per}})
Rsrc src ck_pad {{50*rmul}}
Vrst rst_n 0 pwl(0 0 300p 0 320p {{vdd}})
Vten tdc_en 0 0
Voe oe 0 {{vdd}}
{bus}
Xcore ck_pad rst_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 tdc_en oe out0 out90 ck_div ld bb_q ref_lost {qs} vdd vss lq_core
Cl0 out0 0 10f
Cl90 out90 0 10f
.options method=trap
.tran 2p 5n uic
.control
run
meas tran tpd when v(xcore.ck_pd)={{vdd/2}} rise=1 td=4.0n
meas tran tm4 when v(xcore.m4)={{vdd/2}} rise=1 td=3.9n
let err_ps = (tm4 - tpd) * 1e12
print err_ps
.endc
.end
"""
    log = run_ngspice(folder, "core_phase.sp", deck, env)
    m = re.search(r"^err_ps\s*=\s*(\S+)", log, re.M)
    if not m:
        raise BenchError("core_phase: no phase error in the log")
    err = float(m[1])
    per_ps = 1e12 / fin
    return (err + per_ps / 2) % per_ps - per_ps / 2


def loop_deck(fin, ovr_c, ovr_f, t_stop_ns):
    per = 1.0 / fin
    word = ovr_c * 64 + ovr_f
    wbits = " ".join("hi" if (word >> (15 - i)) & 1 else "lo" for i in range(16))
    # hclk 200 MHz, rising at 0.5, 5.5, 10.5 ... ns; reset released at 0.3 ns; write addr 1
    # (codes) at the 10.5 ns rise, addr 0 (go) at the 15.5 ns rise; addr[0] high for the first only
    return f"""* Lerka-Quad closed loop: transistor core with the logic in d_cosim
.include loop_header.spice
.include loop_cells.spice
.param per={per}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* reference: ideal pulse, 15 ps edges, behind 50 ohm (bench parts)
Vck src 0 pulse(0 {{vdd}} {{0.1*per}} 15p 15p {{0.5*per-15p}} {{per}})
Rsrc src ck_pad {{50*rmul}}
Vrst rst_n 0 pwl(0 0 300p 0 320p {{vdd}})
Vhck ahck 0 pulse(0 {{vdd}} 0.5n 20p 20p 2.48n 5n)
Vwe awe 0 pwl(0 0 8n 0 8.02n {{vdd}} 13n {{vdd}} 13.02n 0 13.5n 0 13.52n {{vdd}} 18n {{vdd}} 18.02n 0)
Va0 aa0 0 pwl(0 0 8n 0 8.02n {{vdd}} 13n {{vdd}} 13.02n 0)
Vw0 aw0 0 pwl(0 0 13.5n 0 13.52n {{vdd}} 18n {{vdd}} 18.02n 0)
Xcore ck_pad rst_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 tdc_en oe out0 out90 ck_div ld bb_q ref_lost
+ {" ".join(f"q{i}" for i in range(1, 33))} vdd vss lq_core
* each output drives 10 fF
Cl0 out0 0 10f
Cl90 out90 0 10f
* ---- bridges into the logic (bench parts): thresholds at mid-supply, 1 ps delays
.model adcb adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
abr [ck_div ahck rst_n bb_q ref_lost awe aa0 aw0 {" ".join(f"q{i}" for i in range(1, 33))}]
+ [dck dhck drst dbb drl dwe da0 dw0 {" ".join(f"dq{i}" for i in range(1, 33))}] adcb
alo lo d_lo
.model d_lo d_pulldown
ahi hi d_hi
.model d_hi d_pullup
* input pins, din[56] first: tdc_q[31:0] (tap 32 first), wdata[15:0], addr[2:0], we, ref_lost,
* bb_q, rst_n, hclk, ck_div. wdata is {ovr_c} x 64 + {ovr_f} on every write but the go, which is 1.
adut [ {" ".join(f"dq{i}" for i in range(32, 0, -1))}
+ {wbits.rsplit(" ", 1)[0]} {"hi" if word & 1 else "dw0"}
+ lo lo da0 dwe drl dbb drst dhck dck ]
+ [ rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ dcal dlock doe dten df5 df4 df3 df2 df1 df0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ] lq_logic
.model lq_logic d_cosim simulation="ivlng" sim_args=["./lq_cosim.vvp"] delay=1p
* ---- the logic's outputs into the core: the bus drivers (bench parts), 20 ps edges
.model dacb dac_bridge out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p
abus [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 df0 df1 df2 df3 df4 df5 dten doe]
+ [c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 tdc_en oe] dacb
.model dobs dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
aobs [dlock dcal] [lock cal] dobs
.options method=trap
.tran 2.5p {t_stop_ns}n uic
.control
set wr_singlescale
set wr_vecnames
run
meas tran t_end_check find v(ck_pad) at={t_stop_ns - 0.05}n
wrdata loop.txt v(ck_pad) v(out0) v(out90) v(ck_div) v(lock) v(cal) v(xcore.m4) v(xcore.ck_pd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(bb_q) v(oe) v(tdc_en)
.endc
.end
"""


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
    cbits = [measure.levels_to_bits(measure.sample(t, w[f"c{i}"], reads), vdd) for i in range(8)]
    fbits = [measure.levels_to_bits(measure.sample(t, w[f"f{i}"], reads), vdd) for i in range(6)]
    cbus = measure.bus_value(cbits)
    coarse = np.array([bin(int(v) & 0x7F).count("1") for v in cbus])
    fine = measure.bus_value(fbits)
    pos = coarse * K_FINE + fine
    flag, start = measure.locked(reads, lock, pos, need=4)
    result = {"locked": flag, "reads": len(reads), "final_c": int(coarse[-1]), "final_f": int(fine[-1])}
    if flag:
        t_from = reads[start]
        t0 = measure.crossings(t, w["out0"], vdd / 2, "rise")
        t90 = measure.crossings(t, w["out90"], vdd / 2, "rise")
        errs = measure.quarter_errors(t0, t90, per, t_from, t_end=t[-1])
        result["quarter_err_ps"] = measure.worst_abs(errs) * 1e12
        result["quarter_mean_ps"] = float(np.mean(errs)) * 1e12
        result["lock_ns"] = t_from * 1e9
    return result


def report(r):
    print(f"locked = {r['locked']}")
    if "quarter_err_ps" in r:
        print(f"quarter_err_ps = {r['quarter_err_ps']:.3f}")
        print(f"quarter_mean_ps = {r['quarter_mean_ps']:.3f}")
        print(f"lock_settled_ns = {r['lock_ns']:.2f}")
    print(f"final_coarse = {r['final_c']}\nfinal_fine = {r['final_f']}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--loop", action="store_true")
    ap.add_argument("--model", action="store_true", help="the model bench (for now its segment-range part only)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--fin", type=float, default=4e9)
    ap.add_argument("--stop-ns", type=float, default=70.0)
    ap.add_argument("--analyse", metavar="FOLDER", help="read a finished run (loop.sp.log, loop.txt) again")
    a = ap.parse_args()
    if a.analyse:
        folder = Path(a.analyse)
        measure.check_ngspice_log((folder / "loop.sp.log").read_text())
        vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "loop_header.spice").read_text())[1])
        report(analyse(folder / "loop.txt", a.fin, vdd))
        return
    started = time.time()
    if a.model:
        folder, corner, env = setup(a.corner, "model")
        for name, value in segment_range(folder, env).items():
            print(f"{name} = {value:.4f}")
        print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
        return
    if not a.loop:
        raise SystemExit("bench: give --loop or --model")
    if not VVP.exists():
        raise SystemExit(f"bench: {VVP} is missing; run make cosim-vvp first")
    folder, corner, env = setup(a.corner)
    link = folder / "lq_cosim.vvp"
    link.unlink(missing_ok=True)
    shutil.copy(VVP, link)
    vdd = float(re.search(r"\.param vdd=(\S+)", (folder / "loop_header.spice").read_text())[1])
    c, f, d, slope = lock_point(folder, env, a.fin)
    print(f"seg_lock_c = {c}\nseg_lock_f = {f}\nseg_lock_delay_ps = {d:.3f}")
    # the lock point in place: the four segments' error against one period at (c, f), removed
    # with the segment bench's own fine slope at c
    err = core_phase_error(folder, env, a.fin, c, f)
    f_lock = int(round(f - err / (4.0 * slope)))
    print(f"core_line_err_ps = {err:.3f}\nfine_slope_ps = {slope:.4f}\nlock_f_in_place = {f_lock}")
    if not 0 <= f_lock <= 63:
        raise BenchError(f"the in-place lock point f = {f_lock} lies outside coarse {c}")
    ovr_f = f_lock + OFFSET_STEPS if f_lock + OFFSET_STEPS <= 63 else f_lock - OFFSET_STEPS
    print(f"override_c = {c}\noverride_f = {ovr_f}")
    t_loop = time.time()
    run_ngspice(folder, "loop.sp", loop_deck(a.fin, c, ovr_f, a.stop_ns), env)
    report(analyse(folder / "loop.txt", a.fin, vdd))
    print(f"loop_sim_ns = {a.stop_ns}\nloop_minutes = {(time.time() - t_loop) / 60:.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        raise SystemExit(f"loop bench failed: {error}")
