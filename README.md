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
line of `SIGNOFF PASS` from `signoff run` is signed off; today the verdict is `SIGNOFF OPEN`.

RESULTS_TABLE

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
`tests/` unit tests (`tests/cases/` own inputs); `docs/` datasheet, design notes, review table,
device and run-cost tables, plots; `doc/design_review.rst` the second review's cases.
