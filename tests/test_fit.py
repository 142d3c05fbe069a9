"""Fit measurements"""
from pathlib import Path

import numpy as np
import pytest

from model import fit
from model.measure import MeasureError
from tests import synth

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9
VDD = 0.7
RAMP = 4 * PS
T = np.arange(0, 4 * NS, 0.5 * PS)


def wave(toggles, start=0.0, t=T):
    """Level 0 or VDD from start, flipping at each toggle (vdd/2 crossing mid-ramp)."""
    return synth.wave(t, toggles, start, VDD, RAMP)


def clock(first_rise, high, period, stop=4 * NS):
    edges = []
    r = first_rise
    while r < stop:
        edges += [r, r + high]
        r += period
    return [e for e in edges if e < stop]


# ---------------------------------------------------------------- segment slots

def test_slot_delays_known_rise_and_fall():
    per = 1 / 3e9
    vin = wave(clock(100 * PS, per / 2, per))
    rises = [r + 40 * PS for r in clock(100 * PS, per / 2, per)[0::2]]
    falls = [f + 55 * PS for f in clock(100 * PS, per / 2, per)[1::2]]
    vout = wave(sorted(rises + falls))
    rise, fall = fit.slot_delays(T, vin, vout, VDD / 2, 0.0, 2 * per, per)
    assert rise == pytest.approx(40 * PS, abs=0.01 * PS)
    assert fall == pytest.approx(55 * PS, abs=0.01 * PS)


def test_slot_delays_takes_the_last_edge_whose_output_lands_in_the_slot():
    # a 250 ps delay: the second period's fall lands past the slot, so the first period's is timed
    per = 1 / 3e9
    ins = clock(100 * PS, per / 2, per)
    vin = wave(ins)
    outs = [e + (240 * PS if k % 2 == 0 else 250 * PS) + (3 * PS if e > per else 0) for k, e in enumerate(ins)]
    vout = wave(outs)
    rise, fall = fit.slot_delays(T, vin, vout, VDD / 2, 0.0, 2 * per + 0.1 * per, per)
    assert rise == pytest.approx(243 * PS, abs=0.01 * PS)
    assert fall == pytest.approx(250 * PS, abs=0.01 * PS)


def test_slot_delays_with_no_output_raises():
    per = 1 / 3e9
    vin = wave(clock(100 * PS, per / 2, per))
    with pytest.raises(MeasureError):
        fit.slot_delays(T, vin, np.zeros(len(T)), VDD / 2, 0.0, 2 * per, per)


# ---------------------------------------------------------------- taps

def test_chain_delays_follow_each_tap_past_a_period():
    # three taps 100, 220 and 330 ps after the reference rise, period 250 ps: the third tap's
    # first rise after the reference belongs to an earlier edge and must be skipped
    per = 250 * PS
    ref = 600 * PS
    taps = []
    for d in (100, 220, 330):
        taps.append(wave(clock(ref + d * PS - 3 * per, per / 2, per)))
    got = fit.chain_delays(T, ref, taps, VDD / 2, "rise", per)
    assert got == pytest.approx([100 * PS, 220 * PS, 330 * PS], abs=0.01 * PS)


def test_chain_delays_fall_edges_are_their_own():
    per = 250 * PS
    ref = 600 * PS
    taps = [wave(clock(ref + 50 * PS - 2 * per, 110 * PS, per))]
    rise = fit.chain_delays(T, ref, taps, VDD / 2, "rise", per)
    fall = fit.chain_delays(T, ref + 125 * PS, taps, VDD / 2, "fall", per)
    assert rise[0] == pytest.approx(50 * PS, abs=0.01 * PS)
    assert fall[0] == pytest.approx(35 * PS, abs=0.01 * PS)


def test_chain_delays_gap_past_half_a_period_raises():
    per = 250 * PS
    taps = [wave(clock(700 * PS, per / 2, per)), wave(clock(700 * PS + 140 * PS, per / 2, per))]
    with pytest.raises(MeasureError):
        fit.chain_delays(T, 600 * PS, taps, VDD / 2, "rise", per)


# ---------------------------------------------------------------- TDC close and divider

def tdc_waves():
    # ck_pad falls at 150 + k 250 ps, ck_x 40 ps later; strobe spans the ck_x fall at 1440 ps,
    # so the marked ck_pad fall is 1400 ps; the gate falls at 1530 ps
    per = 250 * PS
    pad = wave(clock(25 * PS, per / 2, per))
    ck_x = wave(clock(65 * PS, per / 2, per))
    strobe = wave([1320 * PS, 1570 * PS])
    gate = wave([1340 * PS, 1530 * PS])
    return pad, ck_x, strobe, gate


def test_marked_close_known_answer():
    pad, ck_x, strobe, gate = tdc_waves()
    close, marked = fit.marked_close(T, pad, ck_x, strobe, gate, VDD / 2)
    assert marked == pytest.approx(1400 * PS, abs=0.01 * PS)
    assert close - marked == pytest.approx(130 * PS, abs=0.01 * PS)


def test_marked_close_with_strobe_over_two_falls_raises():
    pad, ck_x, _, gate = tdc_waves()
    strobe = wave([1320 * PS, 1720 * PS])
    with pytest.raises(MeasureError):
        fit.marked_close(T, pad, ck_x, strobe, gate, VDD / 2)


def test_divider_phases_known_answer():
    per = 250 * PS
    pad = wave(clock(25 * PS, per / 2, per))
    ck_x = wave(clock(65 * PS, per / 2, per))
    # ck_x falls at 190 + k 250 ps; ck_div rises 50 ps after the fall at 940 and 2940 ps
    ck_div = wave([990 * PS, 1990 * PS, 2990 * PS, 3990 * PS])
    ld = wave([978 * PS, 1980 * PS, 2978 * PS, 3980 * PS], start=VDD)
    delay, lead = fit.divider_phases(T, pad, ck_x, ck_div, ld, VDD / 2, 0.4 * NS)
    assert delay == pytest.approx(90 * PS, abs=0.01 * PS)       # pad fall 900, ck_div 990
    assert lead == pytest.approx(12 * PS, abs=0.01 * PS)


def test_divider_phases_without_rise_raises():
    per = 250 * PS
    pad = wave(clock(25 * PS, per / 2, per))
    with pytest.raises(MeasureError):
        fit.divider_phases(T, pad, pad, np.zeros(len(T)), np.zeros(len(T)), VDD / 2, 0.4 * NS)


# ---------------------------------------------------------------- detector flip

def test_flip_point_known_answer_both_orders():
    down = [1, 0.5, 0, -0.5, -1, -1.5, -2, -2.5, -3]
    up = down[::-1][1:]
    dec = [0 if x > -2.2 else 1 for x in down] + [1 if x < -1.7 else 0 for x in up]
    after0, after1, mean = fit.flip_point(down + up, dec)
    assert after0 == pytest.approx(-2.25)
    assert after1 == pytest.approx(-1.75)
    assert mean == pytest.approx(-2.0)


def detector(offsets, after0, after1, first=0):
    """Decisions of a detector whose flip follows its decision before: 1 below after0 after a 0,
    below after1 after a 1."""
    out, last = [], first
    for x in offsets:
        last = int(x < (after1 if last else after0))
        out.append(last)
    return out


def test_flip_point_alternating_band_known_answer():
    # the flip after a 0 above the flip after a 1, as the detector at ss: 0.6 and 1.1 read
    # the opposite of the decision before
    down = list(np.round(np.arange(3.0, -4.01, -0.5), 2))
    sweep = down + down[::-1][1:]
    dec = detector(sweep, 1.13, 0.26)
    assert "0101" in "".join(map(str, dec))
    after0, after1, mean = fit.flip_point(sweep, dec)
    assert after0 == pytest.approx(1.25)
    assert after1 == pytest.approx(0.25)
    assert mean == pytest.approx(0.75)


def test_flip_point_stray_decision_raises():
    down = list(np.round(np.arange(3.0, -4.01, -0.5), 2))
    sweep = down + down[::-1][1:]
    dec = detector(sweep, -1.2, -0.8)
    dec[3] = 1          # a 1 at 1.5 ps, far above either flip
    dec[2] = 0
    with pytest.raises(MeasureError):
        fit.flip_point(sweep, dec)
    dec = detector(sweep, -1.2, -0.8)
    dec[len(down) + 2] = 0          # a 0 at -3 ps on the way up
    with pytest.raises(MeasureError):
        fit.flip_point(sweep, dec)


def test_flip_point_sweep_starting_inside_the_band_raises():
    down = list(np.round(np.arange(1.0, -6.01, -0.5), 2))
    sweep = down + down[::-1][1:]
    with pytest.raises(MeasureError):
        fit.flip_point(sweep, detector(sweep, 1.13, 0.26, first=0))


def test_flip_point_sweep_turning_on_the_flip_raises():
    # the turn reads 1 after a 0 and the next point 0: no point read 1 after a 1 brackets the flip
    down = [3.0, 2.5, 2.0, 1.5, 1.0, 0.5, 0.0, -0.5, -0.91]
    sweep = down + down[::-1][1:]
    dec = detector(sweep, -0.76, -1.27)
    assert dec[len(down) - 1:len(down) + 1] == [1, 0]
    with pytest.raises(MeasureError):
        fit.flip_point(sweep, dec)


def test_flip_point_swapped_sign_raises():
    down = [1, 0.5, 0, -0.5, -1]
    up = down[::-1][1:]
    dec = [1 if x > -0.2 else 0 for x in down] + [0 if x < -0.2 else 1 for x in up]
    with pytest.raises(MeasureError):
        fit.flip_point(down + up, dec)


def test_flip_point_no_flip_in_sweep_raises():
    down = [1, 0.5, 0, -0.5, -1]
    up = down[::-1][1:]
    with pytest.raises(MeasureError):
        fit.flip_point(down + up, [0] * 9)


def test_pd_figures_from_case_file():
    offsets = list(fit.PD_SWEEP) + list(fit.PD_SWEEP[::-1][1:])
    got = fit.pd_figures(CASES / "fit_pd_good.txt", VDD, offsets, 4e9)
    assert got["pd_flip_after0_ps"] == pytest.approx(-2.25, abs=0.01)
    assert got["pd_flip_after1_ps"] == pytest.approx(-1.75, abs=0.01)
    assert got["pd_offset_ps"] == pytest.approx(-2.0, abs=0.01)


def test_pd_figures_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        fit.pd_figures(tmp_path / "pd.txt", VDD, list(fit.PD_SWEEP), 4e9)


# ---------------------------------------------------------------- reference detector

STOPS = (1.0 * NS, 3.0 * NS, 4.06 * NS, 6.1 * NS)


def test_refdet_figures_known_answer():
    got = fit.refdet_figures(CASES / "fit_refdet_good.txt", VDD, STOPS)
    assert got["refdet_set_low_ns"] == pytest.approx(1.5, abs=1e-4)
    assert got["refdet_set_high_ns"] == pytest.approx(1.2, abs=1e-4)
    assert got["refdet_clear_low_ps"] == pytest.approx(60, abs=0.01)
    assert got["refdet_clear_high_ps"] == pytest.approx(80, abs=0.01)
    assert got["refdet_clear_ps"] == pytest.approx(80, abs=0.01)


@pytest.mark.parametrize("name", ["fit_refdet_garbled.txt", "fit_refdet_no_column.txt", "fit_refdet_absent.txt"])
def test_refdet_figures_broken_input_raises(name):
    with pytest.raises(MeasureError):
        fit.refdet_figures(CASES / name, VDD, STOPS)


# ---------------------------------------------------------------- table and codes

def table(scale=1.0):
    return {(c, f): (scale * (30 + 15 * c + 0.37 * f), scale * (31 + 15 * c + 0.37 * f))
            for c in range(8) for f in fit.FINE_POINTS}


def test_range_rows_known_answer():
    rows = fit.range_rows(table())
    assert rows["seg_min_ps"] == pytest.approx(30.5)
    assert rows["seg_max_ps"] == pytest.approx(30.5 + 105 + 0.37 * 63)
    assert rows["fine_over_coarse"] == pytest.approx(0.37 * 63 / 15)


def test_held_code_fills_a_period():
    c, f = fit.held_code(table(), 4e9)
    target = (250 - fit.EXTRA_GUESS + fit.FLIP_GUESS) / 4
    assert c == 1
    assert abs(fit.rise_at(table(), c, f) - target) <= 0.37 / 2 + 1e-9
    # a line twice as slow puts the code lower
    assert fit.held_code(table(1.5), 4e9) < (c, f)


def test_held_code_out_of_reach_raises():
    with pytest.raises(MeasureError):
        fit.held_code(table(3.0), 4e9)


def test_code_bus_sets_c7_and_rejects_bad_codes():
    assert fit.code_bus(0, 0) == (0x80, 0)
    assert fit.code_bus(3, 42) == (0x87, 42)
    with pytest.raises(MeasureError):
        fit.code_bus(8, 0)


def test_fit_file_has_exactly_the_schema_keys():
    result = {k: 1.0 for k in fit.KEYS}
    result.update(seg_min_ps=1, details={})
    out = fit.fit_file(result, "generated")
    assert list(out) == fit.KEYS
    assert out["generator"] == "generated"


def test_low_run_end():
    assert fit.low_run_end([1, 1, 0, 0, 1, 0]) == 5
    assert fit.low_run_end([0, 0, 1]) == 3
    assert fit.low_run_end([1, 1, 1]) is None
    assert fit.low_run_end([1, 0, 0]) is None


def test_sampling_instant_known_answer():
    # word 1 0 1: the first low run ends at tap 3. Tap 3 is high from 1000 to 1040 ps only, so
    # the instants that end the run there span 1000..1040 ps, middle 1020 ps. Tap 1 falls at
    # 1030 ps: at 1020 ps it is still high, so no bit differs.
    taps = [wave([1030 * PS], start=VDD), wave([]), wave([1000 * PS, 1040 * PS])]
    at, misses = fit.sampling_instant(T, taps, VDD / 2, [1, 0, 1], 960 * PS, 1080 * PS)
    assert at == pytest.approx(1020 * PS, abs=0.5 * PS)
    assert misses == 0
    # the word 0 0 1 (tap 1 read low) ends its first low run at tap 3 too, so the instants are the
    # same 1000..1040 ps; at their middle tap 1 is high and differs from the word
    at, misses = fit.sampling_instant(T, taps, VDD / 2, [0, 0, 1], 960 * PS, 1080 * PS)
    assert at == pytest.approx(1020 * PS, abs=0.5 * PS)
    assert misses == 1


def test_sampling_instant_two_fronts_known_answer():
    # word 0 1 0 1 1: low-to-high pairs at taps 1-2 (tap 2 high 1000..1060 ps) and 3-4 (tap 4
    # high 1020..1080 ps): both shown from 1020 to 1060 ps, middle 1040 ps. The high-to-low pair
    # at taps 4-5 is not fitted: tap 5 falls at 1010 ps, so at 1040 ps it differs from the word.
    taps = [wave([]), wave([1000 * PS, 1060 * PS]), wave([]), wave([1020 * PS, 1080 * PS]),
            wave([1010 * PS], start=VDD)]
    at, misses = fit.sampling_instant(T, taps, VDD / 2, [0, 1, 0, 1, 1], 940 * PS, 1140 * PS)
    assert at == pytest.approx(1040 * PS, abs=0.5 * PS)
    assert misses == 1


def test_sampling_instant_at_the_span_end_raises():
    taps = [wave([], start=VDD), wave([]), wave([1000 * PS])]
    with pytest.raises(MeasureError):
        fit.sampling_instant(T, taps, VDD / 2, [1, 0, 1], 980 * PS, 1030 * PS)


def test_sampling_instant_word_without_run_raises():
    taps = [wave([], start=VDD), wave([], start=VDD)]
    with pytest.raises(MeasureError):
        fit.sampling_instant(T, taps, VDD / 2, [1, 1], 980 * PS, 1030 * PS)


def test_sampling_instant_never_matching_raises():
    taps = [wave([], start=VDD), wave([]), wave([])]
    with pytest.raises(MeasureError):
        fit.sampling_instant(T, taps, VDD / 2, [1, 0, 1], 980 * PS, 1030 * PS)


def test_line_levels_known_answer():
    # line input rises at 100 and 350 ps and falls at 225 ps; tap 1 trails a rise by 50 ps and a
    # fall by 40 ps, tap 2 a rise by 200 ps and a fall by 180 ps
    grid = np.array([120, 160, 270, 300, 420, 450]) * PS
    levels = fit.line_levels([100 * PS, 350 * PS], [225 * PS], [50 * PS, 200 * PS], [40 * PS, 180 * PS], grid)
    assert levels[0].tolist() == [False, True, False, False, True, True]
    # tap 2: the rise at 100 ps arrives at 300 ps, the fall at 225 ps only at 405 ps; before the
    # first arrival it shows the level opposite to that edge's (low)
    assert levels[1].tolist() == [False, False, False, True, False, False]


def test_line_levels_takes_the_later_arrival_when_fall_delays_are_shorter():
    # a rise at 100 ps and a fall at 110 ps: with a fall delay 20 ps shorter the fall overtakes
    # the rise at the tap, which then ends high (the rise arrived last)
    grid = np.array([195, 205]) * PS
    levels = fit.line_levels([100 * PS], [110 * PS], [100 * PS], [80 * PS], grid)
    assert levels[0].tolist() == [False, True]
    # the other way round (fall delay longer) it ends low
    levels = fit.line_levels([100 * PS], [110 * PS], [80 * PS], [100 * PS], grid)
    assert levels[0].tolist() == [True, True]
    levels = fit.line_levels([100 * PS], [110 * PS], [80 * PS], [100 * PS], np.array([215 * PS]))
    assert levels[0].tolist() == [False]


def test_line_levels_bad_input_raises():
    with pytest.raises(MeasureError):
        fit.line_levels([100 * PS], [], [10 * PS], [10 * PS], np.array([0.0]))
    with pytest.raises(MeasureError):
        fit.line_levels([100 * PS], [200 * PS], [10 * PS, 20 * PS], [10 * PS], np.array([0.0]))


def test_matching_instant_on_a_free_line_known_answer():
    # 250 ps period, ck_m rises at 0, 250, ... and falls at 125, 375, ...; taps 20 ps apart from
    # 20 ps, equal rise and fall delays. The word 1 1 1 0 0 0 0 0 0 1 1 1 ends its first low run
    # at tap 10 (200 ps): the fall at 875 ps lies between taps 9 (180) and 10 (200) from 1055 to
    # 1075 ps, middle 1065 ps; the high-to-low pair at taps 3-4 is not fitted
    delays = [20 * PS * (i + 1) for i in range(12)]
    rises = [k * 250 * PS for k in range(6)]
    falls = [r + 125 * PS for r in rises]
    grid = np.arange(900, 1100.1, 0.25) * PS
    levels = fit.line_levels(rises, falls, delays, delays, grid)
    word = [1 if 0 <= (1065 - 20 * (i + 1)) % 250 < 125 else 0 for i in range(12)]
    assert word == [1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1]
    at, misses = fit.matching_instant(levels, grid, word)
    assert at == pytest.approx(1065 * PS, abs=0.5 * PS)
    assert misses == 0


def test_matching_instant_shape_mismatch_raises():
    grid = np.arange(0, 10.1, 1.0) * PS
    with pytest.raises(MeasureError):
        fit.matching_instant(np.zeros((3, len(grid)), dtype=bool), grid, [1, 0])


def test_free_chain_delays_skips_an_edge_that_meets_an_open_sampler():
    # two taps 100 and 200 ps after ck_m rises at 600 and 850 ps; the samplers are open from
    # 780 to 820 ps, inside the first edge's passage (600 to 800 ps), so the second is timed
    per = 250 * PS
    taps = [wave(clock(600 * PS + d * PS - 2 * per, per / 2, per)) for d in (100, 200)]
    got = fit.free_chain_delays(T, [600 * PS, 850 * PS], taps, VDD / 2, "rise", per,
                                [(780 * PS, 820 * PS)])
    assert got == pytest.approx([100 * PS, 200 * PS], abs=0.01 * PS)
    with pytest.raises(MeasureError):
        fit.free_chain_delays(T, [600 * PS], taps, VDD / 2, "rise", per, [(780 * PS, 820 * PS)])
    with pytest.raises(MeasureError):
        fit.free_chain_delays(T, [600 * PS, 850 * PS], taps, VDD / 2, "rise", per,
                              [(780 * PS, 820 * PS), (1000 * PS, 1010 * PS)])


def test_sampler_load_guess_counts_the_tapped_nodes_in_the_path():
    table = {(c, f): (32.9 + 16 * c + 0.4 * f, 32.9 + 16 * c + 0.4 * f) for c in range(8) for f in (0, 63)}
    # C0: the output only; C1 and C2: fw1, r2 and the output; C3: fw1, fw3, r4, r2, the output
    assert [fit.sampler_load_guess(table, c) for c in (0, 1, 2, 3)] == pytest.approx([1.5, 4.5, 4.5, 7.5])
    slow = {k: (2 * v[0], 2 * v[1]) for k, v in table.items()}
    assert fit.sampler_load_guess(slow, 1) == pytest.approx(9.0)


def test_sweep_shift_known_answer(tmp_path):
    # m4 rises 1.5 ps later against ck_pd than each offset of the sweep aimed at
    per = 250 * PS
    offsets = [1.0, 0.5, 0.0, -0.5]
    pd_r = [100 * PS + k * per for k in range(8)]
    m4_r = [r + (offsets[k - 2] + 1.5) * PS if 2 <= k < 6 else r for k, r in enumerate(pd_r)]
    path = tmp_path / "pd.txt"
    t = np.arange(0, 2.2 * NS, 0.5 * PS)
    cols = [t, synth.wave(t, [x for r in pd_r for x in (r, r + per / 2)], 0.0, VDD, RAMP),
            synth.wave(t, [x for r in m4_r for x in (r, r + per / 2)], 0.0, VDD, RAMP)]
    path.write_text("time ck_pd m4\n" + "\n".join(" ".join(f"{c[i]:.6e}" for c in cols) for i in range(len(t))))
    assert fit.sweep_shift(path, VDD, offsets, 1 / per) == pytest.approx(1.5, abs=0.05)
    with pytest.raises(MeasureError):
        fit.sweep_shift(path, VDD, offsets + [0.0] * 10, 1 / per)


def test_run_ngspice_repeats_a_collapsed_step_once_at_2p(tmp_path, monkeypatch):
    import subprocess
    from types import SimpleNamespace
    decks = []

    def fake(args, cwd, env, capture_output, text):
        decks.append((tmp_path / args[-1]).read_text())
        if len(decks) == 1:
            return SimpleNamespace(returncode=1, stdout="doAnalyses: TRAN:  Timestep too small; trouble\n", stderr="")
        return SimpleNamespace(returncode=0, stdout="", stderr="")
    monkeypatch.setattr(subprocess, "run", fake)
    monkeypatch.setattr(fit.measure, "check_ngspice_log", lambda log: None)
    deck = f"* t\n.tran {fit.MAX_STEP} 1n uic\n.end\n"
    fit.run_ngspice(tmp_path, "d", deck, None)
    assert len(decks) == 2 and f".tran {fit.MAX_STEP} " in decks[0] and ".tran 2p " in decks[1]
    decks.clear()
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: (decks.append(1), SimpleNamespace(returncode=1, stdout="Error: no such vector\n", stderr=""))[1])
    with pytest.raises(fit.FitError):
        fit.run_ngspice(tmp_path, "d", deck, None)
    assert len(decks) == 1
