# Devices per block and the cost of every bench

Device counts are transistor instances (OSDI BSIM-CMG) after flattening, from
`python3 -m tools.devcount` (`make devices`); an instance with `m=` counts once, as ngspice
evaluates it once. Budgets: segment <= 300, core <= 2000.

| block | devices |
|---|---|
| lq_inbuf | 16 |
| lq_seg | 300 |
| lq_tdc | 206 |
| lq_bbpd | 40 |
| lq_div8 | 90 |
| lq_obuf | 30 |
| lq_refdet | 16 |
| lq_core | 1996 |

The core's 1996 include the dummies that equalise loads (`lq_segin`, `lq_stdin`, and the 17
off-state TDC samplers on the taps that the TDC leaves out, the slave's nine nodes and the four
timed replica clocks). The settling run's core, with behavioural segments and divider and
without the TDC's samplers, has 184 devices (the loop bench at tt); the code-step deck about 588.
The loop and code-step decks add 64 bench devices outside the core: the logic's 16 output
drivers, one kit BUFx2 (four transistors) each.

## Cost of CI

One thread an ngspice run and one slot a core (`benches/slots.py`, at least two), so an 8-core
machine runs the corners side by side. Runs beside each other compete for the cache and memory:
the same deck took 21.8 s of CPU with two runs on the 8-core machine, 24.0 s with four and 30.2 s
with eight (design note 51). signoff starts the benches of the three corners side by side and
they wait for slots, so a bench's wall time includes its waits.

The last CI run, of commit c046bdf, ran on all 8 cores (one slot a core, empty HOME, own TMPDIR):
23.1 minutes of wall time and 116.0 CPU-minutes, exit 0. Its CPU-minutes a bench (tt / ss / ff), which
on 8 busy cores are higher than on 2 for the same work: loop 16.61 / 15.49 / 17.46, model 2.60 / 2.41 / 2.54,
codestep 5.43 / 4.49 / 6.40, ripple 2.35 / 2.08 / 2.05, mismatch 7.54 / 6.41 / 7.09, power 4.52,
the latch fault 0.56, the fine bank's fault 2.45 / 2.30 / 3.27. No run of this revision was
confined to 2 cores.

Measured in `.ci/run` on a clean clone of commit 29a9c07, confined to two cores of the 8-core
machine (`taskset -c 0,1`, so the slots and every process see a 2-core machine; own TMPDIR, empty
HOME): 97.6 minutes of wall time and 126.4 CPU-minutes of user and system time in all, exit 0,
`SIGNOFF OPEN` with the three faults caught. The other six cores ran other ngspice work through
most of the run (four block and bench runs at a time), which raises a bench's CPU-minutes (see
below). The CPU-minutes of each bench are the bench's own, as it prints them
(`bench_cpu_minutes`, its ngspice and Icarus children included); the wall time of a bench runs
from signoff's start of its command to the end of its log, waits for slots included.

| bench | corners or runs | wall (min) | CPU (min) | budget a corner |
|---|---|---|---|---|
| `loop` (lock point, settling run, transistor run started in lock, model agreement) | tt / ss / ff | 23.5 / 37.9 / 55.3 | 20.69 / 20.82 / 32.70 | 25 |
| `model` (fit on transistors, then the model's runs) | tt / ss / ff | 2.9 / 1.6 / 3.0 | 2.71 / 2.31 / 2.90 | 4 |
| `codestep` (one run a corner, changes from the tracker's rules) | tt / ss / ff | 12.7 / 5.6 / 11.4 | 5.92 / 5.13 / 8.14 | 8 |
| `ripple` (real divider, both edges) | tt / ss / ff | 2.6 / 2.8 / 3.6 | 2.54 / 2.72 / 3.12 | 3.5 |
| `power` | tt | 5.5 | 5.63 | 5 |
| `logic` (85 checks and the reset test) | once | 0.1 | under 0.5 | |
| fault `latch_window_no_out` (`benches/seg_step.py`, one segment at ss) | once | 10.6 for the three faults | 0.57 | 2 |
| fault `fine_bit5_tied` (reruns `model`) | tt / ss / ff | (with the above) | 2.97 / 2.70 / 2.96 | 5 |
| fault `hclk_reacq` (reruns `logic`) | once | (with the above) | under 0.5 | |
| unit tests (pytest 517, RTL 211, reset test), installs and signoff | once | about 1 | about 2 | 3 |
| **all of CI** | | **97.6** | **126.4** | 200 |

The whole of CI is within the 150 CPU-minutes set for the benches that exist now. Three benches
are over their own budget in this run: the loop bench at ff (32.70 against 25), the code-step
bench at ff (8.14 against 8) and the power bench (5.63 against 5). Runs of the same benches at commit da3854f (the
benches as here) took less: by hand, 22.76 (loop, ff, its three parts 3.33 / 10.34 / 9.08
against 5.05 / 16.00 / 11.64 here), 6.25 (code-step, ff) and 3.72 (power, pinned to two cores
on a quiet machine); a 2-core CI run of da3854f, cut off by a restart of the machine, gave the
loop bench 18.63 / 17.98 at tt / ss and the code-step bench 4.48 / 3.50 / 5.69. The loop bench at ff runs its settling
run twice (design note 65), each about 5 CPU-minutes by hand. The overrun is listed in `signoff/pending`
(`budget-bench-cpu`) until a run on an otherwise quiet machine measures it.

The cuts that brought CI here from 211.6 CPU-minutes (commit 2bb1a7a, the loop bench 35.5 /
37.2 / 48.3, the code-step bench 26.9 and its latch fault 36.1 in all): the transistor run
started in lock (27 ns of the core against 46.6 from reset), the code-step bench in one run a
corner, and the latch fault as a command fault on one segment (design notes 61 to 75).

**CPU-minutes depend on what runs beside.** The same commit's benches cost far more CPU when the
machine's other cores are busy: the loop bench at tt took 35.5 CPU-minutes on two quiet cores
and 51.9 in the CI run of commit f386d52 on 8 cores with three ngspice runs beside it (design
note 56). The machine's virtual cores share the processor's caches and memory, so a bench on a
busy machine spends more CPU-minutes on the same work. The 2-core figure is the one the limit is
about.

The whole transistor core with the logic co-simulated costs 32 to 42 s of one core here per
simulated ns at a 2.5 ps maximum step. Evaluating the devices takes 92 % of it (ngspice
`rusage`, 4.1 Newton iterations a time point, most time points at the step limit); KLU, in every
deck, saves 7 % on the core and gives the same waveforms within 2 fs; `xtrtol=7` and `.save`
saved nothing, and the trapezoidal error of the fourth segment's edge against ck_pd is 0.7 ps
from 1.25 to 2.5 ps steps and 1.7 ps more at 4 ps (held run at tt: m4 - ck_pd 21.80, 22.50 and
24.22 ps), so the step stays at 2.5 ps.

Earlier CI runs: commit 2bb1a7a on 2 cores, 211.6 CPU-minutes and 107.9 minutes; commit
33c7f84 on 8 cores, 244.4 CPU-minutes and 98.6 minutes (three slots); commit f386d52, 243.0 and
91.2 on 8 cores; commit 6f90186, 282.7 and 63.2 (no slots); commit a50a358, 161.6 and 31.6 on a
faster machine; commit 3223758, 219.8 and 41.0.

## The mismatch bench

Not yet in a CI run. Its decks (`benches/mismatch.py`; device counts as above, every instance
once): the whole core (1962 devices) twice a corner in ngspice's pipe mode, 2 codes (2 ck_div
cycles and the divider's start, 3.7 to 4.7 ns) at each frequency in these runs; a line deck (input
buffer, four masters, detector, loads: 1354 devices, 0.75 ns) for the nominal line and for each
seed, and one more nominal at the first guess; an output path scan (input buffer, slave, output
buffers, loads: 426 devices, two periods a code) of every code the seeds need, nominal, and of
each seed's 4 codes; a detector deck (75 devices, 21 or 11 reference cycles) for the nominal and
each seed; the slave's table (426 devices, 10 periods at 3 GHz). By hand on the 8-core machine
beside other sessions' ngspice runs (load 4 to 6), commit e484cb0:

| corner | CPU (min) | wall (min) | of it: table and first line / cores / lines and detectors / scans (CPU-s) |
|---|---|---|---|
| tt | 8.02 | 2.89 | 38 / 194 / 136 / 110 |
| ss | 7.41 | 2.81 | 20 / 176 / 107 / 138 |
| ff | 8.30 | 2.95 | 27 / 201 / 157 / 110 |

The architecture's budget is 10 CPU-minutes a corner on 2 cores. The same deck's CPU time varied
by up to 1.5 times between runs on this machine (the ff cores: 106 and 92 s in one run, 153 and
129 s in another, design note 92); a 2-core measurement waits for a CI run. Under `signoff sim
signoff/lerka_quad.toml mismatch --corner tt` (CI's command, the same figures to the digit) the
bench took 7.87 CPU-minutes and 6.57 minutes beside the whole-core check.

## Cost of the runs outside CI

| run | what | wall / CPU (min) |
|---|---|---|
| `make loop-full CORNER=tt\|ss\|ff` | whole transistor loop, 73 ns, with its lock-point runs | 60.9 / 51.9, 58.7 / 49.7, 64.5 / 55.8 |
| `make crossings` | 32 block runs at four crossings, two at once | 25.7 / 51.3 |
| `make mismatch-check CORNER=tt` | the 16 whole-core seed runs (the bench's saved tt runs reused), commit e484cb0 | 5.5 / 30.4 |
| `make mismatch-check CORNER=ss\|ff` | the bench, then its 16 whole-core seed runs, two cores each, commit 79d1c35 | 13.1 / 24.2, 15.8 / 29.2 |
| `make bench-seg CORNER=tt\|ss\|ff` | 34 codes of the segment, three at once | 4.7 / 12.8, 5.1 / 14.8, 4.2 / 10.2 |
| `make bench-random CORNER=tt\|ss\|ff` | 8 seeded latch words | 3.1 / 1.7, 2.6 / 1.4, 2.6 / 1.4 |
| `make bench-core-segs` | five segments in place, tt | 5.0 / 3.5 |
| `make bench-outpath CORNER=tt\|ss\|ff` | output-path duty, whole core | 6.5 / 4.1, 6.3 / 3.7, 6.9 / 4.2 |
| `make bench-latch` | one code step of one segment | about 0.5 |
| `make bench-bbpd`, `bench-div8`, `bench-obuf`, `bench-refdet` | block benches | 3 to 6 each, refdet 0.3 |
