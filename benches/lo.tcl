# ==========================================================================
#  lo.tcl
#  LO swing at the mixer port and the sink's trough
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target [spice::env SIGNOFF_FOSC]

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

set lowest ""
foreach time [dict get $trough time] value [dict get $trough value] {
    if {$time >= $osc::settle && ($lowest eq "" || $value < $lowest)} {
        set lowest $value
    }
}
if {$lowest eq ""} {
    error "lo: the trough record ends before the reading window"
}
puts [format "lowest port voltage %.1f mV" [expr {$lowest * 1e3}]]
spice::figure sink_trough_mv [expr {abs($lowest) * 1e3}] %.1f

# --------------------------------------------------------------------------
#  Input capacitance
# --------------------------------------------------------------------------
# Small-signal admittance into the buffer's P input at the operating point,
# with the tank driven differentially at the target frequency. Zero-volt
# sources between the tank and the buffer carry the current.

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
.control
op
ac lin 1 $target $target
let cin = 1e15*imag(i(vsp)/v(pb))/(2*pi*$target)
print cin
.endc"
set found [spice::run lo_input $body cin]
spice::figure input_cap_ff [dict get $found cin] %.1f
