# ============================================================================
# core.tcl      Magic drawing of the oscillator core
# ============================================================================
# Run from the project root by make layout.

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
# Widths are totals, as in the schematic. Every capacitor is square.

# Pair
set pair_cells      4           ;# npn13G2 Nx=1 kit cells per side
set cc_side         6.0
set rb_length       8.0

# Varactors
set va_w            28.8
set va_l            0.25
set va_fingers      8
set vb_w            8.0
set vb_l            0.25
set vb_fingers      4
set ca_side         21.0
set cb_side         9.0
set rv_length       10.0
set cdt_side        20.0
set cdf_side        20.0

# Band bank
set c0_side         4.0
set c1_side         5.7
set m0_w            46.0
set m0_l            0.13
set m0_fingers      23
set m1_w            90.0
set m1_l            0.13
set m1_fingers      45
set rbank_length    40.0

# Tail
set rd_length       3.0
set md_w            4.0
set md_l            0.5
set rf_length       10.0
set cf_side         40.0
set rc_length       10.0
set ccomp_side      10.0
set mn_w            4.0
set mn_l            0.5
set mnc_w           16.0
set mnc_l           1.0
set mc_w            40.0
set mc_l            1.0
set mc_fingers      20
set mg_w            2.0
set mg_l            1.0
set mng_w           0.25
set mng_l           1.0
set rct_length      4.0
set cct_side        8.0
set mr_w            16.0
set mr_l            1.0
set mt_w            16.0        ;# one unit of MT
set mt_l            1.0
set msr_w           8.0
set msr_l           0.13
set rft_length      10.0
set cft_side        30.0
set mt_units        64
set ms_w            512.0
set ms_l            0.13
set ms_fingers      64
set mip_w           8.0
set mip_l           0.13
set mip_fingers     2
set min_w           4.0
set min_l           0.13
set mcd_units       36          ;# units of MT's finger

# Every rppd
set res_w           0.5

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
               [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

# Mirror image about the tank axis
proc both {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x0}] $y0 [expr {-$x1}] $y1
}

# Straight wire of a given width between two points on one line
proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    } else {
        rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    }
}

# Metal levels 1 to 5 are metal1..metal5, 6 is TopMetal1 and 7 TopMetal2.
# Vias into the top metals need a large pad, so their inset grows.
proc stack {x0 y0 x1 y1 from to} {
    lassign [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] x0 y0 x1 y1
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level $x0 $y0 $x1 $y1
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 6 ? 0.55 : $level == 5 ? 0.45 : 0.07}]
        rect via$level [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                       [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Square via stack centred on a point
proc drop {x y from to {size 0.5}} {
    if {$to == 6} {set size [expr {max($size, 2.4)}]}
    if {$to == 7} {set size [expr {max($size, 3.0)}]}
    set half [expr {$size / 2.0}]
    stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $from $to
}

proc pin {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name FreeSans 0.5 0 0 0 c $layer
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Each PCell is written by KLayout into its own GDS and read back as a
# read-only cell, which keeps the kit's layers. shapes.tcl gives the boxes
# that the wiring lands on. Names must differ from the cells of sg13g2_pr.gds
# (it holds an ntap and a ptap), since a later read replaces a like-named cell.

set build   build/layout
set cells   $build/cells
file mkdir $cells
set listing [open $cells/list w]
set names   {}

proc cell {name kind args} {
    global listing names
    puts $listing "$name $kind [join $args]"
    lappend names $name
}

proc mos_cell {name kind w l fingers} {
    cell $name $kind w=${w}u l=${l}u ng=$fingers
}

proc cap_cell {name side} {
    cell $name cmim w=${side}u l=${side}u
}

proc res_cell {name length} {
    global res_w
    cell $name rppd w=${res_w}u l=${length}u b=0
}

set half_mt    [expr {$mt_units / 2}]
set half_ms    [expr {$ms_fingers / 2}]
set half_mcd   [expr {($mcd_units + 1) / 2}]

mos_cell va      nmos  [expr {$va_w / $va_fingers}] $va_l 1
mos_cell vb      nmos  [expr {$vb_w / $vb_fingers}] $vb_l 1
mos_cell m0      nmos  $m0_w $m0_l $m0_fingers
mos_cell m1      nmos  $m1_w $m1_l $m1_fingers
mos_cell mta     pmos  [expr {$mt_w * $half_mt}] $mt_l $half_mt
mos_cell mtb     pmos  [expr {$mt_w * ($mt_units - $half_mt)}] $mt_l [expr {$mt_units - $half_mt}]
mos_cell mtd     pmos  $mt_w $mt_l 1
mos_cell mcda    pmos  [expr {$mt_w * $half_mcd}] $mt_l $half_mcd
mos_cell mcdb    pmos  [expr {$mt_w * ($mcd_units - $half_mcd)}] $mt_l [expr {$mcd_units - $half_mcd}]
mos_cell mr      pmos  $mr_w $mr_l 1
mos_cell msd     pmos  [expr {$ms_w / $ms_fingers}] $ms_l 1
mos_cell mc_dummy pmos [expr {$mc_w / $mc_fingers}] $mc_l 1
mos_cell msa     pmos  [expr {$ms_w * $half_ms / $ms_fingers}] $ms_l $half_ms
mos_cell msb     pmos  [expr {$ms_w * ($ms_fingers - $half_ms) / $ms_fingers}] $ms_l [expr {$ms_fingers - $half_ms}]
mos_cell msr     pmos  $msr_w $msr_l 1
mos_cell mip     pmos  $mip_w $mip_l $mip_fingers
mos_cell mc      pmos  $mc_w $mc_l $mc_fingers
mos_cell mg      pmos  $mg_w $mg_l 1
mos_cell mn      nmos  $mn_w $mn_l 1
mos_cell mnc     nmos  $mnc_w $mnc_l 1
mos_cell mng     nmos  $mng_w $mng_l 1
mos_cell md      nmos  $md_w $md_l 1
mos_cell min     nmos  $min_w $min_l 1

cap_cell cc      $cc_side
cap_cell ca      $ca_side
cap_cell cb      $cb_side
cap_cell c0      $c0_side
cap_cell c1      $c1_side
cap_cell cdt     $cdt_side
cap_cell cdf     $cdf_side
cap_cell cf      $cf_side
cap_cell ccomp   $ccomp_side
cap_cell cct     $cct_side
cap_cell cft     $cft_side

res_cell rb      $rb_length
res_cell rv      $rv_length
res_cell rbank   $rbank_length
res_cell rd      $rd_length
res_cell rf      $rf_length
res_cell rc      $rc_length
res_cell rct     $rct_length
res_cell rft     $rft_length

cell well_tap      ntap1 w=1u l=1u
cell substrate_tap ptap1 w=1u l=1u
close $listing

exec $env(PYTHON_EXE) layout/pcells.py $cells/list $cells
source $cells/shapes.tcl

gds readonly true
foreach name $names {
    gds read $cells/$name.gds
}
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load core

# ----------------------------------------------------------------------------
# Device placement
# ----------------------------------------------------------------------------

set count 0
proc place {cell x y} {
    global count
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify ${cell}_[incr count]
}

proc active {cell} {
    global shape
    return [lindex $shape($cell,active) 0]
}

proc width {cell} {
    lassign [active $cell] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc height {cell} {
    lassign [active $cell] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# A MOS PCell with its terminals strapped. Returns boxes in um:
# gate (metal1, under the device), source (metal1, over it), drain (metal2,
# across the active). The style "dummy" joins all three on metal1.
proc mos {cell x y {style plain}} {
    global shape
    place $cell $x $y
    set columns $shape($cell,m1)
    set gates   $shape($cell,poly)
    set ws      [height $cell]
    set gx0     [expr {[lindex $gates 0 0] - 0.1}]
    set gx1     [expr {[lindex $gates end 2] + 0.1}]

    set foot   [lindex $gates 0 1]
    rect poly  [expr {$x + $gx0}] [expr {$y - 0.70}] [expr {$x + $gx1}] [expr {$y + $foot}]
    rect pc    [expr {$x + $gx0 + 0.07}] [expr {$y - 0.59}] [expr {$x + $gx1 - 0.07}] [expr {$y - 0.27}]
    set gate   [list [expr {$x + $gx0 - 0.05}] [expr {$y - 0.60}] [expr {$x + $gx1 + 0.05}] [expr {$y - 0.26}]]
    rect metal1 {*}$gate

    set cx0    [expr {$x + [lindex $columns 0 0]}]
    set cx1    [expr {$x + [lindex $columns end 2]}]
    set top    [expr {$y + $ws + 0.75}]
    if {$style eq "dummy"} {
        set plate [list $cx0 [lindex $gate 1] $cx1 $top]
        rect metal1 {*}$plate
        return [list $plate $plate $plate]
    }

    set source [list $cx0 [expr {$top - 0.30}] $cx1 $top]
    rect metal1 {*}$source
    if {$ws >= 1.0} {
        set vy0 [expr {$y + $ws / 2.0}]
        set vy1 [expr {$y + $ws - 0.10}]
    } else {
        set vy0 [expr {$y + $ws / 2.0 - 0.10}]
        set vy1 [expr {$y + $ws / 2.0 + 0.10}]
    }
    set drain {}
    set index 0
    foreach column $columns {
        set xc [expr {$x + ([lindex $column 0] + [lindex $column 2]) / 2.0}]
        if {$index % 2 == 0} {
            rect metal1 [expr {$xc - 0.08}] $y [expr {$xc + 0.08}] $top
        } else {
            set grow [expr {$ws >= 1.0 ? 0.05 : 0.1}]
            rect metal1 [expr {$xc - 0.13}] [expr {$vy0 - $grow}] [expr {$xc + 0.13}] [expr {$vy1 + $grow}]
            lappend drain $xc
        }
        incr index
    }
    set mid  [expr {($vy0 + $vy1) / 2.0}]
    set half [expr {max(0.25, ($vy1 - $vy0) / 2.0 + 0.06)}]
    set bus  [list [expr {[lindex $drain 0] - 0.2}] [expr {$mid - $half}] \
                   [expr {[lindex $drain end] + 0.2}] [expr {$mid + $half}]]
    rect metal2 {*}$bus
    foreach xc $drain {
        rect via1 [expr {$xc - 0.10}] $vy0 [expr {$xc + 0.10}] $vy1
    }
    set drain $bus
    return [list $gate $source $drain]
}

# A single-finger varactor whose source and drain are joined by a metal1
# comb, so that no metal1 lies over the gate. The gate contact is under the
# finger and the comb's bar over it, or the other way round in a flipped
# row. With strap metal2 the bar is a short metal2 strap on vias at the ends
# of the contact columns instead, which leaves the least metal on the node.
# A dummy gets one plate over gate, finger and bar. Returns the gate strip
# and the bar.
proc varactor {cell x y flip {dummy 0} {strap metal1}} {
    global shape
    place $cell $x $y
    set columns $shape($cell,m1)
    set gates   $shape($cell,poly)
    set ws      [height $cell]
    set gx0     [expr {$x + [lindex $gates 0 0] - 0.1}]
    set gx1     [expr {$x + [lindex $gates end 2] + 0.1}]
    set cx0     [expr {$x + [lindex $columns 0 0]}]
    set cx1     [expr {$x + [lindex $columns end 2]}]
    if {$flip} {
        rect poly $gx0 [expr {$y + [lindex $gates 0 3]}] $gx1 [expr {$y + $ws + 0.70}]
        rect pc   [expr {$gx0 + 0.07}] [expr {$y + $ws + 0.27}] [expr {$gx1 - 0.07}] [expr {$y + $ws + 0.59}]
        set gate  [list [expr {$gx0 - 0.05}] [expr {$y + $ws + 0.26}] [expr {$gx1 + 0.05}] [expr {$y + $ws + 0.60}]]
        set bar   [list $cx0 [expr {$y - 0.75}] $cx1 [expr {$y - 0.25}]]
        set reach [list [expr {$y - 0.75}] [expr {$y + 0.10}]]
    } else {
        rect poly $gx0 [expr {$y - 0.70}] $gx1 [expr {$y + [lindex $gates 0 1]}]
        rect pc   [expr {$gx0 + 0.07}] [expr {$y - 0.59}] [expr {$gx1 - 0.07}] [expr {$y - 0.27}]
        set gate  [list [expr {$gx0 - 0.05}] [expr {$y - 0.60}] [expr {$gx1 + 0.05}] [expr {$y - 0.26}]]
        set bar   [list $cx0 [expr {$y + $ws + 0.25}] $cx1 [expr {$y + $ws + 0.75}]]
        set reach [list [expr {$y + $ws - 0.10}] [expr {$y + $ws + 0.75}]]
    }
    rect metal1 {*}$gate
    if {!$dummy && $strap eq "metal2"} {
        set yv [expr {$flip ? $y + 0.2 : $y + $ws - 0.2}]
        foreach column $columns {
            set xc [expr {$x + ([lindex $column 0] + [lindex $column 2]) / 2.0}]
            rect metal1 [expr {$xc - 0.13}] [expr {$yv - 0.16}] [expr {$xc + 0.13}] [expr {$yv + 0.16}]
            rect via1   [expr {$xc - 0.10}] [expr {$yv - 0.10}] [expr {$xc + 0.10}] [expr {$yv + 0.10}]
        }
        set bar [list [expr {$cx0 - 0.02}] [expr {$yv - 0.2}] [expr {$cx1 + 0.02}] [expr {$yv + 0.2}]]
        rect metal2 {*}$bar
        return [list $gate $bar]
    }
    rect metal1 {*}$bar
    foreach column $columns {
        rect metal1 [expr {$x + [lindex $column 0]}] [lindex $reach 0] [expr {$x + [lindex $column 2]}] [lindex $reach 1]
    }
    if {$dummy} {
        set plate [list $cx0 [expr {min([lindex $gate 1], [lindex $bar 1])}] $cx1 [expr {max([lindex $gate 3], [lindex $bar 3])}]]
        rect metal1 {*}$plate
        return [list $plate $plate]
    }
    return [list $gate $bar]
}

proc centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# A resistor standing upright from its origin. Returns its two heads
# (metal1), bottom first.
proc resistor {cell x y} {
    global shape
    place $cell $x $y
    set heads {}
    foreach head $shape($cell,m1) {
        lassign $head x0 y0 x1 y1
        lappend heads [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    return $heads
}

# A MIM capacitor placed by the centre of its MIM. Returns its bottom plate
# (metal5) and its top plate (TopMetal1).
proc capacitor {cell xc yc} {
    global shape
    lassign [lindex $shape($cell,tm1) 0] t0 t1 t2 t3
    set side [expr {$t2 + $t0}]
    set x [expr {$xc - $side / 2.0}]
    set y [expr {$yc - $side / 2.0}]
    place $cell $x $y
    set plates {}
    foreach layer {m5 tm1} {
        lassign [lindex $shape($cell,$layer) 0] x0 y0 x1 y1
        lappend plates [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
    }
    return $plates
}

proc ntap {x y} {
    place well_tap $x $y
}

proc ptap {x y} {
    place substrate_tap $x $y
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
# A terminal reaches its net's metal3 track in a channel by a metal2 stub.
# The tracks are drawn last, from the leftmost to the rightmost stub.

proc track {channel net y} {
    global tracks
    dict set tracks $channel $net [list $y {}]
}

proc reach {channel net x} {
    global tracks
    lassign [dict get $tracks $channel $net] y xs
    dict set tracks $channel $net [list $y [concat $xs $x]]
}

proc tap {channel net x y {from 2}} {
    global tracks
    lassign [dict get $tracks $channel $net] ty xs
    if {$from == 1} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    wire metal2 0.3 $x $y $x $ty
    drop $x $ty 2 3
    if {$from == 1} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    reach $channel $net $x
}

# Metal4 riser between two channels' tracks of one net
proc riser {net x from to} {
    global tracks
    set y0 [lindex [dict get $tracks $from $net] 0]
    set y1 [lindex [dict get $tracks $to $net] 0]
    wire metal4 0.5 $x $y0 $x $y1
    drop $x $y0 3 4
    drop $x $y1 3 4
    reach $from $net $x
    reach $to $net $x
}

proc draw_tracks {} {
    global tracks
    dict for {channel nets} $tracks {
        dict for {net entry} $nets {
            lassign $entry y xs
            if {[llength $xs] == 0} continue
            set xs [lsort -real $xs]
            wire metal3 0.5 [expr {[lindex $xs 0] - 0.25}] $y [expr {[lindex $xs end] + 0.25}] $y
        }
    }
}

# Substrate taps just beyond both ends of a row of nMOS
proc row_taps {origins cell y} {
    set reach [expr {[lindex $origins end] + [width $cell] + 1.0}]
    foreach x [list [expr {-$reach - 1.0}] $reach] {
        ptap $x [expr {$y + 0.5}]
    }
}

# Row of equal devices centred on the tank axis. Returns their origins.
proc row {cell count gap} {
    set pitch [expr {[width $cell] + $gap}]
    set start [expr {-(($count - 1) * $pitch + [width $cell]) / 2.0}]
    set origins {}
    for {set k 0} {$k < $count} {incr k} {
        lappend origins [grid [expr {$start + $k * $pitch}]]
    }
    return $origins
}

# Devices left to right from a start, with a gap after each. Returns origins.
proc lineup {start cells gaps} {
    set origins {}
    set x $start
    foreach cell $cells gap $gaps {
        lappend origins [grid $x]
        set x [expr {$x + [width $cell] + ($gap eq "" ? 0 : $gap)}]
    }
    return $origins
}

proc span {cells gaps} {
    set total 0
    foreach cell $cells gap $gaps {
        set total [expr {$total + [width $cell] + ($gap eq "" ? 0 : $gap)}]
    }
    return $total
}

# Tie a dummy or a tap to a metal1 bus at the top of a row
proc top_bus {x0 x1 top} {
    rect metal1 $x0 [expr {$top - 0.30}] $x1 $top
}

# Well taps halfway up both ends of a row whose end dummies are tied to the
# well's net, joined to the dummies on metal1
proc side_taps {x0 x1 y} {
    ntap [expr {$x0 - 1.6}] [expr {$y - 0.5}]
    ntap [expr {$x1 + 0.6}] [expr {$y - 0.5}]
    rect metal1 [expr {$x0 - 0.7}] [expr {$y - 0.3}] [expr {$x0 + 0.2}] [expr {$y + 0.3}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y - 0.3}] [expr {$x1 + 0.7}] [expr {$y + 0.3}]
}

# n-well over a group of pMOS and its taps
proc well {x0 x1 y0 y1} {
    rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
}

# Band of a capacitor pair and its devices under a given top. Returns the
# centre and the next band's top.
proc band {top block side} {
    set height [expr {max($block, $side + 1.2)}]
    return [list [expr {$top - $height / 2.0}] [expr {$top - $height - 1.0}]]
}

# Stack from a track down to a bottom plate, at the plate's edge nearest
# the axis, with a metal5 strap to the middle of the plate
proc to_plate {plate x_side y from} {
    lassign $plate x0 y0 x1 y1
    set x [expr {$x_side < 0 ? $x1 - 0.3 : $x0 + 0.3}]
    drop $x $y $from 5
    wire metal5 0.5 $x $y $x [expr {($y0 + $y1) / 2.0}]
    return $x
}

# ============================================================================
# Tank: pair, cross-coupling and base resistors
# ============================================================================

set q_pitch   7.2
set q_first   5.0
set q_outer   [expr {$q_first + ($pair_cells - 1) * $q_pitch}]
set bar_x     16.0
set vss_x     [expr {max(35.0, $q_outer + 5.5)}]
set vss_ends  {0.0}

# ----------------------------------------------------------------------------
# Pair cells
# ----------------------------------------------------------------------------
# Each side is a row of kit cells. The substrate ring of every cell gets
# contacts, joined to the emitter bar on metal2.

foreach side {-1 1} {
    for {set k 0} {$k < $pair_cells} {incr k} {
        set xc [expr {$side * ($q_first + $k * $q_pitch)}]
        place npn13G2 $xc 0
        foreach edge {-2.9 2.9} {
            set xr [expr {$xc + $edge}]
            rect metal1 [expr {$xr - 0.2}] -0.8 [expr {$xr + 0.2}] 2.85
            rect psc    [expr {$xr - 0.15}] -0.75 [expr {$xr + 0.15}] 2.8
        }
    }
}

# Collector stacks joined on TopMetal1, emitter bar and base bar. The lower
# metals stay over the collector strips, to keep P and N off the emitter bar.
set inner [expr {$q_first - 3.1}]
set outer [expr {$q_outer + 0.975}]
foreach side {-1 1} {
    set x0 [expr {$side * $inner}]
    set x1 [expr {$side * $outer}]
    rect metal6 $x0 1.3 $x1 3.4
    rect metal2 $x0 -0.7 [expr {$side * ($vss_x + 1.0)}] 0.7
    rect metal3 $x0 -0.7 [expr {$side * ($vss_x + 1.0)}] 0.7
    rect via2   $x0 -0.55 [expr {$side * ($vss_x + 0.9)}] 0.55
    drop [expr {$side * $vss_x}] 0 2 5 1.4
    rect metal1 [expr {$side * 2.6}] -1.9 $x1 -1.02
    for {set k 0} {$k < $pair_cells} {incr k} {
        set xc [expr {$side * ($q_first + $k * $q_pitch)}]
        rect metal2 [expr {$xc - 0.95}] 1.01 [expr {$xc + 0.95}] 3.4
        stack [expr {$xc - 0.95}] 1.3 [expr {$xc + 0.95}] 3.4 2 6
        rect via1 [expr {$xc - 0.85}] 1.03 [expr {$xc + 0.85}] 1.23
        foreach edge {-2.9 2.9} {
            set xr [expr {$xc + $edge}]
            rect via1 [expr {$xr - 0.1}] -0.5 [expr {$xr + 0.1}] 0.5
        }
    }
}

# ----------------------------------------------------------------------------
# Cross-coupling capacitors
# ----------------------------------------------------------------------------
# CC2 (P to BN) and CC1 (N to BP) sit level, one on each bar. Their
# bottom-plate wires cross the axis on metal4 and metal3 respectively.

set cc_y     [expr {-6.0 - $cc_side / 2.0}]
set cc_inner [expr {$bar_x - $cc_side / 2.0 + 0.1}]

capacitor cc [expr {-$bar_x}] $cc_y
capacitor cc $bar_x $cc_y

drop [expr {-$cc_inner}] $cc_y 4 5
wire metal4 0.8 [expr {-$cc_inner}] $cc_y 5.5 $cc_y
wire metal4 0.8 5.5 $cc_y 5.5 -1.45
drop 5.5 -1.45 1 4 0.8

drop $cc_inner $cc_y 3 5
wire metal3 0.8 $cc_inner $cc_y -5.5 $cc_y
wire metal3 0.8 -5.5 $cc_y -5.5 -1.45
drop -5.5 -1.45 1 3 0.8

# ----------------------------------------------------------------------------
# Base resistors and centre tap
# ----------------------------------------------------------------------------
# The lower heads meet on the axis, and metal2 takes them below the
# crossings to the stack up to CT on TopMetal2.

set rb_y [expr {-3.9 - $rb_length - 0.43}]
set ct_y [expr {min($cc_y - 2.5, $rb_y - 0.28)}]
foreach side {-1 1} {
    lassign [resistor rb [expr {$side > 0 ? 2.75 : -3.25}] $rb_y] low high
    lassign $high h0 h1 h2 h3
    rect metal1 $h0 $h1 $h2 -1.5
}
set rb_low [expr {$rb_y - 0.28}]
wire metal1 0.3 -3.23 $rb_low 3.23 $rb_low
drop 0 $rb_low 1 2
wire metal2 1.0 0 $rb_low 0 $ct_y
drop 0 $ct_y 2 7

# ============================================================================
# Varactors and band bank
# ============================================================================
# The bands stack downward from below the crossings. Each varactor block sits
# on the axis between its couplers, which move in from the bars as far as the
# block allows, so that the coupler-side nodes stay short. The bars still
# cover the top plates.

set band_top  [expr {min($ct_y - 2.0, $cc_y - $cc_side / 2.0 - 1.2)}]

proc plate_half {cell} {
    global shape
    lassign [lindex $shape($cell,m5) 0] x0 y0 x1 y1
    return [expr {($x1 - $x0) / 2.0}]
}

# Metal4 line from a varactor block to its decoupling capacitor outside the
# VSS column. It runs in a gap between bands, clear of the bottom plates.
proc decouple {cell side net xe y} {
    global vss_x vss_ends
    set size [expr {2.0 * [plate_half $cell] - 1.2}]
    set xc [expr {$side * ($vss_x + 7.0 + $size / 2.0)}]
    lassign [capacitor $cell $xc $y] bottom top
    set xj [expr {$side * ($vss_x + 4.5)}]
    wire metal4 0.5 $xe $y $xj $y
    drop $xj $y 4 6
    wire metal6 2.4 $xj $y $xc $y
    set yb [expr {[lindex $bottom 1] + 0.5}]
    wire metal5 1.0 [lindex $bottom [expr {$side < 0 ? 2 : 0}]] $yb [expr {$side * $vss_x}] $yb
    lappend vss_ends $yb
    pin $net metal4 [expr {$side * ($vss_x - 2.0)}] $y
}

# ----------------------------------------------------------------------------
# Tuning varactors
# ----------------------------------------------------------------------------
# Four rows with a dummy at each end. Each row holds two MA1 fingers and two
# MA2 fingers, side by side, and the upper pair of rows is the mirror image
# of the lower pair. The rows of a pair face each other across their shared
# AP and AN tracks, the upper row flipped, so every tap is short, and the
# two pairs share the gate strip between them. Each track ends on its
# coupler's bottom plate, whose inner edge comes up to the row ends. The
# dummies take VTUNE with the gate strips and are joined from row to row by
# the two end columns. The wider gaps next to the dummies and between MA1
# and MA2 lower their coupling to AP and AN.

set va_rows    4
set va_per_row [expr {2 * $va_fingers / $va_rows}]
set va_h       [height va]
set ap_offset  [expr {$va_h + 1.30}]
set an_offset  [expr {$ap_offset + 1.5}]
set pair_pitch [expr {$an_offset + 1.3}]
set pair_space [expr {$va_h + 0.86}]

set y_rows   [list 0.0 $pair_pitch [expr {$pair_pitch + $pair_space}] [expr {2 * $pair_pitch + $pair_space}]]
set a_height [expr {[lindex $y_rows end] + $va_h + 1.40}]
set ca_half  [plate_half ca]
set a_bottom [expr {$band_top - max($a_height, 2.0 * $ca_half) - 1.0}]
set y_va     [expr {$a_bottom + 0.70}]
set ca_y     [expr {$a_bottom + $a_height / 2.0}]

set ma_cells [lrepeat [expr {$va_per_row + 2}] va]
set ma_gaps  {1.1 0.7 1.5 0.7 1.1 0}
set ma_x     [lineup [expr {-[span $ma_cells $ma_gaps] / 2.0}] $ma_cells $ma_gaps]
set last [expr {[llength $ma_x] - 1}]
set ca_x [expr {[lindex $ma_x end] + [width va] + 0.45 + $ca_half}]
set dummy_ends {}
foreach r {0 1 2 3} ry $y_rows {
    set y    [expr {$y_va + $ry}]
    set pair [expr {$r / 2}]
    set flip [expr {$r % 2}]
    if {!$flip} {
        track ma$pair AP [expr {$y + $ap_offset}]
        track ma$pair AN [expr {$y + $an_offset}]
    }
    foreach x $ma_x k [lsearch -all $ma_x *] {
        if {$k == 0 || $k == $last} {
            lassign [varactor va $x $y $flip 1] plate
            lappend dummy_ends $plate
            continue
        }
        lassign [varactor va $x $y $flip 0 metal2] gate bar
        lassign [centre $bar] xc yc
        set left [expr {2 * $k <= $va_per_row}]
        tap ma$pair [expr {$left != $pair ? "AP" : "AN"}] $xc $yc
    }
    set strip [expr {$flip ? $y + $va_h + 0.43 : $y - 0.43}]
    rect metal1 [lindex $ma_x 0] [expr {$strip - 0.17}] [expr {[lindex $ma_x end] + [width va]}] [expr {$strip + 0.17}]
    row_taps $ma_x va $y
}

# Dummy columns, and VTUNE down the left one to the line out to CDT
set vtune_y [expr {$a_bottom - 1.6}]
foreach k [list 0 $last] {
    set x0 [expr {[lindex $ma_x $k] + [lindex $shape(va,m1) 0 0]}]
    set x1 [expr {[lindex $ma_x $k] + [lindex $shape(va,m1) end 2]}]
    rect metal1 $x0 [expr {$k == 0 ? $vtune_y - 0.25 : $a_bottom}] $x1 [expr {$a_bottom + $a_height}]
}
set vtune_x [lindex [centre [lindex $dummy_ends 0]] 0]
drop $vtune_x $vtune_y 1 4

# Bias resistors under the couplers, the upper head stacked up to the plate
# and the lower head on the VCMA line under the block
set vcma_y [expr {$a_bottom - 0.5}]
track va VCMA $vcma_y
foreach side {-1 1} net {AP AN} {
    lassign [capacitor ca [expr {$side * $ca_x}] $ca_y] bottom
    foreach pair {0 1} {
        set ty [lindex [dict get $tracks ma$pair $net] 0]
        reach ma$pair $net [to_plate $bottom $side $ty 3]
    }
    set x [expr {$side * ($ca_x - $ca_half + 2.5) - ($side < 0 ? $res_w : 0)}]
    lassign [resistor rv $x [expr {$a_bottom + 0.7}]] low high
    lassign [centre $high] hx hy
    drop $hx $hy 1 5
    lassign [centre $low] lx ly
    tap va VCMA $lx $ly 1
}

# ----------------------------------------------------------------------------
# Fixed varactors
# ----------------------------------------------------------------------------
# One row, MB1 and MB2 fingers alternating in twos, a dummy at each end.
# Source and drain of every finger take VFIX through a comb, strapped along
# the top of the row; the gates go to BP or BN under the row. The bias
# resistors stand under the couplers on their tracks and meet on the VCMB
# line above the row.

set cb_half  [plate_half cb]
set vb_h     [height vb]
set vfix_out $vtune_y
set vcmb_y   [expr {$vtune_y - 1.0}]
set y_mb     [expr {$vcmb_y - 0.8 - $rv_length - 0.56 + 1.3}]
set cb_y     [expr {$y_mb + ($vb_h + 0.75 - 2.75) / 2.0}]

set mb_x [row vb [expr {2 * $vb_fingers + 2}] 0.7]
set last [expr {[llength $mb_x] - 1}]
set cb_x [expr {[lindex $mb_x end] + [width vb] + 0.3 + $cb_half}]
track mb BP [expr {$y_mb - 1.3}]
track mb BN [expr {$y_mb - 2.5}]
foreach x $mb_x k [lsearch -all $mb_x *] {
    if {$k == 0 || $k == $last} {
        varactor vb $x $y_mb 0 1
        continue
    }
    lassign [varactor vb $x $y_mb 0] gate
    lassign [centre $gate] xc yc
    tap mb [expr {(($k + 1) / 2) % 2 ? "BP" : "BN"}] $xc $yc 1
}
set vfix_y [expr {$y_mb + $vb_h + 0.5}]
row_taps $mb_x vb $y_mb
rect metal1 [lindex $mb_x 0] [expr {$vfix_y - 0.25}] [expr {[lindex $mb_x end] + [width vb]}] [expr {$vfix_y + 0.25}]

track vb VCMB $vcmb_y
foreach side {-1 1} net {BP BN} {
    lassign [capacitor cb [expr {$side * $cb_x}] $cb_y] bottom
    set ty [lindex [dict get $tracks mb $net] 0]
    reach mb $net [to_plate $bottom $side $ty 3]
    set x [expr {$side * ($cb_x - $cb_half + 2.5) - ($side < 0 ? $res_w : 0)}]
    lassign [resistor rv $x [expr {$ty + 0.28}]] low high
    lassign [centre $low] lx ly
    drop $lx $ly 1 3
    reach mb $net $lx
    lassign [centre $high] hx hy
    tap vb VCMB $hx $hy 1
}

# ----------------------------------------------------------------------------
# Decoupling of VTUNE and VFIX
# ----------------------------------------------------------------------------
# VFIX rises on metal4 from the end of its row to the height of the VTUNE
# line, above the bottom plates of CB, and leaves on the other side.

decouple cdt -1 VTUNE $vtune_x $vtune_y
set xe [expr {[lindex $mb_x end] + [width vb] / 2.0}]
drop $xe $vfix_y 1 4
wire metal4 0.5 $xe $vfix_y $xe $vfix_out
decouple cdf 1 VFIX $xe $vfix_out

# ----------------------------------------------------------------------------
# Bank bands and resistors
# ----------------------------------------------------------------------------
# The two units stack under the fixed varactors. Their resistors stand two
# per side outside the capacitors, X1P and X0P from the axis outward, and
# their lower heads take the VSS track of the bias channel under them.

set bank_top [expr {min($cb_y - $cb_half, [lindex [dict get $tracks mb BN] 0] - 0.25) - 1.0}]
set next     $bank_top
set bank {}
foreach cell {m1 m0} cap {c1 c0} side [list $c1_side $c0_side] {
    lassign [band $next [expr {[height $cell] + 1.55}] $side] cy next
    lappend bank [list $cell $cap [expr {$cy - ([height $cell] + 0.15) / 2.0}] $cy]
}
set tank_bottom [expr {$cy - $c0_side / 2.0}]

set res_pitch 1.5
set res_x     28.5
set res_top   [expr {$bank_top + 0.3}]
set lowest    [expr {min($tank_bottom, $res_top - 0.56 - $rbank_length)}]
track bias VSS [expr {$lowest - 2.0}]
set res_top_heads {}
foreach side {-1 1} {
    foreach k {0 1} {
        set x [expr {$side * ($res_x + $k * $res_pitch) - ($side < 0 ? $res_w : 0)}]
        lassign [resistor rbank $x [expr {$res_top - 0.28 - $rbank_length}]] low high
        lassign [centre $low] lx ly
        lassign [centre $high] hx hy
        tap bias VSS $lx $ly 1
        drop $hx $hy 1 3
        dict set res_top_heads $side $k [list $hx $hy]
    }
}

proc res_node {side k y} {
    global res_top_heads
    lassign [dict get $res_top_heads $side $k] x top
    wire metal3 0.5 $x $top $x $y
    return $x
}

# ----------------------------------------------------------------------------
# Band bank
# ----------------------------------------------------------------------------
# Each unit has its capacitors on the P and N bars and its switch on the
# axis. The switch's source columns take the P side, its drains the N side.

foreach unit $bank k {0 1} trim {TRIM1 TRIM0} {
    lassign $unit cell cap y cy
    set x [expr {-[width $cell] / 2.0}]
    lassign [mos $cell $x $y] gate source drain
    row_taps [list $x] $cell $y
    pin $trim metal1 [expr {[lindex $gate 0] + 0.04}] [lindex [centre $gate] 1]
    lassign [centre $source] sx sy
    set xp [expr {[lindex $source 0] + 0.25}]
    drop $xp $sy 1 3
    wire metal3 0.5 $xp $sy [res_node -1 $k $sy] $sy
    lassign [centre $drain] dx dy
    set xn [expr {[lindex $drain 2] - 0.25}]
    drop $xn $dy 2 3
    wire metal3 0.5 $xn $dy [res_node 1 $k $dy] $dy
    foreach side {-1 1} yy [list $sy $dy] {
        lassign [capacitor $cap [expr {$side * $bar_x}] $cy] bottom
        to_plate $bottom $side $yy 3
    }
}

# ----------------------------------------------------------------------------
# Tank bars
# ----------------------------------------------------------------------------
# P and N run on TopMetal1 over the top plates of every capacitor on their
# side, from the collector plates down to the band bank.

both metal6 [expr {-$bar_x - 1.5}] $tank_bottom [expr {-$bar_x + 1.5}] 3.4

# ============================================================================
# Tail
# ============================================================================
# Rows from the top: enable switch, tail mirror, cascode, nMOS. Between them
# run the channels c1 to c3, and c4 runs under the nMOS.

set group_gap 5.0
set ms_top    [expr {[lindex [dict get $tracks bias VSS] 0] - 1.7}]
set y_ms      [expr {$ms_top - 0.75 - [height msa]}]
set mt_top    [expr {$y_ms - 4.25}]
set y_mt      [expr {$mt_top - 0.75 - [height mta]}]
set mc_top    [expr {$y_mt - 7.25}]
set y_mc      [expr {$mc_top - 0.75 - [height mc]}]
set top_n     [expr {$y_mc - 5.0}]
set n_cells   {mnc mn mng md}
set n_floor   $top_n
foreach cell $n_cells {
    set n_floor [expr {min($n_floor, $top_n - 2.05 - [height $cell])}]
}

foreach channel {c1 c2 c3 c4} y [list $y_ms $y_mt $y_mc [expr {$n_floor + 0.65}]] \
        nets {{ENB VSS} {GT GR R CTF} {VCG GR NX VSS} {VCN NBIAS ND IREF}} {
    foreach net $nets offset {1.6 2.4 3.2 4.0} {
        track $channel $net [expr {$y - $offset}]
    }
}

# ----------------------------------------------------------------------------
# Enable switch and its replica
# ----------------------------------------------------------------------------
# MSR sits on the axis between the two halves of MS, with a dummy of the
# same finger on each side of every device. All take VDD at the top.

set ms_gaps  {0.8 0.8 0}
set mt_width [span {mtd mta mtd} $ms_gaps]
set sr_width [span {mtd mr mtd} $ms_gaps]
set ts_inner [expr {$sr_width / 2.0 + $group_gap}]
set ts_x     {}
foreach centre [list [expr {-$ts_inner - 1.6 - $mt_width / 2.0}] 0 [expr {$ts_inner + 1.6 + $mt_width / 2.0}]] \
        half {msa msr msb} {
    set cells [list msd $half msd]
    set origins [lineup [expr {$centre - [span $cells $ms_gaps] / 2.0}] $cells $ms_gaps]
    foreach cell $cells x $origins {
        if {$cell eq "msd"} {
            mos msd $x $y_ms dummy
            continue
        }
        lassign [mos $cell $x $y_ms] gate source drain
        lassign $gate g0 g1 g2 g3
        if {$cell eq "msr"} {
            rect metal1 [expr {$g0 - 0.5}] $g1 $g2 $g3
            tap c1 VSS [expr {$g0 - 0.3}] [expr {($g1 + $g3) / 2.0}] 1
            set sr_wire [expr {[lindex $drain 2] - 0.1}]
            wire metal2 0.3 $sr_wire [lindex $drain 3] $sr_wire [expr {$mt_top - 0.30}]
            continue
        }
        tap c1 ENB [expr {$g0 + 0.2}] [expr {($g1 + $g3) / 2.0}] 1
        lassign $drain d0 d1 d2 d3
        set ts_from [expr {($d1 + $d3) / 2.0}]
        foreach part {0.2 0.5 0.8} {
            lappend ts_x [expr {$d0 + 0.5 + $part * ($d2 - $d0 - 1.0)}]
        }
    }
    if {$half eq "msa"} {set ms_left [lindex $origins 0]}
    if {$half eq "msb"} {set ms_right [expr {[lindex $origins end] + [width msd]}]}
}

# Inverter for the enable, left of the switch, sharing its well
set y_inv  [expr {$ms_top - 0.75 - [height mip]}]
set mip_x  [expr {$ms_left - 3.0 - [width mip]}]
set min_x  [expr {$mip_x - 3.5 - [width min]}]
foreach x [list [expr {$ms_left - 1.6}] [expr {-$ts_inner + 1.0}] [expr {$ts_inner - 2.0}] [expr {$ms_right + 0.6}]] {
    ntap $x [expr {$ms_top - 1.0}]
}
lassign [mos mip $mip_x $y_inv] ip_gate ip_source ip_drain
lassign [mos min $min_x $y_inv] in_gate in_source in_drain
well $mip_x [expr {$ms_right + 1.6}] $y_ms $ms_top
top_bus $mip_x [expr {$ms_right + 1.6}] $ms_top
rect metal1 [lindex $in_gate 0] [lindex $in_gate 1] [lindex $ip_gate 2] [lindex $ip_gate 3]
rect metal2 [lindex $in_drain 0] [lindex $ip_drain 1] [lindex $ip_drain 2] [lindex $ip_drain 3]
tap c1 ENB [expr {[lindex $ip_drain 2] - 0.2}] [lindex $ip_drain 1]
pin EN metal1 [expr {[lindex $in_gate 0] + 0.04}] [lindex [centre $in_gate] 1]
ptap [expr {$min_x - 2.0}] [expr {$y_inv + 0.5}]
lassign [centre $in_source] nx ny
drop [expr {[lindex $in_source 0] + 0.25}] $ny 1 4
wire metal4 0.5 [expr {[lindex $in_source 0] + 0.25}] $ny -$vss_x $ny
drop -$vss_x $ny 4 5
lappend vss_ends $ny
pin VDD metal1 [expr {$ms_right + 1.0}] [expr {$ms_top - 0.15}]

# ----------------------------------------------------------------------------
# Tail mirror
# ----------------------------------------------------------------------------
# MR sits on the axis in its own well between the two halves of MT, each
# flanked by dummies of the unit finger. Every well has a tap at each end.

set mt_gaps  $ms_gaps
set sr_x     [lineup [expr {-$sr_width / 2.0}] {mtd mr mtd} $mt_gaps]

foreach x $sr_x k {0 1 2} {
    if {$k != 1} {
        mos mtd $x $y_mt dummy
        continue
    }
    lassign [mos mr $x $y_mt] gate source drain
    lassign [centre $gate] gx gy
    tap c2 GR $gx $gy 1
    tap c2 R [expr {[lindex $drain 2] - 0.2}] [lindex $drain 1]
}
set x0 [lindex $sr_x 0]
set x1 [expr {[lindex $sr_x end] + [width mtd]}]
top_bus $x0 $x1 $mt_top
side_taps $x0 $x1 [expr {$y_mt + [height mtd] / 2.0}]
well [expr {$x0 - 1.6}] [expr {$x1 + 1.6}] $y_mt $mt_top

# The CT bar covers the upper part of the MT drain buses
set ct_x {}
foreach side {-1 1} half {mta mtb} {
    set cells [list mtd $half mtd]
    set start [expr {$side > 0 ? $ts_inner + 1.6 : -$ts_inner - 1.6 - $mt_width}]
    set origins [lineup $start $cells $mt_gaps]
    foreach cell $cells x $origins {
        if {$cell eq "mtd"} {
            mos mtd $x $y_mt dummy
            continue
        }
        lassign [mos $cell $x $y_mt] gate source drain
        lassign $gate g0 g1 g2 g3
        tap c2 GT [expr {($g0 + $g2) / 2.0}] [expr {($g1 + $g3) / 2.0}] 1
        lassign $drain d0 d1 d2 d3
        set ct_top    $d3
        set ct_bottom [expr {max($d1, $d3 - 3.0)}]
        rect metal3 $d0 $ct_bottom $d2 $ct_top
        rect via2 [expr {$d0 + 0.1}] [expr {$ct_bottom + 0.15}] [expr {$d2 - 0.1}] [expr {$ct_top - 0.15}]
        lappend ct_x $d0 $d2
    }
    set x0 [lindex $origins 0]
    set x1 [expr {[lindex $origins end] + [width mtd]}]
    top_bus $x0 $x1 $mt_top
    side_taps $x0 $x1 [expr {$y_mt + [height mtd] / 2.0}]

    # A half is too wide for its end taps alone (LU.a), so more taps stand
    # along its top, strapped to the source bus.
    set extra [expr {int(($x1 - $x0) / 12.0)}]
    for {set k 1} {$k <= $extra} {incr k} {
        set xt [expr {$x0 + $k * ($x1 - $x0) / ($extra + 1)}]
        ntap [expr {$xt - 0.5}] [expr {$mt_top + 0.15}]
        rect metal1 [expr {$xt - 0.3}] [expr {$mt_top - 0.3}] [expr {$xt + 0.3}] [expr {$mt_top + 0.6}]
    }
    well [expr {$x0 - 1.6}] [expr {$x1 + 1.6}] $y_mt [expr {$mt_top + 1.15}]
}
set ct_x [lsort -real $ct_x]
rect metal3 [lindex $ct_x 0] $ct_bottom [lindex $ct_x end] $ct_top
stack -5.5 [expr {$ct_top - 3.0}] -2.5 $ct_top 3 7
rect metal7 -5.5 [expr {$ct_top - 3.0}] 1.5 $ct_top
rect metal7 -1.5 [expr {$ct_top - 3.0}] 1.5 8.0

# Enable switch drains to the mirror sources. The two TS wells are joined
# on metal3 across the SR well.
set ts_y [expr {$mt_top + 1.05}]
set ts_x [lsort -real $ts_x]
wire metal3 0.5 [lindex $ts_x 0] $ts_y [lindex $ts_x end] $ts_y
foreach x $ts_x {
    wire metal2 0.8 $x $ts_from $x [expr {$mt_top - 0.30}]
    drop $x $ts_y 2 3
    rect via1 [expr {$x - 0.3}] [expr {$mt_top - 0.25}] [expr {$x + 0.3}] [expr {$mt_top - 0.05}]
}
rect via1 [expr {$sr_wire - 0.1}] [expr {$mt_top - 0.25}] [expr {$sr_wire + 0.1}] [expr {$mt_top - 0.05}]

# ----------------------------------------------------------------------------
# Charge dummy
# ----------------------------------------------------------------------------
# MCD stands beside the two halves of MT, one unit more on the left than on
# the right, each part between unit dummies in its own well on ENB. The drain
# bus rises to ENB in c1 through the source bus; the gates take GT in c2.

set mcd_start [expr {$ts_inner + 1.6 + $mt_width + $group_gap + 1.6}]
set mcd_outer 0.0
foreach side {-1 1} half {mcda mcdb} {
    set cells   [list mtd $half mtd]
    set width   [span $cells $mt_gaps]
    set start   [expr {$side > 0 ? $mcd_start : -$mcd_start - $width}]
    set origins [lineup $start $cells $mt_gaps]
    foreach cell $cells x $origins {
        if {$cell eq "mtd"} {
            mos mtd $x $y_mt dummy
            continue
        }
        lassign [mos $cell $x $y_mt] gate source drain
        lassign $gate g0 g1 g2 g3
        tap c2 GT [expr {($g0 + $g2) / 2.0}] [expr {($g1 + $g3) / 2.0}] 1
        set xe [expr {[lindex $drain 2] - 0.2}]
        tap c1 ENB $xe [lindex $drain 3]
        rect via1 [expr {$xe - 0.1}] [expr {$mt_top - 0.25}] [expr {$xe + 0.1}] [expr {$mt_top - 0.05}]
    }
    set x0 [lindex $origins 0]
    set x1 [expr {[lindex $origins end] + [width mtd]}]
    top_bus $x0 $x1 $mt_top
    side_taps $x0 $x1 [expr {$y_mt + [height mtd] / 2.0}]
    well [expr {$x0 - 1.6}] [expr {$x1 + 1.6}] $y_mt $mt_top
    set mcd_outer [expr {max($mcd_outer, abs($side > 0 ? $x1 + 1.6 : $x0 - 1.6))}]
}

# ----------------------------------------------------------------------------
# Cascode and its replica
# ----------------------------------------------------------------------------
# MC and MG share a finger, and each has its own well tied to its source.

set mc_gaps {0.8 0.8 0}
set mc_x    [lineup [expr {-[span {mc_dummy mc mc_dummy} $mc_gaps] / 2.0}] {mc_dummy mc mc_dummy} $mc_gaps]
set mg_x    [lineup [expr {[lindex $mc_x end] + [width mc_dummy] + $group_gap + 2.6}] {mc_dummy mg mc_dummy} $mc_gaps]
foreach origins [list $mc_x $mg_x] cells {{mc_dummy mc mc_dummy} {mc_dummy mg mc_dummy}} {
    foreach cell $cells x $origins {
        if {$cell eq "mc_dummy"} {
            mos mc_dummy $x $y_mc dummy
            continue
        }
        lassign [mos $cell $x $y_mc] gate source drain
        lassign $gate g0 g1 g2 g3
        lassign $drain d0 d1 d2 d3
        set gy [expr {($g1 + $g3) / 2.0}]
        if {$cell eq "mc"} {
            tap c2 R [expr {[lindex $source 0] + 0.3}] [expr {$mc_top - 0.15}] 1
            tap c2 GR [expr {($d0 + $d2) / 2.0}] $d3
            tap c3 VCG [expr {($g0 + $g2) / 2.0}] $gy 1
        } else {
            tap c2 CTF [expr {[lindex $source 0] + 0.2}] [expr {$mc_top - 0.15}] 1
            tap c3 VCG [expr {$g0 + 0.2}] $gy 1
            tap c3 VCG [expr {$d2 - 0.1}] $d1
        }
    }
    set x0 [expr {[lindex $origins 0] - 1.6}]
    set x1 [expr {[lindex $origins end] + [width mc_dummy] + 0.6}]
    ntap $x0 [expr {$mc_top - 1.0}]
    ntap $x1 [expr {$mc_top - 1.0}]
    top_bus $x0 [expr {$x1 + 1.0}] $mc_top
    well $x0 [expr {$x1 + 1.0}] $y_mc $mc_top
}

# ----------------------------------------------------------------------------
# Reference branch and bias nMOS
# ----------------------------------------------------------------------------
# Their tops line up under c3. Sources and drains reach up, gates reach
# down to c4.

set n_gaps  {3.0 3.0 3.0 0}
set n_x     [lineup [expr {-[span $n_cells $n_gaps] / 2.0}] $n_cells $n_gaps]
set nets    {mnc {GR VCN NX} mn {NX NBIAS VSS} mng {VCG NBIAS VSS} md {ND ND VSS}}
foreach cell $n_cells x $n_x {
    set y [expr {$top_n - 0.75 - [height $cell]}]
    lassign [mos $cell $x $y] gate source drain
    lassign [dict get $nets $cell] dnet gnet snet
    lassign [centre $gate] gx gy
    lassign $drain d0 d1 d2 d3
    tap c3 $snet [expr {[lindex $source 0] + 0.2}] [expr {$top_n - 0.15}] 1
    tap c4 $gnet [expr {[lindex $gate 0] + 0.2}] $gy 1
    if {$dnet eq "ND"} {
        tap c4 ND [expr {$d2 - 0.1}] $d1
    } else {
        tap c3 $dnet [expr {$d2 - 0.1}] $d3
    }
    ptap [expr {$x - 2.0}] [expr {$top_n - 2.0}]
}
ptap [expr {[lindex $n_x end] + [width md] + 1.0}] [expr {$top_n - 2.0}]
riser GR [expr {[lindex $n_x 0] - 1.0}] c2 c3

foreach channel {bias c1 c3} {
    set y [lindex [dict get $tracks $channel VSS] 0]
    foreach x [list -$vss_x $vss_x] {
        reach $channel VSS $x
        drop $x $y 3 5
    }
    lappend vss_ends $y
}

# ----------------------------------------------------------------------------
# Tail resistors
# ----------------------------------------------------------------------------
# Both heads reach one channel. The far head jogs aside first, clear of the
# near head's stub.

proc upright {cell x y channel top bottom} {
    global tracks
    lassign [resistor $cell $x $y] low high
    set ty [lindex [dict get $tracks $channel $top] 0]
    if {$ty > $y} {
        set near [list $high $top]
        set far  [list $low $bottom]
    } else {
        set near [list $low $bottom]
        set far  [list $high $top]
    }
    lassign [centre [lindex $near 0]] nx ny
    tap $channel [lindex $near 1] $nx $ny 1
    lassign [centre [lindex $far 0]] fx fy
    set jx [expr {$fx + 0.9}]
    rect metal1 [expr {$fx - 0.2}] [expr {$fy - 0.17}] [expr {$fx + 0.2}] [expr {$fy + 0.17}]
    rect metal2 [expr {$fx - 0.2}] [expr {$fy - 0.2}] [expr {$jx + 0.15}] [expr {$fy + 0.2}]
    tap $channel [lindex $far 1] $jx $fy
    rect via1 [expr {$fx - 0.1}] [expr {$fy - 0.1}] [expr {$fx + 0.1}] [expr {$fy + 0.1}]
}

set tail_half [expr {$mcd_outer + 0.5}]
set r_top     [expr {[lindex [dict get $tracks c4 IREF] 0] - 1.7}]
foreach cell {rd rf rc} x {-16.0 -13.0 -10.0} length [list $rd_length $rf_length $rc_length] \
        top {IREF NBIAS VCN} bottom {ND ND IREF} {
    upright $cell $x [expr {$r_top - 0.43 - $length}] c4 $top $bottom
}
upright rft [expr {-$tail_half - 2.0}] $y_mt c2 GT GR

# RCT hangs from the end of the CT bar
set rct_x [expr {$tail_half + 1.5}]
set ct_mid [expr {($ct_bottom + $ct_top) / 2.0}]
lassign [resistor rct $rct_x [expr {$ct_mid - $rct_length - 0.28}]] low high
lassign [centre $high] hx hy
drop $hx $hy 1 3
wire metal3 0.6 [lindex $ct_x end] $hy $hx $hy
lassign [centre $low] lx ly
tap c2 CTF $lx $ly 1

# ----------------------------------------------------------------------------
# Tail capacitors
# ----------------------------------------------------------------------------
# Each top plate is reached from the end of its net's track by a stack to
# TopMetal1 in a column clear of the bottom plates. Bottom plates go to the
# VSS column on metal5, and CFT's to the VDD rail.

set xl [expr {-(max($vss_x, $tail_half + 2.5) + 6.0)}]
set xr [expr {max($vss_x, $rct_x + 1.0) + 6.0}]

proc cap_at_track {cell xj channel net yc} {
    global tracks
    set side [expr {$xj < 0 ? -1 : 1}]
    set size [expr {[lindex [lindex $::shape($cell,tm1) 0] 2] + [lindex [lindex $::shape($cell,tm1) 0] 0]}]
    set xc [expr {$xj + $side * (3.5 + $size / 2.0)}]
    set ty [lindex [dict get $tracks $channel $net] 0]
    reach $channel $net $xj
    drop $xj $ty 3 6
    return [concat [capacitor $cell $xc $yc] $ty $xc]
}

set nbias_y [lindex [dict get $tracks c4 NBIAS] 0]
lassign [cap_at_track cf $xl c4 NBIAS [expr {$nbias_y + $cf_side / 2.0 - 3.0}]] bottom top ty xc
wire metal6 2.4 $xl $ty [lindex $top 2] $ty
set cf_top [lindex $bottom 3]
set yb [expr {($cf_top + [lindex $bottom 1]) / 2.0}]
wire metal5 1.0 [lindex $bottom 2] $yb -$vss_x $yb
lappend vss_ends $yb

set ctf_y [lindex [dict get $tracks c2 CTF] 0]
set cct_y [expr {max($ctf_y, $cf_top + 1.8 + $cct_side / 2.0)}]
lassign [cap_at_track cct $xl c2 CTF $cct_y] bottom top ty xc
wire metal6 2.4 $xl $ty $xl [expr {$cct_y + 1.2}]
wire metal6 2.4 $xl $cct_y [lindex $top 2] $cct_y
set yb [expr {[lindex $bottom 3] - 0.5}]
wire metal5 1.0 [lindex $bottom 2] $yb -$vss_x $yb
lappend vss_ends $yb

lassign [cap_at_track cft $xr c2 GT [lindex [dict get $tracks c2 GT] 0]] bottom top ty xc
wire metal6 2.4 $xr $ty [lindex $top 0] $ty
top_bus $ms_right $xc $ms_top
drop $xc [expr {$ms_top - 0.15}] 1 5 0.8
wire metal5 0.8 $xc [expr {$ms_top - 0.15}] $xc [lindex $bottom 3]

lassign [cap_at_track ccomp $xr c4 VCN [lindex [dict get $tracks c4 VCN] 0]] bottom top ty xc
wire metal6 2.4 $xr $ty [lindex $top 0] $ty
set yb [expr {[lindex $bottom 1] + 0.5}]
wire metal5 1.0 [lindex $bottom 0] $yb $vss_x $yb
lappend vss_ends $yb

# ----------------------------------------------------------------------------
# VSS columns
# ----------------------------------------------------------------------------

set vss_bottom [expr {[tcl::mathfunc::min {*}$vss_ends] - 1.0}]
foreach side {-1 1} {
    wire metal5 2.0 [expr {$side * $vss_x}] 0.7 [expr {$side * $vss_x}] $vss_bottom
}

# ============================================================================
# Ports and output
# ============================================================================

draw_tracks

# Track ends carry vias, so the labels go on a short stub beyond them
foreach {channel net} {va VCMA vb VCMB c4 IREF c4 NBIAS c3 NX} {
    lassign [dict get $tracks $channel $net] y xs
    set x [lindex [lsort -real $xs] 0]
    wire metal3 0.5 [expr {$x - 2.0}] $y $x $y
    pin $net metal3 [expr {$x - 1.7}] $y
}
pin P   metal6 [expr {-$bar_x}] -2.0
pin N   metal6 $bar_x -2.0
pin CT  metal7 0 7.0
pin VSS metal5 [expr {-$vss_x}] -20.0

gds write $build/core.gds
quit -noprompt
