#!/usr/bin/env python3
"""Generates the measure_* test inputs beside this script (model/measure.py's unit tests).

    python3 -m tests.cases.measure_make_cases            # synthetic wrdata files only
    python3 -m tests.cases.measure_make_cases --ngspice  # also rerun the small ngspice decks

Synthetic files (numpy, exact piecewise-linear edges): a good 4 GHz out0/out90 run whose out90
rises 62.5 + 3 ps after out0, and broken copies (missing column, garbled number, truncated row,
decreasing time, nan, one row, two time columns, empty). With --ngspice, four small decks (one
inverter, two ASAP7 devices) run in a scratch folder with `ngspice -b` and leave their logs and
one wrdata file here: a good run, a run aborted at the operating point, a run aborted mid-way,
a run with an unknown model, a run with an instance line dropped, and a good run with
`.options noinit` and .meas. The inverter file's edges are compared in the tests with the
delays that ngspice's own .meas printed in the same run.
"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 0.7
PERIOD = 250e-12
EDGE = 10e-12                  # 0-to-vdd ramp; the vdd/2 crossing is the ramp's middle
T0_FIRST = 100e-12             # first out0 vdd/2 rise
SHIFT = PERIOD / 4 + 3e-12     # out90 rise after out0 rise: quarter error +3 ps
HIGH0 = 125e-12                # out0 high time (rise to fall at vdd/2)
HIGH90 = 120e-12               # out90 high time: unequal, so fall edges give another answer
T_END = 2.5e-9


def square(t, first_rise, high, period):
    """Periodic trapezoid with vdd/2 rises at first_rise + k*period, falls `high` later."""
    phase = np.mod(t - first_rise + EDGE / 2, period)
    up = np.clip(phase / EDGE, 0, 1)
    down = np.clip((phase - high) / EDGE, 0, 1)
    v = VDD * (up - down)
    v[t < first_rise - EDGE / 2] = 0.0
    return v


def good_run():
    corners = []
    for first, high in ((T0_FIRST, HIGH0), (T0_FIRST + SHIFT, HIGH90)):
        for k in range(int(T_END / PERIOD) + 1):
            for at in (first + k * PERIOD, first + k * PERIOD + high):
                corners += [at - EDGE / 2, at + EDGE / 2]
    grid = np.arange(0, T_END + 1e-15, 25e-12)
    t = np.unique(np.round(np.concatenate((grid, corners)), 16))
    t = t[(t >= 0) & (t <= T_END)]
    out0 = square(t, T0_FIRST, HIGH0, PERIOD)
    out90 = square(t, T0_FIRST + SHIFT, HIGH90, PERIOD)
    lock = np.where(t >= 1.0e-9, VDD, 0.0)
    return t, [out0, out90, lock]


def table(header, t, columns, repeat_at=None):
    lines = [" " + "".join(f"{h:<16}" for h in header)]
    for i, ti in enumerate(t):
        row = " " + "".join(f"{x:.8e}  " for x in [ti] + [c[i] for c in columns])
        lines.append(row)
        if repeat_at is not None and i == repeat_at:
            lines.append(row)          # ngspice repeats a time point at a breakpoint
    return "\n".join(lines) + "\n"


def synthetic():
    t, cols = good_run()
    header = ["time", "v(out0)", "out90", "V(LOCK)"]
    good = table(header, t, cols, repeat_at=40)
    (HERE / "measure_wr_good.txt").write_text(good)
    rows = good.splitlines()
    (HERE / "measure_wr_missing_column.txt").write_text(
        table(["time", "v(out0)", "v(lock)"], t, [cols[0], cols[2]]))
    garbled = rows[:]
    garbled[30] = garbled[30].replace("e-", "e-x", 1)
    (HERE / "measure_wr_garbled_number.txt").write_text("\n".join(garbled) + "\n")
    truncated = rows[:]
    truncated[-1] = truncated[-1][:40]
    (HERE / "measure_wr_truncated_row.txt").write_text("\n".join(truncated) + "\n")
    backwards = rows[:]
    backwards[50], backwards[51] = backwards[51], backwards[50]
    (HERE / "measure_wr_decreasing_time.txt").write_text("\n".join(backwards) + "\n")
    nan = rows[:]
    fields = nan[60].split()
    fields[2] = "nan"
    nan[60] = " " + "  ".join(fields)
    (HERE / "measure_wr_nan.txt").write_text("\n".join(nan) + "\n")
    (HERE / "measure_wr_one_row.txt").write_text("\n".join(rows[:2]) + "\n")
    (HERE / "measure_wr_two_time_columns.txt").write_text(
        table(["time", "v(out0)", "time", "v(out90)"], t, [cols[0], t, cols[1]]))
    (HERE / "measure_wr_empty.txt").write_text("")


INVERTER = """* one inverter, two ASAP7 devices, driven by a 4 GHz pulse
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
{options}
Vdd vdd 0 0.7
Vin in 0 pulse(0 0.7 20p 10p 10p 115p 250p)
Nmp out in vdd vdd pmos_rvt l=20n nfin=2
Nmn out in 0 0 {nmodel} l=20n nfin=2
Cl out 0 1f
{extra}
.tran 1p 300p
{control}
.end
"""
MEAS = ["tran tpd_hl trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1",
        "tran tpd_lh trig v(in) val=0.35 fall=1 targ v(out) val=0.35 rise=1"]
# .meas lines beside a .control block that runs would make `ngspice -b` simulate twice,
# so a deck with a control block measures with `meas` commands after its `run`
CONTROL = """.control
set wr_singlescale
set wr_vecnames
run
meas {meas0}
meas {meas1}
wrdata {data} v(in) v(out)
.endc"""
DECKS = {
    # name: (options, n-device model, extra lines, wrdata file or None)
    "good": ("", "nmos_rvt", "", "measure_wr_inverter.txt"),
    "abort_op": (".options reltol=1e-12 abstol=1e-30 vntol=1e-30 chgtol=1e-30", "nmos_rvt",
                 "", None),
    # a source that overflows at 355 ps into a transistor load: time step too small mid-run
    "abort_midrun": ("", "nmos_rvt",
                     "B1 x 0 V = exp(time*2e12)\nRx x y 1k\nNmx y x 0 0 nmos_rvt l=20n nfin=2\n"
                     "Cy y 0 1f", None),
    "error_model": ("", "nmos_nokit", "", None),
    "dropped_line": ("", "nmos_rvt", "Rx out", None),
    "noinit_meas": (".options noinit", "nmos_rvt", "", "-"),
}


def ngspice_cases():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
        for name, (options, nmodel, extra, data) in DECKS.items():
            if data == "-":
                control = "\n".join(f".meas {m}" for m in MEAS)
            else:
                control = CONTROL.format(data=data or "scratch.txt", meas0=MEAS[0], meas1=MEAS[1])
            deck = INVERTER.format(pdk=pdk, options=options, nmodel=nmodel, extra=extra,
                                   control=control)
            (folder / f"{name}.sp").write_text(deck)
            run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            (HERE / f"measure_log_{name}.txt").write_text(run.stdout)
            print(f"{name}: ngspice exit code {run.returncode}")
            if data and data != "-":
                (HERE / data).write_text((folder / data).read_text())


if __name__ == "__main__":
    synthetic()
    if "--ngspice" in sys.argv[1:]:
        ngspice_cases()
