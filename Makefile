# Lerka-Quad: every flow is a make target.
#
#   make                 build the co-simulated logic and run the closed transistor loop at tt
#   make test            unit tests (Python, RTL), then `signoff run` on each configuration
#   make loop CORNER=ss  the closed loop (model/bench.py --loop) at one corner
#   make bench-seg CORNER=tt     segment delay against coarse and fine code (+ tuning PNG)
#   make bench-latch CORNER=ss   latch path against the 46.8 ps window (review R2)
#   make bench-random CORNER=tt  segment from random latch states (review R3)
#   make bench-core-segs         five segments in place at one code (review R1), tt
#   make bench-BLOCK CORNER=tt   one block bench: inbuf bbpd div8 obuf refdet
#   make devices         device count per block (doc/devices.md's table)
#
# Designers' runs write under build/ (never committed).

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/Makefile.inc

.PHONY: all test unit signoff loop bench-seg bench-latch bench-random bench-core-segs devices \
        bench-inbuf bench-bbpd bench-div8 bench-obuf bench-refdet

all: cosim-vvp loop

# unit tests of the measurements, then the logic's benches, then signoff whole
test: unit signoff

unit: cosim-vvp
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-sim rtl-reset

signoff: cosim-vvp
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c; \
	done

loop: cosim-vvp
	$(PYTHON) model/bench.py --loop --corner $(CORNER)

bench-seg:
	$(PYTHON) benches/seg_sweep.py --corner $(CORNER) --plot

bench-latch:
	$(PYTHON) benches/ngrun.py benches/seg_latch.sp --corner $(CORNER)

bench-random:
	$(PYTHON) benches/seg_random.py --corner $(CORNER)

bench-core-segs:
	$(PYTHON) benches/ngrun.py benches/core_segs.sp --corner tt

bench-inbuf bench-bbpd bench-div8 bench-obuf bench-refdet:
	$(PYTHON) benches/ngrun.py benches/$(subst -,_,$@).sp --corner $(CORNER)

devices:
	$(PYTHON) tools/devcount.py
