# ==========================================================================
#  ampdet.tcl
#  Amplitude level drop with the reference current halved
# ==========================================================================

source [file join [file dirname [info script]] lib spice.tcl]

# The level is averaged over two 3 ns windows at the end of each run, and
# both must agree within this many millivolts to count as settled. The core
# itself still drifts by about 0.3 mV/ns at 24 ns (fast_cold), which sets
# the limit.
set settle_mv 1.5

# ==========================================================================
#  Deck
# ==========================================================================

proc deck {iref} {
    set includes [spice::includes \
        {bias lo_buffer peak_detector div_input} {inductor}]
    return [string map [list @INCLUDES@ $includes @IREF@ $iref] {
@INCLUDES@

* supplies, pins and reference current
Vdd    vdd  0 {vdd}
Vddt   vddt 0 {vddt}
Vddd   vddd 0 {vdd}
Iref   vdd  iref @IREF@
Riref iref 0 10meg
Ven    en_s   0 {vdd}
Ren    en_s   en   200
Vtest  test_s 0 {vdd}
Rtest  test_s test 200
Vtune  vtune_s 0 0.6
Rtune  vtune_s vtune 1k
Ctune  vtune   0     2p
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* oscillator and LO buffers
Xind   p n ct                                                inductor
Xcore  p n ct vtune vcma vcmb vfix trim1 trim0 iref en nbias nx vdd 0  core
Xbias  vdd nbias en test trim1 trim0 nx vcma vcmb vfix vbank vsnk ibdiv ibpd ent 0  bias
Xbuf   p n lop lon vsnk vdd 0                                lo_buffer

* The tank starts from a 20 ps differential current pulse, since its
* operating point is balanced.
Ikick  p n PWL(0 0 10p 200u 20p 0)

* Loads on the LO port are the mixer and the divider input. The first CML
* stage behind the divider input is left out, which saves 16 % of the run.
Cmixp  lop 0 25f
Cmixn  lon 0 25f
Xin    lop lon ibdiv ck0p ck0n vbn vddt 0                    div_input

* peak detector and its pins
Xpd    lop lon ibpd ent amp ampref ampok vddt vddd 0         peak_detector
Camp   amp    0 10p
Ramp   amp    0 1meg
Cref   ampref 0 10p
Rref   ampref 0 1meg
Cok    ampok  0 20f

* run
.options reltol=1e-3 method=gear
.tran 0.5p 24n 0 0.5p
Blevel level 0 V = v(amp) - v(ampref)
Blo    lo    0 V = v(lop) - v(lon)
.save v(level) v(lo)
.meas tran level_early AVG v(level) FROM=18n TO=21n
.meas tran level_late  AVG v(level) FROM=21n TO=24n
.meas tran swing       PP  v(lo)    FROM=23n TO=24n
}]
}

# ==========================================================================
#  Runs
# ==========================================================================

set figures {}
foreach {label iref} {full 50u half 25u} {
    set found [spice::run ampdet_$label [deck $iref] {level_early level_late swing}]
    set early [expr {1000.0 * [dict get $found level_early]}]
    set late  [expr {1000.0 * [dict get $found level_late]}]
    if {abs($late - $early) > $settle_mv} {
        puts stderr [format "ampdet: level at IREF %s still moves %.2f mV between windows" \
            $iref [expr {$late - $early}]]
        exit 1
    }
    dict set figures $label $late
    dict set figures settle_$label [expr {abs($late - $early)}]
    dict set figures swing_$label [expr {1000.0 * [dict get $found swing]}]
}

# ==========================================================================
#  Figures
# ==========================================================================

spice::figure level_full_mv  [dict get $figures full]
spice::figure level_half_mv  [dict get $figures half]
spice::figure swing_full_mvpp [dict get $figures swing_full]
spice::figure swing_half_mvpp [dict get $figures swing_half]
spice::figure settle_full_mv  [dict get $figures settle_full]
spice::figure settle_half_mv  [dict get $figures settle_half]
spice::figure drop_mv [expr {[dict get $figures full] - [dict get $figures half]}]
