# ==========================================================================
#  lo.tcl
#  LO swing at the mixer port with the test taps live
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target [spice::env SIGNOFF_FOSC]

# --------------------------------------------------------------------------
#  Test taps
# --------------------------------------------------------------------------
# The divider input with its first CML stage and the peak detector hang on
# LOP/LON, biased from the bias block's IBDIV and IBPD. TEST is high, so
# ENT and the tap bias currents are live.

set taps "[spice::includes {div_input cml_div2 peak_detector} {}]
Vddt  vddt  0 {vddt}
Vddd  vddd  0 {vdd}
Xdin  lop lon ibdiv ck0p ck0n vbn vddt 0 div_input
Xcml  ck0p ck0n ck1p ck1n vbn vddt 0 cml_div2
Xpd   lop lon ibpd ent amp ampref ampok vddt vddd 0 peak_detector
Camp  amp    0 10p
Ramp  amp    0 1meg
Cref  ampref 0 10p
Rref  ampref 0 1meg
Cok   ampok  0 20f"

# --------------------------------------------------------------------------
#  Search and swing
# --------------------------------------------------------------------------

# A target outside every band has no swing to judge, so the bench fails, and
# prints the swing at the nearest band end first for the record.
proc nearest {message options} {
    global target
    if {![regexp {code (\d) did not reach .* \(last ([0-9.]+) GHz} $message -> code last]} {
        return
    }
    set vtune [expr {$target > $last * 1e9 ? 0.1 : 1.1}]
    lassign [osc::run lo_nearest $code $vtune $options] frequency tank swing
    puts [format "nearest band end: code %d, VTUNE %.1f V, %.3f GHz, swing %.1f mV p-p" \
        $code $vtune [expr {$frequency / 1e9}] [expr {$swing * 1e3}]]
}

# The search ends with a run at the VTUNE it returns, and that run's records
# are read back here; their frequency is checked against the search.
set options [dict create extra $taps test {{vdd}} stop_time 1.25e-9]
if {[catch {osc::search $target $options 5} result]} {
    nearest $result $options
    error "lo: $result"
}
lassign $result code vtune found

set directory [spice::env SIGNOFF_DIR]
set tank [measure::read_record [file join $directory tank.txt]]
set lo   [measure::read_record [file join $directory lo.txt]]
set frequency [measure::frequency $tank $osc::settle]
if {abs($frequency - $found) > 1e6} {
    error "lo: the last records are not those of the search's final run"
}
set swing [measure::amplitude $lo $osc::settle]
puts [format "code %d, VTUNE %.4f V, %.3f GHz, tank %.3f V p-p" $code $vtune \
    [expr {$frequency / 1e9}] [measure::amplitude $tank $osc::settle]]
spice::figure swing_mvpp [expr {$swing * 1e3}] %.1f
