# Devices per block and the cost of every bench

Device counts are transistor instances (OSDI BSIM-CMG) after flattening, from
`python3 -m tools.devcount` (`make devices`); an instance with `m=` counts once, as ngspice
evaluates it once. Budgets: segment <= 300, core <= 2000.

| block | devices |
|---|---|
| lq_inbuf | 16 |
| lq_seg | 298 |
| lq_tdc | 200 |
| lq_bbpd | 40 |
| lq_div8 | 90 |
| lq_obuf | 30 |
| lq_refdet | 16 |
| lq_core | 1962 |

The core's 1962 include the dummies that equalise loads (`lq_segin`, `lq_stdin`, the slave's
eight off-state TDC samplers). The settling run's core, with behavioural segments and divider,
has 404 devices; the code-step deck about 524.

## Cost of CI

One thread an ngspice run, and at most a third of the machine's cores in ngspice runs at once
(`benches/slots.py`, at least two): runs beside each other compete for the cache and memory, so
the same deck took 21.8 s of CPU with two runs on the 8-core machine, 24.0 s with four and 30.2 s
with eight (design note 51). signoff starts the benches of the three corners side by side and
they wait for slots, so a bench's wall time includes its waits.

Measured in `.ci/run` on a clean clone of commit 2bb1a7a, confined to two cores of the 8-core
machine (`taskset -c 0,1`, so that the slots and every process see a 2-core machine; Intel Xeon
at 2.0 GHz, empty HOME; on the other cores nothing but reading and editing of files):
107.9 minutes of wall time and 211.6 CPU-minutes of user and system time in all, exit 0. The CPU
minutes of each bench are the bench's own, as it prints them (`bench_cpu_minutes`, its ngspice
and Icarus children included); the wall time includes the waits for slots and for the other
benches.

| bench | corners or runs | wall (min) | CPU (min) |
|---|---|---|---|
| `loop` (lock point, settling run, transistor run, model agreement) | tt / ss / ff | 27.8 / 45.9 / 36.6 | 35.5 / 37.2 / 48.3 |
| `codestep` | tt / ss / ff | 19.6 / 7.2 / 8.5 | 9.8 / 6.9 / 10.2 |
| `model` (fit on transistors, then the model's 22 runs) | tt / ss / ff | 3.4 / 3.4 / 2.8 | 3.4 / 3.3 / 3.5 |
| `logic` (85 checks and the reset test) | once | 0.1 | 0.1 |
| fault `latch_window_no_out` (reruns `codestep`) | tt / ss / ff | 27.3 for the three faults | 12.8 / 11.7 / 11.6 |
| fault `fine_bit5_tied` (reruns `model`) | tt / ss / ff | (with the above) | 6.0 / 4.7 / 5.0 |
| fault `hclk_reacq` (reruns `logic`) | once | (with the above) | 0.1 |
| unit tests (pytest, RTL 211, reset test), installs and signoff | once | about 1 | about 2 |
| **all of CI** | | **107.9** | **211.6** |

**Over the limit.** The limit is 200 CPU-minutes, so that CI lands within 120 minutes on a
2-core machine; this run landed in 108 minutes there, at 211.6 CPU-minutes, and the overrun
stands in `signoff/pending` (`budget-ci-cpu`). Three rounds of cuts are recorded: commit 6f90186
(282.7 CPU-minutes on all 8 cores, no slots), commit f386d52 (243.0 on 8 cores with the slots,
the code-step bench's early end and the settling run's load devices on ideal sources, design
notes 51 to 53) and this run. What remains is the transistor run, 46 ns of the 1962-device core,
23 to 32 CPU-minutes a corner, set by the hclk reset synchroniser and the go crossing (the write
lands at 10.4 ns, the load at 17 ns), the lock flag's three alternating decisions (12 ns) and
the corrections after the frequency step (the third lands 10.2 ns after it, and the comparison
needs a whole ck_div cycle after that, so 13 of the 15 ns are needed); and the faults, 52
CPU-minutes, whose reruns cost as much as the benches or more (the code-step fault lands every
change, so nothing ends early there; the fine bank's fault costs 4.7 to 6.0 against the model
bench's 3.3 to 3.5, which was not looked into).
A load one ck_div cycle sooner was tried and reverted (note 54).

**CPU-minutes depend on what runs beside.** The same commit's benches cost far more CPU on all
eight cores than on two: the loop bench at tt took 35.5 CPU-minutes here and 51.9 in the CI run
of commit f386d52 on 8 cores with three ngspice runs and the model benches' Icarus runs beside
it, the model bench 3.4 against 5.7, the code-step fault 12.8 against 14.8 (design note 56). The
machine's virtual cores share the processor's caches and memory, so a bench on a busy machine
spends more CPU-minutes on the same work. The 2-core figure is the one that the limit is about.

The whole transistor core with the logic co-simulated costs 32 to 42 s of one core here per
simulated ns at a 2.5 ps maximum step. Evaluating the devices takes 92 % of it (ngspice
`rusage`, 4.1 Newton iterations a time point, most time points at the step limit); KLU, in every
deck, saves 7 % on the core and gives the same waveforms within 2 fs; `xtrtol=7` and `.save`
saved nothing, and the trapezoidal error of the fourth segment's edge against ck_pd is 0.7 ps
from 1.25 to 2.5 ps steps and 1.7 ps more at 4 ps (held run at tt: m4 - ck_pd 21.80, 22.50 and
24.22 ps), so the step stays at 2.5 ps.

Later CI run: commit 33c7f84, with the ripple and power benches, on all 8 cores (three slots,
empty HOME), exit 0 in 98.6 minutes at 244.4 CPU-minutes, by-hand ripple and power runs at the
crossings sharing the machine's slots for part of it. Its bench CPU-minutes (tt / ss / ff): loop
42.8 / 43.2 / 46.6, codestep 11.0 / 6.8 / 12.0, model 5.9 / 5.2 / 5.8, ripple 2.8 / 2.8 / 2.5,
power 3.2 (tt alone), the latch fault's reruns 11.6 / 11.3 / 12.7, the fine bank's 4.7 / 5.1 /
5.7. The two new benches took 11.3 CPU-minutes here; on two cores they were not run in a whole
CI, and with them CI stays over the limit there too (211.6 before them).

Earlier CI runs: commit f386d52, 243.0 CPU-minutes and 91.2 minutes on 8 cores with three
slots (loop 51.9 / 42.7 at tt / ss, failed at ff; codestep 7.5 / 8.1 / 12.7; model 5.7 / 5.0 /
4.5; the latch fault's reruns 14.8 / 14.1 / 14.7, the fine bank's 5.5 / 6.3 / 5.4); commit
6f90186, 282.7 CPU-minutes and 63.2 minutes (no slots, up to about twenty ngspice runs at once);
commit a50a358, 161.6 and 31.6 minutes on a faster machine (loop 32.8 / 32.3 / 35.0, codestep
8.3 / 8.5 / 9.5, the latch fault's reruns 8.0 / 8.1 / 8.9, the model bench's segment range and
the unit tests about 10); commit 3223758, 219.8 and 41.0.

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
129 s in another, design note 108); a 2-core measurement waits for a CI run. Under `signoff sim
signoff/lerka_quad.toml mismatch --corner tt` (CI's command, the same figures to the digit) the
bench took 7.87 CPU-minutes and 6.57 minutes beside the whole-core check.

## Cost of the runs outside CI

| run | what | wall / CPU (min) |
|---|---|---|
| `make loop-full CORNER=tt\|ss\|ff` | whole transistor loop, 73 ns, with its lock-point runs | 60.9 / 51.9, 58.7 / 49.7, 64.5 / 55.8 |
| `make crossings` | 32 block runs at four crossings, two at once | 25.7 / 51.3 |
| `make mismatch-check CORNER=tt` | the 16 whole-core seed runs (the bench's saved tt runs reused), commit e484cb0 | 5.5 / 30.4 |
| `make bench-seg CORNER=tt\|ss\|ff` | 34 codes of the segment, three at once | 4.7 / 12.8, 5.1 / 14.8, 4.2 / 10.2 |
| `make bench-random CORNER=tt\|ss\|ff` | 8 seeded latch words | 3.1 / 1.7, 2.6 / 1.4, 2.6 / 1.4 |
| `make bench-core-segs` | five segments in place, tt | 5.0 / 3.5 |
| `make bench-outpath CORNER=tt\|ss\|ff` | output-path duty, whole core | 6.5 / 4.1, 6.3 / 3.7, 6.9 / 4.2 |
| `make bench-latch` | one code step of one segment | about 0.5 |
| `make bench-bbpd`, `bench-div8`, `bench-obuf`, `bench-refdet` | block benches | 3 to 6 each, refdet 0.3 |
