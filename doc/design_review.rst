Second review of the plan: cases kept
=====================================

Cases raised by reading the plan and the specification (nothing was simulated by the review).
Each entry says what the case is, what the project does about it, and where it stands. The
project's own review table of the first round is ``doc/review.md``.

1. One decode fit for every corner
----------------------------------

A chip leaves reset with one stored pair of decode constants (gain, offset K0, fine steps per
coarse step K); it cannot know its corner, and a register write on a slow ``hclk`` would eat most
of the 60 ns lock budget. Fitting them per corner in the bench would hide a shared fit's error.

Handled in part: the constants are reset values of the logic (``rtl/lq_logic.sv``: GAIN 21,
K0 154, K 44, in Q.6 where fractional), taken once from the transistor segment at the typical
corner, and the same values are used at every corner. Because the taps and the coarse step are
both made of the same NAND stages, the count scales with the corner as the coarse step does, so
one fit is expected to hold; whether it does is shown only when the model's lock rows run at
every corner with these values unchanged (``bench-model`` in ``signoff/pending``).

2. Taps only where T can fall let a slow part measure 2T
--------------------------------------------------------

If the first tap lies past the end of the first run, the decoder finds the next run and sets the
code for two periods.

Handled in the design: the 32 taps start two gate stages into the first segment and run every
two stages to the end of the fourth, so at every corner many taps lie inside the first run (at
the slowest corner and 4.4 GHz the first run ends near tap 7 to 8 of 32). The decoding test with
mismatched tap times at ss and 4.4 GHz is not built yet (``bench-tdc`` in ``signoff/pending``).

3. The mismatch bench must include the master line and detector
----------------------------------------------------------------

The quarter error after lock depends on the code that each part's own mismatched master and
detector choose; an output-path deck at a given code misses that term.

Not built yet: the rule is written into the mismatch bench's entry in ``signoff/pending``
(``bench-mismatch``: per seed, the mismatched master and detector find the two adjacent codes
where the decision flips, the output path is measured at both, and the worse error is reported).
