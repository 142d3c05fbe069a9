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

## Closed loop (model/bench.py --loop)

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
