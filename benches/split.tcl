# ==========================================================================
#  split.tcl
#  Static and 1 GHz pushing split by supply path
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target 61.0e9
set step   0.02
set stop   $osc::settled_stop
set window $osc::settled_window
set tone   1.0e9
set ripple 0.02
set settle 12e-9
set length 4e-9

set vdd  [spice::env SIGNOFF_VDD]
set dir  [spice::env SIGNOFF_DIR]
set pi   [expr {acos(-1)}]

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

lassign [osc::search $target {stop_time 1.5e-9} 5] code vtune f_mid
puts [format "mid-band: code %d, VTUNE %.4f V, %.4f GHz" $code $vtune [expr {$f_mid / 1e9}]]

# --------------------------------------------------------------------------
#  Supply paths
# --------------------------------------------------------------------------
# Each path is the set of deck lines whose VDD pin it owns. A path is held
# by moving that pin, and only that pin, to a node of its own. The tail is
# the core's only VDD user, so the core instance's pin is the tail's. The
# TRIM path holds the sources of the bits that are high, since a low bit
# never follows VDD.

set trim_lines {}
foreach {bit line} {1 Vtr1 0 Vtr0} {
    if {($code >> $bit) & 1} {
        lappend trim_lines $line
    }
}
set paths [list \
    tail   {Xcore} \
    buffer {Xbuf} \
    trim   $trim_lines \
    bias   {Xbias Iref} \
    en     {Ven}]

# The named lines of body with their one VDD node renamed to node. A line
# that is missing, or that holds no VDD node or more than one, ends the bench.
proc move_pins {body lines node} {
    foreach name $lines {
        set pattern "^${name}\\s\[^\\n\]*"
        if {[regexp -all -line -- $pattern $body] != 1} {
            error "split: no single line $name in the deck"
        }
        regexp -line -- $pattern $body line
        set fields [regexp -all -inline {\S+} $line]
        set hits [lsearch -all -exact [lrange $fields 1 end] vdd]
        if {[llength $hits] != 1} {
            error "split: line $name holds [llength $hits] VDD pins: $line"
        }
        lset fields [expr {[lindex $hits 0] + 1}] $node
        set start [string first $line $body]
        set body [string replace $body $start \
            [expr {$start + [string length $line] - 1}] [join $fields " "]]
    }
    return $body
}

# --------------------------------------------------------------------------
#  Records
# --------------------------------------------------------------------------

# Frequency of each cycle at the cycle's centre, as a record
proc cycle_frequency {tank from to} {
    set edges [measure::crossings $tank 0 rise $from $to]
    set times {}
    set values {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lappend times [expr {0.5 * ($start + $end)}]
        lappend values [expr {1.0 / ($end - $start)}]
    }
    return [dict create time $times value $values]
}

proc tank_record {} {
    global dir
    return [measure::read_record [file join $dir tank.txt]]
}

# --------------------------------------------------------------------------
#  Static runs
# --------------------------------------------------------------------------
# The pushing bench's settled runs, VDD at either side of its nominal
# value, with the path's pins held at the nominal value. EN and the trim
# lines follow VDD.

set from [expr {$stop - $window}]

proc static_run {name level lines} {
    global code vtune stop from vdd
    set body [osc::body $code $vtune [list vdd $level follow 1 stop_time $stop \
        control "meas tran tail avg i(vtail) from=$from to=$stop"]]
    if {[llength $lines]} {
        set body "[move_pins $body $lines vdd_held]
Vheld vdd_held 0 $vdd"
    }
    set found [spice::run $name $body {tail}]
    return [dict merge [osc::read_settled] [dict create tail [dict get $found tail]]]
}

set low  [expr {$vdd - $step}]
set high [expr {$vdd + $step}]
set cases [concat {whole {}} $paths]
foreach {path lines} $cases {
    if {$path ne "whole" && [llength $lines] == 0} {
        continue
    }
    set run_low  [static_run static_${path}_low  $low  $lines]
    set run_high [static_run static_${path}_high $high $lines]
    set kvdd [expr {([dict get $run_high f] - [dict get $run_low f]) / ($high - $low) / 1e6}]
    set settling [expr {([dict get $run_high drift] - [dict get $run_low drift]) \
        / ($high - $low) / 1e6}]
    dict set static $path [dict create kvdd $kvdd settling $settling \
        tank [list [dict get $run_low tank] [dict get $run_high tank]] \
        tail [list [dict get $run_low tail] [dict get $run_high tail]]]
    puts [format "static, %s: %+.1f MHz/V, settling %+.1f MHz/V" \
        [expr {$path eq "whole" ? "whole" : "$path held"}] $kvdd $settling]
}

# --------------------------------------------------------------------------
#  Tone runs
# --------------------------------------------------------------------------
# The ripple bench's run, with the tone on the path's pins alone and VDD
# quiet elsewhere. The deviation is the project's tone fit. Its phase comes
# from the drifting fundamental of the cycle frequencies, against the
# tone's sine, which starts at zero phase at 12 ns.

set tone_stop [expr {$settle + $length}]
set tone_from [expr {$settle + 0.5e-9}]
set tone_last [expr {$tone_stop - 1.0 / $tone}]
set source    "DC {vdd} SIN({vdd} $ripple $tone $settle)"

proc tone_run {name lines} {
    global code vtune tone_stop tone_from tone_last source tone ripple pi
    set control "meas tran tail avg i(vtail) from=$tone_last to=$tone_stop"
    if {[llength $lines]} {
        set body [osc::body $code $vtune [list stop_time $tone_stop follow 1 control $control]]
        set body "[move_pins $body $lines vdd_tone]
Vtone vdd_tone 0 $source"
    } else {
        set body [osc::body $code $vtune [list vdd $source stop_time $tone_stop \
            follow 1 control $control]]
    }
    set found [spice::run $name $body {tail}]
    set tank [tank_record]
    set deviation [measure::tone_deviation $tank $tone $tone_from $tone_stop]
    lassign [measure::drifting_fundamental \
        [cycle_frequency $tank $tone_from $tone_stop] $tone] s c
    set phase [expr {atan2($c, $s) * 180.0 / $pi}]
    set size  [expr {$deviation / $ripple / 1e6}]
    return [dict create size $size phase $phase \
        fitted [expr {hypot($s, $c) / $ripple / 1e6}] \
        tank [measure::amplitude $tank $tone_last $tone_stop] \
        tail [dict get $found tail]]
}

foreach {path lines} $cases {
    if {$path ne "whole" && [llength $lines] == 0} {
        continue
    }
    dict set ac $path [tone_run tone_$path $lines]
    puts [format "tone, %s: %.1f MHz/V at %+.1f deg (cycle fit %.1f MHz/V)" $path \
        [dict get $ac $path size] [dict get $ac $path phase] [dict get $ac $path fitted]]
}

# --------------------------------------------------------------------------
#  Table
# --------------------------------------------------------------------------

set whole_static [dict get $static whole kvdd]
set re 0.0
set im 0.0
set share_sum 0.0
puts ""
puts [format "Pushing split at %s, code %d, VTUNE %.4f V, %.3f GHz" \
    [spice::corner] $code $vtune [expr {$f_mid / 1e9}]]
puts [format "%-7s %10s %10s %9s %10s %8s %15s %15s" path held share settling \
    "1 GHz" phase "tank V p-p" "tail mA"]
puts [format "%-7s %10s %10s %9s %10s %8s %15s %15s" "" MHz/V MHz/V MHz/V \
    MHz/V deg "low/high/tone" "low/high/tone"]
foreach {path lines} $cases {
    if {$path ne "whole" && [llength $lines] == 0} {
        puts [format "%-7s %10s %10s %9s %10s %8s" $path - 0 - 0 -]
        continue
    }
    set held  [dict get $static $path kvdd]
    set share [expr {$path eq "whole" ? $held : $whole_static - $held}]
    set size  [dict get $ac $path size]
    set phase [dict get $ac $path phase]
    lassign [dict get $static $path tank] tank_low tank_high
    lassign [dict get $static $path tail] tail_low tail_high
    set shown -
    if {$path ne "whole"} {
        set shown [format %+.1f $held]
    }
    puts [format "%-7s %10s %+10.1f %+9.1f %10.1f %+8.1f %5.3f/%5.3f/%5.3f %5.3f/%5.3f/%5.3f" \
        $path $shown $share \
        [dict get $static $path settling] $size $phase \
        $tank_low $tank_high [dict get $ac $path tank] \
        [expr {$tail_low * 1e3}] [expr {$tail_high * 1e3}] \
        [expr {[dict get $ac $path tail] * 1e3}]]
    if {$path ne "whole"} {
        set share_sum [expr {$share_sum + $share}]
        set re [expr {$re + $size * cos($phase * $pi / 180.0)}]
        set im [expr {$im + $size * sin($phase * $pi / 180.0)}]
    }
}

set whole_size  [dict get $ac whole size]
set whole_phase [dict get $ac whole phase]
set residue [expr {hypot($re - $whole_size * cos($whole_phase * $pi / 180.0),
                         $im - $whole_size * sin($whole_phase * $pi / 180.0))}]
puts [format "%-7s %10s %+10.1f %9s %10.1f %+8.1f" sum - $share_sum - \
    [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / $pi}]]
puts [format "static residue %+.1f MHz/V (whole minus the sum of shares),\
    1 GHz residue %.1f MHz/V (|vector sum - whole|)" \
    [expr {$whole_static - $share_sum}] $residue]
puts ""

spice::figure kvdd_mhz_per_v $whole_static %.1f
spice::figure kvdd_ac_mhz_per_v $whole_size %.1f
spice::figure ac_residue_mhz_per_v $residue %.1f
