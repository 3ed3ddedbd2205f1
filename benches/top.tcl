# ==========================================================================
#  top.tcl
#  LO frequency, count error and verdict of the top run
# ==========================================================================

source [file join [file dirname [info script]] .. measure measure.tcl]

set dir    $::env(SIGNOFF_DIR)
set window 40e-9
set ratio  256

# deck figures
set channel [open [file join $dir run.log] r]
set log [read $channel]
close $channel
foreach name {count valid pass ampok} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value] ||
            ![string is double -strict $value]} {
        puts stderr "top: run.log holds no value of $name"
        exit 1
    }
    set figure($name) $value
}

# LO over the window that COUNT holds at the end
set lo [measure::read_record [file join $dir lo.txt]]
set f_lo [measure::frequency $lo 40.5e-9 80.5e-9]
puts [format "f_lo_ghz = %.4f" [expr {$f_lo / 1e9}]]

if {$figure(valid) < 0.5} {
    puts stderr "top: VALID is low at the end of the run, so COUNT holds no clean window"
    exit 1
}
set expected [expr {$f_lo * $window / $ratio}]
puts [format "count_expected = %.3f" $expected]
puts [format "count_error = %.3f" [expr {abs($figure(count) - $expected)}]]

# verdict a tester reads
set vddd $::env(SIGNOFF_VDD)
puts [format "ampok_high = %d" [expr {$figure(ampok) > 0.5 * $vddd ? 1 : 0}]]
puts [format "pass_high = %d" [expr {$figure(pass) > 0.5 ? 1 : 0}]]
