# Review table: findings R1 to R12 of the plan's review, and what covers each

One row for each finding of the plan's review. "Run" names the bench or test; the result is
what that run printed (schematic, ASAP7 models), or `pending` with the part that will carry it.
The second review's cases are in `doc/design_review.rst`.

| # | finding | test or run | result |
|---|---|---|---|
| R1 | unequal segment output loads | `benches/core_segs.sp` (`make bench-core-segs`): the five segments' delays in place in `lq_core` at one code; design: every segment output drives one segment input and one standard input, ck_m/ck_pd/ck_s/ck_o drive equal loads (`cells/lq_core.sp`) | fails the 0.5 ps budget: spread 3.54 ps before the replica loads were equalised, 2.71 ps after (tt, C1 f38: 66.39 / 68.50 / 68.51 / 67.89 ps master, 65.80 ps slave); replica skew 0.34 ps. The settled loop's quarter error (no mismatch) stays under 1 ps (`loop_quarter`); `quarter_*` pending (bench-mismatch) |
| R2 | shared code registers too slow for their window | `benches/seg_latch.sp` (`make bench-latch CORNER=ss`): window opening to the last switched node, against 46.8 ps; design: each segment has its own latches, opened by its own output | fails the 46.8 ps budget: after the fix (entry 8 of `doc/design-notes.md`) every node lands, the last 61.5 ps after the window opens at tt, 128 ps at ss (old code's window 36 ps); before the fix 86.2 / 113.7 ps and codes lost. `min_pulse` pending (bench-codestep) |
| R3 | code registers without reset, clocked by the segment they program | `benches/seg_random.py` (`make bench-random`): segment from random latch words, rst_n held high; design: preset to the measurement code on rst_n, prefix decode (any word gives one turn point, element 8 always turns) | passed: 8 seeded words at tt, ss and ff, every start passes edges in periods 1 to 3 (`random_stuck = 0`); the all-ones word is not among the seeds (checked once by hand at ss: passes, 222 ps) |
| R4 | update strobe and decision latency | `tests/rtl/tb_loop.sv` (make test): steps exactly 2 rises apart, decisions read 2 rises after the code they judge, alternation and lock; `ld` = ck_div low from `lq_div8` | passed (180 checks of tests/rtl, 0 failed, make test) |
| R5 | search too short for the TDC's residual | fine preset from the count's fraction in `rtl/lq_tdc_decode.sv`, `tests/rtl/tb_decode.sv` known answers; lock rows in the model | decode: passed in make test; lock rows: pending (bench-model) |
| R6 | relock after a reference stop waited on hclk | `lq_refdet` (transistors) with `benches/bench_refdet.sp`; blanking of 3 cycles in `tests/rtl/tb_loop.sv`; `refstop_hold`, `refstop_relock` in the model | refdet bench: set 2.48 / 4.99 / 1.12 ns stopped low and 2.42 / 4.84 / 1.09 ns stopped high, clear 63 to 106 ps, no false set at 3.6 GHz (tt / ss / ff); RTL: passed; model rows: pending (bench-model) |
| R7 | test start from override codes fought the coarse window | `tests/rtl/tb_loop.sv` case G (override at C1, C6 accepted, C0, C7 rejected with the bench's fit); the transistor loop bench starts from override codes (`model/bench.py --loop`) and its run time is recorded | RTL: passed. Transistor loop: starts from override codes at every corner and settles (locked at every corner in signoff, settled from 45.2 / 45.2 / 49.4 ns, tt / ss / ff, 70 ns runs); no whole-step jump or re-acquisition seen; run time about 57 minutes a corner (see R10) |
| R8 | a sign() detector in the model hides harmonic lock | the edge-time model | pending (bench-model) |
| R9 | the planned logic fault could not fail its row | the `[[fault]]` of re-acquisition from hclk, caught by `refstop_hold` | pending (fault-hclk-reacq) |
| R10 | simulation cost over CI's budget | `doc/devices.md`: device count per block and run-cost table | device table in `doc/devices.md`: segment 266, core 1802 (budgets 300, 2000). The closed loop costs 36 to 40 minutes of ngspice for 60 ns, 50 to 55 minutes with its lock-point runs and 70 ns (signoff run): over the 25-minute aim and over 30 minutes a corner; not split yet (the specification's two-run split is the next step if it stays so) |
| R11 | quarter-error budget dropped terms | `quarter_3g6`, `quarter_4g4` over the mismatch run with the master and detector per seed | pending (bench-mismatch) |
| R12 | enables at a corner-dependent phase; outputs during re-acquisition | `lq_div8` strobe retimed on ck (`benches/bench_div8.sp`); `lq_obuf` enable retimed on its own input (`benches/bench_obuf.sp`); logic: oe falls and 2 cycles pass before MEASURE on loss of lock (`tests/rtl/tb_loop.sv`, case of loss at a code end); code-step case of a loss of lock while enabled | strobe spans exactly one ck fall, the second after ck_div rises, at every corner; out never shows a runt while oe toggles at 32 phases and by bisection at the capture boundary (least high time 124.2 ps); RTL loss-of-lock case passed; code-step case pending (bench-codestep) |
