# ==========================================================================
#  loops.tcl
#  Phase margins of the bias block's feedback loops
# ==========================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] .. measure stability.tcl]

# Each loop is broken at its amplifier's output node. Drains stay on the
# amplifier side and gates move to the load side, so both sides keep their
# own capacitance.
set loops {
    ncas  NCAS  1  "regulated cascode, amplifier MNR"
    pg    PG    1  "reference diode MP0 through its cascode"
    su    SU    0  "start-up sense MPS into MST"
}

# --------------------------------------------------------------------------
#  Netlist with one node split
# --------------------------------------------------------------------------

proc bias_text {} {
    set channel [open [spice::env SIGNOFF_NETLIST] r]
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+bias\s} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend body $line
            if {[regexp -nocase {^\.ends} $line]} {
                return [join $body \n]
            }
        }
    }
    error "loops: no subckt bias in [spice::env SIGNOFF_NETLIST]"
}

proc split_node {body node name} {
    set lines {}
    set gates 0
    set drains 0
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt\s+bias\s} $line]} {
            set line "[join [lreplace $fields 1 1 $name] { }] BRK_AMP BRK_LOAD"
        } elseif {[string match -nocase x* [lindex $fields 0]]} {
            set mos [expr {[llength $fields] > 5 && [string match -nocase *mos* [lindex $fields 5]]}]
            if {$mos && [string equal -nocase [lindex $fields 2] $node]} {
                lset fields 2 BRK_LOAD
                incr gates
            }
            if {$mos && [string equal -nocase [lindex $fields 1] $node]} {
                incr drains
            }
            set line [join [lmap field $fields {
                expr {[string equal -nocase $field $node] ? "BRK_AMP" : $field}
            }] { }]
        }
        lappend lines $line
    }
    if {$gates == 0 || $drains == 0} {
        error "loops: node $node has $drains drains and $gates gates, so it is no amplifier output"
    }
    return [join $lines \n]
}

# --------------------------------------------------------------------------
#  Deck
# --------------------------------------------------------------------------
# Every loop gets its own copy of the bias block. NBIAS comes from a copy of
# the tail's IREF diode and gate filter, EN is high and TEST low. The break
# is a Tian probe: a 0 V source in series with the node and a current source
# into its load side, run once with each driven.

set body [bias_text]
set deck "Vdd    vdd 0 {vdd}
Vddt   vddt 0 {vddt}"
set control ""
set data {}
foreach {loop node required about} $loops {
    append deck "
[split_node $body $node bias_$loop]
I$loop       0 ${loop}_iref 50u
XMD$loop     ${loop}_iref ${loop}_iref 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XRF$loop     ${loop}_iref ${loop}_nbias 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
XCF$loop     ${loop}_nbias 0 cap_cmim w=40e-6 l=40e-6 m=1
Ren$loop     vdd ${loop}_en 1k
Rtest$loop   0 ${loop}_test 1k
Rnx$loop     vdd ${loop}_nx 10k
Rdiv$loop    vddt ${loop}_ibdiv 10k
Rpd$loop     vddt ${loop}_ibpd 10k
Xbias$loop   vdd ${loop}_nbias ${loop}_en ${loop}_test 0 0 ${loop}_nx
+            ${loop}_vcma ${loop}_vcmb
+            ${loop}_vfix ${loop}_vbank ${loop}_vsnk ${loop}_ibdiv ${loop}_ibpd
+            ${loop}_ent 0 ${loop}_amp ${loop}_load bias_$loop
Vprobe$loop  ${loop}_load ${loop}_amp DC 0 AC 1
Iprobe$loop  0 ${loop}_load DC 0 AC 0"
    append control "
alter vprobe$loop acmag = 0
alter iprobe$loop acmag = 1"
    lappend data $loop [file join [spice::env SIGNOFF_DIR] loop_$loop.txt]
}

append deck "
.control
set noaskquit
ac dec 20 1 100e9
$control
ac dec 20 1 100e9"
foreach {loop node required about} $loops {
    set path [dict get $data $loop]
    append deck "
let v1 = ac1.v(${loop}_load)
let i1 = ac1.i(vprobe$loop)
let v2 = v(${loop}_load)
let i2 = i(vprobe$loop)
let t_$loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let mag_$loop = mag(t_$loop)
let phase_$loop = 180/pi*cph(t_$loop)
wrdata $path mag_$loop phase_$loop
echo \"written_$loop = 1\""
}
append deck "
.endc"

set expect {}
foreach {loop node required about} $loops {
    lappend expect written_$loop
}
foreach loop [dict keys $data] {
    file delete -force [dict get $data $loop]
}
spice::run loops $deck $expect

# --------------------------------------------------------------------------
#  Margins
# --------------------------------------------------------------------------
# The start-up loop is counted only if its gain reaches unity. Its device
# is off once the reference runs, so it normally has no crossing, and the
# log gives its largest gain instead.

set margins {}
foreach {loop node required about} $loops {
    set rows [stability::read_loop [dict get $data $loop]]
    set peak 0.0
    foreach row $rows {
        set peak [expr {max($peak, [lindex $row 1])}]
    }
    if {!$required && $peak < 1.0} {
        puts [format "loop %-4s %-46s no crossing, |T| at most %.3g" $loop $about $peak]
        continue
    }
    set result [stability::margin $rows]
    puts [format "loop %-4s %-46s T0 %8.1f  unity %8.3f MHz  margin %6.1f deg" \
        $loop $about [dict get $result dc_gain] [expr {[dict get $result unity_hz] / 1e6}] \
        [dict get $result margin_deg]]
    lappend margins $loop [dict get $result margin_deg]
}

lassign [stability::smallest $margins] worst value
puts "smallest margin in loop $worst"
spice::figure phase_margin_deg $value %.2f
