#!/usr/bin/env python3
"""Generates the ngspice logs among the codestep_* test inputs beside this script.

    python3 -m tests.cases.codestep_make_cases

Two small decks run in a scratch folder with `ngspice -b`: one whose transient finishes but whose
measure falls outside the run (codestep_log_meas_failed.txt), and one that instantiates a
subcircuit nobody defined (codestep_log_error.txt). One more runs twice in pipe mode, as the
bench's sequences do, with two pauses: resumed to its end (codestep_log_paused.txt) and ended
at its second pause (codestep_log_ended_at_pause.txt). codestep_log_good.txt is the log of the
lock-code run of `python3 -m benches.codestep --corner tt`, copied by hand, and
codestep_wave_garbled.txt is written here: a wrdata header of the bench's columns and one row
with a number cut in two.
"""
import subprocess
import tempfile
from pathlib import Path

from benches import codestep

HERE = Path(__file__).resolve().parent

DECKS = {
    "codestep_log_meas_failed.txt": """* measure past the end of the run
V1 a 0 pulse(0 0.7 100p 10p 10p 100p 227p)
R1 a 0 1k
.tran 1p 2n
.control
run
meas tran t_end_check find v(a) at=3n
.endc
.end
""",
    "codestep_log_error.txt": """* undefined subcircuit
V1 a 0 pulse(0 0.7 100p 10p 10p 100p 227p)
X1 a b nosuch_cell
R1 b 0 1k
.tran 1p 2n
.control
run
.endc
.end
""",
}


PIPE_DECK = """* paused run
V1 a 0 pulse(0 0.7 100p 10p 10p 100p 227p)
R1 a b 1k
C1 b 0 10f
.options method=trap klu
.tran 1p 4n 0 2.5p uic
.end
"""

PAUSES = """set wr_singlescale
set wr_vecnames
set noaskquit
stop when time > 1n
run
wrdata pause.tmp v(b)
shell mv pause.tmp pause.txt
delete all
stop when time > 2n
resume
wrdata pause.tmp v(b)
shell mv pause.tmp pause.txt
"""

PIPED = {
    "codestep_log_paused.txt": PAUSES + "delete all\nresume\nmeas tran t_end_check find v(a) at=3.98n\n"
                               "wrdata run.txt v(a) v(b)\nquit\n",
    "codestep_log_ended_at_pause.txt": PAUSES + "meas tran t_end_check find v(a) at=1.98n\n"
                                       "wrdata run.txt v(a) v(b)\nquit\n",
}


def main():
    with tempfile.TemporaryDirectory() as scratch:
        for name, deck in DECKS.items():
            path = Path(scratch) / "deck.sp"
            path.write_text(deck)
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=scratch, capture_output=True, text=True)
            (HERE / name).write_text(done.stdout + done.stderr)
            print(f"wrote {name} (ngspice exit code {done.returncode})")
        (Path(scratch) / "paused.sp").write_text(PIPE_DECK)
        for name, commands in PIPED.items():
            done = subprocess.run(["ngspice", "-p", "paused.sp"], cwd=scratch, input=commands,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            (HERE / name).write_text(done.stdout)
            print(f"wrote {name} (ngspice exit code {done.returncode})")
    names = ["out0", "out90", "ck_div", "ck_s", "s1"] + codestep.BUS + codestep.STORED_C + codestep.STORED_F
    header = "time " + " ".join(f"v({n})" for n in names)
    good = " ".join(["1.000000000e-12"] + ["7.000000e-01"] * len(names))
    cut = " ".join(["2.000000000e-12", "7.00000-0e-01x"] + ["7.000000e-01"] * (len(names) - 1))
    (HERE / "codestep_wave_garbled.txt").write_text(f"{header}\n{good}\n{cut}\n")
    print("wrote codestep_wave_garbled.txt")


if __name__ == "__main__":
    main()
