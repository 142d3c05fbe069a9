# Lerka-Quad datasheet

Lerka-Quad is a digital DLL on the ASAP7 predictive models that gives a 4 GHz serial-link
transmitter its quarter-cycle clock: `out90` trails `out0` by T/4, both through identical output
buffers. It is pre-layout. Every figure below is from a schematic (transistor) run on the kit's
BSIM-CMG models with 0.15 fF on each local net, unless it says behavioural or model, and names
the run that made it. Nothing is drawn on ASAP7. Mismatch is covered by the mismatch bench's 8
fixed seeds (section Mismatch) and by nothing else; no figure here is random jitter.

## Figures of the last CI run

The table gives every row's figure from `.ci/run` on a clean clone of commit e00a8ec on this
8-core machine as it was (own TMPDIR, empty HOME, nothing else running; schematic): exit 0,
`SIGNOFF OPEN`, 21 of 26 rows met, the three faults caught, 31.1 minutes and 158.7 CPU-minutes.
Against the run of commit 5b0fec9 before the slave's own bus, `min_pulse` at ss moved from 105.90
to 106.56 ps (the code-step bench's path to the C0|C1 boundary no longer takes a 16-step from
C1 f16), power from 0.416 to 0.433 mW (17 more flops), and the logic bench has 127 checks against
85; every other figure is the same to the digits printed. The sections below give how each bench
works, the terms and the by-hand runs behind the design changes; where a section's figure
differs from this table it names the earlier revision that made it. The run's cost is in
`doc/devices.md`.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| `loop_lock` (settling and transistor runs) | 1 | 1 | 1 | >= 1 |
| `loop_quarter` (ps) | 1.48 | 1.59 | 0.68 | <= 5 |
| `model_agreement` (%, the model bench's fit) | 3.40 | **21.54** (pending) | 0.97 | <= 20 |
| TDC first code on transistors, 4 GHz (`tdc_first_err_steps`) | -2 | -1 | -7 | +-8 (architecture) |
| TDC first code in the model, 3.6 / 4.0 / 4.4 GHz | -2 / -2 / +6 | -6 / -3 / +1 | 0 / -4 / +8 | +-8 (architecture) |
| `quarter_3g6` (ps) | 3.34 | 4.78 | 3.22 | <= 5 |
| `quarter_4g4` (ps) | 3.32 | **5.98** (pending) | 3.11 | <= 5 |
| `duty_low` / `duty_high` (%) | 48.52 / 51.73 | 48.31 / 52.96 | 49.04 / 51.31 | >= 47 / <= 53 |
| `min_pulse` (ps) | 105.94 | 106.56 | 107.90 | >= 100 |
| `handover_quarter` (ps), worst of -40 / 125 C and 0.665 / 0.735 V | 2.21 | 2.92 | 1.93 | <= 5 |
| `supply_jitter` (ps pp) | 2.06 | 2.52 | 1.34 | <= 3 |
| `power` (mW, tt): core / logic | 0.433: 0.200 / 0.233 | | | <= 2 |
| lock from reset, 3.6 / 4.0 / 4.4 GHz (model, ns) | 52.05 / 46.95 / 42.78 | 52.07 / 46.98 / 42.81 | 52.03 / 46.93 / 42.76 | <= 60 |
| segment range C0 f0 / C7 f63 (ps), fine over coarse, of one segment in seg_tune.sp (replica driver, taps unloaded) | 33.82 / 167.46, 1.46 | 45.90 / 225.65, 1.29 | 25.58 / 129.30, 1.77 | <= 56.8 / >= 69.4, >= 1.0 |
| `logic_bench` failures, `logic_reset` unknown outputs | 0 of 127, 0 | | | 0, 0 |

Against the previous CI record (commit 8a56ad6, before the armed latch window): `quarter_4g4` at
ss rose from 5.26 to 5.98 ps and `quarter_3g6` fell from 4.93 to 4.78 ps, the worst seed's
systematic term having risen at its new code (seed 7, C0 f11: +1.84 against +1.36 ps);
`duty_high` at ss rose from 52.70 to 52.96 %; `model_agreement` now judges the model bench's own
fit (design note 127) and misses at ss. Every other row moved by under 0.3 ps or 0.01 mW.

The input buffer's 2-fin replica stages (commit 1983e1f's CI against c046bdf's) had moved
`min_pulse` from 107.8 / 106.9 / 106.1 to 104.7 / 104.9 / 105.9 ps, `supply_jitter` at ss from
2.38 to 2.75 ps pp and the TDC's first code at ff from -2 to -7 fine steps; design notes 112 to
114 trace each to its block.

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply | 0.665 V | 0.70 V | 0.735 V |
| temperature | -40 C | 25 C | 125 C |
| input frequency | 3.6 GHz | 4.0 GHz | 4.4 GHz |
| output load (each of out0, out90) | | 10 fF | |

Corners simulated: tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives +20 %), ff (0.735 V, -40 C,
passives -20 %). The crossings of these ranges are in `doc/crossings.md`.

## Closed loop (signoff bench `loop`, 4 GHz)

The bench makes the specification's two runs at each corner, with the logic co-simulated in
d_cosim and the reference behind 50 ohm with 15 ps edges. Every core deck loads ck_div with the
input of one kit BUFx24 (2.35 fF), the first stage of the clock tree in front of the logic's 206
flops (`benches/ckdiv_load.tcl`).

The logic's outputs reach the core as a synthesised logic would drive them. The d_cosim bridges
give 5 ps edges into one kit BUFx2 for each of c[8], f[6], the slave's cs[8] and fs[6], `oe` and
`tdc_en` (the schematic cell of `asap7sc7p5t_28_R.cdl`, read by `benches/kitcells.py`), and each
buffer drives its wire: four local nets on a bit of the masters' bus (one at each master segment),
one on a bit of the slave's bus, two on `oe`, one on `tdc_en`. One segment's latch
input takes 0.047 fF with its latch closed (0.024 fF on f0 to f3) and 0.78 to 1.43 fF while its
window is open (a lone segment at tt with its latches held open, run by hand on the bus-driver commits
(b2a1600 to 1737f75)). The masters' windows open one after the other, so a buffer supplies at
most one open window at once. A BUFx2
drives 1.5 fF in 11.0 / 11.6 ps (rise / fall) at tt and 14.6 / 15.7 ps at ss. The table below
predates the drivers (the bus came straight from bridges with 20 ps edges); the run with them is
given after it.

1. The segment bench's code nearest T/4 and a held-code run of the whole transistor core at that
   code and 24 steps below give the timing's zero in place and the line's slope there. The held
   run first holds the measurement code with `tdc_en` high for one ck_div cycle: the TDC samples
   the master's taps on transistors, and the logic itself decodes the word in Icarus
   (`model/lq_tdc_first.sv`) into the first code a count would load.
2. The settling run has behavioural segments and a behavioural divider (`model/behavioural/`,
   B-source ramps and comparators, delays from the transistor segment's table at the corner,
   shifted until the behavioural line's detector error at the held run's two codes equals the
   transistor line's), every other block as transistors, so the transistor detector in it finds
   its own flip. One register write loads codes 6 fine steps above the timing's zero and
   releases into TRACK. The run goes through lock and hold. A settling run that does not lock is
   repeated once with the behavioural line half a fine step longer (design note 65).
3. The transistor run has the whole core (1996 devices) on transistors and starts in lock at the
   settling run's lower settled code: a bench-only wrapper (`model/lq_cosim_track.sv`) presets
   the logic at time 0 in TRACK with lock and `oe` set and the coarse window centred there, with
   no reset and no register write. The core's own reset pulse still runs, because the divider
   needs it; it presets the latches to the measurement code, whose window takes the logic's
   word in the first ld phase. Corrections count from the third ck_div rise. The flip is read
   from the run's own dither. After two dither alternations a reference frequency step worth
   7.5 fine steps (by the held run's slope) is corrected, and the run ends one ck_div cycle
   after the third correction. The detector's input error every reference cycle and the code
   every ck_div cycle are written to `tr_error.csv` and `tr_code.csv` in the run folder.

From `python3 -m model.bench --loop --corner tt|ss|ff`, one corner at a time on the 8-core
machine beside other runs, at the revision of commit da3854f (schematic, except where a line
says behavioural or model):

| figure | tt | ss | ff |
|---|---|---|---|
| locked (both runs show what they must) | 1 | 1 | 1 |
| detector's flip in place (lower / upper code, from the dither) | C1 f22 / f23 | C0 f25 / f26 | C2 f26 / f27 |
| m4 - ck_pd at the flip (ps) | -2.49 | -3.11 | -3.06 |
| in-place line error at the segment bench's code (ps) | 22.5 | 21.6 | 20.8 |
| TDC word at the measurement code (tap 32 first), count n | 0380fc0f, 11 | 1f1f0707, 9 | f007e03f, 14 |
| first code decoded by the logic, its distance from the flip (fine steps) | C0 f53, -13 | C0 f17, -8 | C1 f40, -30 |
| settling run: behavioural line's shift on the segment bench (ps) | 4.70 | 5.44 | 3.87, then 4.05 |
| settling run: start, settled codes (behavioural line) | C1 f30; f23 / f24 | C0 f33; f26 / f27 | C2 f35; f27 / f28 |
| settling run: lock flag (ns after reset) | 52.99 | 53.02 | 57.22 |
| settling run: worst quarter error after lock (ps, behavioural line) | 0.70 | 0.52 | 0.90 |
| transistor run: start code | C1 f23 | C0 f26 | C2 f27 |
| transistor run: ck_pad periods per ck_div period | 8 | 8 | 8 |
| transistor run: corrections before the step, wrong sign, dither alternations | 2, 0, 2 | 2, 0, 2 | 2, 0, 2 |
| transistor run: worst quarter error, rising / falling edges (ps) | -0.80 / -0.25 | -1.09 / +0.73 | -0.97 / -1.37 |
| transistor run: worst quarter error, dither included (`quarter_err_ps`) | 0.80 | 1.09 | 1.37 |
| transistor run: mean quarter error (ps) | -0.24 | -0.17 | -0.85 |
| frequency step: period change (ps), fine steps by the held / dither slope | +12.87, 7.50 / 7.11 | +14.90, 7.50 / 6.32 | +11.90, 7.50 / 6.65 |
| corrections after the step (all upward, as the step needs) | 3 | 3 | 3 |
| simulated time of the transistor run (ns) | 26.82 | 26.93 | 27.01 |
| model agreement on the step: `step_err_pct` (%, model against transistors) | 6.38 | 6.33 | 13.88 |
| of it: delay to the first correction, transistors / model (ns) | 1.980 / 1.980 | 1.993 / 1.993 | 1.975 / 1.970 |
| of it: slew over the first three corrections, transistors / model (ps/ns) | 0.638 / 0.597 | 0.692 / 0.649 | 0.653 / 0.562 |
| model's fine slope against the segment table (in-place scale) | 1.111 | 1.065 | 1.130 |
| CPU (min): lock point / settling / transistor run | 3.45 / 6.27 / 9.08 | 2.92 / 5.58 / 8.63 | 3.33 / 10.34 / 9.08 |
| whole bench, wall / CPU (min) | 18.6 / 18.8 | 17.1 / 17.2 | 22.6 / 22.8 |

Figures above: schematic, from `.ci/run` on a clean clone of commit 29a9c07 on 2 cores (`doc/devices.md`); runs by hand of commit da3854f gave the same figures.

With the bus drivers, the bench was run at tt only (`signoff sim signoff/lerka_quad.toml loop
--corner tt`, run by hand on the bus-driver commits (b2a1600 to 1737f75), schematic, with four to seven other ngspice
runs on the 8-core machine):

| figure | tt |
|---|---|
| locked (both runs show what they must) | 1 |
| settling run: start, settled codes (behavioural line), lock flag (ns) | C1 f30; f23 / f24; 52.99 |
| transistor run: worst quarter error, rising / falling edges (ps) | -0.80 / -0.26 |
| transistor run: worst quarter error, dither included (`quarter_err_ps`) | 0.80 |
| transistor run: mean quarter error (ps) | -0.24 |
| model agreement on the step (`step_err_pct`, %) | 6.38 |
| CPU (min): lock point / settling / transistor run | 4.18 / 9.73 / 11.18 |
| whole bench, wall / CPU (min) | 26.65 / 25.11 |

The figures equal those without the drivers to the hundredth. The CPU minutes rose with the
machine's load: the lock point, whose decks carry no drivers, took 21 % more than before. Run
side by side, 15 ns of the settling deck took 86.6 s of CPU with the drivers and 84.5 s without
them (2.5 %). The bench was not rerun on 2 cores, against its budget of 25 CPU-minutes there,
and not at ss or ff.

The first code is the one a count at 4 GHz would load; SEARCH's steps of 16, 8, 4, 2 and 1
reach 31 fine steps, so at ff one step of reach was left. The model bench's TDC gave -4, -10
and -7 at 4 GHz (design note 67); the transmission-gate samplers slowed the edge they measured,
which the model did not (design note 86). The loop bench after the TDC's change is below.

Model agreement (`model_agreement`, `model/agreement.py`): the bench reruns the model bench's
block decks (`model/fit.py`: segment table, core at the measurement code, detector, missing-edge
detector) in its own folder at the corner, builds the model exactly as the model bench does,
starts it in lock at the transistor run's code, runs the same frequency step, and compares the
detector's input error averaged over each ck_div cycle: the worse of the slew over the first
three corrections after the step and the delay to the first correction. The model's parameters
never come from the transistor run it is compared with. Beside the figure the bench prints the
block fit's detector offset and line excess (`fit_pd_offset_ps`, `fit_line_extra_ps`) and those
of a fit from its own runs (`own_run_fit_*`, a diagnostic that feeds nothing). By hand at commit
8aa4f54 (schematic, the three corners side by side on the 8-core machine):

| figure | tt | ss | ff |
|---|---|---|---|
| `step_err_pct` (%): delay / slew | 5.72: 0.01 / 5.72 | 18.87: 0.01 / 18.87 | 1.26: 0.01 / 1.26 |
| block fit: detector offset / line excess (ps) | -1.010 / 28.997 | +0.761 / 28.556 | -1.472 / 26.613 |
| own-run fit (printed only): detector offset / line excess (ps) | -0.751 / 25.811 | -0.159 / 24.371 | -1.489 / 18.479 |
| flip position (fine step), transistors / block fit | 15.5 / 14.11 | 21.5 / 22.01 | 20.5 / 16.87 |
| bench CPU (min): lock point / settling / transistor / fit | 3.03 / 3.89 / 9.68 / 3.23 | 2.82 / 3.85 / 9.66 / 3.20 | 4.35 / 4.65 / 11.21 / 3.32 |

ss is the nearest to the limit: the block deck's detector offset lies about 0.9 ps from the one
that the transistor run's dither gives, so the model's flip sits half a step above (design notes
126 and 127, `model-pd-offset-in-place`). A unit test (`tests/test_agreement.py`) gives
`step_error_pct` a model response one decision cycle late (100.8 %) and one with half the fine
slope (42.7 %) against a committed tt transistor response; both exceed 20 %.

The settling run's figures come from a line of behavioural segments and are not transistor
figures; `quarter_err_ps` is the transistor run's. The settling run's lock flag comes 4 to 8 ns
later than in the earlier bench (48.98 / 49.00 / 49.21 ns), whose start sat 6 steps above the
flip found by a stepped transistor search.

### Loop bench after the TDC's change

The loop bench run by hand on the TDC commits (1243411 to d2bbc9c) (`signoff sim signoff/lerka_quad.toml loop --corner
X`, schematic, cores 2 to 7 beside other runs) after the TDC's change: tt at commit 2d89d53 and
ff at commit d2bbc9c (the settling core without the TDC's samplers), ss at commit 5824045 (its
settling core still held the samplers, behind 100 ohm on the behavioural outputs; the transistor
run is the same). The table above is the earlier revision's.

| figure | tt | ss | ff |
|---|---|---|---|
| TDC word at the measurement code (tap 32 first), count n | f83fe07f, 14 | c3f8fe1f, 10 | 1ffc03ff, 19 |
| first code decoded by the logic | C1 f19 | C0 f24 | C2 f20 |
| transistor run's start (the settling run's lower settled code) | C1 f18 | C0 f24 | C2 f23 |
| first code's distance from the transistor flip (`tdc_first_err_steps`) | +1 | 0 | -2 |
| locked, `quarter_err_ps` (ps) | 1, 1.41 | 1, 0.77 | 1, 0.91 |
| `step_err_pct` (%) | 0.77 | 6.30 | 12.26 |
| settling run: lock flag (ns), quarter error (ps, behavioural line) | 52.99, 0.41 | 53.02, 0.52 | 57.22, 0.74 |
| whole bench, wall / CPU (min, user and system) | 18.8 / 19.1 | 27.4 / 25.8 | 21.4 / 21.7 |

## Whole transistor loop (`make loop-full`, 4 GHz)

The whole transistor core (1996 devices, every analog block as transistors) and the logic in
d_cosim from reset, for 80 ns, outside CI: the logic measures with the TDC on transistors,
decodes, searches, tracks and sets the lock flag itself. No register is written and nothing is
preset. Run with `make loop-full CORNER=tt|ss|ff` at commit e3e51ce (armed latch window, tap
table of commit 8718f6a), schematic, the three corners side by side on the 8-core machine.

| figure | tt | ss | ff |
|---|---|---|---|
| TDC word (tap 32 first), count n | f81fe07f, 14 | c3f8fe1f, 10 | 1ffc01ff, 19 |
| first code (the logic's decode, 14.7 ns after release) | C1 f13 | C0 f20 | C2 f13 |
| search path (fine code after each step) | f29 f21 f17 f15 f16 | f36 f28 f24 f22 f21 | f29 f21 f17 f19 f20 |
| lock flag set (ns after reset release) | 46.69 | 46.72 | 46.67 |
| locked (flag held, 8 settled decisions after it, `oe` held) | 1 | 1 | 1 |
| settled codes (dither) | C1 f15 / f16 | C0 f21 / f22 | C2 f20 / f21 |
| first code's distance from the flip in the dither (fine steps) | -2 | -1 | -7 |
| worst quarter error after lock, rise / fall, both outputs (ps) | -0.55 / +1.48 | -0.82 / +1.59 | -0.87 / +0.26 |
| mean quarter error, rise / fall (ps) | -0.15 / +1.29 | -0.07 / +1.01 | -0.38 / +0.03 |
| whole bench, wall / CPU (min) | 29.2 / 29.1 | 27.9 / 27.8 | 39.4 / 39.2 |

Every corner locked from reset within the 60 ns of the model's row, and the settled codes equal
those of the loop bench's transistor runs. The quarter error is taken on both edges of `out0`
and `out90` from the first edge pair after the flag. At ff the first try at a 2.5 ps step stopped
at 7.3 ns (time step too small near the TDC's gate when `tdc_en` rises) and the run was repeated
at 2 ps, as every core deck is. The lock transient of the tt run is `doc/lock_transient.png`
(`python3 -m tools.plot_lock build/loop-full-tt doc/lock_transient.png`).

## Mismatch (signoff bench `mismatch`, 3.6 and 4.4 GHz)

`benches/mismatch.py` gives the quarter error after lock, dither included, and the duty of
`out0` and `out90` over 8 fixed seeds (1 to 8, listed in the bench) of threshold mismatch. Every
device takes a `delvtrand` offset of sigma `SIGNOFF_SIGVT` (10 mV) drawn from a hash of the seed
and the device's path in `lq_core`, so a device draws the same wherever it is simulated.

**A device is one transistor as drawn.** One instance takes one offset of sigma whatever its
`nfin` and `m`, and instances in parallel on the same four nets (drain and source either way
round) are one device with one offset. A netlist rewrite that leaves the circuit the same
therefore moves no figure (design note 111).

A DC check showed that `delvtrand` is a threshold shift of its own size on the kit's OSDI model
(design note 100, `benches/delvtrand_dc.sp`). The bench writes a per-instance copy of each block
with the offsets appended into its run folder. Schematic, pre-layout; wire loads 0.15 fF.

The codes are those the line in place settles at (review Q5), found on the whole nominal core:

1. A table of the slave's delay (C0 to C3, f 0 and 63, 3 GHz) and one nominal line deck give
   each frequency's first code.
2. The whole core (`cells/lq_core.sp`, bus from bench sources, the real divider) runs in
   ngspice's pipe mode at 3.6 and at 4.4 GHz: each code is held through a whole ck_div cycle,
   and at a pause inside its `ld`-low phase, whose decision the logic reads, the detector's
   decisions choose the next code until two adjacent codes bracket the detector's flip. At both
   codes the core gives the line's error with `ld` high and low (design note 93), and the quarter
   error on both edges and the duty of both outputs in both `ld` phases.
3. For each seed: a line deck (input buffer, the four masters in a chain, the detector on m4 and
   ck_pd, the core's loads, driven from ck_pad through 50 ohm) gives each master's change and the
   ck_pd against ck_m skew's, against a nominal deck at the same codes. Code A's timed rise is held
   high for 0.75 of a 3.6 GHz period, so every master has 90 ps or more to load code B (design
   note 118). Each seed's deck runs within one code of that seed's own flip: a deck that lies
   farther is run again nearer, a bracket of decks wider than 3 codes is halved, and two decks one
   code apart that place the flip beyond each other give it by the line change taken linear
   between them (notes 120, 122). A detector deck gives the detector's flip change.
4. The output path (input buffer, slave, both output buffers into 10 fF, the core's loads) is
   taken at each seed's two codes at both frequencies, with the seed's mismatch and without.

The figure is the worst absolute quarter error over the seed's two dither codes, both edges of
both outputs and both `ld` phases, then over the seeds; the duty rows take the least and the
greatest duty over the same. The terms of each seed's worst case sum to it: systematic (the
nominal quarter error at the nominal flip), the masters and the detector (sharing the code
shift in proportion to their changes of the line against the flip), the slave, the buffers
(out90's less out0's), the replica skews and the dither. Beside the rows the bench prints
`quarter_3sigma_ps_*`: the largest systematic term plus three times the root sum of squares of
the mismatch terms' spreads over the seeds (slave, masters, detector, buffers, replica skews;
dither is budgeted on its own), and `duty_3sigma_min_pct` / `duty_3sigma_max_pct`: each output's
nominal duty extreme less or plus three standard deviations of its duty over the seeds.

From `python3 -m benches.mismatch --corner tt|ss|ff`, by hand on the 8-core machine with the
wide runs and the whole-core check beside them, commit 0c10c8c (ff at 519e132, whose bench
change only adds line decks where 0c10c8c stopped), schematic. The same bench at 1070aac (by
hand) and in the 2-core CI runs of 48de952 and 8a56ad6 gave every figure of this table again to
the digits printed; the CPU row is of the first runs (8a56ad6's CI: 13.15 / 13.14 / 12.64 on 2
cores, `doc/devices.md`):

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| `quarter_err_ps_3g6` (ps) | 3.103 | 4.932 | 3.439 | <= 5 |
| `quarter_err_ps_4g4` (ps) | 3.352 | **5.258** | 2.982 | <= 5 |
| `duty_min_pct` / `duty_max_pct` (%) | 48.572 / 51.538 | 48.307 / 52.702 | 49.099 / 51.434 | >= 47 / <= 53 |
| worst seed at 3.6 GHz, code, edge, `ld` | 4, C1 f36, rise, high | 7, C0 f38, fall, low | 4, C2 f42, rise, high | |
| worst seed at 4.4 GHz | 8, C0 f42, rise, high | 7, C0 f13, fall, low | 4, C1 f40, rise, high | |
| its largest term (ps) | slave -2.30 / slave -2.53 | buffers +2.27 / buffers +2.22 | slave -2.60 / slave -1.96 | |
| systematic plus 3 sigma, 3.6 / 4.4 GHz (ps) | 6.11 / 7.72 | 7.53 / 6.85 | 5.50 / 4.60 | 3 sigma <= 3.4, systematic <= 0.5 (architecture) |
| sigma of the quarter error, 3.6 / 4.4 GHz (ps) | 1.91 / 1.74 | 2.37 / 1.83 | 1.43 / 1.21 | |
| largest systematic term, 3.6 / 4.4 GHz (ps) | -0.38 / -2.49 | -0.42 / +1.36 | -1.19 / -0.97 | |
| duty, 3 sigma ends (%) | 46.51 to 52.57 | 46.70 to 53.38 | 47.71 to 52.39 | |
| spread over the seeds, 3.6 GHz: slave / masters / buffers / replica skews (ps) | 1.37 / 0.84 / 0.95 / 0.36 | 1.62 / 0.95 / 1.38 / 0.42 | 0.94 / 0.85 / 0.65 / 0.15 | |
| the same, 4.4 GHz (ps) | 1.26 / 0.78 / 0.85 / 0.34 | 1.28 / 0.59 / 1.06 / 0.48 | 0.82 / 0.57 / 0.67 / 0.17 | |
| bench CPU (min, 8-core machine under load) | 17.25 | 17.39 | 16.19 | 10 a corner on 2 cores |

`quarter_4g4` misses at ss by 0.26 ps and stands in `signoff/pending`; `quarter_3g6` meets at ss
by 0.07 ps. At ss the worst seed (7, 4.4 GHz) takes systematic +1.36, output buffers +2.22,
slave +1.22, replica skews +0.65, detector -0.31 ps. The 3-sigma figures lie far over the
architecture's budget at every corner: the slave's spread alone (1.6 ps at ss) is 4.9 ps at
three sigma. No figure here is random jitter.

**Wider seed run (`make mismatch-wide`, seeds 1001 to 1032, outside CI).** By hand, commit
1070aac, schematic, 32 seeds a corner, every corner run through without a stop (tt and ss gave
the same figures to the last digit as at commit 0c10c8c, before the placement mends of design
note 124):

| figure | tt | ss | ff |
|---|---|---|---|
| worst quarter error, 3.6 / 4.4 GHz (ps) | 4.305 / **6.254** | 4.810 / **5.170** | 4.054 / 4.510 |
| worst seed and largest term, 4.4 GHz | 1017, slave -1.90 | 1014, slave +3.09 | 1002, slave -1.99 |
| least / greatest duty (%) | 47.460 / 51.726 | 47.716 / 52.144 | 48.574 / 51.438 |
| systematic plus 3 sigma, 3.6 / 4.4 GHz (ps) | 5.45 / 7.24 | 7.46 / 6.87 | 5.50 / 4.73 |
| sigma, 3.6 / 4.4 GHz (ps) | 1.69 / 1.59 | 2.35 / 1.84 | 1.44 / 1.25 |
| duty, 3 sigma ends (%) | 46.59 to 52.35 | 46.80 to 53.31 | 48.12 to 52.02 |
| line decks, all seeds | 61 | 57 | 63 |
| bench CPU (min, 8-core machine under load) | 31.5 | 31.0 | 33.5 |

The 32-seed worst lies over 5 ps at 4.4 GHz at tt and ss (bold; the aim of the margin work, not
a row of the specification), the slave the largest term; it stands in `signoff/pending` as
`mismatch-wide-worst`. The earlier stops at ff (seeds 1015 and 1011) were the bench's own
line-deck placement (design notes 122 to 124). On seeds 9 to 24 at tt (commit 492e4fb, before
the output buffer's change) the worst was 5.66 / 6.27 ps (seed 23, its slave +3.25 / +3.94 ps).

**Whole-core check under the rule (`make mismatch-check`, outside CI).** The whole core of each
of the 8 seeds, every device with its one offset, at 3.6 and 4.4 GHz, its flip searched from
the code the per-block sums give, beside the sums. By hand on the saved bench runs of the
current cells (ss: commit 67de776 on the runs of commit 0c10c8c; ff: 67de776 on the runs of
519e132; tt: 56439d8 on the runs of 1070aac; the bench's figures at 1070aac are the same to the
last digit at every corner), schematic, 16 whole-core runs a corner:

| figure | tt 3.6 GHz | tt 4.4 GHz | ss 3.6 GHz | ss 4.4 GHz | ff 3.6 GHz | ff 4.4 GHz |
|---|---|---|---|---|---|---|
| seeds whose flip pair the sums got right (of 8); the others one code off | 6 (6, 7 off) | 8 | 7 (4 off) | 8 | 8 | 7 (4 off) |
| worst quarter error, sums / whole core (ps) | 3.103 / 3.091 | 3.352 / 3.364 | 4.932 / 4.874 | 5.258 / 5.264 | 3.439 / 3.431 | 2.982 / 3.196 |
| spread of the seeds' signed quarter errors (standard deviation), sums / whole core (ps) | 2.02 / 1.69 | 0.65 / 0.67 | 3.00 / 2.89 | 2.75 / 2.76 | 0.81 / 0.76 | 0.73 / 0.77 |
| largest difference of a seed's worst quarter error magnitude (ps) | 0.51 (seed 6) | 0.11 (seed 3) | 0.50 (seed 4) | 0.10 (seed 3) | 0.21 (seed 6) | 0.21 (seed 4) |
| the same, seeds whose flip pair agrees (ps) | 0.09 | 0.11 | 0.07 | 0.10 | 0.21 | 0.19 |
| largest difference of a least or greatest duty (%) | 0.07 | 0.06 | 0.09 | 0.01 | 0.09 | 0.12 |
| whole-core runs, CPU-minutes (8-core machine under load) | 41.7 | | 37.9 | | 34.0 | |

At ss, 4.4 GHz the whole core of seed 7 gives 5.264 ps, so `quarter_4g4` misses on the whole
core as on the sums. At ss, 3.6 GHz seed 5's two edges are nearly equal and opposite (+0.73 ps
by the sums on one edge, -0.72 ps on the whole core on the other), which the signed spread shows
and the magnitude does not. A flip one code off (ss seed 4 at 3.6 GHz, ff seed 4 at 4.4 GHz)
moves a seed's worst magnitude by 0.50 and 0.21 ps, and at tt, 3.6 GHz (seeds 6 and 7) by up to
0.51 ps. At ff, 4.4 GHz seed 3's code sits on its own
flip and the check takes the pair inside the flip's span (design note 124). The first runs of
the check at this revision stopped on its own reading (design note 123); the mends are in note
124. The tables below are of the earlier rule.

**Mending under the rule (design notes 115 to 117, 121).** The output buffer's timing path after
its standard input is slvt (taken): at ss the buffers' spread fell from 1.86 / 1.47 to 1.38 /
1.06 ps and the rows from 5.411 / 5.852 to 4.932 / 5.258 ps. Two segment attempts were measured
and not taken: lvt in the timed path halved the slave's spread at ss, 3.6 GHz (1.64 to 0.87 ps)
but raised the nominal quarter error at 3.6 GHz to 2.3 ps, so `quarter_3g6` went to 5.79 ps;
slvt in the stages on the path lost the fine bank's monotonicity at ff. The slave's spread comes
from four stages on the fine banks' slow nodes (note 115).

**Latch writes under mismatch (`make handover-mismatch`, outside CI).** The bench first runs the
mismatch bench's own measurement at the corner to find each seed's lock pair, then writes the
tracker's two hand-overs (up C f63 -> C+1 f20, down C+1 f0 -> C f43, K = 44) at the coarse
boundary nearest those codes, at 3.6 and 4.4 GHz, into the latches of all five segments in place
on the 8 seeds, with the real divider and out0's buffer (commit 939dc56, armed window,
schematic). A pulse is counted as the change's own where it is shorter than that edge's steady
width at both codes. The run predates the slave's own bus: the masters still take these codes,
but the slave now holds through the masters' search and moves once, and neither that nor the
search's steps was run here (`handover-mismatch-search`).

| corner, frequency | seeds' lock codes | boundary | late bits / mixed codes | least landing slack (ps) | least master pulse (ps) | least slave, out0, out90 pulse (ps) |
|---|---|---|---|---|---|---|
| tt, 3.6 GHz | C1 f28 to f35 | C0\|C1 | 0 / 0 | 36.87 | 116.88 | 132.81 |
| tt, 4.4 GHz | C0 f39 to f47 | C0\|C1 | 0 / 0 | 8.90 | **87.71** | 106.97 |
| ss, 3.6 GHz | C0 f32 to f40 | C0\|C1 | 0 / 0 | 14.94 | 113.39 | 127.02 |
| ff, 3.6 GHz | C2 f34 to f41 | C2\|C3 | 0 / 0 | 26.31 | 119.60 | 132.58 |
| ff, 4.4 GHz | C1 f32 to f39 | C1\|C2 | 0 / 0 | 14.06 | **94.39** | 108.10 |
| ss, 4.4 GHz (listed, outside lock) | C0 f9 to f14 | C0\|C1 | 27 / 1 | -159.62 | 56.96 | 100.28 |

At the lock codes no bit landed late and no code was mixed at any corner, and the outputs kept
every pulse over 100 ps. The masters' high time at 4.4 GHz fell under 100 ps at tt and ff on the
up hand-over's old code C f63, before the bus moved (one pulse of 98.81 ps at tt, seed 5, was the
change's own): at C f63 each master's fall is about 4.5 ps faster than its rise, so the high time
shrinks along the chain (design note 128, `handover-master-pulse` in `signoff/pending`). The ss,
4.4 GHz C0|C1 case lies about 30 fine steps above the seeds' lock codes and is kept as a listed
case outside lock. The bench took 45.5 / 44.2 / 53.8 CPU-minutes at tt / ss / ff on the loaded
8-core machine. Before the armed window (commit 919b9f6) the C0|C1 case left 116, 54 and 7 late
bits at ss, tt and ff, and a master held a mixed code for a period in 8 of 54 runs (note 119).

**Whole-core check (`make mismatch-check CORNER=tt`, outside CI; earlier revision, m = n drawn as n devices).** The whole core of each seed,
every one of its 1962 devices with the same draws, at 3.6 and 4.4 GHz, its flip searched as the
nominal core's from the code the per-block sums give, beside the per-block sums (commit e484cb0,
the bench's tt runs above; 16 core runs, 30.4 CPU-minutes, 5.5 minutes on the 8-core machine):

| figure (tt) | 3.6 GHz | 4.4 GHz |
|---|---|---|
| seeds whose flip pair the sums got right (of 8); the others one code off | 5 (4, 7, 8 off) | 5 (1, 4, 8 off) |
| worst quarter error, sums / whole core (ps) | 3.22 / 3.18 | 2.81 / 2.46 |
| spread of the seeds' quarter errors (standard deviation), sums / whole core (ps) | 0.79 / 0.82 | 1.42 / 1.68 |
| largest difference of a seed's worst quarter error magnitude (ps) | 0.45 (seed 7) | 0.42 (seed 8) |
| seeds within 0.06 ps where the flip pair agrees | 5 of 5 | 5 of 5 |
| least / greatest duty, sums against whole core, largest difference (%) | 0.04 | 0.10 |

Where the flip pair agrees, the sums match the whole core within 0.06 ps and 0.05 %; a flip one
code off moves the worst quarter error by up to 0.45 ps, and at 4.4 GHz seed 4 changed its sign
(-2.81 ps at C1 f11 on the rise by the sums, +2.46 ps at C1 f12 and f13 on the fall in the whole
core).

The same check at ss and ff under the earlier rule (`make mismatch-check CORNER=ss` and `CORNER=ff`, commit 79d1c35,
each pinned to two cores of the 8-core machine beside other runs):

| figure | ss 3.6 GHz | ss 4.4 GHz | ff 3.6 GHz | ff 4.4 GHz |
|---|---|---|---|---|
| seeds whose flip pair the sums got right (of 8); the others one code off | 8 | 7 (8 off) | 5 (2, 4, 7 off) | 6 (2, 3 off) |
| worst quarter error, sums / whole core (ps) | 4.20 / 4.20 | 4.84 / 4.83 | 3.41 / 3.49 | 2.75 / 2.76 |
| spread of the seeds' signed quarter errors (standard deviation), sums / whole core (ps) | 2.58 / 2.09 | 2.20 / 2.34 | 0.54 / 0.71 | 0.53 / 0.66 |
| largest difference of a seed's worst quarter error magnitude (ps) | 0.11 (seed 5) | 0.47 (seed 8) | 0.57 (seed 4) | 0.69 (seed 2) |
| the same, seeds whose flip pair agrees (ps) | 0.11 | 0.05 | 0.09 | 0.11 |
| largest difference of a least or greatest duty (%) | 0.03 | 0.06 | 0.14 | 0.11 |
| CPU-minutes: bench / whole-core runs | 5.89 / 18.31 | | 6.62 / 22.61 | |

At ss, 3.6 GHz, seed 7 has two edges of nearly equal size and opposite sign: the sums take the
fall (+3.48 ps) and the whole core the rise (-3.47 ps), which is why the signed spread differs
there while the magnitudes agree within 0.02 ps. The seeds whose flip the sums place one code
off move the worst magnitude by up to 0.69 ps (ff, 4.4 GHz), in both directions, and a sum fell
short of its whole core by up to 0.57 ps (ff, 3.6 GHz, seed 4). The worst quarter error of each
corner agrees within 0.09 ps.

**Crossings (earlier revision, m = n drawn as n devices).** The bench at the four crossings of the corners' ranges (by hand, `--corner
CROSSING`, commits 2a25ea5 and 593ef6d, `doc/crossings.md`) met all four rows then; it was not rerun under one offset a device. The worst quarter
errors are 3.71 / 3.71 ps at slow_cold, 2.94 / 4.02 ps at fast_hot_low, 4.20 / 4.84 ps at
ss_passives_low and 3.40 / 2.76 ps at ff_passives_high (3.6 / 4.4 GHz), and the duty lies within
48.37 to 52.62 %. The least margin is 0.16 ps, at ss_passives_low, 4.4 GHz, as at ss.

**Not covered.** In the slave the fall right after a code lands differs from the settled fall by
up to 0.34 ps at ss (design note 97): the loop's dither makes one such fall at each step, and
the bench leaves it out. The core's figures come from one ck_div cycle at each code. The detector's change comes from
drivers shaped as in place, not from the core (design note 93). The CPU figures were measured
on the 8-core machine beside other sessions' runs, not pinned to 2 cores; the same deck's CPU
time varied by up to 1.5 times between runs (design note 92).

## Code steps (signoff bench `codestep`, 4.4 GHz)

`benches/codestep.py` drives lq_inbuf, the slave segment, both output buffers and lq_div8 on
transistors (about 524 devices), with the slave's code bus (cs, fs), `oe` and `tdc_en` moving on the divider's own
ck_div rise from a sequencer in d_cosim. Each bit of that bus keeps the load of a bus shared by
all five segments (five local nets and four closed latch inputs), more than it carries in the core.
A short sweep first finds the lock position at 4.4 GHz.
The changes come from `lq_track`'s own step rules (K and the SEARCH sizes read from `rtl/`), in
one run: `oe` rising at the lock code, fine steps of 1, 2, 4, 8 and 16 up and back, and at every
boundary inside the +-1 coarse window of a code that a count can load the slave's two
hand-overs, reached through the tracker's own steps. A boundary outside the lock code's window
is reached after a loss of lock, by loading the nearest loadable code and raising `oe` again.
Last comes a loss of lock as the logic makes it. A count can load any position within SEARCH's
reach (31 fine steps) of the lock position, at the decoder's coarse code with a fine code of 10
to 53.

At a hand-over in lock the master segments take the tracker's code (C f(K-1) down, C+1 f(64-K)
up) and search the code of equal delay while the slave holds its own. The slave, the only
segment in this bench, then moves in one change from C+1 f0 to the fine code at C of equal
delay, or from C f63 to the fine code at C+1 of equal delay. The bench takes these codes from
its own sweep at the corner (a straight line within each coarse code, rounded to the nearest
fine code) and prints them as `slave_handover_down_cB_fine` and `slave_handover_up_cB_fine` for
the boundary between C = B and B + 1. The search's own cycles leave the slave's bus unchanged
and take no row.

A test in Icarus replays the sequence through `lq_track` itself, with the tracker's own
hand-over and a search to the slave's code in place of each of the slave's hand-overs. Each run
decides from its own waveform whether a change landed.

From `python3 -m benches.codestep --corner tt|ss|ff`, one corner at a time on the 8-core machine
beside other runs (schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| lock position at 4.4 GHz (fine steps from C0 f0) | 59.4 | 21.2 | 98.9, 107.7 |
| coarse codes a count can load | C0, C1 | C0 | C1, C2 |
| changes in the run | 31 | 25 | 40 |
| least high or low time, every change (ps, `min_pulse_ps`) | 107.38 | 106.99 | 106.82 |
| where | out90 high, fine step of 16 down | out90 high, C1 f16 to f0 | out90 high, fine step of 16 down |
| hand-over C0\|C1, up / down (ps) | 109.66 / 111.77 | 110.54 / 109.16 | 108.67 / 111.07 |
| hand-over C1\|C2, up / down (ps) | 110.32 / 112.18 | | 108.52 / 111.76 |
| hand-over C2\|C3, up / down (ps) | | | 109.09 / 110.84 |
| bench CPU / wall (min) | 4.21 / 4.36 | 3.91 / 4.02 | 6.25 / 6.45 |

Figures above: schematic, from `.ci/run` on a clean clone of commit 29a9c07 on 2 cores (`doc/devices.md`); runs by hand of commit da3854f gave the same figures.

With the bus behind the kit's buffers (as in the loop deck: 5 ps bridge edges, one BUFx2 a
bit), each bus bit on five local nets plus four master segments' closed latch inputs, the
bench was run at every corner (`signoff sim signoff/lerka_quad.toml codestep --corner
tt|ss|ff`, one after the other, run by hand on the bus-driver commits (b2a1600 to 1737f75), schematic, with four to six
other ngspice runs on the 8-core machine):

| figure | tt | ss | ff |
|---|---|---|---|
| lock position at 4.4 GHz (fine steps from C0 f0) | 59.4 | 21.15 | 98.88, 107.73 |
| coarse codes a count can load | C0, C1 | C0 | C1, C2 |
| changes in the run, every one landed | 31 | 25 | 40 |
| least high or low time, every change (ps, `min_pulse_ps`) | 107.37 | 106.89 | 106.79 |
| where | out90 high, fine step of 16 down | out90 high, C1 f16 to f0 | out90 high, fine step of 16 down |
| hand-over C0\|C1, up / down (ps) | 109.67 / 111.77 | 110.54 / 108.98 | 108.68 / 111.08 |
| hand-over C1\|C2, up / down (ps) | 110.32 / 112.16 | | 108.50 / 111.75 |
| hand-over C2\|C3, up / down (ps) | | | 109.09 / 110.85 |
| bench CPU / wall (min) | 5.56 / 5.72 | 5.61 / 5.75 | 7.55 / 7.80 |

Run side by side, 8 ns of the same sequence deck took 41.8 s of CPU with the drivers and 37.4 s
without them, so the drivers cost about 12 %; the rest of the rise from 3.91 minutes is the
busier machine (4.21 and 6.25 minutes before at tt and ff). No corner was rerun on 2 cores,
where the budget is 8 CPU-minutes a corner.

Every hand-over tried landed. The fine step of 16 is SEARCH's first step; the logic searches
with `oe` low, and the bench runs every step with `oe` high, the harder case. At ss the lock
position lies 1.9 fine steps below the point where a count could load C1, which would bring in
the C1|C2 hand-over, where `benches/seg_latch.sp` chops `out` to 95.6 ps (review M6, listed as
`crossing-seg-latch-ss`). There element 2 switches while the input is high and needs about 41 ps
of window at ss, and the window at that code is 20.8 ps (design note 80). The hand-overs of the
odd elements stay clean at ss: C0|C1 at every window tried (40.9 ps and more), C2|C3 with windows
down to 16 ps. The earlier bench stepped a down hand-over C+1 f20 to C f63 that the
tracker never makes (review M3). In lock the outputs are enabled and the tracker moves one fine step
at a time, so only a held code at f63 or f0 can hand over. With the mismatch bench's 8 seeds the
slow process holds C0 f12 to C0 f42 at ss and at most C1 f13 at slow_cold (3.6 GHz, the longest
period), so the only hand-over within the tracker's reach there is C0|C1, which is clean (design
note 107). The chop at C1|C2 stays a fault of the cell, listed, that the loop does not reach.

The planted fault `latch_window_no_out` (a latch window without its output term) is caught by
its own test, `benches/seg_step.py` (`make bench-step`): one segment at ss through both C0|C1
hand-overs, with the bus moving 40 ps (up) and 55 ps (down) after the input's rise, while the
rising edge is inside the segment, as a code landing through a window opened mid-edge would.
Clean it gives 110.6 ps; with the fault 98.5 and 98.1 ps, and it fails. Through the code-step
bench's own changes the fault gives 103.4 ps at tt and 99.3 ps at ss (design note 69).


With the slave's own hand-overs (CI run of commit e00a8ec, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| least high or low time, every change (ps, `min_pulse_ps`) | 105.94 | 106.56 | 107.90 |
| where | out90 high, fine step of 16 down | out90 high, fine step of 16 down | out90 high, fine step of 16 down |
| slave's hand-overs, least up / down (ps) | 109.86 / 110.17 | 108.36 / 109.92 | 109.85 / 109.44 |
| slave's codes of equal delay, down / up: C0\|C1 | f48 / f15 | f55 / f8 | f40 / f23 |
| C1\|C2 | f42 / f21 | | f34 / f29 |
| C2\|C3 | | | f40 / f23 |
| bench CPU (min) | 5.75 | 4.27 | 8.25 |

At ss the least pulse rose from 105.90 ps because the path to the C0|C1 boundary now ends in one
8-step from C1 f8 instead of a 16-step from C1 f16; a 16-step still runs at the lock code.
## Hand-over in lock (signoff bench `handover`, every corner across the supply and temperature range)

When the line drifts in lock (the die warms, the supply moves), the detector's flip walks across
a fine end and the tracker hands over to the next coarse code. The masters take the code that K
gives and search the code of equal delay while the slave holds its code, and then the slave moves
once to the masters' settled code. Row `handover_quarter` judges `out90` right after that.

`benches/handover.py` runs at each corner's process with the supply at 0.665 and 0.735 V and the
temperature at -40 and 125 C (the row's `at`). It times the output path in place (lq_inbuf, the
slave segment with the core's loads, both lq_obuf into 10 fF) at 3.6 GHz with `ld` high, the bus
moving every two periods: first C0 to C3 at fine codes 0, 21, 42 and 63, from which a table of
the segment's rising delay at every code is drawn in straight lines. The logic
(`benches/handover_tb.sv`, the product's `rtl/` unchanged) then runs around four such segments as
the masters' line: it is loaded at one fine end of each boundary C0|C1, C1|C2 and C2|C3, locks on
the two end codes, and the period drifts so that the flip lies half a step past the end. The slave's
first two codes after the masters' hand-over are then timed on transistors. The quarter period is
taken as `out90` less `out0` on rising edges at the code before the hand-over, where the
detector's rising edges held the loop, and the figure is the worst error of either edge at the
slave's new codes. `quarter_err_before_ps` is the falling edge's error at the code before the
hand-over, against the same quarter. The masters are taken as four copies of the slave in place,
with no mismatch, and the detector's offset is left out.

By hand at commit 928839d on this machine (`make handover CORNER=c VDD=v TEMP=t`, schematic),
worst of the six hand-overs, after / before, in ps. The CI run of commit e00a8ec gave the same
figures after the hand-over at every crossing (0.73 to 1.00 CPU-minutes each).

| process | 0.665 V, -40 C | 0.665 V, 125 C | 0.735 V, -40 C | 0.735 V, 125 C |
|---|---|---|---|---|
| tt | 2.08 / 4.31 | 2.21 / 3.22 | 1.54 / 4.04 | 1.85 / 3.18 |
| ss | 2.31 / 4.14 | 2.92 / 3.62 | 1.80 / 3.52 | 2.22 / 3.51 |
| ff | 1.93 / 4.83 | 1.60 / 4.14 | 1.38 / 4.49 | 1.37 / 3.92 |

The same bench on the logic before the hand-over search (the slave on the masters' bus) gave
7.98 ps at ff, 0.735 V, 125 C: the down hand-over C2 f0 to C1 f43 landed about 14 fine steps above
equal delay (C1 f28.6), because one coarse step is about 30 fine steps there against K = 44. With
the search the slave lands at C1 f28 / f29 and the error is 1.37 ps. The bench prints each
hand-over's landing code beside the table's code of equal delay (`landing_f_*`, `equal_f_*`) and
the fine steps per coarse step (`fine_steps_per_coarse_c*`: 30 to 34 at ff, 0.735 V, 125 C).

On the whole transistor core with the logic in d_cosim (by hand at commit f30e7e2, schematic: the
loop bench's started-in-lock deck, `model.bench.track_deck`, with the corner's temperature set to
125 C, the logic preset in lock at C2 f1, 4.10 GHz, 42 ns, 16 CPU-minutes), at ff, 0.735 V,
125 C: the masters stepped to C2 f0, handed over to C1 f43 and searched 27, 19, 23, 25, 26 while
the slave held C2 f0 (quarter error +0.40 / +3.12 ps, rise / fall); at the size-1 step the slave
moved to C1 f26 and then dithered with the masters between f25 and f26 (-0.59 to +0.35 ps rise,
+0.33 to +1.21 ps fall). `lock` and `oe` stayed high. The whole core was not run on the logic
before the search; the hand-over bench gave 7.98 ps there (above).

The error before the hand-over is the segment's own edge imbalance at the fine ends. At ff,
0.735 V, 125 C the slave alone at C0 f63 rises in 61.9 ps and falls in 57.5 ps (4 GHz, by hand),
so in lock at a fine end the falling edge's quarter error reaches 4.83 ps at ff, 0.665 V, -40 C
with no mismatch (`budget-seg-rise-fall`).

## Model (signoff bench `model`)

`model/lq_model.py` is an edge-time model of the line, the detector, the TDC, the divider and the
missing-edge detector, closed around the RTL (`rtl/lq_logic.sv` on Icarus under cocotb,
`model/closure.py`). Its parameters are measured at the corner by the bench itself
(`model/fit.py`, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`): the segment's delay over
32 codes stepped through the latch in two transients, the whole core at the measurement code
(taps, the TDC's close, the divider's phases, the line in place at a held code), the detector
alone and the missing-edge detector. The runs start from reset with the RTL's constants
unchanged. Figures are model figures, except the segment rows, which are from the transistor
segment table of the same bench.

From the model bench run by hand at commit 2ca340b, one corner at a time on
cores 2 to 7 beside other runs (`signoff sim signoff/lerka_quad.toml model --corner tt|ss|ff`,
schematic):

| figure | tt | ss | ff | specification |
|---|---|---|---|---|
| lock from reset, 3.6 GHz (ns, model) | 52.05 | 52.07 | 52.03 | <= 60 |
| lock from reset, 4.0 GHz (ns, model) | 46.95 | 46.97 | 46.93 | <= 60 |
| lock from reset, 4.4 GHz (ns, model) | 42.78 | 42.80 | 42.76 | <= 60 |
| harmonic starts that settle elsewhere than one period (of 15, model) | 0 | 0 | 0 | 0 |
| harmonic starts not locked at the run's end (model) | 0 | 0 | 0 | |
| code steps during a 50 ns reference stop, low and high (model) | 0 | 0 | 0 | 0 |
| lock back after the stop, worse of low and high (ns, model) | 14.95 | 14.97 | 14.93 | <= 60 |
| calibration failure: `cal_fail` set, `oe` never high, both inputs (model) | 1 | 1 | 1 | |
| inputs used for it (GHz) | 6.92, 7.49 | 5.31, 5.75 | 8.68, 9.39 | |
| least delay, C0 f0, of one segment in seg_tune.sp (ps, replica driver, taps unloaded) | 32.90 | 44.70 | 24.76 | <= 56.8 |
| greatest delay, C7 f63, of one segment in seg_tune.sp (ps) | 166.57 | 224.55 | 128.45 | >= 69.4 |
| fine range over one coarse step, least, of one segment in seg_tune.sp | 1.47 | 1.29 | 1.76 | >= 1.0 |
| fit: line's in-place excess over four bench segments (ps) | 25.48 | 27.55 | 26.14 | |
| fit: ck_pd against ck_m (ps) | -0.20 | -0.29 | -0.12 | |
| fit: detector offset, detector bench (ps) | -1.00 | -0.96 | -2.25 | |
| fit: TDC close after the marked ck_pad fall, on the free taps (ps) | 11.51 | 8.05 | 15.62 | |
| bench wall / CPU (min), on the loaded 8-core machine | 3.78 / 3.22 | 7.24 / 3.56 | 7.89 / 3.38 | architecture: <= 8 |

The segment table is taken at 3 GHz (ss: its longest delay is near a 4 GHz period), with codes
stepped through the latch, so its figures differ from `make bench-seg`'s by up to 0.9 ps. The
segment bench's taps carry no sampler loads, so the line's excess in place includes them: the
TDC's clocked-inverter samplers lengthen every tapped stage (design note 87).

The detector offset in the fit is the detector bench's. A copy of the core whose `ck_pd` is
stepped by 0.3 ps every ck_div cycle at the loop's lower flip code (`python3 -m
benches.pd_inplace --corner tt --code 1,22 --delay -3.4 --centre -2.49`, at ss `--code 0,25
--delay -4.0 --centre -1.65`, at ff `--code 2,26 --delay -4.3 --centre -3.06`, run by hand
at commit 29a9c07, schematic, design note 76) puts the flip in place, as the loop reads it from the mean error, at -1.80 / -1.99 /
-2.38 ps, 0.6 / 0.9 / 0.2 ps below the fit's. The decision the logic reads comes from the cycle
before a ck_div fall, where `ld` has been low through the line, and that cycle's error lies
0.84 / 1.00 / 0.80 ps above the ck_div cycle's mean. The gap is listed in `signoff/pending`
(`model-pd-offset-in-place`).
The TDC's close is fitted on the word's low-to-high pairs, the front that ends the first low run
(design note 45), through a line with the taps' free delays, as the model times its TDC
(design note 86).

First-code error, the first code the count loads less the code the loop settles at, in fine
steps (positive: slower), model bench:

| corner | 3.6 GHz | 4.0 GHz | 4.4 GHz |
|---|---|---|---|
| tt | -2 | 0 | +6 |
| ss | -6 | -1 | +1 |
| ff | 0 | +1 | +8 |

From the same runs (`first_code_err_*`). The first codes are C1 f36, C1 f19 and C0 f52 at tt,
C0 f35, C0 f24 and C0 f13 at ss, C2 f38, C2 f20 and C1 f44 at ff. The error over the whole band,
from the generator's own decode of the three fits (`tools/tap_table.py`), lies within -6.5 to
+7.8 fine steps: half a tap of quantisation, about a quarter coarse step a tap on the segment.

### TDC

The TDC samples 32 taps at the measurement code (every coarse bit set, the fine bits cleared):
the eight taps and the output of segments 1 to 3 and the first five taps of segment 4. Tap delays
after ck_m's fall, ps, from the model bench's fit at each corner (the same runs; the falling
edge of ck_m that passes every tap while the samplers are shut, the core in place):

| tap | tt | ss | ff |
|---|---|---|---|
| 1 (segment 1, fw1) | 19.2 | 26.5 | 14.3 |
| 8 (segment 1, r2) | 136.7 | 186.6 | 102.8 |
| 9 (segment 1 output) | 156.7 | 213.7 | 118.1 |
| 10 (segment 2, fw1) | 177.2 | 241.7 | 133.4 |
| 27 (segment 3 output) | 472.3 | 644.5 | 356.9 |
| 32 (segment 4, r8) | 559.2 | 763.1 | 422.4 |
| pitch of the forward taps inside a segment (mean) | 17.4 | 23.5 | 13.2 |
| pitch before / after an output tap (mean of segments 1 to 3) | 19.9 / 20.5 | 27.2 / 28.3 | 15.4 / 15.3 |

The decode reads the count through `TAPPOS` (the tt taps in tt coarse steps, Q.4), K0 and an
offset per count (`XOFF`), all generated by `make tap-table` from `model/fit_tt.json`,
`model/fit_ss.json` and `model/fit_ff.json`: the line's excess in place and the samplers' close
stay alike in ps from corner to corner, which is a different number of coarse steps at each, and
the count itself tells the corner (ss gives counts 10 to 12 over the band, tt 13 to 16, ff 17 and
more).

SEARCH's steps 16, 8, 4, 2, 1 reach 31 fine steps, so every first code above is within reach;
lock time does not depend on the error inside that reach, since SEARCH always takes its five
steps. Harmonic starts (15 a corner): a line preset at 2T at 3.6, 4.0 and 4.4 GHz with the
reference running through reset, the same with the reference starting at the release, latch
words that give the longest line, random latch words at both band ends, runts at the release,
a runt with a 2T preset, the input stepped between the band's ends after lock and ramped, and
the code nearest 2T within +-2 coarse codes of the lock's. Reference stops of 50 ns, low and
high, after lock. Calibration failure: two inputs above the line's reach must set `cal_fail`
and never raise `oe` (`calfail_ok` 1 when both do). Lock transient from reset at tt:
`doc/lock_model_tt.png` (`tools/plot_model_lock.py`, from `make model`).

Logic constants (reset values of the registers, one set for every corner): SEARCH 16, 8, 4, 2,
1; tap-position table `TAPPOS` (Q.4 coarse steps), K0 = 161 (Q.6) and the offsets per count
`XOFF`, generated by `tools/tap_table.py` (`make tap-table`) from the fits of the three corners;
K = 44 (the decode's fine steps a coarse step, and the first code of a hand-over search); the
window +-1 coarse code; a count
invalid when its low run ends more than 2.5 times as far out as it starts; override codes
accepted for C0 to C3 (`CFIT_MIN`, `CFIT_MAX`), others set `cal_fail` and hold. Register 3 is
reserved. An override is trusted: at ss the codes from C2 f45 up give a two-period line inside
that range (design note 47).

## Logic (signoff bench `logic`, no corners)

The logic (`rtl/lq_logic.sv`) drives two code buses: the four master segments take `c`, `f`
and the slave takes `cs`, `fs`. Both change only on a `ck_div` rise, and they are equal except
during a hand-over search.

| port | direction | width | function |
|---|---|---|---|
| `ck_div` | in | 1 | logic clock from `lq_div8` |
| `hclk` | in | 1 | register clock |
| `rst_n` | in | 1 | reset, asserted low, asynchronous |
| `bb_q` | in | 1 | detector decision (1: the line is short) |
| `tdc_q` | in | 32 | TDC word |
| `ref_lost` | in | 1 | missing-edge detector |
| `addr`, `wdata`, `we` | in | 3, 16, 1 | register port |
| `c`, `f` | out | 8, 6 | masters' code bus (coarse thermometer, fine binary) |
| `cs`, `fs` | out | 8, 6 | slave's code bus, same encoding |
| `tdc_en`, `oe`, `lock`, `cal_fail` | out | 1 each | |
| `rdata` | out | 16 | register read |

The d_cosim wrappers (`rtl/cosim/lq_cosim.sv`, `model/lq_cosim_track.sv`) have 48 output pins:
pins 0 to 33 as before (`rdata`, `cal_fail`, `lock`, `oe`, `tdc_en`, `f`, `c`), then `cs[7]` to
`cs[0]` on pins 34 to 41 and `fs[5]` to `fs[0]` on pins 42 to 47.

Register 4 holds K (reset 44). The decode uses it to place the fine preset, and in TRACK it sets
where a hand-over lands (up C f63 to C+1 f(64 - K), down C+1 f0 to C f(K - 1)). Because one K
cannot match the line at every corner, that code is only the start of a hand-over search: the
masters' fine code then moves by 16, 8, 4, 2 and 1 at the new coarse code, one step per used
decision, cut at f0 and f63, while the slave's bus holds the code it had before the hand-over.
At the size-1 step the slave takes the masters' code and follows it again. The search reaches
31 fine steps, and with K = 44 a coarse step of 26 to 52 fine steps (ff to ss in place) puts the
hand-over's code at most 18 steps from equal delay. `lock` and `oe` stay as they are through the
search. A loss of lock, an override or
a lost reference ends it, and the slave then takes the masters' code. Status page 0 bit 9 is
high while a search runs.

`model/logic_bench.py`: a self-checking cocotb bench that closes the logic's loops around the
model at the typical fit (`model/fit_tt.json`). Cases: lock from reset at 3.6, 4.0 and 4.4 GHz;
no edge in the taps; an input no code serves (`cal_fail` set, `oe` low); loss of lock and
re-acquisition; override inside and outside the window; reference stops low and high; reset
mid-run; a hand-over in lock in each direction with K written to 30 and to 60 (the tt line's
coarse step is about 42 fine steps), the input drifting from 3.8 to 4.5 GHz and back. Each
hand-over passes when the slave lands within one fine step of the masters' settled code, the
slave's own delay stays put through the search, the quarter error stays within 5 ps on every
edge and `lock` and `oe` stay high. A last check on every case requires the slave's bus to equal
the masters' at every rise outside a search. `unknown_outputs` is from the Icarus reset test
(`tests/rtl/tb_reset.sv`).

From the CI run of commit e00a8ec (`signoff run`, bench `logic`; `python3 -m model.logic_bench`
by hand gives the same):

| figure | value | specification |
|---|---|---|
| failed checks (`failures`) | 0 of 127 | 0 |
| unknown outputs after reset (`unknown_outputs`) | 0 | 0 |

With the planted fault `hclk_reacq` (re-acquisition started from `hclk` on a lost reference, the
measurement code forced onto both buses) 4 checks fail: the buses move during both stops.

In the hand-over cases the masters' first code lands -12 (K 30) and +18 (K 60) fine steps from
equal delay going down and +14 and -16 going up, and the slave lands within one step of the
masters' settled code. The re-acquisition case loses lock at 556.2 ns instead of 732.5 ns before
the search, because its walk to the end of the coarse window crosses a hand-over whose search
takes 31 fine steps in 10 rises.

## Delay-line segment (`make bench-seg`, `benches/seg_sweep.py`)

Mean of rise and fall delay. ss runs at 3 GHz, because its longest delay is near a 4 GHz period.

| figure | tt (4 GHz) | ss (3 GHz) | ff (4 GHz) | specification |
|---|---|---|---|---|
| shortest delay, C0 f0 (ps) | 32.83 | 44.77 | 24.55 | <= 56.8 |
| longest delay, C7 f63 (ps) | 165.95 | 224.98 | 127.52 | >= 69.4 |
| coarse step (ps) | 14.89 to 15.97 | 20.58 to 22.11 | 11.16 to 11.74 | |
| fine range, least over C (ps) | 23.30 | 28.53 | 21.28 | |
| fine range over coarse step, least | 1.484 | 1.314 | 1.819 | >= 1.0 (design 1.3 to 1.6) |
| largest fine step (ps) | 0.429 | 0.543 | 0.398 | design <= 0.6 |
| fine code monotonic (both edges) | yes | yes | yes | |
| rise/fall difference, C0 to C3 (ps) | 1.71 | 1.83 | 3.05 | budget 2 |
| rise/fall difference, all codes (ps) | 2.86 | 1.83 | 3.11 | |

The figures are of one segment in seg_tune.sp (replica driver, taps unloaded). In place each
segment is slower, by about a quarter of the line's in-place excess that the model bench's fit
prints (29.00 / 28.56 / 26.61 ps over four segments at tt / ss / ff, `fit_line_extra_ps` in the
CI run of commit e00a8ec), so the fast end's margin in
the product is smaller than this table shows.

The signoff bench `model` prints the first three rows at each corner, from the same circuit. Tuning curves:
`doc/seg_tuning_tt.png`, `doc/seg_tuning_ss.png`, `doc/seg_tuning_ff.png`. The segment has 300
devices (budget 300).

Latch path and pulses through one step (`make bench-latch`, `benches/seg_latch.sp`, 4.4 GHz,
bus from ideal sources, `ld` held high):

| corner | step | window (ps) | last node the next edge sees (ps) | least high / low (ps) |
|---|---|---|---|---|
| tt | C1 f63 to C2 f20 | 42.4 | 30.6 | 113.0 / 111.6 |
| tt | C1 f31 to C2 f32 | 54.2 | 30.2 | 113.9 / 112.5 |
| tt | C2 f20 to C1 f63 | 42.5 | 41.7 | 112.9 / 113.0 |
| tt | C2 f32 to C1 f31 | 37.9 | 42.1 | 100.1 / 110.9 |
| ss | C1 f31 to C2 f32 | 35.3 | 38.5 | 115.6 / 110.6 |
| ss | C1 f63 to C2 f20 | 21.4 | 39.8 | 95.6 / 111.5 |
| ss | C2 f20 to C1 f63 | 18.1 | fine bits land a period late | 115.0 / 89.2 |
| ss | C2 f32 to C1 f31 | 12.6 | no window, nothing lands | |

A plain decrease shortens one pulse by the step itself: through C2 f32 to C1 f31 at tt the step
is -16.3 ps, and the pulse is 2.7 ps longer than the step alone allows. At ss the C1 and C2 codes
make the segment 80 to 100 ps long at 4.4 GHz, so the window is short; there the loop locks near
C0 f21 and cannot hold those codes with `oe` high. At ss and 3.6 GHz, where they lie near lock,
all four steps are clean (windows 38 to 61 ps, least pulse 126.6 ps).

The hand-overs that the tracker writes on the masters' bus at ss, up (C f63 to C+1 f20) and down (C+1 f0 to C f43), through
the same deck with the segment's nodes written out (run by hand on the bus-driver commits (b2a1600 to 1737f75)). Each cell
gives the window, the least high or low time and, in parentheses, how far it falls short of half
a period less the step; "no load" means no window opened and the old code stayed.

| boundary (element switched) | 4.4 GHz up / down | 4.0 GHz up / down | 3.6 GHz up / down |
|---|---|---|---|
| C0\|C1 (1) | 40.9: 111.4 (-2.2) / 48.0: 109.9 (-2.4) | 52.1: 122.6 (-2.4) / 59.4: 122.9 (-0.8) | 65.9: 136.7 (-2.2) / 73.2: 136.7 (-0.9) |
| C1\|C2 (2) | 19.8: 94.8 (-18.8) / 26.1: 98.0 (-13.5) | 31.0: 105.4 (-19.6) / 37.4: 116.8 (-6.1) | 44.7: 137.2 (-1.7) / 51.3: 136.1 (-0.8) |
| C2\|C3 (3) | no load / no load | no load / 16.0: 122.7 (-2.3) | 22.8: 136.8 (-2.1) / 29.8: 135.5 (-1.8) |

Element 2, which switches while its forward input is high, needs a window of about 41 ps at ss;
element 3 switches clean with 16 ps (design note 80). At ss only the C0|C1 hand-over lies
within the tracker's reach.

Random starts (`make bench-random`, 8 seeded latch words): the output passes edges from every
start at tt, ss and ff.

## Output path (`make bench-outpath`, `benches/outpath_duty.sp`, 4.4 GHz)

The whole core at a lock-like code (tt C1 f22, ss C0 f28, ff C2 f27), no mismatch.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| out0 duty (%) | 49.92 | 50.10 | 49.87 | |
| out90 duty (%) | 50.12 | 50.30 | 49.51 | |
| worst duty error (%) | 0.12 | 0.30 | 0.49 | 1 |
| slave rise / fall delay (ps) | 60.13 / 60.02 | 61.18 / 61.20 | 60.39 / 59.26 | |

## Blocks (`benches/bench_*.sp`, tt / ss / ff)

The two `lq_div8 + TDC gate` rows are from `make bench-div8` at each corner at this revision (the
strobe decoded from the divider's slaves, loaded with the TDC's own gate); the other rows are
from the block benches of the earlier revisions.

| block | figure | tt | ss | ff |
|---|---|---|---|---|
| lq_inbuf | duty of every output (4.4 GHz) | 50.04 % | 50.06 % | 50.06 % |
| lq_inbuf | replica skew, no mismatch | 0.000 ps | 0.000 ps | 0.000 ps |
| lq_bbpd | offset (mean of the two flip points) | +0.19 ps | +0.82 ps | -0.37 ps |
| lq_bbpd | hysteresis band | 0.46 ps | 0.64 ps | 0.36 ps |
| lq_div8 | divide ratio, ck_div duty | 8, 50.1 to 50.3 % | 8 | 8 |
| lq_div8 + TDC gate | gate pulses a ck_div cycle, most it reaches after its close (of vdd) | 1, 0.0006 | 1, 0.0008 | 1, 0.0005 |
| lq_div8 + TDC gate | marked ck fall to gate close (4.4 GHz) | 26.3 ps | | |
| lq_obuf | rise / fall 10-90 % into 10 fF | 11.7 / 11.5 ps | 17.8 / 16.8 ps | 8.1 / 8.2 ps |
| lq_obuf | least high time while oe toggles | 125.2 ps (all corners) | | |
| lq_refdet | set time, stopped low / high | 2.48 / 2.42 ns | 4.99 / 4.84 ns | 1.12 / 1.09 ns |
| lq_refdet | clear time after the first edge | 71 / 63 ps | 106 / 93 ps | 49 / 43 ps |

Five segments in place in the core (`make bench-core-segs`, tt, C1 f38, schematic, with the
input buffer's 2-fin final stages of design note 108, run on the branch of that change): 70.93,
70.85, 70.83, 70.54 ps (masters), 70.61 ps (slave). The spread is 0.385 ps against a budget of
0.5 ps at tt, and the replica skew is 0.27 ps. The same deck gives 0.81 ps at ss and 0.43 ps at
ff. With the earlier 3-fin final stages the first master and the slave ran 1.8 to 2.1 ps fast
(spread 2.10 ps at commit 2a25ea5).

## Supply ripple (signoff bench `ripple`, 3.6 GHz)

`benches/ripple.py` drives the output path on transistors (input buffer with its in-place loads,
the slave segment, both output buffers into 10 fF) and the real `lq_div8`, driven from the input
buffer's `ck_x` as in the core, from a 3.6 GHz input, the longest path, with the code held at the
corner's lock code, which a short delay sweep of C0 to C3 picks. The divider, on the rippled
supply, drives the slave's `ld` (with four window-gate loads standing for the master segments'),
so a latch window opens every ck_div cycle with the code held; the bench fails unless `ld` falls
every 8 periods and the stored code holds. A 7 mV peak-to-peak sine at 50 MHz rides on vdd. Over
one whole ripple period the bench times the rising and falling edges of `out0` and `out90`
against `ck_pad`'s and the quarter between them, each edge against its own grid, and reports
the worst peak-to-peak of the six series. One static run of the same deck, vdd held at +3.5 mV
for 9 periods and then at -3.5 mV for 9, gives the quasi-static answer, edge by edge at each
divider phase, which the transient must match within 0.02 ps plus 1 % or the bench fails.

From `python3 -m benches.ripple --corner tt|ss|ff`, one corner at a time on the 8-core machine
(schematic):

| figure | tt | ss | ff | specification |
|---|---|---|---|---|
| lock code at 3.6 GHz (sweep) | C1 f49 | C0 f49 | C3 f20 | |
| `jitter_pp_ps`, the worst of six series (ps pp, out90 rise at every corner) | 1.957 | 2.350 | 1.481 | <= 3 |
| quasi-static answer beside it (ps pp) | 1.962 | 2.356 | 1.484 | |
| out90 fall (ps pp) | 1.658 | 2.010 | 1.371 | |
| out0 rise / fall (ps pp) | 0.711 / 0.721 | 1.024 / 1.052 | 0.451 / 0.427 | |
| quarter rise / fall (ps pp) | 1.267 / 0.953 | 1.357 / 0.983 | 1.044 / 0.951 | |
| transient less static, every series (ps) | -0.010 to 0 | -0.011 to 0 | -0.006 to 0 | |
| out90 rise against vdd (ps/mV) | -0.2343 | -0.2879 | -0.1789 | |
| `ld`'s pattern on out90's rise over the 8 divider phases, no ripple (ps) | 0.359 | 0.384 | 0.259 | |
| bench CPU / wall (min) | 1.72 / 1.33 | 1.79 / 1.41 | 2.02 / 1.61 | budget 3.5 |

Figures above: schematic, from `.ci/run` on a clean clone of commit 29a9c07 on 2 cores (`doc/devices.md`); runs by hand of commit da3854f gave the same figures.

The figure is 0.21 to 0.34 ps above the earlier bench's (1.613 / 2.016 / 1.267 ps), which held
`ld` low with a source. The supply sensitivity is unchanged; the new term is `ld`'s own pattern:
`out90`'s rise is about 0.36 ps earlier while `ld` is high, once every ck_div cycle, and `out0`
has none, so the quarter takes it too (design note 72). At tt `--floor` gives 0.001 ps within a
divider phase, the 2.5 ps step alone. At ss the margin is 0.65 ps.

At the crossings (`python3 -m benches.ripple --corner CROSSING`, run by hand at
commit 29a9c07, schematic), every crossing meets the row: 2.767 ps at
slow_cold, the worst of the whole range with 0.23 ps of margin, 1.964 ps at fast_hot_low, and
the ss and ff corners' figures at ss_passives_low and ff_passives_high. The table is in
`doc/crossings.md`.

## Power (signoff bench `power`, tt, 4 GHz)

`benches/power.py` holds the whole transistor core at a lock-like code (C1 f30, from a short delay
sweep of the slave at 4 GHz), `tdc_en` low as in lock, `oe` high, each output into 10 fF, and
averages the supply current over ck_div cycles 4 and 5 after the first rise at which every
segment holds the code (cycles 1 to 3 flush the `uic` start; the code is checked at both ends of
the window). The logic's power comes from OpenSTA on `lq_logic` synthesised with Yosys to the
kit's TT RVT cells (4000 cells, 318 flip-flops), at ck_div 500 MHz and hclk 200 MHz. Its
activity comes from the synthesised netlist itself, run on the kit's cell Verilog models in
Icarus through the logic bench's tracking scenario at 4 GHz around the model (typical fit); the
bench fails unless that run matches the RTL's on every ck_div cycle and bus change, and writes
the VCD of 50 ck_div cycles after lock. Every one of the logic's 14576 pins is annotated from it
(`logic_default_activity_pct` 0). Each logic output drives an assumed 5 fF, and no clock tree
is built; the cell models have no delays, so glitch power is not counted.

From `python3 -m benches.power --corner tt` (schematic core, logic from OpenSTA), the block split
from `--blocks`, each block on its own 0 V ammeter:

| part | mW |
|---|---|
| **all** (`power_mw`, limit 2) | **0.423** |
| analog core, ck_div cycles 4 and 5 (one supply) | 0.2017 |
| five segments | 0.0902 |
| two output buffers | 0.0700 |
| input buffer | 0.0202 |
| the rest: divider, detectors, load dummies, TDC (gated) | 0.0213 |
| logic (`power_logic_mw`): sequential / combinational / clock | 0.2214: 0.1681 / 0.0241 / 0.0292 |

Figures above: schematic, from `.ci/run` on a clean clone of commit 29a9c07 on 2 cores (`doc/devices.md`); runs by hand of commit da3854f gave the same figures.

At the crossings (`python3 -m benches.power --corner CROSSING`, run by hand at
commit 29a9c07, schematic core, logic on the kit's SS or FF libraries as they
are) the total is 0.341 mW (slow_cold), 0.496 mW (fast_hot_low), 0.341 mW (ss_passives_low) and
0.550 mW (ff_passives_high). The row is judged at tt, so these are a record. The table is in
`doc/crossings.md`.

The logic's figure rose from 0.165 mW, when 82 % of it sat at OpenSTA's own default activity
because only 91 ports matched the RTL's VCD (design note 74). The bench took 3.72 CPU-minutes
pinned to 2 cores on a quiet machine and 5.06 under `signoff sim` on a busy one (budget 5); the
block split takes about 21. No second code was simulated; the fine code moves only switched
capacitance, so a code or two off lock should change little, which was not measured.

## Not yet measured

Random jitter, the TDC's own bench and the logic's flow and slack: see `signoff/pending`.
