#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sweep.tcl   32-point transistor-level sweep of the converter
# ---------------------------------------------------------------------------
#
#   tclsh benches/sweep.tcl --kit KIT                     (under signoff)
#   tclsh benches/sweep.tcl --kit KIT --corner NAME [--netlist FILE]
#       [--out FOLDER] [--count N] [--scale S] [--high NS]
#       [--temp C] [--vdd V] [--res low|nom|high] [--cap low|nom|high]
#
# Measures the array's capacitances in AC on the netlist of sar8, then
# converts a start-up input and the 32 sweep inputs in one transient run,
# and prints busy_pct, dac_energy_ratio, energy_pj and the other figures
# as 'name = number'. Under signoff the header, netlist, folder and corner
# come from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
# SIGNOFF_CORNER. Outside it the bench writes its own header for the
# corner, and --count converts only the first N inputs, --scale
# multiplies both time steps and --high sets the CLK high time in ns.
# --temp, --vdd, --res and --cap cross the locked corner for runs at the
# crossings that the specification's ranges allow.
# Exits 1 on a failed run or check, after printing what figures it has.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require shoal

proc usage {message} {
    puts stderr "sweep: $message"
    puts stderr "usage: sweep.tcl --kit KIT \[--corner NAME\] \[--netlist FILE\] \[--out FOLDER\]\
        \[--count N\] \[--scale S\] \[--high NS\] \[--temp C\] \[--vdd V\] \[--res R\] \[--cap C\]"
    exit 2
}

if {[catch {::shoal::sweep::settings $argv [array get env]} settings]} {
    usage $settings
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc sweep {settings} {
    dict with settings {}
    set ::shoal::sweep::high_time $high
    set description [::shoal::kit::load $kit]
    set design  [::shoal::conversion::design $kit]
    set library [::shoal::conversion::library $kit]
    set route   [dict get $design route]
    set inputs  [::shoal::sweep::inputs $count]

    # Own runs take the kit's start-up file beside the decks, as
    # shoal::spice::batch does. Under signoff SPICE_USERINIT_DIR names
    # signoff's, and a .spiceinit in the folder would take its place.
    file mkdir $folder
    if {$mode eq "own"} {
        ::shoal::spice::write $header "[::shoal::spice::header $kit $point]\n"
        if {[dict exists $description spiceinit]} {
            file copy -force [dict get $description spiceinit] [file join $folder .spiceinit]
        }
        set ::env(OMP_NUM_THREADS) 1
        set ::env(PDK_ROOT)        [::shoal::kit::pdk_root]
        set ::env(PDK)             [dict get $description pdk]
    }

    # Array
    set capacitances [::shoal::array::measure $folder $header $netlist -library $library -route $route]
    set array [::shoal::array::model $capacitances [dict get $design k]]

    # Conversions
    set deck [::shoal::sweep::deck $kit $corner $header $netlist $vdd $route $inputs $scale]
    set run  [::shoal::spice::run_deck $folder sweep $deck]
    set source [::shoal::netlist::relative [file join $folder sweep.log]]
    if {[catch {::shoal::sweep::read_log [dict get $run log] $count $source} log]} {
        if {[dict get $run status] != 0} {
            error "ngspice exited with status [dict get $run status]: $log"
        }
        error $log
    }
    if {[dict get $run status] != 0} {
        error "ngspice exited with status [dict get $run status] (see $source)"
    }
    set result [::shoal::sweep::analyse $log $inputs $vdd $array $corner]

    puts "sweep $kit $corner, [::shoal::netlist::relative $netlist], $count conversions,\
        steps times $scale"
    foreach line [::shoal::sweep::table $result] {
        puts $line
    }
    puts ""
    foreach line [::shoal::sweep::figures $result] {
        puts $line
    }
    foreach failure [dict get $result failures] {
        puts stderr "sweep: $failure"
    }
    return [llength [dict get $result failures]]
}

if {[catch {sweep $settings} failed]} {
    puts stderr "sweep: $failed"
    exit 1
}
exit [expr {$failed ? 1 : 0}]
