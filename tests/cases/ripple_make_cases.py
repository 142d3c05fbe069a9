#!/usr/bin/env python3
"""Writes ripple_wave_garbled.txt beside this script: a wrdata header of the ripple bench's
columns, one good row and one row with a number cut in two.

    python3 -m tests.cases.ripple_make_cases
"""
from pathlib import Path

from benches import ripple

HERE = Path(__file__).resolve().parent


def main():
    names = ripple.PROBES
    good = ["1.000000000e-12"] + ["0.000000e+00"] * len(names)
    garbled = ["2.000000000e-12", "3.50-0e-01x"] + ["0.000000e+00"] * (len(names) - 1)
    lines = ["time " + " ".join(f"v({n})" for n in names), " ".join(good), " ".join(garbled)]
    (HERE / "ripple_wave_garbled.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {HERE / 'ripple_wave_garbled.txt'}")


if __name__ == "__main__":
    main()
