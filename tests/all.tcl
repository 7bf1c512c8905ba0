# ---------------------------------------------------------------------------
# all.tcl   runs every tcltest file of the project
# ---------------------------------------------------------------------------

package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path $root

::tcltest::configure -testdir [file join $root tests] -singleproc 1 {*}$argv

# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------

# A test named by a shoal:miss row of signoff/pending is run as usual. If it
# fails it counts as missed, not failed. If it passes it fails the run,
# since its row must then be dropped.
set misses {}
set channel [open [file join $root signoff pending] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^shoal:miss:(\S+)} $line -> name]} {
        lappend misses $name
    }
}
close $channel
set missed {}

rename ::tcltest::test ::tcltest::ListedTest
proc ::tcltest::test {name args} {
    variable numTests
    set failed $numTests(Failed)
    set passed $numTests(Passed)
    uplevel 1 [list ::tcltest::ListedTest $name {*}$args]
    if {$name ni $::misses} {
        return
    }
    if {$numTests(Failed) > $failed} {
        incr numTests(Failed) -1
        lappend ::missed $name
        puts "==== $name missed, as listed in signoff/pending"
    } elseif {$numTests(Passed) > $passed} {
        incr numTests(Passed) -1
        incr numTests(Failed)
        puts "==== $name passes but is listed as a miss: drop its row from signoff/pending"
    }
}

# ---------------------------------------------------------------------------
# Test files
# ---------------------------------------------------------------------------

# Each file's cleanup hands its counts to the hook before clearing them. A
# file that stops with an error counts as one failure.
array set counts {Passed 0 Failed 0 Skipped 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    foreach kind {Passed Failed Skipped} {
        incr ::counts($kind) $numTests($kind)
    }
}

# -file and -notfile of tcltest choose the files
proc chosen {name} {
    set match 0
    foreach pattern [::tcltest::matchFiles] {
        if {[string match $pattern $name]} {
            set match 1
        }
    }
    foreach pattern [::tcltest::skipFiles] {
        if {[string match $pattern $name]} {
            set match 0
        }
    }
    return $match
}

set broken {}
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    if {![chosen [file tail $file]]} {
        continue
    }
    puts [file tail $file]
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "test file error in [file tail $file]: $message"
        lappend broken [file tail $file]
    }
}

set failed [expr {$counts(Failed) + [llength $broken]}]
if {[llength $missed]} {
    puts "listed misses: [join $missed {, }]"
}
puts "$counts(Passed) passed, $failed failed, $counts(Skipped) skipped"
exit [expr {$failed > 0 || $counts(Passed) == 0}]
