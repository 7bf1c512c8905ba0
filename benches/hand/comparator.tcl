#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# comparator.tcl   inputs of the comparator hand calculation
# ---------------------------------------------------------------------------

# Runs two small ngspice decks at every locked corner of a kit on the
# schematic netlist, and prints the input pair's bias at the start of the
# evaluate phase, the integration time, the decision times and the noise
# estimate of the comparator datasheet, section 3.

lappend auto_path [file dirname [file dirname [file dirname [file normalize [info script]]]]]
package require shoal

if {[llength $argv] != 1} {
    puts stderr "usage: comparator.tcl KIT"
    exit 2
}
set kit_name [lindex $argv 0]
set root     $::shoal::home
set kit      [shoal::kit::load $kit_name]
set netlist  [file join $root build netlist $kit_name sar8_comparator.spice]
set limits   [file join $root signoff sar8_$kit_name.limits.toml]
set work     [file join $root build hand $kit_name]

set boltzmann 1.380649e-23
set gamma     1.0

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Tail and input pair of the schematic, with drains held at the supply as
# they are when the evaluate phase starts
proc pair_lines {netlist} {
    set lines {}
    foreach line [split [read_text $netlist] \n] {
        if {[regexp {^XM(T|1|2)\s} $line]} {
            lappend lines [string map {" xn " " drain " " xp " " drain " " INP " " gate " " INN " " gate " " CLK " " VDD " " VSS " " 0 "} $line]
        }
    }
    if {[llength $lines] != 3} {
        error "$netlist: expected the tail and pair devices XMT XM1 XM2"
    }
    return [join $lines \n]
}

proc bias_deck {models corner pair} {
    set vdd [dict get $corner vdd]
    return "* input pair bias at the start of evaluation
$models
.temp [dict get $corner temp]
VDD   VDD   0 $vdd
VD    drain 0 $vdd
VG    gate  0 [expr {$vdd / 2.0}]
$pair
.control
set num_threads=1
op
let id_low = -i(VD) / 2
set id_low = \"\$&id_low\"
alter VG dc = [expr {$vdd / 2.0 + 0.001}]
op
let id_high = -i(VD) / 2
let pair_id = (\$id_low + id_high) / 2
let pair_gm = (id_high - \$id_low) / 0.001
print pair_id pair_gm
.endc
.end
"
}

proc timing_deck {models corner netlist lsb} {
    set vdd  [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set deck "* integration and decision times
$models
.include $netlist
.temp [dict get $corner temp]
.param vdiff = 0
VDD   VDD  0 $vdd
VSS   VSS  0 0
VINP  INP  0 {$half + vdiff / 2}
VINN  INN  0 {$half - vdiff / 2}
VCLK  CLK  0 pulse(0 $vdd 2n 50p 50p 5n 10n)
XDUT  CLK INP INN OUTP OUTN VALID VDD VSS sar8_comparator
COUTP OUTP 0 5f
COUTN OUTN 0 5f
CVAL  VALID 0 5f
.control
set num_threads=1
"
    foreach {name fraction} {half 0.5 tenth 0.1 hundredth 0.01} {
        set vdiff [expr {$fraction * $lsb}]
        append deck "alterparam vdiff = $vdiff
reset
tran 2p 6n
meas tran clock_edge when v(CLK) = $half rise = 1
meas tran valid_edge when v(VALID) = $half rise = 1
let latch_common = (v(XDUT.latn) + v(XDUT.latp)) / 2
meas tran latch_start when latch_common = [expr {$vdd - 0.05}] fall = 1
let decision_$name = valid_edge - clock_edge
print decision_$name
let outp_$name = v(OUTP)\[length(v(OUTP)) - 1\]
print outp_$name
"
        if {$name eq "half"} {
            append deck "let integration = latch_start - clock_edge
print integration
"
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Figures printed as 'name = number' by ngspice
proc run_deck {folder name deck spiceinit} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    write_text $path $deck
    if {$spiceinit ne ""} {
        file copy -force $spiceinit [file join $folder .spiceinit]
    }
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd [list $folder] && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice failed on $path, see $log"
    }
    set figures [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp {^([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc need {figures key deck} {
    if {![dict exists $figures $key]} {
        error "$deck printed no $key"
    }
    return [dict get $figures $key]
}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

if {![file exists $netlist]} {
    puts stderr "comparator.tcl: $netlist is missing, run make netlist KIT=$kit_name"
    exit 1
}
set spiceinit [expr {[dict exists $kit spiceinit] ? [dict get $kit spiceinit] : ""}]

# The SG13G2 .spiceinit finds its compiled models through PDK
set env(PDK)  [dict get $kit pdk]

# One thread a ngspice run
set env(OMP_NUM_THREADS) 1
set pair      [pair_lines $netlist]

puts "| Corner | Process | VDD (V) | T (C) | ID (uA) | gm (uS) | gm/ID (1/V) | t_int (ps) | noise (mV) | noise (LSB) | t_dec 0.5 LSB (ps) | t_dec 0.01 LSB (ps) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner [shoal::corners::read $limits] {
    set name    [dict get $corner name]
    set vdd     [dict get $corner vdd]
    set lsb     [expr {2.0 * $vdd / 256}]
    set models  [string map [list {{process}} [dict get $corner process]] [dict get $kit models]]
    set folder  [file join $work $name]

    set bias    [run_deck $folder bias [bias_deck $models $corner $pair] $spiceinit]
    set timing  [run_deck $folder timing [timing_deck $models $corner $netlist $lsb] $spiceinit]

    set id      [need $bias pair_id bias]
    set gm      [need $bias pair_gm bias]
    set t_int   [need $timing integration timing]
    foreach fraction {half tenth hundredth} {
        if {[need $timing outp_$fraction timing] < $vdd / 2.0} {
            error "$name: OUTP is low for a positive input of $fraction LSB"
        }
    }

    # The pair integrates until the latch NMOS turn on, which is taken as the
    # moment the latch nodes have fallen 50 mV from the supply.
    set kelvin  [expr {[dict get $corner temp] + 273.15}]
    set noise   [expr {sqrt(4 * $boltzmann * $kelvin * $gamma / ($gm * $t_int))}]

    puts [format "| %s | %s | %.2f | %s | %.1f | %.0f | %.1f | %.0f | %.2f | %.3f | %.0f | %.0f |" \
        $name [dict get $corner process] $vdd [dict get $corner temp] \
        [expr {$id * 1e6}] [expr {$gm * 1e6}] [expr {$gm / $id}] [expr {$t_int * 1e12}] \
        [expr {$noise * 1e3}] [expr {$noise / $lsb}] \
        [expr {[need $timing decision_half timing] * 1e12}] \
        [expr {[need $timing decision_hundredth timing] * 1e12}]]
}
