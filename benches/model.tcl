# ==========================================================================
#  model.tcl
#  Model parameters from block runs, model against the core
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]
source [file join [file dirname [info script]] lib drive.tcl]

set target   61.0e9
set drive::frequency $target
set dvdd     0.02
set dtemp    10.0
set amps     {0.5 0.75 1.0 1.25}
set tunes    {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1}
set drive_cm 0.5
set dir      [spice::env SIGNOFF_DIR]
set vdd      [spice::env SIGNOFF_VDD]
set temp     [spice::env SIGNOFF_TEMP]

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

lassign [osc::search $target {stop_time 1.5e-9} 5] code vtune f_search
puts [format "mid-band: code %d, VTUNE %.4f V, %.4f GHz in the search" \
    $code $vtune [expr {$f_search / 1e9}]]

# --------------------------------------------------------------------------
#  Operating point of the extracted core and the bias
# --------------------------------------------------------------------------
# The core at its balanced operating point gives the tail current per code
# and the bias lines, at the corner's supply and 20 mV either side. The
# operating point starts with gmin stepping, because at slow_cold Newton's
# first attempt meets a singular matrix at the pair's collector.

proc dc_deck {trim_code} {
    set trim1 [expr {$trim_code & 2 ? "{vdd+dvdd}" : "0"}]
    set trim0 [expr {$trim_code & 1 ? "{vdd+dvdd}" : "0"}]
    return "[spice::includes {bias lo_buffer} {inductor}]
.param dvdd=0
Vdd   vdd   0 {vdd+dvdd}
Vtune vtune 0 0.6
Ven   en    0 {vdd+dvdd}
Vtest test  0 0
Vtr1  trim1 0 $trim1
Vtr0  trim0 0 $trim0
Iref  vdd   iref 50u
Riref iref 0 10meg
Xind  p n ctl inductor
Vtail ct ctl 0
Xcore p n ct vtune vcma vcmb vfix trim1 trim0 iref en nbias nx vdd 0 core
Xbias vdd nbias en test trim1 trim0 nx vcma vcmb vfix vbank vsnk ibdiv ibpd ent 0 bias
Xbuf  p n lop lon vsnk vdd 0 lo_buffer
Cmx1  lop 0 25f
Cmx2  lon 0 25f
.options rshunt=1e10 noopiter"
}

set tails {}
foreach trim_code {0 1 2 3} {
    set control "
set noaskquit
op
let tail = i(vtail)
let vct = v(ct)
let vcma = v(vcma)
let vcmb = v(vcmb)
let vfix = v(vfix)
let vsnk = v(vsnk)
print tail vct vcma vcmb vfix vsnk
alterparam dvdd = -$dvdd
reset
op
let tail_low = i(vtail)
let vcma_low = v(vcma)
let vcmb_low = v(vcmb)
let vfix_low = v(vfix)
print tail_low vcma_low vcmb_low vfix_low
alterparam dvdd = $dvdd
reset
op
let tail_high = i(vtail)
let vcma_high = v(vcma)
let vcmb_high = v(vcmb)
let vfix_high = v(vfix)
print tail_high vcma_high vcmb_high vfix_high"
    set found [spice::run model_dc$trim_code "[dc_deck $trim_code]
.control
$control
.endc" {tail vct vcma vcmb vfix vsnk tail_low tail_high vcma_low vcma_high
         vcmb_low vcmb_high vfix_low vfix_high}]
    lappend tails [dict get $found tail]
    if {$trim_code == $code} {
        set point $found
    }
}
dict with point {}
foreach name {tail vcma vcmb vfix} {
    set slope($name) [expr {([set ${name}_high] - [set ${name}_low]) / (2.0 * $dvdd)}]
}
puts [format "operating point, code %d: tail %.4f mA (%+.2f %%/V), CT %.4f V,\
    VCMA %.4f V, VCMB %.4f V, VFIX %.4f V, VSNK %.4f V" $code \
    [expr {$tail * 1e3}] [expr {100.0 * $slope(tail) / $tail}] $vct $vcma $vcmb $vfix $vsnk]

# --------------------------------------------------------------------------
#  Inductor
# --------------------------------------------------------------------------

lassign [drive::inductor model_inductor] r_ind l_ind

# --------------------------------------------------------------------------
#  Pair
# --------------------------------------------------------------------------
# The tail current is fed into CT, which 10 pF holds low at 2f0. The drive
# follows CT, so the pair sets its own common mode at its Vbe as in the
# tank, where the inductor ties P and N to CT at DC.

set pair_stop 1.2e-9
set pair_read 0.5e-9
set cases {}
foreach a $amps {
    foreach {label scale} {0 1.0 1 1.1} {
        lappend cases [list pair_${label}_[string map {. p} $a] \
            [list amp $a itail [expr {$scale * [lindex $tails $code]}]]]
    }
}
set body "[spice::includes {pair} {}]
.param itail=3m
Itail 0 ct {itail}
Cct   ct 0 10p
Xpair p n ct 0 pair
[drive::sources ct]"
drive::run model_pair $body $cases $pair_stop
set body_pair $body

set pair {}
foreach a $amps {
    set key [string map {. p} $a]
    lassign [drive::admittance pair_0_$key $pair_stop $pair_read] g0 c0
    lassign [drive::admittance pair_1_$key $pair_stop $pair_read] g1 c1
    set di [expr {0.1 * [lindex $tails $code]}]
    lappend pair [list $g0 $c0 [expr {($g1 - $g0) / $di}] [expr {($c1 - $c0) / $di}]]
}

# --------------------------------------------------------------------------
#  Varactors
# --------------------------------------------------------------------------
# The bias lines come from the operating point. Pair B's share moves with
# VCMB - VFIX, which VFIX steps either side of its level give.

set var_stop 1.2e-9
set var_read 0.4e-9
set cases {}
foreach a $amps {
    foreach level $tunes {
        lappend cases [list var_[string map {. p} $a]_[string map {. p} $level] \
            [list amp $a vt $level]]
    }
}
set middle [lindex $amps 2]
lappend cases [list var_mid [list amp $middle vt $vtune]]
foreach {label shift} {low -0.02 high 0.02} {
    lappend cases [list varb_$label [list amp $middle vt $vtune vf [expr {$vfix + $shift}]]]
}
set body "[spice::includes {varactors} {}]
.param vt=0.6 vf=$vfix
Vtune vtune 0 {vt}
Vcma  vcma  0 $vcma
Vcmb  vcmb  0 $vcmb
Vfix  vfix  0 {vf}
Xvar  p n vtune vcma vcmb vfix 0 varactors
[drive::sources $drive_cm]"
drive::run model_varactors $body $cases $var_stop
set body_var $body

set var {}
foreach a $amps {
    set row {}
    foreach level $tunes {
        lappend row [drive::admittance var_[string map {. p} $a]_[string map {. p} $level] \
            $var_stop $var_read]
    }
    lappend var $row
}
set c_b_low  [lindex [drive::admittance varb_low  $var_stop $var_read] 1]
set c_b_high [lindex [drive::admittance varb_high $var_stop $var_read] 1]

# VCMB - VFIX falls as VFIX rises
set dc_var_dvb [expr {-($c_b_high - $c_b_low) / 0.04}]

# --------------------------------------------------------------------------
#  Band bank
# --------------------------------------------------------------------------

set cases {}
foreach trim_code {0 1 2 3} {
    lappend cases [list bank_$trim_code [list amp $middle \
        t1 [expr {$trim_code & 2 ? $vdd : 0}] t0 [expr {$trim_code & 1 ? $vdd : 0}]]]
}
set body "[spice::includes {band_bank} {}]
.param t1=0 t0=0
Vtr1  trim1 0 {t1}
Vtr0  trim0 0 {t0}
Xbank p n trim1 trim0 0 band_bank
[drive::sources $drive_cm]"
drive::run model_bank $body $cases $var_stop
set body_bank $body

set bank {}
foreach trim_code {0 1 2 3} {
    lappend bank [drive::admittance bank_$trim_code $var_stop $var_read]
}

# --------------------------------------------------------------------------
#  LO buffer
# --------------------------------------------------------------------------
# The tail under the bias block is held at the operating point's CT level.

set buf_stop 1.5e-9
set buf_read 0.5e-9
set cases {}
foreach a $amps {
    lappend cases [list buf_[string map {. p} $a] [list amp $a dvdd 0]]
}
lappend cases [list buf_low  [list amp $middle dvdd -$dvdd]]
lappend cases [list buf_high [list amp $middle dvdd $dvdd]]
drive::run model_buffer [drive::buffer $vct] $cases $buf_stop {lo v(lo)}

set buf {}
foreach a $amps {
    lappend buf [drive::admittance buf_[string map {. p} $a] $buf_stop $buf_read]
}
set c_buf_low  [lindex [drive::admittance buf_low  $buf_stop $buf_read] 1]
set c_buf_high [lindex [drive::admittance buf_high $buf_stop $buf_read] 1]
set dc_buf_dvdd [expr {($c_buf_high - $c_buf_low) / (2.0 * $dvdd)}]

set key [string map {. p} $middle]
set port [measure::read_record [file join $dir buf_${key}_lo.txt]]
set buf_gain [expr {[measure::amplitude $port [expr {$buf_stop - $buf_read}] $buf_stop] / $middle}]

# --------------------------------------------------------------------------
#  Wiring
# --------------------------------------------------------------------------
# The extracted core against its schematic, each driven as the pair is:
# EN high, so that the pair conducts on the core's own tail, the drive
# following CT, 10 pF holding CT at 2f0, the bias lines at the operating
# point and the mid-band setting. The difference of their differential
# capacitance at each amplitude is the drawn wiring and what extraction
# adds to the devices, as the tank sees them while the pair swings.

set wire_stop 1.2e-9
set wire_read 0.5e-9

proc wiring_deck {} {
    global code vtune vcma vcmb vfix vdd
    set trim1 [expr {$code & 2 ? $vdd : 0}]
    set trim0 [expr {$code & 1 ? $vdd : 0}]
    return "
Vdd   vdd   0 $vdd
Vtune vtune 0 $vtune
Vcma  vcma  0 $vcma
Vcmb  vcmb  0 $vcmb
Vfix  vfix  0 $vfix
Vtr1  trim1 0 $trim1
Vtr0  trim0 0 $trim0
Ven   en    0 $vdd
Iref  vdd   iref 50u
Riref iref  0 10meg
Cct   ct    0 10p
Xcore p n ct vtune vcma vcmb vfix trim1 trim0 iref en nbias nx vdd 0 core
.options noopiter
[drive::sources ct]"
}

set cases_extracted {}
set cases_schematic {}
foreach a $amps {
    set key [string map {. p} $a]
    lappend cases_extracted [list wire_ext_$key [list amp $a]]
    lappend cases_schematic [list wire_sch_$key [list amp $a]]
}
drive::run model_wire_extracted [wiring_deck] $cases_extracted $wire_stop

# The schematic core's deck leaves out the extracted netlist, since both
# define the core.
drive::run model_wire_schematic \
    "[spice::includes {pair varactors band_bank tail} {core}]\n[wiring_deck]" \
    $cases_schematic $wire_stop {} 0

set c_wire {}
foreach a $amps {
    set key [string map {. p} $a]
    set extracted [lindex [drive::admittance wire_ext_$key $wire_stop $wire_read] 1]
    set schematic [lindex [drive::admittance wire_sch_$key $wire_stop $wire_read] 1]
    lappend c_wire [expr {$extracted - $schematic}]
}

# --------------------------------------------------------------------------
#  Temperature
# --------------------------------------------------------------------------
# The pair, the varactors at mid-band and the closed bank again, 10 K
# warmer, give the capacitance and the pair's conductance per kelvin.

set warm ".temp [expr {$temp + $dtemp}]"
set mid_amp [lindex $amps 2]
drive::run model_pair_warm "$body_pair\n$warm" \
    [list [list pair_warm [list amp $mid_amp itail [lindex $tails $code]]]] $pair_stop
drive::run model_varactors_warm "$body_var\n$warm" \
    [list [list var_warm [list amp $mid_amp vt $vtune]]] $var_stop
drive::run model_bank_warm "$body_bank\n$warm" \
    [list [list bank_warm [list amp $mid_amp t1 [expr {$code & 2 ? $vdd : 0}] \
        t0 [expr {$code & 1 ? $vdd : 0}]]]] $var_stop
lassign [drive::admittance pair_warm $pair_stop $pair_read] g_pair_warm c_pair_warm
set c_var_warm  [lindex [drive::admittance var_warm  $var_stop $var_read] 1]
set c_bank_warm [lindex [drive::admittance bank_warm $var_stop $var_read] 1]
lassign [drive::admittance var_mid  $var_stop $var_read] g_var_mid c_var_mid
lassign [lindex $pair 2] g_pair_mid c_pair_mid
set c_bank_mid [lindex $bank $code 1]
set dc_dtemp [expr {(($c_pair_warm - $c_pair_mid) + ($c_var_warm - $c_var_mid)
                    + ($c_bank_warm - $c_bank_mid)) / $dtemp}]
set dg_dtemp [expr {($g_pair_warm - $g_pair_mid) / $dtemp}]

# --------------------------------------------------------------------------
#  Parameter file
# --------------------------------------------------------------------------
# No block run here reaches the test path, so its figures are typed in:
# the AMPOK threshold of 0.32 V, midway between the ampok bench's last low
# and first high step at tt and 61 GHz (313 and 334 mV, commit 164be3e),
# the divider's minimum input of 0.4 V (below it the first stage is taken
# to free-run at the 61.5 GHz that the divfree bench records at tt), the
# detector's 0.9 coupling, and the slowest start-up of the four corners
# (4.6 ns). The free-running rate and the start-up come from the
# clean-clone run of commit 18cb3ba.

set params [file join $dir drumlo_model.params]
set channel [open $params w]
puts $channel "# drumlo_model parameters, written by benches/model.tcl at corner\
    [spice::corner] (VDD $vdd V, $temp C); name i j value"
proc param {name value {i 0} {j 0}} {
    upvar channel channel
    if {![string is double -strict $value] || $value != $value} {
        error "model: parameter $name $i $j is not a number ($value)"
    }
    puts $channel [format "%-18s %2d %2d %.6e" $name $i $j $value]
}
param vdd0         $vdd
param temp0        $temp
param l_ind        $l_ind
param r_ind        $r_ind
param dc_var_dvb   $dc_var_dvb
param vcma0        $vcma
param vcmb0        $vcmb
param vfix0        $vfix
param dvcma_dvdd   $slope(vcma)
param dvcmb_dvdd   $slope(vcmb)
param dvfix_dvdd   $slope(vfix)
param di_tail_dvdd $slope(tail)
param dc_buf_dvdd  $dc_buf_dvdd
param buf_gain     $buf_gain
param dc_dtemp     $dc_dtemp
param dg_dtemp     $dg_dtemp
param ampok_threshold   0.32
param divider_min       0.4
param f_free            61.5e9
param detector_coupling 0.9
param startup_ns        4.6
set i 0
foreach level $tunes {
    param vtune_grid $level $i
    incr i
}
set i 0
foreach row $var {
    set j 0
    foreach point $row {
        param c_var [lindex $point 1] $i $j
        param g_var [lindex $point 0] $i $j
        incr j
    }
    incr i
}
foreach point $bank current $tails i {0 1 2 3} {
    param c_bank [lindex $point 1] $i
    param g_bank [lindex $point 0] $i
    param i_tail $current $i
}
set i -1
foreach a $amps p $pair b $buf w $c_wire {
    incr i
    lassign $p g c dg dc
    param amp_grid   $a  $i
    param c_pair     $c  $i
    param g_pair     $g  $i
    param dg_pair_di $dg $i
    param dc_pair_di $dc $i
    param c_buf      [lindex $b 1] $i
    param g_buf      [lindex $b 0] $i
    param c_wire     $w $i
}
close $channel

puts [format "blocks at mid-band, A %.2f V p-p: varactors %.2f fF, bank %.2f fF,\
    pair %.2f fF, buffer %.2f fF, wiring %.2f fF (differential)" $middle \
    [expr {$c_var_mid * 1e15}] [expr {$c_bank_mid * 1e15}] [expr {$c_pair_mid * 1e15}] \
    [expr {[lindex $buf 2 1] * 1e15}] [expr {[lindex $c_wire 2] * 1e15}]]
puts [format "inductor %.2f pH, %.3f ohm in series" [expr {$l_ind * 1e12}] $r_ind]

# --------------------------------------------------------------------------
#  Model run
# --------------------------------------------------------------------------
# The model runs at the mid-band setting at the corner's supply and 20 mV
# either side.

set root $spice::root
set vvp [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl drumlo_model.sv] \
        [file join $root benches model_tb.sv] 2>@1} message]} {
    error "model: iverilog failed: $message"
}
proc model_run {level} {
    global vvp params vtune code temp
    set status [catch {exec vvp -n $vvp +drumlo_params=$params +vdd=$level \
        +vtune=$vtune +trim=$code +temp=$temp} output]
    if {$status} {
        error "model: vvp failed: $output"
    }
    if {![regexp -line {^f_lo_hz = (\S+)$} $output -> f] ||
        ![regexp -line {^a_tank_vpp = (\S+)$} $output -> a] ||
        ![string is double -strict $f] || ![string is double -strict $a]} {
        error "model: the model printed no frequency and amplitude:\n$output"
    }
    if {$f <= 0} {
        error "model: the model does not oscillate at VDD $level V"
    }
    return [list $f $a]
}

lassign [model_run $vdd] f_model a_model
lassign [model_run [expr {$vdd - $dvdd}]] f_model_low
lassign [model_run [expr {$vdd + $dvdd}]] f_model_high

# --------------------------------------------------------------------------
#  Extracted core at the same setting
# --------------------------------------------------------------------------
# The model gives the settled frequency. After start-up the core's bias
# lines recover over tens of nanoseconds (VCMA by about 12 mV at
# slow_cold), and its frequency with them, so the core runs for 60 ns and
# is read over the last 10 ns. The drift, the second half of that window
# against the first, is printed against the agreement limit.

set core_stop   60e-9
set core_window 10e-9
spice::run model_core [osc::body $code $vtune [list stop_time $core_stop]] {}
set settled [osc::read_settled $core_stop $core_window]
set f_core [dict get $settled f]
set a_core [dict get $settled tank]
set drift_core [dict get $settled drift]
puts [format "extracted core, %.0f to %.0f ns: %.4f GHz, drift %+.2f MHz between the halves" \
    [expr {($core_stop - $core_window) * 1e9}] [expr {$core_stop * 1e9}] \
    [expr {$f_core / 1e9}] [expr {$drift_core / 1e6}]]

puts [format "model: %.4f GHz, tank %.3f V p-p; extracted core: %.4f GHz, tank %.3f V p-p" \
    [expr {$f_model / 1e9}] $a_model [expr {$f_core / 1e9}] $a_core]
puts "figures: f_error_pct from the model against the extracted core,\
    core_amplitude_vpp and core_drift_pct from the extracted core, the\
    others from the model alone"

spice::figure f_error_pct [expr {100.0 * abs($f_model - $f_core) / $f_core}] %.3f
spice::figure supply_coefficient_mhz_per_v \
    [expr {abs($f_model_high - $f_model_low) / (2.0 * $dvdd) / 1e6}] %.1f
spice::figure amplitude_vpp $a_model %.3f
spice::figure core_amplitude_vpp $a_core %.3f
spice::figure core_drift_pct [expr {100.0 * abs($drift_core) / $f_core}] %.4f
