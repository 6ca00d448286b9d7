# ==============================================================================
# Makefile : talvo build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
IVERILOG = iverilog -g2012 -I rtl
BUILD    = build/rtl
CONFIGS  = $(wildcard signoff/*.toml)
RUNNABLE = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl logic test signoff check typical plots clean

all: rtl

# ------------------------------------------------------------------------------
# Sequencer for co-simulation
# ------------------------------------------------------------------------------

rtl: $(BUILD)/talvo_seq.vvp $(BUILD)/talvo_seq_powerup.vvp

$(BUILD)/talvo_seq.vvp: rtl/talvo_seq_cosim.sv rtl/talvo_seq.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -o $@ $^

$(BUILD)/talvo_seq_powerup.vvp: rtl/talvo_seq_powerup.sv rtl/talvo_seq.sv rtl/talvo_seq_wrong_state.svh
	mkdir -p $(BUILD)
	$(IVERILOG) -o $@ $(filter %.sv,$^)

# ------------------------------------------------------------------------------
# Sequencer testbenches in Icarus
# ------------------------------------------------------------------------------

$(BUILD)/%_tb.vvp: rtl/%_tb.sv rtl/talvo_seq.sv rtl/talvo_seq_wrong_state.svh
	mkdir -p $(BUILD)
	$(IVERILOG) -o $@ $(filter %.sv,$^)

logic: $(BUILD)/talvo_seq_tb.vvp $(BUILD)/talvo_seq_reset_tb.vvp
	vvp -n $(BUILD)/talvo_seq_tb.vvp
	vvp -n $(BUILD)/talvo_seq_reset_tb.vvp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(RUNNABLE); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done

check: rtl test signoff

typical: rtl
	signoff sim signoff/talvo.toml top --corner typical

# datasheet curves at typical, from the schematic
PLOTS = build/plots

plots: rtl
	signoff sim signoff/talvo.toml loadstep  --corner typical --out $(PLOTS)/loadstep
	signoff sim signoff/talvo.toml wake      --corner typical --out $(PLOTS)/wake
	signoff sim signoff/talvo.toml stability --corner typical --out $(PLOTS)/stability
	$(PYTHON) -m talvo.plots --out doc/plots \
	    --loadstep  $(PLOTS)/loadstep/spec/loadstep/typical_vdd_1.8 \
	    --wake      $(PLOTS)/wake/spec/wake/typical_rload_1T $(PLOTS)/wake/spec/wake/typical_rload_240 \
	    --stability $(PLOTS)/stability/spec/stability/typical

clean:
	rm -rf build
