#!/usr/bin/env tclsh
# ==========================================================================
#  all.tcl
#  Runs every test file and totals the results
# ==========================================================================

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]

set passed 0
set failed 0
set broken 0

if {[llength $files] == 0} {
    puts "file error: no test files in $here"
    incr broken
}

# Each file runs in a child interpreter of its own, so one file's globals
# cannot reach the next. Deferred reporting keeps tcltest from clearing
# the counts when the file calls cleanupTests. A test file that calls exit
# is reported as broken instead of ending the run.
foreach file $files {
    set child [interp create]
    interp hide $child exit
    $child eval [list set argv {}]
    $child eval [list set argc 0]
    $child eval [list set argv0 $file]
    set status [catch {
        $child eval {
            package require tcltest 2
            set ::tcltest::testSingleFile false
        }
        $child eval [list source -encoding utf-8 $file]
        array set counts [$child eval {array get ::tcltest::numTests}]
    } message]

    if {$status} {
        puts "file error: [file tail $file]: $message"
        incr broken
    } else {
        puts [format "%-24s Total %4d  Passed %4d  Skipped %4d  Failed %4d" \
            [file tail $file]: $counts(Total) $counts(Passed) \
            $counts(Skipped) $counts(Failed)]
        incr passed $counts(Passed)

        # a skipped test counts as failed, since it did not run
        incr failed [expr {$counts(Failed) + $counts(Skipped)}]
    }
    interp delete $child
}

incr failed $broken
puts "$passed passed, $failed failed"
flush stdout
exit [expr {$failed > 0}]
