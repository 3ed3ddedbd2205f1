# ==========================================================================
#  amfm.tcl
#  Frequency against tank amplitude at mid-band
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set iref   50e-6
set spread 0.1
set stop   14e-9
set window 3e-9

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

lassign [osc::midband] code vtune

# --------------------------------------------------------------------------
#  Tail current steps
# --------------------------------------------------------------------------
# The bias block keeps its own 50 uA reference through a replica of the
# tail (its schematic, since the core is extracted flat), so VCMA, VCMB and
# VFIX hold still and only the tail current moves.
# Each run settles for 11 ns before it is read, because the varactor
# couplers and bias lines take several nanoseconds to follow the tank's
# drop in DC level at start-up.

set fixture "[spice::includes {tail} {}]
Iref2 vdd  iref2 [expr {$iref}]
Riref2 iref2 0 10meg
Xtail2 ctreplica iref2 en nbias2 nx2 vdd 0 tail
Vrep  ctreplica 0 0.75"

proc tank {name current} {
    global code vtune fixture
    global stop window
    set body [osc::body $code $vtune [list iref $current extra $fixture stop_time $stop]]
    if {![regsub {\nXbias vdd nbias } $body "\nXbias vdd nbias2 " body]} {
        error "amfm: no bias instance to move onto the replica tail"
    }
    spice::run $name $body {}
    set tank [measure::read_record [file join [spice::env SIGNOFF_DIR] tank.txt]]
    set from [expr {$stop - $window}]
    return [list [measure::frequency $tank $from $stop] \
        [measure::amplitude $tank $from $stop]]
}

lassign [tank amfm_low  [expr {$iref * (1 - $spread)}]] f_low a_low
lassign [tank amfm_high [expr {$iref * (1 + $spread)}]] f_high a_high
puts [format "IREF -10 %%: %.4f GHz, %.4f V p-p; IREF +10 %%: %.4f GHz, %.4f V p-p" \
    [expr {$f_low / 1e9}] $a_low [expr {$f_high / 1e9}] $a_high]
osc::confirm_midband [expr {0.5 * ($f_low + $f_high)}]

if {abs($a_high - $a_low) < 1e-3} {
    error "amfm: the tank amplitude moved [expr {$a_high - $a_low}] V, too little to read a slope"
}
spice::figure kamp_mhz_per_v [expr {abs(($f_high - $f_low) / ($a_high - $a_low)) / 1e6}] %.1f
