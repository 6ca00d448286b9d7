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

signoff: rtl layout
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

# ------------------------------------------------------------------------------
# Crossings of the corners and the offset worst case, outside CI
# ------------------------------------------------------------------------------

.PHONY: crossings crossing-runs offset-worst offset-runs

CROSS         = build/cross
CROSS_CONFIG  = crossings/talvo_crossings.toml
# on the schematic, since the extracted core runs about four times slower
CROSS_SIM     = signoff sim $(CROSS_CONFIG) --schematic
CROSSINGS     = ss_hot_low ff_cold_high ff_hot_low ss_cold_high ss_cold_bcs ff_hot_wcs
CROSS_BENCHES = startup stability regulation pgthresh top
CROSS_REPORT  = $(PYTHON) -m talvo.crossings report --config $(CROSS_CONFIG) --runs $(CROSS) --out doc/crossings.rst

# $(call cross_run,NAME,ARGUMENTS) runs one signoff sim into $(CROSS)/NAME and
# leaves its command, printout and exit status beside it. A missed row exits
# 1, so the status is kept for the report rather than stopping make.
define cross_run
rm -rf $(CROSS)/$(1) $(CROSS)/$(1).command $(CROSS)/$(1).log $(CROSS)/$(1).status; \
mkdir -p $(CROSS); \
echo "$(CROSS_SIM) $(2) -j 2 --out $(CROSS)/$(1)" > $(CROSS)/$(1).command; \
echo "== $(CROSS_SIM) $(2) -j 2 --out $(CROSS)/$(1)"; \
status=0; $(CROSS_SIM) $(2) -j 2 --out $(CROSS)/$(1) > $(CROSS)/$(1).log 2>&1 || status=$$?; \
echo $$status > $(CROSS)/$(1).status
endef

crossings: crossing-runs
	@$(MAKE) --no-print-directory offset-worst

crossing-runs: rtl
	@for corner in $(CROSSINGS); do \
	    $(call cross_run,$$corner,$(CROSS_BENCHES) --corner $$corner --samples 0); \
	done

offset-worst: offset-runs
	$(CROSS_REPORT)

# The steps need every sample up to the highest chosen one, and are not run
# when samples of the regulation or comparator run failed.
offset-runs: rtl
	@$(call cross_run,offset_regulation,regulation --corner slow_cold --samples 30)
	@$(call cross_run,offset_pg,pgthresh --corner slow_cold --samples 30)
	@set -e; samples=$$($(PYTHON) -m talvo.crossings samples --config $(CROSS_CONFIG) --runs $(CROSS)); \
	if [ "$$samples" -eq 0 ]; then \
	    rm -rf $(CROSS)/offset_steps $(CROSS)/offset_steps.command $(CROSS)/offset_steps.log $(CROSS)/offset_steps.status; \
	else \
	    $(call cross_run,offset_steps,loadstep linestep --corner slow_cold --samples $$samples); \
	fi

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------

.PHONY: layout layout-png

LAYOUT     = build/layout
MAGICRC    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUT)/talvo_bias.gds $(LAYOUT)/talvo_ea.gds

# One Magic run draws both cells. Magic exits 0 after a script error, so its
# log is checked.
$(LAYOUT)/talvo_bias.gds $(LAYOUT)/talvo_ea.gds &: layout/core.tcl layout/gds.py
	rm -rf $(LAYOUT) $(LAYOUT).log
	mkdir -p $(dir $(LAYOUT))
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(LAYOUT).log 2>&1
	@for cell in talvo_bias talvo_ea; do \
	    if grep -q "^Error" $(LAYOUT).log || [ ! -s $(LAYOUT)/$$cell.gds ]; then \
	        echo "layout: Magic failed, see $(LAYOUT).log"; rm -f $(LAYOUT)/*.gds; exit 1; \
	    fi; \
	done
	$(PYTHON_EXE) layout/gds.py extblock $(LAYOUT)/talvo_bias.gds
	$(PYTHON_EXE) layout/gds.py extblock $(LAYOUT)/talvo_ea.gds

layout-png: $(LAYOUT)/talvo_bias.gds $(LAYOUT)/talvo_ea.gds
	$(PYTHON_EXE) layout/gds.py png $(LAYOUT)/talvo_bias.gds --png doc/plots/talvo_bias_layout.png
	$(PYTHON_EXE) layout/gds.py png $(LAYOUT)/talvo_ea.gds --top talvo_ea --png doc/plots/talvo_ea_layout.png

clean:
	rm -rf build
