# Lerka-Quad datasheet

Lerka-Quad is a digital DLL on the ASAP7 predictive models that gives a 4 GHz serial-link
transmitter its quarter-cycle clock: `out90` trails `out0` by T/4, both through identical output
buffers. It is pre-layout. Every figure below is from a schematic (transistor) run on the kit's
BSIM-CMG models with 0.15 fF on each local net, unless it says behavioural or model, and names
the run that made it. Nothing is drawn on ASAP7. No mismatch run exists yet, so no figure covers
mismatch, and no figure here is random jitter.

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
d_cosim and the reference behind 50 ohm with 15 ps edges.

1. The lock point comes from the detector's own decision in place. A held-code run of the whole
   transistor core at the segment bench's code and 24 steps below gives the timing zero; then
   the bus, stepped once a ck_div cycle through that code and three below, finds the two
   adjacent codes where `bb_q` flips. The stepped codes are the transistor run's first 9 ns
   (bench sources drive the bus through a digital mux in front of the bus drivers until the
   logic has loaded the flip's code); a flip outside them would take stepped runs of their own.
2. The settling run has behavioural segments and a behavioural divider (`model/behavioural/`,
   B-source ramps and comparators, delays from the transistor segment's table at the corner,
   shifted until the behavioural line's detector error at the two flip codes equals the
   transistor line's), every other block as transistors. The load dummies that only behavioural
   outputs drive (ideal sources) are left out. One register write loads codes 6 fine steps above
   the flip and releases into TRACK. The run goes through lock and hold.
3. The transistor run has the whole core (1962 devices) on transistors, started at the flip
   (the logic loads the flip's lower code from the one write, and takes the bus 1 ns later).
   It shows the divider's count and corrections of the right sign in lock, then a reference
   frequency step worth 7 fine steps and 15 ns of its correction. The detector's input error
   every reference cycle and the code every ck_div cycle are written to `tr_error.csv` and
   `tr_code.csv` in the run folder.

From `.ci/run` on a clean clone of commit 2bb1a7a on 2 cores (`signoff run`, bench `loop`). The
CI run of commit 6f90186 on 8 cores gave every figure the same to the printed digit, and so did
that of commit f386d52 at tt and ss (its ff run stopped at the settling run's calibration, design
note 55, mended before commit 2bb1a7a):

| figure | tt | ss | ff |
|---|---|---|---|
| locked (both runs show what they must) | 1 | 1 | 1 |
| detector's flip in place, lower code | C1 f22 | C0 f25 | C2 f26 |
| m4 - ck_pd at the flip (ps) | -2.44 | -3.04 | -3.02 |
| in-place line error at the segment bench's code (ps) | 22.5 | 21.6 | 20.8 |
| settling run: behavioural line's shift on the segment bench (ps) | 4.62 | 5.38 | 4.01 |
| settling run: start, settled code | C1 f29, C1 f23 | C0 f32, C0 f26 | C2 f33, C2 f27 |
| settling run: lock flag (ns after reset) | 48.98 | 49.00 | 49.21 |
| settling run: worst quarter error after lock (ps, behavioural line) | 0.60 | 0.46 | 0.82 |
| transistor run: ck_pad periods per ck_div period | 8 | 8 | 8 |
| transistor run: reference cycles from the load to the step | 56 | 56 | 56 |
| transistor run: corrections before the step, of them of the wrong sign | 3, 0 | 3, 0 | 3, 0 |
| transistor run: lock flag (ns after reset) | 28.98 | 29.00 | 29.21 |
| transistor run: worst quarter error in lock, dither included (ps) | 0.80 | 1.09 | 0.97 |
| transistor run: mean quarter error (ps) | -0.47 | -0.62 | -0.64 |
| frequency step: period change (ps), in fine steps of the line | +12.9, 7.1 | +14.9, 8.4 | +11.9, 6.3 |
| corrections in 15 ns after the step (all upward, as the step needs) | 4 | 4 | 4 |
| model agreement on the step: `step_err_pct` (%, model against transistors) | 0.98 | 2.61 | 4.93 |
| of it: delay to the first correction, transistors / model (ns) | 1.771 / 1.784 | 1.782 / 1.782 | 1.778 / 1.777 |
| of it: slew over the first three corrections, transistors / model (ps/ns) | 0.591 / 0.597 | 0.639 / 0.656 | 0.536 / 0.562 |
| model's fine slope against the segment table (in-place scale) | 1.111 | 1.065 | 1.130 |
| lock point / settling / transistor run, wall (min), commit 2bb1a7a | 9.5 / 7.6 / 23.4 | 8.2 / 6.8 / 42.2 | 11.0 / 10.4 / 31.9 |
| whole bench, wall / CPU (min), commit 2bb1a7a | 27.8 / 35.5 | 45.9 / 37.2 | 36.6 / 48.3 |

The lock point's wall time runs up to the transistor run's pause, whose first 9 ns are its
stepped codes; in CI the wall times include the waits for the machine's ngspice slots (at ss the
transistor run waited behind the other corners' runs). At ff the settling run's calibration
needed the supply ramp of design note 55. The figures match those of commit a50a358's CI but for the
settling run's behavioural quarter error (0.65 / 0.47 / 0.86 ps there); the cost is in
`doc/devices.md`.

The loop bench at ff by hand on commit c6bb225 (`python3 -m model.bench --loop --corner ff`, after the
mend of design note 55, beside no other bench): its calibration ran with the supply ramp, the
settling run at 2.5 ps without it; locked 1, flip C2 f26 at -3.02 ps, settling run from C2 f33
to C2 f27 with its flag at 49.21 ns, transistor run's flag at 29.21 ns and worst quarter error
0.97 ps, `step_err_pct` 4.93 %, the figures of the ff column; 55.4 CPU-minutes, 50.0 minutes.

Model agreement (`model_agreement`, `model/agreement.py`): the bench fits the model to its own
runs (the segment table of the lock point with its fine part scaled to the held run's mean slope
in place over 24 fine steps, the line's in-place excess at the flip's lower code, the detector's
flip in place, the skew and the divider's phases; the TDC's and the reference detector's keys,
which act in neither the start nor the step, from `model/fit_tt.json`), runs it from the same
override write with the same frequency step, and compares the detector's input error averaged
over each ck_div cycle: the worse of the slew over the first three corrections after the step
and the delay to the first correction.

The settling run's figures come from a line of behavioural segments and are not transistor
figures; `quarter_err_ps` is the transistor run's.

The one register write releases into TRACK 17 ns after reset: the write lands at the third hclk
rise (200 MHz), behind the hclk reset synchroniser, and go crosses one stage behind the codes.

## Whole transistor loop (`make loop-full`, 4 GHz)

The whole core and the logic from one override write 5 fine steps above the flip's upper code,
through lock and hold, in one run (outside CI).

| figure | tt | ss | ff |
|---|---|---|---|
| locked (flag up and held, code within +-1 step for 4 or more settled decisions) | 1 | 1 | 1 |
| worst quarter error after lock, dither included (ps) | 0.80 | 1.09 | 0.97 |
| mean quarter error (ps) | -0.43 | -0.57 | -0.60 |
| lock flag set (ns after reset) | 48.98 | 49.00 | 49.21 |
| detector's flip in place (lower code, error at the flip) | C1 f22, -2.45 ps | C0 f25, -3.04 ps | C2 f26, -2.92 ps |
| start (one write) and settled code | C1 f28, C1 f23 | C0 f31, C0 f26 | C2 f32, C2 f27 |
| simulated time of the loop run (ns) | 73 | 73 | 73 |
| loop run / whole bench, wall (min) | 40.4 / 60.9 | 40.6 / 58.7 | 43.0 / 64.5 |
| whole bench, CPU (min) | 51.9 | 49.7 | 55.8 |

From `make loop-full CORNER=tt|ss|ff` on the frozen cells (segment 298 devices, core 1962), three
corners at once beside other runs, at an earlier revision: the divider's strobe was then decoded
from its masters (design note 44); the TDC is off while the loop tracks, and these runs were not
repeated. The lock transients are in `doc/lock_transient.png`
(`tools/plot_lock.py`).

## Code steps (signoff bench `codestep`, 4.4 GHz)

`benches/codestep.py` drives lq_inbuf, the slave segment, both output buffers and lq_div8 on
transistors (about 524 devices), with the code bus, `oe` and `tdc_en` moving on the divider's own
ck_div rise from a sequencer in d_cosim. A short sweep first finds the lock code at 4.4 GHz.
One run steps the fine code by 1, 2, 4, 8 and 16 both ways, raises and drops `oe` and goes
through a loss of lock as the logic does it; the other runs every coarse hand-over C f63 to
C+1 f20 and back for C = 0 to 6 (K = 44).

From `.ci/run` on a clean clone of commit 2bb1a7a on 2 cores (`signoff run`, bench `codestep`;
the same figures as the CI run of commit f386d52, and as those of commits 6f90186, a50a358 and
3223758 but for the pulse at `oe` rising at tt, 109.7 ps there, which the early end's pauses
move by 0.03 ps):

| figure | tt | ss | ff |
|---|---|---|---|
| lock code at 4.4 GHz (slave delay, ps) | C1 f16 (57.8) | C0 f21 (57.9) | C2 f20 (57.5) |
| least high or low time, every change (ps) | 107.4 | 105.9 | 106.8 |
| where | out90 high, fine step of 16 down | out90 high, hand-over C1 f20 to C0 f63 | out90 high, fine step of 16 down |
| least pulse through the coarse hand-overs (ps) | 109.3 | 105.9 | 106.9 |
| least pulse through fine steps of 1 to 8 (ps) | 110.7 | 110.9 | 109.8 |
| least pulse at `oe` rising / through the loss of lock (ps) | 109.6 / 113.3 | 110.5 / 112.8 | 108.7 / 113.3 |
| hand-over rows not simulated (no change could land, of 22) | 8 | 14 | 2 |
| wall / CPU (min), commit 2bb1a7a on 2 cores | 19.6 / 9.8 | 7.2 / 6.9 | 8.5 / 10.2 |

The fine step of 16 is SEARCH's first step; the logic searches with `oe` low, and the bench
runs every step with `oe` high, the harder case.

At 4.4 GHz the higher coarse codes give a segment longer than half a period, where no latch
window opens: those changes never land (`landed_*` = 0 in the bench's output) and cannot chop an
edge. The last landed code is C3 f63 at tt, C1 f63 at ss and C5 f63 at ff. Each sequence runs in
ngspice's pipe mode and ends once two changes have failed to land on a stored code that has not
moved and has every bit at a rail: the latch window then repeats every ck_div cycle, so no later
change can land. The rows after are listed in the run folder's `changes.csv` as not simulated and counted
(`lock_rows_not_simulated`, `handover_rows_not_simulated`).

The first cut chopped `out90` to 89.6 / 83.5 / 81.7 ps (tt / ss / ff) in the same bench through
coarse increases. With a latch window that lacks its output term (the planted fault
`latch_window_no_out`) the bench gives 97.1 / 90.3 / 100.6 ps, every row simulated: caught at tt
and ss (CI of commit 2bb1a7a, as in those of f386d52 and 6f90186).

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

From `.ci/run` on clean clones of commits 6f90186, f386d52 and 2bb1a7a (the last on 2 cores;
`signoff run`, bench `model`; the same figures in each, and as the runs by hand at this revision):

| figure | tt | ss | ff | specification |
|---|---|---|---|---|
| lock from reset, 3.6 GHz (ns, model) | 52.04 | 52.07 | 52.03 | <= 60 |
| lock from reset, 4.0 GHz (ns, model) | 46.95 | 46.97 | 46.93 | <= 60 |
| lock from reset, 4.4 GHz (ns, model) | 42.78 | 42.80 | 42.76 | <= 60 |
| harmonic starts that settle elsewhere than one period (of 15, model) | 0 | 0 | 0 | 0 |
| harmonic starts not locked at the run's end (model) | 0 | 0 | 0 | |
| code steps during a 50 ns reference stop, low and high (model) | 0 | 0 | 0 | 0 |
| lock back after the stop, worse of low and high (ns, model) | 14.95 | 14.97 | 14.93 | <= 60 |
| calibration failure: `cal_fail` set, `oe` never high, both inputs (model) | 1 | 1 | 1 | |
| inputs used for it (GHz) | 7.30, 7.90 | 5.43, 5.87 | 9.25, 10.01 | |
| segment's least delay, C0 f0 (ps, transistor table) | 32.89 | 44.70 | 24.76 | <= 56.8 |
| segment's greatest delay, C7 f63 (ps, transistor table) | 166.57 | 224.55 | 128.45 | >= 69.4 |
| fine range over one coarse step, least (transistor table) | 1.47 | 1.29 | 1.76 | >= 1.0 |
| fit: line's in-place excess over four bench segments (ps) | 17.19 | 23.33 | 18.36 | |
| fit: ck_pd against ck_m (ps) | -0.23 | -0.33 | -0.14 | |
| fit: detector offset, detector bench (ps) | -1.18 | -1.08 | -2.20 | |
| fit: TDC close after the marked ck_pad fall (ps) | 21.08 | 2.36 | 4.56 | |
| bench wall / CPU (min), commit 2bb1a7a on 2 cores | 3.43 / 3.39 | 3.36 / 3.32 | 2.76 / 3.52 | architecture: <= 8 |

The segment table is taken at 3 GHz (ss: its longest delay is near a 4 GHz period), with codes
stepped through the latch, so its figures differ from `make bench-seg`'s by up to 0.9 ps.

The detector offset in the fit is the detector bench's (the core's detector in place flips 1.3
to 2.0 ps lower, from the loop bench); listed in `signoff/pending` (`model-pd-offset-in-place`).
The TDC's close is fitted on the word's low-to-high pairs, the front that ends the first low run
(design note 45); at ss those pairs lie at segment boundaries and the close is loose by up to
89 ps, which sets the ss first codes.

First-code error, the first code the count loads less the code the loop settles at, in fine
steps (positive: slower), model bench:

| corner | 3.6 GHz | 4.0 GHz | 4.4 GHz |
|---|---|---|---|
| tt | -2 | -4 | +2 |
| ss | -26 | -10 | +4 |
| ff | -2 | -7 | +8 |

From the same CI run (`first_code_err_*`). The ss figures are the largest: at ss the band's
period falls between taps 8 and 9, across a segment boundary's gap, so the count cannot tell
3.6 from 4.4 GHz and the first code is C0 f17 at all three; -26 leaves 5 fine steps of SEARCH's
reach, the least margin of the table.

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
1; tap-position table `TAPPOS` (Q.4 coarse steps) and K0 = 153 (Q.6), generated by
`tools/tap_table.py` from `model/fit_tt.json`; K = 44; the window +-1 coarse code; a count
invalid when its low run ends more than 2.5 times as far out as it starts; override codes
accepted for C0 to C3 (`CFIT_MIN`, `CFIT_MAX`), others set `cal_fail` and hold. Register 3 is
reserved. An override is trusted: at ss the codes from C2 f45 up give a two-period line inside
that range (design note 47).

## Logic (signoff bench `logic`, no corners)

`model/logic_bench.py`: a self-checking cocotb bench that closes the logic's loops around the
model at the typical fit (`model/fit_tt.json`). Cases: lock from reset at 3.6, 4.0 and 4.4 GHz;
no edge in the taps; an input no code serves (`cal_fail` set, `oe` low); loss of lock and
re-acquisition; override inside and outside the window; reference stops low and high; reset
mid-run. `unknown_outputs` is from the Icarus reset test (`tests/rtl/tb_reset.sv`).

From the same CI run (`signoff run`, bench `logic`; `python3 -m model.logic_bench` by hand gives
the same):

| figure | value | specification |
|---|---|---|
| failed checks (`failures`) | 0 of 85 | 0 |
| unknown outputs after reset (`unknown_outputs`) | 0 | 0 |
| wall / CPU (min) | 0.13 / 0.08 | |

With the planted fault `hclk_reacq` (re-acquisition started from `hclk` on a lost reference)
4 checks fail: the bus moves during both stops.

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

The signoff bench `model` prints the first three rows at each corner. Tuning curves:
`doc/seg_tuning_tt.png`, `doc/seg_tuning_ss.png`, `doc/seg_tuning_ff.png`. The segment has 298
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

Five segments in place in the core (`make bench-core-segs`, tt, C1 f38): 66.78, 68.66, 68.61,
68.32 ps (master), 66.43 ps (slave). The spread is 2.23 ps against a budget of 0.5 ps, and the
replica skew is 0.22 ps.

## Supply ripple (signoff bench `ripple`, 3.6 GHz)

`benches/ripple.py` drives the output path on transistors (input buffer with its in-place loads,
the slave segment, both output buffers into 10 fF, about 426 devices) from a 3.6 GHz input, the
longest path, with the code held at the corner's lock code, which a short delay sweep of C0 to
C3 picks. A 7 mV peak-to-peak sine at 50 MHz rides on vdd. Over one whole ripple period (72
input edges) the bench times out0's and out90's rises against ck_pad's and the quarter between
them, and reports the worst peak-to-peak. Two short runs at vdd +3.5 mV and -3.5 mV give the
quasi-static answer, each path's delay change, which the transient must match within 0.02 ps
plus 1 % or the bench fails.

From `.ci/run` on a clean clone of commit 33c7f84 (`signoff run`, bench `ripple`, schematic; the
same figures as the runs by hand before it, whose CPU is in the last line):

| figure | tt | ss | ff | specification |
|---|---|---|---|---|
| lock code at 3.6 GHz (sweep), quarter there (ps) | C1 f49, 73.53 | C0 f49, 73.65 | C3 f20, 71.62 | |
| `jitter_pp_ps`, the worst of the three (ps pp) | 1.613 | 2.016 | 1.267 | <= 3 |
| out0 against ck_pad (ps pp) | 0.709 | 1.021 | 0.450 | |
| out90 against ck_pad (ps pp) | 1.613 | 2.016 | 1.267 | |
| quarter, out90 - out0 (ps pp) | 0.904 | 0.995 | 0.817 | |
| quasi-static answer, out90 (ps pp) | 1.613 | 2.018 | 1.267 | |
| out90 delay against vdd (ps/mV) | -0.2305 | -0.2882 | -0.1811 | |
| peak-to-peak from the 2.5 ps step alone, no ripple (`--floor`, ps) | 0.001 | 0.002 | below 0.001 | |
| bench CPU (min), CI of commit 33c7f84 on 8 cores / by hand | 2.75 / 3.50 | 2.84 / 2.68 | 2.51 / 2.74 | budget 3 |

The sweep's linear fit picks codes whose quarter is 2 to 4 ps above 69.4 ps, so out90's path is
a little longer than at lock and the figure errs high. At ss a run at a 1.25 ps step gave 2.034
ps (out0 1.043). The out90 term against the architecture's estimate of about 1.9 ps at ss:
2.02 ps. By hand at tt the bench took 3.50 CPU-minutes, over its budget of 3, with another run
beside it (design note 57); in CI it stayed within it.

At the crossings (`python3 -m benches.ripple --corner CROSSING`, by hand on commit e1b328b,
schematic, beside the CI run of commit 33c7f84 on the same machine):

| crossing | lock code, quarter (ps) | `jitter_pp_ps` (out90) | out0 | quarter | quasi-static | CPU (min) |
|---|---|---|---|---|---|---|
| slow_cold (ss, 0.665 V, -40 C) | C1 f22, 72.41 | 2.441 | 1.068 | 1.373 | 2.442 | 4.22 |
| fast_hot_low (ff, 0.665 V, 125 C) | C2 f8, 71.32 | 1.687 | 0.652 | 1.035 | 1.687 | 3.93 |
| ss_passives_low (ss, passives -20 %) | C0 f49, 73.65 | 2.016 | 1.021 | 0.995 | 2.018 | 3.32 |
| ff_passives_high | not run | | | | | |

Every crossing run met the row. ss_passives_low gives the ss corner's figures to the digit: the
deck's only passives are the source resistor ahead of ck_pad, from which every delay is timed,
and wire capacitors, which do not scale. The run at ff_passives_high was stopped before its
figures, to give the CI run its slots back.

## Power (signoff bench `power`, tt, 4 GHz)

`benches/power.py` holds the whole transistor core at a lock-like code (C1 f30, from a short delay
sweep of the slave at 4 GHz), `tdc_en` low as in lock, `oe` high, each output into 10 fF, and
averages the supply current over one whole ck_div cycle after every segment holds the code. The
logic's power comes from OpenSTA on `lq_logic` synthesised with Yosys to the kit's TT RVT cells
(4000 cells, 318 flip-flops), at ck_div 500 MHz and hclk 200 MHz, with the switching activity of
the logic bench's tracking run at 4 GHz around the model (a VCD of 50 ck_div cycles after lock,
0.51 code changes a cycle, typical fit); each logic output drives an assumed 5 fF and no clock
tree is built. From `.ci/run` on a clean clone of commit 33c7f84 (`signoff run`, bench `power`,
tt alone, schematic; the same figures by hand), the block split by hand from `--blocks`, each
block on its own 0 V ammeter:

| part | mW |
|---|---|
| **all** (`power_mw`, limit 2) | **0.367** |
| analog core (one supply / sum of the ammeters) | 0.2022 / 0.2021 |
| five segments (0.0178 to 0.0188 each) | 0.0903 |
| two output buffers | 0.0700 |
| input buffer | 0.0202 |
| divider | 0.0089 |
| load dummies (`lq_segin`, `lq_stdin`) | 0.0074 |
| detector / missing-edge detector | 0.0031 / 0.0022 |
| TDC (gated) and the slave's TDC dummies | below 0.0001 |
| logic: internal / switching / leakage (OpenSTA) | 0.1226 / 0.0415 / 0.0006 |

The bench took 3.21 CPU-minutes in that CI run (4.05 by hand); the block split takes about 16
(design note 60). No second code
was simulated; the fine code moves only switched capacitance, so a code or two off lock should
change little, which was not measured.

## Not yet measured

Mismatch (quarter error, duty), random jitter, the TDC's own bench
and the logic's flow and slack: see `signoff/pending`.
