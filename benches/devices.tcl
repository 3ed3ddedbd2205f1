# ==========================================================================
#  devices.tcl
#  Device list and terminal stress of a SPICE hierarchy
# ==========================================================================

package require Tcl 8.6

namespace eval devices {
    namespace export read_netlists flatten instances pair checks worst

    # Kit devices by terminal list. Only sg13_lv MOS and npn13G2 are
    # checked; the others are known so that they are not taken for
    # unknown types.
    variable kit {
        sg13_lv_nmos {lv  {d g s b}}
        sg13_lv_pmos {lv  {d g s b}}
        sg13_hv_nmos {hv  {d g s b}}
        sg13_hv_pmos {hv  {d g s b}}
        npn13g2      {hbt {c b e bn}}
        rppd         {passive {1 2 bn}}
        cap_cmim     {passive {1 2}}
        cparasitic   {passive {1 2}}
    }

    # Every terminal pair of an lv MOS device
    variable lv_pairs {{g s} {g d} {d s} {d b} {g b} {s b}}
}

# ==========================================================================
#  Netlist text
# ==========================================================================

# Joins continuation lines and drops comments. Returns {file line text}
# triples in lower case.
proc devices::Lines {path text} {
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim [string map {\t " " \r ""} $raw]]
        if {[regexp {^(.*?)(\s\$|;)} $line -> kept]} {
            set line [string trim $kept]
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "devices: $path line $number continues no line"
            }
            set last [lindex $lines end]
            lset lines end 2 "[lindex $last 2] [string range $line 1 end]"
            continue
        }
        lappend lines [list $path $number $line]
    }
    set result {}
    foreach entry $lines {
        lset entry 2 [string tolower [lindex $entry 2]]
        lappend result $entry
    }
    return $result
}

# Splits a card into fields. Spaces around = and inside braces or quotes
# stay within one field.
proc devices::Fields {where text} {
    regsub -all {\s*=\s*} $text = text
    set fields {}
    set field ""
    set depth 0
    set quote 0
    foreach char [split $text ""] {
        if {$char eq "'"} {
            set quote [expr {!$quote}]
        } elseif {!$quote && $char eq "\{"} {
            incr depth
        } elseif {!$quote && $char eq "\}"} {
            incr depth -1
            if {$depth < 0} {
                error "devices: $where: unbalanced braces"
            }
        }
        if {$char eq " " && !$quote && $depth == 0} {
            if {$field ne ""} {
                lappend fields $field
                set field ""
            }
            continue
        }
        append field $char
    }
    if {$quote || $depth} {
        error "devices: $where: unbalanced quotes or braces"
    }
    if {$field ne ""} {
        lappend fields $field
    }
    return $fields
}

# ==========================================================================
#  Reading
# ==========================================================================

# Reads netlist files (following .include) and returns a dict with
# subckts (name -> {ports cards where}) and top (cards outside any subckt).
proc devices::read_netlists {paths} {
    set library [dict create subckts {} top {}]
    set seen {}
    foreach path $paths {
        set library [ReadFile $library [file normalize $path] seen]
    }
    return $library
}

proc devices::ReadFile {library path seenName} {
    upvar 1 $seenName seen
    if {$path in $seen} {
        return $library
    }
    lappend seen $path
    if {![file isfile $path]} {
        error "devices: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set current ""
    foreach entry [Lines $path $text] {
        lassign $entry file number line
        set where "$file line $number"
        set fields [Fields $where $line]
        set card [lindex $fields 0]

        switch -glob -- $card {
            .subckt {
                if {$current ne ""} {
                    error "devices: $where: .subckt inside $current"
                }
                set current [lindex $fields 1]
                if {$current eq ""} {
                    error "devices: $where: .subckt without a name"
                }
                if {[dict exists $library subckts $current]} {
                    error "devices: $where: subckt $current is defined twice"
                }
                set ports {}
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] >= 0 || $field eq "params:"} {
                        break
                    }
                    lappend ports $field
                }
                set cards {}
                set start $where
            }
            .ends {
                if {$current eq ""} {
                    error "devices: $where: .ends outside a subckt"
                }
                dict set library subckts $current [list $ports $cards $start]
                set current ""
            }
            .include - .inc {
                set target [string trim [lindex $fields 1] {"'}]
                if {[file pathtype $target] ne "absolute"} {
                    set target [file join [file dirname $file] $target]
                }
                set library [ReadFile $library [file normalize $target] seen]
            }
            .param - .option - .options - .end - .temp {
            }
            .* {
                error "devices: $where: $card is not read by the device walk"
            }
            default {
                if {$current eq ""} {
                    dict lappend library top [list $fields $where]
                } else {
                    lappend cards [list $fields $where]
                }
            }
        }
    }
    if {$current ne ""} {
        error "devices: $path: subckt $current has no .ends"
    }
    return $library
}

# ==========================================================================
#  Hierarchy
# ==========================================================================

# Walks every X card of the top list (the bench's own instances and any
# found outside a subckt) down to kit devices. Returns a list of dicts with
# path, model, class, terminals (names) and nodes (flattened net names),
# and parents (subckt names from the top down). An unknown model, a wrong
# node count or a device card other than R, C, L or K inside the
# hierarchy is an error.
proc devices::flatten {library cards} {
    return [dict get [Walk $library $cards] devices]
}

# Every subckt instance of the same walk, as dicts with path, model,
# ports (port name to flattened net) and parents.
proc devices::instances {library cards} {
    return [dict get [Walk $library $cards] instances]
}

proc devices::Walk {library cards} {
    set result {}
    set instances {}
    foreach card $cards {
        lassign $card fields where
        set letter [string index [lindex $fields 0] 0]
        if {$letter ne "x"} {
            continue
        }
        Instance $library $card "" {} {} result instances
    }
    foreach card [dict get $library top] {
        lassign $card fields where
        set letter [string index [lindex $fields 0] 0]
        if {$letter in {r c l k}} {
            continue
        }
        if {$letter ne "x"} {
            error "devices: $where: [lindex $fields 0] is not a known device type"
        }
        Instance $library $card "" {} {} result instances
    }
    return [dict create devices $result instances $instances]
}

proc devices::Net {prefix map net} {
    if {$net in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    if {$prefix eq ""} {
        return $net
    }
    return $prefix.$net
}

proc devices::Instance {library card prefix map parents resultName instancesName} {
    upvar 1 $resultName result
    upvar 1 $instancesName instances
    variable kit
    lassign $card fields where
    set name [lindex $fields 0]

    set nodes {}
    set model ""
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} {
            break
        }
        lappend nodes $field
    }
    if {[llength $nodes] < 2} {
        error "devices: $where: $name has no model"
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]

    set nets {}
    foreach node $nodes {
        lappend nets [Net $prefix $map $node]
    }

    if {[dict exists $kit $model]} {
        if {[dict exists $library subckts $model]} {
            error "devices: $where: $model is both a kit device and a subckt"
        }
        lassign [dict get $kit $model] class terminals
        if {[llength $nets] != [llength $terminals]} {
            error "devices: $where: $name has [llength $nets] nodes,\
                $model needs [llength $terminals]"
        }
        lappend result [dict create path $path model $model class $class \
            terminals $terminals nodes $nets parents $parents]
        return
    }
    if {![dict exists $library subckts $model]} {
        error "devices: $where: $name uses $model, which is neither a kit\
            device that the walk knows nor a subckt of the netlists"
    }
    if {$model in $parents} {
        error "devices: $where: $model instantiates itself"
    }
    lassign [dict get $library subckts $model] ports cards
    if {[llength $nets] != [llength $ports]} {
        error "devices: $where: $name has [llength $nets] nodes,\
            subckt $model has [llength $ports] ports"
    }
    set inner [dict create]
    foreach port $ports net $nets {
        dict set inner $port $net
    }
    lappend instances [dict create path $path model $model ports $inner parents $parents]
    foreach child $cards {
        lassign $child childFields childWhere
        set letter [string index [lindex $childFields 0] 0]
        if {$letter in {r c l k}} {
            continue
        }
        if {$letter ne "x"} {
            error "devices: $childWhere: [lindex $childFields 0] in $model\
                is not a known device type"
        }
        Instance $library $child $path $inner [concat $parents [list $model]] \
            result instances
    }
}

# ==========================================================================
#  Cross-coupled pair
# ==========================================================================

# Finds the npn13G2 devices of a cross-coupled pair inside the one instance
# of subckt cell: collector on port p or port n, emitter on port vss. The
# walk goes by connection, so a flat extracted cell and a schematic with a
# pair subckt give the same devices. Both sides must have a device.
proc devices::pair {library cards found cell {p p} {n n} {vss vss}} {
    set hosts {}
    foreach instance [instances $library $cards] {
        if {[dict get $instance model] eq $cell} {
            lappend hosts $instance
        }
    }
    if {[llength $hosts] != 1} {
        error "devices::pair: [llength $hosts] instances of $cell, expected one"
    }
    set host  [lindex $hosts 0]
    set ports [dict get $host ports]
    foreach port [list $p $n $vss] {
        if {![dict exists $ports $port]} {
            error "devices::pair: $cell has no port $port"
        }
    }
    set sides [dict create [dict get $ports $p] {} [dict get $ports $n] {}]
    set ground [dict get $ports $vss]
    set prefix "[dict get $host path]."

    foreach device $found {
        if {[dict get $device class] ne "hbt"
                || [string first $prefix [dict get $device path]] != 0} {
            continue
        }
        lassign [dict get $device nodes] collector base emitter
        if {$emitter eq $ground && [dict exists $sides $collector]} {
            dict lappend sides $collector [dict get $device path]
        }
    }

    set result {}
    dict for {net paths} $sides {
        if {[llength $paths] == 0} {
            error "devices::pair: no npn13G2 in $cell with its collector on\
                $net and its emitter on $ground"
        }
        lappend result {*}$paths
    }
    return $result
}

# ==========================================================================
#  Checks
# ==========================================================================

proc devices::Voltage {net} {
    return [expr {$net eq "0" ? "0" : "v($net)"}]
}

proc devices::Difference {a b} {
    if {$a eq "0"} {
        return "abs(v($b))"
    }
    if {$b eq "0"} {
        return "abs(v($a))"
    }
    return "abs(v($a)-v($b))"
}

# Returns a dict with
#   lv:   one entry per distinct net pair, {expression {{path terminals} ...}}
#   hbt:  one entry per npn13G2, {expression path nets}, |Vce| where the
#         collector current exceeds threshold (A) and 0 elsewhere
#   save: every vector that the expressions read
# Pairs of one net are left out, since they read 0.
proc devices::checks {list threshold} {
    variable lv_pairs
    set lv [dict create]
    set hbt {}
    set save {}
    foreach device $list {
        set class [dict get $device class]
        set terminal [dict create]
        foreach name [dict get $device terminals] net [dict get $device nodes] {
            dict set terminal $name $net
        }
        switch -- $class {
            lv {
                foreach pair $lv_pairs {
                    lassign $pair one two
                    set a [dict get $terminal $one]
                    set b [dict get $terminal $two]
                    if {$a eq $b} {
                        continue
                    }
                    set key [lsort [list $a $b]]
                    dict lappend lv $key [list [dict get $device path] $one$two]
                }
            }
            hbt {
                set c [dict get $terminal c]
                set e [dict get $terminal e]
                set current "@q.[dict get $device path].qnpn13g2\[ic\]"
                lappend save $current
                if {$c eq $e} {
                    set vce 0
                } else {
                    set vce [Difference $c $e]
                }
                lappend hbt [list "$vce*(abs($current) gt $threshold)" \
                    [dict get $device path] [list $c $e]]
            }
        }
    }
    set pairs {}
    dict for {key users} $lv {
        lappend pairs [list [Difference {*}$key] $users]
    }
    foreach device $list {
        foreach net [dict get $device nodes] {
            if {$net ne "0"} {
                lappend save "v($net)"
            }
        }
    }
    return [dict create lv $pairs hbt $hbt save [lsort -unique $save]]
}

# ==========================================================================
#  Worst case
# ==========================================================================

# entries: a list of {value label}, value a finite number. Returns the
# entry of the largest value; the first of equal values wins.
proc devices::worst {entries} {
    if {[llength $entries] == 0} {
        error "devices::worst: no entries"
    }
    set best ""
    foreach entry $entries {
        if {[llength $entry] != 2} {
            error "devices::worst: entry \"$entry\" is not {value label}"
        }
        set value [lindex $entry 0]
        if {![string is double -strict $value] || $value != $value
                || abs($value) == Inf} {
            error "devices::worst: \"$value\" is not a finite number"
        }
        if {$best eq "" || $value > [lindex $best 0]} {
            set best $entry
        }
    }
    return $best
}
