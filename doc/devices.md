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

Measured in `.ci/run` on a clean clone of commit a50a358 (8 cores, 31.6 minutes of wall time,
161.6 CPU-minutes of user and system time in all). The CPU minutes of each bench are the
ngspice runs' own, as the benches print them (`bench_cpu_minutes`); the model bench prints no
CPU figure, so its share is the remainder.

| bench | corners or runs | wall (min) | CPU (min) |
|---|---|---|---|
| `loop` (lock point, settling run, transistor run) | tt / ss / ff | 25.1 / 24.3 / 26.6 | 32.8 / 32.3 / 35.0 |
| `codestep` | tt / ss / ff | 5.9 / 6.1 / 5.3 | 8.3 / 8.5 / 9.5 |
| fault `latch_window_no_out` (reruns `codestep`) | tt / ss / ff | 4.8 in all | 8.0 / 8.1 / 8.9 |
| `model` (segment range, 16 segment runs) and the unit tests | tt / ss / ff | 2.8 / 2.7 / 2.7 | about 10 in all |
| **all of CI** | | **31.6** | **161.6** |

The limit is 200 CPU-minutes, so that CI lands within 120 minutes on a 2-core machine too; the
aim of 150 is missed by 11.6. The loop bench is 62 % of the total; its transistor run (44 ns of
the 1962-device core) is about 21 CPU-minutes a corner, of which the 17 ns before the override
write releases into TRACK are about 8, and its first 9 ns are the lock point's stepped codes.
The run before these changes (commit 3223758) took 219.8 CPU-minutes and 41.0 minutes: loop
46.1 / 45.8 / 50.9, codestep 8.4 / 8.2 / 9.8, the fault's reruns 10.2 / 9.7 / 10.4.

The whole transistor core with the logic co-simulated costs 32 to 41 s of one core per simulated
ns at a 2.5 ps maximum step. Evaluating the devices takes 92 % of it (ngspice `rusage`, 4.1
Newton iterations a time point); KLU, now in every deck, saves 7 % on the core and gives the same
waveforms within 2 fs; `xtrtol=7` saved nothing, and a 4 ps step moved line edges by 5 ps. The
behavioural settling run costs 6 to 8 s per ns, the code-step deck 7 to 8 s per ns.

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
