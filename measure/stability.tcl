# ==========================================================================
#  stability.tcl
#  Loop-gain margins and settling errors from ngspice data
# ==========================================================================

package require Tcl 8.6

namespace eval stability {
    namespace export read_loop margin smallest deviation
}

proc stability::IsNumber {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# ==========================================================================
#  Loop-gain table
# ==========================================================================

# Reads a wrdata file of |T| and its phase in degrees: four columns per row
# (frequency, magnitude, frequency, phase). Returns {f mag phase} rows.
proc stability::read_loop {path} {
    if {![file isfile $path]} {
        error "stability::read_loop: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set last -1.0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "stability::read_loop: $path: expected 4 fields in \"$line\""
        }
        foreach field $fields {
            if {![IsNumber $field]} {
                error "stability::read_loop: $path: not a number in \"$line\""
            }
        }
        lassign $fields frequency magnitude frequency2 phase
        if {$frequency != $frequency2} {
            error "stability::read_loop: $path: frequency columns differ in \"$line\""
        }
        if {$frequency <= $last} {
            error "stability::read_loop: $path: frequency not rising at \"$line\""
        }
        set last $frequency
        lappend rows [list $frequency $magnitude $phase]
    }
    if {[llength $rows] < 2} {
        error "stability::read_loop: $path: fewer than two rows"
    }
    return $rows
}

# ==========================================================================
#  Phase margin
# ==========================================================================

# The loop gain is the return ratio, so negative feedback reads a phase near
# 0 degrees at the lowest frequency and the margin is 180 plus the phase at
# each downward unity crossing. Every crossing is found, the worst is kept,
# and a table without one is an error.
proc stability::margin {rows} {
    set first [lindex $rows 0]
    lassign $first f0 m0 p0
    if {$m0 <= 1.0} {
        error "stability::margin: loop gain [format %.3g $m0] at [format %.3g $f0] Hz, no unity-gain crossing"
    }
    if {abs($p0) > 45.0} {
        error "stability::margin: phase [format %.1f $p0] deg at [format %.3g $f0] Hz, so the loop is not negative feedback"
    }

    set best {}
    set previous $first
    foreach row [lrange $rows 1 end] {
        lassign $previous fa ma pa
        lassign $row fb mb pb
        if {$ma >= 1.0 && $mb < 1.0} {
            if {$mb <= 0.0} {
                error "stability::margin: magnitude [format %.3g $mb] at [format %.3g $fb] Hz"
            }
            set share [expr {log($ma) / (log($ma) - log($mb))}]
            set fc [expr {exp(log($fa) + $share * (log($fb) - log($fa)))}]
            set pm [expr {180.0 + $pa + $share * ($pb - $pa)}]
            if {$best eq "" || $pm < [lindex $best 1]} {
                set best [list $fc $pm]
            }
        }
        set previous $row
    }
    if {$best eq ""} {
        error "stability::margin: no unity-gain crossing up to [format %.3g [lindex $previous 0]] Hz"
    }
    return [list dc_gain $m0 unity_hz [lindex $best 0] margin_deg [lindex $best 1]]
}

# Smallest margin over named loops, given as {name margin ...}.
proc stability::smallest {margins} {
    if {[llength $margins] == 0 || [llength $margins] % 2} {
        error "stability::smallest: expected name and margin pairs"
    }
    set worst {}
    foreach {name value} $margins {
        if {![string is double -strict $value]} {
            error "stability::smallest: $name has no margin ($value)"
        }
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# ==========================================================================
#  Settling
# ==========================================================================

# Deviation of an early value from its settled value, in percent.
proc stability::deviation {early settled} {
    foreach value [list $early $settled] {
        if {![string is double -strict $value]} {
            error "stability::deviation: not a number ($value)"
        }
    }
    if {abs($settled) < 1e-6} {
        error "stability::deviation: settled value [format %.3g $settled] is too close to zero"
    }
    return [expr {100.0 * abs($early - $settled) / abs($settled)}]
}
