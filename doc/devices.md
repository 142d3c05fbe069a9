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

One thread an ngspice run. signoff runs the benches of the three corners side by side, so each
corner's figures below were taken on a loaded 8-core machine.

Measured in `.ci/run` on a clean clone of commit 6f90186 (8 cores, Intel Xeon at 2.0 GHz,
63.2 minutes of wall time, 282.7 CPU-minutes of user and system time in all). The CPU minutes
of each bench are the bench's own, as it prints them (`bench_cpu_minutes`, its ngspice and
Icarus children included).

| bench | corners or runs | wall (min) | CPU (min) |
|---|---|---|---|
| `loop` (lock point, settling run, transistor run, model agreement) | tt / ss / ff | 41.5 / 38.7 / 44.6 | 52.9 / 50.7 / 57.3 |
| `codestep` | tt / ss / ff | 9.6 / 9.3 / 8.2 | 13.3 / 12.9 / 14.4 |
| `model` (fit on transistors, then the model's 22 runs) | tt / ss / ff | 5.6 / 5.5 / 5.7 | 5.8 / 5.7 / 6.0 |
| `logic` (85 checks and the reset test) | once | 0.1 | 0.1 |
| fault `latch_window_no_out` (reruns `codestep`) | tt / ss / ff | 18.0 for the three faults | 13.6 / 13.4 / 17.1 |
| fault `fine_bit5_tied` (reruns `model`) | tt / ss / ff | (with the above) | 5.8 / 5.7 / 6.1 |
| fault `hclk_reacq` (reruns `logic`) | once | (with the above) | 0.1 |
| unit tests (pytest 331, RTL 211, reset test) and the installs | once | 0.6 | 1.8 (the remainder) |
| **all of CI** | | **63.2** | **282.7** |

**Over the limit.** The limit is 200 CPU-minutes, so that CI lands within 120 minutes on a
2-core machine too; this run took 282.7, which on 2 cores would be about 141 minutes. It stands
in `signoff/pending` (`budget-ci-cpu`). Most of the rise from the 161.6 CPU-minutes of commit
a50a358 is the machine: the code-step bench of commit a50a358, run by hand here at tt, took
13.2 CPU-minutes against 8.3 in that commit's CI, and the loop bench's transistor run 32 to 37
minutes a corner against about 21, so the same work costs 1.6 times the CPU-minutes here. The
rest is new work: the model bench's fit (5.7 to 6.0 a corner, up from 2.7 for the segment range
alone) and the fine bank's fault, which reruns it at every corner (17.6). The loop bench is
57 % of the total, the code-step bench and its fault 30 %, the model bench and its fault 12 %.

Where the next cuts lie, measured here: the transistor run spends 8 of its 46.3 ns between the
lock point's stepped codes (9.1 ns) and the override write's release into TRACK (17 ns), and the
settling run spends 17 of its 49 ns before that release (`budget-override-release`), about 9
CPU-minutes a corner in all; the lock point's held run of the whole core (6 ns) is about 5 a
corner; the code-step bench and its fault rerun the same two runs, so every minute cut there
counts twice, and the hand-overs above C3 (tt) and C1 (ss) never land at 4.4 GHz.

The whole transistor core with the logic co-simulated costs 41 to 47 s of one core here per
simulated ns at a 2.5 ps maximum step (32 to 41 s on the machine of the earlier runs).
Evaluating the devices takes 92 % of it (ngspice `rusage`, 4.1 Newton iterations a time point);
KLU, in every deck, saves 7 % on the core and gives the same waveforms within 2 fs; `xtrtol=7`
saved nothing, and a 4 ps step moved line edges by 5 ps.

Earlier CI runs, on the faster machine: commit a50a358, 161.6 CPU-minutes and 31.6 minutes
(loop 32.8 / 32.3 / 35.0, codestep 8.3 / 8.5 / 9.5, the latch fault's reruns 8.0 / 8.1 / 8.9,
the model bench's segment range and the unit tests about 10); commit 3223758, 219.8 and 41.0.

## Cost of the runs outside CI

| run | what | wall / CPU (min) |
|---|---|---|
| `make loop-full CORNER=tt\|ss\|ff` | whole transistor loop, 73 ns, with its lock-point runs | 60.9 / 51.9, 58.7 / 49.7, 64.5 / 55.8 |
| `make crossings` | 32 block runs at four crossings, two at once | 25.7 / 51.3 |
| `make bench-seg CORNER=tt\|ss\|ff` | 34 codes of the segment, three at once | 4.7 / 12.8, 5.1 / 14.8, 4.2 / 10.2 |
| `make bench-random CORNER=tt\|ss\|ff` | 8 seeded latch words | 3.1 / 1.7, 2.6 / 1.4, 2.6 / 1.4 |
| `make bench-core-segs` | five segments in place, tt | 5.0 / 3.5 |
| `make bench-outpath CORNER=tt\|ss\|ff` | output-path duty, whole core | 6.5 / 4.1, 6.3 / 3.7, 6.9 / 4.2 |
| `make bench-latch` | one code step of one segment | about 0.5 |
| `make bench-bbpd`, `bench-div8`, `bench-obuf`, `bench-refdet` | block benches | 3 to 6 each, refdet 0.3 |
