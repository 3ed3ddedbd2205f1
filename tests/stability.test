# ==========================================================================
#  stability.test
#  Loop margins and settling errors on synthetic tables
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] measure stability.tcl]
set cases [file join $here cases]
file mkdir $cases

# ==========================================================================
#  Helpers
# ==========================================================================

proc NearMatch {expected actual} {
    lassign $expected value tolerance
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch near NearMatch

set pi [expr {acos(-1)}]

# Return ratio T0 / (1 + j f / pole)^order, 20 points a decade from 1 Hz
# to 100 GHz, written as ngspice's wrdata writes |T| and its phase.
proc WriteLoop {name gain pole order {phaseOffset 0.0}} {
    set lines {}
    for {set i 0} {$i <= 220} {incr i} {
        set f [expr {10.0 ** ($i / 20.0)}]
        set x [expr {$f / $pole}]
        set magnitude [expr {$gain / (sqrt(1.0 + $x * $x) ** $order)}]
        set phase [expr {$phaseOffset - $order * atan($x) * 180.0 / $::pi}]
        lappend lines [format " %.8e  %.8e  %.8e  %.8e " $f $magnitude $f $phase]
    }
    return [WriteText $name "[join $lines \n]\n"]
}

proc WriteText {name text} {
    set path [file join $::cases $name]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc Margin {path key} {
    return [dict get [stability::margin [stability::read_loop $path]] $key]
}

# ==========================================================================
#  Tables
# ==========================================================================

# one pole at 1 kHz, T0 = 100: crossing at 99.995 kHz, margin 90.573 deg
set onePole [WriteLoop loop_one_pole.txt 100.0 1e3 1]

# double pole at 1 MHz, T0 = 4: crossing at 1.7321 MHz, margin 60 deg
set twoPole [WriteLoop loop_two_pole.txt 4.0 1e6 2]

# gain below unity everywhere
set weak [WriteLoop loop_weak.txt 0.5 1e3 1]

# the one-pole loop with its sign reversed
set positive [WriteLoop loop_positive.txt 100.0 1e3 1 180.0]

set missing  [file join $cases loop_missing.txt]
set garbled  [WriteText loop_garbled.txt \
    " 1.0e+00 1.0e+02 1.0e+00 -1.0e-01\n 1.0e+01 9.9e+0l 1.0e+01 -5.7e-01\n"]
set ragged   [WriteText loop_ragged.txt \
    " 1.0e+00 1.0e+02 1.0e+00 -1.0e-01\n 1.0e+01 9.9e+01 -5.7e-01\n"]
set falling  [WriteText loop_falling.txt \
    " 1.0e+01 1.0e+02 1.0e+01 -1.0e-01\n 1.0e+00 9.9e+01 1.0e+00 -5.7e-01\n"]
set single   [WriteText loop_single.txt " 1.0e+00 1.0e+02 1.0e+00 -1.0e-01\n"]

# ==========================================================================
#  read_loop
# ==========================================================================

test read-1.1 {every row kept} -body {
    llength [stability::read_loop $onePole]
} -result 221

test read-2.1 {missing table fails} -body {
    stability::read_loop $missing
} -returnCodes error -match glob -result {*no file*}

test read-2.2 {garbled field fails} -body {
    stability::read_loop $garbled
} -returnCodes error -match glob -result {*not a number*}

test read-2.3 {row with three fields fails} -body {
    stability::read_loop $ragged
} -returnCodes error -match glob -result {*expected 4 fields*}

test read-2.4 {falling frequency fails} -body {
    stability::read_loop $falling
} -returnCodes error -match glob -result {*not rising*}

test read-2.5 {single row fails} -body {
    stability::read_loop $single
} -returnCodes error -match glob -result {*fewer than two rows*}

# ==========================================================================
#  margin
# ==========================================================================

test margin-1.1 {one pole, margin} -body {
    Margin $onePole margin_deg
} -match near -result {90.573 0.002}

test margin-1.2 {one pole, crossing} -body {
    Margin $onePole unity_hz
} -match near -result {99995.0 0.005}

test margin-1.3 {double pole, margin} -body {
    Margin $twoPole margin_deg
} -match near -result {60.0 0.005}

test margin-1.4 {double pole, crossing} -body {
    Margin $twoPole unity_hz
} -match near -result {1.7321e6 0.005}

test margin-1.5 {low-frequency gain} -body {
    Margin $twoPole dc_gain
} -match near -result {4.0 0.001}

test margin-2.1 {gain below unity fails} -body {
    Margin $weak margin_deg
} -returnCodes error -match glob -result {*no unity-gain crossing*}

test margin-2.2 {positive feedback fails} -body {
    Margin $positive margin_deg
} -returnCodes error -match glob -result {*not negative feedback*}

# ==========================================================================
#  smallest
# ==========================================================================

test smallest-1.1 {smaller margin second} -body {
    stability::smallest {ncas 87.0 pg 69.4}
} -result {pg 69.4}

test smallest-1.2 {smaller margin first} -body {
    stability::smallest {pg 69.4 ncas 87.0}
} -result {pg 69.4}

test smallest-2.1 {missing margin fails} -body {
    stability::smallest {ncas 87.0 pg}
} -returnCodes error -match glob -result {*pairs*}

test smallest-2.2 {margin that is not a number fails} -body {
    stability::smallest {ncas 87.0 pg none}
} -returnCodes error -match glob -result {*no margin*}

# ==========================================================================
#  deviation
# ==========================================================================

test deviation-1.1 {early value low} -body {
    stability::deviation 0.49 0.5
} -match near -result {2.0 1e-9}

test deviation-1.2 {early value high, negative line} -body {
    stability::deviation -0.51 -0.5
} -match near -result {2.0 1e-9}

test deviation-2.1 {settled value near zero fails} -body {
    stability::deviation 0.01 0.0
} -returnCodes error -match glob -result {*too close to zero*}

test deviation-2.2 {missing value fails} -body {
    stability::deviation {} 0.5
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
