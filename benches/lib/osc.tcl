# ==========================================================================
#  osc.tcl
#  Tank runs and trim search for the core benches
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] .. .. measure measure.tcl]

namespace eval osc {
    variable stop   2.0e-9
    variable settle 1.0e-9
    variable table  [file normalize [file join [file dirname [info script]] .. midband.table]]

    # settled runs, as the pushing bench reads them
    variable settled_stop   14e-9
    variable settled_window 3e-9

    # mid-band check on settled runs
    variable midband_target       61.0e9
    variable midband_tolerance    0.2e9
    variable midband_sample_range 0.8e9
}

# ==========================================================================
#  Decks
# ==========================================================================

# Tank, core, bias and buffers. The LO port carries the mixer's 25 fF on
# each side and the test path's taps: the divider's input stage with its
# first CML stage as load, and the peak detector. The later divider stages
# sit behind the input stage, so they are left out to keep the runs short.
# The taps' supplies are VDDT (at VDDT_LEVEL) and VDDD. The caller supplies
# vdd, vtune, en, test, trim1, trim0 and iref. VDDT comes through 0.1 ohm,
# because with an ideal source at exactly 0 V the operating point fails at
# slow_cold.
proc osc::tank {{vddt_level {{vddt}}}} {
    return "[spice::includes {div_input cml_div2 peak_detector} {}]
Xind  p n ctl inductor
Vtail ct ctl 0
Xcore p n ct vtune vcma vcmb vfix trim1 trim0 iref en nbias nx vdd 0 core
Xbias vdd nbias en test trim1 trim0 nx vcma vcmb vfix vbank vsnk ibdiv ibpd ent 0 bias
Xbuf  p n lop lon vsnk vdd 0 lo_buffer
[spice::lo_port $vddt_level]"
}

# The oscillator as the LO port sees it: tank, core, bias and buffers with
# the mixer's 25 fF and the test taps on each side. A short current pulse
# into P starts it. options: vdd (an expression), iref, test (TEST level),
# vddt (VDDT level), extra (more deck lines), records (more records to
# write, as pairs of file name and vector), control (more lines after the
# run), stop_time, step, and follow, which drives EN and the trim lines from
# the VDD node itself, as logic on the same rail would
proc osc::body {code vtune {options {}}} {
    variable stop
    set vdd     {{vdd}}
    set iref    50u
    set test    0
    set vddt    {{vddt}}
    set extra   ""
    set records {}
    set control ""
    set follow  0
    set tstop   $stop
    set step    0.25p
    dict with options {}
    if {[info exists stop_time]} { set tstop $stop_time }

    set high [expr {$follow ? "vdd 0" : "0 {vdd}"}]
    set low  "0 0"
    set trim1 [expr {($code >> 1) & 1 ? $high : $low}]
    set trim0 [expr {$code & 1 ? $high : $low}]
    set writes {}
    foreach {file vector} $records {
        lappend writes "wrdata $file $vector"
    }
    return "[spice::includes {bias lo_buffer} {inductor}]
Vdd   vdd   0 $vdd
Vtune vtune 0 $vtune
Ven   en    $high
Vtest test  0 $test
Vtr1  trim1 $trim1
Vtr0  trim0 $trim0
Iref  vdd   iref $iref
Riref iref 0 10meg
[tank $vddt]
Ikick 0 p PWL(0 0 1p 100u 10p 0)
Bdiff d 0 V=v(p)-v(n)
Blo   lo 0 V=v(lop)-v(lon)
$extra
.tran $step $tstop 0 $step
.control
run
wrdata tank.txt v(d)
wrdata lo.txt v(lo)
[join $writes \n]
$control
.endc"
}

# ==========================================================================
#  Frequency
# ==========================================================================

# Runs one tank and returns {frequency tank_pp lo_pp}, each measured after
# the settle time from the written records.
proc osc::run {name code vtune {options {}}} {
    variable settle
    spice::run $name [body $code $vtune $options] {}
    set dir [spice::env SIGNOFF_DIR]
    set tank [measure::read_record [file join $dir tank.txt]]
    set lo   [measure::read_record [file join $dir lo.txt]]
    set f    [measure::frequency $tank $settle]
    return [list $f [measure::amplitude $tank $settle] [measure::amplitude $lo $settle]]
}

proc osc::frequency {name code vtune {options {}}} {
    return [lindex [run $name $code $vtune $options] 0]
}

# ==========================================================================
#  Trim search
# ==========================================================================

# The code whose 0.6 V frequency is nearest the target, then VTUNE by the
# secant method until the frequency is within the tolerance. Frequency
# falls as VTUNE rises. Returns {code vtune frequency}, or an error when no
# code reaches the target inside 0.1 to 1.1 V.
proc osc::search {target {options {}} {steps 8} {tolerance 10e6}} {
    set best ""
    foreach code {0 1 2 3} {
        set f [frequency search_c$code $code 0.6 $options]
        set error [expr {abs($f - $target)}]
        if {$best eq "" || $error < [lindex $best 2]} {
            set best [list $code $f $error]
        }
    }
    lassign $best code f_a
    set v_a 0.6
    set v_b [expr {$f_a > $target ? 0.7 : 0.5}]
    set f_b [frequency search_s0 $code $v_b $options]

    for {set i 1} {$i <= $steps} {incr i} {
        if {abs($f_b - $target) <= $tolerance} {
            return [list $code $v_b $f_b]
        }
        if {$f_b == $f_a} {
            break
        }
        set v [expr {$v_b + ($target - $f_b) * ($v_b - $v_a) / ($f_b - $f_a)}]
        set v [expr {min(1.1, max(0.1, $v))}]
        if {($v == 0.1 || $v == 1.1) && $v == $v_b} {
            break
        }
        set v_a $v_b
        set f_a $f_b
        set v_b [format %.5f $v]
        set f_b [frequency search_s$i $code $v_b $options]
    }
    if {abs($f_b - $target) <= $tolerance} {
        return [list $code $v_b $f_b]
    }
    error "osc::search: code $code did not reach [format %.3f [expr {$target/1e9}]]\
        GHz inside 0.1 to 1.1 V (last [format %.3f [expr {$f_b/1e9}]] GHz at $v_b V)"
}

# ==========================================================================
#  Settled runs
# ==========================================================================

# The tank record of the last run read over the settled window that ends
# at its stop time: frequency, its drift (second half of the window against
# the first), the mean p-p amplitude and its relative drift. Stop and
# window default to the pushing bench's.
proc osc::read_settled {{stop ""} {window ""}} {
    variable settled_stop
    variable settled_window
    if {$stop eq ""}   { set stop   $settled_stop }
    if {$window eq ""} { set window $settled_window }
    set from   [expr {$stop - $window}]
    set middle [expr {$stop - 0.5 * $window}]
    set tank [measure::read_record [file join [spice::env SIGNOFF_DIR] tank.txt]]
    set a0 [measure::amplitude $tank $from $middle]
    set a1 [measure::amplitude $tank $middle $stop]
    set f0 [measure::frequency $tank $from $middle]
    set f1 [measure::frequency $tank $middle $stop]
    return [dict create \
        f          [measure::frequency $tank $from $stop] \
        drift      [expr {$f1 - $f0}] \
        tank       [expr {0.5 * ($a0 + $a1)}] \
        tank_drift [expr {($a1 - $a0) / $a0}]]
}

# ==========================================================================
#  Mid-band setting
# ==========================================================================

proc osc::sample_run {} {
    return [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
}

# The corner's {code vtune} from the table that make midband writes. A
# mismatch sample takes its corner's entry.
proc osc::midband {} {
    variable table
    set corner [spice::corner]
    if {![file isfile $table]} {
        error "osc::midband: no table $table, run make midband"
    }
    set channel [open $table r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[lindex $fields 0] ne $corner} {
            continue
        }
        lassign $fields name code vtune
        if {![string is integer -strict $code] || ![string is double -strict $vtune]} {
            error "osc::midband: unreadable entry for $corner in $table: $line"
        }
        puts [format "mid-band table: code %d, VTUNE %.4f V at %s" $code $vtune $corner]
        return [list $code $vtune]
    }
    error "osc::midband: no entry for corner $corner in $table, run make midband"
}

# A settled frequency more than the tolerance from the target means the
# table no longer fits the core. Mismatch moves the frequency by itself, so
# a sample is held to a wider range.
proc osc::confirm_midband {frequency} {
    variable midband_target
    variable midband_tolerance
    variable midband_sample_range
    set range [expr {[sample_run] ? $midband_sample_range : $midband_tolerance}]
    set offset [expr {$frequency - $midband_target}]
    puts [format "settled at mid-band: %.4f GHz, %+.1f MHz from the target" \
        [expr {$frequency / 1e9}] [expr {$offset / 1e6}]]
    if {abs($offset) > $range} {
        error [format "mid-band setting off by %+.3f GHz (allowed %.2f GHz) at %s;\
            the table is stale, run make midband" [expr {$offset / 1e9}] \
            [expr {$range / 1e9}] [spice::corner]]
    }
}
