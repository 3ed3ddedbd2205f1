# ==========================================================================
#  flow.tcl
#  Self-test logic through the stock flow, timed at both corners
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib spice.tcl]

set dir     [spice::env SIGNOFF_DIR]
set work    [file join $dir orfs]
set results [file join $work results ihp-sg13g2 selftest base]
set reports [file join $work reports ihp-sg13g2 selftest base]
set logs    [file join $work logs ihp-sg13g2 selftest base]

# --------------------------------------------------------------------------
#  Helpers
# --------------------------------------------------------------------------

proc read_text {path} {
    if {![file isfile $path]} {
        error "flow: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a command with its output in LOG and returns its CPU seconds (user
# and system, children included). A non-zero exit ends the bench.
proc timed {log args} {
    set clock "$log.time"
    set status [catch {
        exec /usr/bin/time -f {cpu %U %S} -o $clock {*}$args >& $log
    } message]
    if {$status} {
        error "flow: [lindex $args 0] failed ($message), see $log"
    }
    if {![regexp {cpu ([0-9.]+) ([0-9.]+)} [read_text $clock] -> user system]} {
        error "flow: no CPU time in $clock"
    }
    return [expr {$user + $system}]
}

proc last_count {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {![llength $found]} {
        error "flow: no $what"
    }
    return [lindex $found end]
}

# --------------------------------------------------------------------------
#  Flow
# --------------------------------------------------------------------------
set flow_cpu [timed [file join $dir flow.log] sh flow/run.sh $work]
puts [format "flow: %.1f CPU seconds" $flow_cpu]

# --------------------------------------------------------------------------
#  Timing, one corner a session
# --------------------------------------------------------------------------
set timing_cpu 0.0
set setup {}
set hold  {}

foreach corner {slow fast} {
    set log [file join $dir timing_$corner.log]
    set timing_cpu [expr {$timing_cpu + [timed $log env TIMING_RESULTS=$results \
        TIMING_CORNER=$corner openroad -no_init -no_splash -exit flow/selftest/timing.tcl]}]
    set text [read_text $log]

    if {![regexp -line {^\s*time 1ns\s*$} $text]} {
        error "flow: $corner session does not time in ns, see $log"
    }
    if {![regexp {check_setup begin\n(.*?)check_setup end} $text -> remarks]} {
        error "flow: no setup check at $corner, see $log"
    }
    if {[string trim $remarks] ne ""} {
        error "flow: the constraints are incomplete at $corner:\n$remarks"
    }
    if {![regexp "corner $corner\nsetup\nworst slack max (\\S+)\nhold\nworst slack min (\\S+)" \
            $text -> corner_setup corner_hold]
            || ![string is double -strict $corner_setup]
            || ![string is double -strict $corner_hold]} {
        error "flow: no worst slacks at $corner, see $log"
    }
    if {![regexp {electrical begin\n(.*?)electrical end} $text -> electrical]} {
        error "flow: no electrical check at $corner, see $log"
    }
    if {$corner eq "slow"} {
        if {![regexp -line {^size: (\d+) cells, (\d+) fill cells, die (\S+) x (\S+) um$} \
                $text -> cells fill width height]} {
            error "flow: no cell count or die size, see $log"
        }
    }

    lappend setup $corner_setup
    lappend hold  $corner_hold
    puts [format "%s: setup slack %.4f ns, hold slack %.4f ns, %d slew, load or fanout violations" \
        $corner $corner_setup $corner_hold [regexp -all {\(VIOLATED\)} $electrical]]
}

# --------------------------------------------------------------------------
#  Violations
# --------------------------------------------------------------------------
# The router's own DRC report holds one entry a violation, and its log gives
# the count after the last iteration. Both must agree.

set route_log [read_text [file join $logs 5_2_route.log]]
set route_report [read_text [file join $reports 5_route_drc.rpt]]
set routing [regexp -all -line {^violation type:} $route_report]
set route_count [last_count $route_log {Number of violations = (\d+)\.} \
    "router count in 5_2_route.log"]
if {$route_count != $routing} {
    error "flow: the router logs $route_count violations and reports $routing"
}

# Antennas are checked after the router's last repair.
set antenna [last_count $route_log {ANT-0002\] Found (\d+) net violations} \
    "antenna check in 5_2_route.log"]

# The flow's KLayout deck also checks layer density over the whole layout.
# Density is met by the chip's fill, not by a block of this size alone, so
# those rules are listed apart.
set database [read_text [file join $reports 6_drc.lyrdb]]
set rules {}
foreach {-> name description} [regexp -all -inline \
        {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $database] {
    dict set rules $name $description
}
if {![dict size $rules]} {
    error "flow: no rules in 6_drc.lyrdb"
}
set drc 0
set density {}
foreach {-> rule} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $database] {
    if {![dict exists $rules $rule]} {
        error "flow: 6_drc.lyrdb flags the unknown rule $rule"
    }
    if {[regexp -nocase {density|coverage} [dict get $rules $rule]]} {
        lappend density $rule
    } else {
        incr drc
    }
}
set items [regexp -all {<item>} $database]
if {$items != $drc + [llength $density]} {
    error "flow: 6_drc.lyrdb holds $items items, of which [expr {$drc + [llength $density]}] were read"
}

puts "violations: $routing routing, $antenna antenna nets, $drc layout rule"
puts "density rules left to the chip's fill: [llength $density] ([join $density {, }])"
puts "size: $cells cells, $fill fill cells, die $width x $height um"
puts [format "timing: %.1f CPU seconds; flow and timing %.1f CPU seconds" \
    $timing_cpu [expr {$flow_cpu + $timing_cpu}]]

# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
spice::figure setup_slack_ns [tcl::mathfunc::min {*}$setup] %.4f
spice::figure hold_slack_ns  [tcl::mathfunc::min {*}$hold] %.4f
spice::figure violations     [expr {$routing + $antenna + $drc}] %d
