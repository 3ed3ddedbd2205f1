# ==========================================================================
#  logic.tcl
#  Self-test logic around the macro model in Icarus
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib spice.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set dir  [spice::env SIGNOFF_DIR]

set params  [file join $root rtl drumlo_model_tt.params]
set sources {}
foreach path {rtl/selftest.sv rtl/drumlo_model.sv benches/logic_tb.sv} {
    lappend sources [file join $root $path]
}
foreach path [concat $sources [list $params]] {
    if {![file isfile $path]} {
        error "logic: no $path"
    }
}

# --------------------------------------------------------------------------
#  Compile and run
# --------------------------------------------------------------------------

set image [file join $dir logic_tb.vvp]
set log   [file join $dir logic.log]
file delete -force $image $log

if {[catch {exec -ignorestderr iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
    error "logic: iverilog failed: $message"
}
if {$message ne ""} {
    puts $message
}

if {[catch {exec -ignorestderr vvp -n $image +drumlo_params=$params > $log 2>@1} message]} {
    error "logic: vvp failed ($message), see $log"
}

# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
# Every line must be a case, a reset count, a figure or the closing $finish
# note, and the figures must agree with the lines.

set channel [open $log r]
set text [read $channel]
close $channel

set failed 0
set cases  0
set unknown_total 0
foreach line [split [string trimright $text \n] \n] {
    if {[regexp {^(ok|FAIL)\s+\S} $line -> verdict]} {
        incr cases
        if {$verdict eq "FAIL"} {
            incr failed
        }
        puts $line
    } elseif {[regexp {^reset\s+(\d+) unknown output bits} $line -> bits]} {
        incr unknown_total $bits
        puts $line
    } elseif {[regexp {^(failures|reset_unknowns) = (\d+)$} $line -> name value]} {
        if {[info exists figure($name)]} {
            error "logic: $name printed twice in $log"
        }
        set figure($name) $value
    } elseif {![regexp {\$finish called at} $line]} {
        error "logic: unparsed line in $log: $line"
    }
}

foreach name {failures reset_unknowns} {
    if {![info exists figure($name)]} {
        error "logic: no $name in $log"
    }
}
if {$cases == 0} {
    error "logic: no case ran, see $log"
}
if {$figure(failures) != $failed} {
    error "logic: failures = $figure(failures) against $failed FAIL lines in $log"
}
if {$figure(reset_unknowns) != $unknown_total} {
    error "logic: reset_unknowns = $figure(reset_unknowns) against $unknown_total in the reset lines"
}

puts "failures = $figure(failures)"
puts "reset_unknowns = $figure(reset_unknowns)"
