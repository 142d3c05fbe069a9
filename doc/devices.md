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

Measured in `.ci/run` on a clean clone of commit f386d52 (8 cores, Intel Xeon at 2.0 GHz, 91.2
minutes of wall time, 243.0 CPU-minutes of user and system time in all). The CPU minutes of each
bench are the bench's own, as it prints them (`bench_cpu_minutes`, its ngspice and Icarus
children included). That run failed at ff in the loop bench: the settling run's calibration
found no initial time point (design note 55, mended in commit c6bb225); its transistor run had
already run, so the bench spent about the CPU of a whole run (the remainder of the total).
During the faults' reruns a by-hand loop run at ff shared the machine's slots.

| bench | corners or runs | wall (min) | CPU (min) |
|---|---|---|---|
| `loop` (lock point, settling run, transistor run, model agreement) | tt / ss / ff | 65.4 / 31.0 / failed | 51.9 / 42.7 / about 42 |
| `codestep` | tt / ss / ff | 4.5 / 13.4 / 29.7 | 7.5 / 8.1 / 12.7 |
| `model` (fit on transistors, then the model's 22 runs) | tt / ss / ff | 38.6 / 33.8 / 26.7 | 5.7 / 5.0 / 4.5 |
| `logic` (85 checks and the reset test) | once | 0.1 | 0.1 |
| fault `latch_window_no_out` (reruns `codestep`) | tt / ss / ff | 25.5 for the three faults | 14.8 / 14.1 / 14.7 |
| fault `fine_bit5_tied` (reruns `model`) | tt / ss / ff | (with the above) | 5.5 / 6.3 / 5.4 |
| fault `hclk_reacq` (reruns `logic`) | once | (with the above) | 0.1 |
| unit tests (pytest, RTL 211, reset test) and the installs | once | about 1 | about 2 |
| **all of CI** | | **91.2** | **243.0** |

**Over the limit.** The limit is 200 CPU-minutes, so that CI lands within 120 minutes on a
2-core machine too; 243.0 would be about 122 minutes there. It stands in `signoff/pending`
(`budget-ci-cpu`). From commit 6f90186 (282.7) the cuts were the slots (the code-step bench at
tt took 13.3 CPU-minutes in that CI and 7.5 in this one), the code-step bench's early end
(8 and 14 hand-over rows not simulated at tt and ss, 2 at ff; design note 52) and the settling
run's 42 load devices on ideal sources (note 53). What remains is the transistor run: 46 ns of
the 1962-device core, 24 to 34 CPU-minutes a corner, set by the hclk reset synchroniser and the
go crossing (the write lands at 10.4 ns, the load at 17 ns), the lock flag's three alternating
decisions (12 ns) and the 15 ns after the frequency step; and the faults, whose reruns are as
dear as the benches (the code-step fault lands every change, so nothing ends early there). A
load one ck_div cycle sooner was tried and reverted (note 54).

The whole transistor core with the logic co-simulated costs 32 to 42 s of one core here per
simulated ns at a 2.5 ps maximum step. Evaluating the devices takes 92 % of it (ngspice
`rusage`, 4.1 Newton iterations a time point, most time points at the step limit); KLU, in every
deck, saves 7 % on the core and gives the same waveforms within 2 fs; `xtrtol=7` and `.save`
saved nothing, and the trapezoidal error of the fourth segment's edge against ck_pd is 0.7 ps
from 1.25 to 2.5 ps steps and 1.7 ps more at 4 ps (held run at tt: m4 - ck_pd 21.80, 22.50 and
24.22 ps), so the step stays at 2.5 ps.

Earlier CI runs: commit 6f90186, 282.7 CPU-minutes and 63.2 minutes (no slots, up to about
twenty ngspice runs at once); commit a50a358, 161.6 and 31.6 minutes on a faster machine (loop
32.8 / 32.3 / 35.0, codestep 8.3 / 8.5 / 9.5, the latch fault's reruns 8.0 / 8.1 / 8.9, the model
bench's segment range and the unit tests about 10); commit 3223758, 219.8 and 41.0.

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
