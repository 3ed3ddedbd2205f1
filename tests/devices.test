# ==========================================================================
#  devices.test
#  Device walk and worst-case pick of the stress bench
# ==========================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches devices.tcl]
set cases [file join $here cases]

proc Walk {file {top {xtop in out 0 upper}}} {
    set library [devices::read_netlists [list [file join $::cases $file]]]
    return [devices::flatten $library [list [list $top bench]]]
}

proc Summary {list} {
    set lines {}
    foreach device $list {
        lappend lines [list [dict get $device path] [dict get $device class] \
            [dict get $device nodes]]
    }
    return $lines
}

# ==========================================================================
#  Walk
# ==========================================================================

test walk-1 {every kit device found with its flattened nets} -body {
    Summary [Walk walk_top.sp]
} -result [list \
    {xtop.x1.xm1 lv {in out 0 0}} \
    {xtop.x1.xq1 hbt {xtop.x1.vddx in xtop.x1.mid 0}} \
    {xtop.x1.xr1 passive {xtop.x1.mid 0 0}} \
    {xtop.x1.xc1 passive {in 0}} \
    {xtop.x2.xm1 lv {out in 0 0}} \
    {xtop.x2.xq1 hbt {xtop.x2.vddx out xtop.x2.mid 0}} \
    {xtop.x2.xr1 passive {xtop.x2.mid 0 0}} \
    {xtop.x2.xc1 passive {out 0}} \
    {xtop.xmh hv {in out 0 0}}]

test walk-2 {parents name the subckts from the top down} -body {
    dict get [lindex [Walk walk_top.sp] 1] parents
} -result {upper leaf}

test walk-3 {an unknown device type fails} -body {
    Walk walk_unknown.sp {xtop a b 0 leaf}
} -returnCodes error -match glob -result {*sg13_lv_nfet, which is neither*}

test walk-4 {a bare MOS card inside a subckt fails} -body {
    Walk walk_primitive.sp {xtop a b 0 leaf}
} -returnCodes error -match glob -result {*m1 in leaf is not a known device type*}

test walk-5 {a subckt with no .ends fails} -body {
    Walk walk_unclosed.sp {xtop a b 0 leaf}
} -returnCodes error -match glob -result {*subckt leaf has no .ends*}

test walk-6 {a kit device with a missing node fails} -body {
    Walk walk_ports.sp {xtop a b 0 leaf}
} -returnCodes error -match glob -result {*xm1 has 3 nodes, sg13_lv_nmos needs 4*}

test walk-7 {an instance of an undefined subckt fails} -body {
    Walk walk_top.sp {xtop in out 0 nosuchcell}
} -returnCodes error -match glob -result {*nosuchcell, which is neither*}

test walk-8 {a wrong port count on a subckt fails} -body {
    Walk walk_top.sp {xtop in out upper}
} -returnCodes error -match glob -result {*xtop has 2 nodes, subckt upper has 3 ports*}

test walk-9 {a missing netlist fails} -body {
    devices::read_netlists [list [file join $cases no_such_netlist.sp]]
} -returnCodes error -match glob -result {devices: no netlist*}

test walk-10 {a subckt instance keeps its flattened port nets} -body {
    set library [devices::read_netlists [list [file join $cases walk_top.sp]]]
    set lines {}
    foreach instance [devices::instances $library [list {{xtop in out 0 upper} bench}]] {
        lappend lines [list [dict get $instance path] [dict get $instance model] \
            [dict get $instance ports]]
    }
    set lines
} -result [list \
    {xtop upper {in in out out vss 0}} \
    {xtop.x1 leaf {a in b out vss 0}} \
    {xtop.x2 leaf {a out b in vss 0}}]

# ==========================================================================
#  Pair
# ==========================================================================

proc Pair {file {cell core}} {
    set library [devices::read_netlists [list [file join $::cases $file]]]
    set top [list [list {xtop p n ct 0 macro} bench]]
    return [devices::pair $library $top [devices::flatten $library $top] $cell]
}

test pair-1 {flat core: found by connection, decoys left out} -body {
    Pair walk_pair_flat.sp
} -result {xtop.xcore.xpair_xq1 xtop.xcore.xpair_xq2}

test pair-2 {core with a pair subckt gives the same devices} -body {
    Pair walk_pair_nested.sp
} -result {xtop.xcore.xpair.xq1 xtop.xcore.xpair.xq2}

test pair-3 {a side with no HBT to VSS fails} -body {
    Pair walk_pair_none.sp
} -returnCodes error -result {devices::pair: no npn13G2 in core with its collector on n and its emitter on 0}

test pair-4 {a cell that is not instantiated fails} -body {
    Pair walk_pair_flat.sp nosuchcore
} -returnCodes error -result {devices::pair: 0 instances of nosuchcore, expected one}

# ==========================================================================
#  Checks
# ==========================================================================

test checks-1 {lv pairs merged by net, one-net pairs left out} -body {
    set checks [devices::checks [Walk walk_top.sp] 1e-6]
    set lines {}
    foreach pair [dict get $checks lv] {
        lappend lines [list [lindex $pair 0] [llength [lindex $pair 1]]]
    }
    lsort $lines
} -result {{abs(v(in)) 4} {abs(v(in)-v(out)) 2} {abs(v(out)) 4}}

test checks-2 {each lv use keeps its device and terminals} -body {
    set checks [devices::checks [Walk walk_top.sp] 1e-6]
    foreach pair [dict get $checks lv] {
        if {[lindex $pair 0] eq "abs(v(in)-v(out))"} {
            return [lsort [lindex $pair 1]]
        }
    }
} -result {{xtop.x1.xm1 gd} {xtop.x2.xm1 gd}}

test checks-3 {HBT Vce gated by its collector current} -body {
    set checks [devices::checks [Walk walk_top.sp] 2e-6]
    lindex [dict get $checks hbt] 0
} -result {{abs(v(xtop.x1.vddx)-v(xtop.x1.mid))*(abs(@q.xtop.x1.xq1.qnpn13g2[ic]) gt 2e-6)} xtop.x1.xq1 {xtop.x1.vddx xtop.x1.mid}}

test checks-4 {saved vectors hold every net and current, ground left out} -body {
    set checks [devices::checks [Walk walk_top.sp] 1e-6]
    dict get $checks save
} -result [list {@q.xtop.x1.xq1.qnpn13g2[ic]} {@q.xtop.x2.xq1.qnpn13g2[ic]} v(in) v(out) \
    v(xtop.x1.mid) v(xtop.x1.vddx) v(xtop.x2.mid) v(xtop.x2.vddx)]

# ==========================================================================
#  Worst case
# ==========================================================================

test worst-1 {largest value, larger one last} -body {
    devices::worst {{1.2 {a gs}} {1.6 {b ds}}}
} -result {1.6 {b ds}}

test worst-2 {largest value, larger one first} -body {
    devices::worst {{1.6 {b ds}} {1.2 {a gs}}}
} -result {1.6 {b ds}}

test worst-3 {a negative reading does not win on its sign} -body {
    devices::worst {{-2.0 {a gs}} {0.4 {b ds}}}
} -result {0.4 {b ds}}

test worst-4 {a garbled value fails} -body {
    devices::worst {{1.2 {a gs}} {1.2.3 {b ds}}}
} -returnCodes error -match glob -result {*"1.2.3" is not a finite number*}

test worst-5 {a NaN fails} -body {
    devices::worst [list {1.2 {a gs}} [list NaN {b ds}]]
} -returnCodes error -match glob -result {*not a finite number*}

test worst-6 {no entries fail} -body {
    devices::worst {}
} -returnCodes error -result {devices::worst: no entries}

cleanupTests
