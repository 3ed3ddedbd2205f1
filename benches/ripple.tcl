# ==========================================================================
#  ripple.tcl
#  Frequency deviation from a 1 GHz supply tone at mid-band
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set tone   1.0e9
set ripple 0.02
set settle 12e-9
set length 4e-9

# --------------------------------------------------------------------------
#  Mid-band setting
# --------------------------------------------------------------------------

lassign [osc::midband] code vtune

# --------------------------------------------------------------------------
#  Runs
# --------------------------------------------------------------------------
# The oscillator settles first and the tone starts at zero phase after
# 12 ns. EN and the trim lines follow VDD. The tail current and the centre
# tap pass through two 20 ps low-pass sections (bench fixtures), which take
# the tank's second harmonic down 45 dB and leave the 1 GHz ripple.
#
# Every 1 GHz figure is fitted together with a cubic drift over the last
# 3.5 ns, since the oscillator is still settling after start-up. The same
# deck without the tone gives each figure's floor. A mismatch sample skips
# that run, because the floor rows are judged at the corners alone.

set stop [expr {$settle + $length}]
set from [expr {$settle + 0.5e-9}]
set extra "Btail tailv 0 V=i(vtail)
Rtail tailv taila 1k
Ctail taila 0     20f
Rtl2  taila tailf 1k
Ctl2  tailf 0     20f
Rct   ct    cta   1k
Cct   cta   0     20f
Rct2  cta   ctf   1k
Cct2  ctf   0     20f"
set records {tail.txt v(tailf) ct.txt v(ctf)}

proc tone_run {name supply} {
    global code vtune stop from tone extra records
    spice::run $name [osc::body $code $vtune [list vdd $supply follow 1 \
        stop_time $stop extra $extra records $records]] {}
    set dir [spice::env SIGNOFF_DIR]
    set tank [measure::read_record [file join $dir tank.txt]]
    set deviation [measure::tone_deviation $tank $tone $from $stop]
    set frequency [measure::frequency $tank [expr {$stop - 3.0 / $tone}] $stop]
    lassign [measure::drifting_fundamental \
        [measure::read_record [file join $dir tail.txt]] $tone $from $stop] s c tail_dc
    set tail_ac [expr {hypot($s, $c)}]
    lassign [measure::drifting_fundamental \
        [measure::read_record [file join $dir ct.txt]] $tone $from $stop] s c
    set ct_ac [expr {hypot($s, $c)}]
    if {$tail_dc <= 0} {
        error "ripple: tail current $tail_dc A is not positive"
    }
    puts [format "%s: %.4f GHz, deviation %.3f MHz, tail %.4f mA with %.2f uA,\
        centre tap %.3f mV at %.1f GHz" $name [expr {$frequency / 1e9}] \
        [expr {$deviation / 1e6}] [expr {$tail_dc * 1e3}] [expr {$tail_ac * 1e6}] \
        [expr {$ct_ac * 1e3}] [expr {$tone / 1e9}]]
    return [list $frequency $deviation [expr {100.0 * $tail_ac / $tail_dc}] \
        [expr {1000.0 * $ct_ac}]]
}

lassign [tone_run ripple_tone "DC {vdd} SIN({vdd} $ripple $tone $settle)"] \
    frequency deviation tail_pct ct_mv
osc::confirm_midband $frequency
if {![osc::sample_run]} {
    lassign [tone_run ripple_floor "DC {vdd}"] \
        quiet_frequency floor_deviation floor_tail_pct floor_ct_mv
}

# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
# Each is per volt of the tone's amplitude.

spice::figure kvdd_ac_mhz_per_v [expr {$deviation / $ripple / 1e6}] %.1f
spice::figure tail_ripple_pct_per_v [expr {$tail_pct / $ripple}] %.1f
spice::figure ct_ripple_mv_per_v [expr {$ct_mv / $ripple}] %.1f
if {![osc::sample_run]} {
    spice::figure floor_mhz_per_v [expr {$floor_deviation / $ripple / 1e6}] %.1f
    spice::figure tail_floor_pct_per_v [expr {$floor_tail_pct / $ripple}] %.1f
    spice::figure ct_floor_mv_per_v [expr {$floor_ct_mv / $ripple}] %.1f
}
