# KELSO control logic constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref_clock -period 12.5 [get_ports ref_clock]
create_clock -name fb -period 5.0 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports against REF
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival ref_clock]
set_input_delay {*}$outside -max 3.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Gray count into the synchroniser
# Every FB register that feeds the first stage is bounded to one FB period, so that the bits
# of one count arrive before the next count changes. Hold is not checked across the crossing.
set first_stage [get_cells gray_meta*]
if {[llength $first_stage] != 12} {
    error "expected the 12 first-stage registers of the Gray synchroniser, found [llength $first_stage]"
}
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks fb] -to $first_stage
set_false_path -hold -from [get_clocks fb] -to $first_stage

# Reset into the FB domain
# The FB counter leaves reset without a synchroniser, since only differences of its count are
# read. Its release is bounded to one REF period, the clock the port is timed against, and has
# no removal check.
set_max_delay -ignore_clock_latency 12.5 -from [get_ports reset] -to [get_clocks fb]
set_false_path -hold -from [get_ports reset] -to [get_clocks fb]
