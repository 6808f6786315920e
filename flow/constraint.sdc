# ==============================================================================
# constraint.sdc   clock, ports and derates of cal_logic
# ==============================================================================

current_design cal_logic

# ---------------------------------------------------------------- clock
set clk_period 250
set io_delay   50

create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.2  [get_clocks clk_ref]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ref]

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_ref]
}

# ---------------------------------------------------------------- ports
set inputs  [get_ports {enable osc_clk}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
# The benches drive clk_ref with 2 ns edges.
set_input_transition 2.0 [get_ports clk_ref]
set_load 0.01 $outputs

set_input_delay  $io_delay -clock clk_ref $inputs
set_output_delay $io_delay -clock clk_ref $outputs

# enable clears the reset synchroniser asynchronously and osc_clk enters a
# two-stage synchroniser. Both are unrelated to clk_ref, so neither has a
# clk_ref budget.
set_false_path -from $inputs

# ---------------------------------------------------------------- derates
# 5 % on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late  1.05
