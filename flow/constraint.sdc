# ------------------------------------------------------------------------------
# constraint.sdc  timing of the rotation encoder
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

current_design samos_rotator

# ------------------------------------------------------------------------------
# LOGIC_CLK
# ------------------------------------------------------------------------------
# The application period is kept. Setup slack is large at 2 MHz, so the figure
# that matters is hold, and a tighter period would only buy upsized cells.
create_clock -name logic_clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set inputs  [get_ports {rst_n code[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# The code and the reset release change at rising CLK, about 250 ns after
# LOGIC_CLK rises. A window of 25 ns each side covers the phase generator.
set outside [at_mean_arrival logic_clk]
set_input_delay {*}$outside -max 275.0 $inputs
set_input_delay {*}$outside -min 225.0 $inputs

# The hi and lo lines must settle 240 ns after LOGIC_CLK, before the next
# drive. They may change once the mid gates close, 3 ns before LOGIC_CLK, and
# the hold budget keeps those 3 ns in hand.
set_output_delay {*}$outside -max 260.0 $outputs
set_output_delay {*}$outside -min   0.0 $outputs

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
