# ---------------------------------------------------------------------------
# logic_netlist.test   subcircuit of the SAR logic from the flow
# ---------------------------------------------------------------------------
#
# The small netlists, RTL header and DEFs under tests/cases/logic/ whose
# names begin with netlist_ are written by hand in the forms that the flow
# and Yosys write. The last tests compare the subcircuit of each kit with
# the routed DEF of the same flow run under build/. Where that run is
# missing they are skipped, but in CI (CI=true) they fail.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::logic_netlist_test {
    variable cases   [file join $::root tests cases logic]
    variable scratch [file join $::root build tests logic_netlist]
    file mkdir $scratch

    # The kit's library reads about 1,000 cells, so it is read once
    variable library [shoal::logic::library sky130]

    # Flow output of each kit
    variable flows {
        sky130 {platform sky130hd}
        sg13g2 {platform ihp-sg13g2}
    }
}

proc ::logic_netlist_test::input {name} {
    variable cases
    return [file join $cases netlist_$name]
}

# Convert one case netlist against the small RTL, into its own folder
proc ::logic_netlist_test::convert {name args} {
    variable scratch
    set folder [file join $scratch [file rootname $name]]
    file delete -force $folder
    return [shoal::logic::convert sky130 [input $name] $folder -rtl [input small_rtl.v] {*}$args]
}

proc ::logic_netlist_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::logic_netlist_test::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Parameter file with the given lines, in the scratch folder
proc ::logic_netlist_test::params {name lines} {
    variable scratch
    set path [file join $scratch $name.param]
    set channel [open $path w]
    puts $channel "* $name.param   written by tests/logic_netlist.test"
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Routed DEF, final netlist and subcircuit of one kit's flow run
proc ::logic_netlist_test::flow {kit} {
    variable flows
    set work [file join $::root build flow $kit]
    set results [file join $work results [dict get $flows $kit platform] sar8_logic base]
    return [dict create \
        def     [file join $results 6_final.def] \
        netlist [file join $work sar8_logic.v] \
        spice   [file join $::root build netlist $kit sar8_logic.spice]]
}

proc ::logic_netlist_test::flow_missing {kit} {
    set missing {}
    dict for {name path} [flow $kit] {
        if {![file exists $path]} {
            lappend missing [shoal::netlist::relative $path]
        }
    }
    return $missing
}

# A run without the flow's output skips the comparison; CI fails it
foreach kit {sky130 sg13g2} {
    set missing [::logic_netlist_test::flow_missing $kit]
    testConstraint flow_$kit [expr {[llength $missing] == 0 || [info exists ::env(CI)]}]
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

test logic_netlist-1.1 {the parameters come from the file, in the RTL's names} -body {
    set file [logic_netlist_test::params full {
        {.param cdac_k               = 3}
        {.param dly_first_cells      = 2}
        {.param dly_loop_cells       = 1}
        {.param logic_timeout_length = 2}
    }]
    shoal::logic::parameters sky130 $file
} -result {K 3 TIMEOUT_LENGTH 2}

test logic_netlist-1.2 {a missing length fails, naming the parameter} -body {
    set file [logic_netlist_test::params short {{.param cdac_k = 4}}]
    logic_netlist_test::failure {shoal::logic::parameters sky130 $file}
} -match glob -result "parameter 'logic_timeout_length' is missing from *short.param"

test logic_netlist-1.3 {a length given on the command line stands in for a missing one} -body {
    set file [logic_netlist_test::params short {{.param cdac_k = 4}}]
    shoal::logic::parameters sky130 $file {TIMEOUT_LENGTH 3}
} -result {K 4 TIMEOUT_LENGTH 3}

test logic_netlist-1.4 {k holds from 1 to 4, and fails just past either end} -body {
    set file [logic_netlist_test::params short {{.param cdac_k = 4}}]
    set lengths {TIMEOUT_LENGTH 1}
    set rows {}
    foreach k {0 1 4 5} {
        if {[catch {shoal::logic::parameters sky130 $file [dict merge $lengths [list K $k]]} result]} {
            lappend rows $k fails
        } else {
            lappend rows $k [dict get $result K]
        }
    }
    set rows
} -result {0 fails 1 1 4 4 5 fails}

test logic_netlist-1.5 {a length of 0, or one that is no whole number, fails} -body {
    set file [logic_netlist_test::params short {{.param cdac_k = 4}}]
    list \
        [logic_netlist_test::failure {
            shoal::logic::parameters sky130 $file {TIMEOUT_LENGTH 0}}] \
        [logic_netlist_test::failure {
            shoal::logic::parameters sky130 $file {TIMEOUT_LENGTH 2.5}}]
} -result {{parameter 'logic_timeout_length' (TIMEOUT_LENGTH) must lie from 1 to 1000, not 0} {parameter 'logic_timeout_length' (TIMEOUT_LENGTH) must be a whole number, not '2.5'}}

test logic_netlist-1.6 {the flow's parameters file is rewritten only when it changes} -body {
    set path [file join $logic_netlist_test::scratch parameters.mk]
    file delete $path
    set values {K 4 TIMEOUT_LENGTH 3}
    set first  [shoal::logic::write_parameters sky130 $values $path params/sky130.param]
    set again  [shoal::logic::write_parameters sky130 $values $path params/sky130.param]
    set change [shoal::logic::write_parameters sky130 [dict replace $values K 3] $path params/sky130.param]
    list $first $again $change [lindex [split [logic_netlist_test::slurp $path] \n] 1]
} -result {1 0 1 {export VERILOG_TOP_PARAMS = K 3 TIMEOUT_LENGTH 3}}

test logic_netlist-1.7 {an unknown kit fails} -body {
    logic_netlist_test::failure {shoal::logic::parameters nokit}
} -match glob -result "unknown kit 'nokit'*"

# ---------------------------------------------------------------------------
# Kit library and RTL
# ---------------------------------------------------------------------------

test logic_netlist-2.1 {cells of the kit with their pins, devices and transistors} -body {
    set rows {}
    foreach cell {inv_1 dfrtp_1 conb_1 fill_1 tapvpwrvgnd_1} {
        set entry [dict get $logic_netlist_test::library sky130_fd_sc_hd__$cell]
        lappend rows $cell [llength [dict get $entry pins]] [dict get $entry devices] \
            [dict get $entry transistors]
    }
    set rows
} -result {inv_1 6 2 2 dfrtp_1 8 28 28 conb_1 6 2 0 fill_1 4 0 0 tapvpwrvgnd_1 2 0 0}

test logic_netlist-2.2 {SG13G2 cells count their transistors too} -body {
    set cells [shoal::logic::library sg13g2]
    lmap cell [list sg13g2_inv_1 [shoal::delays::cell sg13g2 sar8_delay_cell] sg13g2_tiehi sg13g2_fill_1] {
        dict get $cells $cell transistors
    }
} -result {2 8 4 0}

test logic_netlist-2.3 {the SKY130 delay cell of the wrapper has 8 transistors} -body {
    set cell [shoal::delays::cell sky130 sar8_delay_cell]
    list $cell [dict get $logic_netlist_test::library $cell transistors]
} -result {sky130_fd_sc_hd__clkdlybuf4s50_1 8}

test logic_netlist-2.4 {the ports of the RTL, a bus most significant bit first} -body {
    set ports [shoal::logic::rtl_ports [file join $root rtl sar8_logic.v]]
    list [llength $ports] [join [lrange $ports 0 9]] [join [lrange $ports end-8 end]]
} -result {69 {CLK OUTP OUTN VALID CMPCLK SAMPLE FIRST_START FIRST_END LOOP_START LOOP_END} {D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] DONE}}

test logic_netlist-2.5 {a missing library or RTL fails} -body {
    list \
        [logic_netlist_test::failure {shoal::logic::library sky130 [logic_netlist_test::input absent.spice]}] \
        [logic_netlist_test::failure {shoal::logic::rtl_ports [logic_netlist_test::input absent_rtl.v]}]
} -result {{cell library tests/cases/logic/netlist_absent.spice of kit 'sky130' is missing} {RTL tests/cases/logic/netlist_absent_rtl.v is missing}}

# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

test logic_netlist-3.1 {the small netlist gives the written subcircuit} -body {
    set result [logic_netlist_test::convert small_final.v -synth [logic_netlist_test::input small_synth.v]]
    set written [logic_netlist_test::slurp [dict get $result path]]
    list [expr {$written eq [logic_netlist_test::slurp [logic_netlist_test::input small.spice]]}] \
        [dict get $result cells] [dict get $result dropped] [dict get $result transistors]
} -result {1 {sky130_fd_sc_hd__nand2_1 1 sky130_fd_sc_hd__conb_1 1 sky130_fd_sc_hd__inv_1 2} {sky130_fd_sc_hd__fill_1 1 sky130_fd_sc_hd__tapvpwrvgnd_1 1} 8}

test logic_netlist-3.2 {a garbled line fails with its place} -body {
    logic_netlist_test::failure {logic_netlist_test::convert garbled.v}
} -result {tests/cases/logic/netlist_garbled.v:18: cannot read the connection '.B(\held.X' of _1_}

test logic_netlist-3.3 {a missing netlist fails} -body {
    logic_netlist_test::failure {logic_netlist_test::convert absent.v}
} -result {netlist tests/cases/logic/netlist_absent.v is missing}

test logic_netlist-3.4 {a cell that is not the kit's fails} -body {
    logic_netlist_test::failure {logic_netlist_test::convert unknown_cell.v}
} -result {tests/cases/logic/netlist_unknown_cell.v:30: _3_ is a 'sky130_fd_sc_hd__nocell_1', which is not a cell of kit 'sky130'}

test logic_netlist-3.5 {a port of the RTL missing from the netlist fails} -body {
    logic_netlist_test::failure {logic_netlist_test::convert missing_port.v}
} -result {port B of tests/cases/logic/netlist_small_rtl.v is missing from tests/cases/logic/netlist_missing_port.v}

test logic_netlist-3.6 {a netlist without supply pins fails} -body {
    logic_netlist_test::failure {logic_netlist_test::convert no_supply.v}
} -result {port VDD of tests/cases/logic/netlist_small_rtl.v is missing from tests/cases/logic/netlist_no_supply.v}

test logic_netlist-3.7 {a body pin on the wrong supply fails} -body {
    logic_netlist_test::failure {logic_netlist_test::convert wrong_supply.v}
} -result {tests/cases/logic/netlist_wrong_supply.v:30: supply pin VPB of _3_ is on VSS, not VDD}

test logic_netlist-3.8 {two ports on one net fail} -body {
    logic_netlist_test::failure {logic_netlist_test::convert joined_ports.v}
} -result {tests/cases/logic/netlist_joined_ports.v joins ports Y and Q[1] on one net, which a subcircuit cannot show}

test logic_netlist-3.9 {a kept cell resized by repair fails} -body {
    logic_netlist_test::failure {
        logic_netlist_test::convert changed_kept.v -synth [logic_netlist_test::input small_synth.v]
    }
} -result {kept cell gate.kept is a sky130_fd_sc_hd__inv_1 in tests/cases/logic/netlist_small_synth.v and a sky130_fd_sc_hd__inv_2 in tests/cases/logic/netlist_changed_kept.v}

test logic_netlist-3.10 {a kept cell missing from the final netlist fails} -body {
    logic_netlist_test::failure {
        logic_netlist_test::convert small_final.v -synth [logic_netlist_test::input changed_kept.v]
    }
} -result {kept cell gate.kept is a sky130_fd_sc_hd__inv_2 in tests/cases/logic/netlist_changed_kept.v and a sky130_fd_sc_hd__inv_1 in tests/cases/logic/netlist_small_final.v}

test logic_netlist-3.11 {a net that differs from a port only in case takes a suffix} -body {
    set nodes [shoal::logic::Nodes {DONE VDD VSS} {{Xa done VSS VDD DONE cell} {Xb Done done_1 VSS VDD cell}}]
    lmap net {DONE done Done done_1} {dict get $nodes $net}
} -result {DONE done_2 Done_1 done_1_1}

test logic_netlist-3.12 {characters that SPICE does not take become '_', brackets stay} -body {
    shoal::logic::SpiceName {moved_a$_DFF_PN0_ stage[3].delay.kept}
} -result {moved_a__DFF_PN0__stage[3].delay.kept}

# ---------------------------------------------------------------------------
# Comparison with the routed DEF
# ---------------------------------------------------------------------------

test logic_netlist-4.1 {the small subcircuit matches its DEF, fill and tap left out} -body {
    shoal::logic::compare_def sky130 [logic_netlist_test::input small.spice] \
        [logic_netlist_test::input small_routed.def.txt]
} -result {}

test logic_netlist-4.2 {a cell more, a cell less and another cell in the DEF are each found} -body {
    shoal::logic::compare_def sky130 [logic_netlist_test::input small.spice] \
        [logic_netlist_test::input other_routed.def.txt]
} -result {{component _4_ (sky130_fd_sc_hd__nor2_1) has no instance X_4_} {Xgate.kept is a sky130_fd_sc_hd__inv_1, component gate.kept a sky130_fd_sc_hd__inv_2} {instance X_3_ (sky130_fd_sc_hd__inv_1) is no component of the DEF}}

test logic_netlist-4.3 {a missing DEF or subcircuit fails} -body {
    list \
        [logic_netlist_test::failure {
            shoal::logic::compare_def sky130 [logic_netlist_test::input small.spice] [logic_netlist_test::input absent.def]}] \
        [logic_netlist_test::failure {
            shoal::logic::compare_def sky130 [logic_netlist_test::input absent.spice] \
                [logic_netlist_test::input small_routed.def.txt]}]
} -result {{DEF tests/cases/logic/netlist_absent.def is missing} {subcircuit tests/cases/logic/netlist_absent.spice is missing}}

test logic_netlist-4.4 {a DEF without components fails} -body {
    logic_netlist_test::failure {
        shoal::logic::compare_def sky130 [logic_netlist_test::input small.spice] [logic_netlist_test::input small_final.v]}
} -result {DEF tests/cases/logic/netlist_small_final.v has no COMPONENTS section}

foreach kit {sky130 sg13g2} {
    test logic_netlist-5.$kit "the $kit subcircuit holds each cell of the routed DEF that has devices" \
        -constraints flow_$kit -body {
            set missing [logic_netlist_test::flow_missing $kit]
            if {[llength $missing]} {
                error "no flow output of $kit: [join $missing {, }] (make netlist KIT=$kit)"
            }
            set files [logic_netlist_test::flow $kit]
            if {[file mtime [dict get $files spice]] < [file mtime [dict get $files def]]} {
                error "[shoal::netlist::relative [dict get $files spice]] is older than the routed DEF"
            }
            shoal::logic::compare_def $kit [dict get $files spice] [dict get $files def]
        } -result {}
}

cleanupTests
