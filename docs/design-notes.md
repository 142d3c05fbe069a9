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

## Logic and co-simulation

8. **Wide co-simulation ports garbled.** With the wrapper's input as one 57-bit port, ck_div
   arrived on an output bit. Cause: ngspice's Icarus bridge passes each port as one 32-bit word.
   Fix: each vector is split into ports of at most 32 bits, highest first; ngspice still sees one
   57-pin input and one 34-pin output vector.
9. **Reset test saw every output unknown.** The bench started `rst_n` at 0, so no flop saw a
   reset edge. Fix: `rst_n` starts unknown, then goes low.
10. **A bench hung under a planted slip.** An unbounded wait for a quiet cycle. Fix: every wait is
    bounded by a count and fails when exhausted.
