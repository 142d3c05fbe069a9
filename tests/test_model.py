"""Lerka-Quad behavioural model"""
import copy
import json
import random
from pathlib import Path

import pytest

from model import lq_model as M

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"
RAW = json.loads((CASES / "model_fit_tt.json").read_text())


def fit_with(**changes):
    raw = copy.deepcopy(RAW)
    raw.update(changes)
    return M.load_fit(raw)


def drive(model, t_end, bus, tdc_en=0, tracker=None):
    """Run the model alone, the bus held or moved by tracker(model, rise_index, bus) at each
    ck_div rise; returns the bus at each rise."""
    seen = []
    while True:
        events = model.advance(bus, tdc_en, t_limit=t_end)
        if not events or events[-1][1:] != ("ck_div", 1):
            return seen
        if tracker:
            bus = tracker(model, len(seen), bus)
        seen.append(bus)


# ---------------------------------------------------------------- the fit

def test_fit_reads_and_fills_defaults():
    fit = M.load_fit(CASES / "model_fit_tt.json")
    assert fit["inbuf_delay_ps"] == 20.0
    assert fit["slave_extra_ps"] == pytest.approx(22.5 / 4)
    assert len(fit["seg"][3]) == 4


@pytest.mark.parametrize("key", ["seg", "taps_rise_ps", "pd_offset_ps", "refdet_clear_ps", "generator"])
def test_fit_missing_key_fails(key):
    raw = copy.deepcopy(RAW)
    del raw[key]
    with pytest.raises(M.FitError):
        M.load_fit(raw)


@pytest.mark.parametrize("key, value", [
    ("pd_offset_ps", "-2.4"), ("skew_ps", None), ("ckdiv_delay_ps", float("nan")),
    ("taps_fall_ps", RAW["taps_fall_ps"][:31]), ("taps_rise_ps", RAW["taps_rise_ps"][::-1]),
    ("seg", [r for r in RAW["seg"] if r[0] != 5 or r[1] == 0]), ("seg", RAW["seg"] + [[8, 0, 1.0, 1.0]]),
    ("seg_meas", [166.1]), ("pd_offset_source", "guessed"), ("held_code", [1, True]),
])
def test_fit_garbled_key_fails(key, value):
    with pytest.raises(M.FitError):
        fit_with(**{key: value})


def test_fit_file_not_json_fails(tmp_path):
    bad = tmp_path / "fit.json"
    bad.write_text('{"corner": "tt", ')
    with pytest.raises(M.FitError):
        M.load_fit(bad)
    with pytest.raises(M.FitError):
        M.load_fit(tmp_path / "none.json")


# ---------------------------------------------------------------- delays and codes

def test_segment_delay_known_answers():
    fit = M.load_fit(RAW)
    assert M.segment_delay(fit, 0x01, 21, True) == pytest.approx(56.59)
    assert M.segment_delay(fit, 0x00, 63, False) == pytest.approx(55.35)
    assert M.segment_delay(fit, 0x00, 63, True) == pytest.approx(56.91)
    # interpolated in f within C0: 32.71 + (41.20 - 32.71) * 10 / 21
    assert M.segment_delay(fit, 0x00, 10, True) == pytest.approx(36.7529, abs=1e-3)
    # the measurement code (c bit 7 set, f 0) reads seg_meas; c bit 7 with another f does not
    assert M.segment_delay(fit, 0xFF, 0, True) == pytest.approx(166.1)
    assert M.segment_delay(fit, 0xFF, 0, False) == pytest.approx(164.9)
    assert M.segment_delay(fit, 0xFF, 63, True) == pytest.approx(167.18)
    assert M.segment_delay(fit, 0x7F, 0, True) == pytest.approx(142.21)
    assert M.segment_delay(fit, 0x7F, 63, True) == pytest.approx(167.18)
    # a word turns at its first cleared bit: 0xFD is C1
    assert M.decode_word(0xFD, 5) == (1, 5, 1)
    assert M.line_delay(fit, 0x01, 21) == pytest.approx(4 * 56.59 + 22.5)


def test_reference_pieces():
    edges = M.reference_edges([["run", 4e9, 1.0], ["stop", 1, 2.0], ["stop", 0, 1.0], ["pulse", 20, 80]])
    assert edges[:2] == [(0.0, 1), (125.0, 0)]
    assert len([e for e in edges if e[0] < 1000]) == 8
    assert edges[8:] == [(1000.0, 1), (3000.0, 0), (4000.0, 1), (4020.0, 0)]
    with pytest.raises(ValueError):
        M.reference_edges([["at", 2.0], ["at", 1.0]])


def test_line_in_place_at_a_held_code():
    fit = M.load_fit(RAW)
    word = M.bus_word(1, 22)
    model = M.LerkaQuad(fit, M.reference_edges([["run", 4e9, 40]]), 2000, [word] * 5)
    drive(model, 40000, word)
    rises = [t for t, lv in model.ck_m if lv]
    m4 = model.m4_rises()
    assert m4[-1] - rises[-1 - 1] == pytest.approx(M.line_delay(fit, *word), abs=1e-6)
    quarter = model.quarter_errors()[-1][1]
    slave = M.segment_delay(fit, 1, 22, model.slave.outputs[-1][1] == 1) + 22.5 / 4
    assert quarter == pytest.approx(slave - 62.5, abs=1e-6)


# ---------------------------------------------------------------- the detector

def pd_decisions(fit, code=(1, 22)):
    word = M.bus_word(*code)
    model = M.LerkaQuad(fit, M.reference_edges([["run", 4e9, 30]]), 2000, [word] * 5)
    drive(model, 30000, word)
    return [d for t, d in model.pd_samples if t > 10000]


def test_detector_either_side_of_its_offset():
    base = M.load_fit(RAW)
    error = M.line_delay(base, *M.bus_word(1, 22)) - 250.0       # m4 rise minus ck_pd rise
    assert set(pd_decisions(fit_with(pd_offset_ps=error + 0.3))) == {1}
    assert set(pd_decisions(fit_with(pd_offset_ps=error - 0.3))) == {0}
    # the skew of ck_pd moves the flip the other way
    assert set(pd_decisions(fit_with(pd_offset_ps=error + 0.3, skew_ps=-0.6))) == {0}
    assert set(pd_decisions(fit_with(pd_offset_ps=error - 0.3, skew_ps=0.6))) == {1}


# ---------------------------------------------------------------- the TDC

def test_tdc_word_for_a_known_line():
    # eight taps a segment, 20 ps into it and 15 ps apart; the segments are 171.725 ps in place
    taps = [round(s * (166.1 + 22.5 / 4) + 20 + 15 * j, 1) for s in range(4) for j in range(8)]
    fit = fit_with(taps_rise_ps=taps, taps_fall_ps=[t + 1 for t in taps], tdc_close_ps=30.0)
    model = M.LerkaQuad(fit, M.reference_edges([["run", 4e9, 30]]), 2000)
    drive(model, 30000, M.MEAS_WORD, tdc_en=1)
    assert len(model.tdc_words) >= 2
    # ck_m falls 20 ps after ck_pad and the samplers close 10 ps after that, so tap d reads ck_m
    # at 135 - d after a ck_m rise: high when that lies in the first half of the 250 ps period
    word = format(model.tdc_words[-1][1], "032b")[::-1]
    assert word == "11111111" + "00000" + "11111" + "000000" + "1111111" + "0"
    assert word == "".join("1" if (135 - d) % 250 < 125 else "0" for d in taps)


def test_tdc_reads_a_slower_line_further():
    fit = M.load_fit(RAW)
    model = M.LerkaQuad(fit, M.reference_edges([["run", 3.6e9, 30]]), 2000)
    drive(model, 30000, M.MEAS_WORD, tdc_en=1)
    slow = format(model.tdc_words[-1][1], "032b")[::-1]
    model = M.LerkaQuad(fit, M.reference_edges([["run", 4.4e9, 30]]), 2000)
    drive(model, 30000, M.MEAS_WORD, tdc_en=1)
    fast = format(model.tdc_words[-1][1], "032b")[::-1]
    assert slow.index("1", slow.index("0")) > fast.index("1", fast.index("0"))


# ---------------------------------------------------------------- the armed latch window

def levels(history):
    return [(t, level) for t, level, *_ in history]


def step_at_rise(rise_index, word):
    def tracker(model, rise, bus):
        return word if rise >= rise_index else bus
    return tracker


def test_ld_rising_inside_a_window_loads_nothing_there():
    fit = M.load_fit(RAW)
    held, new = M.bus_word(1, 22), M.bus_word(1, 23)
    model = M.LerkaQuad(fit, M.reference_edges([["run", 4e9, 40]]), 2000, [held] * 5)
    drive(model, 40000, held, tracker=step_at_rise(4, new))
    t_bus = model.ckdiv_rises[4]
    t_ld = next(t for t, level in model.ld_changes if level and t > t_bus)
    t_close = next(t for t, level in model.ld_changes if not level and t > t_ld)

    # find the segments whose in & out window holds ld's rise
    inside = [seg for seg in model.masters
              if M.level_at(levels(seg.inputs), t_ld) and M.level_at(seg.outputs, t_ld)]
    assert [seg.name for seg in inside] == ["m2"]
    seg = inside[0]

    # ld & in & out held there with another word on the bus, so an unarmed window opened at t_ld
    assert seg.word == new and M.level_at(seg.loads, t_ld, None) == held
    t_load = next(t for t, word in seg.loads if word == new)
    assert t_load > t_ld

    # the load comes at the first output rise after the input has fallen, before ld falls
    t_fall = next(t for t, level in levels(seg.inputs) if not level and t > t_ld)
    t_rise = next(t for t, level in seg.outputs if level and t > t_fall)
    assert t_load == t_rise < t_close


def test_every_master_loads_inside_the_ld_phase_after_a_change():
    fit = M.load_fit(RAW)
    held, new = M.bus_word(1, 22), M.bus_word(1, 23)
    model = M.LerkaQuad(fit, M.reference_edges([["run", 4e9, 40]]), 2000, [held] * 5)
    drive(model, 40000, held, tracker=step_at_rise(4, new))
    t_ld = next(t for t, level in model.ld_changes if level and t > model.ckdiv_rises[4])
    t_close = next(t for t, level in model.ld_changes if not level and t > t_ld)
    for seg in model.segments:
        t_load = next(t for t, word in seg.loads if word == new)
        assert t_ld < t_load < t_close, seg.name
        assert M.level_at(levels(seg.inputs), t_load) == 1 and M.level_at(seg.outputs, t_load) == 1


def test_arm_follows_ld_and_the_input():
    seg = M.Segment(M.load_fit(RAW), "m1", 0.0, M.MEAS_WORD)
    seg.in_level = 1
    seg.arm(1)
    assert not seg.armed
    seg.in_level = 0
    seg.arm(1)
    assert seg.armed
    seg.in_level = 1
    seg.arm(1)
    assert seg.armed
    seg.arm(0)
    assert not seg.armed


def random_words(seed):
    rng = random.Random(seed)
    return [(rng.randrange(256), rng.randrange(64)) for _ in range(M.SEGMENTS + 1)]


def word_at(seg, t):
    return M.level_at(seg.loads, t, None)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("pieces", [
    [["run", 4.4e9, 12]], [["run", 3.6e9, 12]],
    [["at", 4.0], ["run", 4.0e9, 12]], [["stop", 1, 4.0], ["run", 4.0e9, 12]],
])
def test_random_power_up_words_reach_the_measurement_code(corner, pieces):
    fit = M.load_fit(ROOT / "model" / f"fit_{corner}.json")
    for seed in range(1, 9):
        start = random_words(seed)
        model = M.LerkaQuad(fit, M.reference_edges(pieces), 4000, start)

        # coarse bits preset by rst_n, fine bits as they powered up
        assert [seg.word for seg in model.segments] == [(0xFF, f) for c, f in start]
        drive(model, 12000, M.MEAS_WORD, tdc_en=1)
        assert model.tdc_words, "no TDC sample"
        t_sample = model.tdc_words[0][0]
        for seg, (c, f) in zip(model.segments, start):
            if f:
                assert word_at(seg, t_sample) == M.MEAS_WORD, (seed, seg.name)
            else:
                assert seg.word == M.MEAS_WORD, (seed, seg.name)
    assert any(f for seed in range(1, 9) for c, f in random_words(seed))


# ---------------------------------------------------------------- two periods and the emptied line

def bang_bang(model, rise, bus):
    """Plain tracker without the TDC: a fine step toward the detector's last decision every
    second ck_div rise, hand-over with 44 fine steps a coarse step."""
    if rise % 2:
        return bus
    coarse, fine, _ = M.decode_word(*bus)
    fine += 1 if model.pd_last else -1
    if fine > 63 and coarse < 7:
        coarse, fine = coarse + 1, fine - 44
    if fine < 0 and coarse > 0:
        coarse, fine = coarse - 1, fine + 44
    return M.bus_word(coarse, min(max(fine, 0), 63))


def two_period_code(fit, fin):
    return min(((c, f) for c in range(8) for f in range(64)),
               key=lambda cf: abs(M.line_delay(fit, *M.bus_word(*cf)) - 2e12 / fin))


def test_line_at_two_periods_holds_without_the_tdc():
    fit = M.load_fit(RAW)
    word = M.bus_word(*two_period_code(fit, 4e9))
    model = M.LerkaQuad(fit, M.reference_edges([["run", 4e9, 300]]), 2000, [word] * 5)
    drive(model, 300000, word, tracker=bang_bang)
    assert model.line_now() / 250.0 == pytest.approx(2.0, abs=0.05)
    # the same tracker from one period stays at one period
    word = M.bus_word(1, 22)
    model = M.LerkaQuad(fit, M.reference_edges([["run", 4e9, 300]]), 2000, [word] * 5)
    drive(model, 300000, word, tracker=bang_bang)
    assert model.line_now() / 250.0 == pytest.approx(1.0, abs=0.05)


def first_decision_after(model, t):
    return next(d for ts, d in model.pd_samples if ts > t)


@pytest.mark.parametrize("level, code, steady", [(0, (1, 10), 1), (1, (1, 34), 0)])
def test_decisions_on_an_emptied_line_are_wrong(level, code, steady):
    fit = M.load_fit(RAW)
    word = M.bus_word(*code)
    pieces = [["run", 4e9, 30], ["stop", level, 50], ["run", 4e9, 110]]
    model = M.LerkaQuad(fit, M.reference_edges(pieces), 2000, [word] * 5)
    drive(model, 110000, word)
    t_back = 80000                # the reference returns at 80 ns either way
    before = [d for t, d in model.pd_samples if 10000 < t < 30000]
    after = [d for t, d in model.pd_samples if t > 90000]
    assert set(before) == {steady} and set(after) == {steady}
    assert first_decision_after(model, t_back) == 1 - steady
    assert [lv for t, lv in model.ref_lost_changes] == [1, 0]


# ---------------------------------------------------------------- with the logic (Icarus)

@pytest.fixture(scope="module")
def closed_runs(tmp_path_factory):
    closure = pytest.importorskip("model.closure")
    fit = M.load_fit(RAW)
    code = two_period_code(fit, 4e9)
    runs = [closure.scenario("two_periods", [["run", 4e9, 150]], 150,
                             start_words=[M.bus_word(*code)] * 5),
            closure.scenario("stop_low", [["run", 4e9, 60], ["stop", 0, 50], ["run", 4e9, 170]], 170)]
    build = ROOT / "build" / "model-h1" / "pytest"
    return {r["name"]: r for r in closure.run_scenarios(RAW, runs, build)}


def test_line_at_two_periods_locks_at_one_with_the_tdc(closed_runs):
    rec = closed_runs["two_periods"]
    assert rec["line_end_ps"] / rec["period_end_ps"] == pytest.approx(1.0, abs=0.05)
    assert rec["rows"][-1][5] == 1


def test_logic_blanks_the_emptied_line(closed_runs):
    rec = closed_runs["stop_low"]
    t_back = 110000
    rows_after = [r for r in rec["rows"] if r[0] > t_back]
    before = [r for r in rec["rows"] if r[0] < 60000]
    assert before[-1][5] == 1
    assert not [t for t, *_ in rec["bus_changes"] if 60000 < t <= rows_after[2][0] + 1]
    assert rows_after[-1][5] == 1


def test_code_position_and_first_code_error():
    from model import scenarios
    assert scenarios.code_position(0x00, 17) == 17
    assert scenarios.code_position(0x03, 5) == 2 * 44 + 5
    assert scenarios.code_position(0xFF, 63) is None
    assert scenarios.code_position(0x05, 0) is None       # not a thermometer word
    # the measurement code first, then a first code 10 steps slower than where it settles
    rec = {"rows": [(0, 0xFF, 63), (10, 0x01, 40), (20, 0x01, 34), (30, 0x01, 30), (40, 0x01, 31),
                    (50, 0x01, 30)]}
    assert scenarios.first_code_error(rec, 30) == (84, 74, 10)
    # a first code faster than the settled one gives a negative error
    rec = {"rows": [(10, 0x00, 40), (20, 0x01, 5), (30, 0x01, 6), (40, 0x01, 6)]}
    assert scenarios.first_code_error(rec, 30) == (40, 50, -10)
    with pytest.raises(SystemExit):
        scenarios.first_code_error({"rows": [(0, 0xFF, 63)]}, 0)


def test_random_harmonic_starts_draw_every_bit():
    from model import scenarios
    starts = [scn["start_words"] for scn, how in scenarios.harmonic_scenarios(M.load_fit(RAW))
              if scn["name"].startswith("h_random_")]
    assert len(starts) == 2
    for words in starts:
        assert len(words) == 5 and all(0 <= c <= 255 and 0 <= f <= 63 for c, f in words)
        assert any(f for c, f in words) and any(c & 0x80 == 0 for c, f in words)


def test_words_at_first_sample():
    from model import scenarios
    start = [[0x03, 17], [0xFF, 0], [0x01, 40], [0x00, 63], [0x7F, 5]]
    rec = {"name": "h", "tdc_words": [[5000.0, 123], [7000.0, 456]],
           "loads": {"m1": [[10.0, [255, 0]]], "m2": [], "m3": [[5000.0, [255, 0]]],
                     "m4": [[5000.5, [255, 0]]], "s": [[10.0, [255, 0]], [4000.0, [1, 2]]]}}
    assert scenarios.words_at_first_sample(rec, start) == [(255, 0), (255, 0), (255, 0), (255, 63), (1, 2)]
    with pytest.raises(SystemExit):
        scenarios.words_at_first_sample(dict(rec, tdc_words=[]), start)
    with pytest.raises(KeyError):
        scenarios.words_at_first_sample(dict(rec, loads={"m1": []}), start)
