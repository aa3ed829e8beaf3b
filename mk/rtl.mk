# mk/rtl.mk: checks of the logic's RTL and the d_cosim build of the ratio modulator.
# Included from the top Makefile; every path is relative to the repository root.
#
#   make rtl-test   Icarus bench of citrell_mash, yosys synthesis check (read_slang, no latches),
#                   Verilator lint, and the ngspice d_cosim deck tests/cases/cosim_mash.sp
#   make cosim      build/cosim/citrell_mash.vvp for d_cosim (simulation="ivlng")
#
# Each step fails when its tool is missing, crashes, or does not print its pass line.

RTL_MASH_SRC  := rtl/citrell_mash.sv
RTL_MASH_TB   := tb/citrell_mash_tb.sv
RTL_BUILD     := build/rtl
COSIM_BUILD   := build/cosim
COSIM_MASH    := $(COSIM_BUILD)/citrell_mash.vvp
COSIM_TOP_SRC := tb/citrell_mash_cosim.sv
COSIM_DECK    := tests/cases/cosim_mash.sp

.PHONY: rtl-test rtl-mash-tb rtl-synth rtl-lint cosim cosim-test

rtl-test: rtl-mash-tb rtl-synth rtl-lint cosim-test

rtl-mash-tb: $(RTL_MASH_SRC) $(RTL_MASH_TB)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -o $(RTL_BUILD)/citrell_mash_tb.vvp -s citrell_mash_tb \
	  $(RTL_MASH_SRC) $(RTL_MASH_TB)
	@rc=0; vvp -n $(RTL_BUILD)/citrell_mash_tb.vvp > $(RTL_BUILD)/citrell_mash_tb.log 2>&1 || rc=$$?; \
	  cat $(RTL_BUILD)/citrell_mash_tb.log; \
	  if [ $$rc -ne 0 ]; then echo "rtl-mash-tb: vvp exited $$rc"; exit 1; fi; \
	  grep -qx 'failures = 0' $(RTL_BUILD)/citrell_mash_tb.log || { echo "rtl-mash-tb: no 'failures = 0'"; exit 1; }; \
	  grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/citrell_mash_tb.log || { echo "rtl-mash-tb: no 'reset_unknowns = 0'"; exit 1; }; \
	  echo "rtl-mash-tb: PASS"

rtl-synth: $(RTL_MASH_SRC)
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/citrell_mash_synth.log \
	  -p 'read_slang $(RTL_MASH_SRC); synth -top citrell_mash; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR* t:$$sr; stat'
	@echo "rtl-synth: PASS (no latches, check clean)"

rtl-lint: $(RTL_MASH_SRC)
	verilator --lint-only -Wall $(RTL_MASH_SRC)
	@echo "rtl-lint: PASS"

cosim: $(COSIM_MASH)

$(COSIM_MASH): $(RTL_MASH_SRC) $(COSIM_TOP_SRC)
	@mkdir -p $(COSIM_BUILD)
	iverilog -g2012 -Wall -o $@ -s citrell_mash_cosim $(COSIM_TOP_SRC) $(RTL_MASH_SRC)

cosim-test: $(COSIM_MASH) $(COSIM_DECK)
	@mkdir -p $(RTL_BUILD)
	@test -f $(COSIM_MASH) || { echo "cosim-test: $(COSIM_MASH) missing"; exit 1; }
	@rc=0; ngspice -b $(COSIM_DECK) > $(RTL_BUILD)/cosim_mash.log 2>&1 || rc=$$?; \
	  grep 'cosim_mash' $(RTL_BUILD)/cosim_mash.log; \
	  if [ $$rc -ne 0 ]; then echo "cosim-test: ngspice exited $$rc"; exit 1; fi; \
	  grep -qx 'cosim_mash: PASS' $(RTL_BUILD)/cosim_mash.log || { echo "cosim-test: no PASS line"; exit 1; }
