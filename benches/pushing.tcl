# ==========================================================================
#  pushing.tcl
#  Static supply pushing at mid-band from one settled run
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target  61.0e9
set step    0.02
set settle  20e-9
set plateau 7e-9
set window  3e-9
set edge    0.1e-9

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------
# The search runs stop at 1.5 ns, and five secant steps place VTUNE within
# about 0.1 GHz of the target.

lassign [osc::search $target {stop_time 1.5e-9} 5] code vtune f_mid
puts [format "mid-band: code %d, VTUNE %.4f V, %.4f GHz" $code $vtune [expr {$f_mid / 1e9}]]

# --------------------------------------------------------------------------
#  Supply plateaus
# --------------------------------------------------------------------------
# The oscillator settles at the corner's VDD, then VDD steps to +20 mV,
# -20 mV and +20 mV again, each plateau about three tail filter time
# constants long. Frequency is read over the last part of each plateau, and
# the two outer readings are averaged, which cancels a slow linear drift
# that is left from start-up. EN and the trim lines follow VDD.

set vdd [spice::env SIGNOFF_VDD]
set high [expr {$vdd + $step}]
set low  [expr {$vdd - $step}]

set points [list 0 $vdd $settle $vdd]
set levels [list $high $low $high]
set start  $settle
foreach level $levels {
    lappend points [expr {$start + $edge}] $level
    set start [expr {$start + $plateau}]
    lappend points $start $level
}
set source "PWL([join [lmap value $points {format %.6g $value}]])"
set stop $start

set windows {}
set control ""
for {set k 1} {$k <= 3} {incr k} {
    set to   [expr {$settle + $k * $plateau}]
    set from [expr {$to - $window}]
    lappend windows [list $from $to]
    append control "meas tran tail$k avg i(vtail) from=$from to=$to\n"
}

set found [spice::run pushing_steps [osc::body $code $vtune \
    [list vdd $source follow 1 stop_time $stop control $control]] {tail1 tail2 tail3}]
set tank [measure::read_record [file join [spice::env SIGNOFF_DIR] tank.txt]]

# --------------------------------------------------------------------------
#  Readings
# --------------------------------------------------------------------------

set frequencies {}
foreach span $windows level $levels {
    lassign $span from to
    set middle [expr {0.5 * ($from + $to)}]
    set f  [measure::frequency $tank $from $to]
    set a0 [measure::amplitude $tank $from $middle]
    set a1 [measure::amplitude $tank $middle $to]
    lappend frequencies $f
    puts [format "VDD %.3f V, %.1f to %.1f ns: %.4f GHz, tank %.4f V p-p, drift %+.2f %%" \
        $level [expr {$from * 1e9}] [expr {$to * 1e9}] [expr {$f / 1e9}] \
        [expr {0.5 * ($a0 + $a1)}] [expr {100.0 * ($a1 - $a0) / $a0}]]
}

lassign $frequencies f1 f2 f3
set f_high [expr {0.5 * ($f1 + $f3)}]
puts [format "outer readings differ by %.2f MHz" [expr {($f3 - $f1) / 1e6}]]

set tail_high [expr {0.5 * ([dict get $found tail1] + [dict get $found tail3])}]
set tail_low  [dict get $found tail2]
set tail_mean [expr {0.5 * ($tail_high + $tail_low)}]
if {$tail_mean <= 0} {
    error "pushing: tail current $tail_mean A is not positive"
}
puts [format "tail current %.4f mA at %.3f V, %.4f mA at %.3f V" \
    [expr {$tail_low * 1e3}] $low [expr {$tail_high * 1e3}] $high]

spice::figure kvdd_mhz_per_v [measure::pushing $f2 $f_high $low $high] %.1f
spice::figure tail_slope_pct_per_v \
    [expr {abs(100.0 * ($tail_high - $tail_low) / $tail_mean / ($high - $low))}] %.2f
