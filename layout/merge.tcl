# ============================================================================
#  merge.tcl
#  Extracted core with parallel MOS fingers merged
# ============================================================================
# Magic gives every finger and unit as its own device, which makes the core's
# transient runs about three times slower. Fingers on the same four nets with
# the same model, width and length become one device with m set to their
# count and the mean of their junction areas and perimeters, so the total
# junction capacitance is kept. Every other line is copied unchanged.
#
#   tclsh layout/merge.tcl IN OUT

package require Tcl 8.6

# SPICE number with a scale suffix
proc number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "merge: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

lassign $argv source target
if {$source eq "" || $target eq ""} {
    error "usage: tclsh layout/merge.tcl IN OUT"
}
set channel [open $source r]
set lines [split [read $channel] \n]
close $channel

# ----------------------------------------------------------------------------
# Groups of parallel fingers
# ----------------------------------------------------------------------------

set mos    {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set groups [dict create]
set output {}
set read   0

foreach line $lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6 || [lsearch -exact $mos [lindex $fields 5]] < 0} {
        lappend output [list line $line]
        continue
    }
    lassign $fields name drain gate source body model
    set values [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $field -> key value]} {
            error "merge: unread field '$field' in: $line"
        }
        dict set values $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            error "merge: no $key in: $line"
        }
    }
    if {[dict exists $values m] || [dict exists $values ng]} {
        error "merge: already multiplied: $line"
    }
    incr read

    # drain and source in one order
    set ad [number [dict get $values ad]]
    set as [number [dict get $values as]]
    set pd [number [dict get $values pd]]
    set ps [number [dict get $values ps]]
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
    }

    set extra [dict remove $values w l ad as pd ps]
    set key [list $model $drain $gate $source $body [dict get $values w] [dict get $values l] $extra]
    if {![dict exists $groups $key]} {
        dict set groups $key [list $name 0 0.0 0.0 0.0 0.0]
        lappend output [list group $key]
    }
    lassign [dict get $groups $key] first count sum_ad sum_as sum_pd sum_ps
    dict set groups $key [list $first [incr count] [expr {$sum_ad + $ad}] \
        [expr {$sum_as + $as}] [expr {$sum_pd + $pd}] [expr {$sum_ps + $ps}]]
}
if {$read == 0} {
    error "merge: no MOS device in $source"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set channel [open $target w]
foreach item $output {
    lassign $item kind value
    if {$kind eq "line"} {
        puts $channel $value
        continue
    }
    lassign $value model drain gate source body w l extra
    lassign [dict get $groups $value] name count sum_ad sum_as sum_pd sum_ps
    set others [join [lmap {key text} $extra {string cat $key = $text}]]
    puts $channel [string trimright [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s m=%d %s" \
        $name $drain $gate $source $body $model [expr {$sum_ad / $count}] \
        [expr {$sum_pd / $count}] [expr {$sum_as / $count}] [expr {$sum_ps / $count}] \
        $w $l $count $others]]
}
close $channel
puts "merge: $read fingers into [dict size $groups] devices"
