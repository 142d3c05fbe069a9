"""Unit tests of benches/ripple.py's delays, peak-to-peak figures, static answer and run checks.

Whole runs are synthetic wrdata files written here, with every path's delay a known linear
function of the supply; the garbled file is tests/cases/ripple_wave_garbled.txt (made by
tests/cases/ripple_make_cases.py).
"""
from pathlib import Path

import numpy as np
import pytest

from benches import codestep
from benches import ripple
from model import measure
from model.measure import MeasureError
from tests import synth

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9
MV = 1e-3
T = ripple.PERIOD
VDD = 0.7
RAMP = 4 * PS
CODE = (1, 34)
HIGH_IN = 120 * PS         # not T/2, so falls taken for rises give other delays
HIGH_OUT = 130 * PS


def supply_deviation(t, shift, amplitude):
    t = np.asarray(t, dtype=float)
    sine = amplitude * np.sin(2 * np.pi * ripple.RIPPLE_HZ * (t - ripple.RIPPLE_START))
    return shift + np.where(t >= ripple.RIPPLE_START, sine, 0.0)


def synthetic_run(path, name, shift=0.0, amplitude=0.0, sens0=-0.2 * PS / MV, sens90=-0.3 * PS / MV,
                  drop_out0=None, extra_out90=None, code=CODE):
    """A run's wrdata file: ck_pad rises at 0.1 T + k T; out0 and out90 rise 50 and 120 ps after
    each, plus sens (s/V) times the supply's deviation at the input rise; the stored code is code.
    drop_out0 leaves out the out0 pulse of the input rise nearest it; extra_out90 adds a 10 ps
    out90 pulse there."""
    stop = ripple.window_end(name) + T
    rises = np.arange(0.1 * T, stop - T / 2, T)
    deviation = supply_deviation(rises, shift, amplitude)
    d0 = 50 * PS + sens0 * deviation
    d90 = 120 * PS + sens90 * deviation
    keep0 = np.ones(len(rises), bool)
    if drop_out0 is not None:
        keep0[int(np.argmin(np.abs(rises - drop_out0)))] = False
    waves = {"ck_pad": [x for r in rises for x in (r, r + HIGH_IN)],
             "out0": [x for r, d, k in zip(rises, d0, keep0) if k for x in (r + d, r + d + HIGH_OUT)],
             "out90": [x for r, d in zip(rises, d90) for x in (r + d, r + d + HIGH_OUT)]}
    if extra_out90 is not None:
        waves["out90"] = sorted(waves["out90"] + [extra_out90, extra_out90 + 10 * PS])
    points = {0.0, stop} | set(np.arange(0, stop, 20 * PS))
    for toggles in waves.values():
        for at in toggles:
            points |= {at - RAMP / 2, at + RAMP / 2}
    t = np.array(sorted(p for p in points if 0 <= p <= stop))
    columns = {name: synth.wave(t, toggles, 0.0, VDD, RAMP) for name, toggles in waves.items()}
    columns["vdd"] = VDD + supply_deviation(t, shift, amplitude)
    bits = codestep.code_bits(codestep.thermometer(code[0]), code[1])
    for node, bit in zip(ripple.STORED, bits):
        columns[node] = np.full(len(t), VDD * bit)
    names = ripple.PROBES
    lines = ["time " + " ".join(f"v({n})" for n in names)]
    lines += [" ".join(f"{x:.15e}" for x in row) for row in zip(t, *(columns[n] for n in names))]
    path.write_text("\n".join(lines) + "\n")
    return rises


def run_set(folder, sens0=-0.2 * PS / MV, sens90=-0.3 * PS / MV, static_scale=1.0):
    """Delays of a ripple run and both static runs, the static runs' sensitivities scaled."""
    delays = {}
    for name, (shift, amplitude) in ripple.run_plan(False).items():
        scale = 1.0 if name == "ripple" else static_scale
        synthetic_run(folder / f"{name}.txt", name, shift, amplitude, sens0 * scale, sens90 * scale)
        delays[name] = ripple.analyse(folder / f"{name}.txt", name, CODE, VDD, shift, amplitude)
    return delays


# ---------------------------------------------------------------- edge delays

def test_edge_delays_known_answer():
    ins = 10 * PS + T * np.arange(6)
    outs = ins + np.array([50, 51, 49, 50, 52, 50]) * PS
    assert np.allclose(ripple.edge_delays(ins, outs, T) / PS, [50, 51, 49, 50, 52, 50])


def test_edge_delays_take_the_output_rise_after_the_input_not_before():
    ins = 10 * PS + T * np.arange(4)
    outs = np.concatenate(([5 * PS], ins + 60 * PS))
    assert np.allclose(ripple.edge_delays(ins, outs, T) / PS, 60)


def test_edge_delays_refuse_a_missing_or_extra_output_rise():
    ins = 10 * PS + T * np.arange(6)
    outs = ins + 50 * PS
    with pytest.raises(MeasureError, match="within one period"):
        ripple.edge_delays(ins, np.delete(outs, 3), T)
    with pytest.raises(MeasureError, match="extra output"):
        ripple.edge_delays(ins, np.sort(np.append(outs, ins[2] + 150 * PS)), T)
    with pytest.raises(MeasureError, match="no output rise after"):
        ripple.edge_delays(ins, outs[:-1], T)


def test_edge_delays_refuse_garbled_input():
    ins = 10 * PS + T * np.arange(4)
    with pytest.raises(MeasureError):
        ripple.edge_delays(ins, ins + 50 * PS, 0.0)
    with pytest.raises(MeasureError):
        ripple.edge_delays(ins[:1], ins[:1] + 50 * PS, T)
    with pytest.raises(MeasureError):
        ripple.edge_delays(ins[::-1], ins + 50 * PS, T)
    with pytest.raises(MeasureError):
        ripple.edge_delays(ins, np.array([ins[0] + 50 * PS, np.nan, ins[2] + 50 * PS, ins[3] + 50 * PS]), T)


# ---------------------------------------------------------------- peak-to-peak and worst

def test_peak_to_peak_known_answer_and_garbled():
    assert ripple.peak_to_peak([1.0, -0.5, 0.25]) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        ripple.peak_to_peak([1.0])
    with pytest.raises(MeasureError):
        ripple.peak_to_peak([1.0, np.nan])


@pytest.mark.parametrize("order", [("out0", "out90", "quarter"), ("quarter", "out90", "out0")])
def test_worst_in_both_orders(order):
    values = {"out0": 1.2, "out90": 2.1, "quarter": 0.7}
    assert ripple.worst({k: values[k] for k in order}) == ("out90", 2.1)
    values = {"out0": 2.5, "out90": 2.1, "quarter": 0.7}
    assert ripple.worst({k: values[k] for k in order}) == ("out0", 2.5)
    values = {"out0": 0.5, "out90": 2.1, "quarter": 2.6}
    assert ripple.worst({k: values[k] for k in order}) == ("quarter", 2.6)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        ripple.worst({})
    with pytest.raises(MeasureError):
        ripple.worst({"out0": np.nan, "out90": 1.0})


# ---------------------------------------------------------------- static answer and agreement

def test_static_changes_known_answer_with_sign():
    plus = {"out0": np.full(4, 49.3 * PS), "out90": np.full(4, 118.95 * PS), "quarter": np.full(4, 69.65 * PS)}
    minus = {"out0": np.full(4, 50.7 * PS), "out90": np.full(4, 121.05 * PS), "quarter": np.full(4, 70.35 * PS)}
    change = ripple.static_changes(plus, minus)
    assert change["out0"] / PS == pytest.approx(-1.4)
    assert change["out90"] / PS == pytest.approx(-2.1)
    assert change["quarter"] / PS == pytest.approx(-0.7)
    assert ripple.static_changes(minus, plus)["out90"] / PS == pytest.approx(2.1)


def test_static_changes_refuse_a_missing_path_or_short_run():
    good = {"out0": np.ones(4), "out90": np.ones(4), "quarter": np.ones(4)}
    with pytest.raises(MeasureError):
        ripple.static_changes({"out0": np.ones(4), "out90": np.ones(4)}, good)
    with pytest.raises(MeasureError):
        ripple.static_changes(good, {**good, "quarter": np.ones(1)})


def test_agreement_within_the_tolerance_and_not_at_a_factor_of_two():
    static = {"out0": 1.4, "out90": 2.1, "quarter": 0.7}
    assert ripple.disagreements({"out0": 1.41, "out90": 2.09, "quarter": 0.72}, static) == {}
    failed = ripple.disagreements({"out0": 1.4, "out90": 4.2, "quarter": 0.7}, static)
    assert list(failed) == ["out90"] and failed["out90"][0] == pytest.approx(2.1)
    failed = ripple.disagreements({"out0": 0.7, "out90": 2.1, "quarter": 0.7}, static)
    assert list(failed) == ["out0"] and failed["out0"][0] == pytest.approx(-0.7)
    allowed = ripple.TOLERANCE_PS + ripple.TOLERANCE_REL * 2.1
    for sign in (1, -1):
        over = ripple.disagreements({"out0": 1.4, "out90": 2.1 + sign * 1.01 * allowed, "quarter": 0.7}, static)
        assert list(over) == ["out90"] and over["out90"][1] == pytest.approx(allowed)
        assert ripple.disagreements({"out0": 1.4, "out90": 2.1 + sign * 0.99 * allowed, "quarter": 0.7}, static) == {}


def test_settled_check_takes_every_path():
    steady = {"out0": np.array([50.0, 50.01]) * PS, "out90": np.array([120.0, 120.02]) * PS}
    ripple.check_settled(steady, "static_plus")
    for path in steady:
        drifting = {**steady, path: steady[path] + np.array([0.0, 0.2]) * PS}
        with pytest.raises(MeasureError, match=f"static_plus: {path} delays spread 0.2"):
            ripple.check_settled(drifting, "static_plus")


def test_agreement_refuses_unlike_paths():
    with pytest.raises(MeasureError):
        ripple.disagreements({"out0": 1.0}, {"out90": 1.0})


# ---------------------------------------------------------------- supply and held code

def test_supply_check_known_ripple_and_its_faults():
    t = np.linspace(ripple.RIPPLE_START, ripple.RIPPLE_START + ripple.WINDOW, 8001)
    v = VDD + supply_deviation(t, 0.0, 3.5 * MV)
    average, swing = ripple.check_supply(t, v, t[0], t[-1], VDD, 7 * MV)
    assert average == pytest.approx(VDD, abs=1e-6) and swing == pytest.approx(7 * MV, rel=1e-3)
    with pytest.raises(MeasureError, match="swings"):
        ripple.check_supply(t, VDD + supply_deviation(t, 0.0, 1.75 * MV), t[0], t[-1], VDD, 7 * MV)
    with pytest.raises(MeasureError, match="averages"):
        ripple.check_supply(t, np.full(len(t), VDD - 3.5 * MV), t[0], t[-1], VDD + 3.5 * MV, 0.0)
    with pytest.raises(MeasureError, match="no supply samples"):
        ripple.check_supply(t, v, 0.0, ripple.RIPPLE_START / 2, VDD, 7 * MV)


def test_held_code_check(tmp_path):
    synthetic_run(tmp_path / "run.txt", "static_plus", shift=3.5 * MV)
    w = measure.load_wrdata(tmp_path / "run.txt", ripple.PROBES)
    at = np.array([ripple.RIPPLE_START, ripple.window_end("static_plus")])
    ripple.check_held(w, CODE, VDD, at)
    with pytest.raises(MeasureError, match="fq0"):
        ripple.check_held(w, (1, 35), VDD, at)
    with pytest.raises(MeasureError, match="cq1"):
        ripple.check_held(w, (2, 34), VDD, at)
    w["xs1.fq3"] = np.full(len(w["time"]), VDD / 2)
    with pytest.raises(MeasureError, match="forbidden band"):
        ripple.check_held(w, CODE, VDD, at)


# ---------------------------------------------------------------- whole runs

def test_run_known_answer(tmp_path):
    rises = synthetic_run(tmp_path / "ripple.txt", "ripple", amplitude=3.5 * MV)
    delays = ripple.analyse(tmp_path / "ripple.txt", "ripple", CODE, VDD, 0.0, 3.5 * MV)
    window = (rises >= ripple.RIPPLE_START) & (rises < ripple.window_end("ripple"))
    assert len(delays["out0"]) == window.sum() == 72
    assert np.mean(delays["out0"]) / PS == pytest.approx(50, abs=0.01)
    assert np.mean(delays["quarter"]) / PS == pytest.approx(70, abs=0.01)
    assert ripple.peak_to_peak(delays["out0"]) / PS == pytest.approx(1.4, rel=2e-3)
    assert ripple.peak_to_peak(delays["out90"]) / PS == pytest.approx(2.1, rel=2e-3)
    assert ripple.peak_to_peak(delays["quarter"]) / PS == pytest.approx(0.7, rel=2e-3)
    # a higher supply shortens both paths here: the least delay sits at the ripple's crest
    crest = ripple.RIPPLE_START + 0.25 / ripple.RIPPLE_HZ
    at = rises[window][int(np.argmin(delays["out90"]))]
    assert abs(at - crest) < T


def test_run_measures_one_whole_ripple_period():
    assert ripple.WINDOW * ripple.RIPPLE_HZ >= 1
    assert ripple.window_end("ripple") - ripple.RIPPLE_START == pytest.approx(20 * NS)
    plan = ripple.run_plan(False)
    assert plan["ripple"] == (0.0, pytest.approx(3.5 * MV))
    assert plan["static_plus"] == (pytest.approx(3.5 * MV), 0.0)
    assert plan["static_minus"] == (pytest.approx(-3.5 * MV), 0.0)
    assert ripple.run_plan(True) == {"floor": (0.0, 0.0)}


def test_run_with_a_missing_output_pulse_or_a_runt_fails(tmp_path):
    synthetic_run(tmp_path / "a.txt", "ripple", amplitude=3.5 * MV, drop_out0=10 * NS)
    with pytest.raises(MeasureError):
        ripple.analyse(tmp_path / "a.txt", "ripple", CODE, VDD, 0.0, 3.5 * MV)
    synthetic_run(tmp_path / "b.txt", "ripple", amplitude=3.5 * MV, extra_out90=10.05 * NS)
    with pytest.raises(MeasureError, match="extra output"):
        ripple.analyse(tmp_path / "b.txt", "ripple", CODE, VDD, 0.0, 3.5 * MV)


def test_run_with_the_wrong_supply_or_code_fails(tmp_path):
    synthetic_run(tmp_path / "run.txt", "ripple", amplitude=3.5 * MV)
    with pytest.raises(MeasureError, match="swings"):
        ripple.analyse(tmp_path / "run.txt", "ripple", CODE, VDD, 0.0, 7 * MV)
    with pytest.raises(MeasureError):
        ripple.analyse(tmp_path / "run.txt", "ripple", (1, 33), VDD, 0.0, 3.5 * MV)
    synthetic_run(tmp_path / "minus.txt", "static_minus", shift=-3.5 * MV)
    with pytest.raises(MeasureError, match="averages"):
        ripple.analyse(tmp_path / "minus.txt", "static_minus", CODE, VDD, 3.5 * MV, 0.0)


def test_run_missing_garbled_or_short_of_a_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        ripple.analyse(tmp_path / "none.txt", "ripple", CODE, VDD, 0.0, 3.5 * MV)
    with pytest.raises(MeasureError):
        ripple.analyse(CASES / "ripple_wave_garbled.txt", "ripple", CODE, VDD, 0.0, 3.5 * MV)
    synthetic_run(tmp_path / "run.txt", "ripple", amplitude=3.5 * MV)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(" ".join(line.split()[:4] + line.split()[5:]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="vdd"):
        ripple.analyse(tmp_path / "cut.txt", "ripple", CODE, VDD, 0.0, 3.5 * MV)


def test_run_that_ends_before_the_window_fails(tmp_path):
    synthetic_run(tmp_path / "run.txt", "static_plus", shift=3.5 * MV)
    with pytest.raises(MeasureError):
        ripple.analyse(tmp_path / "run.txt", "ripple", CODE, VDD, 3.5 * MV, 0.0)


# ---------------------------------------------------------------- report

def figures(text):
    return {k: float(v) for k, v in (line.split(" = ") for line in text.splitlines())}


def test_report_known_answer(tmp_path, capsys):
    delays = run_set(tmp_path)
    ripple.report(delays, CODE, {(1, 0): 56 * PS}, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_ps"] == printed["jitter_pp_out90_ps"] == pytest.approx(2.1, rel=2e-3)
    assert printed["jitter_pp_out0_ps"] == pytest.approx(1.4, rel=2e-3)
    assert printed["jitter_pp_quarter_ps"] == pytest.approx(0.7, rel=3e-3)
    assert printed["ripple_static_pp_ps"] == pytest.approx(2.1, abs=1e-3)
    assert printed["ripple_static_pp_out0_ps"] == pytest.approx(1.4, abs=1e-3)
    assert printed["sensitivity_out90_ps_per_mv"] == pytest.approx(-0.3, abs=1e-4)
    assert printed["quarter_ps"] == pytest.approx(70, abs=0.01)
    assert printed["delay_out0_ps"] == pytest.approx(50, abs=0.01)
    assert printed["edges"] == 72
    assert (printed["lock_coarse"], printed["lock_fine"]) == CODE
    assert "bench_cpu_minutes" in printed and "floor_pp_ps" not in printed


def test_report_worst_path_in_both_orders(tmp_path, capsys):
    ripple.report(run_set(tmp_path, sens0=-0.4 * PS / MV, sens90=-0.3 * PS / MV), CODE, {}, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_ps"] == printed["jitter_pp_out0_ps"] == pytest.approx(2.8, rel=2e-3)
    assert printed["ripple_static_pp_ps"] == pytest.approx(2.8, abs=1e-3)
    ripple.report(run_set(tmp_path, sens0=0.1 * PS / MV, sens90=-0.2 * PS / MV), CODE, {}, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_ps"] == printed["jitter_pp_quarter_ps"] == pytest.approx(2.1, rel=3e-3)
    assert printed["sensitivity_out0_ps_per_mv"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_report_fails_when_transient_and_static_disagree(tmp_path, capsys, scale):
    with pytest.raises(ripple.BenchError, match="disagree"):
        ripple.report(run_set(tmp_path, static_scale=scale), CODE, {}, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_ps"] == pytest.approx(2.1, rel=2e-3)
    assert printed["ripple_static_pp_ps"] == pytest.approx(2.1 * scale, abs=1e-3)


def test_report_of_the_floor_run(tmp_path, capsys):
    synthetic_run(tmp_path / "floor.txt", "floor")
    delays = {"floor": ripple.analyse(tmp_path / "floor.txt", "floor", CODE, VDD, 0.0, 0.0)}
    ripple.report(delays, CODE, {}, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["floor_pp_ps"] == pytest.approx(0.0, abs=1e-4)
    assert "jitter_pp_ps" not in printed and "ripple_static_pp_ps" not in printed


# ---------------------------------------------------------------- lock code and deck

def sweep_file(path, fin, delay, codes=ripple.SWEEP_CODES):
    """A sweep's ck_s and s1 at fin: the code steps through codes every SWEEP_PERIODS periods
    and s1 follows ck_s by delay(c, f) (s)."""
    per = 1 / fin
    hold = codestep.SWEEP_PERIODS * per
    stop = len(codes) * hold
    edges = np.arange(30 * PS, stop - per, per / 2)
    ck_s = list(edges)
    s1 = [e + delay(*codes[min(int(e // hold), len(codes) - 1)]) for e in edges]
    points = {0.0, stop} | {p for e in ck_s + s1 for p in (e - RAMP / 2, e + RAMP / 2)}
    t = np.array(sorted(p for p in points if 0 <= p <= stop))
    rows = zip(t, synth.wave(t, ck_s, 0.0, VDD, RAMP), synth.wave(t, s1, 0.0, VDD, RAMP))
    path.write_text("time v(ck_s) v(s1)\n" + "\n".join(f"{a:.15e} {b:.6e} {c:.6e}" for a, b, c in rows) + "\n")


def test_lock_code_at_3g6(tmp_path):
    # quarter 69.44 ps: C1 spans 56 to 81.2 ps, f = 63 * 13.44 / 25.2 = 33.6 -> 34
    sweep_file(tmp_path / "sweep.txt", ripple.FIN, lambda c, f: (40 + 16 * c + 0.4 * f) * PS)
    lock, table = codestep.pick_lock_code(tmp_path / "sweep.txt", VDD, ripple.FIN, ripple.LOCK_FINE,
                                          ripple.SWEEP_CODES)
    assert lock == (1, 34)
    assert sorted(table) == sorted(ripple.SWEEP_CODES)
    assert table[(2, 63)] / PS == pytest.approx(97.2, abs=0.01)
    ripple.check_span(table, ripple.FIN)


def test_lock_code_uses_the_whole_fine_range(tmp_path):
    # quarter 69.44 ps: C0 from 68 ps wants f = 4, which the code-step bench's range clamps to 16
    sweep_file(tmp_path / "sweep.txt", ripple.FIN, lambda c, f: (68 + 10 * c + 0.4 * f) * PS)
    lock, _ = codestep.pick_lock_code(tmp_path / "sweep.txt", VDD, ripple.FIN, ripple.LOCK_FINE,
                                      ripple.SWEEP_CODES)
    assert lock == (0, 4)
    assert codestep.pick_lock_code(tmp_path / "sweep.txt", VDD, ripple.FIN, codes=ripple.SWEEP_CODES)[0] == (0, 16)


@pytest.mark.parametrize("base", [20, 75])
def test_lock_code_outside_the_swept_delays_fails(base):
    # delays from base to base + 18.3 ps: a quarter of 69.44 ps lies above them all, or below
    table = {(c, f): (base + 4 * c + 0.1 * f) * PS for c, f in ripple.SWEEP_CODES}
    with pytest.raises(MeasureError, match="outside the swept delays"):
        ripple.check_span(table, ripple.FIN)
    with pytest.raises(MeasureError):
        ripple.check_span({}, ripple.FIN)


def test_deck_holds_the_code_and_sets_the_supply():
    deck = ripple.ripple_deck("ripple", (2, 37), 0.0, 3.5 * MV)
    lines = deck.splitlines()
    on_supply = sorted(line.split()[1] for line in lines if line.startswith("V") and line.split()[2:] == ["vdd", "0"])
    assert on_supply == sorted(["c0", "c1", "f0", "f2", "f5", "oe"])
    assert f"Vdd vdd 0 sin({{vdd+0}} 0.0035 5e+07 {ripple.RIPPLE_START:.6e} 0 0)" in lines
    assert f".tran 1p {ripple.window_end('ripple') + T:.6e} 0 2.5p uic" in lines
    assert "wrdata ripple.txt" in deck and "v(xs1.fq5)" in deck
    minus = ripple.ripple_deck("static_minus", (2, 37), -3.5 * MV, 0.0)
    assert f"Vdd vdd 0 sin({{vdd-0.0035}} 0 5e+07 {ripple.RIPPLE_START:.6e} 0 0)" in minus.splitlines()
    assert " m=" not in deck
