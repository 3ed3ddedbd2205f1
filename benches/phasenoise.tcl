# ==========================================================================
#  phasenoise.tcl
#  Leeson phase noise estimate at mid-band
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set stop      $osc::settled_stop
set window    $osc::settled_window
set offset    1e6
set tolerance 0.03
set boltzmann 1.380649e-23
set kelvin    [expr {[spice::env SIGNOFF_TEMP] + 273.15}]
set four_kt   [expr {4.0 * $boltzmann * $kelvin}]

proc fail {text} {
    puts stderr "phasenoise: $text"
    exit 1
}

proc require_number {name value} {
    if {[regexp -nocase {nan|inf} $value] || ![string is double -strict $value]} {
        fail "$name is not a finite number ($value)"
    }
    return $value
}

# --------------------------------------------------------------------------
#  Kit resistor noise
# --------------------------------------------------------------------------
# A lone resistor driven by a 1 A test current gives Z, and its open-circuit
# noise must be 4kT Re(Z). Each kit resistor is checked at 1 MHz and at
# 61 GHz, where its own capacitance already counts.

set resistors {rppd {0.5e-6 3e-6} rhigh {0.5e-6 2e-6} rsil {0.5e-6 10e-6}}
set lines {}
set control {}
set expect {}
foreach {kind size} $resistors {
    lassign $size width length
    lappend lines "X$kind $kind 0 0 $kind w=$width l=$length b=0"
    lappend lines "I$kind $kind 0 dc 0 ac 1"
    foreach {band frequency} {low 1e6 high 61e9} {
        lappend control "ac lin 1 $frequency $frequency" \
            "let z = abs(real(v($kind)))" \
            "echo \"${kind}_${band}_z = \$&z\"" \
            "noise v($kind) I$kind lin 1 $frequency $frequency" \
            "let density = onoise_spectrum" \
            "echo \"${kind}_${band}_noise = \$&density\""
        lappend expect ${kind}_${band}_z ${kind}_${band}_noise
    }
}
set found [spice::run resistors "[join $lines \n]
.control
[join $control \n]
.endc" $expect]

foreach {kind size} $resistors {
    foreach band {low high} {
        set z [require_number "$kind Z" [dict get $found ${kind}_${band}_z]]
        set density [require_number "$kind noise" [dict get $found ${kind}_${band}_noise]]
        set expected [expr {sqrt($four_kt * $z)}]
        set error [expr {$density / $expected - 1.0}]
        puts [format "%-6s %-4s Re(Z) %9.2f ohm, noise %.4g V/rtHz, 4kTR %.4g V/rtHz, %+.2f %%" \
            $kind $band $z $density $expected [expr {100.0 * $error}]]
        if {abs($error) > $tolerance} {
            fail "$kind at $band frequency gives noise [format %+.1f [expr {100.0 * $error}]] %\
                off 4kTR, so .noise can't be used"
        }
    }
}

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

lassign [osc::midband] code vtune

# --------------------------------------------------------------------------
#  Settled run
# --------------------------------------------------------------------------
# Read over the last 3 ns of 14 ns, as the pushing runs are. The signal
# power is taken from the tank's fundamental over whole cycles.

proc fundamental {record from to} {
    set edges [measure::crossings $record 0 rise $from $to]
    if {[llength $edges] < 3} {
        fail "[llength $edges] rising crossings in the window"
    }
    set start [lindex $edges 0]
    set end   [lindex $edges end]
    set omega [expr {2.0 * acos(-1) * ([llength $edges] - 1) / ($end - $start)}]
    set real 0.0
    set imaginary 0.0
    set previous_time $start
    set previous_value 0.0
    foreach time [dict get $record time] value [dict get $record value] {
        if {$time <= $start} {
            continue
        }
        if {$time >= $end} {
            set time $end
            set value 0.0
        }
        set dt [expr {$time - $previous_time}]
        set real [expr {$real + 0.5 * $dt * ($previous_value * cos($omega * $previous_time)
            + $value * cos($omega * $time))}]
        set imaginary [expr {$imaginary + 0.5 * $dt * ($previous_value * sin($omega * $previous_time)
            + $value * sin($omega * $time))}]
        set previous_time $time
        set previous_value $value
        if {$time == $end} {
            break
        }
    }
    return [expr {2.0 * hypot($real, $imaginary) / ($end - $start)}]
}

set from [expr {$stop - $window}]
spice::run settled [osc::body $code $vtune [list stop_time $stop]] {}
set tank [measure::read_record [file join [spice::env SIGNOFF_DIR] tank.txt]]
set f0   [measure::frequency $tank $from $stop]
set swing [measure::amplitude $tank $from $stop]
set vrms [expr {[fundamental $tank $from $stop] / sqrt(2.0)}]
puts [format "settled: %.4f GHz, tank %.4f V p-p, fundamental %.4f V rms" \
    [expr {$f0 / 1e9}] $swing $vrms]
osc::confirm_midband $f0

# --------------------------------------------------------------------------
#  Inductor at f0
# --------------------------------------------------------------------------
# The lone inductor, P to N with the centre tap open, gives its series Q and
# its parallel loss and inductance at f0.

set found [spice::run inductor "[spice::includes {} {inductor}]
Xind p n ct inductor
Itest n p dc 0 ac 1
Rct ct 0 1g
.control
ac lin 1 $f0 $f0
let zr = real(v(p,n))
let zi = imag(v(p,n))
echo \"zr = \$&zr\"
echo \"zi = \$&zi\"
.endc" {zr zi}]
set z_real [require_number "inductor Re(Z)" [dict get $found zr]]
set z_imag [require_number "inductor Im(Z)" [dict get $found zi]]
if {$z_real <= 0 || $z_imag <= 0} {
    fail "inductor impedance $z_real + j$z_imag ohm at f0 is not lossy and inductive"
}
set omega  [expr {2.0 * acos(-1) * $f0}]
set q      [expr {$z_imag / $z_real}]
set rp     [expr {($z_real ** 2 + $z_imag ** 2) / $z_real}]
set lp     [expr {$rp / ($q * $omega)}]
puts [format "inductor at f0: Q %.3f, Rp %.2f ohm, Lp %.2f pH" $q $rp [expr {$lp * 1e12}]]

# --------------------------------------------------------------------------
#  Noise at f0
# --------------------------------------------------------------------------
# The balanced operating point of the cross-coupled pair is unstable, so
# the noise is read as the current into an AC short across P-N (a noiseless
# 10 mohm behind 1 nF). The short holds the pair's loop gain near zero at
# f0, and what is read is each device's Norton noise current at the tank,
# which does not depend on how close the small-signal circuit is to a pole.

set trim1 [expr {($code >> 1) & 1 ? "0 {vdd}" : "0 0"}]
set trim0 [expr {$code & 1 ? "0 {vdd}" : "0 0"}]
set found [spice::run noise "[spice::includes {bias lo_buffer} {inductor}]
Vdd    vdd    0 {vdd}
Vtune  vtune  0 $vtune
Ven    en     0 {vdd}
Vtest  test   0 0
Vtr1   trim1  $trim1
Vtr0   trim0  $trim0
Iref   vdd    iref 50u
Riref  iref   0 10meg
[osc::tank]
Cshort p      short 1n
Rshort short  n 0.01 noisy=0
Iinj   p      n dc 0 ac 1
.control
op
let tail = i(vtail)
echo \"tail = \$&tail\"
noise v(p,n) Iinj lin 1 $f0 $f0 1
setplot noise1
print all
.endc" {tail inoise_spectrum onoise_spectrum}]

set tail   [dict get $found tail]
set input  [require_number "input noise" [dict get $found inoise_spectrum]]
set output [require_number "output noise" [dict get $found onoise_spectrum]]
if {$input <= 0 || $output <= 0} {
    fail "noise densities $input A/rtHz and $output V/rtHz are not positive"
}
puts [format "operating point: tail %.3f mA" [expr {$tail * 1e3}]]

# Device contributions
# Every onoise_ line is checked, because a model that returns a negative
# density shows up as nan here and lowers the total.

set channel [open [file join [spice::env SIGNOFF_DIR] noise.log] r]
set log [read $channel]
close $channel

set entries {}
foreach line [split $log \n] {
    if {[regexp {^\s*onoise_(.+?)\s*=\s*(\S+)\s*$} $line -> name value]} {
        if {$name eq "spectrum"} {
            continue
        }
        require_number "noise of $name" $value
        if {$value < 0} {
            fail "noise of $name is negative ($value)"
        }
        dict set entries $name $value
    }
}
if {[dict size $entries] == 0} {
    fail "no device contributions in noise.log"
}

# A device's parts carry its name and a suffix after "_" or a space.
set devices {}
dict for {name value} $entries {
    set part 0
    foreach index [regexp -all -indices -inline {[_ ]} $name] {
        if {[dict exists $entries [string range $name 0 [lindex $index 0]-1]]} {
            set part 1
            break
        }
    }
    if {!$part} {
        dict set devices $name $value
    }
}

set sum 0.0
dict for {name value} $devices {
    set sum [expr {$sum + $value ** 2}]
}
if {abs($sum / $output ** 2 - 1.0) > 0.005} {
    fail "device contributions add up to [format %.4g [expr {sqrt($sum)}]] V/rtHz,\
        not the total $output V/rtHz"
}

# Norton current densities in A^2/Hz, in groups
set gain [expr {$output / $input}]
set groups {
    inductor        {^r\.xind\.}
    pair            {\.xcore\.xpair_}
    follower_bias   {\.xbuf\.xr(bp|bn)\.}
    followers       {\.xbuf\.}
    core_other      {\.xcore\.}
    bias            {\.xbias\.}
    taps            {\.x(din|dc1|pd)\.}
    bench           {.}
}
set density {}
foreach {group pattern} $groups {
    dict set density $group 0.0
}
set resistor_density 0.0
dict for {name value} $devices {
    set current [expr {($value / $gain) ** 2}]
    foreach {group pattern} $groups {
        if {[regexp -nocase $pattern $name]} {
            dict set density $group [expr {[dict get $density $group] + $current}]
            break
        }
    }
    if {[regexp -nocase {^r|\.nr1$} $name]} {
        set resistor_density [expr {$resistor_density + $current}]
    }
}
set total [expr {$input ** 2}]

# The inductor's own Norton noise must be 4kT/Rp of the lone inductor.
set inductor_density [dict get $density inductor]
set error [expr {$inductor_density * $rp / $four_kt - 1.0}]
puts [format "inductor noise %.4g A^2/Hz, 4kT/Rp %.4g A^2/Hz, %+.2f %%" \
    $inductor_density [expr {$four_kt / $rp}] [expr {100.0 * $error}]]
if {abs($error) > $tolerance} {
    fail "the inductor's noise at the tank is [format %+.1f [expr {100.0 * $error}]] %\
        off 4kT/Rp, so the short across P-N does not read the tank"
}

puts [format "tank noise current %.4g A/rtHz, in shares of its power and of the inductor's:" $input]
foreach {group pattern} $groups {
    puts [format "  %-14s %6.2f %%  %7.2f %%" $group \
        [expr {100.0 * [dict get $density $group] / $total}] \
        [expr {100.0 * [dict get $density $group] / $inductor_density}]]
}

# --------------------------------------------------------------------------
#  Leeson
# --------------------------------------------------------------------------
# F is the tank's whole noise over the inductor loss's own 4kT/Rp, with the
# inductor's Q and Rp. Taking the loss of the inductor and every resistor
# instead (a lower loaded Q and Rp, and a smaller F) gives the same figure,
# because F/(Psig Q^2) depends only on the noise current, the signal and Lp.

set factor [expr {$total * $rp / $four_kt}]
set power  [expr {$vrms ** 2 / $rp}]
set spread [expr {$f0 / (2.0 * $q * $offset)}]
set pn     [expr {10.0 * log10(2.0 * $factor * $boltzmann * $kelvin / $power
    * (1.0 + $spread ** 2))}]

set loaded_rp [expr {$four_kt / $resistor_density}]
set loaded_q  [expr {$loaded_rp / ($omega * $lp)}]

puts "phase noise is an estimate from .noise and Leeson's equation, because\
    ngspice has no periodic noise analysis"
puts [format "Leeson uses the inductor's Q of %.3f; the loaded Q of the inductor and\
    every resistor is %.3f and gives the same figure" $q $loaded_q]
puts "the pair's noise is taken at its balanced small-signal operating point with\
    the whole tail current, not along its large-signal switching cycle"
puts "no flicker corner: 1/f noise reaches the tank through the pair's switching,\
    which .noise at f0 does not model, so the figure is the 1/f^2 region only"

spice::figure f0_ghz [expr {$f0 / 1e9}] %.4f
spice::figure tank_swing_mv [expr {$swing * 1e3}] %.1f
spice::figure tank_vrms_mv [expr {$vrms * 1e3}] %.1f
spice::figure rp_ohm $rp %.2f
spice::figure q_inductor $q %.3f
spice::figure loaded_q $loaded_q %.3f
spice::figure signal_power_mw [expr {$power * 1e3}] %.4f
foreach {group pattern} $groups {
    spice::figure share_${group}_pct [expr {100.0 * [dict get $density $group] / $total}] %.2f
}
spice::figure noise_factor $factor %.3f
spice::figure noise_factor_loaded [expr {$total / $resistor_density}] %.3f
spice::figure pn_1mhz_dbc $pn %.2f
