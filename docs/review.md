# Review table: findings R1 to R12 of the plan's review, and what covers each

One row for each finding of the plan's review. "Run" names the bench or test; the result is
what that run printed (schematic, ASAP7 models), or `pending` with the part that will carry it.
The second review's cases are in `doc/design_review.rst`.

| # | finding | test or run | result |
|---|---|---|---|
| R1 | unequal segment output loads | `benches/core_segs.sp` (`make bench-core-segs`): the five segments' delays in place in `lq_core` at one code; design: every segment output drives one segment input and one standard input, ck_m/ck_pd/ck_s/ck_o drive equal loads (`cells/lq_core.sp`) | R1_RESULT |
| R2 | shared code registers too slow for their window | `benches/seg_latch.sp` (`make bench-latch CORNER=ss`): window opening to the last switched node, against 46.8 ps; design: each segment has its own latches, opened by its own output | R2_RESULT |
| R3 | code registers without reset, clocked by the segment they program | `benches/seg_random.py` (`make bench-random`): segment from random latch words, rst_n held high; design: preset to the measurement code on rst_n, prefix decode (any word gives one turn point, element 8 always turns) | R3_RESULT |
| R4 | update strobe and decision latency | `tests/rtl/tb_loop.sv` (make test): steps exactly 2 rises apart, decisions read 2 rises after the code they judge, alternation and lock; `ld` = ck_div low from `lq_div8` | passed (180 checks of tests/rtl, 0 failed, make test) |
| R5 | search too short for the TDC's residual | fine preset from the count's fraction in `rtl/lq_tdc_decode.sv`, `tests/rtl/tb_decode.sv` known answers; lock rows in the model | decode: passed in make test; lock rows: pending (bench-model) |
| R6 | relock after a reference stop waited on hclk | `lq_refdet` (transistors) with `benches/bench_refdet.sp`; blanking of 3 cycles in `tests/rtl/tb_loop.sv`; `refstop_hold`, `refstop_relock` in the model | refdet bench: R6_RESULT; RTL: passed; model rows: pending (bench-model) |
| R7 | test start from override codes fought the coarse window | `tests/rtl/tb_loop.sv` case G (override at C1, C6 accepted, C0, C7 rejected with the bench's fit); the transistor loop bench starts from override codes (`model/bench.py --loop`) and its run time is recorded | R7_RESULT |
| R8 | a sign() detector in the model hides harmonic lock | the edge-time model | pending (bench-model) |
| R9 | the planned logic fault could not fail its row | the `[[fault]]` of re-acquisition from hclk, caught by `refstop_hold` | pending (fault-hclk-reacq) |
| R10 | simulation cost over CI's budget | `docs/devices.md`: device count per block and run-cost table | R10_RESULT |
| R11 | quarter-error budget dropped terms | `quarter_3g6`, `quarter_4g4` over the mismatch run with the master and detector per seed | pending (bench-mismatch) |
| R12 | enables at a corner-dependent phase; outputs during re-acquisition | `lq_div8` strobe retimed on ck (`benches/bench_div8.sp`); `lq_obuf` enable retimed on its own input (`benches/bench_obuf.sp`); logic: oe falls and 2 cycles pass before MEASURE on loss of lock (`tests/rtl/tb_loop.sv`, case of loss at a code end); code-step case of a loss of lock while enabled | R12_RESULT |
