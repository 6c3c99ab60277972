# ------------------------------------------------------------------------------
# slack.tcl  worst slack of the routed encoder at one corner
# ------------------------------------------------------------------------------
foreach name {SLACK_CORNER SLACK_LIB SLACK_ODB SLACK_SDC SLACK_RULES SLACK_RC_FACTOR SLACK_SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "slack.tcl: $name is not set"
    }
}
set corner $::env(SLACK_CORNER)

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)

# The rules are nominal. Resistance and capacitance are scaled to the corner,
# as the max and min RC sets sit about 11 % either side.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RULES)
set factor $::env(SLACK_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
sta::redirect_string_begin
check_setup -verbose
set findings [string trim [sta::redirect_string_end]]
if {$findings ne ""} {
    puts $findings
    error "slack.tcl: the constraints leave paths open at $corner"
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

foreach {side label} {max setup min hold} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "slack.tcl: no $label path is timed at $corner"
    }
    puts [format "%s_%s_ns = %.4f" $label $corner $slack]
}

# Slew, capacitance and fanout limits. The count comes from the report because
# sta::max_fanout_violation_count crashes in a session that has not run one.
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set violators [sta::redirect_string_end]
puts $violators
set electrical [regexp -all {\(VIOLATED\)} $violators]
puts [format "electrical_%s = %d" $corner $electrical]
