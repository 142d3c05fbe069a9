"""Unit tests of the whole transistor loop's reading (model/bench.py: analyse_reset,
parse_tdc_bits, thermometer_count).

Synthetic runs are ngspice wrdata files with known answers: reset released at 0.31 ns, ck_div
rising at 1 ns + k 2 ns, the bus at the measurement code for 6 cycles, then the first code
C1 f19, a search down to C1 f23 and a dither between f23 and f24 with the lock flag set at
LOCK_NS.
"""
import numpy as np
import pytest

from model import bench, measure

PS = 1e-12
NS = 1e-9
FIN = 4e9
T = 1 / FIN
VDD = 0.7
DIV = 8 * T
RELEASE = 0.31 * NS
LOCK_NS = 31.1
SEARCH = [None] * 6 + [(1, 19), (1, 35), (1, 35), (1, 27), (1, 27), (1, 23), (1, 23), (1, 25), (1, 25),
                       (1, 24), (1, 24), (1, 23), (1, 23)]
DITHER = [(1, 24), (1, 24), (1, 23), (1, 23)] * 5


def step(t, at, level=VDD, edge=10 * PS):
    return level * np.clip((t - at) / edge + 0.5, 0, 1)


def pulses(t, rises, falls, edge=10 * PS):
    """A wave high from each rise to the fall after it."""
    v = np.zeros_like(t)
    for r, f in zip(rises, falls):
        v += VDD * (np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - f) / edge + 0.5, 0, 1))
    return v


def write_full(path, codes=None, lock_ns=LOCK_NS, q_rise=2.0, q_fall=-1.0, q_before=9.0, stop_ns=50.0,
               drop=None, garble=False):
    """codes[k] is the bus from ck_div rise k + 50 ps (None: the measurement code); out90's rise
    and fall lie T/4 + q_rise and T/4 + q_fall after out0's from the lock flag on, q_before
    before it; the detector's error is 1.5 ps a fine step from f23.5, 1.2 ns after the
    code's rise."""
    codes = SEARCH + DITHER if codes is None else codes
    t = np.arange(0, stop_ns * NS, 1 * PS)
    div_r = 1 * NS + np.arange(int(stop_ns * NS / DIV) + 1) * DIV
    k = np.clip(np.searchsorted(div_r + 50 * PS, t, side="right") - 1, 0, len(codes) - 1)
    cbus = np.array([0xFF if c is None else (1 << c[0]) - 1 for c in codes])[k]
    fine = np.array([0 if c is None else c[1] for c in codes])[k]
    cols = {"ck_pad": pulses(t, 25 * PS + np.arange(int(stop_ns * NS / T) + 1) * T,
                             25 * PS + (np.arange(int(stop_ns * NS / T) + 1) + 0.5) * T)}
    o0_r = 100 * PS + np.arange(int(stop_ns * NS / T)) * T
    o0_f = o0_r + T / 2
    lock_at = lock_ns * NS if lock_ns is not None else np.inf
    o90_r = o0_r + T / 4 + np.where(o0_r >= lock_at, q_rise, q_before) * PS
    o90_f = o0_f + T / 4 + np.where(o0_f >= lock_at, q_fall, q_before) * PS
    cols["out0"] = pulses(t, o0_r, o0_f)
    cols["out90"] = pulses(t, o90_r, o90_f)
    cols["ck_div"] = pulses(t, div_r, div_r + DIV / 2)
    cols["lock"] = step(t, lock_at, 1.0)
    cols["cal"] = np.zeros_like(t)
    cols["oe"] = step(t, lock_at)
    cols["tdc_en"] = pulses(t, [div_r[3] + 20 * PS], [div_r[4] + 20 * PS])
    cols["rst_n"] = step(t, RELEASE)
    cols["bb_q"] = np.zeros_like(t)
    pd_r = 0.3 * NS + np.arange(int(stop_ns * NS / T) + 1) * T
    in_line = np.clip(np.searchsorted(div_r + 1.2 * NS, pd_r, side="right") - 1, 0, len(codes) - 1)
    err = np.array([0.0 if c is None else 1.5 * (c[0] * bench.K_FINE + c[1] - (bench.K_FINE + 23.5))
                    for c in codes])[in_line] * PS
    cols["xcore.ck_pd"] = pulses(t, pd_r, pd_r + T / 2)
    cols["xcore.m4"] = pulses(t, pd_r + err, pd_r + err + T / 2)
    for i in range(8):
        cols[f"c{i}"] = VDD * ((cbus >> i) & 1).astype(float)
    for i in range(6):
        cols[f"f{i}"] = VDD * ((fine >> i) & 1).astype(float)
    if drop:
        del cols[drop]
    names = list(cols)
    data = np.column_stack([t] + [cols[n] for n in names])
    np.savetxt(path, data, fmt="%.6e", header="time " + " ".join(f"v({n})" for n in names), comments="")
    if garble:
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def locked_run(tmp_path_factory):
    path = tmp_path_factory.mktemp("full") / "loop.txt"
    write_full(path)
    return bench.analyse_reset(path, FIN, VDD)


def test_locked_run_gives_flag_time_first_and_settled_codes(locked_run):
    r = locked_run
    assert r["locked"] == 1
    assert r["release_ns"] == pytest.approx(0.31, abs=0.002)
    assert r["lock_ns"] == pytest.approx(LOCK_NS - 0.31, abs=0.01)
    assert r["first"] == (1, 19)
    assert r["first_ns"] == pytest.approx(1 + 6 * 2 - 0.31, abs=0.01)
    assert r["settled"] == [(1, 23), (1, 24)]
    assert r["measures"] == 1 and r["cal_fail_seen"] == 0 and r["oe_held"] == 1
    assert [(c, f) for _, c, f in r["codes"][:6]] == [(1, 19), (1, 35), (1, 27), (1, 23), (1, 25), (1, 24)]


def test_hold_counts_settled_decisions_after_the_flag(locked_run):
    # the flag is first read at the rise of 31 ns; 9 reads follow up to 49 ns
    assert locked_run["hold_decisions"] == 4


def test_flip_from_the_dither_and_first_code_distance(locked_run):
    lo, hi, e_lo, e_hi = locked_run["flip"]
    assert (lo, hi) == ((1, 23), (1, 24))
    assert e_lo == pytest.approx(-0.75, abs=0.05) and e_hi == pytest.approx(0.75, abs=0.05)
    assert locked_run["first_err_steps"] == 19 - 23


@pytest.mark.parametrize("q_rise, q_fall", [(2.0, -3.0), (-3.0, 2.0)])
def test_quarter_error_per_edge_in_both_orders_after_the_flag_only(tmp_path, q_rise, q_fall):
    path = tmp_path / "loop.txt"
    write_full(path, q_rise=q_rise, q_fall=q_fall)
    r = bench.analyse_reset(path, FIN, VDD)
    assert r["quarter_rise_ps"] == pytest.approx(q_rise, abs=0.05)
    assert r["quarter_fall_ps"] == pytest.approx(q_fall, abs=0.05)
    assert r["quarter_err_ps"] == pytest.approx(3.0, abs=0.05)
    assert r["quarter_mean_rise_ps"] == pytest.approx(q_rise, abs=0.05)
    assert r["quarter_mean_ps"] == pytest.approx((q_rise + q_fall) / 2, abs=0.05)
    assert r["quarter_from_ns"] > LOCK_NS


def test_no_lock_flag_reports_the_path_but_not_locked(tmp_path):
    path = tmp_path / "loop.txt"
    write_full(path, lock_ns=None)
    r = bench.analyse_reset(path, FIN, VDD)
    assert r["locked"] == 0 and "quarter_err_ps" not in r
    assert r["first"] == (1, 19)


def test_a_new_measurement_after_the_flag_is_not_locked(tmp_path):
    path = tmp_path / "loop.txt"
    write_full(path, codes=SEARCH + DITHER[:2] + [None] * 3 + DITHER)
    assert bench.analyse_reset(path, FIN, VDD)["locked"] == 0


def test_a_bus_never_leaving_the_measurement_code_has_no_first_code(tmp_path):
    path = tmp_path / "loop.txt"
    write_full(path, codes=[None] * 30, lock_ns=None, stop_ns=30.0)
    r = bench.analyse_reset(path, FIN, VDD)
    assert r["first"] is None and r["locked"] == 0 and r["codes"] == []


def test_a_run_not_starting_at_the_measurement_code_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_full(path, codes=[(1, 30)] + SEARCH[6:] + DITHER)
    with pytest.raises(bench.BenchError, match="measurement code"):
        bench.analyse_reset(path, FIN, VDD)


def test_a_garbled_coarse_bus_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_full(path, codes=SEARCH[:6] + [(1, 19)] + [(1, 20)] * 3 + SEARCH[7:] + DITHER)
    text = path.read_text().splitlines()
    head = text[0].split()
    c2 = head.index("v(c2)")
    # c2 high alone from 20 ns on: coarse word 0x05
    for n in range(1 + 20000, len(text)):
        fields = text[n].split()
        fields[c2] = f"{VDD:.6e}"
        text[n] = " ".join(fields)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(bench.BenchError, match="coarse bus"):
        bench.analyse_reset(path, FIN, VDD)


def test_a_missing_reset_column_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_full(path, drop="rst_n", stop_ns=30.0)
    with pytest.raises(measure.MeasureError):
        bench.analyse_reset(path, FIN, VDD)


def test_a_garbled_number_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_full(path, stop_ns=30.0, garble=True)
    with pytest.raises(measure.MeasureError):
        bench.analyse_reset(path, FIN, VDD)


def test_thermometer_count_known_answer_and_measurement_code():
    assert bench.thermometer_count([0x00, 0x01, 0x03, 0x7F, 0xFF]) == [0, 1, 2, 7, None]
    for word in (0x02, 0x05, 0x80, 0xFE):
        with pytest.raises(bench.BenchError):
            bench.thermometer_count([word])


def tdc_log(bits, volts=VDD):
    return "".join(f"tdcq{i + 1:<17d} =  {volts * b:.6e}\n" for i, b in enumerate(bits))


def test_tdc_bits_known_answer_bit_order():
    word = 0xF83FE07F
    bits = [(word >> i) & 1 for i in range(32)]
    assert bench.parse_tdc_bits("noise\n" + tdc_log(bits), VDD) == word
    # q1 is bit 0: only q1 high reads 1, only q32 high reads 1 << 31
    assert bench.parse_tdc_bits(tdc_log([1] + [0] * 31), VDD) == 1
    assert bench.parse_tdc_bits(tdc_log([0] * 31 + [1]), VDD) == 1 << 31


def test_tdc_bits_absent_read_none_and_partial_or_mid_level_fail():
    assert bench.parse_tdc_bits("no measurement here\n", VDD) is None
    lines = tdc_log([1] * 32).splitlines()
    with pytest.raises(bench.BenchError, match="31 of the 32"):
        bench.parse_tdc_bits("\n".join(lines[:-1]), VDD)
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_tdc_bits("\n".join(lines + lines[:1]), VDD)
    with pytest.raises(measure.MeasureError):
        bench.parse_tdc_bits(tdc_log([1] * 32, volts=VDD / 2), VDD)
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.parse_tdc_bits(tdc_log([1] * 32).replace("7.000000e-01", "nan?", 1), VDD)
