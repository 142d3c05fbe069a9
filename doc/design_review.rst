Design review table
===================

Every case raised against the plan and the first cut, with what the design does about it and the
test or run that shows where it stands. These readings fed it: the review of the plan (R1 to
R12), a second reading of the plan (cases S1 to S3), the review of the first cut (L1 to L9), the
review of the revised plan (P1 to P5), the review of the benches after the third landing (M1 to
M9), the review of the plan revised after it (Q1 to Q5) and the review of the mismatch and
transistor-run landings (N1 to N10) and the review of the one-offset-a-device landings and of the
quadrature calibration (second table, its own R1 to R10). Severity is **high** where the case fails a binding
row, **medium** where it eats a budget or the run time that CI depends on, and **low** where it
concerns the records. Results are from schematic runs on the ASAP7 models unless a row says
model. "Next stage" marks a part that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and where it stands
   * - R1
     - Unequal segment output loads put seg2 and the slave 9 to 18 ps late (quarter error 7 to
       14 ps).
     - high
     - Identical output stage and loads on all five segments; replica stages with a segment
       output's whole load (``cells/lq_core.sp``).
     - ``make bench-core-segs`` (tt): spread 0.385 ps at C1 f38 with the input buffer's 2-fin replica stages (design note 108; 2.10 ps before, 2.71 ps on the first cut), within the 0.5 ps budget; 0.81 ps at ss and 0.43 ps at ff; replica skew 0.27 ps. Quarter error of the settled loop with
       no mismatch in ``loop_quarter``; over mismatch in ``quarter_3g6``, ``quarter_4g4``
       (2-core CI of commit 1983e1f: 2.93 / 4.17 / 3.30 and 3.38 / 4.46 / 2.66 ps at tt / ss / ff).
   * - R2
     - Shared code registers too slow for the window (about 75 ps at ss against 46.8 ps): a
       hand-over lands mid-edge.
     - high
     - Each segment has its own latch, opened by its own output; latch path shortened (see L2).
     - ``make bench-latch CORNER=ss``: at ss, C1 f31 to C2 f32, the last node that the next edge sees lands 38.5 ps after the window opens (128 ps on the first cut), within 46.8 ps. ``min_pulse`` from the ``codestep`` bench.
   * - R3
     - Registers without reset, clocked by the segment they program, can hold a word that stops
       the segment.
     - high
     - Latches preset to the measurement code on ``rst_n``; the prefix decode turns any word
       into one turn point and element 8 always turns.
     - ``make bench-random`` (8 seeded words): 8 of 8 seeded words pass at tt, ss and ff on the revised segment.
   * - R4
     - One change per two cycles and a decision one cycle later than planned: the search ends
       off and TRACK never alternates.
     - high
     - Bus on the ``ck_div`` rise, load in the low phase, one update a cycle; a step only on a
       decision taken after the last step landed.
     - ``tests/rtl/tb_loop.sv`` (``make unit``): passed (190 checks, 0 failed).
   * - R5
     - ``floor(n/4 - K0)`` leaves up to 42 fine steps for SEARCH to walk: lock takes 84 to
       178 ns.
     - high
     - Fine code preset from the count's fraction.
     - ``tests/rtl/tb_decode.sv``: passed. Model bench (``model``, the RTL's constants
       unchanged): lock from reset in 52.0 / 47.0 / 42.8 ns at 3.6 / 4.0 / 4.4 GHz at tt, ss and
       ff (limit 60); first code -26 to +8 fine steps from the settled code (CI of commit 6f90186).
   * - R6
     - Relock after a reference stop waited on ``hclk`` (62 to 86 ns) and the first decisions
       on an empty line were not blanked.
     - high
     - Transistor missing-edge detector ``lq_refdet``; its flag drops ``lock`` and blanks 3
       ``ck_div`` cycles after the return.
     - ``make bench-refdet``: set 2.48 / 4.99 / 1.12 ns stopped low (tt / ss / ff), no false
       set at 3.6 GHz, ss. Blanking in ``tb_loop.sv``: passed. Model bench, 50 ns stops low
       and high: no code step during a stop and lock back 14.9 to 15.0 ns after the return at
       every corner (``refstop_hold``, ``refstop_relock``; CI of commit 6f90186); the logic bench's two stop
       cases pass.
   * - R7
     - An override start fought the coarse window: whole-step jumps and a full re-acquisition
       in the transistor loop.
     - medium
     - The override write sets the window centre; ``cal_fail`` outside the fitted codes; one
       write loads the codes and releases into TRACK.
     - ``tb_loop.sv`` case G: passed, with section K on the one write (codes and go together, TRACK 3 to 4 rises later, no load without the go bit). The loop benches start from one write at every corner, tracking 17 ns after reset.
   * - R8
     - A ``sign()`` detector in the model pulls any line back to T, so harmonic lock can never
       show.
     - high
     - Edge-time model with the detector and TDC sampling the waveform.
     - ``tests/test_model.py``: a line preset at 2T holds at 2T without the TDC and locks at
       T with it; decisions on an emptied line. ``no_harmonic_lock``: 0 of 15 starts settle
       anywhere but one period at tt, ss and ff, every start ending locked (CI of commit 6f90186).
   * - R9
     - The planned logic fault (tracker not blanked) could not fail its row, since ``ck_div``
       is stopped.
     - medium
     - Fault: re-acquisition started from the ``hclk`` domain, moving the bus during a stop.
     - The ``[[fault]]`` entry ``hclk_reacq`` (``tests/faults/hclk_reacq.patch``) on
       ``logic_bench``: failures 4 with the patch, 0 without (``model/logic_bench.py``; CI of commit 6f90186).
   * - R10
     - Simulation cost over CI's budget (loop 40 min a corner, mismatch on the full core about
       1000 CPU-minutes).
     - medium
     - 8 coarse elements, taps only where T can fall, device budgets; the loop's two runs;
       block decks for mismatch, code steps and ripple; a run-cost table.
     - ``doc/devices.md``: segment 298 and core 1962 devices (budgets 300, 2000); CI on a clean clone of commit a50a358 took 161.6 CPU-minutes and 31.6 minutes on 8 cores (limit 200, aim 150); on the slower machine of commit 6f90186, with the model fit and two more faults, 282.7 CPU-minutes and 63.2 minutes, over the limit and listed (``budget-ci-cpu``). CI of commit f386d52, with ngspice runs capped at a third of the cores, the code-step bench's early end and the settling run's loads on ideal sources left out: 243.0 CPU-minutes and 91.2 minutes, still over and listed; that run failed at ff in the loop bench (design note 55). CI of commit 2bb1a7a on 2 cores: exit 0, 211.6 CPU-minutes and 107.9 minutes, over by 6 % and listed (design note 56).
   * - R11
     - The quarter-error budget dropped terms: 5.55 ps with all of them against 5 ps.
     - high
     - Variances summed at every corner; dither +-1 LSB; systematic within 0.5 ps.
     - ``quarter_3g6``, ``quarter_4g4`` over the mismatch bench's 8 seeds (tt / ss / ff): 3.22 / 4.30 /
       1.85 ps and 2.81 / 4.18 / 2.18 ps, the terms of each seed split in ``doc/datasheet.md``;
       spreads over the seeds, slave 0.90 to 1.72 ps, masters 0.51 to 0.88, output buffers 0.30
       to 0.68 (after design notes 94 and 95), replica skews 0.08 to 0.22, detector 0.11 to 0.14,
       dither 0.19 to 0.30; with no mismatch 0.75 to 1.30 ps at the flip pair (by hand, commit
       e484cb0).
   * - R12
     - ``tdc_en`` and ``oe`` crossed at a corner-dependent phase; a re-measurement reloaded the
       slave while ``oe`` was high.
     - high
     - Both act on ``ck`` edges that ``lq_div8`` marks; on loss of lock ``oe`` falls and 2
       cycles pass before a code moves.
     - ``make bench-div8``, ``make bench-obuf`` (least high time 124.2 ps while ``oe``
       toggles); the ``codestep`` bench's loss-of-lock case: ``oe`` rising 108.7 to 110.5 ps and a loss of lock while enabled 112.8 to 113.3 ps, least pulse at tt, ss and ff (by-hand runs of ``benches/codestep.py``).
   * - S1
     - One decode fit for every corner: the part cannot know its corner, and fitting per corner
       in the bench would hide a shared fit's error.
     - high
     - The constants are the logic's reset values, the same at every corner. On transistors the
       first code lands 10 to 11 (tt), 8 to 9 (ss) and 20 to 21 (ff) fine steps from lock,
       beyond SEARCH's 15 at ff (see L3).
     - The model bench at tt, ss and ff with the RTL's constants unchanged: lock within 52.1 ns
       at every corner and frequency (CI of commit 6f90186). The table of tap positions and K0 come from the
       typical fit (``model/fit_tt.json``); the datasheet gives the first-code error per corner
       and frequency.
   * - S2
     - With taps only where T can fall, a slow part whose first tap lies past the first run
       would measure 2T.
     - high
     - 32 taps from two gate stages into the first segment, every two stages to the end of the
       fourth, so many taps lie in the first run at every corner.
     - TDC bench with mismatched tap times at ss, 4.4 GHz: next stage (``bench-tdc``).
   * - S3
     - A mismatch bench on the output path alone misses the code that each part's own master
       and detector choose.
     - high
     - Per seed, the mismatched master and detector set the two codes where the decision
       flips, and the output path is taken at both.
     - ``benches/mismatch.py``: per seed the masters' and detector's changes move the core's
       in-place flip (up to 3.9 codes at ss, 3.4 at tt), and the seed's own output path is taken
       at its two codes at 3.6 and 4.4 GHz, the worse of both codes, edges and ``ld`` phases kept;
       taking it at the nominal flip code instead moved the ss figure by 0.16 ps (design note
       104). By hand, commit e484cb0.
   * - L1
     - A coarse increase switched break-before-make: ``out`` high for 93.8 ps at tt, 4.4 GHz,
       through C1 f63 to C2 f20, and 95.9 ps through C1 f31 to C2 f32.
     - high
     - Make-before-break on elements 2, 4 and 6, which switch while live: pass = p | p_late, turn = !(p & p_late), so on an increase the turn falls three gates after the pass rises and on a decrease it rises one gate before the pass falls.
     - ``codestep`` bench (``min_pulse``), every corner: 107.4 / 105.9 / 106.8 ps (tt / ss / ff) in CI, against 89.6 / 83.5 / 81.7 ps for the first cut in the same bench; hand-overs alone 109.3 / 105.9 / 106.9 ps.
   * - L2
     - The latch path took 128 ps at ss against the 46.8 ps window, so codes landed while the
       next edge was in the segment.
     - high
     - An slvt window gate drives the latches' p-side gates directly through one inverter for ``en``; slvt latches and decode.
     - ``make bench-latch CORNER=ss`` and the ``codestep`` bench: at ss the last node the next edge sees lands 38.5 ps after the window opens (C1 f31 to C2 f32). Through C1 f63 to C2 f20 at ss the window is 21.4 ps and node a settles 3.6 ps late (``out`` high 95.6 ps), at codes where the loop cannot hold lock at 4.4 GHz; listed (``crossing-seg-latch-ss``).
   * - L3
     - The first code misses lock by up to 20.5 fine steps at ff against SEARCH's reach of 15;
       lock 62 ns at ff, 4 GHz in an RTL run with a fitted line.
     - high
     - K0 fitted on the line in place (``tools/tap_table.py``), SEARCH 16, 8, 4, 2, 1
       (reach 31).
     - Model bench: first code -2 / -4 / +2 (tt), -26 / -10 / +4 (ss), -2 / -7 / +8 (ff) fine
       steps from the settled code at 3.6 / 4.0 / 4.4 GHz; lock in 52.0 / 47.0 / 42.8 ns at
       every corner (CI of commit 6f90186).
   * - L4
     - The TDC taps jump 3.5 coarse steps at each segment boundary; a count past a gap decodes
       up to 20 fine steps off.
     - high
     - Decode through a table of tap positions (``TAPPOS``, Q.4 coarse steps, generated from
       the typical fit), and SEARCH from 16.
     - Model lock rows met at every corner (see L3); ``tests/rtl/tb_decode.sv`` on the table:
       passed. The TDC bench of its own: next stage (``bench-tdc``).
   * - L5
     - An input that no code can serve never sets ``cal_fail``: the loop runs into the fast end,
       loses lock and measures again forever.
     - medium
     - ``cal_fail`` when the target lies outside the line's reach, or when a re-measurement
       repeats the loss.
     - Logic bench (``logic``, tt, typical fit): no edge in the taps and an input no code
       serves set ``cal_fail`` with ``oe`` low (85 checks, 0 failed). Model bench at tt, ss
       and ff: two inputs above the line's reach set ``cal_fail`` with ``oe`` never high
       (``calfail_ok`` 1; CI of commit 6f90186).
   * - L6
     - The +-2 coarse window round the measured code reaches the 2T point at ss, 4.4 GHz.
     - high
     - The window is +-1 coarse code round the loaded one; a count whose low run ends more
       than 2.5 times as far out as it starts is invalid.
     - Model bench: a preset at the code nearest 2T within +-2 of the lock's (wider than the
       window) locks at T at every corner; 0 harmonic locks in 15 starts (CI of commit 6f90186). An override
       is trusted: at ss the codes from C2 f45 up are 2T inside the override's range C0 to
       C3 (``doc/design-notes.md``, 47).
   * - L7
     - The loop bench took 50 to 55 minutes a corner: on a 2-core machine CI would run past its
       120 minutes.
     - medium
     - The specification's two runs: a settling run with behavioural segments and divider
       fitted at the corner, and a run on transistors alone started in lock with a frequency
       step; the whole transistor loop stays ``make loop-full``.
     - ``loop`` bench minutes in ``doc/devices.md``: 32.8 / 32.3 / 35.0 CPU-minutes and 25.1 / 24.3 / 26.6 minutes a corner in CI of commit a50a358 (was 50 to 55 minutes of wall time; 46.1 to 50.9 CPU-minutes before the lock point's stepped codes moved into the transistor run); CI in all 161.6 CPU-minutes against the limit of 200. In CI of commit 6f90186, on a machine where the same work costs 1.6 times the CPU-minutes: 52.9 / 50.7 / 57.3 CPU-minutes and 41.5 / 38.7 / 44.6 minutes a corner. In CI of commit f386d52: 51.9 / 42.7 CPU-minutes at tt / ss, the ff run stopped at the settling run's start (design note 55). In CI of commit 2bb1a7a on 2 cores: 35.5 / 37.2 / 48.3 CPU-minutes, the whole of CI 107.9 minutes, within the 120.
   * - L8
     - Segment rise and fall delays differed by 5.1 ps at ss, f63: 2.2 % of the period from the
       slave alone.
     - medium
     - R_1 with three p fins, a 4 p / 2 n output stage and 118 nm r1 fine units; the output buffer trimmed for duty.
     - ``make bench-seg`` at every corner, ``benches/outpath_duty.sp``: rise/fall difference at C0 to C3 1.71 / 1.83 / 3.05 ps (tt / ss / ff), missed at ff and listed (``budget-seg-rise-fall``); output-path duty error 0.12 / 0.30 / 0.49 % against 1 %; over mismatch (mismatch bench, commit e484cb0) the duty lies within 48.67 to 52.66 % at every corner (``duty_low``, ``duty_high``).
   * - L9
     - Review records were split over two files without severity.
     - low
     - This table is the one record, in ``doc/``.
     - This file.
   * - P1
     - Fault reruns and the model fit were missing from the CPU budget: CI would reach 310
       CPU-minutes.
     - medium
     - Faults aimed at short benches, the model fit in one transient, every fault's reruns in
       the CPU table.
     - ``doc/devices.md`` run-cost table from the CI run of commit 6f90186, the three faults' reruns (79.0) and the model fit included: 282.7 CPU-minutes in all, over the limit of 200 on this machine, listed (``budget-ci-cpu``). CI of commit f386d52: 243.0 CPU-minutes, the faults' reruns 60.9 (design notes 51 to 55). CI of commit 2bb1a7a on 2 cores: 211.6 CPU-minutes, the faults' reruns 51.8.
   * - P2
     - The whole loop cannot show hold within 40 ns: about 50 ns, 27 to 34 minutes a corner.
     - medium
     - The two-run split in CI; the whole loop a recorded make target.
     - ``loop`` bench (``loop_lock``, ``loop_lock_tt``) and ``make loop-full``: ``loop_lock`` and ``loop_lock_tt`` met in CI from the two runs (settling run lock flag at 48.98 / 49.00 / 49.21 ns); the whole loop by ``make loop-full`` locked at every corner (flag at 48.98 / 49.00 / 49.21 ns, 73 ns runs, 58.7 to 64.5 minutes a corner).
   * - P3
     - A fine unit one fin short loses 2/63 of the range and fails no row.
     - medium
     - Fault: bit 5's units left on a tied control line (31/63 of the range).
     - The ``[[fault]]`` entry ``fine_bit5_tied`` on ``fine_covers_coarse``: caught at every corner in CI of commit 6f90186 (0.756 / 0.666 / 0.909 with the fault, 1.47 / 1.29 / 1.76 without).
   * - P4
     - A latch opened on ``ld`` alone lands in the slave's quiet quarter at tt and ss and chops
       only master segments, which ``min_pulse`` does not read.
     - medium
     - Fault: the window gate loses its output term (``ld & in``), landing while the slave's
       rising edge crosses it.
     - The ``[[fault]]`` entry ``latch_window_no_out`` on ``min_pulse``: caught in CI: ``min_pulse`` 97.1 ps at tt and 90.3 ps at ss; not at ff (100.6 ps), listed (``fault-latch-window-ff``).
   * - P5
     - Agreement judged on settling time is coarser than 20 %: one decision is 25 to 33 % of a
       3-step response.
     - medium
     - Compare the detector's input error over time (slew over the first corrections, delay to
       the first) on a step of 6 fine steps or more.
     - The ``loop`` bench fits the model to its own runs and runs the same frequency step:
       ``step_err_pct`` (worse of the slew over the first three corrections and the delay to
       the first), 0.98 / 2.61 / 4.93 % at tt / ss / ff in CI of commit 6f90186 (limit 20; the delay to the first correction within 0.7 %); the first run by hand gave 24.6 % at ff with the slope fitted over four codes (``doc/design-notes.md``, 49).
   * - M1
     - CI could not take the benches still to come: 98.6 minutes on 8 cores and 107.9 minutes
       (211.6 CPU-minutes) on 2 cores before the ripple and power benches.
     - medium
     - Transistor run started in tracking (M2), the latch fault on a one-segment deck (Q1), the
       code-step bench in one run, ngspice slots on every core (``benches/slots.py``), budgets
       per bench.
     - ``.ci/run`` on a clean clone confined to 2 cores, ``doc/devices.md``: commit 29a9c07, 126.4 CPU-minutes and 97.6 minutes, exit 0; the loop bench at ff (32.70), the code-step bench at ff (8.14) and the power bench (5.63) over their own budgets with the other six cores busy (``budget-bench-cpu``).
   * - M2
     - The transistor run spent most of its 46.6 ns outside lock and showed at most one dither
       move, on rising edges only.
     - medium
     - A bench-only wrapper (``model/lq_cosim_track.sv``) presets the logic at time 0 in TRACK,
       locked, at the settling run's code; no register write and no stepped flip search; the
       flip is read from the run's own dither; quarter error on both edges of both outputs.
     - ``loop`` bench: 26.8 to 27.0 ns of transistor time, two dither alternations before the
       step at every corner, ``quarter_err_ps`` 0.799 / 1.091 / 1.365 ps (tt / ss / ff), 8.6 to 9.1
       CPU-minutes a corner for the transistor run.
   * - M3
     - The code-step bench tested a down hand-over (C+1 f20 to C f63) that the tracker never
       makes and skipped the one it makes (C+1 f0 to C f43).
     - high
     - Changes generated from ``lq_track``'s step rules: fine steps of 1 to 16 at the lock code,
       both hand-overs at every boundary inside the coarse window of a code the count can load
       at 4.4 GHz, ``oe`` rising and a loss of lock; an Icarus test replays the sequence through
       ``lq_track``.
     - ``codestep`` bench, ``min_pulse`` 107.38 / 106.99 / 106.82 ps (tt / ss / ff); every hand-over tried
       landed.
   * - M4
     - No transistor run showed the TDC's count.
     - medium
     - The loop bench's held run holds the measurement code with ``tdc_en`` high for one ck_div
       cycle; the word is decoded by the logic itself in Icarus (``model/lq_tdc_first.sv``).
     - ``loop`` bench, ``tdc_first_err_steps`` -13 / -8 / -30 (tt / ss / ff) on the first cut's
       TDC, against the model's -4 / -10 / -7 at 4 GHz (design note 67; cause in note 86). After
       the TDC's change (loop bench by hand on the TDC commits (1243411 to d2bbc9c)): +1 / 0 / -2.
   * - M5
     - The ripple bench held ``ld`` with a source in place of the divider and timed rising edges
       only.
     - medium
     - The real ``lq_div8`` on the rippled supply drives the segments' ``ld``; both edges of
       ``out0``, ``out90`` and the quarter are timed; the quasi-static answer comes from the same
       deck.
     - ``ripple`` bench, ``supply_jitter`` 1.957 / 2.350 / 1.481 ps pp (tt / ss / ff), 0.21 to 0.34 ps more
       than before, from ``ld``'s pattern on the slave (design note 72).
   * - M6
     - Coarse hand-overs chop ``out`` at ss: C1 f63 to C2 f20 gives 95.6 ps at 4.4 GHz.
     - high
     - Mechanism found, not mended (design notes 80 and 81). Element 2 switches live in the
       window after the output's rise. At this code the window lasts 20.8 ps, element 2's pass
       rises 37.6 ps after the output and only 5 ps before the input's fall reaches it, so the
       falling edge still turns at element 2 while the fine lines have already landed, and sees
       C1 f20. An even element needs a window of about 41 ps at ss. Within reach of the tracker
       at ss lies only C0|C1 (element 1), which is clean; the ss lock position lies 1.9 fine
       steps below the point where a count could load C1 (design note 71). With the mismatch
       bench's 8 seeds the slow process holds C0 f12 to C0 f42 at ss and at most C1 f13 at
       slow_cold, so no tracker step at a held code reaches C1|C2 (design note 107).
     - ``benches/seg_latch.sp`` at ss and a sweep of the hand-overs C0|C1 to C3|C4 at 3.6, 4.0
       and 4.4 GHz (design note 80); code-step bench at ss; the mismatch bench's held codes at
       ss, ss_passives_low and slow_cold (``make mismatch-check CORNER=ss``, ``--corner slow_cold``); listed
       (``crossing-seg-latch-ss``).
   * - M7
     - At ss the count cannot tell 3.6 from 4.4 GHz: the period falls into the tap gap at the
       first segment boundary.
     - high
     - The measurement code clears the fine bits and each segment's output is a tap, so the
       pitch is at most 1.2 coarse steps everywhere; the samplers are clocked inverters, which
       no longer slow the edge they measure; the decode adds an offset per count, fitted with
       the table and K0 on the three corners' fits (design notes 85 to 88).
     - Model bench ``first_code_err_*`` -2 / 0 / +6 (tt), -6 / -1 / +1 (ss), 0 / +1 / +8 (ff) at
       3.6 / 4.0 / 4.4 GHz, lock rows met at every corner; loop bench ``tdc_first_err_steps``
       +1 / 0 / -2 (tt / ss / ff) (runs by hand on the TDC commits (1243411 to d2bbc9c), datasheet).
   * - M8
     - The whole-loop table could not be traced to its run.
     - low
     - The datasheet's whole-loop table names the revision that made it (commit 3223758, before
       the records of commit 4f9046e) and is rerun at the release.
     - ``make loop-full`` at every corner at the release; listed (``release-loop-full``).
   * - M9
     - The loop deck's ck_div drove only a bridge; power was averaged over the first cycle after
       a ``uic`` start; 91 of the logic's pins took activity from the VCD.
     - low
     - ck_div loaded by the input of one kit BUFx24 (2.35 fF, ``benches/ckdiv_load.tcl``) in
       every loop deck; power over ck_div cycles 4 and 5; the synthesised netlist itself
       simulated for the VCD.
     - ``loop`` and ``power`` benches: every one of the logic's 14576 pins annotated,
       ``logic_default_activity_pct`` 0; ``power`` 0.423 mW (logic 0.221).
   * - Q1
     - The whole specification did not fit 200 CPU-minutes on 2 cores; the latch fault's reruns
       of the code-step bench cost 36.
     - medium
     - The latch fault is a command fault (``benches/seg_step.py``, one segment at ss, about 0.5
       CPU-minutes); budgets per bench from 2-core measurements.
     - The fault's own test: 110.6 ps clean, 98.5 and 98.1 ps with the patch; ``.ci/run`` on 2
       cores (M1).
   * - Q2
     - A start at time 0 still needs the flip, and a stepped flip search of its own would add 4.8
       to 6.3 CPU-minutes a corner.
     - medium
     - The settling run is calibrated from the held transistor run alone and the transistor run
       starts at its settled code; the flip is read from the transistor run's dither.
     - ``loop`` bench: the settled code was one step above the transistor flip at every corner
       (``settle_flip_err_steps`` 1); at ff the settling run needed its one repeat (design note
       65).
   * - Q3
     - A start 6 steps off makes the agreement trivial, and a model one cycle late would still
       agree when both runs correct on the same rise.
     - medium
     - Start in lock, two dither alternations, then the frequency step of 7.5 fine steps
       mid-run; corrections counted from the third ck_div rise; stop one cycle after the third
       correction after the step.
     - ``loop`` bench, ``step_err_pct`` 6.38 / 6.33 / 13.88 % (tt / ss / ff); model and transistors take
       the same codes at the same rises (design note 66).
   * - Q4
     - Skipping changes that cannot land does not bring the code-step bench to 6 CPU-minutes a
       corner.
     - medium
     - Budget 8 a corner; the tracker's +-1 coarse window bounds the hand-overs; every run
       decides landing from its own waveform.
     - ``codestep`` bench, 5.92 / 5.13 / 8.14 in the 2-core CI run of commit 29a9c07 (other cores busy), 4.48 / 3.50 / 5.69 in a 2-core run of da3854f cut off by a restart CPU-minutes (tt / ss / ff) on 2 cores.
   * - Q5
     - Flip codes taken from four bench segments leave out the line's in-place excess, so the
       mismatch rows would fail at ss with no mismatch.
     - high
     - The mismatch bench measures the nominal in-place flip on the core once a corner and adds
       each block's change per seed.
     - ``benches/mismatch.py``: the whole core at 3.6 and 4.4 GHz, the code moved by the detector's
       ``ld``-low decisions until two adjacent codes bracket its flip (C1 f38 / C1 f9 at tt, C0
       f39 / C0 f14 at ss, C3 f14 / C2 f12 at ff, two codes a run); with no mismatch the quarter
       error at the flip pair is 1.30 / 0.98, 0.88 / 1.30 and 0.75 / 0.90 ps (tt, ss, ff); over the
       seeds ``quarter_3g6`` 3.22 / 4.30 / 1.85 ps and ``quarter_4g4`` 2.81 / 4.18 / 2.18 ps;
       7.4 to 8.3 CPU-minutes a corner on the 8-core machine under load (by hand, commit e484cb0).
   * - N1
     - The quarter error has no margin beyond the fixed seeds: one of 16 further seeds gave 6.57
       ps at ss, 3.6 GHz, and systematic plus three sigma is about 5.3 ps against 3.4.
     - high
     - The bench prints systematic plus three sigma beside the rows (``quarter_3sigma_ps_*``,
       ``duty_3sigma_*``); ``make mismatch-wide`` runs 32 further seeds (1001 to 1032) outside CI.
       Matching bought in the output buffer's timing path (slvt, design note 121); two segment
       attempts measured and not taken (notes 115 to 117). The slave's spread (1.6 ps at ss) is
       now the largest term.
     - ``mismatch`` bench and ``make mismatch-wide`` at every corner (datasheet, section
       Mismatch). ``quarter_4g4`` misses at ss and stands in ``signoff/pending`` with its
       figure and attempts, as do the three-sigma budget and the wide run's worst.
   * - N2
     - The bench stopped on an unseen seed (a 15 ps window for code B), and no bench wrote a
       latch under mismatch.
     - high
     - Code A's rise is held 0.75 of a period so every master gets 90 to 140 ps to load B; a deck
       that does not hold its codes is rerun with settling periods; a flip bracketed by two decks
       is taken between them (design notes 118, 120). ``make handover-mismatch`` writes the
       tracker's C0|C1 hand-overs into the five segments of the 8 seeds with the real divider; it
       found late bits at every corner from a runt window that ``ld``'s rise opens (note 119).
     - Seeds 9 to 24 at tt run without a stop (note 120); ``make mismatch-wide`` runs its 32 seeds
       at tt, ss and ff without a stop after the mends of notes 122 and 124. ``make handover-mismatch`` at commit
       919b9f6: 116 / 54 / 7 late bits at ss / tt / ff. The armed window is now taken (design
       note 125), and at the lock codes the same bench finds no late bit and no mixed code at
       any corner (note 128; second table, R2 and R3).
   * - N3
     - Three mismatch rows were met by a netlist rewrite (``m`` one-fin devices drawing sigma /
       sqrt(m)), not by the circuit.
     - high
     - One offset of sigvt a device as drawn, whatever its ``nfin`` and ``m``; instances in
       parallel on the same four nets share one (``Copier``, with tests; design note 111). The
       datasheet states the rule once.
     - ``mismatch`` bench at every corner: at 39efefb 3.61 / 3.95, 5.41 / 5.85 and 3.78 / 3.15
       ps (tt, ss, ff); after the output buffer's change see the datasheet.
   * - N4
     - ``min_pulse``, ``supply_jitter`` at ss and the TDC's first code at ff fell with the input
       buffer's 2-fin replica stages, untraced.
     - medium
     - Traced (design notes 112 to 114): the slave's lock code in the code-step bench and its
       slower rise; the ``ld``-dependent load of the slave's window gate on ``ck_s``; the tap
       table centring a count across a jump of the target code at ff. No mend taken; the
       output buffer's change brought the ripple figure at ss back to 2.49 ps pp.
     - ``codestep`` at tt and ``ripple`` at ss at e4351fa and 39efefb; ``tools.tap_table`` on
       both fits; a one-coarse-code table in the model bench at ff (working tree only).
   * - N5
     - CPU-minutes on 8 busy cores are not the 2-core budget.
     - medium
     - Budgets stay the 2-core figures; ``doc/devices.md`` says which figures come from which
       machine.
     - The 2-core CI run of each landing (``doc/devices.md``).
   * - N6
     - The per-block sum was checked against whole cores before the input buffer changed, and
       the line decks ran at one code a frequency while a seed's flip lay up to 3.7 codes away.
     - medium
     - Each seed's line deck runs within one code of its own flip (a second deck where the
       first lies farther); ``make mismatch-check`` rerun at ss and ff.
     - ``mismatch`` bench (``line_deck_offset_codes_*``); ``make mismatch-check`` at ss and ff
       at commit 67de776 on the saved bench runs of the current cells, after the mends of design
       note 124: the flip pair agrees in 7 and 8 of 8 seeds at ss and 8 and 7 at ff (3.6 / 4.4
       GHz), the worst quarter error of each corner within 0.06 ps (ss) and 0.21 ps (ff) of the
       whole cores'; the same at tt (commit 56439d8): 6 and 8 of 8, within 0.02 ps (datasheet,
       section Mismatch).
   * - N7
     - The transistor run holds a lock that it was given; the whole loop from reset was last run
       at 3223758.
     - medium
     - None for the row (the specification's two-run split). ``make loop-full`` now runs the
       whole transistor core and the logic from reset: MEASURE with the TDC on transistors,
       SEARCH, TRACK and the lock flag set by the logic, no register written.
     - ``make loop-full`` at tt, ss and ff at commit e3e51ce (datasheet, section Whole
       transistor loop): locked from reset at every corner, flag at 46.69 / 46.72 / 46.67 ns,
       first code C1 f13 / C0 f20 / C2 f13, worst quarter error 1.48 / 1.59 / 0.87 ps (tt / ss /
       ff). The row still takes the two-run split in CI.
   * - N8
     - ``model_agreement`` compares the transistors with a model fitted from the same run.
     - high
     - The loop bench reruns the model bench's block decks (``model/fit.py``) in its own folder
       and compares the transistor run with that model, started at the same code with the same
       step; the own-run fit is printed beside it and feeds nothing (design note 127).
     - ``model_agreement`` at every corner (loop bench): 5.72 / 18.87 / 1.26 % by hand at
       8aa4f54; the CI figures are in the datasheet. The detector offset in place is still about
       0.9 ps off at ss (``model-pd-offset-in-place``). A unit test gives ``step_error_pct`` a
       response one decision cycle late (100.8 %) and one with half the fine slope (42.7 %)
       against a committed tt transistor response.
   * - N9
     - (checked, not a fault) ``measure.decision_zero`` takes its zero from the moves it judges.
     - low
     - A logic of the wrong sign makes the deciding samples overlap, which fails; after the
       step each move must also follow the step's sign. No change.
     - Unit tests of ``decision_zero``.
   * - N10
     - One K for all corners: at ff, 0.735 V, 125 C a hand-over in lock landed 14 fine steps
       off, moving ``out90`` 7.98 ps.
     - high
     - Slave's own bus; masters search equal delay, slave held.
     - ``handover_quarter``, every crossing: 1.37 to 2.92 ps.


Review of the one-offset-a-device landings and of the quadrature calibration
----------------------------------------------------------------------------

This reading numbers its cases R1 to R10 again; they are not the plan's R1 to R12 above. R6 to
R10 concern the quadrature calibration, which is not built yet, so they stay open until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and where it stands
   * - R1
     - The quarter error over mismatch has no margin by open-loop matching: 16 unseen seeds miss
       at tt, 4.4 GHz (5.06 ps), and the 8 fixed seeds miss at ss, 4.4 GHz (5.26 ps) after three
       recorded attempts.
     - high
     - The output path calibrates itself: out90's rise and fall trims set by a quadrature
       detector at the outputs.
     - Next stage: the calibration blocks, logic and model are not built (``signoff/pending``);
       ``quarter_4g4`` at ss stays pending with its attempts.
   * - R2
     - ``ld`` rises inside a master's in & out window and opens a runt: 54 late bits and 3 mixed
       codes at tt on the 8 seeds (design note 119).
     - high
     - The armed window, arm = ld & (a | arm), is taken in every segment (design note 125); the
       model's window and the behavioural segment follow it, and the tap table and fits were
       rerun (note 126).
     - ``make handover-mismatch`` at the lock codes, tt, ss and ff: no late bit and no mixed code
       (design note 128). ``make bench-random-reset``: every random word reaches the
       measurement code at every corner. The latch fault on the armed gate is caught in CI.
   * - R3
     - The C0 f63 -> C1 f20 case at ss, 4.4 GHz lies 25 ps over T/4, at codes the loop never
       holds there.
     - medium
     - The hand-overs are written at the coarse boundary nearest the seeds' own lock codes at
       each corner and frequency; the ss case is kept as a listed case outside lock.
     - ``make handover-mismatch`` at tt, ss and ff (commit 939dc56): the ss, 4.4 GHz C0|C1 case
       leaves 27 late bits and one mixed code, outside lock. At the lock codes the masters' high
       time falls to 87.71 ps (tt) and 94.39 ps (ff) at 4.4 GHz on the old code C f63, the fine
       bank's edge balance (note 128, ``handover-master-pulse`` in ``signoff/pending``); the
       outputs keep 106.97 ps or more.
   * - R4
     - CI's cost measured on 2 cores moved 2.6-fold with the machine.
     - medium
     - One ``.ci/run`` at the end on the machine as it is, within 150 CPU-minutes; no separate
       2-core run.
     - ``.ci/run`` on a clean clone of commit 5b0fec9 on this 8-core machine (own TMPDIR, empty
       HOME): exit 0, ``SIGNOFF OPEN``, 31.4 minutes and 153.8 CPU-minutes, over the 150 aimed
       at (``budget-bench-cpu`` in ``signoff/pending``; ``doc/devices.md``).
   * - R5
     - The systematic rise/fall term was never attempted (nominal quarter error 2.49 / 2.26 /
       1.43 ps at 4.4 GHz).
     - medium
     - With both edges trimmed the trims must cover it; the slave's and buffers' edge balance is
       still aimed at.
     - Open: ``budget-quarter-systematic`` and ``budget-seg-rise-fall`` in ``signoff/pending``.
   * - R6
     - A trim of the mean skew leaves half the rise/fall difference (seed 7 at ss near 4 ps).
     - high
     - Trim out90's rise and fall each, from a second decision on AND(o0, !o90) against AND(!o0,
       o90).
     - Next stage: open until the calibration is built.
   * - R7
     - The detector's zero would carry its own mismatch (about 20 untrimmed devices ahead of the
       comparators, 1.5 to 2 ps at three sigma).
     - high
     - Offset trim with each pair of filter outputs tied at vdd/2; a second search with the
       receivers' inputs exchanged, each trim ending at the mean of its two codes.
     - Next stage: open until the calibration is built.
   * - R8
     - A binary search's first move on live outputs (7 to 9.6 ps at ss) chops a 4.4 GHz pulse.
     - high
     - Moves of at most 2.5 ps (4, 2, 1 steps), counted as code changes in the code-step bench
       and the model's rows.
     - Next stage: open until the calibration is built.
   * - R9
     - Decisions taken while the filters leave the rails pick the wrong side.
     - medium
     - Decide only once ``oe`` has been high for 2 cycles; trims held on ``ref_lost`` and kept
       through the relock.
     - Next stage: open until the calibration is built.
   * - R10
     - Each seed's own closed calibration on transistors costs 30 to 60 CPU-minutes a corner.
     - medium
     - Short per-seed decks in the mismatch bench (duties against trim codes, the comparator's
       residual), the closed calibration in ``make mismatch-check`` outside CI.
     - Next stage: open until the calibration is built.
