# ==========================================================================
#  lo.tcl
#  LO swing, sink trough and test-mode AMPOK at the port
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target [spice::env SIGNOFF_FOSC]

# The values of a record from a time on
proc after_time {record from name} {
    set values {}
    foreach time [dict get $record time] value [dict get $record value] {
        if {$time >= $from} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "lo: the $name record ends before its reading window"
    }
    return $values
}

# --------------------------------------------------------------------------
#  Search and swing
# --------------------------------------------------------------------------
# The port carries the mixer and the test taps, with TEST low as in mission
# mode.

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
set options [dict create stop_time 1.25e-9 \
    extra "Btrough trough 0 V=min(v(lop),v(lon))" records {trough.txt v(trough)}]
if {[catch {osc::search $target $options 5} result]} {
    nearest $result $options
    error "lo: $result"
}
lassign $result code vtune found

set directory [spice::env SIGNOFF_DIR]
set tank   [measure::read_record [file join $directory tank.txt]]
set lo     [measure::read_record [file join $directory lo.txt]]
set trough [measure::read_record [file join $directory trough.txt]]
set frequency [measure::frequency $tank $osc::settle]
if {abs($frequency - $found) > 1e6} {
    error "lo: the last records are not those of the search's final run"
}
set swing [measure::amplitude $lo $osc::settle]
puts [format "code %d, VTUNE %.4f V, %.3f GHz, tank %.3f V p-p" $code $vtune \
    [expr {$frequency / 1e9}] [measure::amplitude $tank $osc::settle]]
spice::figure swing_mvpp [expr {$swing * 1e3}] %.1f

# --------------------------------------------------------------------------
#  Sink trough
# --------------------------------------------------------------------------
# Lowest LOP or LON voltage over the reading window, where each sink sits
# deepest in triode.

set lowest [tcl::mathfunc::min {*}[after_time $trough $osc::settle trough]]
puts [format "lowest port voltage %.1f mV" [expr {$lowest * 1e3}]]
spice::figure sink_trough_mv [expr {abs($lowest) * 1e3}] %.1f

# --------------------------------------------------------------------------
#  AMPOK in test mode
# --------------------------------------------------------------------------
# The same setting with TEST high, so that the detector sees the core's own
# LO. AMPOK must hold high over the last nanosecond. The comparator's input
# difference (THR - REP) is its margin.

set test_stop   6e-9
set test_window 1e-9
set options [dict create test {{vdd}} stop_time $test_stop \
    extra "Bmargin margin 0 V=v(xpd.thr)-v(xpd.rep)" \
    records {ampok.txt v(ampok) margin.txt v(margin)}]
set test_frequency [osc::frequency lo_test $code $vtune $options]
set from [expr {$test_stop - $test_window}]

set test_lo [measure::read_record [file join $directory lo.txt]]
set ampok   [measure::read_record [file join $directory ampok.txt]]
set margin  [measure::read_record [file join $directory margin.txt]]
set test_swing [measure::amplitude $test_lo $from]
set ampok_low  [tcl::mathfunc::min {*}[after_time $ampok $from AMPOK]]
set margins    [after_time $margin $from margin]
set margin_mean [expr {[tcl::mathop::+ {*}$margins] / [llength $margins]}]

puts [format "test mode: %.3f GHz, LO %.1f mV p-p, AMPOK at least %.3f V,\
    comparator margin %.1f mV" [expr {$test_frequency / 1e9}] [expr {$test_swing * 1e3}] \
    $ampok_low [expr {$margin_mean * 1e3}]]
spice::figure test_swing_mvpp [expr {$test_swing * 1e3}] %.1f
spice::figure ampok_margin_mv [expr {$margin_mean * 1e3}] %.1f
spice::figure ampok [expr {$ampok_low > 0.5 * [spice::env SIGNOFF_VDD] ? 1 : 0}] %d

# --------------------------------------------------------------------------
#  Input capacitance
# --------------------------------------------------------------------------
# Small-signal admittance into the buffer's P input at the operating point,
# with the tank driven differentially at the target frequency. Zero-volt
# sources between the tank and the buffer carry the current. The operating
# point starts with gmin stepping, because Newton's first attempt meets a
# singular matrix at the divider's reference node at slow_hot.

set trim1 [expr {$code & 2 ? "{vdd}" : "0"}]
set trim0 [expr {$code & 1 ? "{vdd}" : "0"}]
set body "[spice::includes {bias lo_buffer} {inductor}]
Vdd   vdd   0 {vdd}
Vtune vtune 0 $vtune
Ven   en    0 {vdd}
Vtest test  0 0
Vtr1  trim1 0 $trim1
Vtr0  trim0 0 $trim0
Iref  vdd   iref 50u
Riref iref 0 10meg
[string map {"Xbuf  p n " "Xbuf  pb nb "} [osc::tank]]
Vsp   p pb 0
Vsn   n nb 0
Idrv  p n dc 0 ac 1
.options noopiter
.control
op
ac lin 1 $target $target
let cin = 1e15*imag(i(vsp)/v(pb))/(2*pi*$target)
print cin
.endc"
set found [spice::run lo_input $body cin]
spice::figure input_cap_ff [dict get $found cin] %.1f
