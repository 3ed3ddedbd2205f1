# ==========================================================================
#  pushing.tcl
#  Static supply pushing at mid-band from settled runs
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set step   0.02
set stop   $osc::settled_stop
set window $osc::settled_window

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

lassign [osc::midband] code vtune

# --------------------------------------------------------------------------
#  Supply runs
# --------------------------------------------------------------------------
# One run at each supply, both read over the last 3 ns of 14 ns, by which
# time the varactor couplers and bias lines have followed the tank's drop in
# DC level after start-up. Two static runs cost the same as one run with
# supply plateaus, and they leave out the tail gate's lag behind a supply
# step (about a tenth of the step for a few nanoseconds), which belongs to
# the supply ripple figure. EN and the trim lines follow VDD.
#
# Each run's frequency drift is the second half of the window against the
# first. What the two runs drift apart, per volt, is the part of the
# pushing figure that is still settling.

set vdd     [spice::env SIGNOFF_VDD]
set control "meas tran tail avg i(vtail) from=[expr {$stop - $window}] to=$stop"

proc supply_run {name level} {
    global code vtune stop control
    set found [spice::run $name [osc::body $code $vtune [list vdd $level follow 1 \
        stop_time $stop control $control]] {tail}]
    set run  [osc::read_settled]
    set f    [dict get $run f]
    set tail [dict get $found tail]
    puts [format "VDD %.3f V: %.4f GHz, drift %+.2f MHz; tank %.4f V p-p, drift %+.2f %%;\
        tail %.4f mA" $level [expr {$f / 1e9}] [expr {[dict get $run drift] / 1e6}] \
        [dict get $run tank] [expr {100.0 * [dict get $run tank_drift]}] [expr {$tail * 1e3}]]
    return [list $f [dict get $run drift] $tail]
}

set low  [expr {$vdd - $step}]
set high [expr {$vdd + $step}]
lassign [supply_run pushing_low  $low]  f_low  drift_low  tail_low
lassign [supply_run pushing_high $high] f_high drift_high tail_high

osc::confirm_midband [expr {0.5 * ($f_low + $f_high)}]

# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------

set tail_mean [expr {0.5 * ($tail_high + $tail_low)}]
if {$tail_mean <= 0} {
    error "pushing: tail current $tail_mean A is not positive"
}

spice::figure kvdd_mhz_per_v [measure::pushing $f_low $f_high $low $high] %.1f
spice::figure settling_mhz_per_v \
    [expr {abs($drift_high - $drift_low) / ($high - $low) / 1e6}] %.1f
spice::figure tail_slope_pct_per_v \
    [expr {abs(100.0 * ($tail_high - $tail_low) / $tail_mean / ($high - $low))}] %.2f
