"""Unit tests of benches/ripple.py's delays, divider phases, peak-to-peak figures, quasi-static
answer and run checks.

Whole runs are synthetic wrdata files written here: every series' delay is a known linear
function of the supply plus a known pattern over the divider phases, which ld's falls mark; the
garbled file is tests/cases/ripple_wave_garbled.txt (made by tests/cases/ripple_make_cases.py).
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
LD_FIRST = 3.8 * T         # the first ld fall; later ones follow every 8 periods
BASE = {"out0_rise": 50, "out0_fall": 52, "out90_rise": 120, "out90_fall": 117}
SENS = {"out0_rise": -0.2, "out0_fall": -0.15, "out90_rise": -0.3, "out90_fall": -0.25}
# out90's rise is 0.4 ps longer at divider phases 4 to 7 (ps)
PATTERN = {"out90_rise": np.array([0, 0, 0, 0, 0.4, 0.4, 0.4, 0.4])}
# known peak-to-peak of each series over the ripple period: out90's rise takes the pattern's
# 0.4 ps, as the edge nearest the supply's trough has phase 6 and the one nearest its crest phase 2
KNOWN_PP = {"out0_rise": 1.4, "out0_fall": 1.05, "out90_rise": 2.5, "out90_fall": 1.75,
            "quarter_rise": 1.1, "quarter_fall": 0.7}


def supply_deviation(t, windows):
    """The supply's deviation from vdd that ripple.supply_source sets for windows."""
    t = np.asarray(t, dtype=float)
    if len(windows) == 1:
        _, start, _, shift, amplitude = windows[0]
        sine = amplitude * np.sin(2 * np.pi * ripple.RIPPLE_HZ * (t - start))
        return shift + np.where(t >= start, sine, 0.0)
    deviation = np.full(len(t), windows[0][3])
    for before, after in zip(windows[:-1], windows[1:]):
        at = before[2] + T
        share = np.clip((t - at) / ripple.STEP_RAMP, 0, 1)
        deviation = np.where(t >= at, before[3] + (after[3] - before[3]) * share, deviation)
    return deviation


def phase_of(times):
    return (np.floor((np.asarray(times) - LD_FIRST) / T).astype(int)) % 8


def synthetic_run(path, windows, sens=None, pattern=None, drop_out0=None, extra_out90=None,
                  code=CODE, ld_stop=None):
    """A run's wrdata file over windows (ripple.run_plan's): ck_pad rises at 0.1 T + k T and
    falls HIGH_IN later; each output edge follows its input edge by BASE plus sens (ps/mV) times
    the supply's deviation at the input edge plus pattern (ps) at the edge's divider phase; ld
    falls at LD_FIRST and every 8 periods (none after ld_stop) and is high 4 periods; the stored
    code is code. drop_out0 leaves out the out0 pulse of the input rise nearest it; extra_out90
    adds a 10 ps out90 pulse there."""
    sens = SENS if sens is None else sens
    pattern = PATTERN if pattern is None else pattern
    stop = windows[-1][2] + T
    rises = np.arange(0.1 * T, stop - T / 2, T)
    falls = rises + HIGH_IN

    def delay(series, ins):
        extra = pattern.get(series, np.zeros(8))[phase_of(ins)]
        return (BASE[series] + sens[series] * supply_deviation(ins, windows) / MV + extra) * PS

    keep0 = np.ones(len(rises), bool)
    if drop_out0 is not None:
        keep0[int(np.argmin(np.abs(rises - drop_out0)))] = False
    waves = {"ck_pad": [x for r, f in zip(rises, falls) for x in (r, f)]}
    for out in ("out0", "out90"):
        up, down = rises + delay(f"{out}_rise", rises), falls + delay(f"{out}_fall", falls)
        keep = keep0 if out == "out0" else np.ones(len(rises), bool)
        waves[out] = [x for a, b, k in zip(up, down, keep) if k for x in (a, b)]
    if extra_out90 is not None:
        waves["out90"] = sorted(waves["out90"] + [extra_out90, extra_out90 + 10 * PS])
    ld_falls = np.arange(LD_FIRST, stop, 8 * T)
    if ld_stop is not None:
        ld_falls = ld_falls[ld_falls < ld_stop]
    waves["ld"] = [x for f in ld_falls for x in (f, f + 4 * T) if x < stop]
    points = {0.0, stop} | set(np.arange(0, stop, 20 * PS))
    for toggles in waves.values():
        for at in toggles:
            points |= {at - RAMP / 2, at + RAMP / 2}
    t = np.array(sorted(p for p in points if 0 <= p <= stop))
    columns = {name: synth.wave(t, toggles, VDD if name == "ld" else 0.0, VDD, RAMP) for name, toggles in waves.items()}
    columns["vdd"] = VDD + supply_deviation(t, windows)
    bits = codestep.code_bits(codestep.thermometer(code[0]), code[1])
    for node, bit in zip(ripple.STORED, bits):
        columns[node] = np.full(len(t), VDD * bit)
    names = ripple.PROBES
    lines = ["time " + " ".join(f"v({n})" for n in names)]
    lines += [" ".join(f"{x:.15e}" for x in row) for row in zip(t, *(columns[n] for n in names))]
    path.write_text("\n".join(lines) + "\n")
    return rises


def run_set(folder, sens=None, pattern=None, static_sens=None, static_pattern=None):
    """The timed windows of a ripple run and of the static run, the latter with its own
    sensitivities and pattern if given."""
    timed = {}
    for name, windows in ripple.run_plan(False).items():
        if name == "static":
            synthetic_run(folder / f"{name}.txt", windows, static_sens or sens,
                          pattern if static_pattern is None else static_pattern)
        else:
            synthetic_run(folder / f"{name}.txt", windows, sens, pattern)
        timed.update(ripple.analyse(folder / f"{name}.txt", windows, CODE, VDD))
    return timed


def scaled(factor):
    return {series: s * factor for series, s in SENS.items()}


RIPPLE = ripple.run_plan(False)["ripple"]
STATIC = ripple.run_plan(False)["static"]


# ---------------------------------------------------------------- edge delays

def test_edge_delays_known_answer():
    ins = 10 * PS + T * np.arange(6)
    outs = ins + np.array([50, 51, 49, 50, 52, 50]) * PS
    assert np.allclose(ripple.edge_delays(ins, outs, T) / PS, [50, 51, 49, 50, 52, 50])


def test_edge_delays_take_the_output_edge_after_the_input_not_before():
    ins = 10 * PS + T * np.arange(4)
    outs = np.concatenate(([5 * PS], ins + 60 * PS))
    assert np.allclose(ripple.edge_delays(ins, outs, T) / PS, 60)


def test_edge_delays_refuse_a_missing_or_extra_output_edge():
    ins = 10 * PS + T * np.arange(6)
    outs = ins + 50 * PS
    with pytest.raises(MeasureError, match="within one period"):
        ripple.edge_delays(ins, np.delete(outs, 3), T)
    with pytest.raises(MeasureError, match="extra output"):
        ripple.edge_delays(ins, np.sort(np.append(outs, ins[2] + 150 * PS)), T)
    with pytest.raises(MeasureError, match="no output rise after"):
        ripple.edge_delays(ins, outs[:-1], T)
    with pytest.raises(MeasureError, match="no output fall after"):
        ripple.edge_delays(ins, outs[:-1], T, "fall")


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


# ---------------------------------------------------------------- divider

def ld_wave(falls, stop, glitch=None):
    t = np.arange(0, stop, 2 * PS)
    toggles = [x for f in falls for x in (f, f + 4 * T)]
    if glitch is not None:
        toggles += [glitch, glitch + 10 * PS]
    return t, synth.wave(t, toggles, VDD, VDD, RAMP)


def test_latch_windows_known_answer():
    falls = LD_FIRST + 8 * T * np.arange(4)
    t, ld = ld_wave(falls, 34 * T)
    got = ripple.latch_windows(t, ld, VDD / 2, 5 * T, 30 * T, T)
    assert np.allclose(got / T, [3.8, 11.8, 19.8, 27.8], atol=1e-3)
    # the divider's own delay follows the ripple: falls a picosecond or two off the grid still count
    t, ld = ld_wave(falls + np.array([0, 1.1, -1.5, 0.4]) * PS, 34 * T)
    assert len(ripple.latch_windows(t, ld, VDD / 2, 5 * T, 30 * T, T)) == 4


def test_latch_windows_refuse_a_late_start_a_stop_a_skip_or_a_glitch():
    falls = LD_FIRST + 8 * T * np.arange(4)
    t, ld = ld_wave(falls, 34 * T)
    with pytest.raises(MeasureError, match="has not started"):
        ripple.latch_windows(t, ld, VDD / 2, 3 * T, 30 * T, T)
    with pytest.raises(MeasureError, match="stopped"):
        ripple.latch_windows(t, ld, VDD / 2, 5 * T, 37 * T, T)
    t, ld = ld_wave(np.delete(falls, 2), 34 * T)
    with pytest.raises(MeasureError, match="16.000 periods apart"):
        ripple.latch_windows(t, ld, VDD / 2, 5 * T, 30 * T, T)
    t, ld = ld_wave(falls + np.array([0, 0, T, T]), 34 * T)
    with pytest.raises(MeasureError, match="9.000 periods apart"):
        ripple.latch_windows(t, ld, VDD / 2, 5 * T, 30 * T, T)
    t, ld = ld_wave(falls, 34 * T, glitch=14 * T)
    with pytest.raises(MeasureError):
        ripple.latch_windows(t, ld, VDD / 2, 5 * T, 30 * T, T)


def test_divider_phases_known_answer_and_refusals():
    falls = LD_FIRST + 8 * T * np.arange(3)
    edges = np.array([4.1, 5.1, 11.7, 11.9, 19.85, 27.7]) * T
    assert list(ripple.divider_phases(edges, falls, T)) == [0, 1, 7, 0, 0, 7]
    with pytest.raises(MeasureError, match="before every ld fall"):
        ripple.divider_phases(np.array([3.5 * T]), falls, T)
    with pytest.raises(MeasureError, match="8 periods after"):
        ripple.divider_phases(np.array([28.0 * T]), falls, T)


def test_phase_means_and_spread():
    phases = np.array([0, 1, 2, 3, 4, 5, 6, 7, 0])
    values = np.array([1.0, 2, 3, 4, 5, 6, 7, 8, 1.5])
    assert np.allclose(ripple.phase_means(values, phases, "x"), [1.25, 2, 3, 4, 5, 6, 7, 8])
    assert ripple.phase_spread(values, phases) == (pytest.approx(0.5), 1)
    assert ripple.phase_spread(values[:8], phases[:8]) == (0.0, 0)
    with pytest.raises(MeasureError, match=r"phases \[3\]"):
        ripple.phase_means(np.delete(values, 3), np.delete(phases, 3), "x")
    with pytest.raises(MeasureError):
        ripple.phase_means(values[:-1], phases, "x")


# ---------------------------------------------------------------- peak-to-peak and worst

def test_peak_to_peak_known_answer_and_garbled():
    assert ripple.peak_to_peak([1.0, -0.5, 0.25]) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        ripple.peak_to_peak([1.0])
    with pytest.raises(MeasureError):
        ripple.peak_to_peak([1.0, np.nan])


@pytest.mark.parametrize("order", [ripple.SERIES, ripple.SERIES[::-1]])
def test_worst_in_both_orders(order):
    values = {"out0_rise": 1.2, "out0_fall": 1.0, "out90_rise": 2.1, "out90_fall": 2.2,
              "quarter_rise": 0.7, "quarter_fall": 0.6}
    assert ripple.worst({k: values[k] for k in order}) == ("out90_fall", 2.2)
    values = {**values, "out0_rise": 2.5}
    assert ripple.worst({k: values[k] for k in order}) == ("out0_rise", 2.5)
    values = {**values, "quarter_fall": 2.6}
    assert ripple.worst({k: values[k] for k in order}) == ("quarter_fall", 2.6)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        ripple.worst({})
    with pytest.raises(MeasureError):
        ripple.worst({"out0_rise": np.nan, "out90_rise": 1.0})


# ---------------------------------------------------------------- static answer and agreement

def window_of(per_phase, shift=0.0):
    """A Window whose every series reads per_phase (ps) over phases 0..7, then phase 0 again."""
    phases = np.array(list(range(8)) + [0])
    delays = {series: np.asarray(per_phase[series])[phases] * PS for series in ripple.SERIES}
    return ripple.Window(delays, {edge: phases for edge in ripple.EDGES},
                         {edge: np.full(9, VDD + shift) for edge in ripple.EDGES})


def flat(values):
    return {series: np.full(8, value) for series, value in values.items()}


def test_static_changes_known_answer_with_sign():
    plus = window_of(flat({"out0_rise": 49.3, "out0_fall": 51.5, "out90_rise": 118.95, "out90_fall": 116,
                           "quarter_rise": 69.65, "quarter_fall": 64.5}))
    minus = window_of(flat({"out0_rise": 50.7, "out0_fall": 52.5, "out90_rise": 121.05, "out90_fall": 118,
                            "quarter_rise": 70.35, "quarter_fall": 65.5}))
    change = ripple.static_changes(plus, minus)
    assert change["out0_rise"] / PS == pytest.approx(-1.4)
    assert change["out90_rise"] / PS == pytest.approx(-2.1)
    assert change["out90_fall"] / PS == pytest.approx(-2.0)
    assert change["quarter_fall"] / PS == pytest.approx(-1.0)
    assert ripple.static_changes(minus, plus)["out90_rise"] / PS == pytest.approx(2.1)


def test_static_changes_weigh_each_phase_once():
    # phase 0 appears twice; a plain mean would give 0.2 ps
    per_phase = {series: np.array([1.8, 0, 0, 0, 0, 0, 0, 0]) for series in ripple.SERIES}
    zero = window_of(flat({series: 0.0 for series in ripple.SERIES}))
    assert ripple.static_changes(window_of(per_phase), zero)["out0_rise"] / PS == pytest.approx(0.225)


def test_static_changes_refuse_a_missing_series_or_phase():
    good = window_of(flat({series: 1.0 for series in ripple.SERIES}))
    short = ripple.Window({k: v for k, v in good.delays.items() if k != "quarter_fall"}, good.phases, good.supply)
    with pytest.raises(MeasureError):
        ripple.static_changes(short, good)
    gap = ripple.Window({k: v[:3] for k, v in good.delays.items()}, {e: p[:3] for e, p in good.phases.items()},
                        good.supply)
    with pytest.raises(MeasureError, match="no edge at divider phases"):
        ripple.static_changes(good, gap)


def test_quasi_static_known_answer():
    pattern = np.array([0, 0, 0, 0, 0.4, 0.4, 0.4, 0.4])
    plus = window_of({series: 100 - 1.05 + pattern for series in ripple.SERIES}, 3.5 * MV)
    minus = window_of({series: 100 + 1.05 + pattern for series in ripple.SERIES}, -3.5 * MV)
    phases = np.array([2, 6, 0, 5])
    supply = VDD + np.array([3.5, -3.5, 0.0, -1.75]) * MV
    transient = ripple.Window({series: np.zeros(4) for series in ripple.SERIES},
                              {edge: phases for edge in ripple.EDGES}, {edge: supply for edge in ripple.EDGES})
    got = ripple.quasi_static(transient, plus, minus, VDD + 3.5 * MV, VDD - 3.5 * MV)
    assert np.allclose(got["out90_rise"] / PS, [98.95, 101.45, 100, 100.925])
    assert ripple.peak_to_peak(got["out90_rise"]) / PS == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        ripple.quasi_static(transient, plus, minus, VDD - 3.5 * MV, VDD + 3.5 * MV)


def test_divider_pattern_known_answer():
    pattern = np.array([0, 0, 0, 0, 0.4, 0.4, 0.4, 0.4])
    plus = window_of({series: 99 + pattern for series in ripple.SERIES})
    minus = window_of({series: 101 + 0.5 * pattern for series in ripple.SERIES})
    assert ripple.divider_pattern(plus, minus)["out90_fall"] / PS == pytest.approx(0.3)


def test_agreement_within_the_tolerance_and_not_at_a_factor_of_two():
    static = {"out0_rise": 1.4, "out90_rise": 2.1, "quarter_rise": 0.7}
    assert ripple.disagreements({"out0_rise": 1.41, "out90_rise": 2.09, "quarter_rise": 0.72}, static) == {}
    failed = ripple.disagreements({"out0_rise": 1.4, "out90_rise": 4.2, "quarter_rise": 0.7}, static)
    assert list(failed) == ["out90_rise"] and failed["out90_rise"][0] == pytest.approx(2.1)
    failed = ripple.disagreements({"out0_rise": 0.7, "out90_rise": 2.1, "quarter_rise": 0.7}, static)
    assert list(failed) == ["out0_rise"] and failed["out0_rise"][0] == pytest.approx(-0.7)
    allowed = ripple.TOLERANCE_PS + ripple.TOLERANCE_REL * 2.1
    for sign in (1, -1):
        over = ripple.disagreements({"out0_rise": 1.4, "out90_rise": 2.1 + sign * 1.01 * allowed,
                                     "quarter_rise": 0.7}, static)
        assert list(over) == ["out90_rise"] and over["out90_rise"][1] == pytest.approx(allowed)
        assert ripple.disagreements({"out0_rise": 1.4, "out90_rise": 2.1 + sign * 0.99 * allowed,
                                     "quarter_rise": 0.7}, static) == {}


def test_settled_check_takes_every_series():
    steady = window_of(flat({series: 50.0 for series in ripple.SERIES}))
    ripple.check_settled(steady, "static_plus")
    for series in ripple.SERIES:
        drifting = ripple.Window({**steady.delays, series: steady.delays[series] + np.r_[np.zeros(8), 0.2] * PS},
                                 steady.phases, steady.supply)
        with pytest.raises(MeasureError, match=f"static_plus: {series} delays of one divider phase spread 0.2"):
            ripple.check_settled(drifting, "static_plus")
    once = ripple.Window({k: v[:8] for k, v in steady.delays.items()}, {e: p[:8] for e, p in steady.phases.items()},
                         steady.supply)
    with pytest.raises(MeasureError, match="no divider phase repeats"):
        ripple.check_settled(once, "static_plus")


def test_agreement_refuses_unlike_series():
    with pytest.raises(MeasureError):
        ripple.disagreements({"out0_rise": 1.0}, {"out90_rise": 1.0})


# ---------------------------------------------------------------- supply and held code

def test_supply_check_known_ripple_and_its_faults():
    t = np.linspace(ripple.RIPPLE_START, ripple.RIPPLE_START + ripple.WINDOW, 8001)
    v = VDD + supply_deviation(t, RIPPLE)
    average, swing = ripple.check_supply(t, v, t[0], t[-1], VDD, 7 * MV)
    assert average == pytest.approx(VDD, abs=1e-6) and swing == pytest.approx(7 * MV, rel=1e-3)
    with pytest.raises(MeasureError, match="swings"):
        ripple.check_supply(t, VDD + 0.5 * supply_deviation(t, RIPPLE), t[0], t[-1], VDD, 7 * MV)
    with pytest.raises(MeasureError, match="averages"):
        ripple.check_supply(t, np.full(len(t), VDD - 3.5 * MV), t[0], t[-1], VDD + 3.5 * MV, 0.0)
    with pytest.raises(MeasureError, match="no supply samples"):
        ripple.check_supply(t, v, 0.0, ripple.RIPPLE_START / 2, VDD, 7 * MV)


def test_held_code_check(tmp_path):
    synthetic_run(tmp_path / "run.txt", STATIC)
    w = measure.load_wrdata(tmp_path / "run.txt", ripple.PROBES)
    at = np.array([ripple.RIPPLE_START, STATIC[-1][2]])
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
    rises = synthetic_run(tmp_path / "ripple.txt", RIPPLE)
    window = ripple.analyse(tmp_path / "ripple.txt", RIPPLE, CODE, VDD)["ripple"]
    inside = (rises >= ripple.RIPPLE_START) & (rises < ripple.RIPPLE_START + ripple.WINDOW)
    assert len(window.delays["out0_rise"]) == len(window.delays["out0_fall"]) == inside.sum() == 72
    assert np.mean(window.delays["out0_rise"]) / PS == pytest.approx(50, abs=0.01)
    assert np.mean(window.delays["out0_fall"]) / PS == pytest.approx(52, abs=0.01)
    assert np.mean(window.delays["quarter_rise"]) / PS == pytest.approx(70.2, abs=0.01)
    assert np.mean(window.delays["quarter_fall"]) / PS == pytest.approx(65, abs=0.01)
    for series, pp in KNOWN_PP.items():
        assert ripple.peak_to_peak(window.delays[series]) / PS == pytest.approx(pp, rel=2e-3), series
    assert list(window.phases["rise"][:9]) == [1, 2, 3, 4, 5, 6, 7, 0, 1]
    # a higher supply shortens out90 here: its least delay sits at the ripple's crest
    crest = ripple.RIPPLE_START + 0.25 / ripple.RIPPLE_HZ
    at = rises[inside][int(np.argmin(window.delays["out90_rise"]))]
    assert abs(at - crest) < T


def test_run_plan_measures_one_whole_ripple_period_and_both_static_levels():
    assert ripple.WINDOW * ripple.RIPPLE_HZ >= 1
    (name, start, end, shift, amplitude), = RIPPLE
    assert (name, shift, amplitude) == ("ripple", 0.0, pytest.approx(3.5 * MV))
    assert end - start == pytest.approx(20 * NS)
    plus, minus = STATIC
    assert (plus[0], plus[3], plus[4]) == ("static_plus", pytest.approx(3.5 * MV), 0.0)
    assert (minus[0], minus[3], minus[4]) == ("static_minus", pytest.approx(-3.5 * MV), 0.0)
    for window in STATIC:
        assert window[2] - window[1] == pytest.approx(9 * T)
    # the step lies between the windows, one period after the first
    assert plus[2] + T + ripple.STEP_RAMP < minus[1]
    assert ripple.run_plan(True) == {"floor": [("floor", ripple.RIPPLE_START, end, 0.0, 0.0)]}


def test_run_with_a_missing_output_pulse_or_a_runt_fails(tmp_path):
    synthetic_run(tmp_path / "a.txt", RIPPLE, drop_out0=10 * NS)
    with pytest.raises(MeasureError):
        ripple.analyse(tmp_path / "a.txt", RIPPLE, CODE, VDD)
    synthetic_run(tmp_path / "b.txt", RIPPLE, extra_out90=10.05 * NS)
    with pytest.raises(MeasureError, match="extra output"):
        ripple.analyse(tmp_path / "b.txt", RIPPLE, CODE, VDD)


def test_run_whose_divider_stops_fails(tmp_path):
    synthetic_run(tmp_path / "run.txt", RIPPLE, ld_stop=12 * NS)
    with pytest.raises(MeasureError, match="the divider stopped"):
        ripple.analyse(tmp_path / "run.txt", RIPPLE, CODE, VDD)


def test_run_with_the_wrong_supply_or_code_fails(tmp_path):
    synthetic_run(tmp_path / "run.txt", RIPPLE)
    doubled = [(n, a, b, s, 2 * amp) for n, a, b, s, amp in RIPPLE]
    with pytest.raises(MeasureError, match="swings"):
        ripple.analyse(tmp_path / "run.txt", doubled, CODE, VDD)
    with pytest.raises(MeasureError):
        ripple.analyse(tmp_path / "run.txt", RIPPLE, (1, 33), VDD)
    synthetic_run(tmp_path / "static.txt", STATIC)
    swapped = [(n, a, b, -s, amp) for n, a, b, s, amp in STATIC]
    with pytest.raises(MeasureError, match="averages"):
        ripple.analyse(tmp_path / "static.txt", swapped, CODE, VDD)


def test_run_missing_garbled_or_short_of_a_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        ripple.analyse(tmp_path / "none.txt", RIPPLE, CODE, VDD)
    with pytest.raises(MeasureError):
        ripple.analyse(CASES / "ripple_wave_garbled.txt", RIPPLE, CODE, VDD)
    synthetic_run(tmp_path / "run.txt", RIPPLE)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    for column, name in ((4, "vdd"), (5, "ld")):
        (tmp_path / "cut.txt").write_text("\n".join(" ".join(line.split()[:column] + line.split()[column + 1:])
                                                    for line in lines) + "\n")
        with pytest.raises(MeasureError, match=name):
            ripple.analyse(tmp_path / "cut.txt", RIPPLE, CODE, VDD)


def test_run_that_ends_before_the_window_fails(tmp_path):
    synthetic_run(tmp_path / "run.txt", STATIC)
    with pytest.raises(MeasureError):
        ripple.analyse(tmp_path / "run.txt", RIPPLE, CODE, VDD)


# ---------------------------------------------------------------- report

def figures(text):
    return {k: float(v) for k, v in (line.split(" = ") for line in text.splitlines())}


def test_report_known_answer(tmp_path, capsys):
    ripple.report(run_set(tmp_path), CODE, {(1, 0): 56 * PS}, VDD, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_ps"] == printed["jitter_pp_out90_rise_ps"] == pytest.approx(2.5, rel=2e-3)
    for series, pp in KNOWN_PP.items():
        assert printed[f"jitter_pp_{series}_ps"] == pytest.approx(pp, rel=3e-3), series
        assert printed[f"ripple_static_pp_{series}_ps"] == pytest.approx(printed[f"jitter_pp_{series}_ps"], abs=1e-3)
    assert printed["ripple_static_pp_ps"] == pytest.approx(2.5, rel=2e-3)
    assert printed["sensitivity_out90_rise_ps_per_mv"] == pytest.approx(-0.3, abs=1e-4)
    assert printed["sensitivity_out0_fall_ps_per_mv"] == pytest.approx(-0.15, abs=1e-4)
    assert printed["divider_pattern_pp_out90_rise_ps"] == pytest.approx(0.4, abs=1e-3)
    assert printed["divider_pattern_pp_out90_fall_ps"] == pytest.approx(0.0, abs=1e-3)
    assert printed["delay_out0_fall_ps"] == pytest.approx(52, abs=0.01)
    assert printed["edges_rise"] == printed["edges_fall"] == 72
    assert (printed["lock_coarse"], printed["lock_fine"]) == CODE
    assert "bench_cpu_minutes" in printed and "floor_pp_ps" not in printed


def test_report_worst_series_in_both_orders(tmp_path, capsys):
    sens = {**SENS, "out0_rise": -0.4}
    ripple.report(run_set(tmp_path, sens), CODE, {}, VDD, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_ps"] == printed["jitter_pp_out0_rise_ps"] == pytest.approx(2.8, rel=2e-3)
    assert printed["ripple_static_pp_ps"] == pytest.approx(2.8, rel=2e-3)
    sens = {**SENS, "out0_fall": 0.1, "out90_fall": -0.2}
    ripple.report(run_set(tmp_path, sens, pattern={}), CODE, {}, VDD, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_ps"] == printed["jitter_pp_quarter_fall_ps"] == pytest.approx(2.1, rel=3e-3)
    assert printed["sensitivity_out0_fall_ps_per_mv"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_report_fails_when_transient_and_static_disagree(tmp_path, capsys, scale):
    with pytest.raises(ripple.BenchError, match="disagree"):
        ripple.report(run_set(tmp_path, static_sens=scaled(scale)), CODE, {}, VDD, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_ps"] == pytest.approx(2.5, rel=2e-3)
    assert printed["ripple_static_pp_out0_rise_ps"] == pytest.approx(1.4 * scale, rel=2e-3)


def test_report_fails_when_the_static_run_lacks_the_divider_pattern(tmp_path, capsys):
    with pytest.raises(ripple.BenchError, match="out90_rise"):
        ripple.report(run_set(tmp_path, static_pattern={}), CODE, {}, VDD, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["jitter_pp_out90_rise_ps"] == pytest.approx(2.5, rel=2e-3)
    assert printed["ripple_static_pp_out90_rise_ps"] == pytest.approx(2.1, rel=2e-3)


def test_report_of_the_floor_run(tmp_path, capsys):
    (plan,) = ripple.run_plan(True).values()
    synthetic_run(tmp_path / "floor.txt", plan)
    ripple.report(ripple.analyse(tmp_path / "floor.txt", plan, CODE, VDD), CODE, {}, VDD, 0.0)
    printed = figures(capsys.readouterr().out)
    assert printed["floor_pp_ps"] == pytest.approx(0.0, abs=1e-4)
    assert printed["floor_tie_pp_out90_rise_ps"] == pytest.approx(0.4, abs=1e-4)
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


def test_deck_holds_the_code_and_puts_the_divider_on_the_supply():
    deck = ripple.ripple_deck("ripple", (2, 37), RIPPLE)
    lines = deck.splitlines()
    on_supply = sorted(line.split()[1] for line in lines if line.startswith("V") and line.split()[2:] == ["vdd", "0"])
    assert on_supply == sorted(["cs0", "cs1", "fs0", "fs2", "fs5", "oe"])
    assert f"Vdd vdd 0 sin({{vdd+0}} 0.0035 5e+07 {ripple.RIPPLE_START:.6e} 0 0)" in lines
    assert f".tran 1p {RIPPLE[0][2] + T:.6e} 0 2.5p uic" in lines
    assert "XDIV ck_x rst_n ck_div ld strobe vdd vss lq_div8" in lines
    assert not any(line.startswith("Vld") for line in lines)
    assert "wrdata ripple.txt" in deck and "v(xs1.fq5)" in deck and "v(ld)" in deck
    static = ripple.ripple_deck("static", (2, 37), STATIC).splitlines()
    plus_end = STATIC[0][2]
    assert (f"Vdd vdd 0 pwl(0 {{vdd+0.0035}} {plus_end + T:.6e} {{vdd+0.0035}} "
            f"{plus_end + T + ripple.STEP_RAMP:.6e} {{vdd-0.0035}})") in static
    assert f".tran 1p {STATIC[-1][2] + T:.6e} 0 2.5p uic" in static
    assert " m=" not in deck
