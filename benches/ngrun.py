#!/usr/bin/env python3
"""Run one plain ngspice deck of benches/ at one corner of the locked limits file, for design work.

    python3 -m benches.ngrun benches/seg_tune.sp --corner tt [--param NAME=VALUE ...]
    python3 -m benches.ngrun benches/bench_bbpd.sp --crossing slow_cold
    python3 -m benches.ngrun --list-crossings

The corner (process, supply, temperature, rmul, cmul, cwire, sigvt) is read from
signoff/lerka_quad.limits.toml, the kit's models and OSDI file from $PDK_ROOT, and the deck
runs in its own folder build/bench/<deck>-<corner>/ with every cell of cells/ included.
A crossing (CROSSINGS below: the ranges' corners that signoff does not run) takes the place of
the corner and runs in build/crossings/<deck>-<crossing>/. The
script prints the lines the deck prints as "name = value" and exits non-zero when ngspice
reports an error, aborts (ASAP7 aborts with exit code 0) or a measure fails.
This is the designer's runner; signoff runs the same decks through its own header.
"""
import argparse
import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

from benches import slots

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lerka_quad.limits.toml"
CELLS = ["lq_inbuf", "lq_seg", "lq_tdc", "lq_bbpd", "lq_div8", "lq_obuf", "lq_refdet"]

# Crossings of the ranges outside the three signoff corners, run once before the corners close
# (make crossings). sigvt is the limits file's; no bench run here draws mismatch.
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 0.665, "temp": -40,
                  "params": {"rmul": 1.2, "cmul": 1.2, "cwire": 0.15e-15, "sigvt": 0.010}},
    "fast_hot_low": {"process": "ff", "vdd": 0.665, "temp": 125,
                     "params": {"rmul": 0.8, "cmul": 0.8, "cwire": 0.15e-15, "sigvt": 0.010}},
    "ss_passives_low": {"process": "ss", "vdd": 0.665, "temp": 125,
                        "params": {"rmul": 0.8, "cmul": 0.8, "cwire": 0.15e-15, "sigvt": 0.010}},
    "ff_passives_high": {"process": "ff", "vdd": 0.735, "temp": -40,
                         "params": {"rmul": 1.2, "cmul": 1.2, "cwire": 0.15e-15, "sigvt": 0.010}},
}

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters",
                   re.I | re.M)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed", re.I | re.M)


def corner(name):
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"ngrun: no corner {name} in {LIMITS}")


def crossing(name):
    """A crossing of CROSSINGS in the form of a corner entry (name, process, vdd, temp, params)."""
    if name not in CROSSINGS:
        raise SystemExit(f"ngrun: no crossing {name}; known: {' '.join(CROSSINGS)}")
    entry = CROSSINGS[name]
    return {"name": name, "process": entry["process"], "vdd": entry["vdd"],
            "temp": entry["temp"], "params": dict(entry["params"])}


def corner_or_crossing(name):
    """The corner entry of the limits file named name, or the crossing of that name."""
    return crossing(name) if name in CROSSINGS else corner(name)


def header(c, seed=1):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             f".option seed={seed}", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in c["params"].items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder.mkdir(parents=True, exist_ok=True)
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    path = folder / ".spiceinit"
    # Replace the file whole, and only when it changes: runs started side by side share it, and
    # an ngspice that read it while another run rewrote it in place loaded no OSDI models.
    if not path.is_file() or path.read_text() != text:
        part = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        part.write_text(text)
        os.replace(part, path)
    return folder


def cells_text(core=True):
    """Every leaf cell of cells/, and (for designers' decks) cells/lq_core.sp, which wires them."""
    names = CELLS + (["lq_core"] if core else [])
    return "".join((ROOT / "cells" / f"{name}.sp").read_text() + "\n"
                   for name in names if (ROOT / "cells" / f"{name}.sp").exists())


def bench_environment(corner_name, folder):
    """(folder, header, cells, corner, env) of a command bench: signoff's run folder, header and
    netlist under signoff, else the header of the limits file's corner or of a crossing of that
    name, every leaf cell and the project's start-up file, in the given folder."""
    if os.environ.get("SIGNOFF_DIR"):
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                os.environ.get("SIGNOFF_CORNER", corner_name), dict(os.environ))
    env = os.environ | {"SPICE_USERINIT_DIR": str(spiceinit(ROOT / "build" / "spiceinit"))}
    return folder, header(corner_or_crossing(corner_name)), cells_text(core=False), corner_name, env


def check_log(text):
    """Raise SystemExit on any line that voids a run."""
    bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise SystemExit("ngspice failed: " + " | ".join(bad[:3]))
    failed = FAILED.findall(text)
    if failed:
        raise SystemExit("measure failed: " + ", ".join(failed[:5]))
    if "Doing analysis at TEMP" not in text and "Initial Transient Solution" not in text:
        raise SystemExit("ngspice ran no analysis")


def run_deck(folder, deck_text, entry, name="deck.sp"):
    """Write the corner's header, every cell and a deck into folder, run ngspice there with the
    project's start-up file, keep run.log, and return the log. Raise SystemExit on a non-zero
    exit code; the caller reads the log (check_log) for what voids a run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(entry))
    (folder / "cells.spice").write_text(cells_text())
    (folder / name).write_text(deck_text)
    env = os.environ | {"SPICE_USERINIT_DIR": str(spiceinit(ROOT / "build" / "spiceinit")), "ROOT": str(ROOT)}
    with slots.Slot():
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SystemExit(f"ngspice exit code {done.returncode}; see {folder}/run.log")
    return log


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck", nargs="?")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--crossing", default=None, help="a crossing of CROSSINGS instead of the corner")
    ap.add_argument("--list-crossings", action="store_true",
                    help="print each crossing as: name process vdd temp rmul cmul cwire")
    ap.add_argument("--param", action="append", default=[])
    ap.add_argument("--tag", default="")
    a = ap.parse_args()

    # list the crossings for other scripts
    if a.list_crossings:
        for name, c in CROSSINGS.items():
            p = c["params"]
            print(f"{name} {c['process']} {c['vdd']} {c['temp']} {p['rmul']} {p['cmul']} {p['cwire']}")
        return
    if not a.deck:
        ap.error("a deck is needed")

    # the corner, or a crossing in its place
    if a.crossing:
        entry = crossing(a.crossing)
        run = ROOT / "build" / "crossings" / f"{Path(a.deck).stem}{a.tag}-{a.crossing}"
    else:
        entry = corner(a.corner)
        run = ROOT / "build" / "bench" / f"{Path(a.deck).stem}{a.tag}-{a.corner}"
    deck = Path(a.deck).resolve()
    extra = "".join(f".param {p}\n" for p in a.param)
    title, body = deck.read_text().split("\n", 1)
    # the corner's header comes before the deck, so a deck must not set the corner's own names;
    # --param values go in just before .end (or last) and win over the deck's defaults
    owned = re.findall(r"(?im)^\.param\b.*?\b(vdd|rmul|cmul|cwire|sigvt)\s*=", body)
    if owned:
        raise SystemExit(f"ngrun: the deck sets the corner's own parameter(s) {sorted(set(owned))}")
    body_lines = body.splitlines()
    end = [i for i, line in enumerate(body_lines) if line.strip().lower() == ".end"]
    if end:
        body_lines.insert(end[-1], extra.rstrip("\n"))
        text = "\n".join(body_lines) + "\n"
    else:
        text = f"{body}\n{extra}"
    log = run_deck(run, f"{title}\n.include header.spice\n.include cells.spice\n{text}", entry)
    check_log(log)
    for line in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            print(f"{m[1]} = {m[2]}")
    print(f"# run folder: {run}", file=sys.stderr)


if __name__ == "__main__":
    main()
