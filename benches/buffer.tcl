# ==========================================================================
#  buffer.tcl
#  LO buffer input capacitance against VDD
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib drive.tcl]

set target 61.0e9
set drive::frequency $target
set dvdd   0.02
set dir    [spice::env SIGNOFF_DIR]
set vdd    [spice::env SIGNOFF_VDD]
set omega  [expr {2.0 * acos(-1) * $target}]

# --------------------------------------------------------------------------
#  Operating point
# --------------------------------------------------------------------------
# The oscillator at mid-band, settled for 6 ns and read over its last 2 ns,
# gives the tank's amplitude and the centre tap's level, which the drive
# takes as its amplitude and common mode.

lassign [osc::search $target {stop_time 1.5e-9} 5] code vtune f_mid
set stop 6e-9
set from 4e-9
set found [spice::run buffer_core [osc::body $code $vtune [list stop_time $stop \
    control "meas tran vct avg v(ct) from=$from to=$stop"]] {vct}]
set vct  [dict get $found vct]
set tank [measure::read_record [file join $dir tank.txt]]
set amp  [measure::amplitude $tank $from $stop]
set f_core [measure::frequency $tank $from $stop]
puts [format "mid-band: code %d, VTUNE %.4f V, %.4f GHz settled, tank %.3f V p-p, CT %.4f V" \
    $code $vtune [expr {$f_core / 1e9}] $amp $vct]

# --------------------------------------------------------------------------
#  Driven buffer
# --------------------------------------------------------------------------
# The sinks' drain conductance is the device's own gds, averaged over the
# read window, which is the conductance that each LO port sees from its
# sink at the drive's fundamental.

set buf_stop 1.5e-9
set buf_read 0.5e-9
set sinks {
    gp @n.xbuf.xmsp.nsg13_lv_nmos[gds]
    gn @n.xbuf.xmsn.nsg13_lv_nmos[gds]
}
set records [concat {lop v(lop) lon v(lon)} $sinks]
set cases [list \
    [list low  [list amp $amp dvdd -$dvdd]] \
    [list high [list amp $amp dvdd $dvdd]]]
set saves ".save all"
foreach {suffix vector} $sinks {
    append saves " $vector"
}
drive::run buffer_driven "[drive::buffer $vct]\n$saves" $cases $buf_stop $records

# Mean level of a record over the read window, from the drifting fit
proc mean {name suffix from to} {
    global dir target
    set record [measure::read_record [file join $dir ${name}_$suffix.txt]]
    return [lindex [measure::drifting_fundamental $record $target $from $to] 2]
}

set read_from [expr {$buf_stop - $buf_read}]
foreach name {low high} {
    lassign [drive::admittance $name $buf_stop $buf_read] g($name) c($name)
    set port($name) [expr {0.5 * ([mean $name lop $read_from $buf_stop]
                                + [mean $name lon $read_from $buf_stop])}]
    set gds($name) [expr {0.5 * ([mean $name gp $read_from $buf_stop]
                               + [mean $name gn $read_from $buf_stop])}]
    set level [expr {$name eq "low" ? $vdd - $dvdd : $vdd + $dvdd}]
    puts [format "VDD %.3f V: %.3f fF differential, %.3f fF a side, %.3f mS,\
        port at %.4f V, sink gds %.3f mS" $level [expr {$c($name) * 1e15}] \
        [expr {2e15 * $c($name)}] [expr {$g($name) * 1e3}] $port($name) \
        [expr {$gds($name) * 1e3}]]
}

# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
# Each side carries twice the differential capacitance. The tank's
# differential capacitance is the one that resonates the inductor at
# 61 GHz, and frequency falls by half of its relative rise.

lassign [drive::inductor buffer_inductor] r_ind l_ind
set c_tank [expr {1.0 / ($omega * $omega * $l_ind)}]
set slope_diff [expr {($c(high) - $c(low)) / (2.0 * $dvdd)}]
set slope_side [expr {2.0 * $slope_diff}]
set share [expr {-0.5 * $target * $slope_diff / $c_tank / 1e6}]
puts [format "input capacitance %+.3f fF/V a side; tank %.2f fF differential\
    (%.2f pH), buffer share %+.1f MHz/V" [expr {$slope_side * 1e15}] \
    [expr {$c_tank * 1e15}] [expr {$l_ind * 1e12}] $share]

spice::figure cin_slope_ff_per_v [expr {abs($slope_side) * 1e15}] %.3f
spice::figure pushing_mhz_per_v [expr {abs($share)}] %.1f
spice::figure amplitude_vpp $amp %.3f
spice::figure port_low_v $port(low) %.4f
spice::figure port_high_v $port(high) %.4f
spice::figure sink_gds_low_ms [expr {$gds(low) * 1e3}] %.3f
spice::figure sink_gds_high_ms [expr {$gds(high) * 1e3}] %.3f
