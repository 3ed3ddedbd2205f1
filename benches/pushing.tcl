# ==========================================================================
#  pushing.tcl
#  Static supply pushing at mid-band
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target 61.0e9
set step   0.02

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------
# The search runs stop at 1.5 ns, and five bisection steps place VTUNE
# within 16 mV (about 0.1 GHz), which keeps the bench inside its CPU budget.
# Keep the search's time step equal to that of the supply runs, because
# pushing moves by about 10 % for 25 mV of VTUNE here.

lassign [osc::search $target {stop_time 1.5e-9} 5] code vtune f_mid
puts [format "mid-band: code %d, VTUNE %.4f V, %.4f GHz" $code $vtune [expr {$f_mid / 1e9}]]

# --------------------------------------------------------------------------
#  Supply steps
# --------------------------------------------------------------------------
# Both runs start from their own operating point and are read over the same
# window, so the start-up transient is common to both and cancels.

set vdd   [spice::env SIGNOFF_VDD]
lassign [osc::run pushing_low  $code $vtune [list vdd "{vdd-$step}"]] f_low  a_low
lassign [osc::run pushing_high $code $vtune [list vdd "{vdd+$step}"]] f_high a_high
foreach supply [list [expr {$vdd - $step}] [expr {$vdd + $step}]] f [list $f_low $f_high] \
        amplitude [list $a_low $a_high] {
    puts [format "VDD %.3f V: %.4f GHz, tank %.4f V p-p" $supply [expr {$f / 1e9}] $amplitude]
}
puts [format "tank amplitude against VDD: %.4f V/V" \
    [expr {($a_high - $a_low) / (2 * $step)}]]

spice::figure kvdd_mhz_per_v [measure::pushing $f_low $f_high \
    [expr {$vdd - $step}] [expr {$vdd + $step}]] %.1f
