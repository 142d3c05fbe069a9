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
The code-step deck adds 64 bench devices outside the core: the sequencer's 16 output drivers,
one kit BUFx2 (four transistors) each. The loop decks add 120 in the same way, as the logic has
30 output drivers: 16 for the masters' bus, tdc_en and oe, and 14 for the slave's own bus (cs, fs).

## Cost of CI

One thread an ngspice run and one slot a core (`benches/slots.py`, at least two), so an 8-core
machine runs the corners side by side. Runs beside each other compete for the cache and memory:
the same deck took 21.8 s of CPU with two runs on the 8-core machine, 24.0 s with four and 30.2 s
with eight (design note 51). signoff starts the benches of the three corners side by side and
they wait for slots, so a bench's wall time includes its waits.

**The last CI run, of commit e00a8ec** (2026-12-24), on a clean clone on this 8-core machine as
it was (own TMPDIR, empty HOME, nothing else running, `/usr/bin/time`): exit 0, `SIGNOFF OPEN`
(21 of 26 rows met: `model_agreement` and `quarter_4g4` at ss and the three flow rows, all in
`signoff/pending`), the three faults caught, **31.1 minutes of wall time and 158.7 CPU-minutes**
(user 9472 s, system 50 s). That is over the 150 CPU-minutes aimed at, by 8.7. Each bench's
CPU-minutes are its own `bench_cpu_minutes`; over its budget in bold:

| bench | tt | ss | ff | budget a corner |
|---|---|---|---|---|
| `loop` | 20.78 | 20.40 | **25.68** | 25 |
| of it: lock point / settling / transistor run / the model bench's fit | 3.68 / 5.22 / 8.73 / 3.13 | 2.99 / 5.33 / 9.32 / 2.75 | 4.82 / 6.09 / 10.64 / 4.11 | |
| `model` | 3.11 | 3.08 | **4.02** | 4 |
| `mismatch` | 9.84 | 8.36 | 10.46 | 16 (with the calibration) |
| `codestep` | 5.75 | 4.27 | **8.25** | 8 |
| `ripple` | 2.37 | 2.61 | 2.52 | 3.5 |
| `power` | 4.60 | | | 5 |
| `handover`, worst of its four crossings (sum of the four) | 1.00 (3.59) | 0.78 (3.05) | 0.83 (3.08) | 1.5 a crossing (set here) |
| fault `fine_bit5_tied` (the model bench again) | 3.32 | 3.26 | 3.18 | 5 |
| all of CI (`/usr/bin/time`) | | | | 150 aimed at |

The hand-over bench is new (row `handover_quarter`, twelve runs, 9.7 CPU-minutes in all), and
the loop decks carry 14 more bus drivers for the slave's own bus. The other benches lie within
about 15 % of the run of commit 5b0fec9 below, some up and some down, with the same figures.

**The CI run of commit 5b0fec9** (2026-12-23), on a clean clone on this 8-core machine as
it was (own TMPDIR, empty HOME, nothing else running, `/usr/bin/time`): exit 0, `SIGNOFF OPEN`
(20 of 25 rows met: `model_agreement` and `quarter_4g4` at ss and the three flow rows, all in
`signoff/pending`), the three faults caught, **31.4 minutes of wall time and 153.8 CPU-minutes**
(user 9183 s, system 44 s). That is over the 150 CPU-minutes aimed at, by 3.8. The run of
9f0dbe2 before it, which shared the machine with three `make loop-full` runs for its first 22
minutes and failed on the logic bench, took 157.2 CPU-minutes with the same figures. Each
bench's CPU-minutes are its own `bench_cpu_minutes`; over its budget in bold:

| bench | tt | ss | ff | budget a corner |
|---|---|---|---|---|
| `loop` | 21.42 | 20.19 | 24.23 | 25 |
| of it: lock point / settling / transistor run / the model bench's fit | 4.22 / 5.43 / 9.10 / 2.65 | 3.75 / 5.13 / 8.75 / 2.55 | 6.18 / 4.90 / 9.54 / 3.59 | |
| `model` | 3.97 | **4.08** | **4.94** | 4 |
| `mismatch` | 11.71 | 10.38 | 10.90 | 16 (with the calibration) |
| `codestep` | 5.63 | 4.51 | 7.73 | 8 |
| `ripple` | 2.52 | 2.51 | 2.20 | 3.5 |
| `power` | 4.65 | | | 5 |
| fault `fine_bit5_tied` (the model bench again) | 3.06 | 2.77 | 3.69 | 5 |
| fault `latch_window_no_out` | 0.54 | | | 2 |
| all of CI (`/usr/bin/time`) | | | | 150 aimed at |

The benches sum to 141.5 CPU-minutes and the faults to about 10.1; the unit tests, the RTL
tests, the installs and signoff's own work make the rest. The loop bench grew by about 3 CPU-
minutes a corner for the model bench's fit that its agreement now reruns (design note 127).
Most of the ff excess in the loop and model benches is decks whose time step collapses at 2.5 ps
and that are run again at 2 ps (eight such repeats in the loop bench at ff, one in the model
bench); starting those decks at the step that succeeds, and sharing the loop bench's
measurement-code core run with the fit's, are the cuts weighed and not yet made.

The earlier 2-core record follows for comparison.

**The 2-core CI run of commit 8a56ad6** (2026-12-23), on a clean clone confined to two cores of
the 8-core machine (`taskset -c 0,1`, own TMPDIR, empty HOME, the other six cores idle): exit 0,
`SIGNOFF OPEN` (21 of 25 rows met: `quarter_4g4` at ss and the three flow rows, all in
`signoff/pending`), the three faults caught, every figure the same as in the run of 48de952 to
the digits printed, **90.1 minutes of wall time and 172.4 CPU-minutes** (user 10311 s, system
36 s, `/usr/bin/time`). That is within the 200 CPU-minutes of the whole specification and the
120 minutes a 2-core CI run may take, and over the 150 CPU-minutes aimed at for the benches built
so far. Each bench's CPU-minutes are its own `bench_cpu_minutes` (its ngspice and Icarus children
included); over its budget in bold:

| bench | tt | ss | ff | budget a corner | 48de952 (tt / ss / ff) | 1983e1f (tt / ss / ff) |
|---|---|---|---|---|---|---|
| `loop` | 21.72 | 21.32 | **28.82** | 25 | 32.54 / 29.43 / 35.23 | 16.12 / 15.77 / 16.40 |
| of it: lock point / settling / transistor run | 3.90 / 6.03 / 11.76 | 3.97 / 5.95 / 11.38 | 6.36 / 7.98 / 14.47 | | | |
| `model` | 3.20 | 3.08 | 3.80 | 4 | 5.48 / 5.40 / 6.99 | 2.21 / 2.48 / 3.52 |
| `mismatch` | **13.15** | **13.14** | **12.64** | 10 | 17.32 / 18.67 / 22.70 | 6.52 / 6.94 / 6.22 |
| `codestep` | 7.09 | 5.64 | **10.06** | 8 | 15.81 / 12.86 / 21.99 | 4.42 / 3.68 / 6.44 |
| `ripple` | 3.06 | 3.06 | 3.19 | 3.5 | 5.73 / 4.73 / 6.67 | 1.87 / 2.04 / 2.10 |
| `power` | **5.79** | | | 5 | 11.41 | 4.05 |
| fault `fine_bit5_tied` (the model bench again) | 3.03 | 2.94 | 4.62 | 5 | 6.27 / 7.52 / 10.01 | 2.16 / 2.17 / 3.16 |
| fault `latch_window_no_out` (`benches/seg_step.py` at ss, patched copy) | 0.76 | | | 2 | 1.85 | 0.51 |
| all of CI (`/usr/bin/time`) | | | | 200 in all | 283.9 | 110.3 |

The benches sum to 158.8 CPU-minutes and the faults to 11.4; the unit tests, the RTL tests,
the installs and signoff's own work make the rest (2.2).

**The machine's speed moves from day to day, and most of the change since 1983e1f is the
machine.** The code-step bench at tt, run by hand on cores 2 and 3 just before this CI run at
the same commit (nothing else running), took 6.13 CPU-minutes; in 1983e1f's own CI it took 4.42,
and side by side on one day 1983e1f's bench took 2.6 % less than 48de952's (below). So today's
cores did the same work in about 1.35 times the CPU of 1983e1f's day, and in 48de952's CI run,
earlier the same day, in about 3.4 times. A fixed Python loop (30 million multiply-adds, `taskset -c N`, process time) took 5.5
to 7.0 s before this run on cores 0, 1, 4 and 7 and 6.8 to 17.0 s during 48de952's. Divided by 1.35, the loop
bench at tt and ss (16.1 / 15.8) is where it was at 1983e1f (16.12 / 15.77); at ff it is 21.3
against 16.40, most of it in the lock point, which took 6.36 CPU-minutes at ff against 3.90 at tt
in this run and 7.15 at both in 48de952's, so run-to-run spread is not ruled out there. The
mismatch bench, divided by 1.35, grew by 40 to 50 % (9.7 / 9.7 / 9.4 against 6.52 / 6.94 / 6.22):
the per-seed line decks at each seed's own flip pair and the seed scans of design notes 118 to
124 (at tt 8 first line decks, 9 more at the flips and 8 seed scans, 5.5 of its 13.15
CPU-minutes). The other benches, divided by 1.35, lie within about 20 % of their 1983e1f figures
either way; the factor comes from a code-step run alone on two cores, and benches in CI share
the two cores with another run (the same code-step bench took 7.09 in CI against 6.13 alone).
Divided by 1.35 the whole run comes to about 128 CPU-minutes. The architecture's budgets are
CPU-minutes on 2 cores of whatever machine CI runs on, so on this machine today the project is
over the 150 aimed at and over the budgets marked above; they stand in `signoff/pending` as
`budget-bench-cpu`.

The run before it, of commit 48de952 (earlier on 2026-12-23, the same conditions but for short one-core
timing probes on the other cores), took 150.2 minutes and 283.9 CPU-minutes (table above) with
the same figures. After that run, the code-step bench at tt was run by hand at 1983e1f and at
48de952 side by side (`taskset -c 2,3` and `-c 4,5`, own TMPDIRs, nothing else running): 14.87
CPU-minutes (min_pulse 104.663 ps, as in its CI) against 15.26 (105.954 ps), wall 15.2 and 15.6
minutes: the bench grew by 2.6 % since 1983e1f.

The complete CI run before those, of commit 1983e1f, was confined to two cores of the 8-core machine
(`taskset -c 0,1`, so the slots and every process see a 2-core machine; own TMPDIR, empty HOME),
with the other cores idle: 58.9 minutes of wall time and 110.3 CPU-minutes of user and system
time in all, exit 0, `SIGNOFF OPEN` with 22 of 25 rows met (the three flow rows are not built)
and the three faults caught. The CPU-minutes of each bench are the bench's own, as it prints
them (`bench_cpu_minutes`, its ngspice and Icarus children included); the wall time of a bench
is its own `bench_minutes`, waits for slots included.

| bench | corners or runs | wall (min) | CPU (min) | budget a corner |
|---|---|---|---|---|
| `loop` (lock point, settling run, transistor run started in lock, model agreement) | tt / ss / ff | 16.2 / 15.8 / 17.7 | 16.12 / 15.77 / 16.40 | 25 |
| `model` (fit on transistors, then the model's runs) | tt / ss / ff | 1.5 / 3.8 / 3.0 | 2.21 / 2.48 / 3.52 | 4 |
| `codestep` (one run a corner, changes from the tracker's rules) | tt / ss / ff | 4.5 / 3.8 / 6.7 | 4.42 / 3.68 / 6.44 | 8 |
| `ripple` (real divider, both edges) | tt / ss / ff | 1.9 / 2.1 / 2.1 | 1.87 / 2.04 / 2.10 | 3.5 |
| `mismatch` (8 seeds) | tt / ss / ff | 6.6 / 5.7 / 6.3 | 6.52 / 6.94 / 6.22 | 10 |
| `power` | tt | 3.9 | 4.05 | 5 |
| `logic` (85 checks and the reset test) | once | 0.1 | under 0.1 | |
| fault `latch_window_no_out` (`benches/seg_step.py`, one segment at ss) | once | 5.9 for the three faults | 0.51 | 2 |
| fault `fine_bit5_tied` (reruns `model`) | tt / ss / ff | (with the above) | 2.16 / 2.17 / 3.16 | 5 |
| fault `hclk_reacq` (reruns `logic`) | once | (with the above) | under 0.1 | |
| unit tests (pytest, RTL 214, reset test), installs and signoff | once | under 0.5 | about 1.5 (the rest of the total) | 3 |
| **all of CI** | | **58.9** | **110.3** | 200 |

Every bench and fault is within its own budget, and the whole within the 180 CPU-minutes set
for the benches that exist now. The loop bench at ff ran its behavioural settling decks through
their repeats (design note 110), which this figure includes.

The run before it, of commit b1e1a34 under the same conditions, took 54.5 minutes and 102.2
CPU-minutes and ended `SIGNOFF FAIL` (the loop bench at tt and ff, design note 110). The 8-core
run of commit c046bdf took 23.1 minutes and 116.0 CPU-minutes: on 8 busy cores the same work
costs more CPU than on 2 (below). The 2-core run of commit 29a9c07, before the mismatch bench,
took 97.6 minutes and 126.4 CPU-minutes while the other six cores ran other ngspice work; the
loop bench at ff then took 32.70 CPU-minutes.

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

In the 2-core CI run of commit 1983e1f it took 6.52 / 6.94 / 6.22 CPU-minutes at tt / ss / ff
(table above). Its decks (`benches/mismatch.py`; device counts as above, every instance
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
