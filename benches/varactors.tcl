# ==========================================================================
#  varactors.tcl
#  Varactor slopes, C-V tables and bias supply slopes
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target 61.0e9
set delta  0.025
set dvdd   0.02
set omega  [expr {2.0 * acos(-1) * $target}]

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

# shorter search runs, VTUNE within 16 mV (about 0.1 GHz)
lassign [osc::search $target {stop_time 1.5e-9} 5] code vtune f_mid
puts [format "mid-band: code %d, VTUNE %.4f V, %.4f GHz" $code $vtune [expr {$f_mid / 1e9}]]

# --------------------------------------------------------------------------
#  Deck
# --------------------------------------------------------------------------
# The core and the bias block set VCMA, VCMB and VFIX. A second copy of the
# varactors (its schematic, since the core is extracted flat) is driven from
# sources on its tank side and is the one that is measured. Vsa and Vsb move its coupler-side bias as a slow tank-side step
# would reach it through the couplers.

proc deck {code vtune control} {
    return "[spice::includes {bias lo_buffer varactors} {inductor}]
.param dvdd=0
Vdd   vdd   0 {vdd+dvdd}
Vtune vtune 0 $vtune
Ven   en    0 {vdd}
Vtest test  0 0
Vtr1  trim1 0 [expr {$code & 2 ? "{vdd}" : "0"}]
Vtr0  trim0 0 [expr {$code & 1 ? "{vdd}" : "0"}]
Iref  vdd   iref 50u
Riref iref 0 10meg
[osc::tank]
Vmp   mp    0 DC {vdd} AC 0.5
Vmn   mn    0 DC {vdd} AC 0.5 180
Vsa   ma    vcma 0
Vsb   mb    vcmb 0
Xmeas mp mn vtune ma mb vfix 0 varactors
.control
set noaskquit
$control
.endc"
}

# --------------------------------------------------------------------------
#  Bias supply slopes and coupling factors
# --------------------------------------------------------------------------
# A common-mode drive at 1 GHz, far above the rppd corner, gives the share
# of a tank-side step that reaches each coupler-side node.

set control "
alterparam dvdd=-$dvdd
reset
op
alterparam dvdd=$dvdd
reset
op
let vcma_slope = 1000*(v(vcma)-op1.v(vcma))/(2*$dvdd)
let vcmb_slope = 1000*(v(vcmb)-op1.v(vcmb))/(2*$dvdd)
let vfix_slope = 1000*(v(vfix)-op1.v(vfix))/(2*$dvdd)
print vcma_slope vcmb_slope vfix_slope
alterparam dvdd=0
reset
op
let vcma = v(vcma)
let vcmb = v(vcmb)
let vfix = v(vfix)
print vcma vcmb vfix
alter vmn acmag = 0.5
alter vmn acphase = 0
ac lin 1 1e9 1e9
let k_a = real(v(xmeas.ap))/0.5
let k_b = real(v(xmeas.bp))/0.5
print k_a k_b"
set bias [spice::run varactors_bias [deck $code $vtune $control] \
    {vcma_slope vcmb_slope vfix_slope vcma vcmb vfix k_a k_b}]
dict with bias {}

# --------------------------------------------------------------------------
#  Admittance points at 61 GHz
# --------------------------------------------------------------------------
# Each point gives the admittance per side from P (y) and the transfer to
# pair A's coupler-side node (k). Only pair A moves with VTUNE, so two
# VTUNE points give the coupler's admittance, and from it pair A's share.

set points {}
proc point {name vtune_ac shift_a shift_b} {
    global points
    lappend points [list $name $vtune_ac $shift_a $shift_b]
}
point mid  $vtune 0 0
point alow $vtune [expr {-$delta * $k_a}] 0
point ahigh $vtune [expr {$delta * $k_a}] 0
point blow $vtune 0 [expr {-$delta * $k_b}]
point bhigh $vtune 0 [expr {$delta * $k_b}]
point low  $vtune [expr {-$delta * $k_a}] [expr {-$delta * $k_b}]
point high $vtune [expr {$delta * $k_a}] [expr {$delta * $k_b}]
foreach level {0.1 0.35 0.6 0.85 1.1} {
    point [format tune%03d [expr {round($level * 100)}]] $level 0 0
}
foreach offset {-0.2 -0.1 0.1 0.2} {
    point [format bias%+04d [expr {round($offset * 1000)}]] $vtune 0 $offset
}

set control ""
set expect {}
foreach item $points {
    lassign $item name level shift_a shift_b
    set name [string map {+ p - m} $name]
    append control "
alter vtune dc = $level
alter vsa dc = $shift_a
alter vsb dc = $shift_b
ac lin 1 61e9 61e9
let y = -i(vmp)/0.5
let k = v(xmeas.ap)/0.5
let yr_$name = real(y)
let yi_$name = imag(y)
let kr_$name = real(k)
let ki_$name = imag(k)
print yr_$name yi_$name kr_$name ki_$name"
    lappend expect yr_$name yi_$name kr_$name ki_$name
}
set ac [spice::run varactors_ac [deck $code $vtune $control] $expect]

# --------------------------------------------------------------------------
#  Capacitance per side
# --------------------------------------------------------------------------

proc complex {name} {
    global ac
    set name [string map {+ p - m} $name]
    return [list [dict get $ac yr_$name] [dict get $ac yi_$name] \
        [dict get $ac kr_$name] [dict get $ac ki_$name]]
}

# coupler admittance from the two VTUNE ends, yc = dy / (k2 - k1)
lassign [complex tune010] y1r y1i k1r k1i
lassign [complex tune110] y2r y2i k2r k2i
set dyr [expr {$y2r - $y1r}]
set dyi [expr {$y2i - $y1i}]
set dkr [expr {$k1r - $k2r}]
set dki [expr {$k1i - $k2i}]
set norm [expr {$dkr * $dkr + $dki * $dki}]
set ycr [expr {($dyr * $dkr + $dyi * $dki) / $norm}]
set yci [expr {($dyi * $dkr - $dyr * $dki) / $norm}]

# pair A's admittance is yc (1 - k); its capacitance in fF
proc pair_a {name} {
    global ycr yci omega
    lassign [complex $name] yr yi kr ki
    set ar [expr {1.0 - $kr}]
    set ai [expr {-$ki}]
    return [expr {($ycr * $ai + $yci * $ar) / $omega * 1e15}]
}
proc total {name} {
    global omega
    return [expr {[lindex [complex $name] 1] / $omega * 1e15}]
}

# --------------------------------------------------------------------------
#  C-V tables
# --------------------------------------------------------------------------

puts [format "bias points: VCMA %.4f V, VCMB %.4f V, VFIX %.4f V, k_a %.3f, k_b %.3f" \
    $vcma $vcmb $vfix $k_a $k_b]
puts "pair A per side through its couplers (fF) against VTUNE"
foreach level {0.1 0.35 0.6 0.85 1.1} {
    set name [format tune%03d [expr {round($level * 100)}]]
    puts [format "  VTUNE %.2f V  A %6.2f  A+B %6.2f" $level [pair_a $name] [total $name]]
}
puts "pair B per side through its couplers (fF) against its gate-to-VFIX bias"
set c_b_mid [expr {[total mid] - [pair_a mid]}]
foreach offset {-0.2 -0.1 0 0.1 0.2} {
    if {$offset == 0} {
        set c_b $c_b_mid
    } else {
        set name [format bias%+04d [expr {round($offset * 1000)}]]
        set c_b [expr {[total $name] - [pair_a mid]}]
    }
    puts [format "  VCMB-VFIX %.3f V  B %6.2f" [expr {$vcmb + $offset - $vfix}] $c_b]
}

# --------------------------------------------------------------------------
#  Slopes against a tank-side step
# --------------------------------------------------------------------------

set slope_a [expr {([total ahigh] - [total alow]) / (2 * $delta)}]
set slope_b [expr {([total bhigh] - [total blow]) / (2 * $delta)}]
set slope   [expr {([total high] - [total low]) / (2 * $delta)}]
set curve   [expr {([total high] - 2 * [total mid] + [total low]) / ($delta * $delta)}]
set curve_a [expr {([total ahigh] - 2 * [total mid] + [total alow]) / ($delta * $delta)}]
set curve_b [expr {([total bhigh] - 2 * [total mid] + [total blow]) / ($delta * $delta)}]
puts [format "A+B at mid-band %.2f fF per side" [total mid]]
puts [format "curvature against a tank-side step: A %.1f, B %.1f fF/V^2" $curve_a $curve_b]
spice::figure slope_a_ff_per_v       $slope_a
spice::figure slope_b_ff_per_v       $slope_b
spice::figure net_slope_ff_per_v     $slope
spice::figure net_curvature_ff_per_v2 $curve

# --------------------------------------------------------------------------
#  Bias supply slopes
# --------------------------------------------------------------------------

spice::figure vcma_slope_mv_per_v $vcma_slope
spice::figure vcmb_slope_mv_per_v $vcmb_slope
spice::figure vfix_slope_mv_per_v $vfix_slope
spice::figure bias_slope_mv_per_v \
    [measure::worst [list $vcma_slope $vcmb_slope $vfix_slope] absmax]
