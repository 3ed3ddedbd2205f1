# ==========================================================================
#  timing.tcl
#  Routed self-test logic timed at one corner
# ==========================================================================
# openroad -no_init -exit timing.tcl, with TIMING_RESULTS (the flow's
# results folder) and TIMING_CORNER (slow or fast) set.

set here    [file dirname [file normalize [info script]]]
set results $::env(TIMING_RESULTS)
set corner  $::env(TIMING_CORNER)

set libraries [dict create \
    slow sg13g2_stdcell_slow_1p08V_125C.lib \
    fast sg13g2_stdcell_fast_1p32V_m40C.lib]
if {![dict exists $libraries $corner]} {
    error "timing.tcl: no corner $corner"
}

# --------------------------------------------------------------------------
#  Design
# --------------------------------------------------------------------------
read_liberty [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib [dict get $libraries $corner]]
read_db [file join $results 6_final.odb]

# The parasitics are read before the constraints, so that the port budgets
# count from the routed tree, and again after them, because OpenSTA times a
# load set after the parasitics wrongly until they are read again.
set spef [file join $results 6_final.spef]
read_spef $spef
set ::clock_tree_built 1
read_sdc [file join $here constraint.sdc]
read_spef $spef

# --------------------------------------------------------------------------
#  Size
# --------------------------------------------------------------------------
set block [ord::get_db_block]
set logic 0
set fill  0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] isFiller]} {
        incr fill
    } else {
        incr logic
    }
}
set micron [$block getDbUnitsPerMicron]
set die    [$block getDieArea]
puts [format "size: %d cells, %d fill cells, die %.2f x %.2f um" $logic $fill \
    [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]

# --------------------------------------------------------------------------
#  Reports
# --------------------------------------------------------------------------
report_units

# Crossings cut by the clock groups leave unconstrained endpoints, so those
# are left out of the setup check.
puts "check_setup begin"
check_setup -verbose -no_clock -no_input_delay -no_output_delay \
    -multiple_clock -loops -generated_clocks
puts "check_setup end"

report_checks -path_delay max -group_path_count 2 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4

puts "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical end"

puts "corner $corner"
puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4
