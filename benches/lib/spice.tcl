# ==========================================================================
#  spice.tcl
#  ngspice runs for the command benches
# ==========================================================================

package require Tcl 8.6

namespace eval spice {
    variable root [pwd]
}

# ==========================================================================
#  Environment
# ==========================================================================

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "spice::env: $name is not set, so this bench must run under signoff"
    }
    return $::env($name)
}

proc spice::corner {} {
    return [env SIGNOFF_CORNER]
}

# Leaves other than the bench's own cell are read from the schematic
# netlists, and levels above them from spice/.
proc spice::includes {leaves levels} {
    variable root
    set lines {}
    foreach leaf $leaves {
        set path [file join $root build netlist $leaf.spice]
        if {![file isfile $path]} {
            error "spice::includes: no netlist $path (run make all)"
        }
        lappend lines ".include $path"
    }
    foreach level $levels {
        set path [file join $root spice $level.sp]
        if {![file isfile $path]} {
            error "spice::includes: no level $path"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}

# The LO port's loads: the mixer's 25 fF a side, the divider's input stage
# with its first CML stage, and the peak detector with its pins, on VDDT
# (vddt_level, through 0.1 ohm) and VDDD
proc spice::lo_port {{vddt_level {{vddt}}}} {
    return "Cmx1  lop 0 25f
Cmx2  lon 0 25f
Vddt  vddt_source 0 $vddt_level
Rddt  vddt_source vddt 0.1
Vddd  vddd 0 {vdd}
Xdin  lop lon ibdiv ck0p ck0n vbn vddt 0 div_input
Xdc1  ck0p ck0n ck1p ck1n vbn vddt 0 cml_div2
Xpd   lop lon ibpd ent amp ampref ampok vddt vddd 0 peak_detector
Camp  amp    0 10p
Ramp  amp    0 1meg
Cref  ampref 0 10p
Rref  ampref 0 1meg
Cok   ampok  0 20f"
}

# ==========================================================================
#  Runs
# ==========================================================================

# Writes NAME.sp in the run folder with the corner's header and netlist,
# runs it, and returns every "name = number" that it printed. An ngspice
# error, a failed measure or a missing figure ends the bench. With netlist
# 0 the deck leaves out signoff's netlist, for a deck that brings its own
# copy of a cell.
proc spice::run {name body expect {netlist 1}} {
    set dir [env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set log  [file join $dir $name.log]

    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $init [file join $dir .spiceinit]

    set channel [open $deck w]
    puts $channel "$name"
    puts $channel ".include [env SIGNOFF_HEADER]"
    if {$netlist} {
        puts $channel ".include [env SIGNOFF_NETLIST]"
    }
    puts $channel ".option num_threads=1"
    puts $channel $body
    puts $channel ".end"
    close $channel

    set ::env(PDK) ihp-sg13g2
    set status [catch {
        exec -ignorestderr sh -c "cd '$dir' && ngspice -b -o '$name.log' '$name.sp'" 2>@1
    } message]
    if {$status} {
        error "spice::run: $name: ngspice failed ($message), see $log"
    }
    return [parse $name $log $expect]
}

proc spice::parse {name log expect} {
    if {![file isfile $log]} {
        error "spice::parse: $name wrote no log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] ||
            [regexp -nocase {timestep too small|singular matrix} $line]} {
            error "spice::parse: $name: $line"
        }
    }

    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> key value]
                && [string is double -strict $value]} {
            dict set found [string tolower $key] $value
        }
    }
    foreach key $expect {
        if {![dict exists $found $key]} {
            error "spice::parse: $name: no value of $key in $log"
        }
    }
    return $found
}

# ==========================================================================
#  Figures
# ==========================================================================

proc spice::figure {name value {format %.4g}} {
    if {![string is double -strict $value] || $value != $value} {
        error "spice::figure: $name is not a number ($value)"
    }
    puts "$name = [format $format $value]"
}
