"""Unit tests of tools/tap_table.py: the decode's tap table and K0."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import tap_table as tt

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"


def run(*args):
    return subprocess.run([sys.executable, "-m", "tools.tap_table", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_table_known_answer():
    assert tt.table([16.0, 32.0, 100.0], 16.0, 0.0) == [16, 32, 100]
    assert tt.table([16.0, 32.0, 100.0], 8.0, 0.0) == [32, 64, 200]
    assert tt.table([16.0, 32.0, 100.0], 16.0, 4.0) == [12, 28, 96]


def test_decode_x_takes_the_bracket_middle():
    taps = [16.0 * i for i in range(1, 33)]
    tappos = tt.table(taps, 16.0, 0.0)
    # 250 ps lies between tap 15 (240) and tap 16 (256): middle 248 Q.4 = 248/64 coarse
    assert tt.decode_x(tappos, 0, 250.0, taps, 0.0) == pytest.approx(248 / 64)
    assert tt.decode_x(tappos, 64, 250.0, taps, 0.0) == pytest.approx(184 / 64)
    # the close offset moves the count: 250 + 12 lies between taps 16 and 17
    assert tt.decode_x(tappos, 0, 250.0, taps, 12.0) == pytest.approx(264 / 64)
    assert tt.decode_x(tappos, 0, 600.0, taps, 0.0) is None


def test_coarse_step_takes_each_segments_forward_taps():
    layout = [0] * 9 + [1] * 9 + [2] * 9 + [3] * 5
    # forward pitch 16 in segments 0 and 2, 12 in 1 and 3; the other taps are far off
    taps, t = [], 0.0
    for s, count in enumerate((9, 9, 9, 5)):
        pitch = 16.0 if s % 2 == 0 else 12.0
        for j in range(count):
            t += pitch if j < 4 else 40.0
            taps.append(t)
    assert tt.coarse_step(np.array(taps), layout) == pytest.approx(14.0)


def test_coarse_step_rejects_a_wrong_layout():
    with pytest.raises(SystemExit, match="tap_table"):
        tt.coarse_step(np.arange(31.0), [0] * 9 + [1] * 9 + [2] * 9 + [3] * 5)
    with pytest.raises(SystemExit, match="fewer than four taps"):
        tt.coarse_step(np.arange(32.0), [0] * 9 + [1] * 9 + [2] * 11 + [3] * 3)


def test_first_cut_known_answer():
    out = run()
    assert out.returncode == 0, out.stderr
    assert "K0 = 168 (Q.6" in out.stdout
    assert "    28   44   60   76   88  104  120  135" in out.stdout


def test_hand_typed_fit_known_answer():
    out = run("--fit", str(CASES / "model_fit_tt.json"))
    assert out.returncode == 0, out.stderr
    # the case's taps are read in the layout of nine taps a segment (coarse step from taps 1-4,
    # 10-13, 19-22 and 28-31)
    assert "K0 = 187 (Q.6" in out.stdout
    assert "coarse step 15.06 ps" in out.stdout
    assert "samplers close 12.0 ps after ck_m's fall" in out.stdout


@pytest.mark.parametrize("change", [
    lambda f: f.pop("taps_fall_ps"),
    lambda f: f.__setitem__("taps_fall_ps", f["taps_fall_ps"][:31]),
    lambda f: f.__setitem__("line_extra_ps", "22.5"),
    lambda f: f.__setitem__("tdc_close_ps", None),
    lambda f: f["taps_fall_ps"].__setitem__(3, "x"),
])
def test_missing_or_garbled_fit_fails(tmp_path, change):
    fit = json.loads((CASES / "model_fit_tt.json").read_text())
    change(fit)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))
    out = run("--fit", str(path))
    assert out.returncode != 0
    assert "tap_table:" in out.stderr


def test_unreadable_fit_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text("{ not json")
    out = run("--fit", str(path))
    assert out.returncode != 0


def test_count_of_and_offset_decode_known_answer():
    taps = [16.0 * i for i in range(1, 33)]
    tappos = tt.table(taps, 16.0, 0.0)
    assert tt.count_of(250.0, taps, 0.0) == 16
    assert tt.count_of(600.0, taps, 0.0) is None
    xoff = [0] * 32
    xoff[15] = 64
    # count 16's bracket middle 248 Q.6 moved one coarse step later; count 17 keeps its own
    assert tt.decode_x(tappos, 0, 250.0, taps, 0.0, xoff) == pytest.approx((248 + 64) / 64)
    assert tt.decode_x(tappos, 0, 260.0, taps, 0.0, xoff) == pytest.approx(264 / 64)
    xoff[16] = -32
    assert tt.decode_x(tappos, 0, 260.0, taps, 0.0, xoff) == pytest.approx((264 - 32) / 64)


def corner_of(name, extra_ps):
    # taps 16 ps apart from 16 ps, a line of 16 ps coarse steps from 32 ps at C0 f0 with 44 fine
    # steps a coarse step, extra_ps more in place over four segments
    taps = np.array([16.0 * i for i in range(1, 33)])
    line = tt.linear_line(32.0, 16.0, 16.0 / 44, extra_ps)
    return (name, taps, 0.0, line, 0.0)


def test_fit_offsets_centres_each_corners_counts():
    taps = [16.0 * i for i in range(1, 33)]
    tappos = tt.table(taps, 16.0, 0.0)
    # one corner alone: the error is the taps' quantisation, half a tap (8 ps of T, 2 ps of a
    # segment, an eighth of a coarse step) either side: +-5.5 fine steps
    k0, xoff, errors = tt.fit_offsets(tappos, [corner_of("a", 0.0)], 44, 32)
    assert float(np.max(np.abs(errors[0][2]))) == pytest.approx(5.5, abs=0.3)
    # the same taps at two "corners" whose lines differ by 32 ps in place (half a coarse step a
    # segment, 22 fine steps): their counts are the same, so each count's offset takes the middle
    # of the two and leaves 11 more fine steps on each
    both = tt.fit_offsets(tappos, [corner_of("a", 0.0), corner_of("b", 32.0)], 44, 32)[2]
    assert [float(np.max(np.abs(e))) for _, _, e in both] == pytest.approx([16.5, 16.5], abs=0.6)
    # the counts no period gives take their nearest neighbour's offset
    used = sorted({tt.count_of(1e12 / f, taps, 0.0) for f in np.linspace(3.6e9, 4.4e9, 161)})
    assert xoff[:used[0] - 1] == [xoff[used[0] - 1]] * (used[0] - 1)
    assert xoff[used[-1]:] == [xoff[used[-1] - 1]] * (32 - used[-1])


def test_block_writes_offsets_in_twos_complement():
    text = tt.block(list(range(1, 33)), 100, "a test", [-16] + [0] * 30 + [18])
    assert "parameter logic [255:0] XOFF = {" in text
    assert "8'h12, 8'h00" in text and text.rstrip().splitlines()[-3].strip().endswith("8'hf0  // counts 8 to 1")


def test_corner_fit_without_fit_fails():
    out = run("--corner-fit", str(CASES / "model_fit_tt.json"))
    assert out.returncode != 0
    assert "--corner-fit needs --fit" in out.stderr
