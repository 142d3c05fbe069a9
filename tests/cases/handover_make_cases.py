#!/usr/bin/env python3
"""Writes handover_wave_garbled.txt beside this script: a wrdata header of the hand-over bench's
columns and two rows, the second with a number cut in two.

    python3 -m tests.cases.handover_make_cases
"""
from pathlib import Path

from benches import handover_mismatch

HERE = Path(__file__).resolve().parent


def main():
    names = ["time"] + [f"v({p})" for p in handover_mismatch.PROBES]
    row = " ".join(["1.000000000e-12"] + ["7.000000e-01"] * len(handover_mismatch.PROBES))
    cut = " ".join(["2.000000000e-12", "7.00000-0e-01x"] + ["7.000000e-01"] * (len(handover_mismatch.PROBES) - 1))
    (HERE / "handover_wave_garbled.txt").write_text(" ".join(names) + "\n" + row + "\n" + cut + "\n")
    print("wrote handover_wave_garbled.txt")


if __name__ == "__main__":
    main()
