# ==========================================================================
#  taps.tcl
#  Frequency step from the test taps at mid-band
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target 61.0e9
set stop   2.0e-9

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

# shorter search runs, VTUNE within 10 MHz
lassign [osc::search $target {stop_time 1.25e-9} 5] code vtune found
puts [format "mid-band: code %d, VTUNE %.4f V, %.4f GHz" $code $vtune [expr {$found / 1e9}]]

# --------------------------------------------------------------------------
#  Tap states
# --------------------------------------------------------------------------
# Every state runs for the same time from the same kick, so the settling of
# the tank cancels in the differences. TEST is high from the operating point
# on, but the detector's hold nodes charge only as the tank grows, so the TEST
# step is that of the first nanoseconds of oscillation.

lassign [osc::run taps_mission $code $vtune [list stop_time $stop]] f_mission tank lo
puts [format "mission: %.4f GHz, tank %.3f V p-p, LO %.1f mV p-p" \
    [expr {$f_mission / 1e9}] $tank [expr {$lo * 1e3}]]

lassign [osc::run taps_test $code $vtune [list stop_time $stop test {{vdd}}]] f_test tank lo
puts [format "TEST high: %.4f GHz, tank %.3f V p-p, LO %.1f mV p-p" \
    [expr {$f_test / 1e9}] $tank [expr {$lo * 1e3}]]

lassign [osc::run taps_vddt_off $code $vtune [list stop_time $stop vddt 0]] f_off tank lo
puts [format "VDDT at 0 V: %.4f GHz, tank %.3f V p-p, LO %.1f mV p-p" \
    [expr {$f_off / 1e9}] $tank [expr {$lo * 1e3}]]

# --------------------------------------------------------------------------
#  Steps
# --------------------------------------------------------------------------

spice::figure test_step_pct      [expr {100.0 * abs($f_test - $f_mission) / $f_mission}] %.4f
spice::figure vddt_off_step_pct  [expr {100.0 * abs($f_off - $f_mission) / $f_mission}] %.4f
