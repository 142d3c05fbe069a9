#!/usr/bin/env python3
"""Count transistors per block of cells/ (flattened through subcircuits) and print a table.

    python3 -m tools.devcount            # markdown table, blocks of lq_core and lq_core itself

A device is an OSDI instance line (starts with N); X lines are followed into their .subckt;
m= multipliers are not expanded (one instance is one device to ngspice, and costs as one).
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["lq_inbuf", "lq_seg", "lq_tdc", "lq_bbpd", "lq_div8", "lq_obuf", "lq_refdet", "lq_core"]


def parse(text):
    subs, cur = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            cur = line.split()[1].lower()
            subs[cur] = {"n": 0, "x": []}
        elif low.startswith(".ends"):
            cur = None
        elif cur and line.startswith(("N", "n")):
            subs[cur]["n"] += 1
        elif cur and line.startswith(("X", "x")):
            words = [w for w in line.split()[1:] if "=" not in w]
            subs[cur]["x"].append(words[-1].lower())
    return subs


def count(subs, name):
    if name not in subs:
        raise SystemExit(f"devcount: no .subckt {name} in cells/")
    entry = subs[name]
    return entry["n"] + sum(count(subs, x) for x in entry["x"])


def main():
    text = "\n".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.sp")))
    subs = parse(text)
    print("| block | devices |\n|---|---|")
    for b in BLOCKS:
        print(f"| {b} | {count(subs, b)} |")


if __name__ == "__main__":
    main()
