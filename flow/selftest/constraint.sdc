# ==========================================================================
#  constraint.sdc
#  Self-test logic closed at 300 MHz
# ==========================================================================

source /opt/signoff/sdc.tcl

set period     3.333
set port_delay [expr {0.25 * $period}]

# --------------------------------------------------------------------------
#  Clocks
# --------------------------------------------------------------------------
# CLKREF runs at 50 MHz and CLKDIV near 240 MHz in use. Both are closed at
# 300 MHz to leave margin on either.

create_clock -name clkref -period $period [get_ports clkref]
create_clock -name clkdiv -period $period [get_ports clkdiv]

# The domains meet only through two-flop synchronisers (the Gray count, the
# CLKDIV reset release and AMPOK), so no path between them is timed.
set_clock_groups -name domains -asynchronous -group clkref -group clkdiv

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# --------------------------------------------------------------------------
#  Derates
# --------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --------------------------------------------------------------------------
#  Ports
# --------------------------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Every data port belongs to CLKREF. WIN and the limits are static in use,
# and AMPOK and ENABLE are synchronised, but all are held to a quarter of the
# period, counted from the registers' mean clock arrival once the tree is
# built.
set outside [at_mean_arrival clkref]
set_input_delay  {*}$outside -max $port_delay $inputs
set_input_delay  {*}$outside -min 0.0         $inputs
set_output_delay {*}$outside -max $port_delay $outputs
set_output_delay {*}$outside -min 0.0         $outputs
