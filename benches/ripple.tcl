# ==========================================================================
#  ripple.tcl
#  Frequency deviation from a 1 GHz supply tone at mid-band
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set target 61.0e9
set tone   1.0e9
set ripple 0.02
set settle 12e-9
set length 4e-9

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

# shorter search runs, VTUNE within about 0.1 GHz
lassign [osc::search $target {stop_time 1.5e-9} 5] code vtune f_mid
puts [format "mid-band: code %d, VTUNE %.4f V, %.4f GHz" $code $vtune [expr {$f_mid / 1e9}]]

# --------------------------------------------------------------------------
#  Tone run
# --------------------------------------------------------------------------
# The oscillator settles first and the tone starts at zero phase after
# 12 ns. EN and the trim lines follow VDD. The tail current and the centre
# tap pass through two 20 ps low-pass sections (bench fixtures), which take
# the tank's second harmonic down 45 dB and leave the 1 GHz ripple, read
# over the last tone period.

set stop [expr {$settle + $length}]
set from [expr {$stop - 1.0 / $tone}]
set extra "Btail tailv 0 V=i(vtail)
Rtail tailv taila 1k
Ctail taila 0     20f
Rtl2  taila tailf 1k
Ctl2  tailf 0     20f
Rct   ct    cta   1k
Cct   cta   0     20f
Rct2  cta   ctf   1k
Cct2  ctf   0     20f"
set control "meas tran tail_pp pp v(tailf) from=$from to=$stop
meas tran tail_dc avg v(tailf) from=$from to=$stop
meas tran ct_pp pp v(ctf) from=$from to=$stop"

set found [spice::run ripple_tone [osc::body $code $vtune [list \
    vdd "DC {vdd} SIN({vdd} $ripple $tone $settle)" follow 1 \
    stop_time $stop extra $extra control $control]] {tail_pp tail_dc ct_pp}]
set tank [measure::read_record [file join [spice::env SIGNOFF_DIR] tank.txt]]
set deviation [measure::tone_deviation $tank $tone [expr {$settle + 0.5e-9}] $stop]

# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------

set tail_dc [dict get $found tail_dc]
if {$tail_dc <= 0} {
    error "ripple: tail current $tail_dc A is not positive"
}
set tail_ripple [expr {100.0 * 0.5 * [dict get $found tail_pp] / $tail_dc / $ripple}]
set ct_ripple   [expr {1000.0 * 0.5 * [dict get $found ct_pp] / $ripple}]
puts [format "deviation %.3f MHz for %.0f mV at %.1f GHz" \
    [expr {$deviation / 1e6}] [expr {$ripple * 1e3}] [expr {$tone / 1e9}]]
puts [format "tail current ripple %.1f %%/V, centre tap ripple %.1f mV/V" \
    $tail_ripple $ct_ripple]

spice::figure kvdd_ac_mhz_per_v [expr {$deviation / $ripple / 1e6}] %.1f
spice::figure tail_ripple_pct_per_v $tail_ripple %.1f
spice::figure ct_ripple_mv_per_v $ct_ripple %.1f
