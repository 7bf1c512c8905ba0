#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cpu_time.tcl   CPU seconds of a bench's first transient
# ---------------------------------------------------------------------------

# Run by signoff after a deck, in the project's root. Reads the deck's log
# and prints decision_cpu_s and decision_timepoints, or exits non-zero
# when the log lacks either.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require shoal

if {[llength $argv] == 1} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "usage: cpu_time.tcl LOG (or SIGNOFF_DIR set)"
    exit 2
}

if {[catch {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set seconds [shoal::bench::rusage_value $text {Transient analysis time}]
    set points  [shoal::bench::rusage_value $text {Transient timepoints}]
} message]} {
    puts stderr "cpu_time: $log: $message"
    exit 1
}

puts "decision_cpu_s = $seconds"
puts "decision_timepoints = $points"
