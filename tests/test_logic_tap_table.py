"""Unit tests of tools/tap_table.py: the decode's tap table and K0."""
import json
import subprocess
import sys
from pathlib import Path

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


def test_first_cut_known_answer():
    out = run()
    assert out.returncode == 0, out.stderr
    assert "K0 = 168 (Q.6" in out.stdout
    assert "    28   44   60   76   88  104  120  135" in out.stdout


def test_hand_typed_fit_known_answer():
    out = run("--fit", str(CASES / "model_fit_tt.json"))
    assert out.returncode == 0, out.stderr
    assert "K0 = 173 (Q.6" in out.stdout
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
