"""Unit tests of the figures of benches/seg_sweep.py: known answers, worst picks in both orders,
broken tables. Tables are built here; no simulation runs.

The known table: d_rise(C, f) = 30 + 15 C + 0.4 f, d_fall = d_rise + 1 (ps), so
d(0, 0) = 30.5, d(7, 63) = 160.7, every coarse step 15, every fine range 25.2, fine over
coarse 1.68, fine LSB 0.4 ps per code, duty error 1 ps.
"""
from pathlib import Path

import pytest

from benches import seg_sweep as s


def known(rise=lambda c, f: 30 + 15 * c + 0.4 * f, skew=1.0):
    return {(c, f): (rise(c, f), rise(c, f) + skew) for c, f in s.sweep_points()}


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- points

def test_points_cover_the_sweep_once_each():
    p = s.sweep_points()
    assert len(p) == len(set(p)) == 34          # 16 + 18 more at C = 3
    assert all((c, f) in p for c in range(8) for f in (0, 63))
    assert sorted(f for c, f in p if c == 3) == sorted(
        set(range(0, 64, 4)) | {15, 16, 31, 32, 47, 48, 63})


# ---------------------------------------------------------------- known answers

def test_known_table_figures():
    fig = s.figures(known())
    assert fig["seg_min_ps"] == pytest.approx(30.5)
    assert fig["seg_max_ps"] == pytest.approx(160.7)
    assert fig["coarse_step_min_ps"] == pytest.approx(15)
    assert fig["coarse_step_max_ps"] == pytest.approx(15)
    assert fig["fine_range_min_ps"] == pytest.approx(25.2)
    assert fig["fine_over_coarse"] == pytest.approx(1.68)
    assert fig["fine_lsb_max_ps"] == pytest.approx(0.4)
    assert fig["fine_monotonic"] == 1
    assert fig["duty_err_ps_max"] == pytest.approx(1.0)


def test_fine_lsb_is_per_code_not_per_measured_gap():
    # the gaps at C = 3 are 1, 3 and 4 codes: a per-gap step would read 1.6 (factor 4)
    assert s.fine_lsb_max(known()) == pytest.approx(0.4)


def test_coarse_step_is_taken_at_f0_from_c_to_c_plus_1():
    # slower fine end must not enter the coarse step: d(C, 63) moved, d(C, 0) unchanged
    t = known(rise=lambda c, f: 30 + 15 * c + (2.0 * f if c == 5 else 0.4 * f))
    assert s.coarse_steps(t) == pytest.approx([15] * 7)


# ---------------------------------------------------------------- worst picks, both orders

@pytest.mark.parametrize("where", [0, 6])
def test_coarse_step_min_and_max_found_at_either_end(where):
    bump = lambda c: 5.0 if c > where else 0.0          # step where->where+1 is 20
    dip = lambda c: -5.0 if c > where else 0.0          # step where->where+1 is 10
    up = known(rise=lambda c, f: 30 + 15 * c + bump(c) + 0.4 * f)
    down = known(rise=lambda c, f: 30 + 15 * c + dip(c) + 0.4 * f)
    assert s.figures(up)["coarse_step_max_ps"] == pytest.approx(20)
    assert s.figures(up)["coarse_step_min_ps"] == pytest.approx(15)
    assert s.figures(down)["coarse_step_min_ps"] == pytest.approx(10)
    assert s.figures(down)["coarse_step_max_ps"] == pytest.approx(15)


@pytest.mark.parametrize("where", [0, 7])
def test_fine_range_min_found_at_either_end(where):
    t = known(rise=lambda c, f: 30 + 15 * c + (0.2 if c == where else 0.4) * f)
    assert s.figures(t)["fine_range_min_ps"] == pytest.approx(12.6)


@pytest.mark.parametrize("where", [0, 6])
def test_fine_over_coarse_least_found_at_either_end(where):
    # the step after `where` is 20 ps: ratio 25.2 / 20 = 1.26 there, 1.68 elsewhere
    t = known(rise=lambda c, f: 30 + 15 * c + (5.0 if c > where else 0.0) + 0.4 * f)
    assert s.fine_over_coarse(t) == pytest.approx(1.26)


def test_fine_over_coarse_uses_the_step_that_follows():
    # C = 7 has no following step: a tiny fine range there must not count
    t = known(rise=lambda c, f: 30 + 15 * c + (0.01 if c == 7 else 0.4) * f)
    assert s.fine_over_coarse(t) == pytest.approx(1.68)


def test_fine_over_coarse_fails_on_a_coarse_step_that_is_not_positive():
    t = known(rise=lambda c, f: 30 + (15 * c if c != 4 else 45) + 0.4 * f)
    with pytest.raises(s.SweepError):
        s.fine_over_coarse(t)


@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("code", [4, 60])
def test_fine_lsb_max_picks_the_largest_step_on_either_edge_at_either_end(edge, code):
    t = known()
    r, fa = t[(3, code)]
    # the step from code-4 to code is 1.0 ps per code on one edge
    bump = (2.4, 0.0) if edge == 0 else (0.0, 2.4)
    t[(3, code)] = (r + bump[0], fa + bump[1])
    if code == 60:                                      # keep 60->63 at 0.4 per code
        t[(3, 63)] = tuple(v + b for v, b in zip(t[(3, 63)], bump))
    assert s.fine_lsb_max(t) == pytest.approx(1.0)


@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("pair", [(15, 16), (47, 48), (60, 63)])
def test_fine_monotonic_fails_on_one_backward_step_of_either_edge(edge, pair):
    t = known()
    lo, hi = pair
    r, fa = t[(3, lo)]
    t[(3, hi)] = (r - 0.1, t[(3, hi)][1]) if edge == 0 else (t[(3, hi)][0], fa - 0.1)
    assert s.fine_monotonic(t) == 0
    assert s.figures(t)["fine_monotonic"] == 0


def test_fine_monotonic_fails_on_a_flat_step():
    t = known()
    t[(3, 32)] = t[(3, 31)]
    assert s.fine_monotonic(t) == 0


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("point", [(0, 0), (7, 63), (3, 31)])
def test_duty_error_largest_magnitude_either_sign_anywhere(sign, point):
    t = known()
    r, _ = t[point]
    t[point] = (r, r + sign * 3.0)
    assert s.duty_err_max(t) == pytest.approx(3.0)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("point,counted", [((0, 0), True), ((3, 63), True), ((3, 31), True),
                                           ((4, 0), False), ((7, 63), False)])
def test_duty_error_at_settling_codes_counts_c0_to_c3_only(sign, point, counted):
    t = known()
    r, _ = t[point]
    t[point] = (r, r + sign * 3.0)
    assert s.figures(t)["duty_err_ps_c0_3"] == pytest.approx(3.0 if counted else 1.0)
    assert s.figures(t)["duty_err_ps_max"] == pytest.approx(3.0)


def test_duty_error_at_settling_codes_picks_the_larger_of_two_in_either_order():
    for first, second in ((2.0, 2.5), (2.5, 2.0)):
        t = known()
        t[(1, 0)] = (t[(1, 0)][0], t[(1, 0)][0] - first)
        t[(2, 63)] = (t[(2, 63)][0], t[(2, 63)][0] + second)
        assert s.duty_err_max(t, range(4)) == pytest.approx(2.5)


def test_duty_error_with_no_point_in_range_raises():
    t = {(5, 0): (100.0, 101.0)}
    with pytest.raises(s.SweepError):
        s.duty_err_max(t, range(4))


# ---------------------------------------------------------------- csv round trip and swaps

def test_csv_round_trip(tmp_path):
    t = known()
    rows = [(c, f, r, fa) for (c, f), (r, fa) in t.items()]
    s.write_csv(rows, tmp_path / "a.csv")
    back = s.read_csv(tmp_path / "a.csv")
    assert back.keys() == t.keys()
    for k in t:
        assert back[k] == pytest.approx(t[k], abs=1e-4)
    assert s.figures(back)["seg_min_ps"] == pytest.approx(30.5)


def test_csv_columns_read_by_name_not_position(tmp_path):
    # fall before rise, f before C: a positional reader swaps both
    p = write(tmp_path / "b.csv", ["d_fall,f,d_rise,C", "11,5,10,2"])
    assert s.read_csv(p) == {(2, 5): (10.0, 11.0)}


# ---------------------------------------------------------------- broken inputs must raise

@pytest.mark.parametrize("lines", [
    [],                                              # empty
    ["C,f,d_rise,d_fall"],                           # header only
    ["C,f,d_rise", "0,0,30"],                        # missing column
    ["C,f,d_rise,d_rise", "0,0,30,31"],              # repeated column
    ["C,f,d_rise,d_fall", "0,0,30"],                 # short row
    ["C,f,d_rise,d_fall", "0,0,30,abc"],             # garbled number
    ["C,f,d_rise,d_fall", "0,0,30,nan"],             # nan
    ["C,f,d_rise,d_fall", "0,0,30,inf"],             # inf
    ["C,f,d_rise,d_fall", "0.5,0,30,31"],            # code not an integer
    ["C,f,d_rise,d_fall", "8,0,30,31"],              # coarse out of range
    ["C,f,d_rise,d_fall", "0,64,30,31"],             # fine out of range
    ["C,f,d_rise,d_fall", "0,0,30,31", "0,0,30,31"],  # repeated point
])
def test_bad_csv_raises(tmp_path, lines):
    p = write(tmp_path / "bad.csv", lines)
    with pytest.raises(s.SweepError):
        s.read_csv(p)


def test_missing_csv_raises(tmp_path):
    with pytest.raises(s.SweepError):
        s.read_csv(tmp_path / "none.csv")


@pytest.mark.parametrize("point", [(0, 0), (7, 63), (3, 16), (5, 0)])
def test_missing_point_raises(point):
    t = known()
    del t[point]
    with pytest.raises(s.SweepError):
        s.figures(t)


# ---------------------------------------------------------------- log parsing and deck

def test_parse_values_reads_each_name_once():
    log = "junk\nd_rise = 7.94740e+01\n  d_fall = 7.95457e+01 \nother = 1\n"
    assert s.parse_values(log, ("d_rise", "d_fall")) == {"d_rise": 79.474, "d_fall": 79.5457}


@pytest.mark.parametrize("log", [
    "d_rise = 7.9e+01\n",                            # d_fall missing
    "d_rise = 7.9e+01\nd_fall = 8e+01\nd_fall = 8e+01\n",  # repeated
    "d_rise = 7.9e+01\nd_fall = failed\n",           # failed measure
    "d_rise = 7.9e+01\nd_fall = nan\n",              # not a number
])
def test_parse_values_bad_logs_raise(log):
    with pytest.raises(s.SweepError):
        s.parse_values(log, ("d_rise", "d_fall"))


def test_compose_puts_params_before_the_last_end():
    deck = s.compose("* title\n.param a=1\n.tran 1p 1n\n.end\n", {"ccode": 3, "fin": "4e9"})
    lines = deck.splitlines()
    assert lines[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert lines.index(".param ccode=3") < lines.index(".end")
    assert lines.index(".param a=1") < lines.index(".param ccode=3")
    with pytest.raises(s.SweepError):
        s.compose("* title\n.tran 1p 1n\n", {"ccode": 3})


# ---------------------------------------------------------------- seg_random's edge count
# benches/seg_random.py counts the segment's output rises per input period from a run started
# from a random latch word; its counting is tested here with waves built from known edges.

import numpy as np  # noqa: E402

from benches import seg_random as r  # noqa: E402

PER = 1 / 4.4e9
VDD = 0.7


def wave(rise_times, high=100e-12, end=3.4 * PER, edge=5e-12):
    """Trapezoid with vdd/2 rises at rise_times, each high for `high`."""
    t = np.arange(0, end, 0.5e-12)
    v = np.zeros_like(t)
    for t0 in rise_times:
        up = np.clip((t - t0 + edge / 2) / edge, 0, 1)
        down = np.clip((t - t0 - high + edge / 2) / edge, 0, 1)
        v = np.maximum(v, VDD * (up - down))
    return t, v


def test_rises_counted_in_their_periods():
    # period k = [0.25 T + (k-1) T, 0.25 T + k T): one rise each, 60 ps into the period
    rises = [0.25 * PER + k * PER + 60e-12 for k in range(3)]
    t, v = wave(rises)
    assert r.rises_per_period(t, v, VDD, PER) == [1, 1, 1]


def test_rises_at_period_edges_go_to_the_right_period():
    # one rise 1 ps before period 2 starts, one 1 ps after period 3 starts
    rises = [0.25 * PER + PER - 1e-12, 0.25 * PER + 2 * PER + 1e-12]
    t, v = wave(rises, high=50e-12)
    assert r.rises_per_period(t, v, VDD, PER) == [1, 0, 1]


def test_glitch_counts_twice_and_stuck_counts_zero():
    rises = [0.25 * PER + 30e-12, 0.25 * PER + 120e-12]
    t, v = wave(rises, high=40e-12)
    assert r.rises_per_period(t, v, VDD, PER) == [2, 0, 0]


def test_flat_output_counts_zero_and_does_not_pass():
    t, v = wave([])
    counts = r.rises_per_period(t, v, VDD, PER)
    assert counts == [0, 0, 0]
    assert not r.passes(counts)


@pytest.mark.parametrize("counts,ok", [
    ([0, 0, 1], True), ([1, 1, 1], True), ([3, 0, 2], True),
    ([1, 1, 0], False), ([0, 1, 0], False),
])
def test_passes_needs_an_edge_in_the_third_period(counts, ok):
    assert r.passes(counts) is ok


def test_passes_short_count_raises():
    with pytest.raises(r.RandomError):
        r.passes([1, 1])


def test_run_too_short_raises():
    t, v = wave([0.25 * PER + 60e-12], end=2.5 * PER)
    with pytest.raises(r.RandomError):
        r.rises_per_period(t, v, VDD, PER)


def test_garbled_wave_raises():
    t, v = wave([0.25 * PER + 60e-12])
    v[100] = np.nan
    with pytest.raises(r.RandomError):
        r.rises_per_period(t, v, VDD, PER)


def test_word_is_seeded_and_ic_lines_pair_each_node_with_its_complement():
    assert r.word(3) == r.word(3)
    assert r.word(3) != r.word(4)
    bits = {"cq3": 1, "fq5": 0}
    lines = r.ic_lines(bits, VDD)
    assert ".ic v(xdut.cq3)=0.7 v(xdut.cqb3)=0" in lines
    assert ".ic v(xdut.fq5)=0 v(xdut.fqb5)=0.7" in lines
    assert ".ic v(xdut.en)=0 v(xdut.enb)=0.7" in lines


@pytest.mark.parametrize("end,ok", [([0.7, 0.0], True), ([0.0, 0.0], False), ([0.7, 0.7], False)])
def test_held_compares_each_node_with_its_own_bit(end, ok):
    data = {"v(xdut.cq0)": np.array([0.7, end[0]]), "v(xdut.fq0)": np.array([0.0, end[1]])}
    assert r.held(data, {"cq0": 1, "fq0": 0}, VDD) is ok


@pytest.mark.parametrize("data", [
    {"v(xdut.cq0)": np.array([0.7, 0.35]), "v(xdut.fq0)": np.array([0.0, 0.0])},  # mid level
    {"v(xdut.cq0)": np.array([0.7, 0.7])},                                         # node missing
])
def test_held_bad_levels_raise(data):
    with pytest.raises(r.RandomError):
        r.held(data, {"cq0": 1, "fq0": 0}, VDD)


# ---------------------------------------------------------------- seg_random in reset
# tests/cases/seg_random_reset_*.txt come from tests/cases/seg_random_make_cases.py: seed 1's
# word moving to the measurement code, the last node (fq5) crossing vdd/2 at 75 ps.

CASES = Path(__file__).resolve().parent / "cases"
RESET_LOG = "Doing analysis at TEMP = 25.000000\nNo. of Data Rows : 201\nvdd_end = 0.7\n"


def reset_case(name):
    return CASES / f"seg_random_reset_{name}.txt"


def test_reset_run_reaches_the_measurement_code():
    ok, t_last = r.read_reset_run(reset_case("good"), RESET_LOG, VDD, 4.4e9)
    assert ok
    assert t_last == pytest.approx(76e-12, abs=0.5e-12)


def test_reset_run_with_a_fine_bit_left_does_not_reach():
    ok, t_last = r.read_reset_run(reset_case("late"), RESET_LOG, VDD, 4.4e9)
    assert not ok
    # fq4 is now the last node to cross
    assert t_last == pytest.approx(72e-12, abs=0.5e-12)


def test_reset_run_garbled_or_missing_wrdata_fails():
    with pytest.raises(r.RandomError):
        r.read_reset_run(reset_case("garbled"), RESET_LOG, VDD, 4.4e9)
    with pytest.raises(r.RandomError):
        r.read_reset_run(reset_case("none"), RESET_LOG, VDD, 4.4e9)


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("vdd_end = 0.7", "vdd_end = 0.63"),          # another corner's supply
    RESET_LOG.replace("No. of Data Rows : 201\n", ""),               # no transient
    RESET_LOG + "No. of Data Rows : 201\n",                          # run twice
])
def test_reset_run_bad_log_fails(log):
    with pytest.raises(r.RandomError):
        r.read_reset_run(reset_case("good"), log, VDD, 4.4e9)


def test_reset_run_too_short_for_the_frequency_fails():
    # 0.8 ns holds 3.2 periods at 4.4 GHz, not at 3.6 GHz
    with pytest.raises(r.RandomError):
        r.read_reset_run(reset_case("good"), RESET_LOG, VDD, 3.6e9)


@pytest.mark.parametrize("end,ok", [
    ({"cq0": 0.7, "cq7": 0.7, "fq0": 0.0, "fq5": 0.0}, True),
    ({"cq0": 0.7, "cq7": 0.7, "fq0": 0.0, "fq5": 0.7}, False),     # a fine bit left
    ({"cq0": 0.0, "cq7": 0.7, "fq0": 0.0, "fq5": 0.0}, False),     # a coarse bit not preset
    ({"cq0": 0.0, "cq7": 0.7, "fq0": 0.7, "fq5": 0.0}, False),     # coarse and fine swapped
])
def test_reached_compares_with_the_measurement_code(end, ok):
    data = {f"v(xdut.{n})": np.array([0.35, v]) for n, v in end.items()}
    want = {n: r.MEAS_BITS[n] for n in end}
    assert r.reached(data, VDD, want) is ok


def test_reached_mid_level_or_missing_node_raises():
    want = {"cq0": 1, "fq0": 0}
    with pytest.raises(r.RandomError):
        r.reached({"v(xdut.cq0)": np.array([0.7]), "v(xdut.fq0)": np.array([0.4])}, VDD, want)
    with pytest.raises(r.RandomError):
        r.reached({"v(xdut.cq0)": np.array([0.7])}, VDD, want)


def test_last_crossing_takes_the_latest_node_either_way():
    t = np.arange(0, 11) * 10e-12
    up = np.where(t > 25e-12, VDD, 0.0)
    down = np.where(t > 65e-12, 0.0, VDD)
    assert r.last_crossing({"time": t, "v(xdut.cq0)": up, "v(xdut.fq0)": down}, VDD, ["cq0", "fq0"]) == pytest.approx(70e-12)
    assert r.last_crossing({"time": t, "v(xdut.cq0)": down, "v(xdut.fq0)": up}, VDD, ["cq0", "fq0"]) == pytest.approx(70e-12)
    flat = np.full_like(t, VDD)
    assert r.last_crossing({"time": t, "v(xdut.cq0)": flat}, VDD, ["cq0"]) == 0.0


def test_reset_deck_sets_reset_levels_and_the_measurement_bus():
    deck = r.compose(r.DECK.read_text(), [".param fin=3.6e9", r.RESET_PARAMS])
    assert deck.index(r.RESET_PARAMS) > deck.index(".param rst_level=1 ld_level=0 bus_c=0")
    assert "Vrst rst_n 0 {rst_level*vdd}" in deck and "Vld ld 0 {ld_level*vdd}" in deck
    assert sum(f"Vc{k} c{k} 0 {{bus_c*vdd}}" in deck for k in range(8)) == 8
    assert sum(f"Vf{k} f{k} 0 0" in deck for k in range(6)) == 6
