# ==============================================================================
# Makefile : talvo build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
IVERILOG = iverilog -g2012 -I benches/logic
BUILD    = build/rtl
CONFIGS  = $(wildcard signoff/*.toml)
RUNNABLE = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl logic test signoff check typical plots clean

all: rtl

# ------------------------------------------------------------------------------
# Sequencer for co-simulation
# ------------------------------------------------------------------------------

rtl: $(BUILD)/talvo_seq.vvp $(BUILD)/talvo_seq_powerup.vvp

$(BUILD)/talvo_seq.vvp: benches/logic/talvo_seq_cosim.sv rtl/talvo_seq.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -o $@ $^

$(BUILD)/talvo_seq_powerup.vvp: benches/logic/talvo_seq_powerup.sv rtl/talvo_seq.sv benches/logic/talvo_seq_wrong_state.svh
	mkdir -p $(BUILD)
	$(IVERILOG) -o $@ $(filter %.sv,$^)

# ------------------------------------------------------------------------------
# Sequencer testbenches in Icarus
# ------------------------------------------------------------------------------

$(BUILD)/%_tb.vvp: benches/logic/%_tb.sv rtl/talvo_seq.sv benches/logic/talvo_seq_wrong_state.svh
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

signoff: rtl layout model
	@set -e; for config in $(RUNNABLE); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done

check: rtl test signoff

# signoff/talvo.toml simulates the drawn core from its extraction
typical: rtl layout
	signoff sim signoff/talvo.toml top --corner typical

# ------------------------------------------------------------------------------
# Crossings of the corners and the offset worst case, outside CI
# ------------------------------------------------------------------------------

.PHONY: crossings crossing-runs offset-worst offset-runs

CROSS         = build/cross
CROSS_CONFIG  = crossings/talvo_crossings.toml
# on the schematic, since the extracted core runs about four times slower
CROSS_SIM     = signoff sim $(CROSS_CONFIG) --schematic
CROSSINGS     = ss_hot_low ff_cold_high ff_hot_low ss_cold_high ss_cold_bcs ff_hot_wcs ff_cold_wcs ss_hot_bcs
CROSS_BENCHES = startup stability regulation pgthresh top short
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

crossing-runs: rtl layout
	@for corner in $(CROSSINGS); do \
	    $(call cross_run,$$corner,$(CROSS_BENCHES) --corner $$corner --samples 0); \
	done

offset-worst: offset-runs
	$(CROSS_REPORT)

# The steps need every sample up to the highest chosen one, and are not run
# when samples of the regulation or comparator run failed.
offset-runs: rtl layout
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

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

.PHONY: model

model: build/model/talvo_ldo.osdi

build/model/talvo_ldo.osdi: model/talvo_ldo.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Records of the model fitted at typical on the extracted core. The psr
# bench runs only if the fit leaves no transistor sweep of its own.
.PHONY: model-records

MODEL_FIT = build/model/fit
MODEL_PSR = build/model/psr/transistor
MODEL_SIM = signoff sim signoff/talvo.toml

# $(call model_run,OUT,BENCH) runs one bench at typical into OUT and keeps its
# command, printout and exit status beside it. A missed row exits 1, so the
# status is left to talvo.records, which fails on a broken simulation.
define model_run
rm -rf $(1) $(1).command $(1).log $(1).status; \
mkdir -p $(dir $(1)); \
echo "$(MODEL_SIM) $(2) --corner typical --out $(1) -j 1" > $(1).command; \
echo "== $(MODEL_SIM) $(2) --corner typical --out $(1) -j 1"; \
status=0; $(MODEL_SIM) $(2) --corner typical --out $(1) -j 1 > $(1).log 2>&1 || status=$$?; \
echo $$status > $(1).status
endef

model-records: model $(LAYOUT)/talvo_bias.gds $(LAYOUT)/talvo_ea.gds
	@$(call model_run,$(MODEL_FIT),model)
	@if [ ! -f $(MODEL_FIT)/spec/model/typical/psr_transistor_0ma.txt ]; then \
	    $(call model_run,$(MODEL_PSR),psr); \
	fi
	$(PYTHON) -m talvo.records --fit $(MODEL_FIT) --psr $(MODEL_PSR) --out build/model --doc doc/model_records.rst

# ------------------------------------------------------------------------------
# Sequencer flow
# ------------------------------------------------------------------------------

.PHONY: flow flow-png

FLOW_WORK    = build/flow
FLOW_RUN     = $(PYTHON) flow/run.py --work $(FLOW_WORK) --cores 2
FLOW_GDS     = $(FLOW_WORK)/results/ihp-sg13g2/talvo_seq/base/6_final.gds
FLOW_SOURCES = rtl/talvo_seq.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)

# stock ORFS flow at the slow and fast corners, every stage afresh
flow:
	$(FLOW_RUN)

$(FLOW_GDS): $(FLOW_SOURCES)
	$(FLOW_RUN)

flow-png: $(FLOW_GDS)
	$(PYTHON_EXE) layout/gds.py png $(FLOW_GDS) --top talvo_seq --png doc/plots/talvo_seq_layout.png

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

.PHONY: tables pins

# curves at typical with the drawn core in place, and the model's records
PLOTS     = build/plots
PLOTS_SIM = signoff sim signoff/talvo.toml --corner typical -j 2

plots: rtl model-records $(LAYOUT)/talvo_bias.gds $(LAYOUT)/talvo_ea.gds
	$(PLOTS_SIM) loadstep  --out $(PLOTS)/loadstep
	$(PLOTS_SIM) linestep  --out $(PLOTS)/linestep
	$(PLOTS_SIM) wake      --out $(PLOTS)/wake
	$(PLOTS_SIM) stability --out $(PLOTS)/stability
	$(PLOTS_SIM) psr       --out $(PLOTS)/psr
	$(PYTHON) -m talvo.plots --out doc/plots \
	    --loadstep   $(PLOTS)/loadstep/spec/loadstep/typical_vdd_1.8 \
	    --linestep   $(PLOTS)/linestep/spec/linestep/typical \
	    --wake       $(PLOTS)/wake/spec/wake/typical_rload_1T $(PLOTS)/wake/spec/wake/typical_rload_240 \
	    --stability  $(PLOTS)/stability/spec/stability/typical \
	    --psr        $(PLOTS)/psr/spec/psr/typical_vdd_1.8 \
	    --model-psr  build/model/psr/psr.csv \
	    --keyed-rail build/model/keyed_rail/record.csv

# tables of a finished sign-off run, and the README's results table
TALVO_RUN = build/signoff/talvo
CORE_RUN  = build/signoff/talvo_core

tables:
	$(PYTHON) -m talvo.datasheet --runs $(TALVO_RUN) $(CORE_RUN) --out doc/tables --readme README.md

# Pin levels outside CI, each corner's run kept with its command and status.
# A failed run is recorded in doc/pins.rst rather than stopping make.
PINS        = build/pins
PINS_SIM    = signoff sim pins/talvo_pins.toml pins
PINS_CORNER = typical slow_cold fast_hot

pins: $(LAYOUT)/talvo_bias.gds $(LAYOUT)/talvo_ea.gds
	@for corner in $(PINS_CORNER); do \
	    rm -rf $(PINS)/$$corner $(PINS)/$$corner.command $(PINS)/$$corner.log $(PINS)/$$corner.status; \
	    mkdir -p $(PINS); \
	    echo "$(PINS_SIM) --corner $$corner -j 2 --out $(PINS)/$$corner" > $(PINS)/$$corner.command; \
	    echo "== $(PINS_SIM) --corner $$corner -j 2 --out $(PINS)/$$corner"; \
	    status=0; $(PINS_SIM) --corner $$corner -j 2 --out $(PINS)/$$corner > $(PINS)/$$corner.log 2>&1 || status=$$?; \
	    echo $$status > $(PINS)/$$corner.status; \
	done
	$(PYTHON) -m talvo.pins --runs $(PINS) --out doc/pins.rst

clean:
	rm -rf build
