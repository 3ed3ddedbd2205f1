# ==========================================================================
#  tuning.tcl
#  Band ends of every trim code
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib osc.tcl]

set low_limit  59.0e9
set high_limit 63.0e9

# --------------------------------------------------------------------------
#  Band ends
# --------------------------------------------------------------------------
# Frequency falls as VTUNE rises, so 1.1 V gives the bottom of a band.

set bands {}
foreach code {0 1 2 3} {
    set top    [osc::frequency tuning_c${code}_top    $code 0.1]
    set bottom [osc::frequency tuning_c${code}_bottom $code 1.1]
    set margin [expr {min($low_limit - $bottom, $top - $high_limit)}]
    lappend bands [list $code $bottom $top $margin]
    puts [format "code %d  %.3f to %.3f GHz  margin %+.3f GHz" \
        $code [expr {$bottom / 1e9}] [expr {$top / 1e9}] [expr {$margin / 1e9}]]
}

# --------------------------------------------------------------------------
#  Covering code
# --------------------------------------------------------------------------

set best [lindex [lsort -real -decreasing -index 3 $bands] 0]
lassign $best code bottom top margin
if {$margin < 0} {
    puts stderr [format "tuning: no code covers 59 to 63 GHz at %s, code %d\
        is nearest (short by %.3f GHz)" [spice::corner] $code [expr {-$margin / 1e9}]]
}
puts "covering code $code"
spice::figure band_low_ghz  [expr {$bottom / 1e9}] %.3f
spice::figure band_high_ghz [expr {$top / 1e9}] %.3f
