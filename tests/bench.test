# ---------------------------------------------------------------------------
# bench.test   bench log readers and the CPU time script
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

set scratch [file join $root build tests bench]
file mkdir $scratch

proc write_log {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# Transient time
# ---------------------------------------------------------------------------

test transient-1.1 {the first of two transient times is taken} -body {
    shoal::bench::transient_seconds "x\nTransient analysis time = 0.25\nTransient analysis time = 0.5\n"
} -result 0.25

test transient-1.2 {the first is taken in the other order too} -body {
    shoal::bench::transient_seconds "Transient analysis time = 0.5\nTransient analysis time = 0.25\n"
} -result 0.5

test transient-1.3 {a log with no time fails} -body {
    shoal::bench::transient_seconds "Doing analysis at TEMP = 27\n"
} -returnCodes error -result {no transient time in the log}

test transient-1.4 {a garbled time fails} -body {
    shoal::bench::transient_seconds "Transient analysis time = fast\n"
} -returnCodes error -match glob -result {unreadable transient time line*}

test transient-1.5 {a negative time fails} -body {
    shoal::bench::transient_seconds "Transient analysis time = -0.1\n"
} -returnCodes error -match glob -result {unreadable transient time line*}

# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------

test cpu_time-1.1 {prints the figure} -body {
    set log [write_log ok.log "Transient analysis time = 0.0784\n"]
    exec tclsh [file join $root benches cpu_time.tcl] $log
} -result {decision_cpu_s = 0.0784}

test cpu_time-1.2 {a missing log exits non-zero} -body {
    exec tclsh [file join $root benches cpu_time.tcl] [file join $scratch absent.log]
} -returnCodes error -match glob -result {*absent.log*}

test cpu_time-1.3 {a log without the line exits non-zero} -body {
    set log [write_log empty.log "nothing here\n"]
    exec tclsh [file join $root benches cpu_time.tcl] $log
} -returnCodes error -match glob -result {*no transient time in the log*}

cleanupTests
