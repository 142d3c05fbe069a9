# Devices per block and the cost of every bench

Device counts are transistor instances (OSDI BSIM-CMG) after flattening, from
`python3 tools/devcount.py` (`make devices`); an instance with `m=` counts once, as ngspice
evaluates it once. Budgets from the architecture: segment <= 300, core <= 2000.

| block | devices |
|---|---|
| lq_inbuf | 16 |
| lq_seg | 266 |
| lq_tdc | 200 |
| lq_bbpd | 40 |
| lq_div8 | 90 |
| lq_obuf | 30 |
| lq_refdet | 16 |
| lq_core | 1802 |

The segment's 266: 96 in the eight NAND elements, 4 in the input and output inverters, 98 in
the fourteen code latches, 36 in the prefix decode, 12 in the window gate and its two
inverters, 10 fine units and 10 fine-line drivers (each `m=` instance once).
The core's 1802 include the dummies that equalise loads (`lq_segin`, `lq_stdin`, the slave's
eight off-state TDC samplers).

Cost, measured here (8-core machine, one thread an ngspice run; ~9 us per device per Newton
iteration, about 26 to 39 us per device per time point with these circuits):

| bench | devices | runs x simulated ns | max step | wall time measured |
|---|---|---|---|---|
| `benches/seg_tune.sp` (one segment, one code) | ~290 | 1 x 1.5 | 0.5 ps | 7 to 15 s |
| `benches/seg_sweep.py` (34 codes) | ~290 | 34 x 1.5 | 0.5 ps | tt 7.2 min, ff 6.8 min (2 at once); ss 21 min (1 at once) |
| `benches/seg_latch.sp` | ~290 | 1 x 1.6 | 0.5 ps | 23 s |
| `benches/seg_random.py` (8 seeds) | ~290 | 8 x short | 0.5 ps | tt 50 s, ss 100 s, ff 113 s |
| `benches/core_segs.sp` | ~1800 | 1 x ~4 | 1 ps | 293 s |
| `benches/bench_inbuf.sp` | 16 | 1 | | 10 s |
| `benches/bench_bbpd.sp` (34 transients, bisection) | 40 | 34 | | 4.5 to 5.5 min a corner |
| `benches/bench_div8.sp` | 90 | 2 frequencies + 8 starts | | 192 to 226 s |
| `benches/bench_obuf.sp` | 30 | oe phase sweep and bisection | | 276 to 358 s |
| `benches/bench_refdet.sp` | 16 | 1 x ~120 | | 28 to 42 s |
| `benches/cosim_smoke.sp` (logic only) | 0 | 1 x 160 | | 0.75 s |
| `model/bench.py --loop` (lock point, then the loop) | 1802 | ~16 segment runs + 1 x 5 core + 1 x 70 loop | 2.5 ps (loop) | loop 42.3 / 42.7 / 46.3 min, whole bench 50.4 / 50.1 / 55.1 min (tt / ss / ff, three at once, signoff run of commit aa3a143); the whole `.ci/run` took 57 min |

The closed loop is the cost that matters: about 32 to 40 s of wall time per simulated ns with
the core's ~1800 devices and the co-simulated logic (ngspice lowers `trtol` to 1 when XSPICE
devices are present; a 1 ps maximum step cost 60 s per ns, 2 ps 41 s per ns, measured over the
first 1 to 3 ns). KLU instead of Sparse saved 5 %; device evaluation dominates.
