# ==========================================================================
#  powerup.tcl
#  Bias lines after a slow VDD ramp with IREF present
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] .. measure stability.tcl]

# Probed lines, as nets of the drumlo level. The first is the tail
# mirror's gate line.
set lines {
    nbias  xmacro.nbias
    vcma   xmacro.vcma
    vcmb   xmacro.vcmb
    vfix   xmacro.vfix
    vbank  xmacro.vbank
    vsnk   xmacro.vsnk
}

set ramp     1e-6
set read_at  2e-6
set check_at 6e-6
set stop     8e-6
set max_step 5e-9

# A line counts as settled when it moves less than this between check_at
# and stop, a twentieth of the row's 2 % limit.
set settle_pct 0.1

# --------------------------------------------------------------------------
#  Deck
# --------------------------------------------------------------------------
# The whole analog macro in transistors, so every bias line carries its
# real load. VDD and EN ramp together from 0 in 1 us, TEST is low and VDDT
# sits at the corner's test rail. The oscillator gets no kick, and a 5 ns
# step does not resolve 60 GHz, so the core stays at its DC point and the
# run reads the bias settling alone.

set leaves {bias lo_buffer div_input cml_div2 cml2cmos cmos_div2 peak_detector}
set deck "[spice::includes $leaves {inductor divider drumlo}]
.option method=gear reltol=1e-4
Vdd    vdd    0 PWL(0 0 $ramp {vdd})
Vddt   vddt   0 {vddt}
Vddd   vddd   0 PWL(0 0 $ramp {vdd})
Iref   0      iref 50u
Riref iref 0 10meg
Vtn    tdrive 0 0.6
Rtn    tdrive vtune 1k
Ven    edrive 0 PWL(0 0 $ramp {vdd})
Ren    edrive en 1k
Vtst   sdrive 0 0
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
Cok    ampok  0 20f
.tran 10n $stop 0 $max_step
.control
set noaskquit
run"

set expect {}
foreach {name net} $lines {
    foreach {label time} [list early $read_at check $check_at late $stop] {
        append deck "
meas tran ${label}_$name find v($net) at=$time
echo \"${label}_$name = \$&${label}_$name\""
        lappend expect ${label}_$name
    }
}
append deck "
.endc"

set found [spice::run powerup $deck $expect]

# --------------------------------------------------------------------------
#  Deviation from the settled values
# --------------------------------------------------------------------------

set deviations {}
foreach {name net} $lines {
    set early [dict get $found early_$name]
    set check [dict get $found check_$name]
    set late  [dict get $found late_$name]
    set drift [stability::deviation $check $late]
    if {$drift > $settle_pct} {
        error [format "powerup: %s moved %.3f %% between %.0f and %.0f us, so it has not settled" \
            $name $drift [expr {$check_at * 1e6}] [expr {$stop * 1e6}]]
    }
    set error [stability::deviation $early $late]
    puts [format "%-6s %8.4f V at %.0f us, settled %8.4f V, error %7.3f %%, drift %.4f %%" \
        $name $early [expr {$read_at * 1e6}] $late $error $drift]
    lappend deviations $name $error
}

set worst {}
foreach {name error} $deviations {
    if {$worst eq "" || $error > [lindex $worst 1]} {
        set worst [list $name $error]
    }
}
puts "largest error on [lindex $worst 0]"
spice::figure bias_error_pct [lindex $worst 1] %.3f
