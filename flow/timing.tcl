# Routed timing at one corner

set corner $::env(KELSO_CORNER)
set work $::env(KELSO_TIMING_DIR)

# Load the routed layout with this corner's Liberty alone
define_corners $corner
foreach library $::env(KELSO_LIBERTY) {
    read_liberty -corner $corner $library
}
read_db $::env(KELSO_ODB)
set ::clock_tree_built 1
read_sdc $::env(KELSO_SDC)

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KELSO_RCX_RULES)
write_spef $work/$corner.spef
read_spef $work/$corner.spef

# Print the constraints as the timer holds them
write_sdc -no_timestamp $work/$corner.sdc
set constraints [open $work/$corner.sdc]
foreach line [split [read $constraints] "\n"] {
    if {[string match "set_timing_derate *" $line]} { puts "applied: $line" }
}
close $constraints

# Report the checks
puts "corner: $corner"
if {![check_setup -verbose]} {
    error "the constraints leave checks out at $corner"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
