# mk/rtl.mk: checks of the logic's RTL and the d_cosim build of the ratio modulator.
# Included from the top Makefile; every path is relative to the repository root.
#
#   make rtl-test   Icarus benches of citrell_mash and citrell_logic (directed and reset), yosys
#                   synthesis check of every module (read_slang, no latches), Verilator lint of
#                   every module, the pump range include against its generator, and the ngspice
#                   d_cosim deck tests/cases/cosim_mash.sp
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

# The logic: each module with the files it needs, the top last
RTL_MODULES   := citrell_band citrell_trim citrell_lockdet citrell_regs citrell_ssc citrell_seq
RTL_LOGIC_SRC := $(RTL_MASH_SRC) $(foreach m,$(RTL_MODULES),rtl/$(m).sv) rtl/citrell_logic.sv
RTL_INCLUDE   := rtl/citrell_pump_range.svh
RTL_PLANT     := tb/citrell_logic_plant.sv
RTL_RESET_TB  := tb/citrell_logic_reset_tb.sv
RTL_LOGIC_TB  := tb/citrell_logic_tb.sv
RTL_NO_LATCH  := select -assert-none t:\$$*latch* t:\$$_DLATCH* t:\$$_SR_* t:\$$sr

.PHONY: rtl-test rtl-mash-tb rtl-synth rtl-lint cosim cosim-test
.PHONY: rtl-pump-range rtl-logic-synth rtl-logic-lint rtl-logic-tb rtl-logic-reset

rtl-test: rtl-mash-tb rtl-synth rtl-lint rtl-pump-range rtl-logic-synth rtl-logic-lint \
          rtl-logic-tb rtl-logic-reset cosim-test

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

# The committed include must be what its generator writes from the calibration model today.
rtl-pump-range: rtl/gen_pump_range.py $(RTL_INCLUDE)
	@mkdir -p $(RTL_BUILD)
	python3 rtl/gen_pump_range.py $(RTL_BUILD)/citrell_pump_range.svh
	@diff -u $(RTL_INCLUDE) $(RTL_BUILD)/citrell_pump_range.svh || \
	  { echo "rtl-pump-range: $(RTL_INCLUDE) differs from its generator's output"; exit 1; }
	@echo "rtl-pump-range: PASS"

rtl-logic-synth: $(RTL_LOGIC_SRC) $(RTL_INCLUDE)
	@mkdir -p $(RTL_BUILD)
	@set -e; for m in $(RTL_MODULES); do \
	  yosys -q -l $(RTL_BUILD)/$${m}_synth.log \
	    -p "read_slang -I rtl rtl/$$m.sv; synth -top $$m; check -assert; $(RTL_NO_LATCH); stat" \
	    > /dev/null || { echo "rtl-logic-synth: $$m failed, see $(RTL_BUILD)/$${m}_synth.log"; exit 1; }; \
	  echo "rtl-logic-synth: $$m clean"; \
	done
	@yosys -q -l $(RTL_BUILD)/citrell_logic_synth.log \
	  -p "read_slang -I rtl $(RTL_LOGIC_SRC); synth -top citrell_logic; check -assert; $(RTL_NO_LATCH); stat" \
	  > /dev/null || { echo "rtl-logic-synth: citrell_logic failed, see $(RTL_BUILD)/citrell_logic_synth.log"; exit 1; }
	@echo "rtl-logic-synth: citrell_logic clean"
	@echo "rtl-logic-synth: PASS (no latches, check clean)"

rtl-logic-lint: $(RTL_LOGIC_SRC) $(RTL_INCLUDE)
	@set -e; for m in $(RTL_MODULES); do \
	  verilator --lint-only -Wall -Irtl --top-module $$m rtl/$$m.sv || \
	    { echo "rtl-logic-lint: $$m has warnings"; exit 1; }; \
	  echo "rtl-logic-lint: $$m clean"; \
	done
	@verilator --lint-only -Wall -Irtl --top-module citrell_logic $(RTL_LOGIC_SRC) || \
	  { echo "rtl-logic-lint: citrell_logic has warnings"; exit 1; }
	@echo "rtl-logic-lint: citrell_logic clean"
	@echo "rtl-logic-lint: PASS"

# Runs a logic bench and requires both counts at zero: $(1) target, $(2) top module, $(3) bench
define rtl_logic_bench
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Irtl -o $(RTL_BUILD)/$(2).vvp -s $(2) $(RTL_LOGIC_SRC) $(RTL_PLANT) $(3)
	@rc=0; vvp -n $(RTL_BUILD)/$(2).vvp > $(RTL_BUILD)/$(2).log 2>&1 || rc=$$?; \
	  cat $(RTL_BUILD)/$(2).log; \
	  if [ $$rc -ne 0 ]; then echo "$(1): vvp exited $$rc"; exit 1; fi; \
	  grep -qx 'failures = 0' $(RTL_BUILD)/$(2).log || { echo "$(1): no 'failures = 0'"; exit 1; }; \
	  grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/$(2).log || { echo "$(1): no 'reset_unknowns = 0'"; exit 1; }; \
	  echo "$(1): PASS"
endef

rtl-logic-reset: $(RTL_LOGIC_SRC) $(RTL_INCLUDE) $(RTL_PLANT) $(RTL_RESET_TB)
	$(call rtl_logic_bench,rtl-logic-reset,citrell_logic_reset_tb,$(RTL_RESET_TB))

rtl-logic-tb: $(RTL_LOGIC_SRC) $(RTL_INCLUDE) $(RTL_PLANT) $(RTL_LOGIC_TB)
	$(call rtl_logic_bench,rtl-logic-tb,citrell_logic_tb,$(RTL_LOGIC_TB))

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
