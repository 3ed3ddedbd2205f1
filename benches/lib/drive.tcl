# ==========================================================================
#  drive.tcl
#  Driven 61 GHz runs and block admittances
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] .. .. measure measure.tcl]

namespace eval drive {
    variable frequency 61.0e9
}

# ==========================================================================
#  Driven runs
# ==========================================================================
# A block is driven differentially at 61 GHz between P and N with the
# differential peak-to-peak amplitude A, around a common mode that the
# caller sets. Each case writes the drive voltage and the current into P,
# and the ratio of their fundamentals is the block's differential
# admittance, the one that the inductor's differential impedance sees.

proc drive::sources {cm} {
    variable frequency
    return "
.param amp=1
Vdp   p $cm SIN(0 {amp/4} $frequency)
Vdn   n $cm SIN(0 {-amp/4} $frequency)
Bdrv  vd 0 V=v(p)-v(n)
Bip   ip 0 V=-i(vdp)"
}

# Cases are {name params}. Every case runs the same transient, and its
# records go to NAME_v.txt and NAME_i.txt, and to NAME_SUFFIX.txt for each
# further pair of suffix and vector. With netlist 0 the deck leaves out
# signoff's netlist, for a body that brings its own copy of a cell.
proc drive::run {deck_name body cases stop {records {}} {netlist 1}} {
    set control ""
    foreach item $cases {
        lassign $item name params
        foreach {key value} $params {
            append control "\nalterparam $key = $value"
        }
        append control "
reset
tran 0.25p $stop 0 0.25p
wrdata ${name}_v.txt v(vd)
wrdata ${name}_i.txt v(ip)"
        foreach {suffix vector} $records {
            append control "\nwrdata ${name}_$suffix.txt $vector"
        }
    }
    spice::run $deck_name "$body
.control
set noaskquit
$control
.endc" {} $netlist
}

# Admittance {g c} between P and N over the last read time of a case
proc drive::admittance {name stop read} {
    variable frequency
    set dir [spice::env SIGNOFF_DIR]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set v [measure::read_record [file join $dir ${name}_v.txt]]
    set i [measure::read_record [file join $dir ${name}_i.txt]]
    set from [expr {$stop - $read}]
    lassign [measure::fundamental $v $frequency $from $stop] vs vc
    lassign [measure::fundamental $i $frequency $from $stop] is ic
    set magnitude [expr {$vs * $vs + $vc * $vc}]
    if {$magnitude <= 0} {
        error "drive::admittance: case $name has no drive at\
            [expr {$frequency / 1e9}] GHz"
    }

    # phasors x = c - j s, and Y = I / V between P and N
    set g [expr {($is * $vs + $ic * $vc) / $magnitude}]
    set b [expr {($ic * $vs - $is * $vc) / $magnitude}]
    return [list $g [expr {$b / $omega}]]
}

# ==========================================================================
#  Inductor
# ==========================================================================

# Series {r l} of the tank inductor between P and N at 61 GHz
proc drive::inductor {name} {
    variable frequency
    set found [spice::run $name "[spice::includes {} {inductor}]
Xind  p n ct inductor
Vac   p n DC 0 AC 1
Rct   ct 0 1e9
.control
set noaskquit
ac lin 1 $frequency $frequency
let z = -1/i(vac)
let r_ind = real(z)
let l_ind = imag(z)/(2*pi*$frequency)
print r_ind l_ind
.endc" {r_ind l_ind}]
    return [list [dict get $found r_ind] [dict get $found l_ind]]
}

# ==========================================================================
#  LO buffer
# ==========================================================================
# The buffer carries its loads as in the oscillator benches (the mixer's
# 25 fF and the test taps, TEST low) and takes VSNK from the bias block,
# so the supply steps reach it as in the macro. The bias block's NBIAS and
# trim node come from a tail held at the centre tap's level vct, which is
# also the drive's common mode. The parameter dvdd moves VDD and EN.

proc drive::buffer {vct} {
    return "[spice::includes {tail} {}]
[spice::includes {bias lo_buffer div_input cml_div2 peak_detector} {}]
.param dvdd=0
Vdd   vdd   0 {vdd+dvdd}
Ven   en    0 {vdd+dvdd}
Vtest test  0 0
Vtr1  trim1 0 0
Vtr0  trim0 0 0
Iref  vdd   iref 50u
Riref iref 0 10meg
Xbias vdd nbias en test trim1 trim0 nx vcma vcmb vfix vbank vsnk ibdiv ibpd ent 0 bias
Xtail ctt iref en nbias nx vdd 0 tail
Vctt  ctt 0 $vct
Xbuf  p n lop lon vsnk vdd 0 lo_buffer
[spice::lo_port]
Blo   lo 0 V=v(lop)-v(lon)
[sources $vct]
.options rshunt=1e10"
}
