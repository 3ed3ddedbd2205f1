# ==========================================================================
#  startup.tcl
#  Enable to 90 % of the settled tank amplitude
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set step    0.5p
set edge    0.5e-9
set rise    50e-12
set stops   {12e-9 24e-9}
set settled {2.0e-9 4.0e-9}
set sample  1e-12

# --------------------------------------------------------------------------
#  Deck
# --------------------------------------------------------------------------
# EN comes from a 1 kohm driver with a 50 ps edge, and IREF flows from the
# start, so the operating point holds the tail's filter charged.

proc circuit {enable noise} {
    return "[spice::includes {bias lo_buffer} {inductor}]
Vdd   vdd   0 {vdd}
Vtune vtune 0 0.6
Vtest test  0 0
Vtr1  trim1 0 0
Vtr0  trim0 0 0
Iref  vdd   iref 50u
Riref iref 0 10meg
Vdrv  drive 0 $enable
Rdrv  drive en 1k
[osc::tank]
$noise"
}

proc transient {name enable sigma tstop} {
    global step sample
    set body "[circuit $enable "Inoise p n dc 0 trrandom(2 $sample 0 $sigma 0)"]
Bdiff d 0 V=v(p)-v(n)
.tran $step $tstop 0 $step
.control
save v(d)
run
wrdata $name.txt v(d)
.endc"
    spice::run $name $body {}
    return [measure::read_record [file join [spice::env SIGNOFF_DIR] $name.txt]]
}

# --------------------------------------------------------------------------
#  Noise current at the tank
# --------------------------------------------------------------------------
# The transient devices are silent, so a seeded random current across the
# tank stands in for their noise. Its density at 61 GHz is the input-referred
# noise of the enabled core at its operating point, and a held random
# sequence of step ts has a one-sided density of 2 sigma^2 ts.

set found [spice::run startup_noise "[circuit {{vdd}} {Iinj p n dc 0 ac 1}]
.noise v(p,n) Iinj lin 3 60e9 62e9
.control
run
setplot noise1
let density = inoise_spectrum\[1\]
echo \"density = \$&density\"
.endc" density]
set density [dict get $found density]
set sigma [expr {$density / sqrt(2.0 * $sample)}]
puts [format "noise current %.3g A/rtHz at 61 GHz, sigma %.3g uA" $density [expr {$sigma * 1e6}]]

# --------------------------------------------------------------------------
#  Settled amplitude
# --------------------------------------------------------------------------
# This run starts from the enabled operating point, so the tail and bias are
# already at their final levels and only the tank has to grow.

set record [transient startup_settled {{vdd}} $sigma [lindex $settled 1]]
set final [measure::amplitude $record {*}$settled]
puts [format "settled tank amplitude %.4f V p-p" $final]

# --------------------------------------------------------------------------
#  Enable step
# --------------------------------------------------------------------------

set drive [format "PWL(0 0 %g 0 %g {vdd})" $edge [expr {$edge + $rise}]]
set t0 [expr {$edge + 0.5 * $rise}]

# A slow start gets one longer run, so that its figure is still printed.
foreach stop $stops {
    set record [transient startup_step $drive $sigma $stop]
    set status [catch {measure::t90 $record $t0 $final} t90]
    if {!$status} {
        break
    }
    if {![string match "*envelope ends below*" $t90]} {
        error "startup: $t90"
    }
    puts "no 90 % crossing within [expr {$stop * 1e9}] ns"
}
# A tank that never reaches 90 % gets the longest run's length after the
# edge, a lower bound, so that the row reads a miss rather than no value.
if {$status} {
    set t90 [expr {[lindex $stops end] - $t0}]
    puts [format "t90 beyond %.3f ns, printed as a lower bound" [expr {$t90 * 1e9}]]
}
spice::figure t90_ns [expr {$t90 * 1e9}] %.3f
