#!/usr/bin/env python3
"""Transistor step response for the agreement tests

    python3 -m tests.cases.agreement_make_cases RUN_FOLDER RUN_LOG COMMIT

RUN_FOLDER is a finished loop bench's folder (build/loop-tt after `make loop CORNER=tt`, at the
bench's 4 GHz) and RUN_LOG that run's printout. Its transistor run's tr_error.csv and tr_code.csv are trimmed to two ck_div cycles before the
frequency step onward and written beside this script, each under a header that names the run,
the step time and the ck_div cycle. A copy of the codes with one number cut in two is written
as the garbled case.
"""
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KEEP_CYCLES = 2
FIN = 4e9


def figure(log, name):
    m = re.search(rf"^{name} = (\S+)", log, re.M)
    if not m:
        raise SystemExit(f"agreement_make_cases: no {name} in the bench's log")
    return float(m[1])


def trim(path, t_from):
    lines = Path(path).read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split(",")[0]) >= t_from]
    return [lines[0]] + kept


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    folder, commit = Path(sys.argv[1]), sys.argv[3]
    log = Path(sys.argv[2]).read_text()
    t_step = figure(log, "tr_step_at_ns")
    cycle = 8e9 / FIN
    head = [f"# transistor run of `make loop CORNER=tt` at commit {commit} "
            f"({folder.name}/transistor), trimmed by tests/cases/agreement_make_cases.py",
            f"# t_step_ns = {t_step:.3f}, cycle_ns = {cycle:.3f}"]
    t_from = t_step - KEEP_CYCLES * cycle
    for kind in ("error", "code"):
        rows = trim(folder / "transistor" / f"tr_{kind}.csv", t_from)
        (HERE / f"agreement_tr_tt_{kind}.csv").write_text("\n".join(head + rows) + "\n")
        print(f"agreement_tr_tt_{kind}.csv: {len(rows) - 1} rows from {t_from:.3f} ns")
    rows = trim(folder / "transistor" / "tr_code.csv", t_from)
    cut = rows[3].split(",")
    rows[3] = ",".join([cut[0][:4] + " " + cut[0][4:]] + cut[1:])
    (HERE / "agreement_tr_tt_code_garbled.csv").write_text("\n".join(head + rows) + "\n")
    print("agreement_tr_tt_code_garbled.csv: row 3's time cut in two")


if __name__ == "__main__":
    main()
