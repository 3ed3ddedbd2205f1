# ==========================================================================
#  ripple.tcl
#  Frequency deviation from a 1 GHz supply tone at mid-band
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target 61.0e9
set tone   1.0e9
set ripple 0.02
set stop   4.0e-9

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

# shorter search runs, VTUNE within 16 mV (about 0.1 GHz)
lassign [osc::search $target {stop_time 1.5e-9} 5] code vtune f_mid
puts [format "mid-band: code %d, VTUNE %.4f V, %.4f GHz" $code $vtune [expr {$f_mid / 1e9}]]

# --------------------------------------------------------------------------
#  Tone runs
# --------------------------------------------------------------------------
# The tone starts at zero phase after the operating point. A run without
# the tone, read over the same window, shows how much of the slow frequency
# drift after the kick the fit takes for tone.

proc deviation {name vdd} {
    global code vtune stop tone
    spice::run $name [osc::body $code $vtune [list vdd $vdd stop_time $stop]] {}
    set tank [measure::read_record [file join [spice::env SIGNOFF_DIR] tank.txt]]
    return [measure::tone_deviation $tank $tone $osc::settle]
}

set quiet [deviation ripple_off "{vdd}"]
set loud  [deviation ripple_on  "DC {vdd} SIN({vdd} $ripple $tone)"]
puts [format "deviation %.3f MHz with the tone, %.3f MHz without" \
    [expr {$loud / 1e6}] [expr {$quiet / 1e6}]]

spice::figure kvdd_ac_mhz_per_v [expr {$loud / $ripple / 1e6}] %.1f
