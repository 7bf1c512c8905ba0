# ---------------------------------------------------------------------------
# all.tcl   runs every tcltest file of the project
# ---------------------------------------------------------------------------

package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path $root

::tcltest::configure -testdir [file join $root tests] -singleproc 1 {*}$argv

# Each file's cleanup hands its counts to the hook before clearing them. A
# file that stops with an error counts as one failure.
array set counts {Passed 0 Failed 0 Skipped 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    foreach kind {Passed Failed Skipped} {
        incr ::counts($kind) $numTests($kind)
    }
}

set broken {}
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "test file error in [file tail $file]: $message"
        lappend broken [file tail $file]
    }
}

set failed [expr {$counts(Failed) + [llength $broken]}]
puts "$counts(Passed) passed, $failed failed, $counts(Skipped) skipped"
exit [expr {$failed > 0 || $counts(Passed) == 0}]
