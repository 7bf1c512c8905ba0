# ---------------------------------------------------------------------------
# sizer_report.test   the sizer report against its results
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::sizer_report_test {
    variable scratch [file join $::root build tests sizer_report]
    file delete -force $scratch
    file mkdir $scratch
}

# Exit status and output of the report generator on a results folder
proc ::sizer_report_test::generate {out} {
    set status [catch {exec [info nameofexecutable] [file join $::root doc sizer.tcl] --out $out 2>@1} output]
    return [list $status $output]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

test sizer_report-1.1 {a fresh report from the committed results equals doc/sizer.md} -body {
    set out [file join $::sizer_report_test::scratch fresh]
    lassign [::sizer_report_test::generate $out] status output
    list $status [expr {[shoal::spice::read_text [file join $out sizer.md]]
        eq [shoal::spice::read_text [file join $::root doc sizer.md]]}]
} -result {0 1}

test sizer_report-1.2 {the report names the command and commit of both kits} -body {
    set text [shoal::spice::read_text [file join $::root doc sizer.md]]
    list [regexp {`make size KIT=sky130` at commit [0-9a-f]{7}[,.)]} $text] \
        [regexp {`make size KIT=sg13g2` at commit [0-9a-f]{7}[,.)]} $text] \
        [string match "*with uncommitted changes*" $text]
} -result {1 1 0}

test sizer_report-1.3 {the committed results give the committed parameter files} -body {
    set differ {}
    foreach kit {sky130 sg13g2} {
        set record [shoal::sizer::read_results [file join $::root doc sizer $kit.results]]
        set path [shoal::sizer::write_params $kit [dict get $record results] \
            [file join $::sizer_report_test::scratch $kit.param]]
        if {[shoal::spice::read_text $path] ne [shoal::spice::read_text [file join $::root params $kit.param]]} {
            lappend differ $kit
        }
    }
    set differ
} -result {}

test sizer_report-1.4 {a missing results file fails the report} -body {
    set copy [file join $::sizer_report_test::scratch copy]
    file mkdir [file join $copy doc sizer]
    foreach path {shoal kits signoff bin} {
        file copy -force [file join $::root $path] [file join $copy $path]
    }
    file copy -force [file join $::root doc sizer.tcl] [file join $copy doc sizer.tcl]
    file copy -force [file join $::root doc sizer sky130.results] [file join $copy doc sizer sky130.results]
    set status [catch {exec [info nameofexecutable] [file join $copy doc sizer.tcl] \
        --out [file join $copy out] 2>@1} output]
    list $status [string match "*sg13g2.results' is missing*" $output]
} -result {1 1}

cleanupTests
