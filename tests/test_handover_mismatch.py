"""Unit tests of benches/handover_mismatch.py: the hand-over codes and the boundary nearest the
lock codes, the deck, each bit's write judged against the latch windows, the pulses and the
report, on synthetic runs."""
from pathlib import Path

import numpy as np
import pytest

from benches import handover_mismatch as hm
from benches import mismatch
from model.measure import MeasureError
from tests import synth

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9
FIN = 4.4e9
T = 1 / FIN
VDD = 0.7
UP = ((0, 63), (1, 20))
MOVE = 0.72 * NS
LD_FALL0 = 0.70 * NS
LD_RISE = LD_FALL0 + 4 * T
LD_FALL = LD_FALL0 + 8 * T
STOP = LD_FALL + 0.6 * T
IN_RISE = 30 * PS
DELAY = 80 * PS
EN_OPEN, EN_CLOSE = 10 * PS, 15 * PS     # en after the output rise and after the input fall
LANDS = 8 * PS                           # a bit's vdd/2 crossing after its window opens


def clock(first, high, stop=STOP, period=T):
    toggles = []
    at = first
    while at < stop:
        toggles += [at, at + high]
        at += period
    return [x for x in toggles if x < stop]


def ramp_wave(t, points):
    """A piecewise-linear wave through (time, level) points, flat beyond them."""
    times, levels = zip(*points)
    return np.interp(t, times, levels)


class Run:
    """A synthetic run of the bench: the divider's ck_div and ld, the bus moving at MOVE, the
    masters a chain of square waves DELAY apart from ck_m and the slave DELAY after ck_s (= ck_m),
    each segment's en high from EN_OPEN after its output rises in ld's high phase to EN_CLOSE
    after its input falls, and each changed bit crossing vdd/2 LANDS after its segment's first
    window opens. Special writes go in `writes` as {(segment, bit): [(time, level), ...]};
    chop = (k, width) sets every output's toggle k + 1 width after toggle k. fin sets the period
    (the divider's phases follow it)."""

    PLACE = {"xm1": 1, "xm2": 2, "xm3": 3, "xm4": 4, "xs1": 1}

    def __init__(self, old=UP[0], new=UP[1], writes=None, chop=None, fin=FIN, highs=None):
        self.old, self.new, self.writes, self.chop = old, new, writes or {}, chop
        self.highs = highs or {}
        self.period = period = 1 / fin
        self.ld = (LD_FALL0, LD_FALL0 + 4 * period, LD_FALL0 + 8 * period)
        self.stop = self.ld[2] + hm.NEW_PERIODS * period

    def windows(self, seg="xm1"):
        first, per = IN_RISE + self.PLACE[seg] * DELAY, self.period
        opens = [at + EN_OPEN for at in np.arange(first, self.stop, per) if self.ld[1] <= at <= self.ld[2]]
        return [(o, o - EN_OPEN - DELAY + per / 2 + EN_CLOSE) for o in opens]

    def old_windows(self, seg):
        """The windows of the ld-high phase that loaded the old code, before the move."""
        first, per = IN_RISE + self.PLACE[seg] * DELAY, self.period
        opens = [at + EN_OPEN for at in np.arange(first, self.ld[0], per)]
        return [(o, o - EN_OPEN - DELAY + per / 2 + EN_CLOSE) for o in opens]

    def edges(self, place):
        high = self.highs.get(place, self.period / 2)
        toggles = clock(IN_RISE + place * DELAY, high, self.stop, self.period)
        if self.chop and place:
            k, width = self.chop
            toggles[k + 1] = toggles[k] + width
        return toggles

    def waves(self):
        stop = self.stop
        toggles = {"ck_div": [MOVE, MOVE + 4 * self.period], "ld": list(self.ld)}
        chain = {place: self.edges(place) for place in range(5)}
        en = {seg: [x for o, c in self.old_windows(seg) + self.windows(seg) for x in (o, c)] for seg in hm.SEGMENTS}
        points = {0.0, stop} | set(np.arange(0, stop, 1 * PS))
        for group in [toggles["ck_div"], toggles["ld"]] + list(chain.values()) + list(en.values()):
            points |= {x + d for x in group for d in (-2 * PS, 2 * PS)}
        t = np.array(sorted(p for p in points if 0 <= p <= stop))
        w = {"time": t, "ck_div": synth.wave(t, toggles["ck_div"], 0.0, VDD),
             "ld": synth.wave(t, toggles["ld"], VDD, VDD)}
        for name, o, n in zip(hm.BUS, mismatch.code_bits(self.old), mismatch.code_bits(self.new)):
            w[name] = synth.wave(t, [MOVE + 20 * PS] if o != n else [], o * VDD, VDD)
        for seg, place in self.PLACE.items():
            w[hm.INPUTS[seg]] = synth.wave(t, chain[place - 1], 0.0, VDD)
            w[hm.OUTPUTS[seg]] = synth.wave(t, chain[place], 0.0, VDD)
            w[f"{seg}.en"] = synth.wave(t, en[seg], 0.0, VDD)
            first = self.windows(seg)[0][0]
            for name, o, n in zip(hm.STORED, mismatch.code_bits(self.old), mismatch.code_bits(self.new)):
                if (seg, name) in self.writes:
                    w[f"{seg}.{name}"] = ramp_wave(t, self.writes[(seg, name)])
                else:
                    w[f"{seg}.{name}"] = synth.wave(t, [first + LANDS] if o != n else [], o * VDD, VDD)
        w["out90"] = w["s1"]
        w["out0"] = w["ck_m"]
        w["ck_pad"] = w["ck_m"]
        return w


def pulled_back(windows, old_level, new_level):
    """A write that starts in the first window, reaches 40 % of the way, goes back to the old
    rail and lands in the second window."""
    (o1, c1), (o2, _) = windows[:2]
    part = old_level + 0.4 * (new_level - old_level)
    return [(0, old_level), (o1 + 2 * PS, old_level), (o1 + 12 * PS, part), (c1 + 10 * PS, old_level),
            (o2 + 2 * PS, old_level), (o2 + 14 * PS, new_level), (STOP, new_level)]


# ---------------------------------------------------------------- codes and deck

def test_handovers_follow_the_tracker_step_rule():
    assert hm.handovers(44, 0) == [("up", (0, 63), (1, 20)), ("down", (1, 0), (0, 43))]
    assert hm.handovers(40, 0) == [("up", (0, 63), (1, 24)), ("down", (1, 0), (0, 39))]
    assert hm.handovers(44, 2) == [("up", (2, 63), (3, 20)), ("down", (3, 0), (2, 43))]


def test_boundary_distance_known_answers():
    # C1|C2 with K = 44: its hand-over codes run from C1 f43 (87) to C2 f20 (108)
    assert hm.boundary_distance(80.4, 1, 44) == pytest.approx(6.6)
    assert hm.boundary_distance(95.0, 1, 44) == 0.0
    assert hm.boundary_distance(110.0, 1, 44) == pytest.approx(2.0)
    assert hm.boundary_distance(13.5, 0, 44) == pytest.approx(29.5)


@pytest.mark.parametrize("positions, want", [
    ([80.4, 74.2, 83.0], 1),     # tt-like 3.6 GHz: C1|C2 at 6.6 steps, C0|C1 at 16.4
    ([13.5, 20.1], 0),           # ss-like 4.4 GHz: only C0|C1 below
    ([130.2, 128.0], 2),         # ff-like 3.6 GHz: C2|C3
    ([75.5], 0), ([75.6], 1),    # C0|C1 ends at 64, C1|C2 starts at 87: 11.5 steps from both at 75.5
])
def test_nearest_boundary_in_both_orders(positions, want):
    assert hm.nearest_boundary(positions, 44) == want
    assert hm.nearest_boundary(positions[::-1], 44) == want


def test_nearest_boundary_needs_positions():
    with pytest.raises(MeasureError, match="no lock"):
        hm.nearest_boundary([], 44)


def locks(tt36=(80.4, 74.2), tt44=(42.6, 50.3)):
    def by_seed(values):
        return {seed: ((0, 0), (0, 1), at) for seed, at in enumerate(values, 1)}
    return {"3g6": by_seed(tt36), "4g4": by_seed(tt44)}


def test_lock_cases_take_each_frequency_nearest_boundary_and_list_the_ss_case():
    cases = hm.lock_cases("tt", locks(), 44)
    assert [(c.label, c.boundary, c.name, c.old, c.new, c.counted) for c in cases] == [
        ("3g6", 1, "up", (1, 63), (2, 20), True), ("3g6", 1, "down", (2, 0), (1, 43), True),
        ("4g4", 0, "up", (0, 63), (1, 20), True), ("4g4", 0, "down", (1, 0), (0, 43), True)]
    assert [c.fin for c in cases] == [3.6e9, 3.6e9, 4.4e9, 4.4e9]
    # at ss the 4.4 GHz C0|C1 case is run but not counted, whatever boundary lies nearest
    ss = hm.lock_cases("ss", locks(tt44=(13.5, 20.1)), 44)
    assert [(c.label, c.boundary, c.counted) for c in ss] == [("3g6", 1, True), ("3g6", 1, True),
                                                              ("4g4", 0, False), ("4g4", 0, False)]
    ss = hm.lock_cases("ss", locks(tt44=(100.0, 101.0)), 44)
    assert [(c.label, c.boundary, c.counted) for c in ss][2:] == [("4g4", 1, True), ("4g4", 1, True),
                                                                  ("4g4", 0, False), ("4g4", 0, False)]
    with pytest.raises(MeasureError, match="no seed"):
        hm.lock_cases("tt", {"3g6": locks()["3g6"], "4g4": {}}, 44)


def bench_results(seeds=(1, 2), flips=None):
    """A mismatch bench's runs and evaluation, only what seed_locks reads."""
    flips = flips or {"3g6": {1: (36, 36.4), 2: (30, 30.2)}, "4g4": {1: (63, 63.5), 2: (10, 10.5)}}
    r = {"seeds": seeds, "inplace": {"3g6": {"base": 1}, "4g4": {"base": 0}}}
    ev = {"freq": {label: {"seeds": {s: {"lo": lo, "pstar": at} for s, (lo, at) in by.items()}}
                   for label, by in flips.items()}}
    return r, ev


def test_seed_locks_known_answer():
    got = hm.seed_locks(*bench_results(), 44)
    assert got["3g6"][1] == ((1, 36), (1, 37), pytest.approx(80.4))
    assert got["3g6"][2] == ((1, 30), (1, 31), pytest.approx(74.2))
    # a pair across C0|C1
    assert got["4g4"][1] == ((0, 63), (1, 20), pytest.approx(63.5))
    assert got["4g4"][2] == ((0, 10), (0, 11), pytest.approx(10.5))


def test_seed_locks_fail_on_a_missing_seed_or_a_flip_outside_its_pair():
    r, ev = bench_results(seeds=(1, 2, 3))
    with pytest.raises(MeasureError, match="not"):
        hm.seed_locks(r, ev, 44)
    r, ev = bench_results(flips={"3g6": {1: (36, 38.0), 2: (30, 30.2)}, "4g4": {1: (10, 10.5), 2: (11, 11.5)}})
    with pytest.raises(MeasureError, match="outside its pair"):
        hm.seed_locks(r, ev, 44)
    # below C0 f0 there is no code
    r, ev = bench_results(flips={"3g6": {1: (36, 36.4), 2: (30, 30.2)}, "4g4": {1: (-2, -1.5), 2: (11, 11.5)}})
    with pytest.raises(MeasureError, match="beyond one hand-over"):
        hm.seed_locks(r, ev, 44)


def test_segments_carry_the_core_instance_names():
    core = (ROOT / "cells" / "lq_core.sp").read_text()
    for seg in hm.SEGMENTS:
        line = next(x for x in core.splitlines() if x.lower().startswith(seg + " "))
        words = line.split()
        assert words[-1] == "lq_seg"
        assert words[1].lower() == hm.INPUTS[seg] and words[2].lower() == hm.OUTPUTS[seg]


def test_deck_draws_every_device_and_moves_the_bus_on_ck_div():
    from benches import ngrun
    subs = mismatch.parse_subckts(ngrun.cells_text())
    text = hm.deck(mismatch.Copier(subs, 3, 0.01, "s3"), (0, 63), (1, 20), hm.stop_time(FIN), VDD, FIN)
    assert text.startswith("* handover_mismatch: C0 f63 -> C1 f20 at 4.4 GHz, seed 3\n")
    assert "XO0 ck_o oe out0 vdd vss lq_obuf__" in text and "Cl0 out0 0 10f" in text
    assert text.rstrip().endswith(".end")
    devices = [x for x in text.splitlines() if x.startswith("N") and " delvtrand=" in x]
    assert len(devices) > 5 * 300
    offsets = {float(x.split("delvtrand=")[1]) for x in devices}
    assert len(offsets) > 1000
    assert "ahb_ff dhigh dck NULL dclear dmove NULL hb_dff" in text
    # c0 rises and f bits other than 2 and 4 fall with the move; c1..c7 and f2, f4 stay
    assert "Bbc0 bc0 0 v={1*vdd}+-1*v(pre)+1*v(move)" in text
    assert "Bbf0 bf0 0 v={0*vdd}+1*v(pre)+-1*v(move)" in text
    assert "Bbf2 bf2 0 v={0*vdd}+1*v(pre)+0*v(move)" in text
    nominal = hm.deck(mismatch.Copier(subs, None, 0.01, "n"), (0, 63), (1, 20), hm.stop_time(FIN), VDD, FIN)
    assert {float(x.split("delvtrand=")[1]) for x in nominal.splitlines() if " delvtrand=" in x} == {0.0}


@pytest.mark.parametrize("fin", [3.6e9, 4.4e9])
def test_stop_covers_ld_high_and_the_new_code_after_the_latest_first_rise(fin):
    per = 1 / fin
    falls = hm.T_START + per / 2 + per * np.arange(8)
    fourth = falls[falls > hm.RESET_END][3]
    assert hm.stop_time(fin) == pytest.approx(fourth + hm.FLOP_DELAY + (8 + 2.6) * per)


# ---------------------------------------------------------------- writes

def test_clean_run_known_answer():
    run = Run()
    r = hm.analyse(run.waves(), *UP, VDD, FIN)
    assert r["t_move"] == pytest.approx(MOVE, abs=0.01 * PS)
    assert r["ld"] == pytest.approx((LD_RISE, LD_FALL), abs=0.01 * PS)
    for seg, s in r["segments"].items():
        assert s["late"] == [] and s["mixed"] == 0 and s["disturbed"] == 0 and s["peak"] == 0
        want = [(o, min(c, LD_FALL + hm.READ_AFTER)) for o, c in run.windows(seg)]
        assert np.ravel(s["windows"]) == pytest.approx(np.ravel(want), abs=0.05 * PS)
        # a landing LANDS after the window opened, which was EN_OPEN after the output rise
        assert s["slack"] == pytest.approx(T / 2 - DELAY - EN_OPEN - LANDS, abs=0.05 * PS)
        assert s["width"] == pytest.approx(T / 2 - DELAY, abs=0.05 * PS)
        assert s["least_window"] == pytest.approx(T / 2 - DELAY - EN_OPEN + EN_CLOSE, abs=0.05 * PS)
        # the bus moves 20 ps after ck_div; the old phase's last window closed well before
        assert s["bus_margin"] == pytest.approx(MOVE + 20 * PS - run.old_windows(seg)[-1][1], abs=0.05 * PS)
    assert r["bus_at"] == pytest.approx(MOVE + 20 * PS, abs=0.05 * PS)
    assert sorted(r["pulses"]) == sorted(hm.WAVES)
    for out, figures in r["pulses"].items():
        assert len(figures) == 3
        for pair in figures:
            assert pair == pytest.approx((T / 2, T / 2), abs=0.05 * PS)


def test_clean_run_at_3g6_known_answer():
    run = Run(fin=3.6e9)
    per = 1 / 3.6e9
    r = hm.analyse(run.waves(), *UP, VDD, 3.6e9)
    assert r["ld"] == pytest.approx(run.ld[1:], abs=0.01 * PS)
    for seg, s in r["segments"].items():
        assert s["late"] == [] and s["mixed"] == 0
        assert s["slack"] == pytest.approx(per / 2 - DELAY - EN_OPEN - LANDS, abs=0.05 * PS)
        # every whole window is as wide; one cut by the read is left out
        assert s["least_window"] == pytest.approx(per / 2 - DELAY - EN_OPEN + EN_CLOSE, abs=0.05 * PS)
    for out, figures in r["pulses"].items():
        for pair in figures:
            assert pair == pytest.approx((per / 2, per / 2), abs=0.05 * PS)
    # the same run read at 4.4 GHz finds ld's phases too long
    with pytest.raises(MeasureError, match="four periods"):
        hm.analyse(run.waves(), *UP, VDD, FIN)


def test_a_window_open_when_the_bus_moves_is_not_a_window_of_the_change():
    run = Run()
    w = run.waves()
    t = w["time"]
    w["xm2.en"] = np.maximum(w["xm2.en"], synth.wave(t, [MOVE - 40 * PS, MOVE + 0.5 * PS], 0.0, VDD))
    s = hm.analyse(w, *UP, VDD, FIN)["segments"]["xm2"]
    assert s["windows"][0] == pytest.approx((MOVE, MOVE + 0.5 * PS), abs=0.05 * PS)
    assert s["least_window"] == pytest.approx(T / 2 - DELAY - EN_OPEN + EN_CLOSE, abs=0.05 * PS)
    assert s["late"] == [] and s["mixed"] == 0
    # closed 19.5 ps before the bus moved (20 ps after ck_div)
    assert s["bus_margin"] == pytest.approx(19.5 * PS, abs=0.05 * PS)


def test_bus_margin_is_negative_while_a_window_is_open():
    t = np.arange(0, 200, 0.5) * PS
    for toggles, want in (([50 * PS, 110 * PS], -10 * PS), ([50 * PS, 90 * PS], 10 * PS),
                          ([10 * PS, 20 * PS, 50 * PS, 110 * PS], -10 * PS)):
        en = synth.wave(t, toggles, 0.0, VDD)
        assert hm.bus_margin(t, en, 100 * PS, VDD) == pytest.approx(want, abs=0.05 * PS)
    with pytest.raises(MeasureError, match="no window closed"):
        hm.bus_margin(t, synth.wave(t, [], 0.0, VDD), 100 * PS, VDD)


def test_a_short_window_after_the_move_is_the_least():
    run = Run()
    w = run.waves()
    (o1, c1), (o2, _) = run.windows("xm3")[:2]
    w["xm3.en"] = np.maximum(w["xm3.en"], synth.wave(w["time"], [c1 + 30 * PS, c1 + 42 * PS], 0.0, VDD))
    s = hm.analyse(w, *UP, VDD, FIN)["segments"]["xm3"]
    assert s["least_window"] == pytest.approx(12 * PS, abs=0.05 * PS)


def test_a_pulled_back_bit_is_late_and_leaves_a_mixed_code():
    run = Run(writes={("xm3", "fq5"): pulled_back(Run().windows("xm3"), VDD, 0.0)})
    r = hm.analyse(run.waves(), *UP, VDD, FIN)
    s = r["segments"]["xm3"]
    assert [bit for bit, _ in s["late"]] == ["fq5"]
    assert "pulled back" in s["late"][0][1]
    assert s["mixed"] == 1
    assert s["peak"] == pytest.approx(0.4, abs=0.01)
    assert all(r["segments"][seg]["late"] == [] for seg in hm.SEGMENTS if seg != "xm3")


def test_every_bit_pulled_back_is_late_but_no_mixed_code():
    windows = Run().windows("xs1")
    writes = {("xs1", name): pulled_back(windows, o * VDD, n * VDD)
              for name, o, n in zip(hm.STORED, mismatch.code_bits(UP[0]), mismatch.code_bits(UP[1])) if o != n}
    s = hm.analyse(Run(writes=writes).waves(), *UP, VDD, FIN)["segments"]["xs1"]
    assert sorted(bit for bit, _ in s["late"]) == sorted(name for seg, name in writes)
    assert s["mixed"] == 0


def test_a_slow_write_that_lands_in_the_next_window_is_late():
    (o1, c1), (o2, _) = Run().windows("xm1")[:2]
    slow = [(0, VDD), (o1 + 2 * PS, VDD), (c1, 0.75 * VDD), (o2 + 2 * PS, 0.7 * VDD), (o2 + 10 * PS, 0.2 * VDD),
            (o2 + 20 * PS, 0.0), (STOP, 0.0)]
    s = hm.analyse(Run(writes={("xm1", "fq0"): slow}).waves(), *UP, VDD, FIN)["segments"]["xm1"]
    assert [(bit, "later one" in why) for bit, why in s["late"]] == [("fq0", True)]


def test_a_bit_that_never_lands_and_a_flipped_bit_are_caught():
    (o1, _), _ = Run().windows("xm4")[:2]
    stuck = [(0, 0.0), (STOP, 0.0)]
    flipped = [(0, 0.0), (o1 + 5 * PS, 0.0), (o1 + 15 * PS, VDD), (STOP, VDD)]
    s = hm.analyse(Run(writes={("xm4", "cq0"): stuck, ("xm4", "cq3"): flipped}).waves(), *UP, VDD, FIN)["segments"]["xm4"]
    why = dict(s["late"])
    assert "not landed" in why["cq0"] and "unchanged" in why["cq3"]
    assert s["disturbed"] == 1


def test_the_down_hand_over_known_answer():
    down = ((1, 0), (0, 43))
    r = hm.analyse(Run(*down).waves(), *down, VDD, FIN)
    assert all(s["late"] == [] for s in r["segments"].values())


def test_a_segment_without_the_old_code_or_a_short_run_fails():
    w = Run().waves()
    w["xm2.cq0"] = np.full(len(w["time"]), VDD)
    with pytest.raises(MeasureError, match="does not hold"):
        hm.analyse(w, *UP, VDD, FIN)
    w = Run().waves()
    cut = w["time"] <= LD_FALL
    with pytest.raises(MeasureError):
        hm.analyse({k: v[cut] for k, v in w.items()}, *UP, VDD, FIN)


def test_a_bus_that_does_not_move_fails():
    w = Run().waves()
    w["c0"] = np.zeros(len(w["time"]))
    with pytest.raises(MeasureError, match="the bus reads"):
        hm.analyse(w, *UP, VDD, FIN)


def test_a_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        hm.read_run(CASES / "handover_wave_garbled.txt", *UP, VDD, FIN)
    with pytest.raises(MeasureError):
        hm.read_run(CASES / "no_such_handover_wave.txt", *UP, VDD, FIN)


# ---------------------------------------------------------------- pulses and report

@pytest.mark.parametrize("k, width", [(14, 95 * PS), (15, 97 * PS)])
def test_a_chopped_output_pulse_is_found(k, width):
    r = hm.analyse(Run(chop=(k, width)).waves(), *UP, VDD, FIN)
    through, before, after = r["pulses"]["s1"]
    short, other = (through[0], through[1]) if k % 2 == 0 else (through[1], through[0])
    assert short == pytest.approx(width, abs=0.05 * PS)
    assert before == pytest.approx((T / 2, T / 2), abs=0.05 * PS)
    assert after == pytest.approx((T / 2, T / 2), abs=0.05 * PS)


def report_cases(counted=True):
    """The hand-overs at 4.4 GHz C0|C1 (counted) and at 3.6 GHz C1|C2 (counted or not)."""
    return ([hm.Case("4g4", FIN, 0, name, old, new, True) for name, old, new in hm.handovers(44, 0)]
            + [hm.Case("3g6", 3.6e9, 1, name, old, new, counted) for name, old, new in hm.handovers(44, 1)])


def test_report_takes_the_worst_in_both_orders_and_needs_every_run():
    up, down, up2, down2 = cases = report_cases()
    clean = hm.analyse(Run().waves(), *UP, VDD, FIN)
    chopped = hm.analyse(Run(chop=(14, 96 * PS)).waves(), *UP, VDD, FIN)
    late = hm.analyse(Run(writes={("xm3", "fq5"): pulled_back(Run().windows("xm3"), VDD, 0.0)}).waves(), *UP, VDD, FIN)
    for first, second in ((chopped, clean), (clean, chopped)):
        results = {(1, up): first, (1, down): second, (2, up): clean, (2, down): late,
                   (1, up2): clean, (1, down2): clean, (2, up2): clean, (2, down2): clean}
        lines, notes, totals = hm.report(results, cases, [1, 2])
        assert totals == {"late": 1, "mixed": 1, "short_change": 6, "short_steady": 0,
                          "least_pulse": pytest.approx(96.0, abs=0.05), "least_out_pulse": pytest.approx(96.0, abs=0.05)}
        assert "least_chop_ps_4g4_c0c1 = -17.64" in lines and "least_chop_ps_3g6_c1c2 = 0.00" in lines
        assert "late_bits = 1" in lines and "mixed_codes = 1" in lines
        assert "late_bits_4g4_c0c1 = 1" in lines and "late_bits_3g6_c1c2 = 0" in lines
        assert "least_pulse_ps_4g4_c0c1 = 96.00" in lines
        assert "least_high_ps_4g4_c0c1_s1 = 96.00" in lines
        assert "least_low_ps_3g6_c1c2_out0 = 113.64" in lines
        assert "seed2_4g4_c0c1_down_xm3_late_bits = 1" in lines
        assert any("seed2_4g4_c0c1_down xm3.fq5" in n for n in notes)
    with pytest.raises(hm.BenchError, match="no result"):
        hm.report({(1, up): clean, (1, down): clean}, cases, [1, 2])


def test_a_short_pulse_at_both_codes_is_steady_not_the_change():
    up, down, up2, down2 = cases = report_cases()
    clean = hm.analyse(Run().waves(), *UP, VDD, FIN)
    narrow = hm.analyse(Run(highs={4: 95 * PS}).waves(), *UP, VDD, FIN)
    assert narrow["pulses"]["m4"][0][0] == pytest.approx(95 * PS, abs=0.05 * PS)
    for first, second in ((narrow, clean), (clean, narrow)):
        results = {(seed, case): clean for seed in (1, 2) for case in cases}
        results[(1, up)], results[(2, up)] = first, second
        lines, notes, totals = hm.report(results, cases, [1, 2])
        assert totals["short_steady"] == 1 and totals["short_change"] == 0
        assert totals["least_pulse"] == pytest.approx(95.0, abs=0.05)
        assert totals["least_out_pulse"] == pytest.approx(113.64, abs=0.05)
        assert "steady_high_ps_4g4_c0c1_m4 = 95.00" in lines and "least_chop_ps_4g4_c0c1 = 0.00" in lines


def test_report_takes_the_least_slack_window_and_bus_margin_in_both_orders():
    import copy
    up, down, up2, down2 = cases = report_cases()
    clean = hm.analyse(Run().waves(), *UP, VDD, FIN)
    tight = copy.deepcopy(clean)
    tight["segments"]["xm4"].update(slack=3 * PS, least_window=11 * PS, bus_margin=-2 * PS)
    for first, second in ((tight, clean), (clean, tight)):
        results = {(seed, case): clean for seed in (1, 2) for case in cases}
        results[(1, down)], results[(2, down)] = first, second
        lines, notes, _ = hm.report(results, cases, [1, 2])
        assert "least_land_slack_ps_4g4_c0c1 = 3.00" in lines
        assert "least_en_window_ps_4g4_c0c1 = 11.00" in lines
        assert "least_bus_margin_ps_4g4_c0c1 = -2.00" in lines
        assert "least_land_slack_ps_3g6_c1c2 = 15.64" in lines
        where = "seed1_4g4_c0c1_down xm4" if first is tight else "seed2_4g4_c0c1_down xm4"
        assert f"least slack in {where}" in notes[-2] and f"least bus margin in {where}" in notes[-2]


def test_report_leaves_a_case_outside_lock_out_of_the_totals():
    up, down, up2, down2 = cases = report_cases(counted=False)
    clean = hm.analyse(Run().waves(), *UP, VDD, FIN)
    bad = hm.analyse(Run(chop=(14, 90 * PS), writes={("xm2", "fq5"): pulled_back(Run().windows("xm2"), VDD, 0.0)}
                         ).waves(), *UP, VDD, FIN)
    results = {(seed, case): clean for seed in (1, 2) for case in cases}
    results[(2, down2)] = bad
    lines, notes, totals = hm.report(results, cases, [1, 2])
    assert totals == {"late": 0, "mixed": 0, "short_change": 0, "short_steady": 0,
                      "least_pulse": pytest.approx(113.64, abs=0.05), "least_out_pulse": pytest.approx(113.64, abs=0.05)}
    assert "mixed_codes_3g6_c1c2 = 1" in lines and "least_pulse_ps_3g6_c1c2 = 90.00" in lines
    assert any("3g6_c1c2 (outside lock, not counted)" in n for n in notes)
    with pytest.raises(hm.BenchError, match="no case is counted"):
        hm.report({(seed, case): clean for seed in (1, 2) for case in cases[2:]}, cases[2:], [1, 2])
