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
 lq_logic (SV, on ck_div; registers on hclk) -> c[8], f[6] masters, cs[8], fs[6] slave latch  |
                                            -> tdc_en, oe, lock, cal_fail  <------------------+
```

## Results

Figures from schematic (transistor) runs on the ASAP7 models unless marked; no layout exists on
ASAP7. `pending` means not measured yet; every such row stands in `signoff/pending`. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. The rows below come from the last
complete CI record: `.ci/run` on a clean clone of commit e00a8ec on the 8-core machine as it was
(own TMPDIR, empty HOME): exit 0, `SIGNOFF OPEN`, 21 of 26 rows met, the three faults caught,
31.1 minutes and 158.7 CPU-minutes, over the 150 CPU-minutes aimed at (`doc/devices.md`,
`budget-bench-cpu` in `signoff/pending`). `model_agreement` and `quarter_4g4` miss at ss and
stand in `signoff/pending`. The datasheet (`doc/datasheet.md`) has every figure with its run.

| row | what | limit | value (tt / ss / ff) | run |
|---|---|---|---|---|
| `lock_3g6` | lock from reset, 3.6 GHz (model) | <= 60 ns | 52.05 / 52.07 / 52.03 ns | signoff bench `model`: fit on transistors at the corner, model closed around the RTL |
| `lock_4g0` | lock from reset, 4.0 GHz (model) | <= 60 ns | 46.95 / 46.98 / 46.93 ns | signoff bench `model` |
| `lock_4g4` | lock from reset, 4.4 GHz (model) | <= 60 ns | 42.78 / 42.81 / 42.76 ns | signoff bench `model` |
| `no_harmonic_lock` | starts up to 2T that settle elsewhere than T (model) | 0 runs | 0 / 0 / 0 of 15 | signoff bench `model` |
| `refstop_hold` | code steps during a 50 ns reference stop (model) | 0 | 0 / 0 / 0 | signoff bench `model`, stops low and high |
| `refstop_relock` | lock back after the stop (model) | <= 60 ns | 14.95 / 14.98 / 14.93 ns | signoff bench `model` |
| `range_fast_end` | least delay, C0 f0, of one segment in seg_tune.sp (replica driver, taps unloaded) | <= 56.8 ps | 33.82 / 45.90 / 25.58 ps | signoff bench `model`: segment table on transistors, 3 GHz input |
| `range_slow_end` | greatest delay, C7 f63, of one segment in seg_tune.sp (replica driver, taps unloaded) | >= 69.4 ps | 167.46 / 225.65 / 129.30 ps | signoff bench `model`, schematic |
| `fine_covers_coarse` | fine range over one coarse step, least over C, of one segment in seg_tune.sp (replica driver, taps unloaded) | >= 1.0 | 1.46 / 1.29 / 1.77 | signoff bench `model`, schematic |
| `loop_lock_tt` | closed loop locks and holds (tt) | >= 1 | 1 (tt) | signoff bench `loop`: settling run (behavioural segments and divider) and transistor run started in lock |
| `loop_lock` | closed loop locks and holds | >= 1 | 1 / 1 / 1 | signoff bench `loop`, both runs |
| `loop_quarter` | quarter error in lock, dither included, worst | <= 5 ps | 1.48 / 1.59 / 0.68 ps | signoff bench `loop`, transistor run, both edges of both outputs, no mismatch |
| `model_agreement` | model against transistors, frequency step | <= 20 % | 3.40 / **21.54** / 0.97 % (pending at ss) | signoff bench `loop`: the model as the model bench fits it from block decks rerun in the bench, started in lock at the transistor run's code, same step mid-run |
| `quarter_3g6` | quarter error over mismatch, 3.6 GHz | <= 5 ps | 3.34 / 4.78 / 3.22 ps | signoff bench `mismatch`: 8 fixed seeds, one offset of sigvt a device as drawn, flip on the whole core, each block's change, line decks at each seed's own flip, the output path at its two flip codes |
| `quarter_4g4` | quarter error over mismatch, 4.4 GHz | <= 5 ps | 3.32 / **5.98** / 3.11 ps (pending at ss) | signoff bench `mismatch` |
| `duty_low` | least duty over mismatch | >= 47 % | 48.52 / 48.31 / 49.04 % | signoff bench `mismatch`, out0 and out90 at 3.6 and 4.4 GHz |
| `duty_high` | greatest duty over mismatch | <= 53 % | 51.73 / 52.96 / 51.31 % | signoff bench `mismatch` |
| `min_pulse` | least high or low time through code changes, 4.4 GHz | >= 100 ps | 105.94 / 106.56 / 107.90 ps | signoff bench `codestep`: output path on transistors, changes from the tracker's step rules, the slave's hand-overs to the code of equal delay |
| `handover_quarter` | quarter error after the tracker's own coarse hand-over in lock, -40 / 125 C, 0.665 / 0.735 V | <= 5 ps | 2.21 / 2.92 / 1.93 ps (worst of four crossings) | signoff bench `handover` at -40 / 125 C and 0.665 / 0.735 V: output path on transistors, the logic around four such segments |
| `supply_jitter` | jitter for 7 mV pp ripple at 50 MHz, 3.6 GHz, codes held | <= 3 ps pp | 2.06 / 2.52 / 1.34 ps pp | signoff bench `ripple`: output path and divider on transistors, both edges, quasi-static check from vdd +-3.5 mV |
| `power` | power at 4 GHz, locked, 10 fF loads | <= 2 mW | 0.433 mW (tt) | signoff bench `power`: core on transistors 0.200 mW, logic 0.233 mW from OpenSTA on the synthesised netlist with its own activity |
| `logic_bench` | failed checks of the logic's bench around the model | 0 | 0 of 127 (tt) | signoff bench `logic` (cocotb on Icarus, typical fit) |
| `logic_reset` | outputs unknown after reset (Icarus) | 0 | 0 (tt) | signoff bench `logic` (tests/rtl/tb_reset.sv) |
| `flow_setup` | setup slack, slow and fast, 5 % derate | >= 0 ns | pending (tt) | flow not built |
| `flow_hold` | hold slack, slow and fast, 5 % derate | >= 0 ns | pending (tt) | flow not built |
| `flow_drc` | routing violations | 0 | pending (tt) | flow not built |
| `random_jitter` | added random jitter, 10 kHz to 100 MHz (stretch, estimate) | <= 0.4 ps rms | pending | noise estimate not built |

The whole transistor loop from reset, outside CI (`make loop-full`, one run a corner, commit
e3e51ce, schematic): the logic measures with the TDC on transistors, searches, tracks and sets
its own lock flag at 46.69 / 46.72 / 46.67 ns at tt / ss / ff, first code C1 f13 / C0 f20 / C2
f13, settled C1 f15|f16 / C0 f21|f22 / C2 f20|f21, worst quarter error on both edges of both
outputs 1.48 / 1.59 / 0.87 ps, about half an hour a corner. Its lock transient at tt:
`doc/lock_transient.png`; the model's lock from reset at tt: `doc/lock_model_tt.png`.
The crossings of the corners' ranges (`make crossings`, `doc/crossings.md`): 31 of 32 block
runs met; `seg_latch.sp` at ss with low passives leaves a hand-over away from lock at 95.6 ps.
The mismatch bench at the four crossings (by hand, commits 2a25ea5 and 593ef6d, when an
instance with m = n still drew n devices) met all four of its rows; it has not been rerun under
one offset a device. `make mismatch-wide` (32 further seeds, run through at every corner at
commit 1070aac: worst 4.31 / 6.25, 4.81 / 5.17 and 4.05 / 4.51 ps at tt, ss and ff), `make
mismatch-check` (the whole core of every seed beside the per-block sums, at tt, ss and ff) and
`make handover-mismatch` (the tracker's hand-overs at the boundary nearest the seeds' own lock
codes, written into the mismatch seeds' latches) are recorded in the datasheet's mismatch
section, failures too.

## Set-up on a fresh machine

The project needs the machine's EDA image: ngspice 45 with OSDI, Icarus Verilog 13, Yosys, the
ASAP7 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off tool (`signoff help`).
Python needs numpy, pytest and cocotb 2 (`.ci/run` installs them); the plots need matplotlib,
and `make crossings` needs tclsh:

    python3 -m pip install "numpy>=1.24" "pytest>=7" "cocotb>=2.1,<3" matplotlib
    make        # the model bench at tt: the fit on transistors, then the model closed around
                # the RTL from reset (lock times, harmonic starts, reference stops, calibration
                # failure) and build/model-tt/lock_model.png; 4 to 6 minutes here
    make test   # unit tests (Python, RTL), then signoff run on each configuration in signoff/
    make loop   # the loop bench's runs at tt (about 20 minutes here)

`make test` is the test command that `.ci/run` calls; it ends with `signoff run`, whose last
line is `SIGNOFF PASS`, `OPEN` (every failure is pending), `FAIL` or `ERROR`. Only `SIGNOFF
PASS` is signed off. Block benches: `make bench-seg CORNER=ss`, `make bench-latch`,
`make bench-random`, `make bench-random-reset` (random latch words through reset to the measurement code), `make bench-core-segs`, `make bench-outpath`, `make codestep`, `make handover CORNER=ff VDD=0.735 TEMP=125`, `make bench-step`,
`make bench-refdet` and the rest in the Makefile. Outside CI: `make loop-full CORNER=ss` (the
whole transistor loop from reset, about half an hour), `make mismatch-check CORNER=ss` (whole-core runs of the
mismatch seeds beside the bench's per-block sums), `make mismatch-wide CORNER=ss` (the mismatch
bench on 32 further seeds, 1001 to 1032), `make handover-mismatch CORNER=ss` (the tracker's
hand-overs at the seeds' lock codes written into the latches of the mismatch seeds' five segments) and `make crossings`.

Every ngspice run waits for one of the machine's slots (one a core, at least two; lock files in
the system's temporary folder), so benches started side by side share the machine.

You run a Python script from the repository's root as a module of the `model`, `benches` or
`tools` package, for example `python3 -m benches.ngrun benches/seg_tune.sp --corner ss` or
`python3 -m model.bench --model --corner tt`. Plain `pytest` from the root runs the unit tests,
because `pytest.ini` puts the root on its path.

## Layout of the repository

`cells/` analog blocks (one a file) and `lq_core.sp`, which wires them; `rtl/` the logic and its
co-simulation wrapper; `model/` the loop bench, the measurements and the behavioural segment and
divider of the settling run (`model/behavioural/`, bench parts, never cells); `benches/` plain
ngspice decks and their runners; `signoff/` the configuration, the locked limits and `pending`;
`tests/` unit tests (`tests/cases/` own inputs, `tests/faults/` planted test bugs); `doc/`
datasheet, design notes, the review table `design_review.rst`, device and run-cost tables,
crossings, plots.
