# ==========================================================================
#  stress.tcl
#  Terminal stress over every mode and rail order
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] devices.tcl]
source [file join [file dirname [info script]] .. measure measure.tcl]

set leaves  {bias lo_buffer div_input cml_div2 cml2cmos cmos_div2 peak_detector}
set levels  {inductor divider drumlo}
set instance {xmacro vdd vddt vddd 0 vtune iref en test trim1 trim0
              lop lon divout amp ampref ampok drumlo}

# An npn13G2 counts as conducting above 1 uA of collector current. VDDT is
# taken to the top of its range at every corner.
set vddt_high  2.6
set conducting 1e-6
set rating     1.5
set edge       50e-12
set step       1p
set fine       0.5p

# --------------------------------------------------------------------------
#  Devices
# --------------------------------------------------------------------------
# The walk reads exactly the files that the decks include and starts from
# the bench's own instance, so a device added to any block is covered. A
# device type that the walk does not know stops the bench.

set files [list [spice::env SIGNOFF_NETLIST]]
foreach leaf $leaves {
    lappend files [file join $spice::root build netlist $leaf.spice]
}
foreach level $levels {
    lappend files [file join $spice::root spice $level.sp]
}
set library [devices::read_netlists $files]
set found   [devices::flatten $library [list [list $instance bench]]]
set checks  [devices::checks $found $conducting]

# The pair is found by connection (collector on P or N, emitter on VSS),
# since the extracted core is flat and has no pair subckt.
set pair [devices::pair $library [list [list $instance bench]] $found core]

set count [dict create]
foreach device $found {
    dict incr count [dict get $device class]
}
puts "devices: [dict get $count lv] sg13_lv MOS, [dict get $count hbt] npn13G2,\
[llength [dict get $checks lv]] distinct lv net pairs, pair devices [join $pair {, }]"

# --------------------------------------------------------------------------
#  Deck
# --------------------------------------------------------------------------
# Every pin is driven through a resistor, IREF has the tester source's
# 10 Mohm, and every output carries its datasheet load. VDDD follows VDD, and IREF and VTUNE ramp with it, as the
# tester's sources would. VDDT comes through 0.1 ohm because an ideal 0 V
# source fails the operating point at slow_cold.

proc pwl {points} {
    return "PWL([join $points { }])"
}

proc macro {sources} {
    global leaves levels instance
    dict with sources {}
    return "[spice::includes $leaves $levels]
* Every node gets 10 Gohm to ground (at most 0.3 nA a node), because the
* whole macro's operating point fails at slow_cold without it.
.option rshunt=1e10
Vdd    vdd    0 $vdd
Vddd   vddd   0 $vdd
Vddt   vddt_source 0 $vddt
Rddt   vddt_source vddt 0.1
Iref   0      iref $iref
Riref  iref   0 10meg
Vtn    tdrive 0 $vtune
Rtn    tdrive vtune 1k
Ven    edrive 0 $en
Ren    edrive en 1k
Vtst   sdrive 0 $test
Rtst   sdrive test 1k
Vtr1   trim1  0 0
Vtr0   trim0  0 0
[join $instance { }]
Clop   lop    0 25f
Clon   lon    0 25f
Cdiv   divout 0 100f
Camp   amp    0 10p
Ramp   amp    0 1meg
Cref   ampref 0 10p
Rref   ampref 0 1meg
Cok    ampok  0 20f
$kick"
}

proc saves {} {
    global checks pair
    set vectors [dict get $checks save]
    foreach path $pair {
        lappend vectors "@q.$path.qnpn13g2\[vbc\]"
    }
    set lines {}
    for {set i 0} {$i < [llength $vectors]} {incr i 8} {
        lappend lines "save [join [lrange $vectors $i [expr {$i + 7}]] { }]"
    }
    return [join $lines \n]
}

# Lines that print each check as PREFIX_lK or PREFIX_hK, as the largest
# value of a transient or the value of an operating point.
proc measures {prefix analysis} {
    global checks
    set lines {}
    set keys {}
    foreach kind {lv hbt} tag {l h} {
        set k 0
        foreach check [dict get $checks $kind] {
            set key ${prefix}_$tag$k
            lappend lines "let s = [lindex $check 0]"
            if {$analysis eq "tran"} {
                lappend lines "meas tran $key max s"
            } else {
                lappend lines "echo \"$key = \$&s\""
            }
            lappend keys $key
            incr k
        }
    }
    return [list [join $lines \n] $keys]
}

# Reads the "at=" time that meas prints beside each maximum.
proc times {name} {
    set channel [open [file join [spice::env SIGNOFF_DIR] $name.log] r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s+at=\s*(\S+)} $line -> key value time]} {
            dict set result $key $time
        }
    }
    return $result
}

# --------------------------------------------------------------------------
#  Results
# --------------------------------------------------------------------------
# Each reading becomes {value label} entries, one per device that it
# concerns, with a label of {kind device terminals where}.

set entries {lv {} hbt {} vbc {}}

proc phase {schedule time} {
    set label ""
    foreach {start name} $schedule {
        if {$time >= $start} {
            set label $name
        }
    }
    return $label
}

proc collect {prefix found where {timesDict {}} {schedule {}}} {
    global checks entries
    foreach kind {lv hbt} tag {l h} {
        set k 0
        foreach check [dict get $checks $kind] {
            set key ${prefix}_$tag$k
            set value [dict get $found $key]
            set when $where
            if {[dict exists $timesDict $key]} {
                set time [dict get $timesDict $key]
                set when [format "%s at %.3f ns (%s)" $where [expr {$time * 1e9}] \
                    [phase $schedule $time]]
            }
            if {$kind eq "lv"} {
                foreach user [lindex $check 1] {
                    lassign $user path terminals
                    dict lappend entries lv [list $value [list $path $terminals $when]]
                }
            } else {
                set terminals "ce ([join [lindex $check 2] { to }])"
                dict lappend entries hbt [list $value [list [lindex $check 1] $terminals $when]]
            }
            incr k
        }
    }
}

# --------------------------------------------------------------------------
#  Settled states
# --------------------------------------------------------------------------
# The bias filters take tens of ns and more to settle, so the settled level
# of every static state is an operating point. With VDD at 0 V the pin
# drivers, IREF and VTUNE are at 0 as well.

set vdd [spice::env SIGNOFF_VDD]
set states [list \
    vddt_first  0    $vddt_high 0 0 \
    off_vddt0   $vdd 0          0 0 \
    offt_vddt0  $vdd 0          0 $vdd \
    miss_vddt0  $vdd 0          $vdd 0 \
    test_vddt0  $vdd 0          $vdd $vdd \
    off_vddt    $vdd $vddt_high 0 0 \
    offt_vddt   $vdd $vddt_high 0 $vdd \
    miss_vddt   $vdd $vddt_high $vdd 0 \
    test_vddt   $vdd $vddt_high $vdd $vdd]

set body "[macro [dict create vdd {dc 0} vddt {dc 0} iref {dc 0} vtune {dc 0} \
    en {dc 0} test {dc 0} kick {}]]
.control
[saves]"
set expect {}
set index 0
foreach {state level_vdd level_vddt level_en level_test} $states {
    set on [expr {$level_vdd > 0}]
    lassign [measures o$index op] lines keys
    append body "
alter vdd = $level_vdd
alter vddd = $level_vdd
alter vddt = $level_vddt
alter iref = [expr {$on ? 50e-6 : 0}]
alter vtn = [expr {$on ? 0.6 : 0}]
alter ven = $level_en
alter vtst = $level_test
op
$lines"
    lappend expect {*}$keys
    incr index
}
append body "\n.endc"
set found [spice::run stress_levels $body $expect]

set index 0
foreach {state level_vdd level_vddt level_en level_test} $states {
    collect o$index $found [format "operating point %s (VDD %.2f, VDDT %.2f, EN %s, TEST %s V)" \
        $state $level_vdd $level_vddt $level_en $level_test]
    incr index
}
puts "operating points: [expr {[llength $states] / 5}] states"

# --------------------------------------------------------------------------
#  Rail order
# --------------------------------------------------------------------------
# VDDT rises while VDD is still 0 V, then VDD rises, then VDDT falls and
# rises again with VDD up, all with EN and TEST low. The ramps take 1 us.
# A 10 ns ramp left the LO port lower than this one, because the port is
# kicked through the test-path couplers and leaks away only over
# microseconds. Nothing oscillates, so the step is left to the error
# control up to 5 ns.

set vddt_wave [pwl [list 0 0 0.1u 0 1.1u $vddt_high 4.1u $vddt_high 5.1u 0 5.6u 0 6.6u $vddt_high]]
set vdd_points {0 0 2.1u 0 3.1u}
set rails [dict create \
    vdd   [pwl [list {*}$vdd_points $vdd]] \
    vddt  $vddt_wave \
    iref  [pwl [list {*}$vdd_points 50u]] \
    vtune [pwl [list {*}$vdd_points 0.6]] \
    en    {dc 0} test {dc 0} kick {}]
set schedule {0      "all rails at 0 V"          0.1e-6 "VDDT rising, VDD at 0 V"
              1.1e-6 "VDDT up, VDD at 0 V"       2.1e-6 "VDD rising after VDDT"
              3.1e-6 "both rails up, off"        4.1e-6 "VDDT falling, VDD up"
              5.1e-6 "VDDT at 0 V, VDD up"       5.6e-6 "VDDT rising after VDD"
              6.6e-6 "both rails up, off"}

lassign [measures r tran] lines keys
set found [spice::run stress_rails "[macro $rails]
.tran 1n 7.1u 0 5n
.control
[saves]
run
$lines
.endc" $keys]
collect r $found "rail run" [times stress_rails] $schedule
puts "rail run: VDDT first, then VDD, then VDDT off and on again"

# --------------------------------------------------------------------------
#  Mode sequences
# --------------------------------------------------------------------------
# Each run starts from the off state's operating point and takes every
# mode in both orders: EN then TEST up and TEST then EN down, then TEST then
# EN up and EN then TEST down. The drivers have 50 ps edges. A small kick
# after each EN edge starts the tank. The step is at most 1 ps (16 points a
# cycle), so a sampled peak of the LO swing reads at most 2 % of its
# amplitude low.

set events {
    0.2e-9 en   1 "mission, EN raised first"
    1.7e-9 test 1 "test, TEST raised after EN"
    2.9e-9 test 0 "mission, TEST lowered first"
    3.5e-9 en   0 "off, EN lowered after TEST"
    3.8e-9 test 1 "off with TEST high, TEST raised first"
    4.1e-9 en   1 "test, EN raised after TEST"
    5.6e-9 en   0 "off with TEST high, EN lowered first"
    5.9e-9 test 0 "off, TEST lowered after EN"
}
set sequence_stop 6.2e-9

proc driver {events signal high} {
    global edge
    set points {0 0}
    set level 0
    foreach {time name value label} $events {
        if {$name ne $signal} {
            continue
        }
        lappend points $time [expr {$level * $high}] \
            [expr {$time + $edge}] [expr {$value * $high}]
        set level $value
    }
    return [pwl $points]
}

proc kicks {events} {
    global edge
    set points {0 0}
    foreach {time name value label} $events {
        if {$name eq "en" && $value == 1} {
            set start [expr {$time + 2 * $edge}]
            lappend points $start 0 [expr {$start + 1e-12}] 100u [expr {$start + 10e-12}] 0
        }
    }
    return "Ikick  0 xmacro.p [pwl $points]"
}

set schedule [list 0 "off, from the operating point"]
foreach {time name value label} $events {
    lappend schedule $time $label
}

set sequences [list sequence_vddt0 0 sequence_vddt $vddt_high]
foreach {run level} $sequences {
    set sources [dict create vdd "dc $vdd" vddt "dc $level" iref {dc 50u} \
        vtune {dc 0.6} en [driver $events en $vdd] test [driver $events test $vdd] \
        kick [kicks $events]]
    lassign [measures $run tran] lines keys
    set found [spice::run stress_$run "[macro $sources]
.tran $step $sequence_stop 0 $step
.control
[saves]
run
$lines
.endc" $keys]
    collect $run $found [format "%s (VDDT %.2f V)" $run $level] [times stress_$run] $schedule
    puts [format "%s: VDDT %.2f V, every mode in both orders" $run $level]
}

# --------------------------------------------------------------------------
#  Pair at mid-band
# --------------------------------------------------------------------------
# Mission mode at trim code 0 and VTUNE 0.6 V, near mid-band, with VDDT at
# its corner value as in the core benches. The internal base-collector
# voltage is read over the last nanosecond, after the tank has grown, at
# a 0.5 ps step. Its operating point starts with gmin stepping, because
# direct iteration failed on the whole macro at slow_cold.

set read {1.5e-9 2.5e-9}
set sources [dict create vdd {dc {vdd}} vddt {dc {vddt}} iref {dc 50u} \
    vtune {dc 0.6} en {dc {vdd}} test {dc 0} \
    kick "Ikick  0 xmacro.p PWL(0 0 1p 100u 10p 0)"]
lassign [measures mission tran] lines keys
set vbc_lines {}
set k 0
foreach path $pair {
    lappend vbc_lines "meas tran vbc$k max @q.$path.qnpn13g2\[vbc\] from=[lindex $read 0] to=[lindex $read 1]"
    lappend keys vbc$k
    incr k
}
set found [spice::run stress_mission "[macro $sources]
.option noopiter
Bdiff  d 0 V=v(xmacro.p)-v(xmacro.n)
.tran $fine [lindex $read 1] 0 $fine
.control
[saves]
save v(d)
run
wrdata stress_tank.txt v(d)
$lines
[join $vbc_lines \n]
.endc" $keys]
collect mission $found "mission run" [times stress_mission] {0 "mission, from the operating point"}

set record [measure::read_record [file join [spice::env SIGNOFF_DIR] stress_tank.txt]]
set frequency [measure::frequency $record {*}$read]
set swing [measure::amplitude $record {*}$read]
puts [format "mission: %.3f GHz, tank %.3f V p-p" [expr {$frequency / 1e9}] $swing]
if {$swing < 0.2} {
    error "stress: the tank swings [format %.3f $swing] V p-p in the mission run, so it is not running"
}

set times [times stress_mission]
set k 0
foreach path $pair {
    set value [dict get $found vbc$k]
    dict lappend entries vbc [list $value [list $path vbc \
        [format "mission run at %.3f ns" [expr {[dict get $times vbc$k] * 1e9}]]]]
    incr k
}

# --------------------------------------------------------------------------
#  Report
# --------------------------------------------------------------------------
# Every device is listed with its own worst reading when that is above the
# 1.5 V rating, and the five worst are listed in any case.

proc report {title list} {
    global rating
    set worst [dict create]
    foreach entry $list {
        lassign $entry value label
        set device [lindex $label 0]
        if {![dict exists $worst $device] || $value > [lindex [dict get $worst $device] 0]} {
            dict set worst $device $entry
        }
    }
    set sorted [lsort -real -decreasing -index 0 [dict values $worst]]
    puts "$title, worst reading of each device:"
    set k 0
    foreach entry $sorted {
        lassign $entry value label
        lassign $label device terminals when
        if {$k >= 5 && $value <= $rating} {
            break
        }
        puts [format "  %7.4f V  %-40s %-6s %s" $value $device $terminals $when]
        incr k
    }
}

report "sg13_lv terminal pairs" [dict get $entries lv]
report "npn13G2 Vce above [expr {$conducting * 1e6}] uA of collector current" [dict get $entries hbt]
report "pair internal forward vbc" [dict get $entries vbc]

spice::figure lv_max_v       [lindex [devices::worst [dict get $entries lv]] 0]  %.4f
spice::figure hbt_vce_max_v  [lindex [devices::worst [dict get $entries hbt]] 0] %.4f
spice::figure pair_vbc_max_v [lindex [devices::worst [dict get $entries vbc]] 0] %.4f
