# ==============================================================================
# config.mk : ORFS configuration of talvo_seq on ihp-sg13g2
# ==============================================================================

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = talvo_seq
export DESIGN_NICKNAME = talvo_seq
export PLATFORM        = ihp-sg13g2

# The platform carries its own LEF, Liberty, GDS and DRC deck under
# $(FLOW_HOME)/platforms/ihp-sg13g2, so the flow reads nothing from PDK_ROOT.

export VERILOG_FILES      = $(abspath $(FLOW_CONFIG_DIR)/../rtl/talvo_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc

# SDC_FILE is gone from the environment by the time POST_CTS_TCL runs
export TALVO_SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Both corners are loaded in every stage, so repair sees setup at slow and
# hold at fast. Synthesis still maps against the slow library.
export CORNERS           = slow fast
export LIB_FILES         = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The cells take under 500 um2. The core is made 60 um wide anyway, because
# the stock grid's first TopMetal1 and TopMetal2 straps need 54 um. The ring
# reaches 16.5 um past the core, so pins on the die's edge keep 3.5 um from it.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20.16 22.68 79.68 79.38

export PLACE_DENSITY  = 0.5
export MAKE_TRACKS    = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL  = $(FLOW_CONFIG_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in post_cts.tcl, once the SDC has been
# read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Finishing
# ------------------------------------------------------------------------------

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/final_report.tcl
