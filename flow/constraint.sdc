# ---------------------------------------------------------------------------
# constraint.sdc    Sequencer clock, port budgets and derates
# ---------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# The flow takes the synthesis clock target from this line, so its form
# 'set clk_period N' must stay.
set clk_period 590.0
set port_pct   0.2

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------------------
# Drive and load
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------------------
# Port budgets
# ---------------------------------------------------------------------------
# Before the tree this is '-clock clk'. Once ::clock_tree_built is set, it
# adds a reference pin at the registers' mean clock arrival.
set inputs  [all_inputs -no_clocks]
set budget  [expr {$clk_period * $port_pct}]
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $budget $inputs
set_input_delay  {*}$outside -min 0.0     $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0     [all_outputs]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
