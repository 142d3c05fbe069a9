"""Unit tests of benches/mismatch.py: the per-instance copies and the seeded draws, the code
arithmetic, the edge and duty measurements, the detector's flip, the flip pair, the worst-of
choices, the core's search, the block and scan analyses on synthetic waves, and the terms that
sum to the quarter error."""
import math
from pathlib import Path

import numpy as np
import pytest

from benches import mismatch as mm
from model.measure import MeasureError
from tests import synth
from tools import devcount as device_count

ROOT = Path(__file__).resolve().parent.parent


def devcount(name):
    """Devices of one block by tools/devcount.py, the table in doc/devices.md."""
    text = "\n".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.sp")))
    return device_count.count(device_count.parse(text), name)
PS = 1e-12
NS = 1e-9
VDD = 0.7
RAMP = 4 * PS


def wave(t, toggles, start=0.0):
    return synth.wave(t, toggles, start, VDD, RAMP)


def axis(toggle_lists, stop, extra=()):
    """Time points at every ramp corner, so linear interpolation reproduces the crossings."""
    points = {0.0, stop} | set(extra)
    for toggles in toggle_lists:
        for at in toggles:
            points |= {at - RAMP / 2, at + RAMP / 2}
    return np.array(sorted(p for p in points if 0 <= p <= stop))


NETLIST = """* a test netlist
.subckt inv a y vdd vss n=1
Np y a vdd vdd pmos_rvt l=20n nfin=2 m={n}
Nn y a vss vss nmos_rvt l=20n
+ nfin=2
C1 y 0 {cwire}
.ends
.subckt top in out vdd vss
X1 in mid vdd vss inv n=4
X2 mid out vdd vss inv
Nk out in vss vss nmos_rvt l=20n nfin=1
.ends top
"""


# ---------------------------------------------------------------- netlist and draws

def test_parse_subckts_joins_continuations_and_reads_params():
    subs = mm.parse_subckts(NETLIST)
    assert set(subs) == {"inv", "top"}
    assert subs["inv"]["ports"] == ["a", "y", "vdd", "vss"]
    assert subs["inv"]["params"] == {"n": "1"}
    assert subs["inv"]["lines"][1] == "Nn y a vss vss nmos_rvt l=20n nfin=2"
    assert len(subs["top"]["lines"]) == 3


@pytest.mark.parametrize("text", [".subckt a x\n.subckt b y\n.ends\n.ends\n", ".subckt a x\nN1 x x x x n\n",
                                  ".ends\n", "+ continued\n"])
def test_parse_subckts_refuses_garbled_netlists(text):
    with pytest.raises(mm.NetlistError):
        mm.parse_subckts(text)


def test_draw_is_reproducible_and_depends_on_seed_and_path_only():
    a = mm.draw(3, "xm2.xf_4.npa", 0.01)
    assert a == mm.draw(3, "xm2.xf_4.npa", 0.01)
    assert a != mm.draw(4, "xm2.xf_4.npa", 0.01)
    assert a != mm.draw(3, "xm2.xf_4.nna", 0.01)
    # sigma only scales it
    assert mm.draw(3, "xm2.xf_4.npa", 0.02) == pytest.approx(2 * a, rel=1e-12)
    # a known answer (a change to the hash, the salt or the normal quantile changes every seed)
    assert a == pytest.approx(float.fromhex(KNOWN_DRAW), abs=1e-15)


KNOWN_DRAW = "0x1.2a2ad2f586087p-10"   # 1.137 mV: sha256 of the salt, seed and path, normal quantile


def test_draws_have_the_sigma_asked_for():
    values = np.array([mm.draw(7, f"x{k}.n", 0.01) for k in range(4000)])
    assert abs(values.mean()) < 0.0005
    assert values.std() == pytest.approx(0.01, rel=0.05)


@pytest.mark.parametrize("path,sigma", [("Xm1.n", 0.01), ("", 0.01), ("a b", 0.01), ("x.n", -0.01),
                                        ("x.n", float("nan"))])
def test_draw_refuses_bad_paths_and_sigmas(path, sigma):
    with pytest.raises(mm.NetlistError):
        mm.draw(1, path, sigma)


def test_copier_writes_the_paths_draws_whatever_the_order():
    subs = mm.parse_subckts(NETLIST)
    one = mm.Copier(subs, 5, 0.01, "a")
    one.copy("top", "xa")
    one.copy("top", "xb")
    two = mm.Copier(subs, 5, 0.01, "b")
    two.copy("top", "xb")
    two.copy("top", "xa")
    assert one.offsets == two.offsets
    assert set(one.offsets) == {f"{p}.{d}" for p in ("xa", "xb") for d in ("x1.np", "x1.nn", "x2.np", "x2.nn", "nk")}
    # one instance is one device whatever its m: the full sigma
    assert one.offsets["xa.x1.np"] == pytest.approx(mm.draw(5, "xa.x1.np", 0.01))
    assert one.offsets["xa.x2.np"] == pytest.approx(mm.draw(5, "xa.x2.np", 0.01))
    assert one.offsets["xa.nk"] == pytest.approx(mm.draw(5, "xa.nk", 0.01))
    text = one.text()
    assert text.count("delvtrand=") == 10
    assert f"delvtrand={one.offsets['xa.nk']:.6e}" in text


PARALLEL = """* one device drawn three ways
.subckt wide a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=4
Nn y a vss vss nmos_rvt l=20n nfin=4
.ends
.subckt multi a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1 m=4
Nn y a vss vss nmos_rvt l=20n nfin=2 m=2
.ends
.subckt split a y vdd vss
Nq vdd a y vdd pmos_rvt l=20n nfin=2
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
Nm vss a y vss nmos_rvt l=20n nfin=2
Nk y y vss vss nmos_rvt l=20n nfin=2
.ends
"""


def test_copier_draws_one_offset_a_device_as_drawn():
    subs = mm.parse_subckts(PARALLEL)
    cp = mm.Copier(subs, 9, 0.01, "w")
    for name in ("wide", "multi", "split"):
        cp.copy(name, "xa" if name == "wide" else f"x{name}")
    off = cp.offsets
    # nfin and m take nothing off sigma
    assert off["xa.np"] == pytest.approx(mm.draw(9, "xa.np", 0.01))
    assert off["xmulti.np"] == pytest.approx(mm.draw(9, "xmulti.np", 0.01))
    assert off["xmulti.nn"] == pytest.approx(mm.draw(9, "xmulti.nn", 0.01))
    # parallel instances on the same nets (drain and source swapped too) share one draw, at the
    # least name; a device on other nets draws its own
    assert off["xsplit.nq"] == off["xsplit.np"] == pytest.approx(mm.draw(9, "xsplit.np", 0.01))
    assert off["xsplit.nm"] == off["xsplit.nn"] == pytest.approx(mm.draw(9, "xsplit.nm", 0.01))
    assert off["xsplit.nk"] == pytest.approx(mm.draw(9, "xsplit.nk", 0.01))
    assert len({off["xsplit.np"], off["xsplit.nm"], off["xsplit.nk"]}) == 3
    # the order of the lines does not move a draw
    again = mm.Copier(mm.parse_subckts(PARALLEL.replace("Nq vdd a y", "Nz vdd a y")), 9, 0.01, "v")
    again.copy("split", "xsplit")
    assert again.offsets["xsplit.nz"] == off["xsplit.np"]


def test_copier_without_a_seed_writes_zero_offsets():
    cp = mm.Copier(mm.parse_subckts(NETLIST), None, 0.01, "nom")
    cp.copy("top", "xa")
    assert set(cp.offsets.values()) == {0.0}
    assert cp.text().count("delvtrand=0.000000e+00") == 5


@pytest.mark.parametrize("text,error", [
    (".subckt top a\nX1 a nothing\n.ends\n", "no .subckt nothing"),
    (".subckt inv a y\nN1 y a 0 0 n\n.ends\n.subckt top a\nX1 a inv\n.ends\n", "1 nodes"),
    (".subckt top a\nN1 a a 0 0 n delvtrand=0.1\n.ends\n", "already"),
    (".subckt top a\nN1 a a 0 0 n m={k}\n.ends\n", "no value"),
    (".subckt top a\nN1 a a 0 0 n m=0.5\n.ends\n", "multiplier"),
    (".subckt top a\nN1 a a n l=20n\n.ends\n", "four nets"),
])
def test_copier_refuses_what_it_cannot_copy(text, error):
    with pytest.raises(mm.NetlistError, match=error):
        mm.Copier(mm.parse_subckts(text), 1, 0.01, "t").copy("top", "xt")


def test_copier_copies_every_device_of_the_real_cells():
    cells = "".join((ROOT / "cells" / f"{n}.sp").read_text() for n in ("lq_seg", "lq_inbuf"))
    cp = mm.Copier(mm.parse_subckts(cells), 1, 0.01, "t")
    cp.copy("lq_seg", "xm2")
    assert len(cp.offsets) == devcount("lq_seg")
    assert "xm2.xl3.nip" in cp.offsets and "xm2.xf_2.npa" in cp.offsets


# ---------------------------------------------------------------- codes

def test_code_bits_and_hand_overs():
    assert mm.code_bits((2, 5)) == (1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0)
    assert mm.code_at(30, 1) == (1, 30)
    assert mm.code_at(64, 1) == (2, 64 - mm.K_FINE)
    assert mm.code_at(-1, 1) == (0, mm.K_FINE - 1)
    for bad in ((1, 64), (8, 0), (-1, 3)):
        with pytest.raises(MeasureError):
            mm.code_bits(bad)
    with pytest.raises(MeasureError):
        mm.code_at(-1, 0)
    with pytest.raises(MeasureError):
        mm.code_at(63 + mm.K_FINE + 1, 1)


# ---------------------------------------------------------------- edges and duty

def test_first_after_and_nearest():
    edges = np.array([1.0, 2.0, 3.0]) * NS
    assert mm.first_after(edges, 1.5 * NS, 1 * NS) == 2 * NS
    assert mm.nearest(edges, 2.2 * NS, 0.3 * NS) == 2 * NS
    with pytest.raises(MeasureError):
        mm.first_after(edges, 3.0 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        mm.first_after(edges, 1.5 * NS, 0.4 * NS)
    with pytest.raises(MeasureError):
        mm.nearest(edges, 2.5 * NS, 0.3 * NS)


def test_duty_known_answer_and_swapped_edges():
    assert mm.duty_pct(1.0 * NS, 1.1 * NS, 0.25 * NS) == pytest.approx(40.0)
    with pytest.raises(MeasureError):
        mm.duty_pct(1.1 * NS, 1.0 * NS, 0.25 * NS)
    with pytest.raises(MeasureError):
        mm.duty_pct(1.0 * NS, 1.3 * NS, 0.25 * NS)
    with pytest.raises(MeasureError):
        mm.duty_pct(float("nan"), 1.1 * NS, 0.25 * NS)


# ---------------------------------------------------------------- the detector's flip

def test_threshold_known_answer():
    e = [-3, -2, -1, 0, 1, 2]
    flip, below, above, wrong = mm.threshold(e, [1, 1, 1, 0, 0, 0])
    assert (flip, below, above, wrong) == (-0.5, -1, 0, 0)
    # the flip sits below the errors read 0: a swapped decision sense moves it
    assert mm.threshold(e, [1, 1, 1, 1, 1, 0])[0] == 1.5


def test_threshold_through_alternating_decisions():
    e = [-2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0]
    d = [1, 1, 0, 1, 0, 0, 0]
    flip, below, above, wrong = mm.threshold(e, d)
    assert wrong == 1
    assert below == -1.0 and above == 0.5
    assert flip == pytest.approx(-0.25)


@pytest.mark.parametrize("e,d", [([1, 2, 3], [1, 1, 1]), ([1, 2, 3], [0, 0, 0]), ([1], [1]),
                                 ([1, 2], [1, 2]), ([1, float("nan")], [1, 0]), ([1, 2, 3], [1, 0])])
def test_threshold_refuses_missing_or_garbled_pairs(e, d):
    with pytest.raises(MeasureError):
        mm.threshold(e, d)


# ---------------------------------------------------------------- flip pair, crossings, worst of

def test_crossing_position_and_flip_pair():
    p = [8, 9, 10, 11]
    e = [-4.0, -2.0, -1.0, 1.0]
    assert mm.crossing_position(p, e, -1.5) == pytest.approx(9.5)
    assert mm.crossing_position(p[::-1], e[::-1], 0.0) == pytest.approx(10.5)
    assert mm.flip_pair(9.5) == (9, 10)
    assert mm.flip_pair(10.0) == (10, 11)
    assert mm.flip_pair(-0.3) == (-1, 0)
    with pytest.raises(MeasureError):
        mm.crossing_position(p, e, 2.0)
    with pytest.raises(MeasureError):
        mm.crossing_position(p, [-4.0, -2.0, -3.0, 1.0], -1.0)
    with pytest.raises(MeasureError):
        mm.flip_pair(float("nan"))


def test_worst_abs_and_extreme_pick_the_worst_in_either_order():
    assert mm.worst_abs({"a": 1.0, "b": -3.0, "c": 2.0}) == ("b", -3.0)
    assert mm.worst_abs({"c": 2.0, "b": -3.0, "a": 1.0}) == ("b", -3.0)
    assert mm.worst_abs({"a": 2.0, "b": -2.0}) == ("a", 2.0)
    assert mm.extreme({"a": 49.0, "b": 48.5}, False) == ("b", 48.5)
    assert mm.extreme({"b": 48.5, "a": 49.0}, False) == ("b", 48.5)
    assert mm.extreme({"a": 51.0, "b": 52.5}, True) == ("b", 52.5)
    assert mm.extreme({"b": 52.5, "a": 51.0}, True) == ("b", 52.5)
    for bad in ({}, {"a": float("nan")}, {"a": None}):
        with pytest.raises(MeasureError):
            mm.worst_abs(bad)
        with pytest.raises(MeasureError):
            mm.extreme(bad, True)


def test_anchored_and_interp():
    core = {9: 1.0, 10: 2.0}
    scan = {7: 0.2, 8: 0.5, 9: 0.9, 10: 1.3, 11: 1.8}
    assert mm.anchored(core, scan, 9) == pytest.approx(1.0)
    assert mm.anchored(core, scan, 10) == pytest.approx(2.0)
    assert mm.anchored(core, scan, 7) == pytest.approx(1.0 - 0.7)
    assert mm.anchored(core, scan, 11) == pytest.approx(2.0 + 0.5)
    with pytest.raises(MeasureError):
        mm.anchored(core, scan, 12)
    assert mm.interp_at({3: 1.0, 4: 3.0}, 3.25) == 1.5
    with pytest.raises(MeasureError):
        mm.interp_at({3: 1.0}, 3.25)


# ---------------------------------------------------------------- terms

def test_quarter_terms_known_answer_and_signs():
    # masters 2 ps slower in all: the loop shortens the line, the code shift is -0.5 ps
    terms, residual = mm.quarter_terms(systematic=-0.4, code_shift=-0.5, d_masters_sum=2.0, d_pd=0.0,
                                       d_skew_mpd=0.0, d_slave=0.3, d_buffers=-0.2, d_skew_so=0.1,
                                       dither=0.05, figure=-0.65)
    assert terms["masters"] == pytest.approx(-0.5)
    assert terms["detector"] == 0.0
    assert terms["slave"] == 0.3 and terms["buffers"] == -0.2
    assert terms["replica_skew"] == pytest.approx(0.1)
    assert residual == pytest.approx(0.0, abs=1e-12)
    # the shift shared in proportion: the detector's flip 1 ps later and the masters 1 ps slower
    # cancel in the level but each keeps its share
    terms, residual = mm.quarter_terms(systematic=0.0, code_shift=0.6, d_masters_sum=-1.0, d_pd=2.0,
                                       d_skew_mpd=0.0, d_slave=0.0, d_buffers=0.0, d_skew_so=0.0,
                                       dither=0.0, figure=0.6)
    assert terms["masters"] == pytest.approx(0.2)
    assert terms["detector"] == pytest.approx(0.4)
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_quarter_terms_sum_to_the_figure_and_refuse_garbage():
    terms, residual = mm.quarter_terms(1.0, 0.7, 1.5, -0.4, 0.2, 0.3, 0.1, -0.2, 0.1, 2.0)
    assert sum(terms.values()) + residual == pytest.approx(2.0)
    assert residual == pytest.approx(2.0 - (1.0 + 0.7 + 0.3 + 0.1 - 0.2 + 0.1))
    with pytest.raises(MeasureError):
        mm.quarter_terms(1.0, float("nan"), 1.5, -0.4, 0.2, 0.3, 0.1, -0.2, 0.1, 2.0)
    assert mm.largest_term({"systematic": 5.0, "slave": -1.0, "masters": 0.5}) == ("slave", -1.0)


# ---------------------------------------------------------------- statistical figures

def seed_terms(slave, masters, dither=0.0):
    return {"systematic": -0.5, "slave": slave, "masters": masters, "detector": 0.0, "buffers": 0.0,
            "replica_skew": 0.0, "dither": dither}


def test_quarter_sigma_and_three_sigma_known_answer():
    # slave +-1 ps (spread sqrt 2), masters +-0.5 ps (spread sqrt 0.5): sigma sqrt 2.5; dither
    # is no mismatch term and moves nothing
    terms = {1: seed_terms(1.0, 0.5, dither=5.0), 2: seed_terms(-1.0, -0.5, dither=-5.0)}
    sigma, spreads = mm.quarter_sigma(terms)
    assert spreads["slave"] == pytest.approx(math.sqrt(2))
    assert spreads["masters"] == pytest.approx(math.sqrt(0.5))
    assert sigma == pytest.approx(math.sqrt(2.5))
    assert "dither" not in spreads
    # the systematic term's magnitude, either sign
    assert mm.quarter_three_sigma(-0.5, sigma) == pytest.approx(0.5 + 3 * math.sqrt(2.5))
    assert mm.quarter_three_sigma(0.5, sigma) == pytest.approx(0.5 + 3 * math.sqrt(2.5))


def test_quarter_sigma_refuses_one_seed_or_a_garbled_term():
    with pytest.raises(MeasureError, match="two seeds"):
        mm.quarter_sigma({1: seed_terms(1.0, 0.5)})
    with pytest.raises(MeasureError, match="not a number"):
        mm.quarter_sigma({1: seed_terms(1.0, 0.5), 2: seed_terms(float("nan"), 0.5)})
    with pytest.raises(MeasureError):
        mm.quarter_three_sigma(float("nan"), 1.0)
    with pytest.raises(MeasureError):
        mm.quarter_three_sigma(0.5, -1.0)


def test_systematic_worst_over_edges_and_states_in_either_order():
    # at p0 = 9.5: rise ld low -2.0, fall ld high +1.5, the others smaller
    values = {("rise", "high"): 0.2, ("rise", "low"): -2.0, ("fall", "high"): 1.5, ("fall", "low"): 0.1}
    quarter = {k: {9: v - 0.1, 10: v + 0.1} for k, v in values.items()}
    assert mm.systematic_worst(quarter, 9.5) == ("rise ld low", pytest.approx(-2.0))
    swapped = {k: {p: -x for p, x in v.items()} for k, v in quarter.items()}
    swapped[("fall", "high")] = {9: 2.4, 10: 2.6}
    assert mm.systematic_worst(swapped, 9.5) == ("fall ld high", pytest.approx(2.5))
    with pytest.raises(MeasureError):
        mm.systematic_worst(quarter, 10.5)


def test_duty_three_sigma_known_answer_in_either_order():
    # 3g6 out0 spread 0.1 * sqrt 2, 4g4 out90 spread sqrt 0.5
    nominal = {"3g6 out0": (49.0, 49.5), "4g4 out90": (48.5, 49.0)}
    by_seed = {"3g6 out0": [49.0, 49.2], "4g4 out90": [48.0, 49.0]}
    low, high = mm.duty_three_sigma(nominal, by_seed)
    assert low == ("4g4 out90", pytest.approx(48.5 - 3 * math.sqrt(0.5)))
    assert high == ("4g4 out90", pytest.approx(49.0 + 3 * math.sqrt(0.5)))
    low, high = mm.duty_three_sigma(dict(reversed(list(nominal.items()))), dict(reversed(list(by_seed.items()))))
    assert low[0] == "4g4 out90" and high[0] == "4g4 out90"
    # the wider spread on the other output: it now sets both ends
    by_seed = {"3g6 out0": [48.0, 50.0], "4g4 out90": [48.0, 48.2]}
    low, high = mm.duty_three_sigma(nominal, by_seed)
    assert low == ("3g6 out0", pytest.approx(49.0 - 3 * math.sqrt(2)))
    assert high == ("3g6 out0", pytest.approx(49.5 + 3 * math.sqrt(2)))


@pytest.mark.parametrize("by_seed", [{"3g6 out0": [49.0]}, {"3g6 out0": [49.0, float("nan")]},
                                     {"3g6 out90": [49.0, 49.2]}, {}])
def test_duty_three_sigma_refuses_garbled_seeds(by_seed):
    with pytest.raises(MeasureError):
        mm.duty_three_sigma({"3g6 out0": (49.0, 49.5)}, by_seed)


def test_parse_seeds_reads_ranges_and_refuses_garbage():
    assert mm.parse_seeds("1001-1032") == tuple(range(1001, 1033))
    assert mm.parse_seeds("9-24") == tuple(range(9, 25))
    assert mm.parse_seeds("3, 5-6") == (3, 5, 6)
    for bad in ("", "7", "5-3", "0-4", "1-3,2", "a-b", "1;2"):
        with pytest.raises(mm.BenchError):
            mm.parse_seeds(bad)


# ---------------------------------------------------------------- sources and plans

def test_reference_edges_and_periods():
    text, rises, falls = mm.reference([250 * PS, 200 * PS], 50 * PS)
    assert np.allclose(rises / PS, [57.5, 307.5])
    assert np.allclose(falls / PS, [182.5, 407.5])
    assert text.startswith("Vck src 0 pwl(")
    with pytest.raises(MeasureError):
        mm.reference([20 * PS], 50 * PS)


def test_bus_pwl_moves_only_the_bits_that_change():
    text = mm.bus_pwl([(0.0, (1, 5)), (100 * PS, (1, 6))])
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["Vc0"] == "Vc0 c0 0 {1*vdd}"
    assert "pwl" in lines["Vf0"] and "pwl" in lines["Vf1"] and "pwl" not in lines["Vf2"]
    with pytest.raises(MeasureError):
        mm.bus_pwl([(5 * PS, (1, 5))])
    with pytest.raises(MeasureError):
        mm.bus_pwl([(0.0, (1, 5)), (10 * PS, (1, 6))])


def test_scan_plan_times_each_code_after_it_lands():
    periods, schedule, timed = mm.scan_plan([(3.6e9, (1, 5)), (3.6e9, (1, 6)), (4.4e9, (1, 7))], 2)
    ta, tb = 1 / 3.6e9, 1 / 4.4e9
    assert np.allclose(periods, [ta, ta, ta, ta, ta, tb, tb, tb])
    assert timed == [2, 4, 6]
    # each change in the low phase of the period before its slot's first period
    assert schedule[1][0] == pytest.approx(2 * ta + 0.75 * ta)
    assert schedule[2][0] == pytest.approx(4 * ta + 0.75 * ta)
    periods, schedule, timed = mm.scan_plan([(3e9, (0, 0)), (3e9, (0, 63))], 1)
    assert timed == [2, 3] and len(periods) == 4
    with pytest.raises(MeasureError):
        mm.scan_plan([], 2)


def test_wider_sweep_for_a_flip_at_the_end_or_outside():
    inside = {"flip_ps": 0.3, "error_less_offset_ps": 0.5, "swept": (-1.25, 1.25)}
    assert mm.wider_sweep(inside) is None
    assert mm.wider_sweep({**inside, "flip_ps": 1.9}) == pytest.approx(2 * mm.PD_SEED_HALF)
    assert mm.wider_sweep({**inside, "flip_ps": -1.0}) == pytest.approx(2 * mm.PD_SEED_HALF)
    assert mm.wider_sweep({**inside, "flip_ps": None}) == pytest.approx(mm.PD_SEED_WIDE * mm.PD_SEED_HALF)
    assert mm.PD_SEED_WIDE * mm.PD_SEED_HALF > 2 * mm.PD_SEED_HALF


def line_windows(plan, seg_a, seg_b, ckm_ps=30.0, ramp=20 * PS):
    """Each master's latch window behind A's timed rise with the bus at B (s): from the later of
    its output's rise and the bus's arrival to its input's fall, the masters ahead of it already
    at B as that fall passes them."""
    periods, highs, schedule, t0, timed = plan
    _, rises, falls = mm.reference(periods, t0, highs)
    bus = schedule[-1][0] + ramp
    ckm_rise, ckm_fall = rises[timed[0]] + ckm_ps * PS, falls[timed[0]] + ckm_ps * PS
    return [ckm_fall + sum(seg_b[:k]) * PS - max(ckm_rise + sum(seg_a[:k + 1]) * PS, bus) for k in range(4)]


def test_line_plan_gives_every_master_a_wide_window():
    ta, tb = 1 / 3.6e9, 1 / 4.4e9
    plan = mm.line_plan((1, 38), (1, 9))
    periods, highs, schedule, t0, timed = plan
    assert timed == (0, 1) and len(periods) == len(highs) == 3
    assert periods[1] == pytest.approx(tb) and highs[1] == pytest.approx(tb / 2)
    # A's rise stays high for 0.75 of its period, then half a 4.4 GHz period low before B's rise
    assert highs[0] == pytest.approx(0.75 * ta) and periods[0] - highs[0] == pytest.approx(tb / 2)
    assert schedule[0] == (0.0, "measure") and schedule[1][1] == (1, 38) and schedule[2][1] == (1, 9)
    assert 40 * PS < schedule[1][0] < t0 - 60 * PS
    # segments of a quarter period at A and at B (tt): every window well over B's quarter period,
    # where a fall half of A's period after the rise left the fourth master some 15 ps
    wide = line_windows(plan, [69.0] * 4, [56.5] * 4)
    assert min(wide) > tb / 4 + 30 * PS
    narrow = line_windows((periods, [ta / 2, tb / 2, tb / 2], schedule, t0, timed), [69.0] * 4, [56.5] * 4)
    assert narrow[3] < 35 * PS
    # the bus moves after the start-up pulse and before the first master's window shuts
    assert t0 + ta / 4 < schedule[2][0] < t0 + 0.75 * ta - 60 * PS
    bus = mm.bus_pwl(schedule)
    assert "Vc7 c7 0 pwl(0 {1*vdd} 60.0000p {1*vdd} 80.0000p {0*vdd})" in bus
    assert "Vf1 f1 0 pwl(0 {0*vdd} 60.0000p {0*vdd} 80.0000p {1*vdd}" in bus


def test_line_plan_with_settling_periods():
    ta, tb = 1 / 3.6e9, 1 / 4.4e9
    periods, highs, schedule, t0, timed = mm.line_plan((1, 38), (1, 9), settle=1)
    assert timed == (1, 3)
    assert periods[0] == pytest.approx(ta) and highs[0] == pytest.approx(ta / 2)
    assert highs[1] == pytest.approx(0.75 * ta) and periods[2] == pytest.approx(tb)
    # the bus moves behind A's timed rise, not behind the settling one
    assert schedule[2][0] == pytest.approx(t0 + ta + 0.45 * ta)
    assert min(line_windows((periods, highs, schedule, t0, timed), [69.0] * 4, [56.5] * 4)) > tb / 4 + 30 * PS
    with pytest.raises(MeasureError):
        mm.line_plan((1, 38), (1, 9), settle=mm.LINE_SETTLE_MAX + 1)


def test_reference_with_own_high_times():
    text, rises, falls = mm.reference([300 * PS, 200 * PS], 50 * PS, [200 * PS, 100 * PS])
    assert np.allclose((falls - rises) / PS, [200, 100])
    with pytest.raises(MeasureError):
        mm.reference([300 * PS], 50 * PS, [295 * PS])
    with pytest.raises(MeasureError):
        mm.reference([300 * PS, 200 * PS], 50 * PS, [150 * PS])


def test_sweep_offsets():
    offs = mm.sweep_offsets(0.5, 1.0, 0.5)
    assert offs == [1.5, 1.0, 0.5, 0.0, -0.5, 0.0, 0.5, 1.0, 1.5]
    assert mm.sweep_offsets(0.5, 1.0, 0.5, False) == [1.5, 1.0, 0.5, 0.0, -0.5]
    assert mm.pd_plan(offs)[:3] == [1.5, 1.5, 1.5]
    with pytest.raises(MeasureError):
        mm.sweep_offsets(0, 0, 0.5)


# ---------------------------------------------------------------- the core's search

def test_core_next_moves_to_the_flip():
    # one code read, the flip above it: go up by the slope's estimate
    assert mm.core_next({10: -3.0}, -1.0, 1.0, [1, 0]) == 12
    # and never more than three codes
    assert mm.core_next({10: -9.0}, -1.0, 1.0, [1, 0]) == 13
    # the flip below (at 8.5): down to the nearer code of its pair
    assert mm.core_next({10: 0.5}, -1.0, 1.0, [1, 0]) == 9
    # two adjacent codes bracket it: done
    assert mm.core_next({9: -2.7, 10: -0.9}, -1.5, 1.0, [1, 0]) is None
    assert mm.flip_bracket({9: -2.7, 10: -0.9}, -1.5) == (9, 10)
    assert mm.flip_bracket({9: -2.7, 10: -0.9}, -0.5) is None
    # codes on both sides, not adjacent: in between
    assert mm.core_next({8: -4.5, 11: 1.0}, -1.5, 1.0, [1, 0]) == 9
    # no flip seen yet: one-sided decisions move towards the guess
    assert mm.core_next({10: -4.0}, None, 1.0, [1, 1, 1]) == 10 + math.floor(mm.E_LOW_GUESS_PS + 4.0)
    assert mm.core_next({10: 2.0}, None, 1.0, [0, 0]) == max(7, 10 + math.ceil(mm.E_LOW_GUESS_PS - 2.0))


def test_core_next_refuses_what_it_cannot_follow():
    with pytest.raises(MeasureError):
        mm.core_next({}, -1.0, 1.0, [1])
    with pytest.raises(MeasureError):
        mm.core_next({9: 1.0, 10: -1.0}, 0.0, 1.0, [1, 0])
    with pytest.raises(MeasureError):
        mm.core_next({9: -3.0}, None, 1.0, [1, 0])


def test_guess_position_takes_the_coarse_code_the_decoder_loads():
    table = {(0, 0): 35.0, (0, 63): 60.0, (1, 0): 51.0, (1, 63): 76.0, (2, 0): 67.0, (2, 63): 92.0}
    # 55.5 ps: C0 f52 and C1 f11 both reach it; C1 serves from f10 (51 + 10/63 * 25 = 54.97)
    assert mm.guess_position(table, 55.5, 32) == (1, 11)
    assert mm.guess_position(table, 54.0, 32) == (0, 48)
    with pytest.raises(MeasureError):
        mm.guess_position(table, 99.0, 32)
    with pytest.raises(MeasureError):
        mm.guess_position({(0, 0): 40.0, (0, 63): 30.0}, 35.0, 32)


# ---------------------------------------------------------------- analyses on synthetic waves

TA, TB = 1 / 3.6e9, 1 / 4.4e9
SEG_A, SEG_B = [66.0, 68.0, 69.0, 67.0], [55.0, 56.0, 57.0, 56.5]
PATH = {"ckm": 30.0, "ckpd": 29.8, "cks": 30.1, "cko": 29.9}
SLAVE = {"a": (66.5, 66.0), "b": (55.2, 54.9)}      # rise, fall
OBUF0, OBUF90 = (31.7, 32.3), (33.0, 33.3)


def block_waves(plan, seg_at):
    """Waves of every block node for a plan (line_plan or output_plan): period i's edges take
    code A's delays when seg_at(i) is "a", else B's."""
    periods, highs, _, t0, _ = plan((1, 38), (1, 9))
    _, rises, falls = mm.reference(periods, t0, highs)
    tog = {n: [] for n in mm.LINE_PROBES + ["ck_s", "ck_o", "s1", "out0", "out90"]}
    for i, (r, f) in enumerate(zip(rises, falls)):
        seg, (sr, sf) = (SEG_A, SLAVE["a"]) if seg_at(i) == "a" else (SEG_B, SLAVE["b"])
        for edge_t, k in ((r, 0), (f, 1)):
            tog["ck_pad"].append(edge_t)
            ckm = edge_t + PATH["ckm"] * PS
            tog["ck_m"].append(ckm)
            tog["ck_pd"].append(edge_t + PATH["ckpd"] * PS)
            at = ckm
            for j in range(4):
                at += seg[j] * PS
                tog[f"m{j + 1}"].append(at)
            cks, cko = edge_t + PATH["cks"] * PS, edge_t + PATH["cko"] * PS
            tog["ck_s"].append(cks)
            tog["ck_o"].append(cko)
            s1 = cks + (sr if k == 0 else sf) * PS
            tog["s1"].append(s1)
            tog["out0"].append(cko + OBUF0[k] * PS)
            tog["out90"].append(s1 + OBUF90[k] * PS)
    stop = rises[-1] + 2 * TB
    # the masters store A until rise 0 has left the line, then B (before rise 1 enters it)
    change = (tog["m4"][0] + tog["ck_m"][2]) / 2
    t = axis(tog.values(), stop, extra=[change])
    w = {"time": t, **{n: wave(t, v) for n, v in tog.items()}}
    for j in range(1, 5):
        for i, (a, b) in enumerate(zip(mm.code_bits((1, 38)), mm.code_bits((1, 9)))):
            name = f"xm{j}.cq{i}" if i < 7 else (f"xm{j}.fq{i - 8}" if i >= 8 else None)
            if name:
                w[name] = np.where(t < change, a * VDD, b * VDD)
    return w, periods, rises, falls


def test_line_figures_known_answers():
    w, periods, rises, falls = block_waves(mm.line_plan, lambda i: "a" if i == 0 else "b")
    figs = mm.line_figures(w, VDD, periods, rises, ((1, 38), (1, 9)))
    a, b = figs["a"], figs["b"]
    assert np.allclose(a["seg_rise_ps"], SEG_A, atol=1e-6)
    assert np.allclose(b["seg_rise_ps"], SEG_B, atol=1e-6)
    assert a["skew_mpd_ps"] == pytest.approx(-0.2, abs=1e-6)
    assert mm.line_error(a, 3.6e9) == pytest.approx(sum(SEG_A) + 0.2 - TA / PS, abs=1e-6)


def test_line_figures_take_each_code_from_its_own_edge():
    # the line deck times code B on rise 1: a deck whose rise 1 still had A's delays reads A's
    w, periods, rises, falls = block_waves(mm.line_plan, lambda i: "a" if i <= 1 else "b")
    assert np.allclose(mm.line_figures(w, VDD, periods, rises, ((1, 38), (1, 9)))["b"]["seg_rise_ps"], SEG_A, atol=1e-6)


def test_line_figures_fail_on_a_missing_edge():
    w, periods, rises, falls = block_waves(mm.line_plan, lambda i: "a" if i == 0 else "b")
    w = dict(w)
    w["m4"] = np.zeros_like(w["m4"])
    with pytest.raises(MeasureError):
        mm.line_figures(w, VDD, periods, rises, ((1, 38), (1, 9)))


def test_line_figures_refuse_a_master_that_took_the_next_code_early():
    w, periods, rises, falls = block_waves(mm.line_plan, lambda i: "a" if i == 0 else "b")
    w = dict(w)
    # the fourth master's fine bit 0 (set at f9, clear at f38) already set as rise 0 passes
    w["xm4.fq0"] = np.full_like(w["time"], VDD)
    with pytest.raises(MeasureError, match="master 4 stores C1 f39"):
        mm.line_figures(w, VDD, periods, rises, ((1, 38), (1, 9)))


def output_fig(slave=(66.5, 66.0), obuf0=OBUF0, obuf90=OBUF90, skew=0.2, per=TA):
    """An output path's figures as scan_figures gives them, from delays (ps)."""
    fig = {}
    for k, edge in enumerate(mm.EDGES):
        fig.update({f"skew_so_{edge}_ps": skew, f"inbuf_s_{edge}_ps": 30.0 + skew, f"inbuf_o_{edge}_ps": 30.0,
                    f"slave_{edge}_ps": slave[k], f"obuf0_{edge}_ps": obuf0[k], f"obuf90_{edge}_ps": obuf90[k],
                    f"q_{edge}_ps": skew + slave[k] + obuf90[k] - obuf0[k] - per / 4 / PS})
    fig["duty_out0_pct"] = 100 * (per / 2 / PS + obuf0[1] - obuf0[0]) / (per / PS)
    fig["duty_out90_pct"] = 100 * (per / 2 / PS + slave[1] + obuf90[1] - slave[0] - obuf90[0]) / (per / PS)
    return fig


def test_line_and_output_changes_and_duty_shares():
    nom = {"seg_rise_ps": SEG_A, "skew_mpd_ps": -0.2}
    seed = {"seg_rise_ps": [x + d for x, d in zip(SEG_A, (1.0, -0.5, 0.0, 2.0))], "skew_mpd_ps": 0.1}
    ch = mm.line_changes(seed, nom)
    assert np.allclose(ch["masters"], [1.0, -0.5, 0.0, 2.0])
    assert ch["skew_mpd"] == pytest.approx(0.3)
    # the line's error: the masters' 2.5 ps less the skew's 0.3 ps
    assert ch["e"] == pytest.approx(2.2)
    out = mm.output_changes(output_fig(slave=(66.5, 66.4)), output_fig(), TA / PS)
    assert out["slave_fall"] == pytest.approx(0.4) and out["slave_rise"] == 0
    assert out["q_fall"] == pytest.approx(0.4)
    assert out["duty_out90"] == pytest.approx(100 * 0.4 / (TA / PS))
    assert out["duty_terms"]["out90"]["slave"] == pytest.approx(100 * 0.4 / (TA / PS))
    assert out["duty_terms"]["out0"]["obuf"] == 0
    # a slower rise lowers the duty
    out = mm.output_changes(output_fig(obuf0=(32.0, 32.3)), output_fig(), TA / PS)
    assert out["duty_terms"]["out0"]["obuf"] == pytest.approx(-100 * 0.3 / (TA / PS))


def test_line_ratio_known_and_refused():
    r = {"nom_line": {"a": {"seg_rise_ps": [68.0] * 4}, "b": {"seg_rise_ps": [56.0] * 4}},
         "nom_scan": {"3g6": {38: {"slave_rise_ps": 66.0}}, "4g4": {9: {"slave_rise_ps": 55.0}}},
         "block_pos": {"3g6": 38, "4g4": 9}}
    assert mm.line_ratio(r) == pytest.approx(48.0 / 44.0)
    r["nom_scan"]["4g4"][9]["slave_rise_ps"] = 65.5
    with pytest.raises(MeasureError):
        mm.line_ratio(r)


def output_waves(slots_, per_code, slave_of, t0=60 * PS):
    periods, schedule, timed = mm.scan_plan(slots_, per_code)
    _, rises, falls = mm.reference(periods, t0)
    # the code each period's edges see: a slot's code from its first period's next rise on
    code_of = {}
    for k, first in enumerate(timed):
        for i in range(first, len(periods)):
            code_of[i] = k
    tog = {n: [] for n in mm.OUTPATH_PROBES}
    for i, (r, f) in enumerate(zip(rises, falls)):
        k = code_of.get(i, 0)
        for edge_t, e in ((r, 0), (f, 1)):
            tog["ck_pad"].append(edge_t)
            cks, cko = edge_t + 30.1 * PS, edge_t + 29.9 * PS
            tog["ck_s"].append(cks)
            tog["ck_o"].append(cko)
            s1 = cks + slave_of(k)[e] * PS
            tog["s1"].append(s1)
            tog["out0"].append(cko + OBUF0[e] * PS)
            tog["out90"].append(s1 + OBUF90[e] * PS)
    # the slave stores slot k's code from the rise that lands it (timed - 1) on
    lands = [0.0] + [rises[timed[k] - 1] + 30.1 * PS + slave_of(k - 1)[0] * PS + 10 * PS for k in range(1, len(timed))]
    t = axis(tog.values(), rises[-1] + periods[-1], extra=lands[1:])
    w = {"time": t, **{n: wave(t, v) for n, v in tog.items()}}
    for i in range(14):
        if i == 7:
            continue
        name = f"xs1.cq{i}" if i < 7 else f"xs1.fq{i - 8}"
        level = np.zeros_like(t)
        for at, (_, code) in zip(lands, slots_):
            level = np.where(t >= at, mm.code_bits(code)[i] * VDD, level)
        w[name] = level
    return w, periods, timed, rises, falls


def test_table_delays_read_each_slots_slave():
    slots_ = [(3e9, (0, 0)), (3e9, (0, 63)), (3e9, (1, 0))]
    delays = [(35.0, 34.0), (60.0, 59.0), (51.0, 50.5)]
    w, periods, timed, rises, falls = output_waves(slots_, 1, lambda k: delays[k])
    got = mm.table_delays(w, VDD, periods, timed, rises, [c for _, c in slots_])
    assert np.allclose(got, [35.0, 60.0, 51.0], atol=1e-6)


def test_scan_figures_known_answers():
    slots_ = [(3.6e9, (1, 37)), (3.6e9, (1, 38)), (4.4e9, (1, 9))]
    delays = [(65.0, 64.6), (65.5, 65.0), (55.0, 54.6)]
    w, periods, timed, rises, falls = output_waves(slots_, 2, lambda k: delays[k])
    got = mm.scan_figures(w, VDD, periods, timed, rises, falls, [c for _, c in slots_])
    for g, (dr, df), per in zip(got, delays, (TA, TA, TB)):
        assert g["slave_rise_ps"] == pytest.approx(dr, abs=1e-6)
        assert g["slave_fall_ps"] == pytest.approx(df, abs=1e-6)
        assert g["q_rise_ps"] == pytest.approx(0.2 + dr + 33.0 - 31.7 - per / 4 / PS, abs=1e-6)
        assert g["q_fall_ps"] == pytest.approx(0.2 + df + 33.3 - 32.3 - per / 4 / PS, abs=1e-6)
        # the high time from the rise to the fall, each through its own path
        assert g["duty_out0_pct"] == pytest.approx(100 * (per / 2 / PS + 32.3 - 31.7) / (per / PS), abs=1e-6)
        assert g["duty_out90_pct"] == pytest.approx(100 * (per / 2 / PS + df + 33.3 - dr - 33.0) / (per / PS), abs=1e-6)
        assert g["skew_so_rise_ps"] == pytest.approx(0.2, abs=1e-6)
        assert g["inbuf_o_fall_ps"] == pytest.approx(29.9, abs=1e-6)
        assert g["obuf90_fall_ps"] == pytest.approx(33.3, abs=1e-6)
        assert g["obuf0_rise_ps"] == pytest.approx(31.7, abs=1e-6)


def pd_waves(shifts, flip_ps):
    """Synthetic detector sweep: m4 trails ck_pd by each shift; sb reads 1 below flip_ps.
    Returns the waves and each cycle's read instant."""
    per = 1 / mm.PD_FIN
    tog_pd, tog_m4, levels = [], [], []
    t0 = 0.4 * per
    for k, s in enumerate(shifts):
        pd = t0 + k * per + 30 * PS
        tog_pd += [pd, pd + per / 2]
        tog_m4 += [pd + s * PS, pd + s * PS + per / 2]
        levels.append((pd + 0.3 * per, VDD if s < flip_ps else 0.0))
    t = axis([tog_pd, tog_m4], t0 + len(shifts) * per + per, extra=[lv[0] for lv in levels])
    sb = np.zeros_like(t)
    for at, v in levels:
        sb = np.where(t >= at, v, sb)
    return {"time": t, "ck_pd": wave(t, tog_pd), "ck_m4": wave(t, tog_m4), "xpd.sb": sb}, [a for a, _ in levels]


def test_a_seed_sweep_without_a_flip_asks_for_a_wider_one(monkeypatch, tmp_path):
    offsets = [1.0, 0.5, 0.0, -0.5, -1.0]
    shifts = mm.pd_plan(offsets)
    bench = object.__new__(mm.Bench)
    bench.vdd = VDD
    bench.copier = lambda seed: None
    bench.runner = type("R", (), {"batch": lambda self, name, text: tmp_path})()
    monkeypatch.setattr(mm, "pd_deck", lambda copier, offs, title, fin=mm.PD_FIN: ("", shifts))
    # every decision 0: the flip lies below the sweep
    monkeypatch.setattr(mm.measure, "load_wrdata", lambda path, names: pd_waves(shifts, -9.0)[0])
    got = bench.pd(3, offsets)
    assert got["flip_ps"] is None and got["alike"] == 0
    assert mm.wider_sweep(got) == pytest.approx(mm.PD_SEED_WIDE * mm.PD_SEED_HALF)
    # the nominal sweep has no wider one to fall back on
    with pytest.raises(MeasureError, match="no flip"):
        bench.pd(None, offsets)
    # a flip inside the sweep is found
    monkeypatch.setattr(mm.measure, "load_wrdata", lambda path, names: pd_waves(shifts, 0.2)[0])
    got = bench.pd(3, offsets)
    assert got["flip_ps"] is not None and got["misread"] == 0


def test_pd_pairs_read_each_cycle_and_leave_out_unresolved():
    per = 1 / mm.PD_FIN
    offsets = [1.0, 0.5, 0.0, -0.5, -1.0, -0.5, 0.0, 0.5, 1.0]
    shifts = mm.pd_plan(offsets)
    w, reads = pd_waves(shifts, 0.2)
    t = w["time"]
    # one cycle unresolved: mid-rail
    k_mid = 6
    w["xpd.sb"] = np.where((t >= reads[k_mid]) & (t < reads[k_mid + 1]), VDD / 2, w["xpd.sb"])
    e, d, offs, unresolved = mm.pd_pairs(w, VDD, shifts, per)
    assert unresolved == 1
    assert len(e) == len(offsets) - 1
    assert np.allclose(e, offs, atol=1e-6)
    assert list(d) == [0 if o > 0.2 else 1 for o in offs]
    assert mm.threshold(e, d)[0] == pytest.approx(0.25)


def test_check_log_needs_a_whole_run():
    good = ("Initial Transient Solution\nNo. of Data Rows : 500\nt_end_check = 3.5e-01\n")
    mm.check_log(good)
    with pytest.raises(mm.BenchError):
        mm.check_log(good.replace("t_end_check = 3.5e-01\n", ""))
    with pytest.raises(mm.BenchError):
        mm.check_log(good + "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(mm.BenchError):
        mm.check_log(good + "d_x = failed\n")


# ---------------------------------------------------------------- the core on synthetic waves

CORE_T = TB
CORE_E = {(1, "high"): -4.2, (1, "low"): -2.7, (2, "high"): -2.2, (2, "low"): -0.9}
CORE_SLAVE = {(1, "high"): 55.0, (1, "low"): 55.3, (2, "high"): 55.5, (2, "low"): 55.8}
CODES = {1: (1, 9), 2: (1, 10)}


def core_waves(stored_wrong=False, first_low_off=0.0):
    per = CORE_T
    f1 = 1.0 * NS
    r2, f2 = f1 + 4 * per, f1 + 8 * per
    r3 = f2 + 4 * per
    stop = f2 + mm.LAST_LOW * per

    def state(at):
        return "low" if (f1 <= at < r2) or (f2 <= at < r3) else "high"

    def code(at):
        return 1 if at < r2 + 0.3 * per else 2

    tog = {n: [] for n in ("ck_pad", "xcore.ck_m", "xcore.ck_pd", "xcore.m4", "xcore.ck_s", "xcore.s1",
                           "xcore.ck_o", "out0", "out90")}
    sb_levels = []
    pad = 0.1 * NS
    while pad + per < stop:
        for k, at in enumerate((pad, pad + per / 2)):
            tog["ck_pad"].append(at)
            ckm = at + 30.0 * PS
            tog["xcore.ck_m"].append(ckm)
            tog["xcore.ck_pd"].append(at + 29.8 * PS)
            key = (code(ckm), state(ckm))
            settling = first_low_off if any(0 <= ckm - f < per for f in (f1, f2)) else 0.0
            m4 = at + 29.8 * PS + per + (CORE_E[key] + settling) * PS
            tog["xcore.m4"].append(m4)
            if k == 0:
                sb_levels.append((at + 29.8 * PS + per + 0.3 * per, VDD if CORE_E[key] < -1.5 else 0.0))
            cks, cko = at + 30.1 * PS, at + 29.9 * PS
            tog["xcore.ck_s"].append(cks)
            tog["xcore.ck_o"].append(cko)
            s1 = cks + (CORE_SLAVE[key] - 0.3 * k) * PS
            tog["xcore.s1"].append(s1)
            tog["out0"].append(cko + OBUF0[k] * PS)
            tog["out90"].append(s1 + OBUF90[k] * PS)
        pad += per
    ld = [f1, r2, f2]
    t = axis(list(tog.values()) + [ld], stop, extra=[a for a, _ in sb_levels] + [r2 + 20 * PS])
    w = {"time": t, **{n: wave(t, v) for n, v in tog.items()}, "ld": wave(t, ld, VDD)}
    w["ck_div"] = VDD - w["ld"]
    sb = np.zeros_like(t)
    for at, v in sb_levels:
        sb = np.where(t >= at, v, sb)
    w["xcore.xpd.sb"] = sb
    w["bb_q"] = np.where(t >= r2 + 20 * PS, VDD, 0.0)
    for seg in ("xm1", "xm4", "xs1"):
        for i in range(7):
            w[f"xcore.{seg}.cq{i}"] = np.full_like(t, VDD if i < 1 else 0.0)
        for i in range(6):
            one, two = (CODES[1][1] >> i) & 1, (CODES[2][1] >> i) & 1
            if stored_wrong and seg == "xm4" and i == 0:
                two = one
            w[f"xcore.{seg}.fq{i}"] = np.where(t >= r2 + 0.1 * per, two * VDD, one * VDD)
    cycles = [{"pos": 9, "code": CODES[1], "fall": f1}, {"pos": 10, "code": CODES[2], "fall": f2}]
    return w, cycles


def test_line_edges_and_decisions():
    w, _ = core_waves()
    got = mm.line_edges(w, VDD, CORE_T, 1.0 * NS, 1.0 * NS + 2 * CORE_T)
    assert len(got) == 2
    for tp, e, lev in got:
        assert e == pytest.approx(CORE_E[(1, "low")], abs=1e-6)
        assert mm.decision(lev, VDD) == 1
    assert mm.decision(0.5 * VDD, VDD) is None
    assert mm.decision(0.05 * VDD, VDD) == 0
    with pytest.raises(MeasureError):
        mm.decision(float("nan"), VDD)


def test_core_figures_known_answers():
    w, cycles = core_waves()
    figs, pairs = mm.core_figures(w, VDD, CORE_T, cycles)
    for k, fig in enumerate(figs, 1):
        for state in mm.STATES:
            assert fig["e"][state] == pytest.approx(CORE_E[(k, state)], abs=1e-6)
            assert fig["q"][("rise", state)] == pytest.approx(
                0.2 + CORE_SLAVE[(k, state)] + 33.0 - 31.7 - CORE_T / 4 / PS, abs=1e-6)
            assert fig["q"][("fall", state)] == pytest.approx(
                0.2 + CORE_SLAVE[(k, state)] - 0.3 + 33.3 - 32.3 - CORE_T / 4 / PS, abs=1e-6)
            assert fig["duty"][("out0", state)] == pytest.approx(100 * (CORE_T / 2 / PS + 0.6) / (CORE_T / PS), abs=1e-6)
    # the logic's decision of the first code (the run ends inside the last code's ld-low phase)
    assert [f["bb"] for f in figs] == [1, None]
    flip, below, above, wrong = mm.threshold([e for e, _ in pairs], [d for _, d in pairs])
    assert (below, above, wrong) == (pytest.approx(-2.2, abs=1e-6), pytest.approx(-0.9, abs=1e-6), 0)
    assert mm.flip_bracket({f["pos"]: f["e"]["low"] for f in figs}, flip) == (9, 10)


def test_core_figures_read_a_slow_decision_where_the_logic_samples_it():
    # slow_cold: bb_q settles about 52 ps after ld rises, so a read 50 ps behind ld caught the edge
    w, cycles = core_waves()
    falls, rises = mm.ld_phases(w["time"], w["ld"], VDD)
    w["bb_q"] = np.where(w["time"] >= rises[0] + 52 * PS, VDD, 0.0)
    figs, _ = mm.core_figures(w, VDD, CORE_T, cycles)
    assert [f["bb"] for f in figs] == [1, None]
    w["bb_q"] = np.where(w["time"] >= rises[0] + 52 * PS, 0.0, VDD)
    assert mm.core_figures(w, VDD, CORE_T, cycles)[0][0]["bb"] == 0


def test_logic_decision_refuses_a_missing_rise_or_a_level_between_rails():
    w, _ = core_waves()
    t = w["time"]
    up = mm.measure.crossings(t, w["ck_div"], VDD / 2, "rise")
    assert mm.logic_decision(t, w, VDD, up[0] - 10 * PS, 0) == 0
    assert mm.logic_decision(t, w, VDD, up[0] + 10 * PS, 0) == 1
    with pytest.raises(MeasureError, match="no ck_div rise"):
        mm.logic_decision(t, w, VDD, t[-1] - PS, 1)
    w["bb_q"] = np.full_like(t, 0.5 * VDD)
    with pytest.raises(MeasureError, match="forbidden band"):
        mm.logic_decision(t, w, VDD, up[0] - 10 * PS, 0)


def test_core_figures_refuse_a_code_that_did_not_land():
    w, cycles = core_waves(stored_wrong=True)
    with pytest.raises(MeasureError, match="xm4 stores"):
        mm.core_figures(w, VDD, CORE_T, cycles)


def test_stored_code_reads_a_thermometer():
    w, _ = core_waves()
    assert mm.stored_code(w, VDD, 0.5 * NS, "xm1") == (1, 9)
    w = dict(w)
    w["xcore.xm1.cq3"] = np.full_like(w["time"], VDD)
    with pytest.raises(MeasureError, match="thermometer"):
        mm.stored_code(w, VDD, 0.5 * NS, "xm1")


# ---------------------------------------------------------------- figures from the runs

def synthetic_inplace():
    """An in-place flip between positions 9 and 10 (theta -1.5 ps, line -2.7 and -0.9 ps with ld
    low), quarter errors and duties at both, and a scan from 6 to 13 whose slave and quarter
    rise 0.5 ps a code and whose duty is flat."""
    figs = {}
    for p, e in ((9, -2.7), (10, -0.9)):
        figs[p] = {"e": {"low": e, "high": e - 1.4},
                   "q": {(edge, st): (-1.0 if edge == "rise" else 0.4) + 0.5 * (p - 9) - (0.3 if st == "high" else 0)
                         for edge in mm.EDGES for st in mm.STATES},
                   "duty": {(out, st): 50.0 + (0.2 if out == "out90" else -0.1) for out in mm.OUTS for st in mm.STATES}}
    ip = {"lo": 9, "hi": 10, "base": 1, "theta": -1.5, "figs": figs}
    scan = {p: {"slave_rise_ps": 55.0 + 0.45 * (p - 9), "q_rise_ps": 0.5 * (p - 9), "q_fall_ps": 0.5 * (p - 9),
                "duty_out0_pct": 49.9, "duty_out90_pct": 50.2} for p in range(6, 14)}
    return ip, scan


def zero_line(**over):
    return {"masters": [0.0] * 4, "skew_mpd": 0.0, "e": 0.0, **over}


def zero_output(**over):
    ch = {}
    for edge in mm.EDGES:
        for key in ("slave", "obuf0", "obuf90", "skew_so", "q", "inbuf_s", "inbuf_o"):
            ch[f"{key}_{edge}"] = 0.0
    for out in mm.OUTS:
        ch[f"duty_{out}"] = 0.0
    ch["duty_terms"] = {"out0": {"inbuf": 0.0, "obuf": 0.0}, "out90": {"inbuf": 0.0, "slave": 0.0, "obuf": 0.0}}
    ch.update(over)
    return ch


def every(ch):
    return {p: ch for p in range(6, 14)}


def test_inplace_functions_anchor_on_the_core():
    ip, scan = synthetic_inplace()
    e, quarter, duty = mm.inplace_functions(ip, scan, 1.0)
    assert e[9] == pytest.approx(-2.7) and e[10] == pytest.approx(-0.9)
    assert e[8] == pytest.approx(-2.7 - 4 * 0.45)
    assert e[12] == pytest.approx(-0.9 + 2 * 4 * 0.45)
    assert quarter[("rise", "low")][11] == pytest.approx(-0.5 + 0.5)
    assert duty[("out90", "high")][7] == pytest.approx(50.2)


def test_seed_figures_without_mismatch_give_the_nominal():
    ip, scan = synthetic_inplace()
    fns = mm.inplace_functions(ip, scan, 1.0)
    s = mm.seed_figures(ip, fns, zero_line(), every(zero_output()), 0.0, 1)
    assert (s["lo"], s["hi"]) == (9, 10)
    assert s["p0"] == pytest.approx(9 + 1.2 / 1.8)
    # the worst: the rise at code 9 with ld high, -1.3 ps
    assert s["figure"] == pytest.approx(-1.3)
    assert s["worst"] == "C1 f9 rise ld high"
    assert s["terms"]["slave"] == 0 and s["terms"]["masters"] == 0
    assert sum(s["terms"].values()) + s["residual"] == pytest.approx(s["figure"])
    assert s["duty_min"] == ("out0 C1 f9 ld high", pytest.approx(49.9))
    nom = mm.nominal_figures(ip, fns, 1)
    assert nom[0] == ("C1 f9 rise ld high", pytest.approx(-1.3))


def test_seed_figures_follow_a_slow_master_and_a_slow_slave():
    ip, scan = synthetic_inplace()
    fns = mm.inplace_functions(ip, scan, 1.0)
    # masters 3.6 ps slower in all: the line's error rises by 3.6 ps, the flip moves two codes
    # down (1.8 ps a code with 4 x 0.45 outside the core's pair), and the slave is 0.7 ps slower
    line, out = zero_line(masters=[0.9] * 4, e=3.6), every(zero_output(slave_rise=0.7, q_rise=0.7))
    s = mm.seed_figures(ip, fns, line, out, 0.0, 1)
    assert s["pstar"] == pytest.approx(s["p0"] - 2.0)
    assert (s["lo"], s["hi"]) == (7, 8)
    assert s["figure"] == pytest.approx(-1.0 - 0.3 - 1.0 + 0.7)
    assert s["terms"]["slave"] == pytest.approx(0.7)
    assert s["terms"]["masters"] == pytest.approx(-1.0)
    assert sum(s["terms"].values()) + s["residual"] == pytest.approx(s["figure"])
    assert s["residual"] == pytest.approx(0.0, abs=1e-9)
    # a detector flipping 3.6 ps later undoes the masters
    s2 = mm.seed_figures(ip, fns, line, out, 3.6, 1)
    assert s2["pstar"] == pytest.approx(s2["p0"])
    assert s2["terms"]["detector"] == pytest.approx(-s2["terms"]["masters"])


def test_seed_figures_refuse_a_flip_outside_the_scan():
    ip, scan = synthetic_inplace()
    fns = mm.inplace_functions(ip, scan, 1.0)
    with pytest.raises(MeasureError):
        mm.seed_figures(ip, fns, zero_line(masters=[4.0] * 4, e=16.0), every(zero_output()), 0.0, 1)
    # the seed's output path must have been taken at both of its codes
    with pytest.raises(MeasureError, match="output path"):
        mm.seed_figures(ip, fns, zero_line(), {9: zero_output()}, 0.0, 1)


def test_seed_figures_take_the_output_path_at_each_code():
    ip, scan = synthetic_inplace()
    fns = mm.inplace_functions(ip, scan, 1.0)
    # the slave 1 ps faster on the rise at code 9 only: the rise at 9 with ld high becomes -2.3
    out = every(zero_output())
    out[9] = zero_output(slave_rise=-1.0, q_rise=-1.0)
    s = mm.seed_figures(ip, fns, zero_line(), out, 0.0, 1)
    assert s["figure"] == pytest.approx(-2.3) and s["worst"] == "C1 f9 rise ld high"
    out[9], out[10] = zero_output(), zero_output(slave_rise=-1.0, q_rise=-1.0)
    s = mm.seed_figures(ip, fns, zero_line(), out, 0.0, 1)
    assert s["figure"] == pytest.approx(-1.8) and s["worst"] == "C1 f10 rise ld high"


def test_copier_copies_the_core_with_its_own_instance_names():
    cells = "".join((ROOT / "cells" / f"{n}.sp").read_text()
                    for n in ("lq_inbuf", "lq_seg", "lq_tdc", "lq_bbpd", "lq_div8", "lq_obuf", "lq_refdet", "lq_core"))
    subs = mm.parse_subckts(cells)
    core = mm.Copier(subs, 2, 0.01, "c")
    core.copy("lq_core", "")
    blocks = mm.Copier(subs, 2, 0.01, "b")
    blocks.copy("lq_seg", "xm3")
    blocks.copy("lq_obuf", "xo90")
    # the block decks' instances draw what the same devices draw in the whole core
    for dev, off in blocks.offsets.items():
        assert core.offsets[dev] == off
    assert len(core.offsets) == devcount("lq_core")
    with pytest.raises(mm.NetlistError):
        mm.Copier(mm.parse_subckts(".subckt t a\nN1 a a 0 0 n\n.ends\n"), 1, 0.01, "x").copy("t", "")


def test_scan_codes_cover_the_pair_and_a_near_neighbour():
    assert mm.scan_codes(9.5) == {9, 10}
    assert mm.scan_codes(9.1) == {8, 9, 10}
    assert mm.scan_codes(9.9) == {9, 10, 11}
    assert mm.scan_codes(-0.5) == {-1, 0}


KEY = (((1, 9), (1, 10)), 0)     # the codes and settling of a line deck


def nominal_at(key, figs):
    """The nominal line entries of a deck at key (codes, settle) with figures {"a": .., "b": ..}."""
    (code_a, code_b), settle = key
    return {("a", code_a, settle): figs["a"], ("b", code_b, settle): figs["b"]}


def test_evaluate_takes_the_worst_seed_and_the_duty_extremes(monkeypatch):
    ip, scan = synthetic_inplace()
    ip = {**ip, "theta_bracket": (-2.2, -0.9), "misread": 0}
    nom_scan = {p: dict(output_fig(), slave_rise_ps=55.0 + 0.45 * (p - 9)) for p in range(6, 14)}
    nom_line = {"a": {"seg_rise_ps": [68.0] * 4, "skew_mpd_ps": 0.0}, "b": {"seg_rise_ps": [56.0] * 4, "skew_mpd_ps": 0.0}}
    slow = {p: dict(f, slave_rise_ps=f["slave_rise_ps"] + 1.0, q_rise_ps=f["q_rise_ps"] + 1.0) for p, f in nom_scan.items()}
    high = {p: dict(f, duty_out90_pct=f["duty_out90_pct"] + 2.0) for p, f in nom_scan.items()}
    r = {"seeds": (1, 2), "nom_line": nom_line, "lines": {1: nom_line, 2: nom_line},
         "nom_lines": nominal_at(KEY, nom_line), "line_at": {1: KEY, 2: KEY}, "line_first": {1: KEY, 2: KEY}, "nom_pd": {"flip_ps": 0.0},
         "pds": {1: {"flip_ps": 0.0}, 2: {"flip_ps": 0.0}}, "block_pos": {"3g6": 12, "4g4": 9},
         "inplace": {"3g6": ip, "4g4": ip},
         "nom_scan": {"3g6": nom_scan, "4g4": nom_scan},
         "scans": {1: {"3g6": slow, "4g4": slow}, 2: {"3g6": high, "4g4": high}}}
    monkeypatch.setattr(mm, "line_ratio", lambda r: 1.0)
    ev = mm.evaluate(r)
    for label in ("3g6", "4g4"):
        f = ev["freq"][label]
        # seed 1's slave is 1 ps slower on the rise: the nominal -1.3 ps becomes -0.3 and the fall
        # at code 10 with ld low (+0.9 ps) is its worst; seed 2 keeps the nominal -1.3 ps
        assert f["seeds"][1]["figure"] == pytest.approx(0.9)
        assert f["seeds"][1]["worst"] == "C1 f10 fall ld low"
        assert f["worst_seed"] == 2 and f["quarter_err_ps"] == pytest.approx(1.3)
    assert ev["duty_max"][1] == pytest.approx(52.2)
    assert ev["duty_min"][1] == pytest.approx(49.9)
    # seed 1's worst is a fall, whose terms are all zero, and seed 2 has none: sigma 0; out90's
    # duty differs by 2 % between the seeds (spread sqrt 2), out0's not at all
    for label in ("3g6", "4g4"):
        f = ev["freq"][label]
        assert f["sigma_ps"] == pytest.approx(0.0)
        assert f["quarter_3sigma_ps"] == pytest.approx(abs(f["systematic"][1]))
    assert ev["duty_3sigma_max"][1] == pytest.approx(50.2 + 3 * math.sqrt(2))
    assert ev["duty_3sigma_min"][1] == pytest.approx(50.2 - 3 * math.sqrt(2))
    assert ev["duty_sigma_pct"]["3g6 out0"] == pytest.approx(0.0)
    # each seed's deck lies within a code of its flip (9.67): 9 at 3.6 GHz, 10 at 4.4 GHz
    assert ev["freq"]["3g6"]["seeds"][1]["deck_offset"] == pytest.approx(9 - (9 + 1.2 / 1.8))
    assert ev["freq"]["4g4"]["seeds"][2]["deck_offset"] == pytest.approx(10 - (9 + 1.2 / 1.8))
    # a deck further off fails
    r["line_at"] = {1: (((1, 12), (1, 10)), 0), 2: KEY}
    r["nom_lines"].update(nominal_at(r["line_at"][1], nom_line))
    with pytest.raises(MeasureError, match="seed 1"):
        mm.evaluate(r)


def test_decks_hold_every_block_copy_and_run_past_their_last_edge():
    cells = "".join((ROOT / "cells" / f"{n}.sp").read_text()
                    for n in ("lq_inbuf", "lq_seg", "lq_tdc", "lq_bbpd", "lq_div8", "lq_obuf", "lq_refdet", "lq_core"))
    subs = mm.parse_subckts(cells)
    cp = mm.Copier(subs, 1, 0.01, "t")
    text, periods, rises, falls, timed = mm.line_deck(cp, (1, 38), (1, 9), "t")
    for path, _ in mm.LINE_BLOCKS:
        assert f"\nX{path[1:].upper()} " in text
    assert text.count("delvtrand=") == len(cp.offsets)
    assert float(text.split(".tran ")[1].split()[1]) > rises[timed[1]] + periods[timed[1]]
    cp = mm.Copier(subs, 1, 0.01, "u")
    text, periods, timed, rises, falls = mm.scan_deck([(3.6e9, (1, 38)), (4.4e9, (1, 9))], 2, "t", cp)
    for path, _ in mm.OUTPUT_BLOCKS:
        assert f"\nX{path[1:].upper()} " in text
    assert text.count("delvtrand=") == len(cp.offsets)
    assert float(text.split(".tran ")[1].split()[1]) > rises[timed[-1] + 1]
    deck = mm.core_deck(4.4e9, (1, 9), 0.7, 5e-9)
    assert "Vf0 f0 0 dc 0.7" in deck and "Vf1 f1 0 dc 0" in deck
    assert ".control" not in deck
    text, shifts = mm.pd_deck(mm.Copier(subs, 1, 0.01, "p"), mm.sweep_offsets(0, 1, 0.5), "t")
    assert shifts[:2] == [1.0, 1.0] and "XPD ck_m4 ck_pd" in text


def test_flip_pairs_follow_each_seeds_line_and_detector(monkeypatch):
    monkeypatch.setattr(mm, "line_ratio", lambda r: 1.0)
    ip, scan = synthetic_inplace()
    nom = {"a": {"seg_rise_ps": [60.0] * 4, "skew_mpd_ps": 0.0}, "b": {"seg_rise_ps": [60.0] * 4, "skew_mpd_ps": 0.0}}
    slow = {x: {"seg_rise_ps": [60.9] * 4, "skew_mpd_ps": 0.0} for x in "ab"}
    r = {"seeds": (1, 2, 3), "inplace": {"3g6": ip, "4g4": ip}, "nom_scan": {"3g6": scan, "4g4": scan},
         "nom_line": nom, "lines": {1: nom, 2: slow, 3: nom}, "nom_lines": nominal_at(KEY, nom),
         "line_at": {1: KEY, 2: KEY, 3: KEY}, "nom_pd": {"flip_ps": 0.5},
         "pds": {1: {"flip_ps": 0.5}, 2: {"flip_ps": 0.5}, 3: {"flip_ps": 4.1}}}
    pairs = mm.flip_pairs(r)
    assert pairs[1]["3g6"] == [9, 10]
    # masters 3.6 ps slower: two codes down; a detector flipping 3.6 ps later: two codes up
    assert pairs[2]["4g4"] == [7, 8]
    assert pairs[3]["3g6"] == [11, 12]


def test_flip_pairs_beyond_the_scan_lie_outside_it(monkeypatch):
    monkeypatch.setattr(mm, "line_ratio", lambda r: 1.0)
    ip, scan = synthetic_inplace()
    nom = {x: {"seg_rise_ps": [60.0] * 4, "skew_mpd_ps": 0.0} for x in "ab"}
    slow = {x: {"seg_rise_ps": [63.0] * 4, "skew_mpd_ps": 0.0} for x in "ab"}
    r = {"seeds": (1,), "inplace": {"3g6": ip, "4g4": ip}, "nom_scan": {"3g6": scan, "4g4": scan},
         "nom_line": nom, "lines": {1: slow}, "nom_lines": nominal_at(KEY, nom), "line_at": {1: KEY}, "nom_pd": {"flip_ps": 0.0}, "pds": {1: {"flip_ps": 0.0}}}
    # 12 ps slower: 6.67 codes (1.8 ps a code) down from 9.67, to 3.0, below the scan's 6
    assert mm.flip_pairs(r)[1]["3g6"] == [3, 4]


def test_core_figures_refuse_a_run_cut_short():
    w, cycles = core_waves()
    stop = w["time"][-1] - 0.5 * CORE_T
    keep = w["time"] <= stop
    with pytest.raises(MeasureError, match="course"):
        mm.core_figures({k: v[keep] for k, v in w.items()}, VDD, CORE_T, cycles)


def test_core_figures_leave_out_the_edge_that_starts_as_ld_falls():
    w, cycles = core_waves(first_low_off=-0.25)
    figs, _ = mm.core_figures(w, VDD, CORE_T, cycles)
    assert [f["e"]["low"] for f in figs] == [pytest.approx(CORE_E[(k, "low")], abs=1e-6) for k in (1, 2)]


def test_scan_figures_refuse_a_slot_timed_at_another_code():
    slots_ = [(3.6e9, (1, 37)), (3.6e9, (1, 38)), (4.4e9, (1, 9))]
    w, periods, timed, rises, falls = output_waves(slots_, 2, lambda k: (65.0, 64.6))
    with pytest.raises(MeasureError, match="slave stores"):
        mm.scan_figures(w, VDD, periods, timed, rises, falls, [(1, 37), (1, 39), (1, 9)])


def test_flip_pairs_take_each_seeds_change_against_its_own_decks_nominal(monkeypatch):
    monkeypatch.setattr(mm, "line_ratio", lambda r: 1.0)
    ip, scan = synthetic_inplace()
    nom = {x: {"seg_rise_ps": [60.0] * 4, "skew_mpd_ps": 0.0} for x in "ab"}
    slow = {x: {"seg_rise_ps": [60.9] * 4, "skew_mpd_ps": 0.0} for x in "ab"}
    other = (((1, 36), (1, 7)), 0)
    # seed 2's deck at other codes, whose nominal is as slow as the seed: no change, no shift
    r = {"seeds": (1, 2), "inplace": {"3g6": ip, "4g4": ip}, "nom_scan": {"3g6": scan, "4g4": scan},
         "nom_line": nom, "lines": {1: slow, 2: slow}, "nom_lines": {**nominal_at(KEY, nom), **nominal_at(other, slow)},
         "line_at": {1: KEY, 2: other}, "nom_pd": {"flip_ps": 0.0}, "pds": {1: {"flip_ps": 0.0}, 2: {"flip_ps": 0.0}}}
    at = mm.flip_positions(r)
    assert at[2]["3g6"] == pytest.approx(9 + 1.2 / 1.8)
    assert at[1]["3g6"] == pytest.approx(9 + 1.2 / 1.8 - 2.0)
    assert mm.flip_pairs(r)[1]["4g4"] == [7, 8]


def test_place_decks_moves_only_far_seeds_and_shares_codes():
    deck = {s: 44 for s in range(1, 7)}
    flips = {1: 44.9, 2: 43.1, 3: 41.4, 4: 42.4, 5: 42.8, 6: 48.2}
    placed = mm.place_decks(flips, deck)
    # seeds 1 and 2 lie within a code; 3, 4 and 5 share code 42 (each within 0.8 of it), 6 goes to 48
    assert placed == {3: 42, 4: 42, 5: 42, 6: 48}
    assert all(abs(placed[s] - flips[s]) <= mm.LINE_PICK for s in placed)
    # in the other order the same
    assert mm.place_decks(dict(reversed(list(flips.items()))), deck) == placed
    # a flip at 40.9 is too far from 42 (1.1): its own code 41
    assert mm.place_decks({1: 40.9, 2: 42.4}, {1: 44, 2: 44}) == {1: 41, 2: 42}
    # a tie in count goes to the code nearer the flips: 41.45 lies nearer 41 than 42
    assert mm.place_decks({1: 41.45}, {1: 44}) == {1: 41}
    assert mm.place_decks({1: 41.55}, {1: 44}) == {1: 42}
    # exactly a code away stays
    assert mm.place_decks({1: 43.0}, {1: 44}) == {}


@pytest.mark.parametrize("flips, deck", [({1: float("nan")}, {1: 44}), ({1: 40.0}, {2: 44})])
def test_place_decks_refuses_a_garbled_flip(flips, deck):
    with pytest.raises(MeasureError):
        mm.place_decks(flips, deck)


class LineBench(mm.Bench):
    """Bench.lines and place_lines around a stand-in for the line decks: fails {(seed, codes,
    settle)} raise as a master that does not hold its code."""

    def __init__(self, fails=()):
        from concurrent.futures import ThreadPoolExecutor
        self.pool, self.fails, self.ran = ThreadPoolExecutor(max_workers=4), set(fails), []

    def line(self, seed, codes, settle=0):
        self.ran.append((seed, codes, settle))
        if (seed, codes, settle) in self.fails:
            raise MeasureError("master 4 stores C0 f32 ... not C0 f44")
        return {x: {"seed": seed, "code": code, "settle": settle} for x, code in zip("ab", codes)}


LINE_CODES = ((1, 32), (0, 44))


def test_lines_run_a_failed_deck_again_with_its_nominal_at_the_same_settling():
    bench, nominal = LineBench({(2, LINE_CODES, 0)}), {}
    got = bench.lines({None: LINE_CODES, 1: LINE_CODES, 2: LINE_CODES}, nominal)
    assert got[1][:2] == (LINE_CODES, 0) and got[None][:2] == (LINE_CODES, 0)
    assert got[2][:2] == (LINE_CODES, 1) and got[2][2]["b"]["settle"] == 1
    assert set(nominal) == {(x, code, k) for x, code in zip("ab", LINE_CODES) for k in (0, 1)}
    assert got[None][2]["a"] == {"seed": None, "code": LINE_CODES[0], "settle": 0}
    # a nominal deck at the seeds' codes already run is not run again
    bench.ran.clear()
    bench.lines({3: LINE_CODES}, nominal)
    assert bench.ran == [(3, LINE_CODES, 0)]


def test_lines_run_every_seed_again_when_their_nominal_fails_and_stop_at_the_last_settling():
    bench, nominal = LineBench({(None, LINE_CODES, 0)}), {}
    got = bench.lines({1: LINE_CODES, 2: LINE_CODES}, nominal)
    assert got[1][1] == 1 and got[2][1] == 1
    assert set(nominal) == {(x, code, 1) for x, code in zip("ab", LINE_CODES)}
    fails = {(1, LINE_CODES, k) for k in range(mm.LINE_SETTLE_MAX + 1)}
    with pytest.raises(mm.BenchError, match="seed 1"):
        LineBench(fails).lines({1: LINE_CODES}, {})


def test_place_lines_runs_far_seeds_at_their_flips_and_stops_after_the_last_round():
    bench = LineBench()
    ip = {"base": 0}
    r = {"seeds": (1, 2), "inplace": {"3g6": {"base": 1}, "4g4": ip}, "nom_lines": {},
         "lines": {1: None, 2: None}, "line_at": {1: (LINE_CODES, 0), 2: (LINE_CODES, 0)}, "line_decks": {1: 1, 2: 1}}
    # seed 1 lies 2.3 codes below at 3.6 GHz, seed 2 within reach at both
    assert bench.place_lines(r, {1: {"3g6": 29.7, "4g4": 44.4}, 2: {"3g6": 32.5, "4g4": 43.2}})
    assert r["line_at"][1] == (((1, 30), (0, 44)), 0) and r["line_at"][2] == (LINE_CODES, 0)
    assert r["line_decks"] == {1: 2, 2: 1}
    assert not bench.place_lines(r, {1: {"3g6": 29.9, "4g4": 44.4}, 2: {"3g6": 32.5, "4g4": 43.2}})
    r["line_decks"][1] = mm.LINE_ROUNDS
    with pytest.raises(mm.BenchError, match=r"seeds \[1\]"):
        bench.place_lines(r, {1: {"3g6": 27.0, "4g4": 44.4}, 2: {"3g6": 32.5, "4g4": 43.2}})


def test_nominal_decks_give_every_missing_code_in_as_few_decks_as_a_frequency_needs():
    have = {("a", (1, 32), 0): {}, ("b", (0, 44), 0): {}}
    keys = [(((1, 29), (0, 42)), 0), (((1, 31), (0, 42)), 0), (((1, 32), (0, 43)), 0), (((1, 32), (0, 44)), 0)]
    decks = mm.nominal_decks(keys, have)
    # A needs 29 and 31, B needs 42 and 43: two decks
    assert decks == [(((1, 29), (0, 42)), 0), (((1, 31), (0, 43)), 0)]
    # B alone missing: its decks take the A code of a key
    assert mm.nominal_decks([(((1, 32), (0, 47)), 0), (((1, 32), (0, 48)), 0)], have) == \
        [(((1, 32), (0, 47)), 0), (((1, 32), (0, 48)), 0)]
    assert mm.nominal_decks([(((1, 32), (0, 44)), 0)], have) == []
    # another settling is another deck
    assert mm.nominal_decks([(((1, 32), (0, 44)), 1)], have) == [(((1, 32), (0, 44)), 1)]


def test_next_deck_goes_between_decks_that_place_the_flip_beyond_each_other():
    # seed 9 at tt: the deck at f32 saw the flip at 30.76, the deck at f30 at 32.05
    assert mm.next_deck({32: 30.76, 30: 32.05}) == 31
    assert mm.next_deck({30: 32.05, 32: 30.76}) == 31
    # the secant in a narrow bracket: nearer the deck at 33 than the one at 30
    assert mm.next_deck({30: 31.5, 33: 32.5}) == 32
    assert mm.next_deck({30: 30.3, 33: 32.0}) == 31
    # a wide bracket is halved (ff seed 4: +10.3 codes at 39, -2.6 at 45)
    assert mm.next_deck({30: 31.5, 36: 35.5}) == 33
    assert mm.next_deck({39: 49.29, 49: 42.37}) == 44
    assert mm.next_deck({49: 42.37, 39: 49.29, 45: 42.40}) == 42
    # both on one side: to the flip seen from the nearer deck
    assert mm.next_deck({32: 29.0, 30: 28.4}) == 28
    # the nearest code is taken already: the other side of the flip, if it is near enough
    assert mm.next_deck({39: 40.79, 41: 47.83}) == 40
    assert mm.next_deck({41: 47.83, 39: 40.79}) == 40
    # every deck sees the flip above itself: from the outermost deck up, in either order
    assert mm.next_deck({39: 40.79, 41: 47.83, 40: 42.54}) == 48
    assert mm.next_deck({40: 42.54, 41: 47.83, 39: 40.79}) == 48
    # and below: from the lowest down
    assert mm.next_deck({30: 29.2, 29: 27.46, 28: 22.17}) == 22
    with pytest.raises(MeasureError, match="no new position"):
        mm.next_deck({40: 41.6, 41: 41.7, 42: 42.1})
    with pytest.raises(MeasureError, match="no code within reach"):
        mm.next_deck({31: 32.5, 32: 30.5})
    with pytest.raises(MeasureError):
        mm.next_deck({32: 30.0})
    with pytest.raises(MeasureError):
        mm.next_deck({32: 30.76, 30: float("nan")})


def test_place_lines_moves_a_seed_between_its_earlier_decks():
    bench = LineBench()
    r = {"seeds": (1,), "inplace": {"3g6": {"base": 1}, "4g4": {"base": 0}}, "nom_lines": {},
         "lines": {1: None}, "line_at": {1: (LINE_CODES, 0)}, "line_decks": {1: 1}}
    assert bench.place_lines(r, {1: {"3g6": 30.3, "4g4": 44.0}})
    assert r["line_at"][1][0] == ((1, 30), (0, 44))
    assert bench.place_lines(r, {1: {"3g6": 32.05, "4g4": 44.0}})
    assert r["line_at"][1][0] == ((1, 31), (0, 44)) and r["line_decks"][1] == 3


# a nominal ld-low line error rising 1.8 ps a code, scanned from 30 to 33
BRACKET_E = {p: -1.2 + 1.8 * (p - 31) for p in range(30, 34)}


def test_error_at_reads_the_scan_and_extends_it_by_its_end_slope():
    assert mm.error_at(BRACKET_E, 32) == pytest.approx(0.6)
    assert mm.error_at(BRACKET_E, 35) == pytest.approx(6.0)
    assert mm.error_at(BRACKET_E, 28) == pytest.approx(-6.6)
    with pytest.raises(MeasureError, match="not scanned"):
        mm.error_at({30: -3.0, 32: 0.6}, 31)
    with pytest.raises(MeasureError):
        mm.error_at({30: -3.0}, 31)


def test_bracket_flip_known_answer_in_either_order():
    # the deck at 31 sees the flip at 32.11, the deck at 32 at 30.33: 2.0 ps above the line's
    # error at 31 and 3.0 ps below it at 32, so the flip lies 2 / 5 of a code above 31
    levels = {31: 0.8, 32: -2.4}
    assert mm.bracket_flip(BRACKET_E, levels) == (pytest.approx(31.4), 31, 32)
    assert mm.bracket_flip(BRACKET_E, dict(reversed(list(levels.items())))) == (pytest.approx(31.4), 31, 32)
    # an earlier deck further off does not move it
    assert mm.bracket_flip(BRACKET_E, {28: 0.0, **levels}) == (pytest.approx(31.4), 31, 32)
    # the same bracket beyond the scan, on the extended error
    assert mm.bracket_flip(BRACKET_E, {34: 4.2 + 2.0, 35: 6.0 - 3.0}) == (pytest.approx(34.4), 34, 35)


@pytest.mark.parametrize("levels", [
    {31: 0.8, 32: 1.0},        # both decks see the flip above 32
    {31: -2.0, 32: -2.4},      # both see it below 31
    {31: -2.0, 32: 1.5},       # each sees it away from the other
    {30: 0.8, 32: -2.4},       # beyond each other, but two codes apart
    {31: 0.8},
])
def test_bracket_flip_leaves_a_pair_that_does_not_bracket(levels):
    assert mm.bracket_flip(BRACKET_E, levels) is None


@pytest.mark.parametrize("e, levels", [
    (BRACKET_E, {31: float("nan"), 32: -2.4}),
    (BRACKET_E, {31.5: 0.8, 32: -2.4}),
    ({31: -1.2}, {31: 0.8, 32: -2.4}),
    ({30: -3.0, 33: 2.4}, {31: 0.8, 32: -2.4}),
    (BRACKET_E, {30: -1.5, 31: -2.0, 32: 1.0, 33: 2.0}),    # two brackets
])
def test_bracket_flip_refuses_garbled_decks(e, levels):
    with pytest.raises(MeasureError):
        mm.bracket_flip(e, levels)


def test_evaluate_takes_the_line_change_linear_between_two_bracketing_decks(monkeypatch):
    monkeypatch.setattr(mm, "line_ratio", lambda r: 1.0)
    ip, _ = synthetic_inplace()
    ip = {**ip, "theta_bracket": (-2.2, -0.9), "misread": 0}
    nom_scan = {p: dict(output_fig(), slave_rise_ps=55.0 + 0.45 * (p - 9)) for p in range(6, 14)}
    line = lambda rise: {"seg_rise_ps": [rise] * 4, "skew_mpd_ps": 0.0}
    nom = {"a": line(60.0), "b": line(60.0)}
    # the deck at C1 f9 is 0.8 ps fast (flip seen at 10.11), the one at C1 f10 1.6 ps slow (flip
    # seen at 8.78); the line's error is -2.7 and -0.9 ps there, the flip -1.5 ps
    first, last = (((1, 9), (1, 10)), 0), (((1, 10), (1, 10)), 0)
    fast, slow = {"a": line(59.8), "b": line(60.0)}, {"a": line(60.4), "b": line(60.0)}
    # seed 2 has no mismatch in its line, one deck at C1 f9
    r = {"seeds": (1, 2), "nom_line": nom, "lines": {1: slow, 2: nom}, "line_at": {1: last, 2: first},
         "line_first": {1: first, 2: first}, "line_runs": {1: [(*first, fast), (*last, slow)], 2: [(*first, nom)]},
         "nom_lines": {**nominal_at(first, nom), **nominal_at(last, nom)},
         "nom_pd": {"flip_ps": 0.0}, "pds": {1: {"flip_ps": 0.0}, 2: {"flip_ps": 0.0}},
         "inplace": {"3g6": ip, "4g4": ip}, "nom_scan": {"3g6": nom_scan, "4g4": nom_scan},
         "scans": {seed: {"3g6": nom_scan, "4g4": nom_scan} for seed in (1, 2)}}
    # 2.0 ps above the error at 9 and 2.2 ps below it at 10
    flip = 9 + 2.0 / 4.2
    assert mm.flip_positions(r)[1] == {"3g6": pytest.approx(flip), "4g4": pytest.approx(9 + 1.2 / 1.8)}
    assert mm.flip_positions(r)[2]["3g6"] == pytest.approx(9 + 1.2 / 1.8)
    ev = mm.evaluate(r)
    assert ev["freq"]["3g6"]["seeds"][2]["decks"] == (9,)
    s = ev["freq"]["3g6"]["seeds"][1]
    assert s["pstar"] == pytest.approx(flip) and s["decks"] == (9, 10)
    assert s["line"]["masters"] == [pytest.approx(-0.2 + 0.6 * (flip - 9))] * 4
    assert s["line"]["e"] == pytest.approx(-0.8 + 2.4 * (flip - 9))
    assert s["deck_offset"] == pytest.approx(10 - flip)
    assert sum(s["terms"].values()) + s["residual"] == pytest.approx(s["figure"])
    # with the last deck alone the flip lies 1.22 codes from it: the bench fails
    del r["line_runs"]
    with pytest.raises(MeasureError, match="3g6 seed 1"):
        mm.evaluate(r)


def test_core_figures_count_from_the_fall_after_a_first_ld_high_phase_too_short():
    # the first fall held its code a ck_div cycle more (skipped): the counted code's figures are
    # those of the code the run holds at the second fall, its ld-high phase the one before it
    w, cycles = core_waves()
    falls, _ = mm.ld_phases(w["time"], w["ld"], VDD)
    held = [{"pos": 10, "code": CODES[2], "fall": falls[1], "skipped": 1}]
    figs, _ = mm.core_figures(w, VDD, CORE_T, held)
    assert len(figs) == 1 and figs[0]["code"] == CODES[2]
    for state in mm.STATES:
        assert figs[0]["e"][state] == pytest.approx(CORE_E[(2, state)], abs=1e-6)
    # a cycle whose fall is not the one the run counted is refused
    with pytest.raises(MeasureError, match="counted"):
        mm.core_figures(w, VDD, CORE_T, [{**held[0], "fall": falls[0]}])
    # and one whose skip runs past the last fall
    with pytest.raises(MeasureError, match="no ld fall"):
        mm.core_figures(w, VDD, CORE_T, [{**held[0], "skipped": 2}])


def test_first_high_edges_see_an_ld_high_phase_too_short_for_a_line_edge():
    w, _ = core_waves()
    falls, _ = mm.ld_phases(w["time"], w["ld"], VDD)
    assert len(mm.first_high_edges(w, VDD, CORE_T, falls[0])) >= 1
    # ld falling a period and a little after the clean start leaves no ck_m rise in the window
    assert mm.first_high_edges(w, VDD, CORE_T, mm.CORE_START_CLEAN + CORE_T + 20 * PS) == []


def test_place_lines_take_each_decks_flip_on_the_current_line_error_and_leave_a_bracket():
    # 3.6 GHz seed 1 has run decks at 30 and 33; the earlier scan put the flip from 30 at 34.5,
    # the widened one at 31.6, so the next deck goes between the two (31 or 32), not past 33
    bench = LineBench()
    r = {"seeds": (1, 2), "inplace": {"3g6": {"base": 1}, "4g4": {"base": 0}}, "nom_lines": {},
         "lines": {1: None, 2: None}, "line_at": {1: (((1, 33), (0, 44)), 0), 2: (LINE_CODES, 0)},
         "line_decks": {1: 2, 2: 1}, "line_seen": {1: {"3g6": {30: 34.5}}}}
    views = {1: {"3g6": {"at": 29.4, "bracket": False, "decks": {30: 31.6, 33: 29.4}},
                 "4g4": {"at": 44.2, "bracket": False, "decks": {44: 44.2}}},
             2: {label: {"at": v, "bracket": False, "decks": {}} for label, v in (("3g6", 32.5), ("4g4", 43.2))}}
    flips = {s: {label: v["at"] for label, v in by.items()} for s, by in views.items()}
    assert bench.place_lines(r, flips, views)
    assert r["line_seen"][1]["3g6"] == {30: 31.6, 33: 29.4}
    assert r["line_at"][1][0][0] in ((1, 31), (1, 32))
    # without views the flip as first seen stands: 34.5 from 30 and 29.4 from 33 bracket 31 to 32
    r2 = {**r, "line_at": {1: (((1, 33), (0, 44)), 0), 2: (LINE_CODES, 0)}, "line_decks": {1: 2, 2: 1},
          "line_seen": {1: {"3g6": {30: 34.5}}}}
    assert bench.place_lines(r2, flips)
    assert r2["line_seen"][1]["3g6"] == {30: 34.5, 33: 29.4}
    # a flip that two decks place between them stays, though the last deck lies 3 codes off
    r3 = {**r, "line_at": {1: (((1, 33), (0, 44)), 0), 2: (LINE_CODES, 0)}, "line_decks": {1: 2, 2: 1},
          "line_seen": {}}
    views[1]["3g6"] = {"at": 30.4, "bracket": True, "decks": {30: 31.2, 31: 29.8, 33: 29.4}}
    flips[1]["3g6"] = 30.4
    assert not bench.place_lines(r3, flips, views)
    assert r3["line_at"][1] == (((1, 33), (0, 44)), 0)


def test_span_bracket_takes_a_pair_inside_the_flips_span_where_no_pair_brackets_it():
    # ff seed 3 at 4.4 GHz: the code sits on its own flip
    e_low = {36: -1.271, 37: 0.694}
    assert mm.flip_bracket(e_low, -1.280) is None
    assert mm.span_bracket(e_low, -1.280, -1.595, -0.965) == (36, 37)
    # a real bracket is taken as it is
    assert mm.span_bracket({35: -3.2, 36: -1.271, 37: 0.694}, -1.280, -1.595, -0.965) == (35, 36)
    # a flip whose span does not reach the visited errors: none
    assert mm.span_bracket(e_low, -1.9, -2.2, -1.6) is None
    # of two pairs reaching into the span, the one nearer theta, in either order of the codes
    wide = {34: -3.0, 35: -1.5, 40: -1.2, 41: 0.2}
    assert mm.span_bracket(wide, -1.30, -1.6, -0.9) == (40, 41)
    assert mm.span_bracket(wide, -1.62, -1.7, -1.0) == (34, 35)
    with pytest.raises(MeasureError):
        mm.span_bracket(e_low, -1.0, -1.595, -1.2)


def test_scan_wanted_reaches_the_flips_and_far_seeds_views_only():
    have = {"3g6": {p: {} for p in range(36, 43)}, "4g4": {p: {} for p in range(32, 43)}}
    bases = {"3g6": 2, "4g4": 1}
    near = {"at": 40.2, "bracket": False, "decks": {39: 47.0, 40: 40.2}}
    far = {"at": 50.4, "bracket": False, "decks": {39: 44.3, 48: 41.2, 47: 50.4}}
    views = {1: {"3g6": near, "4g4": {"at": 38.5, "bracket": False, "decks": {38: 38.5}}},
             2: {"3g6": far, "4g4": {"at": 31.3, "bracket": False, "decks": {38: 31.3}}}}
    decks = {1: {"3g6": 40, "4g4": 38}, 2: {"3g6": 47, "4g4": 38}}
    got = mm.scan_wanted(views, have, bases, decks)
    # seed 2 is far: its flip at 50.4 and its decks' views to 51; seed 1's deck at 39 seeing 47
    # is not looked at (its flip lies within reach); at 4.4 GHz seed 2 needs 31
    assert got == {"3g6": list(range(43, 52)), "4g4": [31]}
    # a flip placed between two decks is in reach
    views[2]["3g6"] = {**far, "bracket": True}
    assert mm.scan_wanted(views, have, bases, decks)["3g6"] == list(range(43, 52))
    views[2]["3g6"] = {**far, "at": 47.4, "bracket": True}
    assert mm.scan_wanted(views, have, bases, decks)["3g6"] == list(range(43, 49))
    # a view beyond one hand-over is left out; nothing new, nothing to scan
    views[2]["3g6"] = {"at": 41.0, "bracket": False, "decks": {47: 41.0, 60: 130.0}}
    assert mm.scan_wanted(views, have, bases, decks)["3g6"] == []
    with pytest.raises(MeasureError):
        mm.scan_wanted({1: {"3g6": {"at": float("nan"), "bracket": False, "decks": {}},
                            "4g4": views[1]["4g4"]}}, have, bases, {1: decks[1]})
