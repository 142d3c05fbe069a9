# Design notes: failures met, their cause and fix

Each entry names the bench that showed it. Schematic runs on the ASAP7 models (no layout).

## Segment (cells/lq_seg.sp, bench benches/seg_tune.sp)

1. **DC operating point never converged.** The first segment deck failed every operating-point
   method (gmin, source stepping, transient op) with NaN on every node. Cause: the latch
   window gate closes a loop from the segment's output through the latches back into the line;
   with the OSDI BSIM-CMG devices Newton diverged from the all-zero start. Fix: every bench of
   the segment and the core starts with `uic` (the transient from defined sources and zero
   nodes, as at power-up), and the latches preset on `rst_n`.
2. **Node a swung 0.05 to 0.6 V.** With the fine bank's transmission gates multiplied by their
   weight (63 off switches on node a), node a was too slow to reach either rail in a quarter
   period and the delays doubled. Fix: smaller switches, then MOS-capacitor units (entry 5).
3. **Rise and fall delay moved 2:1 with the fine code.** A bank on node a alone added 17.7 ps to
   the rising and 35.0 ps to the falling delay (a's slow edge is its rise, from the input
   inverter's pull-up and the NAND inputs' high threshold); on node r1 alone the reverse
   (34.3 / 17.7 ps, through R_1's series pull-down). Fix: the bank is split between a and r1.
4. **Code 7 never loaded from the measurement code.** The latch window `ld & in & out` vanishes
   when the segment's delay is near half a period (here 170 ps against 125 ps): the window gate
   gave a 0.49 V runt and no code loaded, so the segment stayed at the measurement code. The same
   happens at some corner and frequency whatever the measurement code's delay. Fix: the window
   is `ld & (in & out | c7)`, where stored bit 7 is one only at the measurement code: there the
   latches follow the bus for all of `ld`, so the first code after a measurement loads whatever
   the delay (outputs are gated during acquisition), and near lock the in & out window rules.
5. **Fine code non-monotonic at 15 -> 16 and 31 -> 32.** Binary transmission-gate switches with
   binary capacitors: the switches' own diffusion outweighed the 0.025 fF unit capacitors and
   bit 4 added less than bits 0 to 3. Identical one-fin switch units (m = weight) were still
   non-monotonic in the segment, though monotonic in a bench with ideal gate drive; sizing the
   gate drivers per fin did not cure it. Fix: MOS-capacitor units (gate on the timed node,
   source and drain on a driven control line), no series switch and no floating node: monotonic
   (code 15 -> 16: +0.43 ps rise, +0.26 ps fall at tt).
6. **The shortest delay was 52.7 ps at tt (72 ps at ss, row limit 56.8 ps).** A cleared
   MOS-capacitor unit still loads its node with its two overlap capacitances: 126 one-fin units
   added 26 ps, independent of gate length and threshold flavour (measured with lvt, slvt and
   30 nm gates: the cleared delay did not move, the range grew). Fix: 32 units of 80-95 nm gate
   (bit 0 a single 48 nm unit) carry 63 weights, so the overlap load halves while the range
   stays: shortest delay 32.3 ps at tt, fine range 22.5 / 24.2 ps (rise / fall) against a
   coarse step of 16.0 ps.
7. **Falling edge non-monotonic again (15 -> 16: -0.22 ps) when the NMOS units' control came
   straight from the latch's one-fin inverter.** Fix: both control lines come from inverters
   with one fin for each unit fin they drive.

8. **Latch path 86 ps at tt and 114 ps at ss against 46.8 ps (review R2), `benches/seg_latch.sp`.**
   At 4.4 GHz the f5 latch never loaded at tt (its storage node crossed mid-supply at +44 ps and
   the keeper restored it when the window shut), so C2/f32 landed as C2/f0; at ss the window
   gate gave a 0.45 V runt and nothing loaded. In the first closed-loop runs (60 ns, override
   three steps off the segment bench's lock point) the decisions then never turned: the line
   held codes other than the bus's. Causes: a two-fin window gate and one inverter driving all
   fourteen transmission gates (enable 29 ps after the output at tt), one-fin latch inverters
   loaded by the fine-line drivers, one-fin prefix gates. Fix: three-fin window gate and two
   four-fin inverters, latch inverters sized for what they drive (the NMOS fine units hang on
   them directly), two-fin prefix gates, 80 nm keepers. After the fix (4.4 GHz, C1/f31 -> C2/f32):
   every node lands, the last one (element 2's pass input) 61.5 ps after the output's rise at
   tt and 128 ps at ss, where the old code's window is only 36 ps. The 46.8 ps budget is still
   missed; the element-2 input has until the input's next edge reaches it (about T/4 plus two
   gate delays after the window opens, about 69 ps at 4.4 GHz, tt), which the code-step bench
   (not built) must show on edges.
9. **First segment and slave 3.5 ps faster than segments 2 to 4 in place (review R1),
   `benches/core_segs.sp`.** ck_m and ck_s rose in 3.7 ps (20-80 %), a segment output in 11.5 to
   13.6 ps, so the first segment and the slave, driven by replica clocks, were faster: a
   systematic quarter error of about -2.6 ps (budget 0.5 ps). Fix, in part: each timed replica
   clock carries a whole segment output's load (one more segment input's worth, `lq_segin`).
   Rerun: 66.39, 68.50, 68.51, 67.89 ps (master), 65.80 ps (slave), spread 2.71 ps, still over
   the budget; the replica stage's input edge is still sharper than a segment's. In the closed
   loop the out90 buffer's slower input edge partly cancels it (mean quarter error -0.3 to
   -0.6 ps, no mismatch). Open.
10. **Segment bench timed the wrong edge at ss, 4 GHz.** `seg_tune.sp` pairs an output edge with
    the input edge 4.2 periods in; a delay over about 0.88 T is paired with the previous input
    edge (d(7,63) printed -27.9 ps). Fix: the sweep runs ss at 3 GHz and rejects any delay
    outside (0, T).

Open (measured, not yet fixed), `benches/seg_sweep.py`: at ss the fine bank moves the falling
edge more than the rising (fine range 30.2 against 26.1 ps at C3), a 5.3 ps duty error at f63
against 1.7 ps at tt; fine range over the coarse step is 1.29 at ss and 1.82 at ff, outside the
design band 1.3 to 1.6 (the row's bar is 1.0).

## Peripheral blocks (benches/bench_*.sp)

11. **Phase detector offset -8.5 ps.** The sampler's master closed on ckb and cki; the clock
    reached the master's gates a gate delay before d was captured. Fix: a third clock inverter on
    the master's n side and master feedback sizing; flip point within +-1.2 ps at every corner.
12. **Phase detector hysteresis 3.3 ps (tt), 4.75 ps (ss).** The slave opened while the master
    still decided and its node shared charge with the master's loop. Fix: a buffer between
    master and slave, slave opening on the later phases; 0.36 to 0.64 ps left.
13. **Operating point of static latches failed at ff, -40 C.** Ill-conditioned through off gates
    at cold. Fix: `.option rshunt=1e12` in the benches, `uic` for the divider.
14. **Output buffer's enable latch stalled near mid-supply for 80 ps at ss.** The second latch
    read the first latch's storage node and its feedback fought it. Fix: the second latch reads a
    driven buffer; the first latch's loop devices are slvt (time constant about 5 ps at ss
    instead of 20 ps).
15. **Divider bench tested only 4 of the 8 illegal starts.** Only the slaves were set and they
    took the masters' values at t = 0. Fix: masters and slaves set to the same state; a planted
    plain ring in a copy then showed 8 of 8 bad starts.
16. **Bench measurements.** A count as mean x (n-1) gave 1.9999 (fixed with rounding); ngspice's
    `let` takes `>` as a redirection (use `gt`); a refdet stimulus put the returning edge a period
    early and its self-check used the same wrong time (fixed by measuring the edges on ck).
17. **Trims.** refdet set time 1.3 to 6.05 ns with 4 fF (now 3.2 fF); input buffer duty 50.24 to
    50.35 % with equal fins (one more p fin in stage 3: 50.04 to 50.06 %); output buffer rise
    19.5 ps at ss (final stage 32p/24n fins).

## Closed loop (python3 -m model.bench --loop)

18. **First closed-loop runs never turned their decision.** With the override three steps off
    the segment bench's lock point, tt and ff stepped down and ss up for 36 ns without a single
    flip. Causes: the latch path of entry 8 (the line held other codes than the bus), and the
    in-place line being about 20 ps longer over four segments than four times the segment
    bench's delay (the segments in place drive and are driven by slower edges). Fix: entry 8,
    and the bench now finds the lock point in place: one 5 ns run of the whole core at the
    segment bench's code measures the fourth segment's rise against the detector's clock
    (`core_line_err_ps` 21.4 / 22.3 / 19.7 ps at tt / ss / ff) and moves the fine code by it.
    The detector's own flip point in place then lay 2 to 3 fine steps lower still (the fourth
    segment about 2 to 3 ps early, against +0.2 to +0.8 ps offset in the detector's bench with
    15 ps edges), so the runs started 5 to 6 steps, not 3, from where they settled; all three
    corners then locked (flag at 45.0 / 45.0 / 49.2 ns). A 60 ns run left too few settled
    decisions after the flag at ff; the run is 70 ns.
19. **The core's load dummies were missing under signoff.** signoff's netlist of the listed cells
    holds each cell and what it instantiates, so dummies defined beside a cell but used only by
    `lq_core` were dropped and the core failed to parse. Fix: they are defined in
    `cells/lq_core.sp`.

## Logic and co-simulation

20. **Wide co-simulation ports garbled.** With the wrapper's input as one 57-bit port, ck_div
   arrived on an output bit. Cause: ngspice's Icarus bridge passes each port as one 32-bit word.
   Fix: each vector is split into ports of at most 32 bits, highest first; ngspice still sees one
   57-pin input and one 34-pin output vector.
21. **Reset test saw every output unknown.** The bench started `rst_n` at 0, so no flop saw a
   reset edge. Fix: `rst_n` starts unknown, then goes low.
22. **A bench hung under a planted slip.** An unbounded wait for a quiet cycle. Fix: every wait is
    bounded by a count and fails when exhausted.

## Code steps (cells/lq_seg.sp, benches/seg_latch.sp, benches/codestep.py)

23. **A coarse increase chopped `out` (review L1).** `seg_latch.sp` at tt, 4.4 GHz: `out` high
    for 93.8 ps through C1 f63 -> C2 f20 and 95.9 ps through C1 f31 -> C2 f32. Cause: element
    j's turn input fell one inverter before its pass input rose, so for a moment the element
    neither turned nor passed. Fix: elements 2, 4 and 6, which see the input high inside the
    window and so switch while live, take their controls from a make-before-break cell
    (`lqs_mbb`: pass = p | p_late, turn = !(p & p_late), two rvt delay inverters). On an
    increase the turn falls three gates after the pass rises; on a decrease the turn rises one
    gate before the pass falls. The odd elements are idle inside the window and keep the plain
    decode. Now at least 111.6 ps at tt through every case of `seg_latch.sp`.
24. **Latch path 128 ps at ss (review L2).** The window gate and two inverters opened `en` 29 ps
    after the output's rise; the one-fin rvt latch gate then closed while the coarse bit's
    storage node was still moving, and the keeper needed about 60 ps to finish it. Fix: an slvt
    window gate that drives the latches' p-side gates directly, one six-fin slvt inverter for
    `en`, slvt latches and decode. The path to the nodes that the next edge sees is now 30.6 ps
    at tt and 38.5 ps at ss (C1 f31 -> C2 f32); `en` opens 16 ps after the output's rise at tt
    (21 ps at ss).
25. **Segment 6 ps slow at C5 and C6 after the fast latches (tt, 4 GHz).** `seg_sweep.py` gave
    coarse steps from 8.6 to 21.9 ps. Cause: after the preset, the fast latch of bit 7 closed the
    c7 window before the fine latches had loaded the first code, so fine bits stayed at the
    preset, and at those codes the delay is near T/2, so no in & out window follows to correct
    them. Fix: the c7 term passes two slow rvt inverters.
26. **Rise and fall delays drifted apart across corners (review L8).** The PMOS units on r1 gain
    about 15 % on the NMOS units on a from ff to ss, and r1's rise is itself corner-sensitive.
    Fix: R_1 with three p fins, an output stage of 4 p / 2 n fins and 118 nm r1 units. Worst
    difference at C0 to C3: 1.71 / 1.83 / 3.05 ps (tt / ss / ff), against 5.1 ps at ss before;
    the 2 ps budget is still missed at ff. Moving the fall half of the bank to NMOS units on
    `out` met 1.96 ps at every corner but slowed the output edges to 20 ps, which `lq_obuf`
    turned into 47.9 % duty on out90 at tt, so it was dropped.
27. **out0 duty 49.3 % in the core.** Cause: the output buffer's NAND and output stages. Fix:
    8 p fins in the NAND and 23 n fins in the output stage; `benches/outpath_duty.sp` now gives
    a worst error of 0.12 / 0.30 / 0.49 % (tt / ss / ff, 4.4 GHz).
28. **Two instances of one name inside lq_seg.** The fine latches and the new control cells both
    used XM2 and XM4, and ngspice accepted the netlist silently. Fix: the new cells are XB*.
29. **Device count took blank lines for devices.** `tools/devcount.py` tested `line[:1] in "Nn"`,
    which is true for an empty line. Fix: it tests the line's first letter.
30. **Hand-over chopped at ss, 4.4 GHz, at codes where no lock lies.** `seg_latch.sp` at ss (and
    at the crossing ss_passives_low): through C1 f63 -> C2 f20 `out` stays high for 95.6 ps; the
    fine lines on node a settle 3.6 ps after the edge reaches them in a 21.4 ps window, and
    C2 f20 -> C1 f63 lands its fine bits one period late (low time 89.2 ps). The segment there is
    80 to 100 ps long against a half period of 113.6 ps, so the window is short. At ss the loop
    locks at 4.4 GHz near C0 f27 and cannot hold C1 or C2 with `oe` high; at 3.6 GHz, where C1
    and C2 lie near lock at ss, all four cases are clean (windows 38 to 61 ps). Open: see the
    code-step bench's figures in the datasheet.

## Loop bench in two runs (python3 -m model.bench --loop)

31. **The whole transistor loop took 50 to 55 minutes a corner (review L7).** On a 2-core machine
    CI would have run past its 120 minutes. Fix: the specification's two runs. A settling run has
    behavioural segments and divider (`model/behavioural/`), every other block on transistors,
    from 6 fine steps off through lock and hold; a run of the whole transistor core starts at the
    detector's flip and takes a frequency step. The whole loop stays `make loop-full`.
32. **The settling run stuck between codes.** The behavioural line kept the measurement code's
    output for 1.6 ns after the first load, and its first decision went the wrong way. Cause: the
    behavioural latch stored c7, which closes the measurement code's wide window, before the held
    code had reached the bus. Fix: c7 follows only once the held code has converged.
33. **A paused ngspice run never resumed.** The transistor run waits at 9 ns for the override
    word, which is known only once the flip is found. `source` of a command file at a `stop`
    replaced the circuit, and `stop when time > t` fired again after `resume`. Fix: ngspice in
    pipe mode, with `delete all` before `resume`.
34. **The timing estimate missed the flip at ff.** The segment under rework gave an in-place slope
    of 2.4 ps a step against 1.69 ps from the bench, so a bench-slope extrapolation over 36 steps
    put every tried code on one side. Fix: the held run measures two codes 24 steps apart, and
    retries re-centre on the measured zero.
35. **The detector flips below the timing zero in place.** It flips at m4 - ck_pd of -2.4 (tt),
    -3.0 (ss) and -2.9 ps (ff), one to two codes below the timing's zero (its bench offset is
    +0.2 to +0.8 ps with 15 ps edges). Fix: the lock point is taken from `bb_q` itself, the first
    window being the estimate and three codes below.
36. **A register write during reset was lost.** A write while the hclk reset synchroniser is
    still low does nothing. Fix: the benches write at the third hclk rise (10.41 ns); the loop
    then tracks 17 ns after reset, not about 10 ns (listed as `budget-override-release`).
37. **The settling run dithered over three codes and never set the lock flag (tt, frozen cells).**
    The behavioural line's delays came from the segment bench shifted by a guess, and its m4 -
    ck_pd at the flip came out 2.3 ps later than the transistor line's (0.9 ps on the earlier
    cells, where it locked). A code then sat inside the detector's hysteresis, so the decision
    there depended on the previous one (f22, f23, f24, f23, ...), and the lock qualifier, which
    needs alternations at step 1, never fired. Fix: the behavioural line is held at the two flip
    codes (6 ns, about 1 CPU-minute) and shifted until its mean error there equals the
    transistor line's: the miss went from 0.77 to -0.08 ps at tt, and the settling run locked at
    48.98 ns.
38. **A behavioural held run stopped at 64 ps (ss).** "Timestep too small" at a 2.5 ps maximum
    step, from the clipped B-source expressions at start-up; the same deck ran through at 2 ps.
    Fix: a behavioural run that stalls so is repeated once at a 2 ps step; any other failure
    stands.
39. **The co-simulation smoke test expected C1 f22 after a count of 9.** The known answer dated
    from a decode of n/4 - 1; with the logic's reset constants (GAIN 21, K0 154, K 44) the same
    count gives C0 f34, which the logic loads. Fix: the known answer follows the constants.

## Code-step bench (benches/codestep.py)

40. **A 44 ps pulse on out90 at 0.03 ns.** The run starts from all-zero nodes, and the output
    buffer's enable latches are not reset. Fix: pulses count from the first code change on, and
    earlier ones are counted apart (`start_pulses`).
41. **The bench read each row of the sequence one ck_div rise late.** ck_div rises for a moment
    at the all-zero start. Fix: rises before the reset's release are ignored.
42. **The first cut chopped out90 in this bench** to 89.6 / 83.5 / 81.7 ps (tt / ss / ff)
    through coarse increases (entry 23); the revised segment gives 107.4 / 105.9 / 106.8 ps.
    With every change on the divider's own ld the chop at tt was 89.6 ps, against 93.8 ps with
    ld held high in `seg_latch.sp`.

## CI

43. **CI over its CPU budget.** `.ci/run` on a clean clone of commit 3223758 took 219.8
    CPU-minutes (41 minutes on 8 cores) against the limit of 200. Cause: evaluating the BSIM-CMG
    devices is 92 % of a core run's time (ngspice `rusage`: 4.1 Newton iterations a time point at
    the 2.5 ps step), so CPU follows simulated ns times devices. Besides the transistor run (44 ns
    of the 1962-device core), the lock point took two whole-core runs (held codes, 6 ns; stepped
    codes, 9.3 ns) and 10 to 13 segment runs of six periods each, and the model bench 16 more.
    Fix (commit a50a358; by hand at tt the loop bench went from 46.1 to 35.0 CPU-minutes and the
    model bench to 2.8):
    - the stepped codes are the transistor run's first 9 ns, which before the override write
      can land (10.4 ns) did nothing of use: bench sources drive the bus through a digital mux
      in front of the bus drivers, the run pauses after the last decision, the bench finds the
      flip, holds the bus at its lower code and writes that code; the logic loads it and takes
      the bus 1 ns later. At tt the four codes gave the same decisions and errors within
      0.01 ps as the stepped run of their own;
    - the segment search interpolates between the codes either side of T/4 (4 to 8 runs);
    - `seg_tune.sp` times the second period and runs three (the third and the fifth gave the
      same delays within 0.002 ps, ss at 3 GHz and ff at 4 GHz, fast and slow codes);
    - KLU in every deck: the same waveforms within 2 fs, 7 % less CPU on the core;
    - the settling run stops 3 ns sooner (8 reads after the flag and 1 ns to spare).
    Tried and dropped: a frequency step 3 ck_div rises after the load (8 ns less): oe rises with
    the lock flag 6 rises after the load, so no quarter error could be read before the step. A
    mux of B-sources on the bus: with KLU that run stopped at 26 ps ("timestep too small") and
    ran through without KLU, so the mux went to XSPICE gates on the digital side. Not made: the
    override's codes sampled without synchronisers at the go pulse (one ck_div cycle, 2 ns a
    run, sooner), since the architecture has two-flop synchronisers on every crossing.
    Result: `.ci/run` on a clean clone of commit a50a358 took 161.6 CPU-minutes and 31.6 minutes
    on 8 cores (loop 32.8 / 32.3 / 35.0 a corner), with the same figures as before.

## Model, decode constants and the TDC (model/, rtl/lq_tdc_decode.sv, cells/lq_div8.sp)

44. **The TDC's sampling gate reopened after its close.** Seen in the model bench's fit step (the
    core run at the measurement code, `model/fit.py`): p = ck & strobe & en rose again for about
    30 ps at the ck rise after the marked fall, and 7 / 14 / 5 word bits (tt / ss / ff) changed
    after the close. Cause: the strobe was decoded from the divider's masters, which change on
    ck rises, so it fell together with the ck rise that follows the marked fall and the gate
    caught the overlap. Fix: the strobe is decoded from the slaves (state 0111, from the first
    to the second ck fall after ck_div rises); the gate opens in the one ck-high phase between
    them, closes at the marked fall and the strobe falls a slave delay later while ck is low.
    `benches/bench_div8.sp` now loads the strobe with the TDC's own gate (`lqt_gate`) and prints
    p_pulses 1 and p_reopen at most 0.0008 of the supply at tt, ss and ff, 4.4 and 3.6 GHz
    (`make bench-div8` at each corner, this revision), with divide ratio 8, one strobe fall a
    cycle at index 2 and no bad starts as before.
45. **No one sampling instant fits the TDC's word.** After the fix above the fit step failed
    ("the best match lies at the end of the search span"): the samplers' apertures differ
    between taps that rise and taps that fall, by about 37 ps at tt (the word's low-to-high
    pairs are shown by the taps from 14 to 28 ps after the marked ck_pad fall, its high-to-low
    pairs from -24 to -8 ps), so every instant misses 3 or more of the 32 bits. Fix: the close
    instant is fitted on the word's low-to-high pairs only, the front that ends the first low
    run, which is all the logic reads; `tdc_close_ps` 21.1 / 2.4 / 4.6 ps (tt / ss / ff, model
    bench's fit step, this revision). At ss the pairs lie at segment boundaries, whose gap
    leaves an 89 ps span of instants that fit, so the ss figure is loose by that much.
46. **A count of 2T through a gap in the taps.** In the model's calibration-failure runs (inputs
    no code serves, 5.4 to 10 GHz) the logic locked the line to two periods: above about 7 GHz
    at tt and 5.9 GHz at ss the high run after T falls into a segment boundary's gap (one tap
    or none), the bubble filter joins the first two low runs and the count reads 2T. Fix
    (`rtl/lq_tdc_decode.sv`): a count whose low run ends more than 2.5 times as far out as it
    starts is invalid; one period at a duty of 40 to 60 % stays below 2.5. The runs now set
    cal_fail with oe low at every corner (`calfail_ok` 1).
47. **An override at C5 locked at 2T.** The logic bench's override inside the window, written at
    C5 with CFIT_MAX 6, tracked to the two-period code at tt, 4.0 GHz (C5 f22 is 2T there).
    Cause: the fitted one-period range was the line's, not the band's. Fix: CFIT_MIN..CFIT_MAX
    = 0..3, the one-period codes of the band over the corners (ff at 3.6 GHz needs C3 f42). Left
    open: at ss the two-period codes start at C2 f45 (4.4 GHz), inside that range, so an
    override there can still settle at 2T; the override is a test entry and is trusted (the
    datasheet says so); acquisition from reset never uses it.
48. **First codes beyond SEARCH's reach at ff.** With K0 and the tap pitch fitted on the tt
    segment bench and a SEARCH of 8, 4, 2, 1 (reach 15), the TDC's first code lay 20 to 21 fine
    steps from lock at ff, 4 GHz, and an earlier model run of the RTL with a line fitted to those
    codes locked in 62 ns there (limit 60). Cause: the taps
    jump 3.5 to 4 coarse steps at each segment boundary (59 ps at tt, 48 ps at ff), which a
    count times a pitch ignores, and K0 was fitted off the line in place. Fix: the count is
    decoded through a table of tap positions at the measurement code (`tools/tap_table.py`
    from the typical fit, the generated block of `rtl/lq_logic.sv`), K0 is fitted on the line
    in place, and SEARCH starts at 16 (16, 8, 4, 2, 1 reaches 31). Model bench: lock in 52.0 /
    47.0 / 42.8 ns at 3.6 / 4.0 / 4.4 GHz at every corner.
49. **The model's step response ran 24.6 % fast at ff.** Loop bench by hand at this revision:
    `step_err_pct` 6.2 / 8.4 / 24.6 % (tt / ss / ff, limit 20), all from the slew over the first
    three corrections (the delay to the first correction agreed within 0.7 %). Cause: the
    model's fine slope was scaled to the line's slope in place fitted over the four stepped codes
    round the flip, whose steps spread with the fine bank's own unevenness (1.82, 2.04 and
    1.74 ps a step at ff, C2 f26 to f29), so the scale was 1.34 where the corrections after the
    step (f27 to f31) moved the line by about 1.1 times the table's slope. Fix: the scale is
    set by the held run's mean slope in place over 24 fine steps, which the model's linear
    segment can follow; the same runs analysed again give 0.98 / 2.61 / 4.93 %. The CI run
    below is the first whole run with it.

## CI cost on the machine of commit 6f90186

50. **CI over its CPU budget on this machine.** `.ci/run` on a clean clone of commit 6f90186
    took 282.7 CPU-minutes (limit 200) and 63.2 minutes on 8 cores. Cause: the same benches
    cost 1.6 times the CPU-minutes on this machine (Intel Xeon at 2.0 GHz): the code-step bench
    of commit a50a358, run here by hand at tt, took 13.2 CPU-minutes against 8.3 in that
    commit's CI, where the whole CI took 161.6; on top, the model bench's fit and the fine
    bank's fault, which reruns it at every corner, add 35. Not fixed in this revision; it
    stands in `signoff/pending` (`budget-ci-cpu`) with the cuts measured so far in
    `doc/devices.md`: the wait for the override's release in both loop runs (about 9
    CPU-minutes a corner), the lock point's held run (about 5 a corner), and the code-step
    bench, which its fault reruns.
51. **CPU time grows with the runs beside it.** The same 4.5 ns deck of the output path took
    21.8 s of CPU with two ngspice runs on the 8-core machine, 24.0 s (mean) with four and
    30.2 s with eight. CI ran every bench of the three corners at once, up to about twenty
    ngspice runs on 8 cores, so part of its 282.7 CPU-minutes was contention: the code-step
    bench at tt took 13.3 CPU-minutes there and 8.95 by hand with two or three runs beside it.
    Fix: every ngspice run takes one of the machine's slots, a third of its cores and at least
    two (`benches/slots.py`, lock files shared by every bench, corner and fault copy); the
    transistor run frees its slot while it waits for the lock point. The bench time-outs in
    `signoff/lerka_quad.toml` allow for the waits.
52. **The code-step bench simulated changes that could no longer land.** At 4.4 GHz the
    hand-overs above C3 (tt) and above C1 (ss) never land, and the stored code then stays put
    for the rest of the run (20 of the hand-over run's 40 ns at tt). The latch window depends
    only on ld, the slave's input and its output, which repeat every ck_div cycle at a fixed
    stored code. Fix: each sequence runs in ngspice's pipe mode and pauses after every row's
    load phase; it ends once two changes have failed to land on an unmoved stored code with
    every bit at a rail, and the rows after are listed as not simulated. By hand (beside other
    runs): tt 10.3 to 8.7 CPU-minutes, 8 rows not simulated; ss 11.1 to 6.8, 14 rows; the least
    pulse unchanged (107.38 / 105.87 ps). A pause restarts the time step, which moved two pulse
    widths at tt by 0.03 ps. Every row lands under the fault `latch_window_no_out` and at ff,
    so those runs cost as before (fault at tt: 97.05 ps, every row simulated).
53. **The settling run simulated loads on ideal sources.** Its core kept the slave's tap dummy
    and the replica loads on m1 to m4 and s1, which the behavioural segments drive as ideal
    sources (42 devices of 404). Fix: `settle_core()` leaves out a load dummy whose every net a
    behavioural part drives. The calibration's held run at ss gave the same m4 - ck_pd with and
    without them (-2.390 and -0.595 ps at the two flip codes). Tried and dropped: one
    calibration run instead of two. At ss its shift differed from two runs' by 0.03 ps a
    segment and the settling run then dithered over C0 f27 and f28 instead of f26 and f27: the
    detector in the behavioural deck flips near 0 ps of m4 - ck_pd, not at the transistor
    line's -3.0 ps, so the settled codes at ss lie one to two above the transistor line's flip
    (C0 f25, f26) and a tenth of a picosecond moves them by one.
54. **The override's release tried one ck_div cycle sooner.** The codes were taken straight
    from the register at the load and go passed two flops (the load 15 ns after reset, both loop
    runs 2 ns shorter, about 1.3 CPU-minutes a corner). The loop bench at tt locked as before
    (quarter error 0.80 ps, `step_err_pct` 0.70 %). Reverted: the architecture puts two-flop
    synchronisers on every crossing, and the override's codes would have crossed without them.
55. **The settling run's calibration found no initial time point at ff.** In `.ci/run` on a
    clean clone of commit f386d52 the loop bench failed at ff: the behavioural core held at the
    flip codes (C2 f26, f27) stopped at its first time point ("timestep too small; initial
    timepoint: trouble with node ck_pad") at 2.5 ps and again at 2 ps. The same deck failed at
    1.5 ps, with the gear method, without KLU, with a shunt conductance, with an iteration limit
    of 100, without `uic` (no operating point either: the edge ramps charge for ever while an
    input is high) and with the load dummies of entry 53 put back; it ran at 25 C and with the
    ss corner's header, and at -40 C with the supply ramped over 20 ps (not over 50 ps). The
    same step passed at ff in the CI of commit 6f90186 on another machine with the same codes
    and shift, so the start is marginal and the floating point of the machine decides it.
    Fix: `run_behavioural` repeats a run that finds no initial time point at 2 ps once more
    with the supply ramped over its first 20 ps, which lies a nanosecond before anything is
    measured. The start of the behavioural deck stays fragile; a start that does not depend on
    the machine would need the B-sources' initial state set, not tried here.
56. **CI over its CPU budget on two cores too.** `.ci/run` on a clean clone of commit 2bb1a7a,
    confined to two of the machine's cores (`taskset -c 0,1`), passed (exit 0, SIGNOFF OPEN,
    every figure as before) in 107.9 minutes at 211.6 CPU-minutes, against the limit of 200.
    The same benches had cost 243.0 CPU-minutes on all eight cores: the loop bench at tt took
    35.5 CPU-minutes on two cores and 51.9 on eight with three ngspice runs and the model
    benches beside it, the model bench 3.4 against 5.7. Cause of the gap: the machine's virtual
    cores share the processor's caches and memory, so every busy core slows the others; the
    8-core figures overstate what a 2-core machine spends. Cause of the overrun that remains:
    the transistor run (46 ns of the 1962-device core, 23 to 32 CPU-minutes a corner, 87 in
    all) and the fault reruns (51.8, the code-step fault 36.1 of it). Measured against the
    cuts left: ending the transistor run once the third correction after the step has landed
    and a whole ck_div cycle has followed saves 1.8 of its 46.3 ns (the third correction lands
    10.2 ns after the step at every corner); a settling run started 4 steps off instead of 6
    saves about 8 ns of a 74 ns behavioural run of 362 devices (about 5 s of CPU a ns, estimated
    from the devices and steps). Neither closes the
    gap, so neither was made. Not fixed; `budget-ci-cpu` stays in `signoff/pending` with this
    run's figures.
57. **The supply-ripple bench's first cut over its CPU budget.** At tt it took 3.89 CPU-minutes
    against 3 a corner. Cause: 20 ns of ripple at a 2.5 ps step are about 8,000 time points of
    the 426-device output path by themselves (3.6 Newton iterations and 12 to 18 ms a time point
    here), and the first cut simulated 15,600 in all with the code-step bench's sweep of ten
    codes, a 2 ns start before the ripple and four periods in each static run. Fix: the sweep
    covers C0 to C3 only, and the bench fails if a quarter period at 3.6 GHz lies outside the
    swept delays (C3 f63 is 84.1 ps at ff, where the lock code is C3 f20); ld falls at 0.3 ns and
    the ripple starts at 0.6 ns, because the path settles within one period after ld falls (at
    tt out90 read 130.011 ps from the first whole period after ld fell, to 0.0002 ps); each
    static run times two periods and fails unless their delays agree within 0.05 ps. The bench
    now simulates 12,700 time points: 2.68 and 2.74 CPU-minutes at ss and ff, and 3.50 at tt
    (3.72 under `signoff sim`) with a whole-core run beside it on the machine, so tt stays over
    the budget while the machine is shared.
58. **The power bench's ammeters stopped the core 141 ps into the run.** Each of the core's 24
    instances draws from its own 0 V source, so that the power comes by block. At ngspice's
    default `abstol` of 1 pA the run at tt ended with "timestep too small ... trouble with node
    vam_xl11#branch": a load dummy draws microamperes, and Newton's test on its branch current
    asked for picoamperes. Fix: `abstol=1e-9` in the power deck alone, with which the first
    0.6 ns ran. The ammeters still cost time: 0.6 ns of the core took 130 CPU-seconds with the
    24 ammeters, 89 s with one ammeter a block type (10) and 19 s with none, so the bench
    spends about 215 CPU-seconds a simulated ns against the core's usual 32 to 42.
59. **The power bench's window ran past the end of its run.** The first cut stopped at 5.4 ns
    for two ck_div cycles from a first rise near 1.3 ns. With `uic` the divider's output starts
    high until about 1 ns, so the latches load the held code only in the ld phase after that
    fall, and the first rise with every segment holding it came at 2.015 ns. Fix: one whole
    cycle from a first rise before 2.3 ns, and the run stops at 4.4 ns.
60. **The power bench at 16 CPU-minutes.** With the 24 ammeters the core cost about 215
    CPU-seconds a simulated ns (entry 58), and the bench 16.4 CPU-minutes at tt, far over the
    5 or so that a bench at one corner should take. Fix: the signoff bench runs the core on one
    supply and reports its total; the power by block is `make power-blocks` (`--blocks`),
    outside CI. The two agree: 0.2022 mW on one supply, 0.2021 mW from the ammeters' sum, and
    the bench took 4.05 CPU-minutes at tt.


## Transistor run started in lock (python3 -m model.bench --loop)

61. **A pulse on ref_lost dropped the preset lock.** The loop bench's wrapper
    (`model/lq_cosim_track.sv`) presets the logic in TRACK, locked, with `oe` high. From the
    `uic` start the reference detector's output pulsed for about 0.3 to 3.6 ps, which set the
    blanking flag, and lock fell at the first ck_div rise. Fix: the wrapper passes `ref_lost`
    to the logic only once the deck's `rst_n` is high.
62. **$fatal in the co-simulated logic did not stop ngspice.** A wrapper that could not read its
    start code called `$fatal`, yet ngspice ran on with the logic's outputs at zero and exit code
    0. Fix: the bench requires the wrapper's preset line exactly once in the log and fails on any
    `FATAL` line.
63. **The transistor run stopped before its last whole cycle.** The first plan ended the run at
    26.04 ns, counting 2 ns cycles after the frequency step, but after the step the ck_div cycle
    is 8 periods of the new input (2.1 ns), so the third correction came at 23.49 ns and the
    agreement had no whole cycle after it. Fix: the plan spaces the cycles after the step by 8
    new periods and adds one period. The runs take 26.8 to 27.0 ns.
64. **The model divider ran one period late.** In the agreement the model, preset in lock in
    the same way (`closure.track_preset`), had its first ck_div rise one ck period after the
    transistor core's (1.235 against 0.989 ns at tt). Fix: the model's times are shifted by the
    difference of the first rises, and the model runs 2 ns longer, because its last detector
    errors lie up to two periods before its end.
65. **The settling run at ff dithered over three codes.** Calibrated from the held transistor
    run alone (no stepped whole-core run), the behavioural line put C2 f28 on the in-place
    detector's flip (-1.62 ps): the detector read "up" after f27 and "down" after f29, the code
    wandered over f27 to f29 and the lock flag never rose. Placing the codes from the detector
    bench's flip (-1.97 ps) did not help either. Fix: a settling run that does not lock is
    repeated once with the behavioural line half a fine step longer; at ff it then locked on
    C2 f27 / f28. The repeat costs one more settling run (about 5.9 CPU-minutes at ff). It is a
    property of the bench's behavioural line, which sits on a code boundary of the transistor
    detector; the transistor run at ff dithered over two codes (C2 f26 / f27).
66. **Model agreement moved from 1 to 5 % to 6 to 14 %.** With the start in lock, model and
    transistors step through the same codes at the same ck_div rises (tt: C1 f22, f23, f22,
    f23, then f24, f25 after the step; the delay to the first correction agrees within 0.3 %),
    but the detector error's slew over the first three corrections is 0.638 against 0.597 ps/ns
    at tt and 0.653 against 0.562 at ff. The model's fine slope is the held run's mean over 24
    steps (1.72 ps a step at tt), while the dither's own step at the flip is 1.81 ps (5.5 %
    more), and the step now lands in the dither, so its first correction is also a dither move.
    These are the likely causes; they were not separated by runs. The row holds (limit 20 %).
67. **The TDC's first code on transistors lies further from lock than the model's.** The held
    run's first ck_div cycle at the measurement code, with `tdc_en` high, gives words that the
    logic decodes to C0 f53, C0 f17 and C1 f40 at tt, ss and ff (4 GHz): -13, -8 and -30 fine
    steps from the transistor flip, where the model bench gives -4, -10 and -7. At ff, -30
    leaves one step of SEARCH's reach of 31. The cause is not found; the word at ff
    (`f007e03f`, n = 14) reads about two taps shorter than the model's taps predict. The TDC's
    pitch across segment boundaries and its first-code error are the next work on the TDC, and
    the gap stands in `signoff/pending` (`tdc-first-code`).
68. **The logic's clock load on ck_div.** Synthesised to the kit's TT RVT cells
    (`benches/ckdiv_load.tcl`), the logic hangs all 206 flops (DFFASRHQNx1, 0.463 fF each on
    CLK) on ck_div, 95.4 fF with no clock tree. The loop decks load ck_div with the input of one
    kit BUFx24 in front of them, 2.35 fF, the first stage of the clock tree that the flow will
    build, which drives the 95 fF at an effort of 40.6.

## Code steps from the tracker's rules (benches/codestep.py, benches/seg_step.py)

69. **The latch fault was not caught through the tracker's own changes at tt.** With the
    window gate missing its output term, the code-step bench's new changes gave 103.4 ps at tt
    and 99.3 ps at ss; the 97.1 ps at tt of the earlier bench came from changes the tracker
    never makes. The faulty window opens at the input's rise, and the latch path (about 29 ps
    from the enable to element 2's pass input at tt) switches the coarse element after the edge
    has turned there, so the edge sees only part of a coarse step; this reading of the printed
    times was not traced node by node. Fix: the fault is now a command fault, whose own test
    (`benches/seg_step.py`) runs one segment at ss through both C0|C1 hand-overs with the bus
    moving while the rising edge is inside the segment: 110.6 ps clean, 98.5 and 98.1 ps with
    the fault.
70. **`benches/seg_latch.sp` cannot time a C0 to C1 change.** Its `tfw1` measure fails at C0.
    Fix: `benches/seg_step.sp`, which writes only `out` and whether the code landed.
71. **At ss the lock code lies near a loadable C1.** The ss lock position (21.2 fine steps into
    C0) is 1.9 steps below the point where a count could load C1, which would bring the C1|C2
    hand-over, where `seg_latch.sp` chops `out` to 95.6 ps at ss (review M6), into the
    tracker's reach. With the latch fault the ss lock moved to 25.8 and the bench took C1|C2
    (109.2 and 108.5 ps there).

## Supply ripple on the real divider (benches/ripple.py)

72. **`ld` moves the slave's delay once a ck_div cycle.** With the real `lq_div8` on the rippled
    supply, `out90`'s rising edge is about 0.36 ps earlier while `ld` is high (tt: 129.659
    against 130.011 ps while `ld` is low), with no ripple at all, and the quarter moves with it;
    `out0` shows no pattern (0.002 ps). Over the divider's 8 phases the pattern is 0.36 / 0.38 /
    0.26 ps on `out90`'s rise (tt / ss / ff), so the jitter figure rose by 0.21 to 0.34 ps
    (1.957 / 2.350 / 1.481 ps against 1.613 / 2.016 / 1.267). The earlier bench held `ld` low
    and sat in the slow state. The likely cause is the slave's window gate, whose inputs sit on
    the segment's in and out nets; it was not isolated by a run. Not mended: the row holds, with
    0.65 ps of margin at ss.
73. **The divider check failed the first ss run.** `ld` fell 8.004 periods apart against a
    tolerance of 1 ps, because the divider's own delay follows the ripple by about 1 ps. Fix: a
    tolerance of a tenth of a period, which still catches a count slipped by one period.

## Power (benches/power.py)

74. **Only 91 of the logic's pins took activity from the VCD.** Flattening renames the
    synthesised nets, so only the ports matched the RTL's VCD, and OpenSTA estimated the rest:
    82 % of the logic's power sat at its own default activity, which under-counted the flops'
    data activity (0.60e9 toggles a second on D against 3.83e9 in the run). Fix: the
    synthesised netlist itself runs the tracking scenario on the kit's cell Verilog models in
    Icarus, checked against the RTL cycle by cycle, and writes the VCD; every pin is annotated
    and the logic's power rose from 0.165 to 0.221 mW.
75. **A 5 ps time step stops the core.** Tried to cut the power bench's cost, it aborted at
    1.05 ns with "timestep too small" on `ck_pad`; the core keeps 2.5 ps.

## The detector's flip in place (model/fit.py, pd deck)

76. **The fit's detector offset is not the flip in place.** The fit's deck (the detector
    between one segment and two input buffers, `ld` held high) gives -1.18 / -1.08 / -2.20 ps at
    tt / ss / ff, the loop bench's dither -2.49 / -3.11 / -3.06 ps. Run by hand at tt (C1 f21),
    the deck's own flip hardly moved with the real divider running through the sweep (-1.21 ps)
    or with the whole master line ahead of the detector (-1.17 ps). A copy of `lq_core` whose
    `ck_pd` comes from a second input buffer, with its edges stepped by 0.3 ps every ck_div cycle
    at the loop's lower flip code (`benches/pd_inplace.py`, 19 ns, 8.4 to 9.3 CPU-minutes a run
    beside other runs), found two causes. The ss run needed a second, higher set of steps, and
    the committed script's own rerun at tt gave the same figures in 8.45 CPU-minutes. First,
    `ld` moves the whole line: `m4 - ck_pd` is 1.59 ps later while `ld` has
    been low through the line than while it has been high (tt: segments 1 to 3 together 1.18 ps,
    segment 4 0.15 ps, `ck_m` the remaining 0.26 ps), and the logic reads the decision of the
    last ck_pd rise before a ck_div fall, where `ld` has been low throughout. That cycle's error
    lies 0.84 / 1.00 / 0.80 ps above the mean over its ck_div cycle, which is what the loop bench
    averages and what the model's line carries. Second, the detector itself flips later in those
    cycles than with `ld` high: at about -1.08 / -0.8 / -1.6 ps of `m4 - ck_pd` (at ss and ff
    it reads both ways over -1.03 to -0.56 and -1.84 to -1.53 ps). The captured decisions flip
    between mean errors of -1.67 and -1.92 ps (tt), -1.85 and -2.12 ps (ss) and -2.33 and
    -2.44 ps (ff): the flip in place is -1.80 / -1.99 / -2.38 ps within 0.15 ps. The loop bench's
    figure is the mean of its two dither codes' errors, one fine step (1.8 to 2.4 ps) apart, so
    it places the flip only within about 1 ps and agrees with these. The pattern comes from the
    segment's window gate (note 72), a cell property, and is not changed here.
77. **First attempt: the divider after the sweep, one segment's pattern four times over.** The
    deck held the divider in reset (`ld` high) through its sweep, then ran it for 20 periods and
    took four times the captured cycle's excess over the mean. At tt this gave 1.06 ps against
    the line's 0.84, so -2.25 ps against -1.80: the deck's one segment carries `ck_m`'s share
    and the fourth segment's small one, not a middle segment's. Dropped.
78. **Second attempt: the last two segments in the deck.** With the third segment ahead of the
    fourth, the line's excess was taken as the deck's plus twice the third segment's own. The
    first run at tt found no flip: two segments in place run 8 ps longer than the table's, which
    put the sweep above the flip, and the sweep was recentred by 4.0 ps a segment. Then tt gave
    -2.07 ps (flip -1.11, line 0.96 ps) with every model row met, but the fit took 4.50
    CPU-minutes on the busy machine (the detector deck alone 2.07 against 0.76 for the first
    deck under the same load, budget 4 for the whole bench). At ss the detector read both ways
    over -0.82 to -1.32 ps and the fit's single-flip check failed, and the line's excess came out
    1.31 ps against 1.00. At ff the measured errors were not monotonic, because with the 2.5 ps
    step the `ck_pd` and `m4` crossings scatter by about 0.3 ps round the nominal shift, and
    the deck, at the fit's held code C1 f58, flipped at about -2.6 ps against -1.6 ps in place
    at C2 f26. Reverted: the deck stays the detector bench's, and `model-pd-offset-in-place`
    stays pending with these figures.
79. **At ff the fit's held code sets the detector's flip.** The detector's own deck, unchanged,
    run by hand at ff at the fit's held code C1 f58 gives -2.20 ps (after a 0 -1.94, after a 1
    -2.46), at the loop's flip code C2 f26 -1.59 ps (-1.34, -1.85), the flip of the split core's
    `ld`-low cycles there (about -1.6 ps). The two codes give nearly the same delay, but `held_code`
    takes the lowest code that reaches the target, so at ff the deck's segment runs with most of
    its fine bank on, and `m4`'s edge differs. At tt (C1 f21 against C1 f22) the deck gives -1.18
    against -1.08 ps. So the deck at the loop's code, less the line's capture excess (0.84 /
    1.00 / 0.80 ps, not yet measured by the fit), would land within about 0.3 ps of the flip in
    place. Both parts are left for the fit's next revision: the code is chosen in `held_code`,
    which the core deck shares, and the excess needs the whole line over a ck_div cycle.

## Coarse hand-over at ss and the bus drivers (benches/seg_latch.sp, benches/codestep.py)

80. **An even element switched late splits a hand-over between two edges.** `seg_latch.sp` at
    ss, C1 f63 to C2 f20 at 4.4 GHz, with the segment's nodes written out (run by hand on
    the bus-driver commits (b2a1600 to 1737f75), schematic). At that code the segment's delay is 93.5 ps (0.41 T), so
    the window from the output's rise to the input's fall lasts only 20.8 ps. Timed from the
    output's rise, `enb` falls at 13.4 ps, `en` rises at 20.5 ps, `cq1` at 22.5 ps, `s2` falls
    at 31.6 ps and element 2's pass input rises at 37.6 ps. The input's fall reaches `fw1` at
    42.7 ps, only 5 ps later. The new path behind element 2 (`fw2` down, `tn3` up, `r3` down)
    needs about 25 ps with `fw1` high to reach the input-high state, so `fw2` only dips and `r3`
    stays high. The turn input is still on (it falls at 70.3 ps, make-before-break), so the
    falling edge turns at element 2 as under C1. The fine lines had already landed (the r1
    units' `fg5` at 33.8 ps), so the falling edge saw C1 f20, 43 fine steps short, and `out`
    was high for 95.6 ps. The next rising edge saw C2 f20. Element 2 is live in this window
    because its forward input is high while the input is high; the odd elements (1, 3, 5, 7) are
    idle there and switch before the falling edge reaches them. Run at ss over the boundaries
    C0|C1 to C3|C4 at 3.6, 4.0 and 4.4 GHz, an element-2 change was clean with a window of
    44.7 ps and more (pulse within 2.4 ps of the half period less the step), and short by
    6.1 to 19.6 ps with windows of 37.4 ps and less. Element 1 changes were clean at every
    window tried (40.9 ps and more), element 3 changes with windows down to 16 ps. Below about
    10 ps no code landed. So at ss an even element needs a
    window of about 41 ps (its pass 38 ps after the output's rise, 25 ps to settle, less the
    22 ps the falling edge takes to reach it), which at 4.4 GHz holds only for codes of 72 ps
    or less. Not mended (note 81). With the loop closed the tracker walks only codes whose
    delay lies between the old and the new quarter (at most 69.4 ps), where the window is at
    least 44 ps at 4.4 GHz. At ss the quarters 56.8 to 69.4 ps lie in C0 and at the bottom of
    C1 (65.6 ps at f0), so the only hand-over within reach is C0|C1 (element 1), which is clean.
81. **Two attempts at a faster window did not mend the ss hand-over.** First, the window's
    output term taken from r1 through a one-fin slvt inverter, in place of `out` (two devices,
    300 in all): the inverter into the window gate's six fins was slower than the output
    stage, `en` opened 25.9 ps after `out`'s rise against 20.9 ps, and `out` was high for
    98.9 ps. Second, the output term moved to the top of the window gate's n stack, so that the
    stack's lower nodes are discharged before `out` rises: no gain (93.0 ps), and the segment's
    high and low times moved by 2 ps, because the gate's input capacitance on `out` changed.
    The window there (20.8 ps) is shorter than the enable's own delay, so no speed-up of the
    latch path alone can mend it. A mend would have to land the code for the falling edge as a
    whole or not at all, for example with the even elements and the fine lines loading in the
    window after the output's fall when the boundary is even, which the segment's 298 devices
    leave no room for. Both changes were taken out.
82. **A pause of the code-step run stopped before its own time.** With the bus behind kit
    buffers the ss run ended "at 8.731 ns, before its pause at 8.731 ns": the pause time was
    written to ngspice rounded to 0.1 ps, and rounded down it let the run stop a few
    femtoseconds early. Fix: the pause time is rounded up.
83. **The kit's extracted buffers made the loop deck too slow.** The first bus drivers were
    BUFx2 cells from the kit's extracted netlist (`asap7sc7p5t_28_R.sp`, with parasitic networks
    of about 40 nodes a cell, scaled by rmul and cmul). The settling run at tt had taken 14
    CPU-minutes without ending, against 6.3 before, and the code-step sequence 8.9 CPU-minutes,
    against about 3.5. A lone BUFx2 of that netlist also had no operating point (NaN on every
    internal node) and ran only from `uic`. Fix: the drivers come from the kit's schematic
    netlist (`asap7sc7p5t_28_R.cdl`, four transistors), which has an operating point and gives
    11.0 / 11.6 ps (rise / fall) into 1.5 fF at tt, 14.6 / 15.7 ps at ss.
84. **Rebalancing the fine bank cannot hold the rise/fall difference within 2 ps at every
    corner.** Rise minus fall delay at C0 to C3 (`seg_tune.sp`, run by hand on branch
    the bus-driver commits (b2a1600 to 1737f75), schematic): at f0 within 0.3 ps at tt and ff and -0.7 to -1.2 ps at ss; at f63
    +1.3 to +1.7 ps at tt, +2.7 to +3.05 ps at ff and -1.3 to -1.7 ps at ss. The r1 units' range
    over the a units' range is 0.87 at ff, 0.93 at tt and 1.01 at ss, since the PMOS units gain
    on the NMOS ones towards ss. Tried once: r1 units of 124 nm in place of 118 nm gave 2.76 ps
    at ff, C2 f63 (from 3.05) and -2.03 ps at ss, C1 f63 (from -1.69), so a longer r1 unit
    moves ss out as fast as it brings ff in. Solved for one r1 scale at ff, C2 f63 and ss,
    C1 f63, it needs more than 1.052 at ff and less than 1.011 at ss. NMOS units on both edges
    would track, but inside the segment only `out` falls on the input's fall at every code (r2
    is out of the path at C0), and units there would slow the edge into the next segment.
    Taken out; the row stays listed.

## TDC across the segment boundaries (cells/lq_tdc.sp, cells/lq_core.sp, tools/tap_table.py)

85. **The band's period fell into a tap gap at ss.** The taps were two gate stages apart inside
     a segment, but from r2 to the next segment's fw1 the edge passed R1, the output stage, the
     next input stage and F1, with both fine banks at f63 on r1 and a: 3.5 to 4 coarse steps.
     At ss the whole band fell between taps 8 and 9 and the first code was C0 f17 from 3.6 to
     4.4 GHz (review M7). Three segments in a chain at C7 (fall edge, every node, run by hand
     on the TDC commits (1243411 to d2bbc9c)) showed where the gap comes from: at f63 r1 alone took 27.7 ps at ss and
     19.0 ps at ff against 10 to 12 ps for a tapped pair's stage, at f0 every stage of the
     boundary was within 1.4 ps of the stages inside. Fix: the measurement code clears the
     fine bits (the fine latches preset to 0 through one inverter of rst_n in `lq_seg`,
     `lq_track` puts f = 0 on the bus), and each segment's output is a tap. The TDC keeps 32
     samplers: the eight taps and the output of segments 1 to 3 and segment 4's first five,
     since segment 4's last taps lie beyond the longest period at every corner; the unsampled
     taps, the slave's nine nodes and the four timed replica clocks carry off-state copies.
     The pitch on either side of an output tap is now 19.9 and 20.5 ps against 17.4 ps inside
     at tt (1.18 coarse steps at most), 27.2 / 28.3 against 23.5 at ss, 15.4 / 15.3 against 13.2
     at ff (model bench's fit at each corner, commit 2ca340b).
86. **The samplers slowed the edge they measured (cause of note 67).** Each transmission-gate
     sampler hung its node x, an inverter and a keeper on its tap while the gate was open, for
     the half period before the marked fall. The edge that ends the first low run passes its
     last taps in that half period, so they were 20 to 50 % slower for it (at ss pitches of
     33 ps against 22.5 ps), and the word read about 10 % of T short. The fit timed the taps on
     an edge that passed while the gates were shut and fitted the close on the real waveforms,
     so the model read the same word one to two taps longer than the transistors (ff: -7 fine
     steps against -30 at 4 GHz). Because the shift is T/2 times the slowing, about 25 ps at
     every corner, it is a different number of coarse steps at each corner, which one table
     cannot take up. Fix: the sampler is a clocked inverter (the tap drives two one-fin gates,
     open or shut) and an output inverter, six devices as before; while `tdc_en` is low the
     clocked NMOS stays on, so x is pulled low whenever its tap is high and never floats for
     long. The gate grew from 8 to 14 devices (core 1996, limit 2000). With the new samplers
     every edge shows the same pitch, open or shut (tt fit), and the close fitted on the word
     through the real waveforms and through a free line differ by 1.4 / 1.6 / 1.5 ps (tt / ss /
     ff) against 24.0 / 7.6 / 29.6 ps before. The fit now times the taps on the first edge
     whose passage meets no open sampler (at ss the first edge after 0.5 ns crossed the window
     in segment 4) and fits the close on the free taps, as the model uses them.
87. **Gate-loaded taps lengthen the line in place.** The clocked inverter's two gates load a tap
     more than the old gate's off diffusion: the in-place pitch rose from 16.5 to 17.4 ps at tt
     and the line's excess over four bench segments from 18.0 to 25.5 ps (tt; 27.5 ss, 26.1 ff).
     The fit's detector sweep, centred on the bench segment's delay, then missed its flip at tt
     (the deck's segment ran 5.45 ps late, all decisions 0). Fix: the sweep is centred on the
     bench delay plus a guess of the samplers' share (1.5 ps a tapped node in the path at tt,
     scaled by C0 f0), and is run once more, moved by the measured miss, if it still finds no
     flip. C0 has no tapped node but the output in its path, so the change does not move the
     shortest delay. The code-step, ripple and power benches, whose decks carry the new loads
     and the measurement code f0, were not run again after the change.
88. **One K0 cannot serve every corner.** With the taps even, the decode's error over the band
     (tools/tap_table.py on the fits of the three corners) was -3 to +7 fine steps at tt, -11
     to -4 at ss and +11 to +23 at ff with K0 fitted at tt. The line's excess in place is
     about 26 ps at every corner and the close differs by up to 10 ps between corners, so the
     offset the table must take up is a different number of coarse steps at each corner. A
     common scale on the table and K0 (minimax over the band) still left +-11. Fix: an offset
     per count (`XOFF`, signed Q.6, generated beside `TAPPOS` and K0 from `model/fit_tt.json`,
     `model/fit_ss.json` and `model/fit_ff.json` by `make tap-table`). Each count is given by one
     corner's periods only (ss 10 to 12, tt 13 to 16, ff 17 and up), so the band's worst error
     over the three fits drops to -6.5 / +7.8 / +5.8 fine steps (tt / ss / ff), the taps' own
     quantisation of half a pitch.
89. **The settling core stopped with the new samplers.** With the clocked-inverter samplers the
     loop bench's behavioural held run (`settle_held_0.sp`) failed at ff, 34 ps in, with "time
     step too small" on `ck_pad`, also at 2 ps and with the supply ramped. Swapping parts in the
     deck by hand put the cause on the samplers, whose gates sat straight on the behavioural
     segment's ideal tap and output sources. Tried: 10 and 100 ohm between those sources and
     their nodes (100 ohm ran that deck, but settling runs still stopped at 2.5 and 2 ps at ss,
     ff and tt, the ff one 54 ns in), 1 kohm (ran the ff deck's first 0.6 ns, stopped the tt
     held deck at 431 ps), and 1 Gohm from every node (`rshunt=1e9`: ran the tt held deck at
     2 ps, stopped the ff settling run 50 ps in). Fix: the settling core leaves the samplers out,
     as it already left out the other loads whose every net a behavioural part drives; the TDC's
     gate stays on `ck_x`, `strobe` and `tdc_en`, and the word reads all low, so a count before
     the override write sets `cal_fail`, which the override clears. The behavioural segment is
     as before. The bench still repeats a run that stops late at 2 ps once with the shunt.

90. **The code-step sweep ended before its slowest code's output.** After the TDC's samplers
    moved to gate-loaded taps (note 87), the slave at ss, C4 f63, took longer than the sweep's
    last period, and the sweep found no output rise after 4.381 ns. The sweep now runs one period
    past its last code. `signoff sim signoff/lerka_quad.toml codestep --corner ss` then gave
    `min_pulse` 106.90 ps (commit after db1113b, schematic, 4.9 CPU-minutes beside other runs).

91. **The settling run stopped at ff as `tdc_en` rose.** With the bus drivers and the settling
    core's TDC gate together (each run alone before), ngspice's step collapsed at 7.24 ns at ff,
    while the kit buffer raised `tdc_en`, in all three of the bench's repeats (2.5 ps, 2 ps, the
    supply ramp, the shunt). The settling core's gate had lost `lq_tdc`'s wire on its outputs
    (`Cp`, `Cpb`, 4 `cwire` each), so `p` and `pb` carried device capacitance alone. With the
    two capacitors back the same deck ran past the point at 2 ps (31.6 CPU-seconds to 8 ns);
    leaving the gate out ran too, but would drop its load on `ck_x` and `strobe`.

## Mismatch bench (benches/mismatch.py)

92. **`delvtrand` is a threshold shift on the kit's OSDI model.** Before the bench, a DC check
     (`benches/delvtrand_dc.sp`, `python3 -m benches.ngrun benches/delvtrand_dc.sp --corner tt`):
     one nmos_rvt and one pmos_rvt of one fin, L = 20 nm, |Vds| = 0.7 V. With `delvtrand=0.01`
     the drain current equals the current with the gate driven 10 mV harder to within 4 ppm at
     |Vgs| = 0.25, 0.35, 0.45, 0.55 and 0.70 V, for both types (`ratio_n_*`, `ratio_p_*` =
     0.999996 to 1.000000); the current itself rises by a factor 1.42 (nmos) and 1.35 (pmos) at
     0.25 V, about 65 mV a decade, and 1.029 / 1.031 at 0.70 V. So a positive value lowers |Vt|
     by its size for both types; the bench's draws are symmetric, so the sign does not matter.
     The bench draws each device's offset from a SHA-256 of the seed and the device's path in
     `lq_core` (`xm2.xf_4.npa`), a normal quantile of it times `SIGNOFF_SIGVT`, so a device
     draws the same in a block deck and in the whole core, whatever the deck's order. An
     instance with `m = n` stands for n devices in parallel and draws sigma / sqrt(n).
93. **The line in place flips with `ld` low, 1.4 to 1.8 ps longer than with `ld` high.** The
     logic reads the detector's decision of the last ck_pd rise before `ld` rises, so with `ld`
     low. In the core at tt, 4.4 GHz, C1 f9, m4 - ck_pd is -4.16 ps while `ld` is high and
     -2.71 ps while it is low (the masters' window gates take `ld`); over the corners and both
     frequencies the shift is 1.44 to 1.77 ps. The detector's flip in place, bracketed by every
     line edge's error and decision in the core run, is -1.29 ps (4.4 GHz) and -1.79 ps (3.6 GHz)
     at tt. The detector between drivers shaped as in place (the bench's detector deck) flips at
     +0.17 ps at tt, and with a whole segment driving d (as `model/fit.py`'s detector deck) at
     -0.66 ps: so the bench takes the flip from the core and from the detector deck only its
     change under mismatch, which both drivers gave alike (seeds 2, 3, 4 at tt: -0.31, -0.55,
     +0.52 ps with the shaped driver, -0.27, -0.52, +0.69 ps with the segment). The loop bench's
     figure at the flip (-2.49 ps at tt, 4 GHz) and the model's detector bench (-1.18 ps) were
     not traced against these (`model-pd-offset-in-place` in `signoff/pending`).
94. **Output buffers' mismatch failed three rows at ss (mending attempt 1).** ss, before: quarter
     error 5.04 / 5.62 ps (3.6 / 4.4 GHz), duty 48.42 to 53.49 %: `quarter_3g6`, `quarter_4g4` and
     `duty_high` failed. The worst seed (7) took -2.42 / +2.66 ps from the output buffers (out90's
     less out0's) and -1.87 / +1.23 ps from the slave; its out90 duty rose 2.66 %: slave +1.14,
     output buffer +1.30, input buffer +0.21. One device of `lq_obuf` at +10 mV (ss, 4.4 GHz):
     each of the eight timing devices (stages a and b, the gate's b side, the output inverter)
     moved its delay 0.28 to 0.45 ps, the en-side device 0.08, the latches under 0.01 ps; root sum
     0.72 ps on the rise, 0.80 on the fall, 1.18 on the fall less the rise. Under an offset of
     sigvt a device, a 32-fin device varies as much as a one-fin one. Fix: the timing path as
     one-fin devices in parallel (`nfin=1 m=` its fins), each drawing its own offset, so a
     stage's offset averages over its fins; the circuit is the same (delays equal to 1 fs at
     ss). After, the same bench and seeds: 4.01 / 4.47 ps, duty 49.12 to 52.79 %; the buffers'
     spread over the seeds fell from 1.52 to 0.69 ps (3.6 GHz) and 1.38 to 0.72 ps (4.4 GHz). The
     largest term left is the slave (`lq_seg`): seed 8, -3.28 ps of -4.01 at 3.6 GHz.
95. **Input buffer (mending attempt 2).** One device of `lq_inbuf` at +10 mV (ss): a shared
     stage moved ck_o's fall less rise by up to 0.33 ps (root sum 0.78 ps, 0.35 % of a 4.4 GHz
     period), a final stage its replica's skew by 0.20 to 0.29 ps. Fix: the same split. After:
     4.45 / 4.22 ps, duty 49.28 to 52.68 %. The replica skew's spread fell from 0.32 to 0.21 ps
     (3.6 GHz) and 0.38 to 0.22 ps (4.4 GHz); the 3.6 GHz figure rose by 0.45 ps, because seed 8's
     replica skew (+0.70 ps against its slave's -3.28) shrank to +0.42 ps and its slave, on a ck_s
     edge with a smaller offset, moved to -3.41 ps: the split scales every draw by 1/sqrt(m), so
     it shrinks offsets that helped too. Kept for the smaller spread.
96. **The output path's change under mismatch depends on the fine code.** Between block decks
     at C1 f9 and C1 f10 (tt, 4.4 GHz) the slave's change on the rise moved by up to 0.21 ps (seed
     4), between f38 and f39 by up to 0.06 ps; the masters' changes between f9 and f38 by up to
     1.3 ps (seed 6, fourth master): each MOS unit of the fine bank takes its own offset. Fix:
     the line deck runs at each frequency's own code, and the output path is taken at each
     seed's own flip pair (a scan deck of the seed's copies at its two codes a frequency, against
     the nominal scan at the same codes). ss: 4.46 / 4.22 ps became 4.30 / 4.17 ps.
97. **The four masters cannot step a pure code every period at lock.** Their latch windows (in
     and out high) tile the period when the line is one period long, so a bus change lands at
     once in some segment: a per-period scan of the line read the fourth master one code ahead
     or half-loaded (51.9 ps against 55 to 57). The line deck moves its bus inside the first
     master's window behind its first rise (every master then loads behind that rise) and times
     the next rise. The slave alone steps a code in each input low phase, two periods a code:
     with one, the fall right after a code lands differed from the settled fall by up to
     0.34 ps at ss (rises within 0.003 ps). So in the loop the first fall after each dither step
     is that much off; the bench's figures leave that edge out.
98. **A 12-fin dummy gate into a wire stalled ngspice at ff.** The detector deck's load on its
     clock driver's third stage, one 12-fin inverter into 0.15 fF, stopped the run at ff
     ("timestep too small" on ck_pad at 1.59 ns) with or without the detector. Fix: four 3-fin
     gates, like the input buffer's final stages.
99. **The line deck's start-up pulse loaded the next code early at ff.** From the zero start
     every segment's output pulses high for some 200 ps (m4 rose at 19, 87 and 165 ps at ff).
     With the first rise 0.3 of a period in, the bus moved for code B while the fourth master's
     input and output were both high from that pulse, so its latch took B before rise 0 reached
     it: seed 4's fourth master read 12.1 ps fast at C3 f14 (one coarse step) and its 3.6 GHz
     flip moved 10 codes. Fix: the first rise 0.6 of a period in, and every master's stored code
     read as each timed rise enters and leaves it (the slave's in the output path scans too);
     a code other than the slot's fails the run.
100. **Cost, and what was cut.** A first whole bench took 9.9 CPU-minutes at tt (each seed's
     deck held the line and the output path, 1730 devices over 0.88 ns, 22 to 28 CPU-s). Cuts:
     the line (1354 devices, 0.75 ns) and the output path (426 devices) in decks of their own;
     the output path only at each seed's four codes after one nominal scan of them all; the
     core's last code run 3.6 periods into its `ld`-low phase instead of to its end, and the next
     code chosen 2.5 periods in; the detector swept down only, in 0.25 ps steps over 2.5 ps for a
     seed. By hand at commit e484cb0: 8.02 / 7.41 / 8.30 CPU-minutes (tt / ss / ff), the cores
     176 to 201 CPU-s of it. On this 8-core machine, beside other sessions' ngspice runs, the same
     deck's CPU time varied by up to 1.5 times: the ff cores took 106 and 92 s in one run and 153
     and 129 s in another, a line deck 9.5 to 17 s; so the figures are not a 2-core measurement.

101. **The mismatch decks lacked the new sampler loads.** After the TDC moved to a sampler on
    every segment output and an off-state copy on `m4`, the slave output and the four timed
    replica clocks (note 86), the mismatch bench's line and output-path decks still loaded only
    the eight taps of each segment. They now carry the same `lqt_dummy` loads as the core.
    `signoff sim signoff/lerka_quad.toml mismatch` by hand after the change (pinned to two cores
    beside a CI run): tt 2.95 / 3.79 ps, duty 48.20 to 51.02 %; ss 4.20 / 4.84 ps, duty 49.18 to
    52.62 %. The 4.4 GHz figures rose against the bench's first runs (2.81 at tt, 4.18 at ss) with
    the TDC's change, not with this one: the nominal core's quarter error at the flip pair
    without mismatch is now -2.76 ps at tt (C0 f44, falling edge) and +1.92 ps at ss (C0 f14,
    falling edge), against 0.98 and 1.30 before. It is the slave's falling edge, so the
    gate-loaded taps widened the segment's rise/fall difference near the codes held at 4.4 GHz;
    this was not looked into further and stands in `signoff/pending` (`budget-quarter-systematic`).
    The loop bench's `loop_quarter` at tt moved with the same TDC change, from 0.80 to 1.41 ps
    (ss 1.09 to 0.77, ff 1.37 to 0.91); which edge sets the tt figure was not read out, so the
    same cause is likely but not shown.

102. **One seed's line deck at ff kept a fine bit of the preset.** With the fine latches now
    preset to 0, the line deck's bus carried the first code from time 0, so the preset and the
    preset word's open window fought over the latches; at ff, seed 5's first master kept f3
    clear (C2 f32 for C2 f40) as rise 0 passed it, and the bench stopped. The bus now holds the
    measurement code through the preset and moves to the first code at 60 ps, while the wide
    window is still open. `signoff sim signoff/lerka_quad.toml mismatch --corner ff` then gave
    3.41 / 2.75 ps and 48.48 to 50.58 % (by hand, two cores, beside a CI run).

103. **The power bench took the start's own ck_div rise.** With the fine latches preset to 0
    (note 86), the preset word's wide window loads the bus at once, so the segments already held
    the code at the `uic` start's ck_div rise (0.11 ns); the bench took its window from there and
    stopped on a first cycle of 1.906 ns (CI run of commit 6c6f679, tt). A start rise now needs a
    whole cycle after it. The same run's core waveform then gives 0.2017 mW, as before.

104. **The fine-bank fault's copy stopped in the fit's core run at ff.** In the CI run of commit
    88e32c6 the model bench at ff, on the copy with bit 5 tied, stopped at 1.59 ns ("timestep too
    small" on `ck_pad`) in the whole core at the measurement code, so the fault gave no figure and
    was not caught there. The fit now repeats a deck whose step collapsed once at 2 ps, as the
    loop bench's behavioural runs do.

105. **The mismatch bench read the logic's decision on its edge at slow_cold.** The whole-core
     search read `bb_q` 50 ps after `ld` rose. The detector recaptures its decision on the
     ck_div fall just after `ld` rises, and at slow_cold `bb_q` moved 52 ps after `ld` (4.4 GHz,
     C0 f28: `ld` up at 1.815 ns, `bb_q` up at 1.867 ns), so the read found 0.207 V and the bench
     stopped (run of commit 2a25ea5, recorded in doc/crossings.md). At ss, 4.4 GHz, the edge
     came 55.7 ps after `ld`, so the read took the stale level without a complaint: the bench
     printed `inplace_logic_decision_4g4_lo = 0` where the line error (-1.46 ps) against the flip
     (-0.47 ps) asks for 1 (`make mismatch-check CORNER=ss`, commit 79d1c35). Fix: `bb_q` is read
     2 ps before the next ck_div rise, where the logic samples it. The figure is printed only,
     so no row moved; at slow_cold, 3.6 GHz, C1 f9 now reads 1 (-2.65 ps against a flip of
     -0.27 ps), where the early read had taken the stale 0.
106. **A seed's detector sweep held no flip at slow_cold.** Each seed's detector is swept over
     +-1.25 ps around the nominal flip, and a flip at the sweep's end was swept again twice as
     wide; a sweep in which every decision read alike stopped the bench instead ("every
     decision reads 0 from -0.445 to 2.01: no flip", slow_cold, after note 105's fix). Fix: such
     a sweep is run again three times as wide (+-3.75 ps), and the bench stops only if that one
     holds no flip either.
107. **No tracker step at a held code reaches the ss hand-over that chops `out` (M6).** The
     hand-over C1 f63 -> C2 f20 leaves `out` high for 95.6 ps at ss and ss_passives_low (notes 80
     and 81, not mended). The outputs are enabled only in TRACK (`oe` follows lock), where the
     tracker moves the fine code by one step and hands over only from f63 up (to C+1 f20) or
     from f0 down. The mismatch runs give the codes the loop holds with 8 seeds of 10 mV on every
     device (schematic, the flip pair of each seed, commits 79d1c35 and 593ef6d): at ss C0 f35 to
     f42 at 3.6 GHz and C0 f12 to f17 at 4.4 GHz (`make mismatch-check CORNER=ss`), within a
     code of these at ss_passives_low, and at slow_cold C1 f6 to f13 and C0 f25 to f33
     (`--corner slow_cold`). 3.6 GHz is the longest period in range, so no held code of the
     slow process lies above C1 f13, 50 steps below C1 f63; a code there would need a quarter of
     about 102 ps (the slave's table at ss, C1 f63), a period near 410 ps or 2.4 GHz. The only
     hand-over the tracker can make at the slow process is C0|C1, which switches element 1:
     clean at ss in the code-step bench (hand-overs 110.54 ps up and 108.98 ps down) and with
     every window tried in note 80. So no change the tracker can make at a held code chops an
     edge at the slow process. The circuit fault itself stays: `seg_latch.sp` at ss still gives
     95.6 ps, and the row stays listed with this argument.

## Segment spread in place (cells/lq_inbuf.sp, benches/core_segs.sp)

108. **The first master and the slave ran fast on the replica clocks' sharp edges.** Before,
     at commit 79d1c35 (`make bench-core-segs`, tt, C1 f38, schematic): masters 69.06 / 70.85 /
     70.82 / 70.54 ps, slave 68.74 ps, spread 2.10 ps (budget 0.5 ps, review R1). Measured in a
     copy of the deck (0 V sources between each driver and its net, each segment's rise split at
     its nodes a and r1): ck_m and ck_s rise 20 to 80 % in 6.97 ps against 13.01 ps on m1 and
     12.93 ps on m2, while they carry more load (1.04 fF against 0.83 fF). So the cause is the
     input slew of the 3 + 3-fin final stages on the sharp node a3, not the load, and all of it
     lies in the input stage: in to a 16.23 ps for the first master and the slave against 17.99
     to 18.12 ps for masters 2 to 4, the rest of the segment alike within 0.3 ps. Of two trials,
     2 n + 2 p final stages gave a 10.42 ps rise and a spread of 0.39 ps; 2 n + 4 p like a
     segment's output stage (stage 3 at 5 + 5) rose faster, 5.80 ps, spread 2.94 ps.
     Change: every final stage of `lq_inbuf` 2 n + 2 p, all five identical; stage 3 stays 10 n /
     11 p, as the duty stayed put (`make bench-inbuf` at tt: 50.005 %; 10 p fins gave 50.18 %,
     12 gave 49.85 %). The mismatch bench's detector deck, which copies the ck_pd path, follows.
     After: `make bench-core-segs`, tt: masters 70.93 / 70.85 / 70.83 / 70.54 ps, slave
     70.61 ps, spread 0.385 ps, the slave 0.18 ps below the masters' mean (was 1.57 ps), replica
     skew 0.267 ps (0.212). The same deck at ss spreads 0.81 ps (2.54 before), at ff 0.43 ps
     (1.74). `make bench-inbuf`: duty 50.005 / 49.961 / 50.072 % at tt / ss / ff, skews 0.000 ps.
     `python3 -m benches.mismatch --corner tt`, before the refit of the model: quarter_3g6
     2.927 ps (2.953), quarter_4g4 3.381 ps (3.790), duty 47.945 to 50.893 % (48.201 to 51.009);
     the systematic term -0.654 ps at C1 f33, rise (-0.785) and -2.469 ps at C0 f44, fall
     (-2.764); the core's in-place flip -0.01 / -0.85 ps (-1.62 / -1.99), as ck_pd's edge is
     slower. At ff: 3.303 / 2.662 ps, duty 48.327 to 50.683 %.
     Kept: the spread meets its budget at tt and both quarter rows fell. The least duty at tt
     fell 0.26 point (limit 47 %), the 4.4 GHz systematic term is still the slave's falling edge,
     and ss spreads 0.81 ps. The detector's in-place flip moved, so the model's fits and the tap
     table were rerun with the change (`make tap-table`, note 109).
109. **Refit after the input buffer's change.** `make tap-table` (commit after 258c7e3; fits
     1.3 / 1.2 / 1.8 minutes at tt / ss / ff, run side by side on two cores each) moved K0 from
     161 to 164 (Q.6 coarse steps), taps 1 to 4 and 17 to 26 by one unit (Q.4), and the offsets
     per count by 1 to 3 units. The first code's error over 3.6 to 4.4 GHz from the table
     (tools/tap_table.py): tt -0.7 / +0.6 / +6.2 fine steps at 3.6 / 4.0 / 4.4 GHz (worst -6.8
     at 4.11 GHz), ss -2.6 / +1.6 / +2.8 (worst -7.7 at 3.75 GHz), ff -2.8 / -4.4 / +5.8 (worst
     -9.5 at 3.89 GHz, between the three frequencies the rows name).
110. **The input buffer's change failed the loop bench at tt and ff in CI.** `.ci/run` on a clean
     clone of commit b1e1a34 (2 cores, empty HOME, own TMPDIR; 54.5 minutes, 102 CPU-minutes)
     ended SIGNOFF FAIL: at tt the transistor run locked and dithered (C1 f17 / f18) but
     `tr_wrong_sign = 1`, so `loop_lock_tt` read 0; at ff the lock point's held core stopped
     at 1.34 ns ("timestep too small" on `ck_pad`), so the loop rows had no figure there. Every
     other row met and the three faults were caught. Causes and fixes:
     at tt the bench judged each code step against the detector's zero taken from the hold
     means of the dither's two codes (-1.02 ps), while the detector decides on one sample of
     the ld-low cycle, which moves by up to 1.7 ps within a ck_div cycle (note 93). The step up
     from f17 was decided by a sample at -1.009 ps, 0.011 ps past that zero, and counted as a
     wrong sign although every decision of the run is consistent with one threshold (ups at
     -1.009 ps, downs at +0.766 ps). The bench now takes the zero from the deciding samples of
     the dither, midway between the largest error that stepped up and the smallest that stepped
     down, and still counts a wrong sign wherever those overlap (`measure.decision_zero`, with
     tests). At ff the held core is now repeated once at 2 ps on a collapsed step, as the fit's
     decks are (note 104); the failed deck ran through at 2 ps by hand. After both, by hand at
     commit 1983e1f (`signoff sim signoff/lerka_quad.toml loop`, two cores each, side by side):
     tt locked, zero of the deciding samples -0.122 ps, no wrong sign, quarter error 1.452 ps;
     ff locked, zero -0.574 ps, quarter error 0.740 ps, model agreement 4.42 %, 17.39
     CPU-minutes. At ff the behavioural settling decks now stop on `ck_pad` within their first
     55 ps and run only through the last of their repeats (1.5 ps, the supply ramped, 1 Gohm
     from every node); the 2-fin stages made that start harder, which was not looked into.
111. **Mending attempts 1 and 2 (notes 94 and 95) were a netlist rewrite, not a mend.** Both wrote
     a timing device as one-fin devices in parallel (`nfin=1 m=` its fins) and the bench drew
     sigma / sqrt(m) for each instance. The circuit stayed the same to 1 fs while three rows moved
     back under their limits at ss. A device is one transistor as drawn, so the bench now draws
     one offset of sigvt for each instance whatever its `nfin` and `m`, and instances in parallel
     on the same four nets (drain and source either way round) share one offset, drawn at the
     least of their names (`Copier` in `benches/mismatch.py`, with tests). The same 8 seeds at
     commit 39efefb, by hand, one corner at a time, all three side by side on the 8-core machine
     (`python3 -m benches.mismatch --corner tt|ss|ff`, schematic):
     tt 3.607 / 3.946 ps (3.6 / 4.4 GHz), duty 48.150 to 51.334 %; ss 5.411 / 5.852 ps, duty
     47.566 to 52.884 %; ff 3.781 / 3.153 ps, duty 48.502 to 50.929 %. `quarter_3g6` and
     `quarter_4g4` fail at ss. The worst seed at ss is seed 7 at both frequencies, on the fall
     with `ld` low, with the output buffers as its largest term (+2.80 / +2.79 ps). The spread
     over the seeds at ss, 3.6 GHz is slave 1.64, output buffers 1.86, masters 0.92, replica
     skews 0.44 and detector 0.19 ps. The bench's CPU was 11.0 to 12.0 minutes a corner with the
     three corners sharing the machine, which is not the 2-core figure.
112. **The 2-fin replica stages moved the slave's lock code in the code-step bench, and `min_pulse`
     fell.** `python3 -m benches.codestep --corner tt` gave 107.79 ps at e4351fa (3-fin stages)
     and 104.66 ps at 39efefb (2-fin stages), schematic, both at out90's high time through the
     16-step down. The slave's rise delay (`ck_s` to `s1`) grew 1.8 to 2.3 ps and its fall 1.4 ps,
     because the slower `ck_s` rise stretches the fall of `a`, which carries the NMOS fine units.
     The bench picks its code from the slave's own delay with the fine code clamped to 16..47, so
     its lock code moved from C1 f16 to C0 f47. At the top of C0 the fine bank adds 25.2 ps to the
     rise and 21.9 ps to the fall, so the 16-step down from f63 shortens the high pulse most. From
     the sweep waveforms, the move of code costs about 2.4 ps and the slower edge 0.7 to 0.9 ps;
     the step C0 f63 -> f47 was within the tracker's reach before too, and the bench did not run
     it. Sharper replica stages would undo note 108, so the input buffer is kept. Evening out the
     slave's rise and fall fine ranges is proposed and not tried. Out0's high time fell 0.63 ps in
     the same runs (duty 49.89 to 49.61 %), as the output buffer's duty trim was set with the 3-fin
     edges.
113. **The ripple figure at ss grew from the `ld` level's effect on the slave.** `python3 -m
     benches.ripple --corner ss` gave 2.38 ps pp at e4351fa and 2.75 ps pp at 39efefb, both on
     out90's rise. The supply sensitivity rose 3 % (-0.291 to -0.300 ps/mV), nearly all of it in
     the 2-fin final stage itself (a3 to `ck_s`: -0.033 to -0.047 ps/mV). The divider's pattern
     over its 8 phases rose from 0.39 to 0.71 ps, and the bench's peak-to-peak adds it to the
     supply swing. In the bench's static deck with extra probes at C0 f41, `ck_s` rises 0.20 ps
     later with `ld` low (0.12 before) and the slave's input stage adds 0.60 ps (0.43). The
     `ld`-dependent load is the slave's window gate on `in`, whose inner stack node sits at 0 V
     while `ld` is low; this was inferred from the node timings and not isolated. A window-gate
     input whose load does not depend on `ld` is proposed.
114. **The TDC's first code at ff moved because the tap table centred a count across a jump of the
     target code.** At ff a coarse step is about 36 fine steps against K = 44, so the target code
     jumps 8.3 fine steps where it switches from C2 f14 to C1 f50. The line in place grew 1.36 ps
     at ff with the 2-fin stages (`line_extra_ps` 26.14 to 27.50), which moved that switch from
     just past the count-19 boundary (4.134 against 4.133 GHz) into count 19 (4.119 GHz). `make
     tap-table` then centred count 19 over 19 fine steps instead of 11, which moved the first code
     at 4.0 GHz from -0.2 to -4.4 fine steps by the tool's own decode (on transistors -2 to -7,
     model -3; `tools.tap_table` on the committed fits of e4351fa and 39efefb). A table that keeps
     each count's target in one coarse code gave 0 / 0 / +8 at 3.6 / 4.0 / 4.4 GHz in the model
     bench at ff (`python3 -m model.bench --model --corner ff`, working tree only, not committed),
     against 0 / -3 / +8; its target at 4.4 GHz was the C2 code while the loop settles in the
     first code's own coarse code (C1), so the target should follow that. That version, tt and ss,
     and the loop bench were not run, and the table is unchanged.
115. **The slave's spread comes from four stages on slow nodes, not from the fine units.** One
     device at +10 mV in one `lq_seg` copy driven from the pad through 50 ohm and an `lq_inbuf`
     copy (ss, 3.6 GHz, C0 f30, delays 65.9 / 65.2 ps rise / fall, schematic, cells of commit
     39efefb; a small deck around the mismatch bench's `Copier`, not committed) moved the rise by
     -0.84 (I2 p), -0.76 (I1 n), -0.63 and -0.19 (R_1's n stack) and -0.38 ps (T_1 p), and the
     fall by -0.71 (R_1 p), -0.65 (T_1 n), -0.65 (I1 p) and -0.49 ps (I2 n). Each fine unit moved
     an edge by 0.21 ps or less, every other device by under 0.05 ps. The root sum is 1.39 ps on
     the rise and 1.28 ps on the fall (1.60 / 1.45 ps at C0 f42). At ss the loop settles at C0,
     where I1, T_1, R_1 and I2 carry the whole quarter, and two of their nodes (a and r1) carry
     the fine banks and switch slowly: a device whose gate sits on such a node moves its edge by
     about its offset over the node's slope, whatever its flavour. slvt in every stage gave the
     same spread per ps of delay as lvt (0.0156 against 0.0150 ps per ps at C1). The spread
     falls only as the quarter is shared by more, lighter stages.
116. **Quarter rows under one offset a device, attempt 1: lvt in the segment's timed path (commit 34a9d38, not
     taken).** The elements, I1, I2 and element 8 went from rvt to lvt, and the fine units were
     lengthened (a units 95 to 106 nm, the bit-0 unit 48 to 53 nm, r1 units 118 to 132 nm) so
     that the range stays 1.38 coarse steps at ss; 300 devices. The loop then settles at C1 f32 /
     C0 f46 at ss (C0 f37 / C0 f13 before). `make bench-seg` at ss / tt / ff: least delay 34.50 /
     25.92 / 20.08 ps, greatest 175.33 / 132.53 / 105.38 ps, fine over coarse 1.385 / 1.529 /
     1.852, LSB at most 0.455 ps, monotonic, rise less fall 2.06 / 0.72 / 2.02 ps at C0 to C3
     (budget 2 ps). `make bench-latch CORNER=ss`: window 42.0 ps (21.4), least high 116.2 ps
     (95.6 ps: the chop of `crossing-seg-latch-ss` is gone at this code). The mismatch bench at
     ss on a copy whose line deck timed code B one period later (see note 118): slave spread
     0.867 / 1.191 ps (1.641 / 1.279), `quarter_4g4` 4.935 ps (5.852), but `quarter_3g6` 5.793
     ps (5.411), because the nominal quarter error at C1 f29 to f36 rose to +2.11 ps on the fall
     with `ld` low (-0.60 to +0.05 ps before); that cause was not found. The buffers' spread moved
     with the codes and edges each seed settles at (1.463 / 1.775 ps). tt and ff were not run
     through the mismatch bench and the tap table was not refitted, so the change was not taken:
     every row fitted to the segment (the TDC's table, the model's fits, the code steps) would
     move with it, and the 3.6 GHz row got worse.
117. **Quarter rows under one offset a device, attempt 2: slvt in the stages on the path at every code (not taken).**
     On top of note 116, I1, I2 and element 1 (F_1, T_1, R_1) went to slvt with the fine units at
     120 / 60 / 150 nm. The sensitivity deck of note 115 at ss, C2 f25 (74.8 / 75.7 ps) gave a
     root sum of 0.91 / 0.87 ps against 1.22 / 1.18 ps for attempt 1, but `make bench-seg
     CORNER=ff` found the fall 0.053 ps shorter at f16 than at f15 (`fine_monotonic = 0`), fine
     over coarse 1.748 and 1.414 at ff and tt. Bit 4's weight at ff would need trimming first.
     The mismatch bench was not run on it.
118. **The mismatch bench's line deck gave the fourth master too short a window for code B.** The
     line deck moved the bus from code A (3.6 GHz) to code B (4.4 GHz) behind A's timed rise, with
     A's fall half a period later. B shortens the masters ahead of each master while that fall
     passes them, so the fourth master's latch window (its output's rise to its input's fall)
     shrank to 23.1 ps on seed 9 and 15.6 ps on seed 21 (tt, C1 f32 to C0 f44; line decks by
     hand at commit 39efefb). On seed 21 fine bits 2 and 3 rose to 0.28 and 0.24 V, the keeper
     pulled them back, and the bench stopped ("master 4 stores C0 f32 ... not C0 f44"). With the
     lvt segment of note 116 the same deck stopped on a fixed seed at ss. Fix: A's timed rise
     stays high for 0.75 of its period, then half a 4.4 GHz period low before B's timed rise, so
     every master gets 90 to 140 ps to load B (the fourth master 89.9 ps on seed 21); the deck is
     6 % longer. A deck whose masters still do not hold their codes while the timed rise passes
     runs again with one or two settling periods a code, and the bench stops after that. No deck
     needed the retry at tt or ss on seeds 1 to 8, at tt on seeds 9 to 24, or at ss on seeds 1001
     to 1032. The bench also runs each seed's line deck at a code within one code of that seed's
     own flip (the first decks lay up to 4.8 codes away); the row figures at tt and ss did not
     move (commit 6c3e827 by hand), seed 1 at tt, 3.6 GHz went from 1.200 to 1.667 ps.
119. **A latch write begun in a runt window lands a period late, or leaves a mixed code.** `make
     handover-mismatch` (the tracker's C0 f63 -> C1 f20 and C1 f0 -> C0 f43 at 4.4 GHz written
     into the latches of all five segments in place, the real divider, the 8 mismatch seeds;
     commit 919b9f6, schematic) found late bits at every corner: 116 / 54 / 7 at ss / tt / ff, 3
     / 3 / 2 mixed codes, least slave output pulse 99.91 ps at ss (out90 103.3 ps). The divider
     raises `ld` on a ck fall, and in lock the masters' windows tile the period, so `ld` rises
     inside some master's in & out window: here master 2's, 8 to 35 ps after its output rise and
     15 to 19 ps before its input fall. That en then opens part-way (46 % of vdd at ss without
     mismatch, 85 % at tt on seed 4), the slvt transmission gates half conduct, and when the
     input falls the keepers pull back every bit short of vdd/2; those bits land one period
     later. Under mismatch the two-fin fine-bit-5 latch can get through alone (ss seed 4 up: fq5
     lands, cq0, fq0, fq1 and fq3 reach 39 to 60 % and fall back), so master 2 holds C0 f31 for a
     period, 32 fine steps from both codes. When every bit gets through, the code can land after
     the input's fall (tt seed 4 up, 35.6 ps late), which chops master 2's low time to 68.2 ps
     and m4's to 65.2 ps at the detector. Mend built (commits 06a9643 and b65c7c0, not taken
     yet): a gate `lqs_arm` makes arm = ld & (a | arm), which rises only while the segment's input
     is low and falls with `ld`, and arm replaces `ld` in the window gate; the six fine-latch
     presets and their rst inverter were taken out to stay at 300 devices (in reset the fine
     latches load fine 0 from the bus through the c7 window, once the input has been low with
     `ld` high). With it `make handover-mismatch CORNER=tt` had no late bit and no mixed code
     (least out90 or slave pulse 106.89 ps, least landing slack +8.89 ps), and at ss 32 late bits
     and 1 mixed code remain, all in masters 3 and 4 in windows of 16 to 22 ps, shorter than the
     enable's own delay, because at ss the C0|C1 hand-over codes run 25 ps over T/4 (not a lock
     code there). `make bench-latch CORNER=ss`: latch margin 4.0 ps (7.0); codestep at ss 105.47
     ps; the latch fault's test still fails its copy (98.13 / 98.33 ps) and passes the clean
     cell (110.42 ps); segment delays at ss +1.0 to +1.4 ps. It was not taken in this revision,
     because the model's window (`model/lq_model.py`, `model/behavioural/lqb_seg.sp`) still reads
     `ld` & in & out, the TDC's tap table and the fits would need refitting, and the ss case at
     non-lock codes is open; both stand in `signoff/pending`.
120. **A seed's line change jumps at the fine bank's carry.** A master's change under mismatch
     depends on which fine units are on, and each unit has its own offset, so at the binary carry
     (f31 to f32) a seed's line change can jump by more than the line moves in one code. Two line
     decks one code apart then place the flip beyond each other: at tt, seed 9's deck at C1 f31
     placed its flip at 32.07 and the deck at f32 at 30.76. The bench took one constant change a
     deck, found no code within reach of the seed's own flip and stopped (`python3 -m
     benches.mismatch --corner tt --seeds 9-24 --name review`, commit 6c3e827). Fix: where two
     decks at adjacent codes bracket the flip this way, the line change is taken as linear in the
     code between them (`bracket_flip`, with tests); the flip then falls between the two codes and
     the seed is measured. A seed that still cannot be placed stops the bench with its decks
     named. The same run at commit 492e4fb ended without a stop (23.2 CPU-minutes, 6.2 minutes
     wall): seed 9 placed at C1 f31.45 (-2.01 / -4.12 ps); worst quarter error 5.66 / 6.27 ps
     (seed 23, its slave +3.25 / +3.94 ps), systematic plus three sigma 6.52 / 7.70 ps, duty 45.95
     to 51.60 %. These seeds lie outside CI; the 8-seed runs at tt and ss have no bracket and
     their figures did not move (`--analyse` on the saved runs).
121. **Quarter rows under one offset a device, attempt 3: overdrive in the output buffer's timing
     path (taken).** At 39efefb the output buffers' spread at ss was 1.855 / 1.471 ps (3.6 / 4.4
     GHz). A scratch deck set each timing device of one buffer, behind `lq_inbuf`'s ck_o with the
     core's loads, to +10 mV in turn: at ss, 4.4 GHz the root sum was 0.87 ps on the out rise and
     0.87 ps on the fall, the standard input's nmos and pmos 0.62 and 0.54 ps of it, every other
     stage 0.3 to 0.4 ps. The standard input switches while its own input still ramps, so its
     share is the offset over the input's slope, and halving its load moved it under 0.06 ps.
     Fix: every stage after the standard input is slvt (1.45 times rvt's current a fin at ss,
     0.12 V less threshold): b 3 fins, the gate 10n on b over a 14-fin en foot and 7p, the output
     20n / 26p, which also trims the duty. The standard input stays a 2-fin rvt inverter, the load
     every replica and segment input sees (slvt has about 10 % more gate capacitance). Root sum
     after: 0.68 / 0.61 ps at ss, 0.46 / 0.43 ps at tt, of which the standard input is 0.57 /
     0.45 ps at ss; b from 2 to 4 fins and the output from 16n/22p to 24n/32p moved it by under
     0.02 ps. The mismatch bench at commit 71b214d (by hand, bench before the per-seed decks):
     tt 3.103 / 3.352 ps, duty 48.572 to 51.538 %; ss 4.932 / 5.258 ps, duty 48.307 to 52.702
     %; ff 3.439 / 2.982 ps, duty 49.099 to 51.434 %; the buffers' spread 0.942 / 0.851 ps at tt,
     1.375 / 1.058 at ss, 0.651 / 0.674 at ff. `quarter_4g4` still fails at ss: seed 7 gives
     systematic +1.36, buffers +2.22 and slave +1.22 ps. `make bench-outpath`: out0 / out90
     50.16 / 50.65 % at tt, 49.70 / 49.74 % at ss, 50.41 / 50.40 % at ff. `bench_obuf`: 10-90 %
     rise and fall 14.4 / 14.1 ps at ss (limit 20), every pulse full with oe toggling at 32
     phases. Codestep at ss 105.28 ps, ripple at ss 2.493 ps pp (2.75), power at tt 0.408 mW.
     What is left in the buffer needs a steeper standard input (every segment input changes) or
     an input split into two inverters on separate nodes (4 more devices a buffer, with the core
     at 1996 of 2000). The input buffer's final stages were left alone: one device moves its
     replica's skew by 0.32 to 0.34 ps at ss, slvt would sharpen the edge that note 108 slowed,
     and splitting needs about 12 more devices for a term of 0.42 ps against the slave's 1.62.
122. **The mismatch bench stopped at ff on a seed whose line change jumps by several codes.** With
     each seed's line deck required within one code of its own flip, `python3 -m benches.mismatch
     --check --corner ff` (commit 0c10c8c) stopped on fixed seed 4: its deck at C2 f39 saw the
     3.6 GHz flip at 49.29, the deck at f49 at 42.37, the deck at f45 at 42.40 and the one at f44
     inside the same range, and after four decks the bench gave up ("after 4 line decks the flips
     of seeds [4] lie more than 1.0 codes ..."). The seed's line change moves by about ten codes'
     worth of delay between f39 and f49, through the carries of bits 3 and 4, where each fine
     unit switches with its own offset; the secant between two bracketing decks crept in from one
     side. The wide run at ff stopped the same way on seed 1015 (decks at f39 and f41 saw 40.79
     and 47.83, and the nearest code to the first was taken already). Fix: a bracket of decks
     wider than 3 codes is halved, the secant serves inside narrower ones, a seed may take 7 decks,
     and a seed whose nearest code was tried takes the untried code on the flip's other side
     (`next_deck`, with tests; commits 0d0fa4d and 519e132). The same bench at ff at 519e132 then
     ran through (figures in the datasheet); the whole-core check at ff was not rerun.
123. **Two outside-CI runs of the mismatch bench stop, not yet mended.** `make mismatch-wide
     CORNER=ff`, after the fixes of note 122, stopped on seed 1011: its deck at C2 f47 saw the 3.6
     GHz flip at 50.42 and the deck at f48 at 41.23, which `bracket_flip` should take as a bracket,
     but `next_deck` was reached and raised ("no code within reach of its own flip"). The pair's
     levels are read against the nominal line error extrapolated beyond the scan (it covered f36
     to f42 then), while the seen positions come from `position_at`; where the two part is not yet
     found. `make mismatch-check CORNER=ss` (commit 0c10c8c) ran its 16 whole-core runs and then
     stopped in their reading: "no clean line edge at C(0, 34) with ld high", twice, the second
     time from the saved bench results. Neither run is part of CI; both stand in
     `signoff/pending`, and the wide run at ff and the check have no figures at this revision.
     Both mended in note 124.
124. **The two stops of note 123, mended in the bench.** (a) The wide run at ff: each seed's
     flips as seen from its decks were kept as positions, placed on the nominal line error of
     the scan run so far, which beyond its end (f42 then) was the slope of its last two codes.
     Seed 1011's decks at C2 f46, f47 and f50 were chosen on such extrapolated flips (51.32,
     50.42, 42.84); when the scan was widened to f61 every view moved, and `next_deck` mixed an
     old view (50.42 from f47) with a new one (41.23 from f48) into a bracket that `bracket_flip`,
     reading the new scan, did not have. Fix (commits 5cf754d, 1070aac): every view is taken
     again on the current scan each round (`flip_views`), a flip that two decks place between
     them is in reach whatever the last deck's code, and the nominal scan is widened to every
     flip and every far seed's deck views before a next deck is chosen (`scan_wanted`), so no
     deck is placed on an extrapolation. `make mismatch-wide CORNER=ff` then ran all 32 seeds
     (63 line decks, 33.5 CPU-minutes on the loaded 8-core machine). The 8-seed bench gives the
     same figures to the last digit at tt, ss and ff by hand; at ff it took 15 line decks
     where it took 19 (14.4 against 16.2 CPU-minutes, same machine load).
     (b) The whole-core check at ss: the divider's start put seed 1's first `ld` fall at 0.822
     ns, so the first code's ld-high phase, counted from 0.45 ns, held no ck_m rise whose m4
     edge ended before it, and the reading stopped ("no clean line edge at C(0, 34) with ld
     high"). Fix: where that phase holds no clean line edge, the run holds the first code a
     ck_div cycle more and counts it from the second fall (`first_high_edges`; seeds 1 and 8 at
     ss, 3.6 GHz). (c) The same check at ff then stopped on seed 3 at 4.4 GHz: the search
     stepped on C1 f36's first ld-low edge (-1.595 ps), but over the settled edges C1 f36 reads
     -1.271 ps against a flip of -1.280 ps whose decisions alternate from -1.595 to -0.965 ps,
     so no visited pair brackets it strictly. The code sits on its own flip; the check now takes
     the adjacent pair whose errors reach into the flip's span (`span_bracket`) and says so in
     its log. The nominal cores of the CI bench keep the strict bracket. Both checks ran through
     (datasheet, mismatch section).

## Armed latch window, the detector's two flips and the loop from reset (cells/lq_seg.sp, model/, benches/handover_mismatch.py)

125. **The armed window is taken (note 119), and the model follows it.** The cell change of note
     119 (`lqs_arm`, arm = ld & (a | arm), the six fine-latch presets and their rst inverter taken
     out) is now in `cells/lq_seg.sp`. The model still opened its window on `ld` & (k | in &
     out), and `lqb_seg` on `ld`, and the harmonic starts held all fourteen bits of a start word
     through reset while the cell presets only the coarse latches. Fix: each model segment carries
     arm (set while `ld` is high and its input low, cleared when `ld` falls) and the window is
     arm & (k | in & out); `rst_n` presets only the coarse bits, and the fine bits keep their
     power-up values until a window loads the bus's fine 0. `lqb_seg` has an arm node. The
     harmonic starts count the segments still off the measurement code at the first TDC sample
     (`power_up_words_late`, 0 at tt, ss and ff). `make bench-random-reset` (one segment, rst_n
     low, `ld` high, random words on all fourteen storage nodes by `.ic`, 8 seeds) took every
     word to the measurement code at 4.4 and 3.6 GHz at every corner, the last storage node
     crossing 32.0 / 41.5 / 25.0 ps after the window opened (tt / ss / ff). With the armed cell
     the latch fault's own test gives 98.13 ps on its copy and 110.42 ps on the clean cell, and
     `make bench-latch CORNER=ss` a latch margin of 4.01 ps.
126. **The fit's detector sweep stopped at ss on the armed cell.** `python3 -m model.fit --corner
     ss` read `101111...` down the sweep and stopped ("no single flip 0 to 1"). The detector
     has two flips, one after a 0 and one after a 1, and at ss the flip after a 0 (+1.26 ps) lies
     above the flip after a 1 (+0.26 ps); an offset between them reads the opposite of the
     decision before it, so the decisions alternate there. The armed cell's segment is about 1
     ps slower at ss, and the sweep's top (+1.0 ps) moved into that band. The tt and ff fits had
     come from a sweep that turned on the flip (bottom at -0.91 ps at tt). Fix: the sweep runs from
     +3 to -4 ps (15 points), each flip comes from the first change in its direction between two
     points decided after the same decision, every decision must follow the flip of the one
     before, and a sweep that turns on the flip is swept again (`flip_point`, with tests). The
     detector's offset is the mean of the two flips: -1.010 / +0.761 / -1.472 ps at tt / ss / ff
     (-0.687 / stop / -1.380 before). `make tap-table` was rerun on these fits (commit 8718f6a).
127. **The model that signs the lock rows was never compared with transistors (review N8).** The
     loop bench fitted its model from the transistor run it judged. Fix: the loop bench reruns
     the model bench's block decks (`model/fit.py`) in its own folder and compares the
     transistor run with that model, started at the same code with the same frequency step; the
     old own-run fit is printed beside it as `own_run_fit_*` and feeds nothing. By hand at the
     branch's commit 8aa4f54, `step_err_pct` is 5.72 / 18.87 / 1.26 % at tt / ss / ff, the
     delay part within 0.01 % and the rest the slew. ss is the nearest to the limit: the block
     fit's detector offset (+0.76 ps) lies about 0.9 ps from the one that the transistor run's
     dither gives (-0.16 ps), so the model's flip sits half a step above the transistors'. At ff
     the block fit places the lock 3.6 fine steps low, from the line: its excess is measured at
     the fit's held code C1 f55, 35 steps from the lock code, where the table's fine slope is
     about 14 % below the slope in place. Neither is mended (`model-pd-offset-in-place`).
128. **Hand-overs at the lock codes leave the masters' high time under 100 ps at 4.4 GHz.** `make
     handover-mismatch` now writes the tracker's two hand-overs at the coarse boundary nearest
     the 8 seeds' own lock codes at 3.6 and 4.4 GHz (the mismatch bench's measurement, run inside
     the bench), with the armed window (commit 939dc56, schematic). No bit landed late and no
     code was mixed at any corner; the slave, `out0` and `out90` kept 106.97 ps or more. The
     masters' least high time was 87.71 ps at tt and 94.39 ps at ff (4.4 GHz), all but one on
     the up hand-over's old code C f63 before the bus moved. At C f63 each master's fall is about
     4.5 ps faster than its rise (tt, no mismatch: m4 high 95.89 ps), while at C+1 f20, the same
     delay, it is 1.3 ps slower, so the high time shrinks along the chain. It is the fine bank's
     edge balance at high fine codes (`budget-seg-rise-fall`), not the write, and the outputs are
     not touched. Not mended: balancing the two edges moves every segment delay by several ps.
     The ss, 4.4 GHz C0|C1 case lies about 30 fine steps above the seeds' lock codes (C0 f9 to
     f14) and is kept as a listed case outside lock: 27 late bits and one mixed code (seed 8,
     master 3, whose in & out window was 21.8 ps with the enable opening 21.5 ps after the
     output's rise; the one-fin fq0 and fq1 reached 48 % of vdd and fell back).
129. **The logic bench's re-acquisition case stopped losing lock on the refitted line.** In the CI
     run of commit 9f0dbe2 the case "reacquire" (a step from 4.0 to 2.6 GHz, where the tracker
     must run into the end of its coarse window and lose lock) found no loss: on the refitted tt
     line (commit 8718f6a, segments about 0.85 ps slower and the line's excess 28.997 against
     27.206 ps) the window's longest line, C2 f63, reaches past 2.6 GHz's 384.6 ps, so the tracker
     handed over to C2 and held lock at C2 f61 / f62. The logic did what it should; the case's
     frequency had been chosen on the old line. Fix: the step is taken from the fit, 10 % beyond
     the line at one coarse code above the 4.0 GHz lock code at f63 (2.36 GHz at tt), and runs
     900 ns so the relock is seen (loss at 732.5 ns, relock in 24 cycles, quarter error 0.58
     ps). The 2.6 GHz case is kept as a listed case that is printed and not counted. The
     hclk fault still fails the bench on its copy (4 checks). The same run also failed
     `model_agreement` at ss (21.54 %), listed in `signoff/pending` (note 127).
130. **One K for every corner moved out90 by 6 to 8 ps at a hand-over in lock.** K (register 4,
     reset 44) was fitted at tt and served every corner. In place at ff, 0.735 V, 125 C one
     coarse step is only about 30 fine steps, so the tracker's down hand-over in lock (C+1 f0 to
     C f(K - 1)) landed about 14 fine steps long, and since the slave shared the masters' bus,
     `out90` moved with it. Bench `handover` (row `handover_quarter`, 5 ps at every corner's
     process across 0.665 to 0.735 V and -40 to 125 C) gave 7.98 ps there: C2 f0 to C1 f43 against
     equal delay at C1 f28.6, and -6.70 ps for the up hand-over C1 f63 to C2 f20. At ss, -40 C a
     coarse step is about 49 fine steps, so no fixed K can serve. Fix: the slave has its own code
     bus (`cs`, `fs`). After a hand-over in TRACK the masters search the code of equal delay at
     the new coarse code with steps of 16, 8, 4, 2 and 1, cut at f0 and f63, while the slave
     holds its code; at the size-1 step the slave takes the masters' code. K is now only the
     search's start. The logic grew from 318 to 335 flops (yosys generic), the loop decks by 14
     bus drivers. The bench now gives 1.37 to 2.92 ps over the twelve crossings (commit 928839d).
     In the logic bench, with K written to 30 and 60 against the tt line's 42, the masters' first
     codes land 12 to 18 fine steps from equal delay and the slave within one step of the
     masters' settled code. On the whole transistor core at ff, 0.735 V, 125 C and 4.10 GHz (by hand,
     started in lock at C2 f1) the masters searched C1 f43, 27, 19, 23, 25, 26 while the slave held
     C2 f0, and the slave then moved to C1 f26; the worst quarter error was 3.12 ps before the
     move (the fine end's falling edge) and 1.21 ps after it.
131. **The hand-over bench's first cut timed edges that were still inside the segment when the
     bus moved.** With `ld` high the slave's latches follow the bus. The first cut timed each
     code's last period, so once the segment's delay passed about 40 % of a period, the falling
     edge timed there left after the next code arrived. At ss, 0.665 V, 125 C it read a fall of
     168 ps against a rise of 128 ps at C2 f63 (4 GHz), and 3.5 ps more at C2 f51 than at f50
     (3 GHz). Fix: each code is timed on the latest edge that enters 100 ps after the bus moved
     and leaves the output buffer before the next move, at 3.6 GHz so that C3 f63 there still
     fits. A test holds the rule.
