# ==============================================================================
# constraint.sdc : 1 MHz sequencer clock, ports and derates
# ==============================================================================

current_design talvo_seq

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period  1000.0
set clk_io_pct  0.2

create_clock -name clk -period $clk_period [get_ports clk]

# After the tree is built, the SDC is read again with propagated latency
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# 20% of the period each way, far more than the pg comparator and READY buffer take
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk $inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_load         0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -late  1.05
set_timing_derate -early 0.95
