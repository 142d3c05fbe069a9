# Lerka-Quad

Lerka-Quad is a digital delay-locked loop on the ASAP7 predictive kit that gives a 4 GHz
serial-link transmitter its quarter-cycle clock: `out90` trails `out0` by T/4 (62.5 ps at 4 GHz),
both leaving through identical output buffers, so the shift is deskewed against them. It runs at
0.7 V +-5 % from -40 to 125 C and locks over 3.6 to 4.4 GHz. A flash TDC measures one period on
the master line's taps and sets the coarse code (no harmonic lock); bang-bang fine tracking then
holds lock. It is a pre-layout design: every analog block is a hand-written transistor netlist
(`cells/`), the logic is synthesisable SystemVerilog (`rtl/`) co-simulated in ngspice.

```
ck_pad -> lq_inbuf -+- ck_m  -> seg1 -> seg2 -> seg3 -> seg4 --> lq_bbpd (d)       -> bb_q --+
                    |- ck_pd ------------------------------------> lq_bbpd (ck)              |
                    |- ck_s  -> slave seg --> lq_obuf -> out90 (10 fF)                        |
                    |- ck_o  ----------------> lq_obuf -> out0  (10 fF)                        |
                    +- ck_x  -> lq_div8 -> ck_div, ld, strobe;  lq_refdet -> ref_lost ------->|
           taps of seg1..seg4 -> lq_tdc (one marked ck fall) -> q[32] ----------------------->|
 lq_logic (SV, on ck_div; registers on hclk) -> code bus c[8], f[6] -> every segment's latch   |
                                            -> tdc_en, oe, lock, cal_fail  <------------------+
```

## Results

Figures from schematic (transistor) runs on the ASAP7 models unless marked; no layout exists on
ASAP7. `pending` means not measured yet; every such row stands in `signoff/pending`. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; today the verdict is `SIGNOFF OPEN`
(`make test` on a clean clone of commit aa3a143: 6 of 25 rows met, every other row pending).
The loop's figures are from that run (70 ns at each corner); the closed-loop lock transient is
`doc/lock_transient.png` (by-hand 60 ns runs of the same netlists, `tools/plot_lock.py`).

| row | what | limit | value | corner | run |
|---|---|---|---|---|---|
| `lock_3g6` | lock from reset, 3.6 GHz (model) | <= 60 ns | pending | all | model not built |
| `lock_4g0` | lock from reset, 4.0 GHz (model) | <= 60 ns | pending | all | model not built |
| `lock_4g4` | lock from reset, 4.4 GHz (model) | <= 60 ns | pending | all | model not built |
| `no_harmonic_lock` | starts up to 2T that settle elsewhere than T (model) | 0 runs | pending | all | model not built |
| `refstop_hold` | code steps during a 50 ns reference stop (model) | 0 | pending | all | model not built |
| `refstop_relock` | lock back after the stop (model) | <= 60 ns | pending | all | model not built |
| `range_fast_end` | segment's least delay, C0 f0 | <= 56.8 ps | 32.9 / 45.0 / 24.5 ps | tt / ss / ff | signoff bench `model` (`model/bench.py --model`, 3 GHz input), schematic |
| `range_slow_end` | segment's greatest delay, C7 f63 | >= 69.4 ps | 166.9 / 225.8 / 128.1 ps | tt / ss / ff | signoff bench `model`, schematic |
| `fine_covers_coarse` | fine range over one coarse step, least over C | >= 1.0 | 1.49 / 1.29 / 1.82 | tt / ss / ff | signoff bench `model`, schematic |
| `loop_lock_tt` | closed transistor loop locks and holds (tt) | >= 1 | 1 | tt | signoff bench `loop` (`model/bench.py --loop`, 70 ns), schematic |
| `loop_lock` | closed transistor loop locks and holds | >= 1 | 1 / 1 / 1 | tt / ss / ff | signoff bench `loop`, schematic |
| `loop_quarter` | quarter error of the settled loop, worst | <= 5 ps | 0.54 / 0.60 / 0.87 ps | tt / ss / ff | signoff bench `loop`, schematic, no mismatch |
| `model_agreement` | model against transistors, phase step | <= 20 % | pending | all | model not built |
| `quarter_3g6` | quarter error over mismatch, 3.6 GHz | <= 5 ps | pending | all | mismatch bench not built |
| `quarter_4g4` | quarter error over mismatch, 4.4 GHz | <= 5 ps | pending | all | mismatch bench not built |
| `duty_low` | least duty over mismatch | >= 47 % | pending | all | mismatch bench not built |
| `duty_high` | greatest duty over mismatch | <= 53 % | pending | all | mismatch bench not built |
| `min_pulse` | least high or low time through code changes, 4.4 GHz | >= 100 ps | pending | all | code-step bench not built |
| `supply_jitter` | jitter for 7 mV pp ripple at 50 MHz | <= 3 ps pp | pending | all | ripple bench not built |
| `power` | power at 4 GHz, 10 fF loads | <= 2 mW | pending | tt | power bench not built |
| `logic_bench` | failed checks of the logic's bench around the model | 0 | pending | tt | not built (unit benches tests/rtl: 180 passed, 0 failed, make test) |
| `logic_reset` | outputs unknown after reset (Icarus) | 0 | pending | tt | no signoff bench yet (tests/rtl/tb_reset.sv: 0, make test) |
| `flow_setup` | setup slack, slow and fast, 5 % derate | >= 0 ns | pending | tt | flow not built |
| `flow_hold` | hold slack, slow and fast, 5 % derate | >= 0 ns | pending | tt | flow not built |
| `flow_drc` | routing violations | 0 | pending | tt | flow not built |
| `random_jitter` | added random jitter, 10 kHz to 100 MHz (stretch, estimate) | <= 0.4 ps rms | pending | all | noise estimate not built |

## Set-up on a fresh machine

The project needs the machine's EDA image: ngspice 45 with OSDI, Icarus Verilog 13, Yosys, the
ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off tool (`signoff help`).
Python needs numpy and pytest (`.ci/run` installs them).

    make        # builds the co-simulated logic and runs the closed transistor loop at tt
    make test   # unit tests (Python, RTL), then signoff run on each configuration in signoff/

`make test` is the test command that `.ci/run` calls; it ends with `signoff run`, whose last
line is `SIGNOFF PASS`, `OPEN` (every failure is pending), `FAIL` or `ERROR`. Only `SIGNOFF
PASS` is signed off. Block benches: `make bench-seg CORNER=ss`, `make bench-latch`,
`make bench-random`, `make bench-core-segs`, `make bench-refdet` and the rest in the Makefile.

## Layout of the repository

`cells/` analog blocks (one a file) and `lq_core.sp`, which wires them; `rtl/` the logic and its
co-simulation wrapper; `model/` the loop bench and the measurements; `benches/` plain ngspice
decks and their runners; `signoff/` the configuration, the locked limits and `pending`;
`tests/` unit tests (`tests/cases/` own inputs); `doc/` datasheet, design notes, review table,
device and run-cost tables, plots; `doc/design_review.rst` the second review's cases.
