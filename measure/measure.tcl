# ==========================================================================
#  measure.tcl
#  Frequency, amplitude and timing from ngspice records
# ==========================================================================

package require Tcl 8.6

namespace eval measure {
    namespace export read_record crossings frequency amplitude t90 \
        pushing tone_deviation fundamental \
        drifting_fundamental worst
}

# ==========================================================================
#  Argument checks
# ==========================================================================

proc measure::IsNumber {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    set value [expr {double($text)}]
    return [expr {$value == $value && abs($value) < Inf}]
}

proc measure::Number {caller name text} {
    if {![IsNumber $text]} {
        error "measure::$caller: $name \"$text\" is not a finite number"
    }
    return [expr {double($text)}]
}

proc measure::CheckRecord {caller record} {
    if {[catch {dict get $record time} times] ||
        [catch {dict get $record value} values]} {
        error "measure::$caller: not a record (a dict with time and value)"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure::$caller: record needs two or more samples of equal length"
    }
    return [list $times $values]
}

# An empty from or to means the start or end of the record.
proc measure::Window {caller times from to} {
    set from [expr {$from eq "" ? [lindex $times 0] : [Number $caller from $from]}]
    set to   [expr {$to eq "" ? [lindex $times end] : [Number $caller to $to]}]
    if {$to <= $from} {
        error "measure::$caller: window end $to is not after its start $from"
    }
    return [list $from $to]
}

# ==========================================================================
#  Record input
# ==========================================================================

proc measure::read_record {path} {
    if {![file isfile $path]} {
        error "measure::read_record: no record file \"$path\""
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set times  {}
    set values {}
    set first  1
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # one leading line of names is allowed
        if {$first} {
            set first 0
            if {![IsNumber [lindex $fields 0]]} {
                continue
            }
        }

        if {[llength $fields] != 2} {
            error "measure::read_record: $path line $number has\
                [llength $fields] fields, expected time and value"
        }
        lassign $fields time value
        foreach text [list $time $value] {
            if {![IsNumber $text]} {
                error "measure::read_record: $path line $number:\
                    \"$text\" is not a finite number"
            }
        }
        set time [expr {double($time)}]
        if {[llength $times] && $time <= [lindex $times end]} {
            error "measure::read_record: $path line $number: time $time\
                does not increase"
        }
        lappend times $time
        lappend values [expr {double($value)}]
    }

    if {[llength $times] < 2} {
        error "measure::read_record: $path holds [llength $times] data rows,\
            at least 2 are needed"
    }
    return [dict create time $times value $values]
}

# ==========================================================================
#  Edges and cycles
# ==========================================================================

proc measure::crossings {record {level 0} {edge rise} {from ""} {to ""}} {
    lassign [CheckRecord crossings $record] times values
    set level [Number crossings level $level]
    if {$edge ni {rise fall}} {
        error "measure::crossings: edge \"$edge\" must be rise or fall"
    }
    lassign [Window crossings $times $from $to] from to

    # A sample exactly on the level counts once, as the end of its edge.
    set result {}
    set previousTime  ""
    set previousDelta ""
    foreach time $times value $values {
        set delta [expr {$value - $level}]
        if {$previousTime ne ""} {
            if {$edge eq "rise"} {
                set hit [expr {$previousDelta < 0 && $delta >= 0}]
            } else {
                set hit [expr {$previousDelta > 0 && $delta <= 0}]
            }
            if {$hit} {
                set crossing [expr {$previousTime + ($time - $previousTime)
                    * $previousDelta / ($previousDelta - $delta)}]
                if {$crossing >= $from && $crossing <= $to} {
                    lappend result $crossing
                }
            }
        }
        set previousTime  $time
        set previousDelta $delta
    }
    return $result
}

# Whole cycles between rising zero crossings, as {start end peak-to-peak}.
proc measure::Cycles {caller record from to} {
    lassign [CheckRecord $caller $record] times values
    set edges [crossings $record 0 rise $from $to]
    if {[llength $edges] < 2} {
        error "measure::$caller: [llength $edges] rising zero crossings\
            in the window, a whole cycle needs 2"
    }

    set cycles {}
    set count [llength $times]
    set index 0
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        set start [lindex $edges $k]
        set end   [lindex $edges $k+1]
        while {$index < $count && [lindex $times $index] <= $start} {
            incr index
        }
        set high ""
        while {$index < $count && [lindex $times $index] < $end} {
            set value [lindex $values $index]
            if {$high eq ""} {
                set high $value
                set low  $value
            } elseif {$value > $high} {
                set high $value
            } elseif {$value < $low} {
                set low $value
            }
            incr index
        }
        if {$high eq ""} {
            error "measure::$caller: no sample inside the cycle at $start"
        }
        lappend cycles [list $start $end [expr {$high - $low}]]
    }
    return $cycles
}

# ==========================================================================
#  Measurements
# ==========================================================================

proc measure::frequency {record {from ""} {to ""}} {
    CheckRecord frequency $record
    set edges [crossings $record 0 rise $from $to]
    set count [llength $edges]
    if {$count < 3} {
        error "measure::frequency: $count rising zero crossings in the window,\
            at least 3 are needed"
    }
    return [expr {($count - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

proc measure::amplitude {record {from ""} {to ""}} {
    set sum 0.0
    set cycles [Cycles amplitude $record $from $to]
    foreach cycle $cycles {
        set sum [expr {$sum + [lindex $cycle 2]}]
    }
    return [expr {$sum / [llength $cycles]}]
}

# final is a peak-to-peak value, as amplitude returns it. Each cycle's
# swing is placed at its midpoint, and the threshold crossing is
# interpolated between the last cycle below it and the next.
proc measure::t90 {record t0 final} {
    lassign [CheckRecord t90 $record] times
    set t0    [Number t90 t0 $t0]
    set final [Number t90 final $final]
    if {$final <= 0} {
        error "measure::t90: final amplitude $final must be positive"
    }
    if {$t0 >= [lindex $times end]} {
        error "measure::t90: t0 $t0 is not inside the record"
    }
    set threshold [expr {0.9 * $final}]
    set cycles [Cycles t90 $record $t0 ""]

    set last [expr {[llength $cycles] - 1}]
    if {[lindex $cycles $last 2] < $threshold} {
        error "measure::t90: the envelope ends below 0.9 of $final"
    }
    set below -1
    for {set k $last} {$k >= 0} {incr k -1} {
        if {[lindex $cycles $k 2] < $threshold} {
            set below $k
            break
        }
    }

    lassign [lindex $cycles $below+1] start end above
    set time [expr {0.5 * ($start + $end)}]
    if {$below >= 0} {
        lassign [lindex $cycles $below] start end under
        set early [expr {0.5 * ($start + $end)}]
        set time [expr {$early + ($time - $early)
            * ($threshold - $under) / ($above - $under)}]
    }
    return [expr {$time - $t0}]
}

proc measure::pushing {f_low f_high v_low v_high} {
    set f_low  [Number pushing f_low $f_low]
    set f_high [Number pushing f_high $f_high]
    set v_low  [Number pushing v_low $v_low]
    set v_high [Number pushing v_high $v_high]
    if {$v_high == $v_low} {
        error "measure::pushing: both supplies are $v_low V"
    }
    return [expr {abs(($f_high - $f_low) / ($v_high - $v_low)) / 1e6}]
}

# The crossing times t(k) are fitted to a cubic in k plus a*sin(wm*t) +
# b*cos(wm*t) in one least-squares solve. A carrier at fc + D*cos(wm*t)
# moves its crossings by D/(wm*fc) in time, so D = wm*fc*sqrt(a^2 + b^2).
# The quadratic and cubic terms take up a carrier that is still settling,
# which a straight line would hand to the tone. k is centred and scaled to
# -1..1 to keep the normal equations well conditioned, and fc is the mean
# rate over the crossings.
proc measure::tone_deviation {record fm {from ""} {to ""}} {
    CheckRecord tone_deviation $record
    set fm [Number tone_deviation fm $fm]
    if {$fm <= 0} {
        error "measure::tone_deviation: tone frequency $fm must be positive"
    }
    set edges [crossings $record 0 rise $from $to]
    set count [llength $edges]
    if {$count < 8} {
        error "measure::tone_deviation: $count rising zero crossings in the\
            window, at least 8 are needed"
    }
    set origin [lindex $edges 0]
    set span   [expr {[lindex $edges end] - $origin}]
    if {$span * $fm < 1.0} {
        error "measure::tone_deviation: crossings span [expr {$span * $fm}]\
            tone periods, at least one is needed"
    }

    # cubic in the crossing index plus the tone
    set omega  [expr {2.0 * acos(-1) * $fm}]
    set middle [expr {0.5 * ($count - 1)}]
    set rows   {}
    set times  {}
    set k 0
    foreach time $edges {
        set u [expr {($k - $middle) / $middle}]
        lappend rows [list 1.0 $u [expr {$u * $u}] [expr {$u * $u * $u}] \
            [expr {sin($omega * $time)}] [expr {cos($omega * $time)}]]
        lappend times [expr {$time - $origin}]
        incr k
    }

    lassign [LeastSquares tone_deviation $rows $times] offset linear square cube a b
    set fc [expr {($count - 1) / $span}]
    return [expr {$omega * $fc * sqrt($a * $a + $b * $b)}]
}

# Sine and cosine coefficients {s c} of a record at frequency f, so that
# the record's fundamental is s sin(2 pi f t) + c cos(2 pi f t). The window
# is cut to whole periods from its start, and each sample interval is
# integrated by the trapezoid rule.
proc measure::fundamental {record f {from ""} {to ""}} {
    lassign [CheckRecord fundamental $record] times values
    set f [Number fundamental f $f]
    if {$f <= 0} {
        error "measure::fundamental: frequency $f must be positive"
    }
    lassign [Window fundamental $times $from $to] from to
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure::fundamental: window $from to $to is outside the record"
    }
    set periods [expr {int(floor(($to - $from) * $f + 1e-9))}]
    if {$periods < 1} {
        error "measure::fundamental: the window holds no whole period of $f Hz"
    }
    set to [expr {$from + $periods / $f}]

    set omega [expr {2.0 * acos(-1) * $f}]
    set s 0.0
    set c 0.0
    set t_last ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$t_last ne ""} {
            set dt [expr {$time - $t_last}]
            set s [expr {$s + 0.5 * $dt * ($y_last * sin($omega * $t_last)
                                         + $value * sin($omega * $time))}]
            set c [expr {$c + 0.5 * $dt * ($y_last * cos($omega * $t_last)
                                         + $value * cos($omega * $time))}]
        }
        set t_last $time
        set y_last $value
    }
    if {$t_last eq ""} {
        error "measure::fundamental: no sample inside the window"
    }
    set span [expr {$periods / $f}]
    return [list [expr {2.0 * $s / $span}] [expr {2.0 * $c / $span}]]
}

# The same coefficients {s c} for a record that also drifts, with the
# drift's mean over the window as a third element. The samples are fitted
# to a cubic in time plus s sin(2 pi f t) + c cos(2 pi f t), each weighted
# by its share of the window, so uneven time steps do not bias the fit.
# The cubic is written in Legendre polynomials of the window's time scaled
# to -1..1, whose first term is the mean level.
proc measure::drifting_fundamental {record f {from ""} {to ""}} {
    lassign [CheckRecord drifting_fundamental $record] times values
    set f [Number drifting_fundamental f $f]
    if {$f <= 0} {
        error "measure::drifting_fundamental: frequency $f must be positive"
    }
    lassign [Window drifting_fundamental $times $from $to] from to
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure::drifting_fundamental: window $from to $to is outside\
            the record"
    }
    if {($to - $from) * $f < 1.0} {
        error "measure::drifting_fundamental: the window holds\
            [expr {($to - $from) * $f}] periods of $f Hz, at least one is needed"
    }

    set inside {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside $time $value
        }
    }
    set count [expr {[llength $inside] / 2}]
    if {$count < 12} {
        error "measure::drifting_fundamental: $count samples in the window,\
            at least 12 are needed"
    }

    # cubic in Legendre terms plus the tone, each sample weighted
    set omega   [expr {2.0 * acos(-1) * $f}]
    set centre  [expr {0.5 * ($from + $to)}]
    set half    [expr {0.5 * ($to - $from)}]
    set rows    {}
    set samples {}
    set weights {}
    for {set k 0} {$k < $count} {incr k} {
        set time  [lindex $inside [expr {2 * $k}]]
        set before [expr {$k > 0 ? [lindex $inside [expr {2 * $k - 2}]] : $time}]
        set after  [expr {$k < $count - 1 ? [lindex $inside [expr {2 * $k + 2}]] : $time}]
        set u [expr {($time - $centre) / $half}]
        lappend rows [list 1.0 $u [expr {1.5 * $u * $u - 0.5}] \
            [expr {(2.5 * $u * $u - 1.5) * $u}] \
            [expr {sin($omega * $time)}] [expr {cos($omega * $time)}]]
        lappend samples [lindex $inside [expr {2 * $k + 1}]]
        lappend weights [expr {0.5 * ($after - $before)}]
    }

    lassign [LeastSquares drifting_fundamental $rows $samples $weights] \
        level linear square cube s c
    return [list $s $c $level]
}

# Least-squares coefficients of rows against values, each row weighted by
# its weight (1 when none are given), from the normal equations
proc measure::LeastSquares {caller rows values {weights {}}} {
    set size   [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    if {[llength $weights] == 0} {
        set weights [lrepeat [llength $rows] 1.0]
    }
    foreach row $rows value $values weight $weights {
        for {set i 0} {$i < $size} {incr i} {
            set ri [expr {$weight * [lindex $row $i]}]
            lset vector $i [expr {[lindex $vector $i] + $ri * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j \
                    [expr {[lindex $matrix $i $j] + $ri * [lindex $row $j]}]
            }
        }
    }
    return [Solve $caller $matrix $vector]
}

# Gaussian elimination with partial pivoting
proc measure::Solve {caller matrix vector} {
    set n [llength $vector]
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} {
                set pivot $r
            }
        }
        set scale 0.0
        foreach row $matrix {
            foreach element $row {
                set scale [expr {max($scale, abs($element))}]
            }
        }
        if {abs([lindex $matrix $pivot $c]) <= 1e-12 * $scale} {
            error "measure::$caller: singular fit, the window cannot separate\
                the tone from the carrier"
        }
        if {$pivot != $c} {
            set swap [lindex $matrix $c]
            lset matrix $c [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $c]
            lset vector $c [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $matrix $r $c] / [lindex $matrix $c $c]}]
            for {set j $c} {$j < $n} {incr j} {
                lset matrix $r $j [expr {[lindex $matrix $r $j]
                    - $factor * [lindex $matrix $c $j]}]
            }
            lset vector $r [expr {[lindex $vector $r]
                - $factor * [lindex $vector $c]}]
        }
    }

    set result [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $vector $r]
        for {set j [expr {$r + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $r $j] * [lindex $result $j]}]
        }
        lset result $r [expr {$sum / [lindex $matrix $r $r]}]
    }
    return $result
}

# ==========================================================================
#  Worst case
# ==========================================================================

proc measure::worst {values {mode max}} {
    if {$mode ni {max min absmax}} {
        error "measure::worst: mode \"$mode\" must be max, min or absmax"
    }
    if {[llength $values] == 0} {
        error "measure::worst: no values"
    }
    set result ""
    foreach text $values {
        set value [Number worst value $text]
        if {$mode eq "absmax"} {
            set value [expr {abs($value)}]
        }
        if {$result eq ""
            || ($mode eq "min" && $value < $result)
            || ($mode ne "min" && $value > $result)} {
            set result $value
        }
    }
    return $result
}

package provide measure 1.0
