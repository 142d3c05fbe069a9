# Lerka-Quad: every flow is a make target.
#
#   make                 the model bench at tt: fit on transistors (about 3 minutes), the model's
#                        lock, harmonic, reference-stop and calibration runs, a lock plot
#   make test            unit tests (Python, RTL), then `signoff run` on each configuration
#   make model CORNER=ss the model bench at one corner (python3 -m model.bench --model)
#   make loop CORNER=ss  the loop bench's two runs at one corner (python3 -m model.bench --loop: settling
#                        with behavioural segments and divider, then transistors alone)
#   make loop-full CORNER=ss     the whole transistor loop from reset, 80 ns (about an hour)
#   make loop-vvp        the loop bench's Icarus builds: the logic started in lock for d_cosim,
#                        and the first code from one TDC word
#   make ckdiv-load      the logic's load on ck_div from lq_logic on the kit's cells (yosys)
#   make bench-seg CORNER=tt     segment delay against coarse and fine code (+ tuning PNG)
#   make bench-latch CORNER=ss   latch path against the 46.8 ps window (review R2)
#   make bench-step      segment pulses through the ss hand-overs landing inside its edge (the
#                        latch fault's own test, ss)
#   make bench-random CORNER=tt  segment from random latch states (review R3)
#   make bench-random-reset CORNER=tt    the same words in reset must reach the measurement code
#   make bench-core-segs         five segments in place at one code (review R1), tt
#   make bench-outpath CORNER=ss duty of out0 and out90 through the output path, 4.4 GHz
#   make codestep CORNER=tt      least output pulse through the code changes, 4.4 GHz (min_pulse)
#   make handover CORNER=ff VDD=0.735 TEMP=125   quarter error after the tracker's own coarse
#                        hand-over in lock (handover_quarter; VDD and TEMP default to the corner's)
#   make ripple CORNER=tt        jitter for 7 mV pp supply ripple at 50 MHz, codes held, 3.6 GHz
#   make power                   power of the core and the logic, 4 GHz, locked, tt (power)
#   make power-blocks            the same with the core's power by block (about 21 CPU-minutes)
#   make mismatch CORNER=ss      quarter error and duty over 8 fixed mismatch seeds (quarter_*, duty_*)
#   make mismatch-check CORNER=tt    the same, then whole-core runs of every seed beside the
#                        per-block sums (outside CI; about 30 CPU-minutes a corner)
#   make handover-mismatch CORNER=ss the tracker's two hand-overs at the boundary nearest the
#                        seeds' lock codes (3.6 and 4.4 GHz) written into the latches of the
#                        mismatch seeds' five segments in place, real divider (outside CI)
#   make mismatch-wide CORNER=ss     the mismatch bench on 32 further seeds, 1001 to 1032, into
#                        build/mismatch-wide-CORNER, figures named wide_* (outside CI)
#   make bench-BLOCK CORNER=tt   one block bench: inbuf bbpd div8 obuf refdet
#   make crossings [BLOCKS="bbpd div8"] [CROSSINGS="slow_cold"]  each block's shortest bench at
#                        the crossings (outside CI; doc/crossings.md)
#   make devices         device count per block (doc/devices.md's table)
#
# Designers' runs write under build/ (never committed).

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# `make` alone runs `all` (rtl/Makefile.inc, included below, defines targets of its own first)
.DEFAULT_GOAL := all

include rtl/Makefile.inc

.PHONY: all model tap-table plot-model test unit signoff loop loop-full loop-vvp ckdiv-load bench-seg bench-latch bench-step bench-random bench-random-reset bench-core-segs handover devices \
        bench-inbuf bench-bbpd bench-div8 bench-obuf bench-refdet bench-outpath codestep ripple power power-blocks crossings \
        mismatch mismatch-check mismatch-wide handover-mismatch

all: model

model:
	$(PYTHON) -m model.bench --model --corner $(CORNER)
	$(PYTHON) -m tools.plot_model_lock build/model-$(CORNER)

# the committed fits of the three corners and the decode's tap table, K0 and offsets per count
tap-table:
	$(PYTHON) -m model.fit --corner tt --write-typical
	$(PYTHON) -m model.fit --corner ss --write-corner
	$(PYTHON) -m model.fit --corner ff --write-corner
	$(PYTHON) -m tools.tap_table --fit model/fit_tt.json --corner-fit model/fit_ss.json --corner-fit model/fit_ff.json --write

# the committed model lock plot (doc/lock_model_tt.png) from a finished `make model` at tt
plot-model:
	$(PYTHON) -m tools.plot_model_lock build/model-tt doc/lock_model_tt.png

# unit tests of the measurements, then the logic's benches, then signoff whole
test: unit signoff

unit: cosim-vvp
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-sim rtl-reset

signoff: cosim-vvp loop-vvp
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c; \
	done

loop: cosim-vvp loop-vvp
	$(PYTHON) -m model.bench --loop --corner $(CORNER)

# the logic preset in lock (model/lq_cosim_track.sv) and the first code of a TDC word
$(COSIM_BUILD)/lq_cosim_track.vvp: $(RTL_SRC) model/lq_cosim_track.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_IVFLAGS) -s lq_cosim_track -o $@ $^

$(COSIM_BUILD)/lq_tdc_first.vvp: $(RTL_SRC) model/lq_tdc_first.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_IVFLAGS) -s lq_tdc_first -o $@ $^

loop-vvp: $(COSIM_BUILD)/lq_cosim_track.vvp $(COSIM_BUILD)/lq_tdc_first.vvp

ckdiv-load:
	yosys -q -c benches/ckdiv_load.tcl

loop-full: cosim-vvp loop-vvp
	$(PYTHON) -m model.bench --full --corner $(CORNER)

bench-seg:
	$(PYTHON) -m benches.seg_sweep --corner $(CORNER) --plot

bench-latch:
	$(PYTHON) -m benches.ngrun benches/seg_latch.sp --corner $(CORNER)

bench-step:
	$(PYTHON) -m benches.seg_step

bench-random:
	$(PYTHON) -m benches.seg_random --corner $(CORNER)

bench-random-reset:
	$(PYTHON) -m benches.seg_random --reset --corner $(CORNER)

bench-core-segs:
	$(PYTHON) -m benches.ngrun benches/core_segs.sp --corner tt

bench-outpath:
	$(PYTHON) -m benches.ngrun benches/outpath_duty.sp --corner $(CORNER)

bench-inbuf bench-bbpd bench-div8 bench-obuf bench-refdet:
	$(PYTHON) -m benches.ngrun benches/$(subst -,_,$@).sp --corner $(CORNER)

codestep:
	$(PYTHON) -m benches.codestep --corner $(CORNER)

handover:
	$(PYTHON) -m benches.handover --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

ripple:
	$(PYTHON) -m benches.ripple --corner $(CORNER)

power:
	$(PYTHON) -m benches.power --corner $(CORNER)

power-blocks:
	$(PYTHON) -m benches.power --blocks --corner tt

mismatch:
	$(PYTHON) -m benches.mismatch --corner $(CORNER)

mismatch-check:
	$(PYTHON) -m benches.mismatch --check --corner $(CORNER)

handover-mismatch:
	$(PYTHON) -m benches.handover_mismatch --corner $(CORNER)

mismatch-wide:
	$(PYTHON) -m benches.mismatch --seeds 1001-1032 --name wide --corner $(CORNER)

devices:
	$(PYTHON) -m tools.devcount

# block benches at the crossings; every block at every crossing also writes doc/crossings.md
crossings:
	PYTHON=$(PYTHON) tclsh benches/crossings.tcl --blocks "$(BLOCKS)" --crossings "$(CROSSINGS)"
