# ---------------------------------------------------------------------------
# offset.test   the offset bench on the SKY130 schematic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

set scratch [file join $root build tests offset]
file mkdir $scratch

# The bench as signoff feeds it: models, supply and cell ahead of the deck,
# with the deck's title line dropped. Shift adds a fixed offset to INN.
proc run_bench {name shift} {
    global root scratch
    set netlist [shoal::netlist::write sky130 sar8_comparator [file join $scratch netlist]]
    set models  [string map {{{process}} tt} [dict get [shoal::kit::load sky130] models]]

    set channel [open [file join $root benches offset.sp] r]
    set deck [lrange [split [read $channel] \n] 1 end]
    close $channel
    set deck [string map [list "{vcm - vdiff/2}" "{vcm - vdiff/2 + $shift}"] [join $deck \n]]

    set path [file join $scratch $name.sp]
    set channel [open $path w]
    puts $channel "* offset bench, $name\n$models\n.param vdd = 1.8\n.include $netlist\n$deck"
    close $channel

    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec ngspice -b $path 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(offset_lsb|trip_mv) = (\S+)$} $line -> key value]} {
            lappend figures $key $value
        }
        if {[string match {offset bench:*} $line]} {
            lappend figures message $line
        }
    }
    return [list $status $figures]
}

test offset-1.1 {the schematic without mismatch trips within 0.01 LSB of zero} -body {
    lassign [run_bench nominal 0] status figures
    list $status [expr {[dict get $figures offset_lsb] < 0.01}]
} -result {0 1}

test offset-1.2 {an offset of 3 LSB is found to 0.01 LSB} -body {
    lassign [run_bench shifted 0.0421875] status figures
    list $status [expr {abs([dict get $figures offset_lsb] - 3.0) < 0.01}] [expr {[dict get $figures trip_mv] > 0}]
} -result {0 1 1}

test offset-1.3 {an offset just past the 8 LSB window voids the run} -body {
    lassign [run_bench outside 0.1130] status figures
    list $status [dict exists $figures offset_lsb] [dict get $figures message]
} -result {1 0 {offset bench: the window of 16 LSB does not bracket the trip point}}

cleanupTests
