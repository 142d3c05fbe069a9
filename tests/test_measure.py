"""Unit tests of model/measure.py: known answers, worst picks in both orders, broken inputs.

Inputs are built here with numpy or read from tests/cases/measure_* (made by
tests/cases/measure_make_cases.py; the logs and the inverter file by its --ngspice run).
"""
import re
from pathlib import Path

import numpy as np
import pytest

from model import measure as m

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"
PS = 1e-12
T = 250 * PS            # 4 GHz
VDD = 0.7


def square(t, first_rise, high, edge=10 * PS, period=T):
    """Trapezoid wave with vdd/2 rises at first_rise + k*period and falls `high` after each."""
    phase = np.mod(t - first_rise + edge / 2, period)
    v = VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1))
    v[t < first_rise - edge / 2] = 0.0
    return v


def rises(t, v):
    return m.crossings(t, v, VDD / 2, "rise")


T_AXIS = np.arange(0, 3000 * PS, 0.5 * PS)


# ---------------------------------------------------------------- load_wrdata

def test_load_good_file_both_name_spellings_and_repeat_dropped():
    d = m.load_wrdata(CASES / "measure_wr_good.txt", ["out0", "v(out90)", "LOCK"])
    rows = len((CASES / "measure_wr_good.txt").read_text().splitlines()) - 1
    assert set(d) == {"time", "out0", "v(out90)", "LOCK"}
    assert len(d["time"]) == rows - 1                    # the one repeated time point
    assert np.all(np.diff(d["time"]) > 0)
    assert d["LOCK"][0] == 0.0 and d["LOCK"][-1] == pytest.approx(VDD)


def test_load_good_file_known_quarter_error():
    d = m.load_wrdata(CASES / "measure_wr_good.txt", ["v(out0)", "out90"])
    t0 = rises(d["time"], d["v(out0)"])
    t90 = rises(d["time"], d["out90"])
    assert t0[0] == pytest.approx(100 * PS, abs=1e-3 * PS)
    e = m.quarter_errors(t0, t90, T, t_from=0, t_end=d["time"][-1])
    assert len(e) >= 8
    assert np.allclose(e, 3 * PS, atol=1e-3 * PS)


def test_load_real_ngspice_file_matches_its_own_meas():
    log = (CASES / "measure_log_good.txt").read_text()
    meas = {k: float(v) for k, v in re.findall(r"^(tpd_\w+)\s*=\s*(\S+)", log, re.M)}
    assert meas["tpd_hl"] != pytest.approx(meas["tpd_lh"], abs=0.5 * PS)
    d = m.load_wrdata(CASES / "measure_wr_inverter.txt", ["in", "out"])
    t, vin, vout = d["time"], d["in"], d["out"]
    hl = m.crossings(t, vout, 0.35, "fall")[0] - m.crossings(t, vin, 0.35, "rise")[0]
    lh = m.crossings(t, vout, 0.35, "rise")[0] - m.crossings(t, vin, 0.35, "fall")[0]
    assert hl == pytest.approx(meas["tpd_hl"], abs=0.02 * PS)
    assert lh == pytest.approx(meas["tpd_lh"], abs=0.02 * PS)


@pytest.mark.parametrize("case, reason", [
    ("measure_wr_missing_column.txt", "0 columns named 'out90'"),
    ("measure_wr_garbled_number.txt", "not a number"),
    ("measure_wr_truncated_row.txt", "3 fields, header has 4"),
    ("measure_wr_decreasing_time.txt", "time goes backwards"),
    ("measure_wr_empty.txt", "empty file"),
    ("measure_wr_nan.txt", "nan or inf"),
    ("measure_wr_one_row.txt", "1 data rows"),
    ("measure_wr_two_time_columns.txt", "more than one time column"),
    ("measure_wr_no_such_file.txt", "no such file")])
def test_load_broken_file_raises(case, reason):
    with pytest.raises(m.MeasureError, match=re.escape(reason)):
        m.load_wrdata(CASES / case, ["out0", "out90"])


def test_load_header_not_time_raises(tmp_path):
    f = tmp_path / "x.txt"
    f.write_text(" v(out0) time\n 0.0 0.0\n 1.0 1e-12\n")
    with pytest.raises(m.MeasureError):
        m.load_wrdata(f, ["out0"])


def test_load_only_repeated_times_raises(tmp_path):
    f = tmp_path / "x.txt"
    f.write_text(" time v(out0)\n 1e-12 0.0\n 1e-12 0.7\n")
    with pytest.raises(m.MeasureError):
        m.load_wrdata(f, ["out0"])


# ---------------------------------------------------------------- crossings, sample

def test_crossings_interpolates_and_tells_edges_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * PS
    v = np.array([0.0, 0.2, 0.5, 0.7, 0.6, 0.1])
    assert np.allclose(m.crossings(t, v, 0.35, "rise"), [1.5 * PS])
    assert np.allclose(m.crossings(t, v, 0.35, "fall"), [4.5 * PS])


def test_crossings_square_wave_rise_and_fall():
    v = square(T_AXIS, 100 * PS, 120 * PS)
    r = m.crossings(T_AXIS, v, VDD / 2, "rise")
    f = m.crossings(T_AXIS, v, VDD / 2, "fall")
    assert np.allclose(r[:3], [100 * PS, 350 * PS, 600 * PS], atol=1e-4 * PS)
    assert np.allclose(f[:3], [220 * PS, 470 * PS, 720 * PS], atol=1e-4 * PS)


@pytest.mark.parametrize("edge", ["up", "both", "", None])
def test_crossings_bad_edge_raises(edge):
    with pytest.raises(m.MeasureError):
        m.crossings(T_AXIS, square(T_AXIS, 100 * PS, 120 * PS), VDD / 2, edge)


def test_crossings_bad_series_raises():
    with pytest.raises(m.MeasureError):
        m.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(m.MeasureError):
        m.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5, "rise")


def test_sample_interpolates_and_refuses_outside_the_run():
    t = np.array([0.0, 10.0, 20.0]) * PS
    v = np.array([0.0, 0.7, 0.1])
    assert np.allclose(m.sample(t, v, [5 * PS, 15 * PS]), [0.35, 0.4])
    with pytest.raises(m.MeasureError):
        m.sample(t, v, [25 * PS])
    with pytest.raises(m.MeasureError):
        m.sample(t, v, [])


# ---------------------------------------------------------------- bits and buses

def test_levels_to_bits_threshold_and_forbidden_band():
    assert list(m.levels_to_bits([0.0, 0.7, 0.05, 0.66, 0.2], VDD)) == [0, 1, 0, 1, 0]
    for bad in (0.35, 0.22, 0.48):                  # 0.5, 0.31, 0.69 of vdd
        with pytest.raises(m.MeasureError):
            m.levels_to_bits([0.0, bad, 0.7], VDD)
    with pytest.raises(m.MeasureError):
        m.levels_to_bits([0.0, 0.7], 0.0)
    with pytest.raises(m.MeasureError):
        m.levels_to_bits([], VDD)


def test_bus_value_lsb_first():
    bits = [np.array([1, 0, 1]), np.array([0, 0, 1]), np.array([1, 1, 0])]
    assert list(m.bus_value(bits)) == [5, 4, 3]
    assert list(m.bus_value(bits[::-1])) == [5, 1, 6]


def test_bus_value_bad_bits_raise():
    for bad in ([], [np.array([0, 2])], [np.array([0, 1]), np.array([1])]):
        with pytest.raises(m.MeasureError):
            m.bus_value(bad)


def test_bus_read_from_waveforms_at_clock_rises():
    # 3-bit bus counting 0..7, one value per 2 ns ck_div cycle; read 1 ns into each cycle
    t = np.arange(0, 16e-9, 10 * PS)
    code = np.minimum((t // 2e-9).astype(int), 7)
    waves = [VDD * ((code >> i) & 1).astype(float) for i in range(3)]
    reads = np.arange(8) * 2e-9 + 1e-9
    bits = [m.levels_to_bits(m.sample(t, w, reads), VDD) for w in waves]
    assert list(m.bus_value(bits)) == list(range(8))


def test_bus_read_mid_edge_raises():
    t = np.array([0.0, 10.0, 20.0]) * PS
    v = np.array([0.0, 0.0, VDD])
    with pytest.raises(m.MeasureError):
        m.levels_to_bits(m.sample(t, v, [15 * PS]), VDD)


# ---------------------------------------------------------------- quarter errors

def quarter_case(delay):
    t0 = rises(T_AXIS, square(T_AXIS, 100 * PS, 125 * PS))
    t90 = rises(T_AXIS, square(T_AXIS, 100 * PS + delay, 120 * PS))
    return t0, t90


@pytest.mark.parametrize("err_ps", [3.0, -3.0])
def test_quarter_error_known_sign(err_ps):
    t0, t90 = quarter_case((62.5 + err_ps) * PS)
    e = m.quarter_errors(t0, t90, T, t_from=0, t_end=T_AXIS[-1])
    assert len(e) >= 8
    assert np.allclose(e, err_ps * PS, atol=1e-3 * PS)


def test_quarter_error_swapped_outputs_differ():
    t0, t90 = quarter_case(65.5 * PS)
    e = m.quarter_errors(t90, t0, T, t_from=0, t_end=T_AXIS[-1])
    assert np.allclose(e, (250 - 65.5 - 62.5) * PS, atol=1e-3 * PS)


def test_quarter_error_fall_edges_give_another_answer():
    f0 = m.crossings(T_AXIS, square(T_AXIS, 100 * PS, 125 * PS), VDD / 2, "fall")
    f90 = m.crossings(T_AXIS, square(T_AXIS, 165.5 * PS, 120 * PS), VDD / 2, "fall")
    e = m.quarter_errors(f0, f90, T, t_from=0, t_end=T_AXIS[-1])
    assert np.allclose(e, -2 * PS, atol=1e-3 * PS)


def test_quarter_error_pairs_with_an_out90_rise_strictly_after():
    edges = np.arange(10.0)                          # out90 on out0's edges, period 1
    e = m.quarter_errors(edges, edges.copy(), 1.0, t_from=0, t_end=9.0)
    assert np.allclose(e, 0.75)


def test_quarter_error_wrong_period_is_seen():
    t0, t90 = quarter_case(65.5 * PS)
    e = m.quarter_errors(t0, t90, T / 2, t_from=0, t_end=T_AXIS[-1] - T)
    assert np.allclose(e, (65.5 - 31.25) * PS, atol=1e-3 * PS)


def test_quarter_error_from_t_from_on():
    t0, t90 = quarter_case(65.5 * PS)
    t90 = t90.copy()
    t90[:3] += 20 * PS                               # the settling edges are off by 20 ps
    e = m.quarter_errors(t0, t90, T, t_from=t0[3], t_end=T_AXIS[-1])
    assert np.allclose(e, 3 * PS, atol=1e-3 * PS)
    e_all = m.quarter_errors(t0, t90, T, t_from=0, t_end=T_AXIS[-1])
    assert e_all[0] == pytest.approx(23 * PS, abs=1e-3 * PS)


def test_quarter_error_last_out0_without_out90_raises_unless_run_end_given():
    t0, t90 = quarter_case(65.5 * PS)
    t90 = t90[t90 < t0[-1]]                          # out0's last rise has no partner yet
    with pytest.raises(m.MeasureError):
        m.quarter_errors(t0, t90, T, t_from=0)
    e = m.quarter_errors(t0, t90, T, t_from=0, t_end=t0[-1] + 60 * PS)
    assert np.allclose(e, 3 * PS, atol=1e-3 * PS)


def test_quarter_error_missing_out90_edge_raises():
    t0, t90 = quarter_case(65.5 * PS)
    t90 = np.delete(t90, 4)
    with pytest.raises(m.MeasureError):
        m.quarter_errors(t0, t90, T, t_from=0, t_end=T_AXIS[-1])


def test_quarter_error_too_few_pairs_or_bad_input_raises():
    t0, t90 = quarter_case(65.5 * PS)
    with pytest.raises(m.MeasureError):
        m.quarter_errors(t0, t90, T, t_from=t0[-4], t_end=T_AXIS[-1])   # 3 pairs
    with pytest.raises(m.MeasureError):
        m.quarter_errors(t0[::-1], t90, T, t_from=0, t_end=T_AXIS[-1])
    with pytest.raises(m.MeasureError):
        m.quarter_errors(t0, t90, 0.0, t_from=0, t_end=T_AXIS[-1])
    with pytest.raises(m.MeasureError):
        m.quarter_errors([], t90, T, t_from=0)


# ---------------------------------------------------------------- worst_abs

@pytest.mark.parametrize("values, worst", [
    ([-5.0, 3.0], 5.0), ([3.0, -5.0], 5.0), ([5.0, -3.0], 5.0), ([-3.0, 5.0], 5.0),
    ([-3.0, 2.0], 3.0), ([2.0, -3.0], 3.0)])
def test_worst_abs_both_orders(values, worst):
    assert m.worst_abs(np.array(values) * PS) == pytest.approx(worst * PS)


def test_worst_abs_empty_or_nan_raises():
    with pytest.raises(m.MeasureError):
        m.worst_abs([])
    with pytest.raises(m.MeasureError):
        m.worst_abs([1.0, np.nan])


# ---------------------------------------------------------------- locked

def lock_run(lock, pos):
    times = np.arange(len(lock)) * 2e-9 + 1e-9      # ck_div rises at 500 MHz
    return times, np.array(lock), np.array(pos)


def acquire_then(after):
    """10 reads of acquisition (lock 0, position jumping by 8, 4, 2), then `after` reads."""
    lock = [0] * 10 + [1] * len(after)
    pos = [0, 0, 8, 8, 12, 12, 14, 14, 13, 13] + list(after)
    return lock, pos


def test_locked_good_dither_gives_settled_start():
    lock, pos = acquire_then([13, 13, 14, 14, 13, 13, 12, 12, 13, 13, 14, 14])
    assert m.locked(*lock_run(lock, pos)) == (1, 10)


def test_locked_never_rises():
    assert m.locked(*lock_run([0] * 20, [13] * 20)) == (0, None)


def test_locked_already_high_at_first_read_shows_no_rise():
    assert m.locked(*lock_run([1] * 20, [13] * 20)) == (0, None)


def test_locked_rises_then_drops():
    lock, pos = acquire_then([13] * 12)
    lock[-1] = 0
    assert m.locked(*lock_run(lock, pos)) == (0, None)


def test_locked_position_wanders_two():
    lock, pos = acquire_then([13, 13, 14, 14, 15, 15, 14, 14, 13, 13, 12, 12, 11, 11])
    assert m.locked(*lock_run(lock, pos)) == (0, None)


def test_locked_needs_two_reads_per_settled_decision():
    lock, pos = acquire_then([13, 14] * 4)           # 7 reads after the rise
    assert m.locked(*lock_run(lock, pos), need=4) == (0, None)
    lock, pos = acquire_then([13, 14] * 4 + [13])    # 8 reads after the rise
    assert m.locked(*lock_run(lock, pos), need=4) == (1, 10)
    assert m.locked(*lock_run(lock, pos), need=5) == (0, None)


def test_locked_uses_the_last_rise():
    lock, pos = acquire_then([13] * 4 + [20] * 12)
    lock[14] = 0                                     # lost once, re-locked at read 15 on 20
    assert m.locked(*lock_run(lock, pos)) == (1, 15)


@pytest.mark.parametrize("bad", ["lock2", "pos_half", "short", "empty", "need0", "times_back"])
def test_locked_garbled_input_raises(bad):
    lock, pos = acquire_then([13] * 12)
    times, lock, pos = lock_run(lock, pos)
    need = 4
    if bad == "lock2":
        lock[12] = 2
    elif bad == "pos_half":
        pos = pos + 0.5
    elif bad == "short":
        pos = pos[:-1]
    elif bad == "empty":
        times, lock, pos = times[:0], lock[:0], pos[:0]
    elif bad == "need0":
        need = 0
    elif bad == "times_back":
        times = times[::-1]
    with pytest.raises(m.MeasureError):
        m.locked(times, lock, pos, need=need)


# ---------------------------------------------------------------- ngspice logs

@pytest.mark.parametrize("case", ["measure_log_good.txt", "measure_log_noinit_meas.txt",
                                  "measure_log_uic.txt"])
def test_log_good_runs_pass(case):
    m.check_ngspice_log((CASES / case).read_text())


@pytest.mark.parametrize("case", [
    "measure_log_abort_op.txt", "measure_log_abort_midrun.txt", "measure_log_error_model.txt",
    "measure_log_dropped_line.txt"])
def test_log_failed_runs_raise(case):
    with pytest.raises(m.MeasureError):
        m.check_ngspice_log((CASES / case).read_text())


@pytest.mark.parametrize("tail", [
    "Error: no such vector v(out90)\n", "fatal: out of memory\n",
    "Warning: Timestep too small at 3.1e-09\n", "run simulation(s) aborted\n",
    "doAnalyses: not found\n", "No. of Data Rows : 0\n"])
def test_log_good_run_with_a_bad_line_raises(tail):
    with pytest.raises(m.MeasureError):
        m.check_ngspice_log((CASES / "measure_log_good.txt").read_text() + tail)


def test_log_error_inside_a_name_is_no_error():
    text = (CASES / "measure_log_good.txt").read_text() + "error_ps            =  3.0e-12\n"
    m.check_ngspice_log(text)


def test_log_without_transient_raises():
    with pytest.raises(m.MeasureError):
        m.check_ngspice_log("Doing analysis at TEMP = 27.0 and TNOM = 27.0\n"
                            "No. of Data Rows : 1\n")
    with pytest.raises(m.MeasureError):
        m.check_ngspice_log("")


def test_log_uic_start_without_rows_raises():
    # a loop run started from initial conditions (uic) that wrote no data
    text = (CASES / "measure_log_uic.txt").read_text().replace("No. of Data Rows : 27150", "No. of Data Rows : 0")
    with pytest.raises(m.MeasureError):
        m.check_ngspice_log(text)
    aborted = (CASES / "measure_log_uic.txt").read_text() + "Error: Timestep too small at 2.1e-08\n"
    with pytest.raises(m.MeasureError):
        m.check_ngspice_log(aborted)


# ---------------------------------------------------------------- cycle_errors

def test_cycle_errors_known_sign_and_size():
    pd = 1000 * PS + np.arange(8) * T
    m4 = pd - 2.0 * PS                       # m4 rises 2 ps before ck_pd: line short
    t, e = m.cycle_errors(m4, pd, T)
    assert np.allclose(t, pd)
    assert np.allclose(e, -2.0 * PS)
    t, e = m.cycle_errors(pd + 3.0 * PS, pd, T)
    assert np.allclose(e, 3.0 * PS)


def test_cycle_errors_from_waveforms_and_swapped_inputs():
    pd = rises(T_AXIS, square(T_AXIS, 200 * PS, T / 2))
    m4 = rises(T_AXIS, square(T_AXIS, 204.5 * PS, T / 2))
    e = m.cycle_errors(m4, pd, T)[1]
    assert np.allclose(e, 4.5 * PS, atol=0.05 * PS)
    assert np.allclose(m.cycle_errors(pd, m4, T)[1], -4.5 * PS, atol=0.05 * PS)


def test_cycle_errors_pairs_the_nearest_edge_and_drops_lone_ones():
    pd = np.array([1000, 1250, 1500]) * PS
    m4 = np.array([760, 1010, 1240]) * PS    # ck_pd at 1500 has no m4 within T/2 but 1240
    t, e = m.cycle_errors(m4, pd, T)
    assert np.allclose(e / PS, [10, -10])
    assert np.allclose(t / PS, [1000, 1250])


@pytest.mark.parametrize("m4, pd, per", [
    ([], [1e-9], T), ([1e-9], [], T), ([1e-9, 0.9e-9], [1e-9], T), ([1e-9], [1e-9], 0.0),
    ([1e-9], [1e-9], float("nan")), ([1e-9], [5e-9], T)])
def test_cycle_errors_bad_input_raises(m4, pd, per):
    with pytest.raises(m.MeasureError):
        m.cycle_errors(m4, pd, per)


# ---------------------------------------------------------------- divider_counts

def test_divider_counts_eight_and_a_factor_of_two_seen():
    ref = rises(T_AXIS, square(T_AXIS, 100 * PS, T / 2))
    div8 = rises(T_AXIS, square(T_AXIS, 230 * PS, 4 * T, period=8 * T))
    assert list(m.divider_counts(ref, div8)) == [8]
    div4 = rises(T_AXIS, square(T_AXIS, 230 * PS, 2 * T, period=4 * T))
    assert set(m.divider_counts(ref, div4)) == {4}
    assert list(m.divider_counts(ref[::2], div8)) == [4]


def test_divider_counts_a_missed_edge_shows():
    ref = 100 * PS + np.arange(40) * T
    div = 130 * PS + np.array([0, 8, 16, 25]) * T
    assert list(m.divider_counts(ref, div)) == [8, 8, 9]


@pytest.mark.parametrize("ref, div", [
    ([], [1e-9, 3e-9]), ([0.5e-9, 1e-9], [1e-9]), ([1.5e-9, 4e-9], [1e-9, 3e-9]),
    ([0.5e-9, 2e-9], [1e-9, 3e-9]), ([0.5e-9, 0.4e-9, 4e-9], [1e-9, 3e-9])])
def test_divider_counts_bad_input_raises(ref, div):
    with pytest.raises(m.MeasureError):
        m.divider_counts(ref, div)


# ---------------------------------------------------------------- flip_codes

@pytest.mark.parametrize("order", [1, -1])
def test_flip_codes_both_orders(order):
    pos = np.array([20, 21, 22, 23, 24, 25])[::order]
    dec = np.array([1, 1, 1, 0, 0, 0])[::order]
    assert m.flip_codes(pos, dec) == (22, 23)


def test_flip_codes_swapped_sign_is_not_a_flip():
    # decisions against the order (long codes reading short) raise, never pass
    with pytest.raises(m.MeasureError):
        m.flip_codes([20, 21, 22, 23], [0, 0, 1, 1])


@pytest.mark.parametrize("pos, dec", [
    ([20, 21, 22], [1, 1, 1]), ([20, 21, 22], [0, 0, 0]), ([20, 22, 24], [1, 1, 0]),
    ([20, 21, 22, 23], [1, 0, 1, 0]), ([20, 20, 21], [1, 1, 0]), ([20.5, 21], [1, 0]),
    ([20, 21], [1, 2]), ([20], [1]), ([20, 21, 22], [1, 0])])
def test_flip_codes_missing_or_garbled_raises(pos, dec):
    with pytest.raises(m.MeasureError):
        m.flip_codes(pos, dec)


# ---------------------------------------------------------------- correction_signs

DIV = 8 * T


def decisions_and_errors(err_ps):
    """ck_div falls at 1 ns + k DIV; one error sample 30 ps before each fall."""
    falls = 1000 * PS + np.arange(len(err_ps)) * DIV
    return falls, falls - 30 * PS, np.asarray(err_ps) * PS


def test_correction_signs_known_answer():
    falls, et, err = decisions_and_errors([-2.0, 1.5, -0.8, 0.9])
    steps = falls[:4] + DIV / 2               # each step at the ck_div rise after its fall
    signs = m.correction_signs(steps, [1, -1, 1, -1], et, err, falls)
    assert list(signs) == [1, 1, 1, 1]
    signs = m.correction_signs(steps, [-1, 1, -1, 1], et, err, falls)
    assert list(signs) == [-1, -1, -1, -1]


def test_correction_signs_use_the_decision_before_the_step_not_after():
    falls, et, err = decisions_and_errors([-2.0, 3.0])
    # a step between the two falls was decided at the first: up is right, down wrong
    step = [falls[0] + DIV / 2]
    assert list(m.correction_signs(step, [1], et, err, falls)) == [1]
    assert list(m.correction_signs(step, [-1], et, err, falls)) == [-1]


def test_correction_signs_against_the_detectors_zero():
    falls, et, err = decisions_and_errors([-1.0, -3.0])
    steps = falls + DIV / 2
    # with the detector's zero at -2 ps, -1 ps is late (down is right), -3 ps early (up)
    assert list(m.correction_signs(steps, [-1, 1], et, err, falls, zero=-2 * PS)) == [1, 1]
    assert list(m.correction_signs(steps, [-1, 1], et, err, falls)) == [-1, 1]


def test_decision_zero_lies_between_the_deciding_samples():
    # ups decided at -1.00 and -1.20 ps, downs at -0.91 and -0.80 ps (the tt dither's pattern)
    falls, et, err = decisions_and_errors([-1.00, -0.91, -1.20, -0.80])
    steps = falls + DIV / 2
    dirs = [1, -1, 1, -1]
    zero = m.decision_zero(steps, dirs, et, err, falls)
    assert zero == pytest.approx(-0.955 * PS, abs=1e-6 * PS)
    assert list(m.correction_signs(steps, dirs, et, err, falls, zero=zero)) == [1, 1, 1, 1]
    # the hold means' flip at -1.02 ps calls the up at -1.00 ps wrong
    assert list(m.correction_signs(steps, dirs, et, err, falls, zero=-1.02 * PS)) == [-1, 1, 1, 1]


def test_decision_zero_of_overlapping_samples_leaves_wrong_signs():
    # an up decided above a down: no zero separates them
    falls, et, err = decisions_and_errors([-0.85, -0.91])
    steps = falls + DIV / 2
    zero = m.decision_zero(steps, [1, -1], et, err, falls)
    assert zero == pytest.approx(-0.88 * PS, abs=1e-6 * PS)
    assert list(m.correction_signs(steps, [1, -1], et, err, falls, zero=zero)) == [-1, -1]


@pytest.mark.parametrize("case", ["one_direction", "no_decision_before", "bad_dir", "nan"])
def test_decision_zero_bad_input_raises(case):
    falls, et, err = decisions_and_errors([-2.0, 1.5])
    steps, dirs = falls + DIV / 2, [1, -1]
    if case == "one_direction":
        dirs = [1, 1]
    elif case == "no_decision_before":
        steps = falls - DIV / 2
    elif case == "bad_dir":
        dirs = [1, 0]
    elif case == "nan":
        err = np.array([np.nan, 1.5]) * PS
    with pytest.raises(m.MeasureError):
        m.decision_zero(steps, dirs, et, err, falls)


@pytest.mark.parametrize("case", ["no_decision_before", "no_error_before", "bad_dir",
                                  "length", "nan", "on_zero"])
def test_correction_signs_bad_input_raises(case):
    falls, et, err = decisions_and_errors([-2.0, 1.5])
    steps, dirs = falls + DIV / 2, [1, -1]
    if case == "no_decision_before":
        steps = falls - DIV / 2
    elif case == "no_error_before":
        et = et + DIV
    elif case == "bad_dir":
        dirs = [1, 0]
    elif case == "length":
        dirs = [1]
    elif case == "nan":
        err = np.array([np.nan, 1.0]) * PS
    elif case == "on_zero":
        err = np.array([0.0, 1.5]) * PS
    with pytest.raises(m.MeasureError):
        m.correction_signs(steps, dirs, et, err, falls)
