# Lerka-Quad datasheet (first cut)

Digital DLL on the ASAP7 predictive models giving a 4 GHz serial-link transmitter its
quarter-cycle clock. Pre-layout: every figure below is from a schematic (transistor) run on the
kit's BSIM-CMG models with 0.15 fF on each local net, unless it says model; nothing is drawn
on ASAP7. No mismatch run exists yet, so no figure covers mismatch. No figure here is random
jitter: no noise estimate has been made.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply | 0.665 V | 0.70 V | 0.735 V |
| temperature | -40 C | 25 C | 125 C |
| input frequency | 3.6 GHz | 4.0 GHz | 4.4 GHz |
| output load (each of out0, out90) | | 10 fF | |

Corners simulated: tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +20 %), ff (0.735 V, -40 C,
passives -20 %).

## Closed loop on transistors (`model/bench.py --loop`, 4 GHz)

From `signoff run` (`make test`) on a clean clone of commit aa3a143, schematic, no mismatch:

| figure | tt | ss | ff |
|---|---|---|---|
| locked (flag up and held, code within +-1 step for >= 4 settled decisions) | 1 | 1 | 1 |
| worst quarter error after lock, dither included (ps) | 0.54 | 0.60 | 0.87 |
| mean quarter error (ps) | -0.26 | -0.25 | -0.59 |
| settled from (lock flag read, ns) | 45.2 | 45.2 | 49.4 |
| settled code (C, f) | 1, 22/23 | 0, 25/26 | 2, 26/27 |
| override start (C, f) | 1, 26 | 0, 29 | 2, 31 |
| in-place line error at the segment bench's code (ps) | 21.4 | 22.3 | 19.7 |
| ngspice time of the 70 ns loop / whole bench (min) | 42.3 / 50.4 | 42.7 / 50.1 | 46.3 / 55.1 |

TDC acquisition on transistors in the same runs (fixed decode constants from tt): first code
C1 f33 (tt), C0 f34 (ss), C2 f47 (ff); the first search step went the right way at every
corner.

The loop bench starts from reset with the reference running through 50 ohm (15 ps edges); the
logic measures the line with the TDC and searches (the time-quantized acquisition, on
transistors), then two register writes on hclk (200 MHz) load override codes three fine steps
above the in-place lock point and release into tracking. The in-place lock point comes from the
segment bench and one run of the whole core at a held code (the four master segments' error
against one period, `core_line_err_ps`).

## Delay-line segment (`benches/seg_sweep.py`, rise/fall mean)

| figure | tt (4 GHz) | ss (3 GHz) | ff (4 GHz) | specification |
|---|---|---|---|---|
| shortest delay, C0 f0 (ps) | 32.9 | 45.0 | 24.5 | <= 56.8 at every corner |
| longest delay, C7 f63 (ps) | 166.8 | 225.8 | 128.1 | >= 69.4 at every corner |
| coarse step (ps) | 15.5 to 16.0 | 21.5 to 22.0 | 11.6 to 11.7 | |
| fine range, least over C (ps) | 23.1 | 27.9 | 21.2 | |
| fine range over coarse step, least | 1.47 | 1.29 | 1.82 | >= 1.0 (design 1.3 to 1.6) |
| largest fine step at C3 (ps) | 0.45 | 0.56 | 0.40 | design <= 0.6 |
| fine code monotonic at C3 (both edges) | yes | yes | yes | |
| largest rise/fall delay difference (ps) | 1.5 | 5.1 | 1.7 | |

The signoff bench `model` prints the first three rows' figures at each corner (3 GHz input,
`model/bench.py --model`). Tuning curves: `doc/seg_tuning_tt.png`, `_ss.png`, `_ff.png`.

Latch path (`benches/seg_latch.sp`, 4.4 GHz, C1 f31 -> C2 f32): every switched node lands; last
node 61.5 ps after the window opens at tt, 128 ps at ss (where the old code's window is 36 ps).
The architecture's budget of 46.8 ps is missed (see `doc/design-notes.md`, entry 8).
Random starts (`benches/seg_random.py`, 8 seeded words, latches held): the output passes edges
from every start at tt, ss and ff.

## Blocks (`benches/bench_*.sp`, tt / ss / ff)

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| lq_inbuf | duty of every output (4.4 GHz) | 50.04 % | 50.06 % | 50.06 % |
| lq_inbuf | replica skew, no mismatch | 0.000 ps | 0.000 ps | 0.000 ps |
| lq_bbpd | offset (mean of the two flip points) | +0.19 ps | +0.82 ps | -0.37 ps |
| lq_bbpd | history band | 0.46 ps | 0.64 ps | 0.36 ps |
| lq_div8 | divide ratio, ck_div duty | 8, 50.1 to 50.3 % | 8 | 8 |
| lq_obuf | rise / fall 10-90 % into 10 fF | 11.8 / 10.9 ps | 17.8 / 15.9 ps | 8.1 / 7.8 ps |
| lq_obuf | least high time while oe toggles | 124.2 ps (all corners) | | |
| lq_refdet | set time, stopped low / high | 2.48 / 2.42 ns | 4.99 / 4.84 ns | 1.12 / 1.09 ns |
| lq_refdet | clear time after the first edge | 71 / 63 ps | 106 / 93 ps | 49 / 43 ps |

Five segments in place in the core (`benches/core_segs.sp`, tt, C1 f38): 66.39, 68.50, 68.51,
67.89 ps (master), 65.80 ps (slave): spread 2.71 ps (3.54 ps before the replica clocks got a
segment output's load); replica skew 0.34 ps.

## Not yet measured

Model rows (lock time, harmonic starts, reference stop), mismatch (quarter error, duty),
code-step pulses, supply-ripple jitter, power, random jitter, the logic's flow and slack: see
`signoff/pending`.
