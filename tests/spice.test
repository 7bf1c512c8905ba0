# ---------------------------------------------------------------------------
# spice.test   model headers, runs and figures of the sizer benches
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

set scratch [file join $root build tests spice]
file mkdir $scratch

namespace eval ::spice_test {}

# Model lines of a signoff header fixture, with its kit root made ours
proc ::spice_test::signoff_lines {name} {
    set text [shoal::spice::read_text [file join $::root tests fixtures $name]]
    set text [string map [list /opt/pdk [shoal::kit::pdk_root]] $text]
    return [lsearch -all -inline -regexp [split $text \n] {^\.(lib|include|temp|param MC|param corner|param process|param mismatch)}]
}

proc ::spice_test::our_lines {kit corner mismatch seed} {
    set header [shoal::spice::header $kit [shoal::spice::corner $kit $corner] $mismatch $seed]
    return [lsearch -all -inline -regexp [split $header \n] {^\.(lib|include|temp|param MC|param corner|param process|param mismatch)}]
}

# ---------------------------------------------------------------------------
# Headers
# ---------------------------------------------------------------------------

test spice-1.1 {SKY130 header equals signoff's at ss_cold_low} -body {
    expr {[::spice_test::our_lines sky130 ss_cold_low 0 1]
        eq [::spice_test::signoff_lines signoff_header_sky130_ss_cold_low.sp]}
} -result 1

test spice-1.2 {SG13G2 header equals signoff's at ss_cold_low} -body {
    expr {[::spice_test::our_lines sg13g2 ss_cold_low 0 1]
        eq [::spice_test::signoff_lines signoff_header_sg13g2_ss_cold_low.sp]}
} -result 1

test spice-1.3 {SKY130 mismatch header equals signoff's at tt} -body {
    expr {[::spice_test::our_lines sky130 tt 1 7]
        eq [::spice_test::signoff_lines signoff_header_sky130_tt_sample_7.sp]}
} -result 1

test spice-1.4 {SG13G2 mismatch header equals signoff's at tt} -body {
    expr {[::spice_test::our_lines sg13g2 tt 1 7]
        eq [::spice_test::signoff_lines signoff_header_sg13g2_tt_sample_7.sp]}
} -result 1

test spice-1.5 {header carries seed, solver, supply and temperature} -body {
    set header [shoal::spice::header sky130 [shoal::spice::corner sky130 ff_cold_high] 1 12]
    lsearch -all -inline -regexp [split $header \n] {^\.(option|temp|param vdd)}
} -result {{.option seed=12} {.options klu} {.temp -40} {.param vdd=1.98}}

test spice-1.6 {an unknown kit fails} -body {
    shoal::spice::corners nokit
} -returnCodes error -match glob -result {unknown kit 'nokit': known kits are *}

test spice-1.7 {an unknown corner fails} -body {
    shoal::spice::corner sky130 ss_hot_high
} -returnCodes error -result {kit 'sky130' has no corner 'ss_hot_high'}

test spice-1.8 {a corner without a temperature fails} -body {
    shoal::spice::header sky130 {name tt process tt vdd 1.8}
} -returnCodes error -result {corner has no 'temp'}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

test spice-2.1 {figures are read, the last printed wins} -body {
    shoal::spice::figures "x = 1\nc_unit_1 = 2.5e-15\nx = 3\nnoise = 7" {x c_unit_1}
} -result {x 3 c_unit_1 2.5e-15}

test spice-2.2 {a missing figure fails} -body {
    shoal::spice::figures "x = 1" {x y} bench
} -returnCodes error -result {bench: no 'y' in the log}

test spice-2.3 {a garbled figure fails} -body {
    shoal::spice::figures "x = 1.2.3" {x} bench
} -returnCodes error -result {bench: value of 'x' is not a number: 1.2.3}

test spice-2.4 {nan fails} -body {
    shoal::spice::figures "x = nan" {x} bench
} -returnCodes error -result {bench: value of 'x' is not a number: nan}

test spice-2.5 {an empty log fails} -body {
    shoal::spice::figures "" {x} bench
} -returnCodes error -result {bench: no 'x' in the log}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

test spice-3.1 {two decks run in parallel and print their figures} -body {
    set logs [shoal::spice::batch sky130 [file join $scratch pass] [list \
        one "* one\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = i(V1)\nprint x\n.endc\n.end\n" \
        two "* two\nV1 a 0 2\nR1 a 0 1k\n.control\nop\nlet x = i(V1)\nprint x\n.endc\n.end\n"] 2]
    list [expr {[dict get [shoal::spice::figures [dict get $logs one] x] x] * 1e3}] \
         [expr {[dict get [shoal::spice::figures [dict get $logs two] x] x] * 1e3}]
} -result {-1.0 -2.0}

test spice-3.2 {a deck that ngspice cannot read fails naming the run} -body {
    shoal::spice::batch sky130 [file join $scratch fail] [list \
        good "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n" \
        bad  "* bad\nV1 a 0 1\nR1 a 0 1k\nX1 a 0 missing_subcircuit\n.control\nop\n.endc\n.end\n"]
} -returnCodes error -match glob -result {ngspice failed on bad (see *bad/run.log)}

test spice-3.3 {a failed measure fails the run} -body {
    shoal::spice::batch sky130 [file join $scratch measure] [list \
        flat "* flat\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\nmeas tran t when v(a)=2\n.endc\n.end\n"]
} -returnCodes error -match glob -result {ngspice failed on flat (see *)}

test spice-3.4 {no ngspice on the PATH fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    array unset ::auto_execs
} -body {
    shoal::spice::batch sky130 [file join $scratch none] [list one "* one\n.end\n"]
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {ngspice is not on the PATH}

cleanupTests
