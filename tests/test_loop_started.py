"""Unit tests of the loop bench's transistor run started in lock, its TDC's first code and the
logic's preset (model/bench.py, model/lq_cosim_track.sv, model/lq_tdc_first.sv).

Synthetic runs are ngspice wrdata files with known answers: ck_div rises at 1 ns + k 2 ns, the
logic starts at C1 f23 and dithers 24, 23, 24 on rises 2, 4 and 6, the reference slows 0.1 ns
after rise 7 and the code walks up 25, 26, 27 on rises 8, 10 and 12.
"""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import bench, closure, measure

ROOT = Path(__file__).resolve().parent.parent

PS = 1e-12
NS = 1e-9
FIN = 4e9
T = 1 / FIN
VDD = 0.7
R1 = 1 * NS
DIV = 8 * T
MOVES = {2: 24, 4: 23, 6: 24, 8: 25, 10: 26, 12: 27}


def train(t, rise_times, high, edge=10 * PS, level=VDD):
    """Trapezoid pulses with vdd/2 rises at rise_times, each `high` long."""
    v = np.zeros_like(t)
    for r in rise_times:
        v += level * (np.clip((t - r + edge / 2) / edge, 0, 1) - np.clip((t - r - high + edge / 2) / edge, 0, 1))
    return v


def plan(**changes):
    p = {"r1": R1, "div": DIV, "t_count": R1 + 2 * DIV - 0.1 * NS, "t_dither": R1 + DIV - 0.1 * NS,
         "t_step": R1 + 6 * DIV + 0.1 * NS, "t_stop": R1 + 11 * DIV + 3.05 * NS, "sign": 1,
         "per2": T + 10 * PS, "d_t": 10 * PS}
    p.update(changes)
    return p


def write_started_run(path, sign=1.0, count=8, rise_ps=1.2, fall_ps=-2.0, first_rise=R1, moves=MOVES):
    """The run described above; the detector's input error follows the code in the line (1.5 ps
    a step, zero between f23 and f24 before the step, at f30.5 after it); sign -1 swaps it.
    out90's rises trail out0's by T/4 + rise_ps, its falls by T/4 + fall_ps."""
    stop = plan()["t_stop"]
    t = np.arange(0, stop, 2 * PS)
    ref_r = 25 * PS + np.arange(int(stop / T) + 1) * T
    div_r = first_rise + np.arange(int(stop / (count * T)) + 1) * (count * T)

    def code_at(time):                       # the logic's code just after the last rise
        k = np.searchsorted(div_r, time - 50 * PS)      # rises before `time`
        f = 23
        for rise, code in moves.items():
            if rise <= k:
                f = code
        return f

    pd_r = ref_r + 20 * PS
    t_step = plan()["t_step"]
    errs = [sign * 1.5 * PS * (code_at(tp - 1.3 * NS) - (23.5 if tp < t_step else 30.5)) for tp in pd_r]
    cols = {"ck_pad": train(t, ref_r, T / 2), "ck_div": train(t, div_r, count * T / 2),
            "xcore.ck_pd": train(t, pd_r, T / 2), "xcore.m4": train(t, pd_r + np.array(errs), T / 2),
            "lock": np.ones_like(t), "oe": np.full_like(t, VDD)}
    out0 = ref_r + 60 * PS
    cols["out0"] = train(t, out0, T / 2)
    cols["out90"] = train(t, out0 + T / 4 + rise_ps * PS, T / 2 + (fall_ps - rise_ps) * PS)
    fine = np.repeat(np.array([code_at(x) for x in t[::50]]), 50)[:len(t)]
    for i in range(8):
        cols[f"c{i}"] = np.full_like(t, VDD * (i == 0))
    for i in range(6):
        cols[f"f{i}"] = VDD * ((fine >> i) & 1).astype(float)
    names = list(cols)
    data = np.column_stack([t] + [cols[n] for n in names])
    np.savetxt(path, data, fmt="%.6e", header="time " + " ".join(f"v({n})" for n in names), comments="")


@pytest.fixture(scope="module")
def started_run(tmp_path_factory):
    path = tmp_path_factory.mktemp("started") / "loop.txt"
    write_started_run(path)
    return path


# ---------------------------------------------------------------- the run started in lock

def test_started_run_known_answer(started_run, tmp_path):
    print("analysing a synthetic run started in lock at C1 f23")
    r = bench.analyse_started(started_run, FIN, VDD, plan(), csv_dir=tmp_path)
    assert r["tr_div_count"] == 8 and r["tr_lock_all"] == 1
    assert r["flip_lo"] == (1, 23) and r["flip_hi"] == (1, 24)
    assert r["flip_err_ps"] == pytest.approx(0.0, abs=0.05)
    assert r["lo_err_ps"] == pytest.approx(-0.75, abs=0.05) and r["hi_err_ps"] == pytest.approx(0.75, abs=0.05)
    assert r["dither_slope_ps"] == pytest.approx(1.5, abs=0.05)
    # rise 2's move precedes the first counted rise; 4 and 6 are counted
    assert r["tr_corrections"] == 2 and r["tr_wrong_sign"] == 0 and r["tr_dither_alternations"] == 2
    assert r["tr_step_corrections"] == 3 and r["tr_step_dirs"] == "+++"
    assert r["quarter_rise_ps"] == pytest.approx(1.2, abs=0.05)
    assert r["quarter_fall_ps"] == pytest.approx(-2.0, abs=0.05)
    assert r["quarter_err_ps"] == pytest.approx(2.0, abs=0.05)
    assert r["ok"] == 1
    assert (tmp_path / "tr_error.csv").read_text().startswith("time_ns,m4_minus_ck_pd_ps\n")
    assert len((tmp_path / "tr_code.csv").read_text().splitlines()) >= 13


def test_started_run_worst_quarter_from_the_rises(tmp_path):
    path = tmp_path / "loop.txt"
    write_started_run(path, rise_ps=-3.1, fall_ps=0.4)
    r = bench.analyse_started(path, FIN, VDD, plan())
    assert r["quarter_err_ps"] == pytest.approx(3.1, abs=0.05)
    assert r["quarter_rise_ps"] == pytest.approx(-3.1, abs=0.05)


def test_started_run_swapped_error_sign_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_started_run(path, sign=-1.0)
    r = bench.analyse_started(path, FIN, VDD, plan())
    assert r["tr_wrong_sign"] == 5 and r["tr_corrections"] == 0 and r["ok"] == 0


def test_started_run_wrong_divider_count_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_started_run(path, count=9)
    r = bench.analyse_started(path, FIN, VDD, plan(t_step=R1 + 6 * 9 * T + 0.1 * NS))
    assert r["tr_div_count"] == 9 and r["ok"] == 0


def test_started_run_without_dither_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_started_run(path, moves={2: 24, 4: 25, 6: 26, 8: 27, 10: 28, 12: 29})
    with pytest.raises(measure.MeasureError, match="both ways|not two|flip"):
        bench.analyse_started(path, FIN, VDD, plan())


def test_started_run_with_the_divider_moved_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_started_run(path, first_rise=R1 + 250 * PS)
    with pytest.raises(bench.BenchError, match="moved"):
        bench.analyse_started(path, FIN, VDD, plan())


def test_started_run_without_a_column_fails(started_run, tmp_path):
    lines = started_run.read_text().splitlines()
    head = lines[0].split()
    keep = [i for i, name in enumerate(head) if name != "v(oe)"]
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError):
        bench.analyse_started(path, FIN, VDD, plan())


def test_track_plan_puts_the_corrections_on_even_rises():
    est = {"held": {"div_rise": R1}, "slope_held": 1.44, "f_est": 22}
    p = bench.track_plan(FIN, est)
    assert p["t_step"] == pytest.approx(R1 + 6 * DIV + 0.1 * NS)
    per2 = T + 7.5 * 1.44 * PS
    assert p["per2"] == pytest.approx(per2) and p["sign"] == 1
    # rise 12 at most 5 slow cycles after rise 7, then landing, a cycle and a period
    assert p["t_stop"] == pytest.approx(R1 + 6 * DIV + 5 * 8 * per2 + 1 * NS + DIV + per2 + 0.05 * NS)
    down = bench.track_plan(FIN, dict(est, f_est=60))
    assert down["sign"] == -1 and down["t_stop"] == pytest.approx(R1 + 11 * DIV + 1 * NS + DIV + T + 0.05 * NS)


def test_settle_start_code_takes_the_lower_of_two_and_the_middle_of_three():
    assert bench.settle_start_code([(68, 1, 24), (67, 1, 23)]) == (1, 23)
    assert bench.settle_start_code([(69, 1, 25), (67, 1, 23), (68, 1, 24)]) == (1, 24)
    with pytest.raises(bench.BenchError):
        bench.settle_start_code([])
    with pytest.raises(bench.BenchError):
        bench.settle_start_code([(p, 1, p - 44) for p in range(66, 70)])


def test_track_deck_has_no_write_and_loads_ck_div():
    est = {"held": {"div_rise": R1}, "slope_held": 1.44, "f_est": 22}
    deck = bench.track_deck(FIN, bench.track_plan(FIN, est))
    assert "Vwe awe 0 0\n" in deck and 'sim_args=["./lq_cosim_track.vvp"]' in deck
    assert "lq_cosim.vvp" not in deck
    assert f"Cckdiv ck_div 0 {bench.CKDIV_LOAD}\n" in deck
    assert re.search(r"^\.tran 2\.5p 26\.743n uic$", deck, re.M)


# ---------------------------------------------------------------- the masters' and the slave's bus

MASTER_BUS = [f"c{i}" for i in range(8)] + [f"f{i}" for i in range(6)]
SLAVE_BUS = [f"cs{i}" for i in range(8)] + [f"fs{i}" for i in range(6)]


def joined(deck):
    """The deck's lines with continuation lines joined, comments left out."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def core_nets(deck):
    """The nets on the core instance's bus pins: (masters' c, f, slave's cs, fs)."""
    line = next(x.split() for x in joined(deck) if x.startswith("Xcore "))
    if len(line) != 1 + 2 + 28 + 8 + 32 + 3:
        raise AssertionError(f"the core instance has {len(line) - 2} pins")
    return line[3:17], line[17:31]


def logic_pins(deck):
    """The logic's d_cosim input and output pin vectors."""
    line = next(x for x in joined(deck) if x.startswith("adut "))
    m = re.fullmatch(r"adut \[(.*?)\] \[(.*?)\] lq_logic", line)
    return m[1].split(), m[2].split()


def logic_decks():
    est = {"held": {"div_rise": R1}, "slope_held": 1.44, "f_est": 22}
    return {"loop": bench.loop_deck("t", FIN, 0x8000, 10.0), "full": bench.full_deck(FIN, VDD, 10.0),
            "track": bench.track_deck(FIN, bench.track_plan(FIN, est)),
            "settle": bench.loop_deck("t", FIN, 0x8000, 10.0, core="lq_core_settle")}


@pytest.mark.parametrize("name", ["loop", "full", "track", "settle"])
def test_logic_decks_drive_the_slave_from_its_own_bus(name):
    deck = logic_decks()[name]
    masters, slave = core_nets(deck)
    assert masters == MASTER_BUS and slave == SLAVE_BUS
    ins, outs = logic_pins(deck)
    assert len(ins) == 57 and len(outs) == 48
    # pins 0 to 33 as before, then cs[7] down to cs[0] and fs[5] down to fs[0]
    assert outs[16:34] == ["dcal", "dlock", "doe", "dten"] + [f"df{i}" for i in range(5, -1, -1)] \
        + [f"dc{i}" for i in range(7, -1, -1)]
    assert outs[34:] == [f"dcs{i}" for i in range(7, -1, -1)] + [f"dfs{i}" for i in range(5, -1, -1)]
    lines = joined(deck)
    bridge = next(x for x in lines if x.startswith("abus "))
    got = re.fullmatch(r"abus \[(.*?)\] \[(.*?)\] dacb", bridge)
    pairs = dict(zip(got[1].split(), got[2].split()))
    assert len(pairs) == 30
    for net in MASTER_BUS + SLAVE_BUS:
        assert pairs[f"d{net}"] == f"b{net}"
        assert sum(x.startswith(f"XBUF_{net} ") and x.split()[1] == f"b{net}" and x.split()[4] == net
                   for x in lines) == 1
    wires = {x.split()[1]: x.split()[3] for x in lines if x.startswith("CW_")}
    assert {wires[n] for n in MASTER_BUS} == {"{4*cwire}"} and {wires[n] for n in SLAVE_BUS} == {"{cwire}"}
    assert wires["oe"] == "{2*cwire}" and wires["tdc_en"] == "{cwire}" and len(wires) == 30
    # the slave's bus is written with the masters'
    assert all(f" v({n}) " in deck or f" v({n})\n" in deck for n in MASTER_BUS + SLAVE_BUS)


def test_held_decks_put_the_slave_on_the_masters_sources():
    for deck in (bench.held_deck("t", FIN, [(0.0, 1, 23)], 6.0, "core_held.txt"),
                 bench.held_deck("t", FIN, [(0.0, 1, 23)], 6.0, "h.txt", core="lq_core_settle")):
        masters, slave = core_nets(deck)
        assert masters == MASTER_BUS and slave == MASTER_BUS
        assert "lq_logic" not in deck and " cs0" not in deck
        driven = [x.split()[1] for x in joined(deck) if x.startswith("V") and x.split()[1] in MASTER_BUS + SLAVE_BUS]
        assert sorted(driven) == sorted(MASTER_BUS)


def test_core_pins_refuse_a_short_slave_bus():
    with pytest.raises(bench.BenchError):
        bench.core_pins(slave=SLAVE_BUS[:13])


# ---------------------------------------------------------------- the dither and both edges

def test_dither_flip_known_answer_in_either_direction():
    times = np.arange(8) * 2.0
    lo, hi, holds = measure.dither_flip(times, [23, 23, 24, 24, 23, 23, 24, 24], 1.0, 13.0)
    assert (lo, hi) == (23, 24) and [h[2] for h in holds] == [24, 23]
    lo, hi, holds = measure.dither_flip(times, [24, 24, 23, 23, 24, 24, 23, 23], 1.0, 13.0)
    assert (lo, hi) == (23, 24) and [h[2] for h in holds] == [23, 24]


def test_dither_flip_refuses_a_walk_or_a_code_read_both_ways():
    times = np.arange(8) * 2.0
    with pytest.raises(measure.MeasureError):
        measure.dither_flip(times, [23, 23, 24, 24, 25, 25, 26, 26], 1.0, 13.0)
    with pytest.raises(measure.MeasureError, match="both ways"):
        measure.dither_flip(times, [23, 24, 23, 22, 23, 24, 25, 24], 0.0, 15.0)
    with pytest.raises(measure.MeasureError):
        measure.dither_flip(times, [23, 23, 24, np.nan, 23, 23, 24, 24], 1.0, 13.0)
    with pytest.raises(measure.MeasureError):
        measure.dither_flip(times[:5], [23, 24, 23, 24, 23, 24, 23, 24], 0.0, 15.0)


def test_quarter_errors_both_edges_in_either_order():
    t0 = np.arange(10) * T
    period = T
    for rise_err, fall_err in ((1.0, -2.5), (-2.5, 1.0)):
        edges = {"rise": (t0, t0 + T / 4 + rise_err * PS),
                 "fall": (t0 + T / 2, t0 + T / 2 + T / 4 + fall_err * PS)}
        worst, by_edge, means = measure.quarter_errors_both(edges, period, 0.0)
        assert worst == pytest.approx(2.5 * PS, rel=1e-6)
        assert by_edge["rise"] == pytest.approx(rise_err * PS, rel=1e-6)
        assert by_edge["fall"] == pytest.approx(fall_err * PS, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.quarter_errors_both({"rise": (t0, t0 + T / 4)}, period, 0.0)


# ---------------------------------------------------------------- the TDC's first code

def _built():
    done = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "-s", "loop-vvp"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_tdc_first_known_word():
    # taps 1..4 high, 5..8 low, 9..16 high: n 9. With the logic's table (taps 8 and 9 at 137
    # and 156), K0 166 and count 9's offset 20: x = (-9 + 10 + 1) / 2 = 1 (Q.6), so C0 and
    # f = 32 + round(44 (1/64 - 1/2)) = 11
    _built()
    print("decoding 0x0000FF0F through lq_logic in Icarus")
    r = bench.tdc_first(0x0000FF0F)
    assert (r["n"], r["valid"], r["c"], r["f"]) == (9, 1, 0, 11)
    # one tap later: the bracket of taps 9 and 10
    r = bench.tdc_first(0x0001FE0F)
    assert r["n"] == 10 and r["valid"] == 1 and (r["c"], r["f"]) != (0, 17)


def test_tdc_first_invalid_word_gives_cal_fail():
    _built()
    r = bench.tdc_first(0xFFFFFFFF)
    assert r["valid"] == 0 and r["c"] is None


def test_tdc_first_refuses_a_word_too_wide_or_a_missing_build(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.tdc_first(1 << 32)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.tdc_first(0x0000FF0F, vvp=tmp_path / "absent.vvp")


def test_parse_tdc_first_garbled_or_missing_lines_fail():
    good = "tdc_word = 0000ff0f\ntdc_n = 9\ntdc_valid = 1\ntdc_first_c = 0\ntdc_first_f = 17\n"
    assert bench.parse_tdc_first(good)["f"] == 17
    with pytest.raises(bench.BenchError):
        bench.parse_tdc_first(good.replace("tdc_n = 9\n", ""))
    with pytest.raises(bench.BenchError):
        bench.parse_tdc_first(good.replace("tdc_first_f = 17", "tdc_first_f = x7"))
    with pytest.raises(bench.BenchError):
        bench.parse_tdc_first(good.replace("tdc_valid = 1", "tdc_valid = 0"))


# ---------------------------------------------------------------- the logic's preset

def test_wrapper_and_model_preset_the_same_registers():
    text = (ROOT / "model" / "lq_cosim_track.sv").read_text()
    sets = dict(re.findall(r"u_logic\.([\w.]+)\s*=\s*([^;]+);", text))
    for path, value in closure.track_preset(2, 23):
        assert path in sets, path
        if path in ("u_track.c_code", "u_track.centre", "u_track.c_bus", "u_track.f_bus",
                    "u_track.cs_bus", "u_track.fs_bus"):
            continue
        assert int(re.sub(r"^\d*'s?[bdh]", "", sets[path].strip()), 10) == value, path


def test_preset_holds_under_d_cosim(tmp_path):
    """The wrapper under ngspice's d_cosim: the code, lock and oe from time 0 through a reset
    pulse on its rst_n pin, the first decision unused, then one move every second rise."""
    _built()
    shutil.copy(ROOT / "build" / "cosim" / "lq_cosim_track.vvp", tmp_path)
    (tmp_path / "lq_start.txt").write_text("2 23\n")
    ins = " ".join(["lo"] * 48) + " lo lo lo lo lo bb rst hck ck"
    deck = f"""lq_cosim_track under d_cosim
vck ack 0 pulse(0 0.7 1.1n 20p 20p 980p 2n)
vhck ahck 0 pulse(0 0.7 0.4n 20p 20p 2.48n 5n)
vrst arst 0 pwl(0 0 0.3n 0 0.32n 0.7)
vbb abb 0 pwl(0 0.7 4n 0.7 4.02n 0 8n 0 8.02n 0.7)
.model stim adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
astim [ack ahck arst abb] [ck hck rst bb] stim
alo lo d_lo
.model d_lo d_pulldown
adut [ {ins} ]
+ [ rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ cal lock oe ten f5 f4 f3 f2 f1 f0 c7 c6 c5 c4 c3 c2 c1 c0
+ cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0 fs5 fs4 fs3 fs2 fs1 fs0 ] lq_logic
.model lq_logic d_cosim simulation="ivlng" sim_args=["./lq_cosim_track.vvp"] delay=1p
.model obs dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
aobs [c0 c1 c2 f0 f1 f2 f3 f4 f5 lock oe cs0 cs1 cs2 fs0 fs1 fs2 fs3 fs4 fs5]
+ [vc0 vc1 vc2 vf0 vf1 vf2 vf3 vf4 vf5 vlock voe vcs0 vcs1 vcs2 vfs0 vfs1 vfs2 vfs3 vfs4 vfs5] obs
.tran 10p 12n
.control
run
let cbus = v(vc0) + 2*v(vc1) + 4*v(vc2)
let fbus = v(vf0) + 2*v(vf1) + 4*v(vf2) + 8*v(vf3) + 16*v(vf4) + 32*v(vf5)
let csbus = v(vcs0) + 2*v(vcs1) + 4*v(vcs2)
let fsbus = v(vfs0) + 2*v(vfs1) + 4*v(vfs2) + 8*v(vfs3) + 16*v(vfs4) + 32*v(vfs5)
meas tran c_0 find cbus at=0.05n
meas tran f_0 find fbus at=0.05n
meas tran cs_0 find csbus at=0.05n
meas tran fs_0 find fsbus at=0.05n
meas tran fs_4 find fsbus at=4n
meas tran f_2 find fbus at=2n
meas tran f_4 find fbus at=4n
meas tran f_6 find fbus at=6n
meas tran f_8 find fbus at=8n
meas tran f_10 find fbus at=10n
meas tran lock_min min v(vlock) from=0.05n to=12n
meas tran oe_min min v(voe) from=0.05n to=12n
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    print("running lq_cosim_track under d_cosim")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert "lq_cosim_track: preset in TRACK and lock at C2 f23" in log
    got = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    assert got["c_0"] == 3 and got["f_0"] == 23
    assert got["cs_0"] == 3 and got["fs_0"] == 23 and got["fs_4"] == 24
    # rise 1 (1.1 ns) unused, rise 2 up, rise 3 unused, rise 4 down (bb_q low from 4 ns)
    assert [got[f"f_{k}"] for k in (2, 4, 6, 8, 10)] == [23, 24, 24, 23, 23]
    assert got["lock_min"] == 1 and got["oe_min"] == 1


def test_preset_without_its_start_file_is_fatal(tmp_path):
    _built()
    shutil.copy(ROOT / "build" / "cosim" / "lq_cosim_track.vvp", tmp_path)
    done = subprocess.run(["vvp", "-n", "lq_cosim_track.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert "FATAL" in done.stdout + done.stderr and "lq_start.txt" in done.stdout + done.stderr
    (tmp_path / "lq_start.txt").write_text("9 23\n")
    done = subprocess.run(["vvp", "-n", "lq_cosim_track.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert "FATAL" in done.stdout + done.stderr


# ---------------------------------------------------------------- the held run's TDC and the ck_div load

def test_held_deck_with_the_tdc_samples_at_the_measurement_code():
    deck = bench.held_deck("t", FIN, [(0.0, 8, 63), (bench.TDC_CHANGE, 1, 23), (5.35 * NS, 1, 0)], 8.0,
                           "core_held.txt", tdc=True)
    assert "Vten tdc_en 0 pwl(0 {vdd} 1.8600n {vdd} 1.8800n 0)" in deck
    assert " v(xcore.xtdc.p) v(q1) " in deck and deck.count("v(q32)") == 1
    # every coarse line high from the start, then C1's one
    assert re.search(r"^Vc1 c1 0 pwl\(0 \{1\.0\*vdd\} 1\.8600n \{1\.0\*vdd\} 1\.8800n \{0\.0\*vdd\}\)$", deck, re.M)
    plain = bench.held_deck("t", FIN, [(0.0, 1, 23)], 6.0, "core_held.txt")
    assert "Vten tdc_en 0 0\n" in plain and "v(q1)" not in plain


def test_ckdiv_load_generator_gives_the_deck_value():
    print("synthesising lq_logic on the kit's cells for its ck_div load")
    done = subprocess.run(["yosys", "-q", "-c", "benches/ckdiv_load.tcl"], cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]
    got = dict(re.findall(r"^(ckdiv_\w+) = (\S+)$", text, re.M))
    assert int(got["ckdiv_pin_count"]) > 100
    assert float(got["ckdiv_pins_sum_ff"]) == pytest.approx(int(got["ckdiv_pin_count"]) * 0.4629, rel=0.01)
    assert got["ckdiv_buffer"] == "BUFx24_ASAP7_75t_R"
    assert f"{float(got['ckdiv_load_ff']):.4f}f" == bench.CKDIV_LOAD
