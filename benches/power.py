#!/usr/bin/env python3
"""Power bench: the analog core and the synthesised logic at 4 GHz, locked."""
import argparse
import gzip
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from cocotb_tools.runner import Icarus

from benches import codestep, ngrun
from model import closure, measure
from model.logic_bench import FITS
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

FIN = 4.0e9
DIV_PERIOD = 8 / FIN
RESET_END = 0.1e-9         # rst_n high from here, as in outpath_duty.sp
FIRST_RISE = 2.3e-9        # uic starts ck_div high until about 1 ns, so the latches load the code
                           # in the ld phase after that fall and the first rise holding it is near 2 ns
# The first ck_div cycles after the uic start still draw the start's charge, so the mean is taken
# over later cycles only. A cycle of the core on one supply costs about 33 CPU-seconds at tt.
FLUSH = 3                  # whole ck_div cycles left out from the first rise holding the code
CYCLES = 2                 # whole ck_div cycles averaged after them
STOP = FIRST_RISE + (FLUSH + CYCLES) * DIV_PERIOD + 0.1e-9
READ_AFTER = 0.1e-9        # the stored codes are read this long after a window edge
SUM_TOLERANCE = 1e-3       # blocks against the supply, relative
# The ammeters of the small load dummies carry microamperes, and at the default abstol of 1 pA
# Newton stopped converging on their branch currents 141 ps into the run. They also make the run
# about six times dearer, so the signoff bench runs the core on one supply and the power by block
# is a run of its own (--blocks).
OPTIONS_METERED = ".options method=trap klu abstol=1e-9"
OPTIONS_PLAIN = ".options method=trap klu"
SPREAD_NOTE = 0.02         # a larger difference between the cycles is reported
SEGMENTS = ["xm1", "xm2", "xm3", "xm4", "xs1"]
STORED_BITS = [f"cq{i}" for i in range(8)] + [f"fq{i}" for i in range(6)]
STORED = [f"{s}.{bit}" for s in SEGMENTS for bit in STORED_BITS]

# the logic
DUMP_FROM_PS = 80_000      # activity window from here (lock at 4 GHz comes near 50 ns in the model)
RUN_NS = 180               # to the end of the run: 50 ck_div cycles
LOCK_BEFORE_PS = 4_000     # lock must have risen this long before the window
BUS_LOAD_FF = 5.0          # each logic output: five latch inputs of the segments and the wire
INPUT_SLEW_NS = 0.02
VT = "R"
DONT_USE = ["*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*"]
LIBERTY = {
    "AO": "asap7sc7p5t_AO_RVT_{p}_nldm_211120.lib.gz",
    "INVBUF": "asap7sc7p5t_INVBUF_RVT_{p}_nldm_220122.lib.gz",
    "OA": "asap7sc7p5t_OA_RVT_{p}_nldm_211120.lib.gz",
    "SIMPLE": "asap7sc7p5t_SIMPLE_RVT_{p}_nldm_211120.lib.gz",
    "SEQ": "asap7sc7p5t_SEQ_RVT_{p}_nldm_220123.lib",
}
# The kit ships the cells' Verilog at TT only. The models carry each cell's function with zero
# delay and no corner in it, so they serve the netlist of every corner.
CELL_MODELS = ["asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
               "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v",
               "asap7sc7p5t_SEQ_RVT_TT_220101.v"]
RUN_ORIGINS = ("vcd", "clock")   # activity from the run; clock pins take the SDC clock, which read_vcd checks
STA_FATAL = re.compile(r"^\s*(Error\b|Warning(?: \d+)?: .*(differs from SDC clock period|has no vcd transitions|"
                       r"VCD max time is zero|unknown variable))", re.M)
STA_ANNOTATED = re.compile(r"^\s*Annotated (\d+) pin activities\.\s*$", re.M)


class BenchError(Exception):
    """A run that gives no figure."""


# ---------------------------------------------------------------- the metered core (tested)

def logical_lines(text):
    """SPICE lines with their '+' continuations joined and comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def metered_core(text, core="lq_core", supply="vdd", meter=True, nets=None):
    """The body of subcircuit core for the bench's top, each instance on its own supply net
    (supply_<instance>) behind a 0 V ammeter Vam_<instance> from supply; with meter False, the
    body as it stands, every instance on supply itself. nets ({port: net}) puts ports on other
    nets of the bench, as an instance line would.

    Returns (ports, lines, blocks, unmetered): the core's ports, which the bench names alike,
    the ammeters and the body, {instance: subcircuit}, and the other body lines that touch the
    supply, which draw from it unmetered. An instance with no supply node raises.
    """
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", core]]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} definitions of {core}")
    ends = [k for k in range(starts[0] + 1, len(lines)) if lines[k].lower().split()[0] == ".ends"]
    if not ends:
        raise BenchError(f"{core} has no .ends")
    ports = [p.lower() for p in lines[starts[0]].split()[2:] if "=" not in p]
    if supply not in ports:
        raise BenchError(f"{core} has no port {supply}")
    nets = {k.lower(): v for k, v in (nets or {}).items()}
    wrong = sorted(set(nets) - set(ports) | set(nets) & {supply})
    if wrong:
        raise BenchError(f"{core}: {' '.join(wrong)} cannot be put on another net")
    ammeters, body, blocks, unmetered = [], [], {}, []
    for line in lines[starts[0] + 1:ends[0]]:
        fields = line.split()
        if nets:
            fields = fields[:1] + [nets.get(f.lower(), f) for f in fields[1:]]
            line = " ".join(fields)
        if fields[0].lower().startswith(".subckt"):
            raise BenchError(f"a subcircuit defined inside {core}")
        if not fields[0].lower().startswith("x"):
            if supply in (f.lower() for f in fields[1:]):
                unmetered.append(line)
            body.append(line)
            continue
        name = fields[0].lower()
        params = [f for f in fields[1:] if "=" in f]
        rest = [f for f in fields[1:] if "=" not in f]
        if len(rest) < 2:
            raise BenchError(f"instance {fields[0]} has no nodes")
        nodes, cell = rest[:-1], rest[-1].lower()
        if name in blocks:
            raise BenchError(f"instance {fields[0]} twice in {core}")
        if supply not in (n.lower() for n in nodes):
            raise BenchError(f"instance {fields[0]} ({cell}) has no {supply} node to meter")
        if meter:
            local = f"{supply}_{name}"
            nodes = [local if n.lower() == supply else n for n in nodes]
            ammeters.append(f"Vam_{name} {supply} {local} 0")
        body.append(" ".join([fields[0]] + nodes + [cell] + params))
        blocks[name] = cell
    if not blocks:
        raise BenchError(f"{core} has no instances")
    return ports, ammeters + body, blocks, unmetered


def block_groups(blocks):
    """{group: [instances]} with each subcircuit's name less its lq_ prefix as the group."""
    groups = {}
    for name, cell in blocks.items():
        groups.setdefault(cell[3:] if cell.startswith("lq_") else cell, []).append(name)
    return groups


# ---------------------------------------------------------------- mean power (tested)

def cycle_edges(rises, t_from, count):
    """count + 1 successive rises from the first at or after t_from: count whole cycles."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise MeasureError("rises must be increasing times")
    if int(count) != count or count < 1:
        raise MeasureError(f"{count!r} cycles")
    later = rises[rises >= t_from]
    if len(later) < count + 1:
        raise MeasureError(f"{len(later)} rises from {t_from:.4g} s, need {count + 1} for {count} cycles")
    return later[:count + 1]


PERIOD_TOLERANCE = 0.02    # relative, of a ck_div cycle against 8 input periods


def check_periods(edges, period, tolerance=PERIOD_TOLERANCE):
    """Raise unless every cycle between the edges lasts period within tolerance (relative)."""
    lengths = np.diff(np.asarray(edges, dtype=float))
    if len(lengths) == 0 or not np.all(np.isfinite(lengths)):
        raise MeasureError("no cycles")
    off = np.abs(lengths / period - 1)
    if np.any(off > tolerance):
        k = int(np.argmax(off))
        raise MeasureError(f"cycle {k + 1} lasts {lengths[k] * 1e9:.4f} ns, not {period * 1e9:.4f} ns")


def cycle_mean(t, y, edges):
    """Mean of y over [edges[0], edges[-1]]: the trapezoid rule on y's own samples, with y
    interpolated at both ends, over the span's length."""
    t, y = measure._series(t, y)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("a window needs two or more increasing edges")
    start, end = edges[0], edges[-1]
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window [{start:.4g}, {end:.4g}] s outside the run [{t[0]:.4g}, {t[-1]:.4g}] s")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate((np.interp([start], t, y), y[inside], np.interp([end], t, y)))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - start))


def cycle_means(t, y, edges):
    """The mean of y over each cycle between successive edges."""
    return [cycle_mean(t, y, edges[k:k + 2]) for k in range(len(edges) - 1)]


def check_sum(total, parts, tolerance=SUM_TOLERANCE):
    """Raise unless the parts add up to total within tolerance (relative to total)."""
    if not (np.isfinite(total) and total > 0):
        raise MeasureError(f"total {total!r} is not a positive power")
    values = list(parts.values())
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no parts, or nan among them")
    gap = sum(values) - total
    if abs(gap) > tolerance * total:
        raise MeasureError(f"the blocks sum to {sum(values):.6g}, the supply gives {total:.6g} "
                           f"({100 * gap / total:+.3f} %)")
    return gap / total


# ---------------------------------------------------------------- OpenSTA's report (tested)

def parse_power_report(text):
    """Groups of OpenSTA's report_power as {group: (internal, switching, leakage, total)} in W,
    with the row Total under 'total'.

    The header must give the unit (Watts); every group row needs four numbers, each total the
    sum of its three parts and the groups' totals the Total row's, both to the report's digits.
    """
    if not isinstance(text, str) or not text.strip():
        raise MeasureError("empty power report")
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines)
             if line.split()[:5] == ["Group", "Internal", "Switching", "Leakage", "Total"]]
    if len(heads) != 1:
        raise MeasureError(f"{len(heads)} power report headers")
    k = heads[0]
    if k + 1 >= len(lines) or "(Watts)" not in lines[k + 1]:
        raise MeasureError("the power report does not state Watts")
    number = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    row = re.compile(rf"^\s*([A-Za-z][A-Za-z ]*?)\s+({number})\s+({number})\s+({number})\s+({number})(?:\s+{number}%)?\s*$")
    groups, total = {}, None
    for line in lines[k + 2:]:
        if not line.strip() or set(line.strip()) <= {"-"}:
            continue
        m = row.match(line)
        if not m:
            if total is not None:
                break
            raise MeasureError(f"power report row not read: '{line.strip()}'")
        values = tuple(float(m[i]) for i in range(2, 6))
        if any(v < 0 for v in values):
            raise MeasureError(f"a negative power in '{line.strip()}'")
        name = m[1].strip().lower()
        if name in groups or (name == "total" and total is not None):
            raise MeasureError(f"group {m[1]} twice in the power report")
        if name == "total":
            total = values
        else:
            groups[name] = values
    if total is None:
        raise MeasureError("the power report has no Total row")
    if not groups:
        raise MeasureError("the power report has no groups")
    for name, values in list(groups.items()) + [("total", total)]:
        if not np.isclose(sum(values[:3]), values[3], rtol=1e-4, atol=1e-12):
            raise MeasureError(f"{name}: {values[:3]} do not add up to {values[3]}")
    if not np.isclose(sum(v[3] for v in groups.values()), total[3], rtol=1e-4, atol=1e-12):
        raise MeasureError("the groups do not add up to the Total row")
    if total[3] <= 0:
        raise MeasureError("the power report's total is not positive")
    return {**groups, "total": total}


def check_sta_log(text):
    """The number of pins that the VCD annotated; raise on an error, a VCD whose clock periods
    differ from the clocks', or a log without the report's end."""
    if not isinstance(text, str) or not text.strip():
        raise MeasureError("empty OpenSTA log")
    bad = [m[0].strip() for m in STA_FATAL.finditer(text)]
    if bad:
        raise MeasureError("OpenSTA: " + " | ".join(bad[:3]))
    annotated = STA_ANNOTATED.findall(text)
    if len(annotated) != 1:
        raise MeasureError(f"{len(annotated)} 'Annotated N pin activities' lines in the OpenSTA log")
    if not re.search(r"^power_report_done$", text, re.M):
        raise MeasureError("the OpenSTA script did not reach its end")
    if int(annotated[0]) == 0:
        raise MeasureError("the VCD annotated no pin")
    return int(annotated[0])


def parse_default_activity(text, total):
    """The bench's own section of the OpenSTA log: the leaf pins counted by activity origin and
    the power of every cell with a pin whose activity OpenSTA set itself (neither the VCD's nor a
    clock's). Returns ({origin: pins}, cells, power in W); total is the report's total power.

    The section must come once, close, list a count for every origin, and hold exactly the
    announced cells, each with four powers that add up."""
    if not isinstance(text, str):
        raise MeasureError("no OpenSTA log")
    heads = list(re.finditer(r"^default_activity_cells (\d+)\s*$", text, re.M))
    if len(heads) != 1:
        raise MeasureError(f"{len(heads)} 'default_activity_cells' lines in the OpenSTA log")
    cells = int(heads[0][1])
    ends = [m.start() for m in re.finditer(r"^default_activity_done\s*$", text, re.M)]
    if len(ends) != 1 or ends[0] < heads[0].end():
        raise MeasureError("the default activity section of the OpenSTA log is not closed")
    origins = {}
    for m in re.finditer(r"^activity_origin (.*)$", text, re.M):
        fields = m[1].split()
        if len(fields) != 2 or not fields[1].isdigit() or fields[0] in origins:
            raise MeasureError(f"activity origin line not read: '{m[0].strip()}'")
        origins[fields[0]] = int(fields[1])
    if not origins:
        raise MeasureError("the OpenSTA log counts no pin by activity origin")
    off_run = sum(n for origin, n in origins.items() if origin not in RUN_ORIGINS)
    if (off_run == 0) != (cells == 0):
        raise MeasureError(f"{off_run} pins at OpenSTA's own activity, but {cells} cells listed")

    body = text[heads[0].end():ends[0]].strip()
    if cells == 0:
        if body:
            raise MeasureError("a power table where no cell was listed")
        return origins, 0, 0.0
    try:
        rows = json.loads(body)
    except json.JSONDecodeError as error:
        raise MeasureError(f"the default activity cells' power is not read: {error}") from None
    if not isinstance(rows, list) or len(rows) != cells:
        raise MeasureError(f"{len(rows) if isinstance(rows, list) else 'no'} rows for {cells} cells")
    power = 0.0
    for row in rows:
        try:
            values = [float(row[k]) for k in ("internal", "switching", "leakage", "total")]
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"a cell's power row is not read: {row!r}") from None
        if not all(np.isfinite(values)) or min(values) < 0:
            raise MeasureError(f"a cell's power row is not a set of powers: {row!r}")
        if not np.isclose(sum(values[:3]), values[3], rtol=1e-4, atol=1e-15):
            raise MeasureError(f"{row.get('name')}: {values[:3]} do not add up to {values[3]}")
        power += values[3]
    if not (np.isfinite(total) and total > 0) or power > total * (1 + 1e-4):
        raise MeasureError(f"the listed cells draw {power:.6g} W of a total of {total!r} W")
    return origins, cells, power


# ---------------------------------------------------------------- the analog core

# the slave's own bus on the masters' nets: one held code for all five segments
SLAVE_ON_MASTERS = {**{f"cs{i}": f"c{i}" for i in range(8)}, **{f"fs{i}": f"f{i}" for i in range(6)}}


def bus_sources(code):
    """DC sources of the code bus at (coarse, fine): thermometer c0..c6, c7 low, binary f."""
    c, f = code
    word = codestep.thermometer(c)
    lines = [f"Vc{i} c{i} 0 {{{(word >> i) & 1}*vdd}}" for i in range(8)]
    lines += [f"Vf{i} f{i} 0 {{{(f >> i) & 1}*vdd}}" for i in range(6)]
    return "\n".join(lines)


def core_deck(code, core_lines, blocks, stop, metered=True):
    per = 1 / FIN
    if any("src" in (f.lower() for f in line.split()[1:]) for line in core_lines):
        raise BenchError("the core uses the net src, the bench's clock source")
    if any(set(SLAVE_ON_MASTERS) & {f.lower() for f in line.split()[1:]} for line in core_lines):
        raise BenchError("the slave's bus is on no source: give metered_core nets=SLAVE_ON_MASTERS")
    probes = " ".join(["v(ck_div)", "i(vdd)"] + [f"i(vam_{name})" for name in (blocks if metered else [])]
                      + [f"v({n})" for n in STORED])
    body = "\n".join(core_lines)
    title = "each block on its own ammeter" if metered else "one supply"
    options = OPTIONS_METERED if metered else OPTIONS_PLAIN
    return f"""* power: the analog core at C{code[0]} f{code[1]}, {FIN / 1e9:.1f} GHz, {title}
.include header.spice
.include cells.spice
.param per={per:.6e}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* reference: 15 ps edges behind 50 ohm (bench parts)
Vck src 0 pulse(0 {{vdd}} {{0.25*per}} 15p 15p {{0.5*per-15p}} {{per}})
Rsrc src ck_pad {{50*rmul}}
Cpad ck_pad 0 {{cwire}}
Vrst rst_n 0 pwl(0 0 90p 0 {RESET_END:.4e} {{vdd}})
{bus_sources(code)}
Vtdc tdc_en 0 0
Voe oe 0 {{vdd}}
* ---- the core, generated from cells/lq_core.sp
{body}
* ---- outputs
Cl0 out0 0 {{10f*cmul}}
Cl90 out90 0 {{10f*cmul}}
{options}
.tran 1p {stop:.6e} 0 {codestep.MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata core.txt {probes}
.endc
.end
"""


def stored_codes(w, at, vdd):
    """(coarse word, fine) of every segment's latch at the instant at."""
    codes = {}
    for seg in SEGMENTS:
        bits = [measure.levels_to_bits(measure.sample(w["time"], w[f"{seg}.{b}"], [at]), vdd) for b in STORED_BITS]
        codes[seg] = (int(measure.bus_value(bits[:8])[0]), int(measure.bus_value(bits[8:])[0]))
    return codes


def analyse_core(path, blocks, code, vdd, metered=True):
    """Supply power and power by instance over CYCLES whole ck_div cycles after FLUSH cycles from
    the first rise at which every segment holds the code; the supply power of each of those
    FLUSH + CYCLES cycles; the window's edges."""
    names = ["ck_div", "i(vdd)"] + [f"i(vam_{name})" for name in (blocks if metered else [])] + STORED
    w = measure.load_wrdata(path, names)
    t = w["time"]
    rises = measure.crossings(t, w["ck_div"], vdd / 2, "rise")
    want = (codestep.thermometer(code[0]), code[1])
    start = None
    # the start's own rise can already hold the code (the preset word's wide window loads the
    # bus at once), but its cycle is short: a start needs a whole cycle after it
    after = rises[rises > RESET_END]
    for k, rise in enumerate(after):
        if rise + READ_AFTER > t[-1]:
            break
        try:
            held = all(v == want for v in stored_codes(w, rise + READ_AFTER, vdd).values())
        except MeasureError:
            held = False
        whole = k + 1 < len(after) and abs((after[k + 1] - rise) / DIV_PERIOD - 1) <= PERIOD_TOLERANCE
        if held and whole:
            start = rise
            break
    if start is None:
        raise MeasureError(f"no ck_div rise with every segment holding C{code[0]} f{code[1]}")
    every = cycle_edges(rises, start, FLUSH + CYCLES)
    check_periods(every, DIV_PERIOD)
    edges = every[FLUSH:]
    for at in (edges[0] + READ_AFTER, edges[-1] - READ_AFTER):
        held = stored_codes(w, at, vdd)
        if any(v != want for v in held.values()):
            raise MeasureError(f"a segment left the code by {at * 1e9:.3f} ns: {held}")

    total = -vdd * cycle_mean(t, w["i(vdd)"], edges)
    cycles = [-vdd * m for m in cycle_means(t, w["i(vdd)"], every)]
    parts = {name: vdd * cycle_mean(t, w[f"i(vam_{name})"], edges) for name in (blocks if metered else [])}
    if not metered and total <= 0:
        raise MeasureError(f"the core delivers {total * 1e3:.4f} mW to its supply: a current of the wrong sign")
    return total, parts, cycles, edges


def analog(folder, env, vdd, log, again=False, metered=False):
    """The lock-like code from the short delay sweep, then the whole core held at it; with again,
    the finished runs of the folder are read again."""
    if again:
        codestep.check_log((folder / "sweep.log").read_text())
    else:
        codestep.run_ngspice(folder, "sweep", codestep.sweep_deck(FIN), env)
    code, sweep = codestep.pick_lock_code(folder / "sweep.txt", vdd, FIN, (0, 63))
    log(f"lock-like code C{code[0]} f{code[1]} (slave nearest {0.25e12 / FIN:.2f} ps at {FIN / 1e9:.1f} GHz)")
    ports, lines, blocks, unmetered = metered_core((ROOT / "cells" / "lq_core.sp").read_text(), meter=metered,
                                                   nets=SLAVE_ON_MASTERS)
    for line in unmetered if metered else []:
        log(f"unmetered on vdd: {line}")
    if again:
        codestep.check_log((folder / "core.log").read_text())
    else:
        (folder / "core.txt").unlink(missing_ok=True)
        codestep.run_ngspice(folder, "core", core_deck(code, lines, blocks, STOP, metered), env)
    total, parts, cycles, edges = analyse_core(folder / "core.txt", blocks, code, vdd, metered)
    return code, sweep, blocks, total, parts, cycles, edges


# ---------------------------------------------------------------- the logic

class VcdIcarus(Icarus):
    """Icarus whose $dumpvars writes VCD, which OpenSTA reads: the stock runner passes -none
    (or -fst with waves) after the plusargs, so the bench swaps it for -vcd."""

    def _test_command(self):
        return [[("-vcd" if arg == "-none" else arg) for arg in cmd] for cmd in super()._test_command()]


def liberty_files(process, folder):
    """The kit's libraries of the process (RVT), unpacked into folder for Yosys and ABC."""
    base = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
    files = {}
    for kind, pattern in LIBERTY.items():
        source = base / pattern.format(p=process.upper())
        if not source.is_file():
            raise BenchError(f"{source}: no such library")
        target = folder / source.name.removesuffix(".gz")
        if source.suffix == ".gz":
            with gzip.open(source, "rb") as packed, open(target, "wb") as plain:
                shutil.copyfileobj(packed, plain)
        else:
            shutil.copy(source, target)
        files[kind] = target
    return files


def cell_models():
    """The kit's Verilog models of its RVT cells, for the netlist's own run in Icarus."""
    base = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "verilog" / "stdcell"
    files = [base / name for name in CELL_MODELS]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path}: no such cell model")
    return files


def tool(command, folder, name, env_extra):
    if not shutil.which(command[0]):
        raise BenchError(f"{command[0]} not found")
    done = subprocess.run(command, cwd=folder, env=os.environ | env_extra, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{command[0]} exit code {done.returncode} ({folder / name}.log):\n{tail}")
    return text


def locked_window(record):
    """(lock rise in ps, ck_div cycles in the window, code changes in it) of a tracking run; raise
    unless lock and oe are held from LOCK_BEFORE_PS before the window to the end."""
    rows = record["rows"]
    low = [r[0] for r in rows if not (r[5] and r[4])]
    rise = max(low) if low else None
    if rise is None or rise > DUMP_FROM_PS - LOCK_BEFORE_PS or not rows[-1][5]:
        raise BenchError(f"the tracking run is not locked {LOCK_BEFORE_PS / 1e3:.0f} ns before the "
                         f"window at {DUMP_FROM_PS / 1e3:.0f} ns (lock and oe last low at {rise} ps)")
    window = [r for r in rows if r[0] >= DUMP_FROM_PS]
    changes = sum(1 for a, b in zip(window, window[1:]) if a[1:3] != b[1:3])
    return rise, len(window), changes


def check_same_run(gates, rtl):
    """Raise unless the netlist's tracking run gives the RTL's outputs at every ck_div rise and
    the RTL's bus changes, entry by entry."""
    for key in ("rows", "bus_changes"):
        if not gates.get(key) or not rtl.get(key):
            raise BenchError(f"a tracking run without {key}")
        if gates[key] != rtl[key]:
            apart = next(k for k, (a, b) in enumerate(zip(gates[key] + [None], rtl[key] + [None])) if a != b)
            raise BenchError(f"the synthesised netlist leaves the RTL's tracking run at {key} entry {apart}")


def activity(folder, netlist, log):
    """The VCD of the synthesised netlist's own tracking run at 4 GHz around the model, on the
    kit's cell models; the RTL runs the same scenario, and the netlist must follow it cycle by
    cycle. Returns the VCD's path and the code changes per ck_div cycle in the window."""
    fit_path = next((p for p in FITS if p.exists()), None)
    if fit_path is None:
        raise BenchError("no fit: " + ", ".join(str(p) for p in FITS))
    scn = closure.scenario("tracking_4g0", [["run", FIN, RUN_NS]], RUN_NS)

    # run the RTL, then the netlist with the window's VCD
    rtl = closure.run_scenarios(fit_path, [scn], folder / "cocotb-rtl")[0]
    vcd = folder / "tracking.vcd"
    vcd.unlink(missing_ok=True)
    gates = closure.run_scenarios(fit_path, [scn], folder / "cocotb-gates", rtl_dir=netlist.parent,
                                  extra_sources=cell_models() + [ROOT / "benches" / "power_dump.sv"],
                                  build_args=["-s", "lq_power_dump"],
                                  plusargs=[f"+power_vcd={vcd}", f"+power_from_ps={DUMP_FROM_PS}"],
                                  runner=VcdIcarus())[0]
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise BenchError("the tracking run wrote no VCD")

    # check the netlist against the RTL, then lock over the window
    check_same_run(gates, rtl)
    rise, cycles, changes = locked_window(gates)
    log(f"tracking run of the netlist, as the RTL's: lock from {rise / 1e3:.1f} ns, {cycles} ck_div cycles "
        f"in the window, {changes} code changes, fit {fit_path.relative_to(ROOT)}")
    return vcd, changes / max(cycles - 1, 1)


def logic(folder, process, log):
    """Logic power from OpenSTA: lq_logic synthesised to the kit's cells, the tracking run's VCD."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    libs = liberty_files(process, folder)
    # The netlist is the only lq_*.sv of its folder, which the closure's build reads as its logic.
    netlist = folder / "netlist" / "lq_logic_cells.sv"
    netlist.parent.mkdir(exist_ok=True)
    netlist.unlink(missing_ok=True)
    common = {"POWER_LIBERTY": " ".join(str(p) for p in libs.values())}
    tool(["yosys", "-c", str(ROOT / "benches" / "power_synth.tcl")], folder, "yosys", common | {
        "POWER_ROOT": str(ROOT), "POWER_DFF_LIBERTY": str(libs["SEQ"]),
        "POWER_DONT_USE": " ".join(DONT_USE), "POWER_TIEHI": f"TIEHIx1_ASAP7_75t_{VT} H",
        "POWER_TIELO": f"TIELOx1_ASAP7_75t_{VT} L", "POWER_BUFFER": f"BUFx2_ASAP7_75t_{VT} Y:A",
        "POWER_NETLIST": str(netlist)})
    cells = re.findall(r"^\s+(\d+)\s+(?:[\d.]+\s+)?cells\s*$", netlist.with_name(netlist.name + ".stat").read_text(), re.M)
    log(f"lq_logic on the kit's {process.upper()} RVT cells: {cells[-1] if cells else '?'} cells")
    vcd, changes = activity(folder, netlist, log)
    text = tool(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "benches" / "power_sta.tcl")], folder, "sta",
                common | {"POWER_NETLIST": str(netlist), "POWER_VCD": str(vcd), "POWER_SCOPE": "lq_logic",
                          "POWER_CK_DIV_NS": f"{DIV_PERIOD * 1e9:.6g}", "POWER_HCLK_NS": f"{closure.HCLK_PS / 1e3:.6g}",
                          "POWER_LOAD_FF": f"{BUS_LOAD_FF:g}", "POWER_SLEW_NS": f"{INPUT_SLEW_NS:g}"})
    annotated = check_sta_log(text)
    report = parse_power_report(text)
    origins, default_cells, default_power = parse_default_activity(text, report["total"][3])
    return report, annotated, origins, default_cells, default_power, changes, cells[-1] if cells else None


# ---------------------------------------------------------------- main

def main():
    ap = argparse.ArgumentParser(description="power of the analog core and the logic, 4 GHz, locked")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--analyse", action="store_true", help="read the corner's finished ngspice runs again")
    ap.add_argument("--blocks", action="store_true",
                    help="power by block: every block of the core on its own ammeter (about 21 CPU-minutes)")
    a = ap.parse_args()
    started = time.time()
    own_cpu = time.process_time()

    def log(text):
        print(f"# {text}", file=sys.stderr, flush=True)

    folder, corner, env, vdd = codestep.setup(a.corner, ROOT / "build" / ("h-power-blocks" if a.blocks else "h-power") / a.corner)
    process = os.environ.get("SIGNOFF_PROCESS") or ngrun.corner_or_crossing(a.corner)["process"]
    log(f"corner {corner} ({process}, {vdd} V), run folder {folder}")

    # the analog core and the logic side by side: only the analog side runs ngspice
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(analog, folder, env, vdd, log, a.analyse, a.blocks)
        second = pool.submit(logic, folder / "logic", process, log)
        code, sweep, blocks, total, parts, cycles, edges = first.result()
        report, annotated, origins, default_cells, default_power, changes, cells = second.result()

    log(f"window {edges[0] * 1e9:.3f} to {edges[-1] * 1e9:.3f} ns: ck_div cycles {FLUSH + 1} to "
        f"{FLUSH + CYCLES} from the first rise holding the code")
    if a.blocks:
        gap = check_sum(total, parts)
        groups = block_groups(blocks)
        for name, cell in blocks.items():
            log(f"{name:6s} {cell:12s} {parts[name] * 1e3:9.4f} mW")
    window = cycles[FLUSH:]
    spread = (max(window) - min(window)) / total
    if len(window) > 1 and spread > SPREAD_NOTE:
        log(f"the cycles differ by {100 * spread:.2f} % of the mean: not yet steady")
    logic_total = report["total"][3]

    log("logic pins by activity origin: " + ", ".join(f"{o} {n}" for o, n in origins.items()))

    print(f"power_mw = {(total + logic_total) * 1e3:.4f}")
    print(f"power_analog_mw = {total * 1e3:.4f}")
    print(f"power_logic_mw = {logic_total * 1e3:.4f}")
    if a.blocks:
        for group, names in groups.items():
            print(f"power_{group}_mw = {sum(parts[n] for n in names) * 1e3:.4f}")
        print(f"power_blocks_gap_pct = {100 * gap:.4f}")
    for k, value in enumerate(cycles, 1):
        print(f"power_analog_cycle{k}_mw = {value * 1e3:.4f}")
    print(f"power_logic_internal_mw = {report['total'][0] * 1e3:.4f}")
    print(f"power_logic_switching_mw = {report['total'][1] * 1e3:.4f}")
    print(f"power_logic_leakage_mw = {report['total'][2] * 1e3:.4f}")
    print(f"logic_annotated_pins = {annotated}")
    print(f"logic_default_activity_pins = {sum(n for o, n in origins.items() if o not in RUN_ORIGINS)}")
    print(f"logic_default_activity_cells = {default_cells}")
    print(f"logic_default_activity_pct = {100 * default_power / logic_total:.4f}")
    print(f"logic_code_changes_per_cycle = {changes:.4f}")
    print(f"lock_coarse = {code[0]}\nlock_fine = {code[1]}")
    for (c, f), d in sweep.items():
        print(f"seg_delay_c{c}_f{f}_ps = {d * 1e12:.3f}")
    print(f"bench_cpu_minutes = {(time.process_time() - own_cpu) / 60 + measure.child_cpu_minutes():.2f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, codestep.BenchError, closure.ClosureError) as error:
        raise SystemExit(f"power bench failed: {error}")
