# Make rules of the logic (rtl/), included by the top Makefile:  include rtl/Makefile.inc
#
#   rtl-sim     unit benches in Icarus (tests/rtl/tb_decode.sv, tests/rtl/tb_loop.sv); each
#               prints "N passed, M failed"; the rule prints the sum and fails on any failure,
#               on a bench that did not finish, or on a missing closing line
#   rtl-reset   reset test (tests/rtl/tb_reset.sv): prints "unknown_outputs = N", fails if N > 0
#   cosim-vvp   build/cosim/lq_cosim.vvp, the co-simulation wrapper for ngspice's d_cosim
#               (.model ... d_cosim simulation="ivlng" sim_args=["<path>/lq_cosim.vvp"])
#   cosim-smoke benches/cosim_smoke.sp through benches.ngrun (needs cosim-vvp); fails when
#               smoke_failures is not 0
#   rtl-yosys   yosys read_slang + generic synth of lq_logic; fails on a latch; prints the
#               cell count
#   logic-bench model.logic_bench (signoff bench logic): the reset test and the logic's cases
#               around the model at the typical fit; fails unless failures and unknown_outputs
#               are both 0
#
# Paths are taken from this file's own place, so the rules work from any including Makefile.

RTL_ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
IVERILOG      ?= iverilog
VVP           ?= vvp
YOSYS         ?= yosys
PYTHON        ?= python3
RTL_IVFLAGS   ?= -g2012 -Wall
RTL_SRC       := $(sort $(wildcard $(RTL_ROOT)/rtl/lq_*.sv))
RTL_TB_DIR    := $(RTL_ROOT)/tests/rtl
RTL_BUILD     := $(RTL_ROOT)/build/rtl
COSIM_BUILD   := $(RTL_ROOT)/build/cosim
COSIM_VVP     := $(COSIM_BUILD)/lq_cosim.vvp
RTL_UNIT_TBS  := tb_decode tb_loop

.PHONY: rtl-sim rtl-reset cosim-vvp cosim-smoke rtl-yosys logic-bench

$(RTL_BUILD)/tb_decode.vvp: $(RTL_ROOT)/rtl/lq_tdc_decode.sv $(RTL_TB_DIR)/tb_decode.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_IVFLAGS) -s tb_decode -o $@ $^

$(RTL_BUILD)/tb_loop.vvp: $(RTL_SRC) $(RTL_TB_DIR)/lq_standin.sv $(RTL_TB_DIR)/tb_loop.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_IVFLAGS) -s tb_loop -o $@ $^

$(RTL_BUILD)/tb_reset.vvp: $(RTL_SRC) $(RTL_TB_DIR)/tb_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_IVFLAGS) -s tb_reset -o $@ $^

rtl-sim: $(RTL_UNIT_TBS:%=$(RTL_BUILD)/%.vvp)
	@rc=0; for tb in $(RTL_UNIT_TBS); do \
	  $(VVP) -n $(RTL_BUILD)/$$tb.vvp > $(RTL_BUILD)/$$tb.log 2>&1 || rc=1; \
	  cat $(RTL_BUILD)/$$tb.log; \
	  grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' $(RTL_BUILD)/$$tb.log || \
	    { echo "$$tb: no closing line"; rc=1; }; \
	done; \
	cat $(RTL_UNIT_TBS:%=$(RTL_BUILD)/%.log) | \
	  awk '/^[0-9]+ passed, [0-9]+ failed$$/ {p += $$1; f += $$3} \
	       END {print "rtl-sim: " p+0 " passed, " f+0 " failed"}'; \
	exit $$rc

rtl-reset: $(RTL_BUILD)/tb_reset.vvp
	@$(VVP) -n $< > $(RTL_BUILD)/tb_reset.log 2>&1; rc=$$?; cat $(RTL_BUILD)/tb_reset.log; \
	grep -Eq '^unknown_outputs = 0$$' $(RTL_BUILD)/tb_reset.log || rc=1; exit $$rc

$(COSIM_VVP): $(RTL_SRC) $(RTL_ROOT)/rtl/cosim/lq_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_IVFLAGS) -s lq_cosim -o $@ $^

cosim-vvp: $(COSIM_VVP)

cosim-smoke: $(COSIM_VVP)
	@cd $(RTL_ROOT) && $(PYTHON) -m benches.ngrun benches/cosim_smoke.sp --corner tt \
	  > $(COSIM_BUILD)/cosim_smoke.out; rc=$$?; cat $(COSIM_BUILD)/cosim_smoke.out; \
	grep -Eq '^smoke_failures = 0(\.0*)?(e[+-]?0+)?$$' $(COSIM_BUILD)/cosim_smoke.out || rc=1; \
	exit $$rc

rtl-yosys:
	@mkdir -p $(RTL_BUILD)
	@cd $(RTL_ROOT) && $(YOSYS) -p "read_slang rtl/*.sv; synth -top lq_logic; check -assert; \
	  select -assert-none t:\$$_DLATCH_* t:\$$dlatch t:\$$_SR_*; stat" > $(RTL_BUILD)/yosys.log 2>&1; \
	rc=$$?; grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/yosys.log | tail -1 | \
	  awk '{print "lq_logic generic cells = " $$1}'; \
	[ $$rc -eq 0 ] || { tail -20 $(RTL_BUILD)/yosys.log; exit 1; }

logic-bench:
	@mkdir -p $(RTL_ROOT)/build/logic
	@cd $(RTL_ROOT) && $(PYTHON) -m model.logic_bench --build build/logic \
	  > build/logic/logic_bench.out; rc=$$?; cat build/logic/logic_bench.out; \
	grep -Eq '^failures = 0$$' build/logic/logic_bench.out || rc=1; \
	grep -Eq '^unknown_outputs = 0$$' build/logic/logic_bench.out || rc=1; exit $$rc
