# ==========================================================================
#  midband.tcl
#  Mid-band trim code and VTUNE from settled runs
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target    $osc::midband_target
set tolerance 20e6
set steps     6

# --------------------------------------------------------------------------
#  Starting point
# --------------------------------------------------------------------------
# The short search runs read about 0.3 GHz below a settled run at the same
# VTUNE, so they only pick the code and the first VTUNE.

lassign [osc::search $target {stop_time 1.5e-9} 5] code vtune f_search
puts [format "search: code %d, VTUNE %.4f V, %.4f GHz" $code $vtune [expr {$f_search / 1e9}]]

# --------------------------------------------------------------------------
#  Settled runs
# --------------------------------------------------------------------------
# Each run is the pushing bench's run at the corner's own supply, read over
# the same window. VTUNE then moves by the secant method, frequency falling
# as VTUNE rises.

proc settled {name code vtune} {
    spice::run $name [osc::body $code $vtune [list follow 1 stop_time $osc::settled_stop]] {}
    set f [dict get [osc::read_settled] f]
    puts [format "settled: code %d, VTUNE %.4f V, %.4f GHz" $code $vtune [expr {$f / 1e9}]]
    return $f
}

set v_a $vtune
set f_a [settled midband_0 $code $v_a]
set v_b [format %.4f [expr {$v_a + ($f_a > $target ? 0.04 : -0.04)}]]
set f_b [settled midband_1 $code $v_b]

for {set i 2} {abs($f_b - $target) > $tolerance} {incr i} {
    if {$i > $steps} {
        error [format "midband: code %d not within %.0f MHz of the target after %d\
            settled runs (%.4f GHz at %.4f V)" $code [expr {$tolerance / 1e6}] \
            $steps [expr {$f_b / 1e9}] $v_b]
    }
    if {$f_b == $f_a} {
        error "midband: equal frequencies at $v_a and $v_b V"
    }
    set v [expr {$v_b + ($target - $f_b) * ($v_b - $v_a) / ($f_b - $f_a)}]
    if {$v < 0.1 || $v > 1.1} {
        error [format "midband: code %d needs VTUNE %.3f V, outside 0.1 to 1.1 V" $code $v]
    }
    set v_a $v_b
    set f_a $f_b
    set v_b [format %.4f $v]
    set f_b [settled midband_$i $code $v_b]
}

# --------------------------------------------------------------------------
#  Table line
# --------------------------------------------------------------------------

set corner [spice::corner]
set channel [open [file join [spice::env SIGNOFF_DIR] midband.line] w]
puts $channel [format "%-12s %4d   %.4f   %.4f" $corner $code $v_b [expr {$f_b / 1e9}]]
close $channel

spice::figure code $code %d
spice::figure vtune_v $v_b %.4f
spice::figure f_settled_ghz [expr {$f_b / 1e9}] %.4f
