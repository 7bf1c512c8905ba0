#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# conversion.tcl   first transistor-level conversions of the top
# ---------------------------------------------------------------------------
#
#   tclsh benches/conversion.tcl --kit KIT [--netlist FILE] [--runs "RUN ..."]
#       [--count N] [--out FOLDER] [--logs FOLDER]
#
# Converts eight fixed inputs on the netlist of the top at typical, one
# ngspice run each of main (the bench's steps, KLU), quarter (a quarter of
# both steps) and default (the default solver), at most two at a time.
# Prints each conversion's code against the model's, its busy share and
# VREF charge, and each run's CPU time, and compares the other runs with
# main. --count converts only the first N inputs, and --logs reads the
# runs' logs from an earlier --out instead of running. Exits 1 on a wrong code, a run that differs from main, or CPU
# over the limit. Run by make conversion, outside CI.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require shoal

proc usage {} {
    puts stderr "usage: conversion.tcl --kit KIT \[--netlist FILE\] \[--runs \"RUN ...\"\]\
        \[--count N\] \[--out FOLDER\] \[--logs FOLDER\]"
    exit 2
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

if {[llength $argv] % 2} {
    usage
}
set options [dict create runs main]
foreach {name value} $argv {
    set key [string range $name 2 end]
    if {![string match --* $name] || $key ni {kit netlist runs count out logs}} {
        usage
    }
    dict set options $key $value
}
if {![dict exists $options kit]} {
    usage
}
set kit [dict get $options kit]

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc report {kit options} {
    set home    $::shoal::home
    set netlist [file join $home build netlist $kit sar8.spice]
    if {[dict exists $options netlist]} {
        set netlist [file normalize [dict get $options netlist]]
    }
    set folder [file join $home build conversion $kit]
    if {[dict exists $options out]} {
        set folder [file normalize [dict get $options out]]
    }
    set runs [dict get $options runs]
    foreach run $runs {
        if {![dict exists $::shoal::conversion::runs $run]} {
            error "unknown run '$run', one of [join [dict keys $::shoal::conversion::runs] {, }]"
        }
    }

    set design [::shoal::conversion::design $kit]
    set inputs [::shoal::conversion::inputs $design]
    if {[dict exists $options count]} {
        set count [dict get $options count]
        if {![string is integer -strict $count] || $count < 1 || $count > [llength $inputs]} {
            error "--count takes 1 to [llength $inputs], not '$count'"
        }
        set inputs [lrange $inputs 0 [expr {$count - 1}]]
    }
    set count [llength $inputs]

    if {[dict exists $options logs]} {
        if {[dict exists $options count]} {
            error "--count is not for --logs, where each log holds its own conversions"
        }
        set logs [dict create]
        foreach run $runs {
            set path [file join [dict get $options logs] $run run.log]
            dict set logs $run [::shoal::spice::read_text $path]
        }
    } else {
        set jobs {}
        foreach run $runs {
            set settings [dict get $::shoal::conversion::runs $run]
            lappend jobs $run [::shoal::conversion::deck $kit $netlist $design $inputs \
                [dict get $settings scale] [dict get $settings solver]]
        }
        set logs [::shoal::spice::batch $kit $folder $jobs 2]
    }

    set results [dict create]
    foreach run $runs {
        set text [dict get $logs $run]
        set held [::shoal::conversion::held $text $run]
        if {$held > $count} {
            error "$run: the log holds $held conversions, the bench $count"
        }
        set figures [::shoal::conversion::read_log $text $held $run]
        dict set results $run [::shoal::conversion::analyse $kit [lrange $inputs 0 $held-1] $figures]
    }

    # Device counts and settings, once
    set devices [::shoal::conversion::count $kit $netlist]
    set steps   [::shoal::conversion::steps_of $kit]
    puts "conversion $kit tt, [::shoal::netlist::relative $netlist]"
    puts [format "  .tran print step %g ns and maximum step %g ns (main), trtol %g, periods of %g us,\
        the first a start-up" [expr {1e9 * [dict get $steps print]}] [expr {1e9 * [dict get $steps maximum]}] \
        [dict get $steps trtol] [expr {1e6 * [dict get $::shoal::conversion::timing period]}]]
    puts [format "  top-plate wiring %.1f fF a side, the unit step's routing estimate" \
        [expr {1e15 * [dict get $design route]}]]
    set parts {}
    foreach block {array switches input_switches comparator logic delays} {
        lappend parts "[string map {_ " "} $block] [dict get $devices $block transistor]"
    }
    puts "  transistors [dict get $devices total transistor] ([join $parts {, }], of the logic's\
        [dict get $devices delay_cells transistor] in kit delay cells), capacitors\
        [dict get $devices total capacitor], resistors [dict get $devices total resistor]"

    set misses {}
    dict for {run result} $results {
        set settings [dict get $::shoal::conversion::runs $run]
        puts ""
        puts "  run $run, steps times [dict get $settings scale], solver [dict get $settings solver]"
        puts [format "  %3s  %12s  %5s  %5s  %6s  %16s" no "input (VREF)" model code busy "VREF charge (pC)"]
        set number 0
        foreach conversion [dict get $result conversions] {
            incr number
            puts [format "  %3d  %12.5f  %5d  %5d  %6.3f  %16.4f" $number [dict get $conversion input] \
                [dict get $conversion model] [dict get $conversion code] [dict get $conversion busy] \
                [expr {1e12 * [dict get $conversion charge]}]]
        }
        puts [format "  CPU %.1f s, %d time points (%d accepted), %.1f s a conversion over %d periods\
            (limit %g s)" [dict get $result cpu] [dict get $result points] [dict get $result accepted] \
            [dict get $result each] [dict get $result periods] [dict get $result limit]]
        foreach miss [dict get $result misses] {
            lappend misses "$run: $miss"
        }
    }

    if {[dict exists $results main]} {
        set main [dict get $results main]
        dict for {run result} $results {
            if {$run eq "main"} {
                continue
            }
            set comparison [::shoal::conversion::compare $run $main $result]
            puts ""
            puts [format "  %s against main: VREF charge within %.3f %% (limit %g %%) over %d conversions,\
                CPU %.1f s a conversion against %.1f s" $run [expr {100 * [dict get $comparison worst]}] \
                [expr {100 * $::shoal::conversion::tolerance}] \
                [expr {min([llength [dict get $main conversions]], [llength [dict get $result conversions]])}] \
                [dict get $result each] [dict get $main each]]
            lappend misses {*}[dict get $comparison differences]
        }

        puts ""
        set number 0
        foreach conversion [dict get $main conversions] {
            incr number
            puts "code_$number = [dict get $conversion code]"
            puts [format "busy_%d = %.4f" $number [dict get $conversion busy]]
            puts [format "vref_charge_pc_%d = %.5f" $number [expr {1e12 * [dict get $conversion charge]}]]
        }
        puts [format "cpu_s = %.2f" [dict get $main cpu]]
        puts "timepoints = [dict get $main points]"
        puts "transistors = [dict get $devices total transistor]"
        puts [format "cpu_per_conversion_s = %.2f" [dict get $main each]]
    }

    foreach miss $misses {
        puts "MISS: $miss"
    }
    return [llength $misses]
}

if {[catch {report $kit $options} missed]} {
    puts stderr "conversion: $missed"
    exit 1
}
exit [expr {$missed ? 1 : 0}]
