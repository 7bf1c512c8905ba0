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
# Values printed by rusage
# ---------------------------------------------------------------------------

set time {Transient analysis time}

test rusage-1.1 {the first of two transient times is taken} -body {
    shoal::bench::rusage_value "x\nTransient analysis time = 0.25\nTransient analysis time = 0.5\n" $time
} -result 0.25

test rusage-1.2 {the first is taken in the other order too} -body {
    shoal::bench::rusage_value "Transient analysis time = 0.5\nTransient analysis time = 0.25\n" $time
} -result 0.5

test rusage-1.3 {time points and time are told apart} -body {
    set text "Transient timepoints = 814\nTransient analysis time = 0.13\n"
    list [shoal::bench::rusage_value $text $time] [shoal::bench::rusage_value $text {Transient timepoints}]
} -result {0.13 814}

test rusage-1.4 {a log with no time fails} -body {
    shoal::bench::rusage_value "Doing analysis at TEMP = 27\n" $time
} -returnCodes error -result {no 'Transient analysis time' in the log}

test rusage-1.5 {a garbled time fails} -body {
    shoal::bench::rusage_value "Transient analysis time = fast\n" $time
} -returnCodes error -match glob -result {unreadable line*}

test rusage-1.6 {a negative time fails} -body {
    shoal::bench::rusage_value "Transient analysis time = -0.1\n" $time
} -returnCodes error -match glob -result {unreadable line*}

# ---------------------------------------------------------------------------
# Script
# ---------------------------------------------------------------------------

test cpu_time-1.1 {prints both figures} -body {
    set log [write_log ok.log "Transient analysis time = 0.0784\nTransient timepoints = 814\n"]
    exec tclsh [file join $root benches cpu_time.tcl] $log
} -result "decision_cpu_s = 0.0784\ndecision_timepoints = 814"

test cpu_time-1.2 {a missing log exits non-zero} -body {
    exec tclsh [file join $root benches cpu_time.tcl] [file join $scratch absent.log]
} -returnCodes error -match glob -result {*absent.log*}

test cpu_time-1.3 {a log without the time exits non-zero} -body {
    set log [write_log empty.log "nothing here\n"]
    exec tclsh [file join $root benches cpu_time.tcl] $log
} -returnCodes error -match glob -result {*no 'Transient analysis time' in the log*}

test cpu_time-1.4 {a log without the time points exits non-zero} -body {
    set log [write_log nopoints.log "Transient analysis time = 0.1\n"]
    exec tclsh [file join $root benches cpu_time.tcl] $log
} -returnCodes error -match glob -result {*no 'Transient timepoints' in the log*}

cleanupTests
