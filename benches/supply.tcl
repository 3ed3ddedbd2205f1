# ==========================================================================
#  supply.tcl
#  Rail currents of the whole analog macro
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib spice.tcl]

set window {1.5e-9 3e-9}

# The test rail is read after its coupled nodes have charged to the LO
# peaks, so its windows come later than the VDD window.
set rail_windows {3e-9 4e-9 5e-9}

# --------------------------------------------------------------------------
#  Deck
# --------------------------------------------------------------------------
# Every block is transistors. Pins are driven through resistors, the outputs
# carry their datasheet loads, and VDDT sits at the corner's test rail. IREF
# comes from the tester, not from VDD, so it is not counted in the VDD current.

proc macro {enable test} {
    set leaves {bias lo_buffer div_input cml_div2 cml2cmos cmos_div2 peak_detector}
    return "[spice::includes $leaves {inductor divider drumlo}]
* Every node gets 10 Gohm to ground (at most 0.3 nA a node), because the
* whole macro's operating point fails at slow_cold without it.
.option rshunt=1e10
Vdd    vdd    0 {vdd}
Vddt   vddt   0 {vddt}
Vddd   vddd   0 {vdd}
Iref   0      iref 50u
Riref iref 0 10meg
Vtn    tdrive 0 0.6
Rtn    tdrive vtune 1k
Ven    edrive 0 $enable
Ren    edrive en 1k
Vtst   sdrive 0 $test
Rtst   sdrive test 1k
Vtr1   trim1  0 0
Vtr0   trim0  0 0
Xmacro vdd vddt vddd 0 vtune iref en test trim1 trim0
+      lop lon divout amp ampref ampok drumlo
Clop   lop    0 25f
Clon   lon    0 25f
Cdiv   divout 0 100f
Camp   amp    0 10p
Ramp   amp    0 1meg
Cref   ampref 0 10p
Rref   ampref 0 1meg
Cok    ampok  0 20f"
}

proc currents {name enable test step stop from to rail} {
    lassign $rail rail_start rail_middle rail_end
    set body "[macro $enable $test]
Ikick  0 xmacro.p PWL(0 0 1p 100u 10p 0)
.tran $step $stop 0 $step
.control
save i(vdd) i(vddt) i(vddd) v(xmacro.p) v(xmacro.n)
run
let tank = v(xmacro.p) - v(xmacro.n)
meas tran swing pp tank from=$from to=$to
echo \"swing_v = \$&swing\"
meas tran idd  avg i(vdd)  from=$from to=$to
meas tran iddd avg i(vddd) from=$from to=$to
meas tran iddt_early avg i(vddt) from=$rail_start to=$rail_middle
meas tran iddt avg i(vddt) from=$rail_middle to=$rail_end
echo \"idd_a = \$&idd\"
echo \"iddt_early_a = \$&iddt_early\"
echo \"iddt_a = \$&iddt\"
echo \"iddd_a = \$&iddd\"
.endc"
    set found [spice::run $name $body {idd_a iddt_early_a iddt_a iddd_a swing_v}]
    set result [list [dict get $found swing_v]]
    foreach key {idd_a iddt_a iddd_a iddt_early_a} {
        lappend result [expr {-[dict get $found $key]}]
    }
    return $result
}

# A test-rail current that grows by more than a tenth of its limit between
# the two windows has not settled. One that falls reads high, so it stands.
# The magnitude is judged, since charge flowing back into VDDT reads negative.
proc rail_settled {mode early late} {
    puts [format "%s: VDDT %.3f uA, then %.3f uA" $mode [expr {$early * 1e6}] [expr {$late * 1e6}]]
    if {abs($late) - abs($early) > 1e-6} {
        error [format "supply: %s VDDT current grew %.3f uA between its windows, so it has not settled" \
            $mode [expr {(abs($late) - abs($early)) * 1e6}]]
    }
}

# --------------------------------------------------------------------------
#  Mission mode
# --------------------------------------------------------------------------

lassign [currents supply_mission {{vdd}} 0 0.5p [lindex $rail_windows end] {*}$window $rail_windows] \
    swing idd iddt iddd iddt_early
rail_settled mission $iddt_early $iddt
if {$swing < 0.2} {
    error "supply: the tank swings [format %.3f $swing] V p-p in mission mode, so it is not running"
}
puts [format "tank %.3f V p-p" $swing]
spice::figure idd_ma   [expr {$idd * 1e3}] %.3f
spice::figure iddt_ua  [expr {abs($iddt) * 1e6}] %.3f
spice::figure iddd_ua  [expr {$iddd * 1e6}] %.3f

# --------------------------------------------------------------------------
#  Off mode
# --------------------------------------------------------------------------
# Nothing oscillates with EN low, so a coarse step serves.

lassign [currents supply_off 0 0 10p 4e-9 3e-9 4e-9 {2e-9 3e-9 4e-9}] swing idd iddt iddd iddt_early
rail_settled off $iddt_early $iddt
spice::figure idd_off_ma   [expr {$idd * 1e3}] %.3f
spice::figure iddt_off_ua  [expr {abs($iddt) * 1e6}] %.3f
spice::figure iddd_off_ua  [expr {$iddd * 1e6}] %.3f
