"""Unit tests of benches/power.py: the metered core, the mean power over whole cycles, the block
sum and OpenSTA's report and log."""
from pathlib import Path

import numpy as np
import pytest

from benches import codestep
from benches import power as pw
from model.measure import MeasureError
from tests import synth

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9
VDD = 0.7

CORE = """* a small core
.subckt tcore a b vdd vss
XA a n1 vdd vss tinv
XB n1 b
+ vdd vss tinv2 w=2
Cn n1 0 1f
Rk n1 vdd 1k
.ends tcore
.subckt tinv a y vdd vss
.ends
"""


# ---------------------------------------------------------------- the metered core

def test_metered_core_puts_each_instance_on_its_own_ammeter():
    ports, lines, blocks, unmetered = pw.metered_core(CORE, core="tcore")
    assert ports == ["a", "b", "vdd", "vss"]
    assert blocks == {"xa": "tinv", "xb": "tinv2"}
    assert "Vam_xa vdd vdd_xa 0" in lines
    assert "Vam_xb vdd vdd_xb 0" in lines
    assert "XA a n1 vdd_xa vss tinv" in lines
    assert "XB n1 b vdd_xb vss tinv2 w=2" in lines
    assert "Cn n1 0 1f" in lines
    assert unmetered == ["Rk n1 vdd 1k"]


def test_metered_core_of_the_real_core_meters_every_instance():
    text = (ROOT / "cells" / "lq_core.sp").read_text()
    ports, lines, blocks, unmetered = pw.metered_core(text)
    body = text.split(".ends lq_core")[0]
    instances = [line.split()[0].lower() for line in pw.logical_lines(body) if line.lower().startswith("x")]
    assert sorted(blocks) == sorted(instances)
    assert unmetered == []
    assert blocks["xm1"] == "lq_seg" and blocks["xs1"] == "lq_seg" and blocks["xtdc"] == "lq_tdc"
    for name in blocks:
        assert f"Vam_{name} vdd vdd_{name} 0" in lines
    for line in lines:
        if line.lower().startswith("x"):
            assert "vdd" not in [f.lower() for f in line.split()]
    assert ports[-2:] == ["vdd", "vss"] and "ck_pad" in ports and "out90" in ports


@pytest.mark.parametrize("text, what", [
    (CORE.replace(".ends tcore\n", ""), "no .ends"),
    (CORE.replace("XA a n1 vdd vss tinv", "XA a n1 vss tinv"), "no vdd node"),
    (CORE.replace("XB n1 b", "XA n1 b"), "twice"),
    (CORE.replace(".subckt tcore", ".subckt other"), "0 definitions"),
    (CORE.replace(".subckt tcore a b vdd vss", ".subckt tcore a b vss"), "no port vdd"),
    ("+ XA a b vdd tinv\n", "continuation"),
])
def test_metered_core_refuses_a_core_it_cannot_meter(text, what):
    with pytest.raises(pw.BenchError):
        pw.metered_core(text, core="tcore")


def test_block_groups_by_subcircuit():
    groups = pw.block_groups({"xm1": "lq_seg", "xin": "lq_inbuf", "xm2": "lq_seg", "xl1": "lq_stdin", "xq": "other"})
    assert groups == {"seg": ["xm1", "xm2"], "inbuf": ["xin"], "stdin": ["xl1"], "other": ["xq"]}


def test_bus_sources_thermometer_coarse_and_binary_fine():
    lines = pw.bus_sources((2, 37)).splitlines()
    levels = {line.split()[1]: line.split()[3] for line in lines}
    assert [levels[f"c{i}"] for i in range(8)] == ["{1*vdd}"] * 2 + ["{0*vdd}"] * 6
    assert [levels[f"f{i}"] for i in range(6)] == ["{1*vdd}", "{0*vdd}", "{1*vdd}", "{0*vdd}", "{0*vdd}", "{1*vdd}"]


def test_plain_core_keeps_every_instance_on_the_supply():
    ports, lines, blocks, unmetered = pw.metered_core(CORE, core="tcore", meter=False)
    assert blocks == {"xa": "tinv", "xb": "tinv2"}
    assert not [line for line in lines if line.lower().startswith("vam_")]
    assert "XA a n1 vdd vss tinv" in lines
    assert "XB n1 b vdd vss tinv2 w=2" in lines


def test_plain_core_deck_has_no_ammeter_and_the_default_abstol():
    _, lines, blocks, _ = pw.metered_core((ROOT / "cells" / "lq_core.sp").read_text(), meter=False,
                                          nets=pw.SLAVE_ON_MASTERS)
    deck = pw.core_deck((1, 30), lines, blocks, 5 * NS, metered=False)
    probes = [line for line in deck.splitlines() if line.startswith("wrdata")][0].split()
    assert "i(vdd)" in probes and not [p for p in probes if p.startswith("i(vam_")]
    assert "Vam_" not in deck and "abstol" not in deck
    metered = pw.core_deck((1, 30), *pw.metered_core((ROOT / "cells" / "lq_core.sp").read_text(),
                                                     nets=pw.SLAVE_ON_MASTERS)[1:3], 5 * NS)
    assert "abstol=1e-9" in metered


def test_slave_bus_sits_on_the_masters_sources():
    text = (ROOT / "cells" / "lq_core.sp").read_text()
    ports, lines, blocks, _ = pw.metered_core(text, nets=pw.SLAVE_ON_MASTERS)
    assert ports[16:30] == list(pw.SLAVE_ON_MASTERS)
    bus = [f"c{i}" for i in range(8)] + [f"f{i}" for i in range(6)]
    slave = next(line.split() for line in lines if line.startswith("XS1 "))
    master = next(line.split() for line in lines if line.startswith("XM1 "))
    assert slave[11:25] == bus and master[11:25] == bus
    assert not [line for line in lines if set(pw.SLAVE_ON_MASTERS) & set(line.split())]
    deck = pw.core_deck((1, 30), lines, blocks, 5 * NS)
    assert "Vc0 c0 0 {1*vdd}" in deck and "Vf1 f1 0 {1*vdd}" in deck and " cs0 " not in deck


def test_slave_bus_left_off_its_sources_fails():
    text = (ROOT / "cells" / "lq_core.sp").read_text()
    _, lines, blocks, _ = pw.metered_core(text)
    with pytest.raises(pw.BenchError, match="slave's bus"):
        pw.core_deck((1, 30), lines, blocks, 5 * NS)
    for nets in ({"cq0": "c0"}, {"vdd": "vdd2"}):
        with pytest.raises(pw.BenchError, match="another net"):
            pw.metered_core(text, nets=nets)


def test_analyse_core_plain_gives_the_total_alone(tmp_path):
    path = tmp_path / "core.txt"
    write_core_run(path)
    total, parts, cycles, _ = pw.analyse_core(path, BLOCKS, CODE, VDD, metered=False)
    assert total == pytest.approx(VDD * (BASE + PEAK * WIDTH / 2 / PERIOD + 2e-4), rel=1e-4)
    assert parts == {}
    write_core_run(path, supply_sign=+1)
    with pytest.raises(MeasureError, match="wrong sign"):
        pw.analyse_core(path, BLOCKS, CODE, VDD, metered=False)


def test_core_deck_probes_every_ammeter():
    _, lines, blocks, _ = pw.metered_core((ROOT / "cells" / "lq_core.sp").read_text(), nets=pw.SLAVE_ON_MASTERS)
    deck = pw.core_deck((1, 30), lines, blocks, 5 * NS)
    probes = [line for line in deck.splitlines() if line.startswith("wrdata")][0].split()
    for name in blocks:
        assert f"i(vam_{name})" in probes
    assert "i(vdd)" in probes and "v(xs1.fq5)" in probes and "v(xm1.cq0)" in probes
    assert deck.count("Vam_") == len(blocks)


# ---------------------------------------------------------------- mean power over whole cycles

PERIOD = 2 * NS
BASE = 1e-4              # steady current, A
PEAK = 3e-3              # each pulse's peak, A
WIDTH = 40 * PS          # each pulse's base; charge PEAK * WIDTH / 2 a cycle
PULSE_AT = 0.3 * NS      # pulse start within each cycle


def pulse_train(stop, first=1.0 * NS, base=BASE, peak=PEAK, at=PULSE_AT, extra=()):
    """Time points at every corner of a triangle train (one pulse a period from first + at) over a
    steady base, so the trapezoid rule is exact, with points between and the extra ones."""
    points = set(np.linspace(0, stop, 97)) | {p for p in extra if 0 <= p <= stop}
    starts = []
    while first + len(starts) * PERIOD + at + WIDTH < stop:
        starts.append(first + len(starts) * PERIOD + at)
        points |= {starts[-1], starts[-1] + WIDTH / 2, starts[-1] + WIDTH}
    t = np.array(sorted(points))
    y = np.full(len(t), base)
    for start in starts:
        y += peak * np.clip(1 - np.abs(t - start - WIDTH / 2) / (WIDTH / 2), 0, None)
    return t, y


def test_cycle_mean_known_answer_over_whole_cycles():
    t, y = pulse_train(6 * NS)
    edges = pw.cycle_edges([1 * NS, 3 * NS, 5 * NS], 1 * NS, 2)
    want = BASE + PEAK * WIDTH / 2 / PERIOD
    assert pw.cycle_mean(t, y, edges) == pytest.approx(want, rel=1e-9)
    assert pw.cycle_means(t, y, edges) == pytest.approx([want, want], rel=1e-9)


def test_cycle_mean_window_off_the_samples_interpolates_at_its_ends():
    t, y = pulse_train(6 * NS)
    edges = np.array([1.0 * NS, 3.0 * NS]) + 0.77 * NS
    want = BASE + PEAK * WIDTH / 2 / PERIOD
    assert pw.cycle_mean(t, y, edges) == pytest.approx(want, rel=1e-9)


def test_cycle_mean_over_half_a_cycle_is_not_the_cycle_mean():
    t, y = pulse_train(6 * NS)
    half = pw.cycle_mean(t, y, [1 * NS, 2 * NS])
    assert half == pytest.approx(BASE + PEAK * WIDTH / 2 / (PERIOD / 2), rel=1e-9)


def test_cycle_mean_refuses_a_window_outside_the_run_or_out_of_order():
    t, y = pulse_train(4 * NS)
    with pytest.raises(MeasureError):
        pw.cycle_mean(t, y, [1 * NS, 5 * NS])
    with pytest.raises(MeasureError):
        pw.cycle_mean(t, y, [3 * NS, 1 * NS])
    with pytest.raises(MeasureError):
        pw.cycle_mean(t, y, [1 * NS])
    with pytest.raises(MeasureError):
        pw.cycle_mean(t, np.where(t > 2 * NS, np.nan, y), [1 * NS, 3 * NS])


def test_cycle_edges_takes_whole_cycles_from_the_first_rise_at_or_after_the_start():
    rises = np.array([0.5, 1.0, 3.0, 5.0, 7.0]) * NS
    assert pw.cycle_edges(rises, 0.9 * NS, 2) == pytest.approx(np.array([1.0, 3.0, 5.0]) * NS)
    assert pw.cycle_edges(rises, 1.0 * NS, 1) == pytest.approx(np.array([1.0, 3.0]) * NS)
    with pytest.raises(MeasureError):
        pw.cycle_edges(rises, 4 * NS, 2)
    with pytest.raises(MeasureError):
        pw.cycle_edges(rises[::-1], 0, 2)
    with pytest.raises(MeasureError):
        pw.cycle_edges(rises, 0, 0)


def test_check_periods_finds_a_cycle_of_the_wrong_length():
    pw.check_periods(np.array([1.0, 3.0, 5.01]) * NS, PERIOD)
    with pytest.raises(MeasureError, match="cycle 2"):
        pw.check_periods(np.array([1.0, 3.0, 5.2]) * NS, PERIOD)
    with pytest.raises(MeasureError, match="cycle 1"):
        pw.check_periods(np.array([1.0, 2.0, 4.0]) * NS, PERIOD)


def test_check_sum_accepts_blocks_that_add_up_and_refuses_others():
    assert pw.check_sum(1.0e-3, {"a": 0.4e-3, "b": 0.6e-3}) == pytest.approx(0, abs=1e-12)
    with pytest.raises(MeasureError):
        pw.check_sum(1.0e-3, {"a": 0.4e-3, "b": 0.61e-3})
    with pytest.raises(MeasureError):
        pw.check_sum(1.0e-3, {"a": 0.4e-3})
    with pytest.raises(MeasureError):
        pw.check_sum(-1.0e-3, {"a": -0.4e-3, "b": -0.6e-3})
    with pytest.raises(MeasureError):
        pw.check_sum(1.0e-3, {})


# ---------------------------------------------------------------- a whole core run, made up

CODE = (1, 30)
BLOCKS = {"xa": "lq_seg", "xb": "lq_obuf"}


WINDOW_START = (1 + 2 * pw.FLUSH) * NS     # the made-up run's first rise after the flush
RUN_STOP = (2 + 2 * (pw.FLUSH + pw.CYCLES)) * NS
START_EXTRA = 5e-4                         # the start's own current in xa over the flush, A


def write_core_run(path, supply_sign=-1, header_style="i", stored_code=CODE, stop=RUN_STOP,
                   start_extra=START_EXTRA, code_until=None, early_rise=False):
    """A wrdata file as the core deck writes it: ck_div rising at 1, 3, 5 ns and on, block xa
    drawing the pulse train and start_extra more up to WINDOW_START, block xb a steady 2e-4 A,
    the supply the sum (negative, as ngspice gives a source's current), every segment latch
    holding stored_code (from code_until on, its fine part plus one)."""
    ramp = 10 * PS
    toggles = [k * NS for k in range(1, int(stop / NS) + 1) if k * NS + ramp < stop]
    if early_rise:
        toggles = [0.2 * NS, 0.5 * NS] + toggles
    corners = [x + d for x in toggles for d in (-ramp / 2, ramp / 2)] + [WINDOW_START - 1e-3 * PS, WINDOW_START]
    if code_until is not None:
        corners += [code_until - ramp / 2, code_until + ramp / 2]
    t, ia = pulse_train(stop, extra=corners)
    ia = ia + np.where(t < WINDOW_START, start_extra, 0.0)
    ib = np.full(len(t), 2e-4)
    columns = {"v(ck_div)": synth.wave(t, toggles, 0.0, VDD, ramp), "i(vdd)": supply_sign * (ia + ib),
               "i(vam_xa)": ia, "i(vam_xb)": ib}
    word = (codestep.thermometer(stored_code[0]), stored_code[1])
    later = (word[0], (word[1] + 1) % 64)
    for name in pw.STORED:
        bit = name.split(".")[1]
        k, shift = (0 if bit.startswith("cq") else 1), int(bit[2:])
        before, after = (word[k] >> shift) & 1, (later[k] >> shift) & 1
        if code_until is None or before == after:
            columns[f"v({name})"] = np.full(len(t), before * VDD)
        else:
            columns[f"v({name})"] = synth.wave(t, [code_until], before * VDD, VDD, ramp)
    if header_style == "branch":
        columns = {(f"{k[2:-1]}#branch" if k.startswith("i(") else k): v for k, v in columns.items()}
    rows = np.column_stack([t] + list(columns.values()))
    text = "time " + " ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows) + "\n"
    path.write_text(text)


@pytest.mark.parametrize("style", ["i", "branch"])
def test_analyse_core_known_powers(tmp_path, style):
    path = tmp_path / "core.txt"
    write_core_run(path, header_style=style)
    total, parts, cycles, edges = pw.analyse_core(path, BLOCKS, CODE, VDD)
    want_a = VDD * (BASE + PEAK * WIDTH / 2 / PERIOD)
    want_b = VDD * 2e-4
    assert parts["xa"] == pytest.approx(want_a, rel=1e-4)
    assert parts["xb"] == pytest.approx(want_b, rel=1e-4)
    assert total == pytest.approx(want_a + want_b, rel=1e-4)
    start = VDD * START_EXTRA
    assert cycles == pytest.approx([want_a + want_b + start] * pw.FLUSH + [want_a + want_b] * pw.CYCLES, rel=1e-4)
    assert len(edges) == pw.CYCLES + 1
    assert edges[0] == pytest.approx(WINDOW_START, abs=1 * PS)
    assert edges[-1] == pytest.approx(WINDOW_START + 2 * pw.CYCLES * NS, abs=1 * PS)
    assert pw.check_sum(total, parts) == pytest.approx(0, abs=1e-6)


def test_analyse_core_leaves_out_the_flush_cycles(tmp_path):
    """Three cycles of the start's extra current are flushed: the mean is the steady one, far
    from the mean over the first cycles, which would carry VDD * START_EXTRA more."""
    path = tmp_path / "core.txt"
    write_core_run(path, start_extra=0.0)
    steady = pw.analyse_core(path, BLOCKS, CODE, VDD, metered=False)[0]
    write_core_run(path)
    total, _, cycles, _ = pw.analyse_core(path, BLOCKS, CODE, VDD, metered=False)
    assert total == pytest.approx(steady, rel=1e-6)
    assert np.mean(cycles[:pw.CYCLES]) == pytest.approx(steady + VDD * START_EXTRA, rel=1e-4)
    assert np.mean(cycles[:pw.CYCLES]) > 1.5 * steady


@pytest.mark.parametrize("until", [WINDOW_START - 0.5 * NS, RUN_STOP - 1.5 * NS])
def test_analyse_core_refuses_latches_that_leave_the_code_before_the_window_ends(tmp_path, until):
    path = tmp_path / "core.txt"
    write_core_run(path, code_until=until)
    with pytest.raises(MeasureError, match="left the code"):
        pw.analyse_core(path, BLOCKS, CODE, VDD)


def test_analyse_core_supply_of_the_wrong_sign_fails_the_sum(tmp_path):
    path = tmp_path / "core.txt"
    write_core_run(path, supply_sign=+1)
    total, parts, _, _ = pw.analyse_core(path, BLOCKS, CODE, VDD)
    assert total < 0
    with pytest.raises(MeasureError):
        pw.check_sum(total, parts)


def test_analyse_core_refuses_latches_that_do_not_hold_the_code(tmp_path):
    path = tmp_path / "core.txt"
    write_core_run(path, stored_code=(1, 31))
    with pytest.raises(MeasureError, match="holding"):
        pw.analyse_core(path, BLOCKS, CODE, VDD)


def test_analyse_core_refuses_a_run_too_short_for_the_cycles(tmp_path):
    path = tmp_path / "core.txt"
    write_core_run(path, stop=(1 + 2 * (pw.FLUSH + pw.CYCLES) - 0.5) * NS)
    with pytest.raises(MeasureError):
        pw.analyse_core(path, BLOCKS, CODE, VDD)


def test_analyse_core_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        pw.analyse_core(tmp_path / "none.txt", BLOCKS, CODE, VDD)
    path = tmp_path / "core.txt"
    write_core_run(path)
    with pytest.raises(MeasureError):
        pw.analyse_core(path, {**BLOCKS, "xc": "lq_tdc"}, CODE, VDD)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        pw.analyse_core(path, BLOCKS, CODE, VDD)


# ---------------------------------------------------------------- OpenSTA

def test_power_report_of_an_opensta_run():
    """tests/cases/power_sta_report.txt: OpenSTA's report_power of the power bench's logic at tt
    with the RTL run's VCD, which annotated the 91 port bits alone."""
    report = pw.parse_power_report((CASES / "power_sta_report.txt").read_text())
    total = report["total"]
    assert total == pytest.approx((1.226393e-04, 4.145967e-05, 5.621364e-07, 1.646611e-04))
    assert report["clock"][1] == pytest.approx(2.844333e-05)
    assert report["macro"] == (0.0, 0.0, 0.0, 0.0)
    assert total[3] == pytest.approx(sum(v[3] for k, v in report.items() if k != "total"), rel=1e-4)
    assert total[3] == pytest.approx(sum(total[:3]), rel=1e-4)
    assert {"sequential", "combinational", "clock"} <= set(report)


MADE_UP_TABLE = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.000000e-05 1.000000e-05 1.000000e-07 3.010000e-05  30.1%
Combinational          6.000000e-05 1.000000e-05 0.000000e+00 7.000000e-05  69.9%
----------------------------------------------------------------
Total                  8.000000e-05 2.000000e-05 1.000000e-07 1.001000e-04 100.0%
"""


def test_power_report_reads_a_made_up_table_in_watts():
    text = MADE_UP_TABLE + "                          79.9%      20.0%       0.1%\n"
    report = pw.parse_power_report(text)
    assert report["total"] == pytest.approx((8e-5, 2e-5, 1e-7, 1.001e-4))
    assert report["sequential"][3] == pytest.approx(3.01e-5)
    assert report["combinational"] == pytest.approx((6e-5, 1e-5, 0, 7e-5))


@pytest.mark.parametrize("change", [
    ("(Watts)", "(mW)"),
    ("Total                  8.000000e-05", "Sum                    8.000000e-05"),
    ("1.000000e-05 1.000000e-07 3.010000e-05", "1.00000x-05 1.000000e-07 3.010000e-05"),
    ("3.010000e-05  30.1%", "3.010000e-04  30.1%"),
    ("1.001000e-04 100.0%", "2.002000e-04 100.0%"),
    ("6.000000e-05 1.000000e-05 0.000000e+00 7.000000e-05", "6.000000e-05 -1.000000e-05 2.000000e-05 7.000000e-05"),
    ("Group                  Internal", "Groups                 Internal"),
])
def test_power_report_refuses_a_garbled_table(change):
    text = MADE_UP_TABLE
    assert change[0] in text
    with pytest.raises(MeasureError):
        pw.parse_power_report(text.replace(change[0], change[1]))


def test_power_report_refuses_an_empty_or_missing_report():
    with pytest.raises(MeasureError):
        pw.parse_power_report("")
    with pytest.raises(MeasureError):
        pw.parse_power_report("Annotated 12 pin activities.\n")


STA_LOG = "Warning 1212: some liberty note\nAnnotated 57 pin activities.\n{report}\npower_report_done\n"


def test_sta_log_gives_the_annotated_pins():
    assert pw.check_sta_log(STA_LOG.format(report="...")) == 57


@pytest.mark.parametrize("text", [
    "",
    STA_LOG.format(report="Warning: read_vcd: clock ck_div vcd period 4.000 differs from SDC clock period 2.000"),
    STA_LOG.format(report="Warning: clock hclk pin hclk has no vcd transitions."),
    STA_LOG.format(report="Warning 1452: clock ck_div vcd period 4.000 differs from SDC clock period 2.000"),
    STA_LOG.format(report="Error 805: tracking.vcd line 12, invalid time x"),
    STA_LOG.format(report="Error: power_sta.tcl, 20 unknown command"),
    STA_LOG.replace("Annotated 57", "Annotated 0"),
    STA_LOG.replace("Annotated 57 pin activities.\n", ""),
    STA_LOG.replace("power_report_done\n", ""),
])
def test_sta_log_refuses_errors_clock_mismatch_and_a_cut_log(text):
    with pytest.raises(MeasureError):
        pw.check_sta_log(text)


def test_liberty_files_of_a_kit_that_is_not_here(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(pw.BenchError):
        pw.liberty_files("tt", tmp_path)


# ---------------------------------------------------------------- pins at OpenSTA's own activity

def default_section(origins, rows, announced=None):
    """The power bench's section of an OpenSTA log: origin counts, then the listed cells' powers."""
    lines = [f"activity_origin {o} {n}" for o, n in origins.items()]
    lines.append(f"default_activity_cells {len(rows) if announced is None else announced}")
    if rows:
        entries = [f'{{\n  "name": "{name}",\n  "internal": {a:.6e},\n  "switching": {b:.6e},\n'
                   f'  "leakage": {c:.6e},\n  "total": {a + b + c:.6e}\n}}' for name, a, b, c in rows]
        lines.append("[\n" + "\n,\n".join(entries) + "\n]")
    lines.append("default_activity_done")
    return "\n".join(lines) + "\n"


DEFAULT_ORIGINS = {"vcd": 10, "clock": 2, "propagated": 3, "input": 1}
DEFAULT_ROWS = [("_12_", 6e-6, 3e-6, 1e-6), ("_40_", 2e-5, 1e-5, 0.0)]


def test_default_activity_known_answer():
    text = STA_LOG.format(report=MADE_UP_TABLE + default_section(DEFAULT_ORIGINS, DEFAULT_ROWS))
    origins, cells, power = pw.parse_default_activity(text, 1.001e-4)
    assert origins == DEFAULT_ORIGINS
    assert cells == 2
    assert power == pytest.approx(4e-5, rel=1e-6)
    assert pw.check_sta_log(text) == 57


def test_default_activity_of_every_pin_from_the_run():
    origins, cells, power = pw.parse_default_activity(default_section({"vcd": 14163, "clock": 322}, []), 2e-4)
    assert (origins, cells, power) == ({"vcd": 14163, "clock": 322}, 0, 0.0)


def test_default_activity_of_an_opensta_run():
    """tests/cases/power_sta_gates.txt: OpenSTA's log of the power bench's logic at tt with the
    netlist's own VCD, its liberty warnings (1212) left out."""
    text = (CASES / "power_sta_gates.txt").read_text()
    report = pw.parse_power_report(text)
    origins, cells, power = pw.parse_default_activity(text, report["total"][3])
    assert pw.check_sta_log(text) == 14576
    assert origins == {"vcd": 14163, "clock": 322} and cells == 0 and power == 0.0


@pytest.mark.parametrize("text", [
    "",
    default_section(DEFAULT_ORIGINS, DEFAULT_ROWS).replace("default_activity_done\n", ""),
    default_section(DEFAULT_ORIGINS, DEFAULT_ROWS) * 2,
    default_section(DEFAULT_ORIGINS, DEFAULT_ROWS, announced=3),
    default_section(DEFAULT_ORIGINS, DEFAULT_ROWS[:1], announced=2),
    default_section(DEFAULT_ORIGINS, []),
    default_section({"vcd": 10, "clock": 2}, DEFAULT_ROWS),
    default_section({}, DEFAULT_ROWS),
    default_section(DEFAULT_ORIGINS, DEFAULT_ROWS).replace("activity_origin input 1", "activity_origin input one"),
    default_section(DEFAULT_ORIGINS, DEFAULT_ROWS).replace('"total": 1.000000e-05', '"total": 2.000000e-05'),
    default_section(DEFAULT_ORIGINS, DEFAULT_ROWS).replace('"leakage": 1.000000e-06', '"leakage": -1.000000e-06'),
    default_section(DEFAULT_ORIGINS, DEFAULT_ROWS).replace('"switching": 3.000000e-06,', ''),
    default_section(DEFAULT_ORIGINS, DEFAULT_ROWS).replace("\n,\n", "\n"),
    default_section(DEFAULT_ORIGINS, [("_12_", 6e-5, 3e-5, 1e-5), ("_40_", 2e-5, 1e-5, 0.0)]),
])
def test_default_activity_refuses_a_missing_or_garbled_section(text):
    with pytest.raises(MeasureError):
        pw.parse_default_activity(text, 1.001e-4)


# ---------------------------------------------------------------- the tracking run

def tracking_rows(lock_at_ps, end_ps=180_000, drop_at_ps=None):
    """Rows as the closure writes them, [t, c, f, tdc_en, oe, lock, cal_fail] one a ck_div cycle
    of 2 ns, with oe and lock high from lock_at_ps (low again from drop_at_ps) and the fine code
    alternating 30, 31 every other cycle."""
    rows = []
    for k, t in enumerate(range(2_000, end_ps + 1, 2_000)):
        on = int(t >= lock_at_ps and (drop_at_ps is None or t < drop_at_ps))
        rows.append([t, 3, 30 + (k // 2) % 2, 0, on, on, 0])
    return rows


def test_locked_window_known_answer():
    rise, cycles, changes = pw.locked_window({"rows": tracking_rows(50_000)})
    assert rise == 48_000
    assert cycles == 51
    assert changes == 25


@pytest.mark.parametrize("rows", [tracking_rows(80_000), tracking_rows(50_000, drop_at_ps=180_000),
                                  tracking_rows(200_000)])
def test_locked_window_refuses_a_run_not_locked_over_the_window(rows):
    with pytest.raises(pw.BenchError):
        pw.locked_window({"rows": rows})


def test_same_run_of_the_netlist_and_the_rtl():
    rows = tracking_rows(50_000)
    changes = [[t, 3, r[2]] for t, r in zip(range(1_000, 180_000, 2_000), rows)]
    rtl = {"rows": rows, "bus_changes": changes}
    pw.check_same_run({"rows": [list(r) for r in rows], "bus_changes": [list(c) for c in changes]}, rtl)
    late = [list(r) for r in rows]
    late[60][2] += 1
    with pytest.raises(pw.BenchError, match="rows entry 60"):
        pw.check_same_run({"rows": late, "bus_changes": changes}, rtl)
    with pytest.raises(pw.BenchError, match="bus_changes entry 89"):
        pw.check_same_run({"rows": rows, "bus_changes": changes[:-1]}, rtl)
    with pytest.raises(pw.BenchError, match="without rows"):
        pw.check_same_run({"rows": [], "bus_changes": changes}, rtl)


def test_cell_models_of_a_kit_that_is_not_here(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(pw.BenchError):
        pw.cell_models()


def test_analyse_core_skips_a_start_rise_whose_cycle_is_short(tmp_path):
    """The uic start's own ck_div rise can hold the code already; its cycle (0.8 ns here) is
    not a whole one, so the window is the same as without it."""
    path = tmp_path / "core.txt"
    write_core_run(path)
    plain = pw.analyse_core(path, BLOCKS, CODE, VDD)
    write_core_run(path, early_rise=True)
    total, _, _, edges = pw.analyse_core(path, BLOCKS, CODE, VDD)
    assert total == pytest.approx(plain[0], rel=1e-6)
    assert edges[0] == pytest.approx(WINDOW_START, abs=1 * PS)
