# ---------------------------------------------------------------------------
# logic.test   gate-level code test of the SAR logic in Icarus Verilog
# ---------------------------------------------------------------------------
#
# Each kit's final netlist from the flow, with the flow's SDF, converts the
# centre of every code through tests/logic/sar8_logic_tb.v. make builds
# both, and runs the flow only where its inputs have changed. The Yosys
# netlist of rtl/ and of four copies of rtl/ with a deliberate test bug of
# tests/faults/ take the same test, each with the SDF of make's rule for
# any netlist under build/, and each bug must add failures that the clean
# netlist does not show. The parser cases read the reports of
# tests/cases/logic/ and need no simulator.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::logic_test {
    variable cases   [file join $::root tests cases logic]
    variable scratch [file join $::root build tests logic]
    variable faults  {code_bits_swapped sign_mapping_wrong done_cleared_at_rise first_compare_half}
    variable results [dict create]
    variable noticed {}

    # Timeout length for development runs, taken only while the parameter
    # file does not give it
    variable development {TIMEOUT_LENGTH 3}
}

# Lengths of a kit, with a notice when the development lengths are taken
proc ::logic_test::lengths {kit} {
    variable development
    variable noticed
    set lengths [shoal::logic_test::lengths $kit -development $development]
    if {[dict get $lengths development] && $kit ni $noticed} {
        lappend noticed $kit
        puts "logic.test: params/$kit.param has no loop lengths yet, so the development\
            lengths [join [dict values $development] {, }] are taken"
    }
    return $lengths
}

proc ::logic_test::parameters {kit} {
    return [dict get [lengths $kit] parameters]
}

# A target of the project's make, with the development lengths where taken
proc ::logic_test::made {kit target} {
    variable development
    set variables [list KIT=$kit]
    if {[dict get [lengths $kit] development]} {
        foreach {name value} $development {
            lappend variables LOGIC_$name=$value
        }
    }
    if {[catch {exec make -s -C $::root {*}$variables $target 2>@1} message]} {
        error "make $target failed: [join [lrange [split $message \n] end-9 end] \n]"
    }
    set path [file join $::root $target]
    if {![file isfile $path]} {
        error "make left no $target"
    }
    return $path
}

# Final netlist and SDF of the flow
proc ::logic_test::final {kit} {
    set sdf [made $kit build/flow/$kit/sar8_logic.sdf]
    set netlists [glob -nocomplain -directory [file join $::root build flow $kit results] \
        */sar8_logic/base/6_final.v]
    if {[llength $netlists] != 1} {
        error "the flow of $kit has [llength $netlists] final netlists under build/flow/$kit/results, not one"
    }
    return [dict create netlist [lindex $netlists 0] sdf $sdf]
}

# Result of one netlist of a kit, run once: final, clean or a fault's name
proc ::logic_test::result {kit name} {
    variable results
    variable scratch
    if {[dict exists $results $kit $name]} {
        return [dict get $results $kit $name]
    }
    set folder [file join $scratch $kit $name]
    file delete -force $folder
    file mkdir $folder
    set parameters [parameters $kit]
    if {$name eq "final"} {
        set inputs [final $kit]
        set netlist [dict get $inputs netlist]
        set sdf [dict get $inputs sdf]
    } else {
        set rtl [file join $::root rtl]
        if {$name ne "clean"} {
            file copy $rtl [file join $folder rtl]
            exec patch -d $folder -p1 --quiet < [file join $::root tests faults $name.patch]
            set rtl [file join $folder rtl]
        }
        set netlist [shoal::logic_test::synthesise $kit $rtl [file join $folder yosys.v] $parameters]
        set sdf [made $kit build/tests/logic/$kit/$name/yosys.sdf]
    }
    set result [shoal::logic_test::run $kit $netlist $sdf [file join $folder run] \
        -parameters $parameters]
    dict with result {}
    puts [format "logic.test: %-6s %-20s %3d of %d codes exact, compares 7/8/9 %d/%d/%d, %d failures, %.1f s" \
        $kit $name [dict get $summary exact] [dict get $summary conversions] \
        [dict get $summary split 7] [dict get $summary split 8] [dict get $summary split 9] \
        [llength $failures] $seconds]
    dict set results $kit $name $result
    return $result
}

# The first failures of a result, or none
proc ::logic_test::failures {result} {
    set failures [dict get $result failures]
    if {[llength $failures] == 0} {
        return none
    }
    set shown [lrange $failures 0 9]
    if {[llength $failures] > 10} {
        lappend shown "and [expr {[llength $failures] - 10}] more"
    }
    return [join $shown \n]
}

# Failures of a fault that the clean netlist of its kit does not show
proc ::logic_test::added {kit name} {
    set clean [dict get [result $kit clean] failures]
    set added {}
    foreach failure [dict get [result $kit $name] failures] {
        if {$failure ni $clean} {
            lappend added $failure
        }
    }
    return $added
}

# A report of tests/cases/logic/ without its first line, which names it
proc ::logic_test::case {name} {
    variable cases
    set text [shoal::spice::read_text [file join $cases $name.out]]
    set lines [split $text \n]
    if {![string match {#*} [lindex $lines 0]]} {
        error "case $name has no first line that names it"
    }
    return [join [lrange $lines 1 end] \n]
}

# good.out with one field of one conversion replaced
proc ::logic_test::replaced {index field value} {
    set lines {}
    set count 0
    foreach line [split [case good] \n] {
        if {[string match "conversion $index *" $line]} {
            incr count [regsub " $field=\\S+" $line " $field=$value" line]
        }
        lappend lines $line
    }
    if {$count != 1} {
        error "field $field of conversion $index is not in good.out once"
    }
    return [join $lines \n]
}

proc ::logic_test::checked {text} {
    return [shoal::logic_test::check [shoal::logic_test::parse $text] -conversions 3]
}

# Message of a script that must fail
proc ::logic_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# ---------------------------------------------------------------------------
# Final netlists of the flow
# ---------------------------------------------------------------------------

# Architecture section 5, second review findings 11 and 14
test logic-1.1 {the SKY130 final netlist converts every code exactly, in 7, 8 or 9 compares} -body {
    ::logic_test::failures [::logic_test::result sky130 final]
} -result none

test logic-1.2 {the SG13G2 final netlist converts every code exactly, in 7, 8 or 9 compares} -body {
    ::logic_test::failures [::logic_test::result sg13g2 final]
} -result none

# ---------------------------------------------------------------------------
# Yosys netlists of rtl/ and of the deliberate test bugs
# ---------------------------------------------------------------------------

test logic-2.1 {the SKY130 Yosys netlist of rtl/ passes} -body {
    ::logic_test::failures [::logic_test::result sky130 clean]
} -result none

test logic-2.2 {the SG13G2 Yosys netlist of rtl/ passes} -body {
    ::logic_test::failures [::logic_test::result sg13g2 clean]
} -result none

set number 0
foreach kit {sky130 sg13g2} {
    foreach name $::logic_test::faults {
        test logic-3.[incr number] "the $kit netlist of $name fails with failures of its own" -body {
            llength [::logic_test::added $kit $name]
        } -match regexp -result {^[1-9][0-9]*$}
    }
}

# The patch makes the Vcm-based order, for which the energy model gives
# 1.00 of the Vcm-based energy. The order {{B C} A} of the asymmetric
# scheme would keep A towards the sign only and skip it otherwise, which
# is not what the patch does.
test logic-3.9 {the first-compare bug runs the Vcm-based order, at 1.00 of its energy} -body {
    set parsed [dict get [::logic_test::result sky130 first_compare_half] parsed]
    list [shoal::logic_test::check $parsed -scheme vcm] \
        [format %.3f [shoal::energy::ratio [shoal::energy::ideal asymmetric 8] \
            [shoal::energy::sweep 32] -order {{B C}}]]
} -result {{} 1.000}

# ---------------------------------------------------------------------------
# Report of the testbench
# ---------------------------------------------------------------------------

test logic-4.1 {a good report of three conversions has no failure} -body {
    ::logic_test::checked [::logic_test::case good]
} -result {}

test logic-4.2 {a garbled line fails} -body {
    ::logic_test::failure {shoal::logic_test::parse [::logic_test::case garbled]}
} -result {line 2 is not a conversion or summary line: conversion 1 code=101 input=-26.5 d=101 hold=101 compares=}

test logic-4.3 {a report without its summary fails} -body {
    ::logic_test::failure {shoal::logic_test::parse [::logic_test::case no_summary]}
} -result {no summary line: the testbench did not finish}

test logic-4.4 {a simulator line among the conversions fails} -body {
    ::logic_test::failure {shoal::logic_test::parse [::logic_test::case stray_line]}
} -result {line 2 is not a conversion or summary line: SDF WARNING: netlist.sdf:488: TIMINGCHECK not supported.}

test logic-4.5 {a planted wrong code fails} -body {
    ::logic_test::checked [::logic_test::case wrong_code]
} -result {{conversion 1 (code 101): D is 105 at the rising edge of DONE}}

test logic-4.6 {an empty report fails} -body {
    ::logic_test::failure {shoal::logic_test::parse ""}
} -result {no summary line: the testbench did not finish}

test logic-4.7 {a summary that counts another number of conversions fails} -body {
    ::logic_test::failure {
        shoal::logic_test::parse [string map {conversions=3 conversions=4} [::logic_test::case good]]
    }
} -result {the summary gives 4 conversions, but 3 lines were read}

test logic-4.8 {a line after the summary fails} -body {
    ::logic_test::failure {
        shoal::logic_test::parse "[::logic_test::case good]\nsummary conversions=3"
    }
} -result {line 6: a second summary line}

test logic-4.9 {a field missing from a conversion fails} -body {
    ::logic_test::failure {
        shoal::logic_test::parse [regsub { unknowns=0} [::logic_test::case good] {}]
    }
} -result {line 1: no field 'unknowns'}

test logic-4.10 {an unknown field fails} -body {
    ::logic_test::failure {shoal::logic_test::parse [::logic_test::replaced 2 unknowns 0\ energy=1]}
} -result {line 3: unknown field 'energy'}

test logic-4.11 {a garbled field value fails} -body {
    ::logic_test::failure {shoal::logic_test::parse [::logic_test::replaced 0 compares 9x]}
} -result {line 1: field 'compares' has a garbled value '9x'}

test logic-4.12 {a move of a group that the logic has not fails} -body {
    ::logic_test::failure {shoal::logic_test::parse [::logic_test::replaced 1 moves A:up:2,T:dn:3]}
} -result {line 2: field 'moves' has a garbled value 'A:up:2,T:dn:3'}

test logic-4.13 {a report with fewer conversions than required fails} -body {
    shoal::logic_test::check [shoal::logic_test::parse [::logic_test::case good]] -conversions 4
} -result {{the report holds 3 conversions, not 4}}

# ---------------------------------------------------------------------------
# Each check of a conversion
# ---------------------------------------------------------------------------

test logic-5.1 {an unknown D at DONE fails} -body {
    ::logic_test::checked [::logic_test::replaced 2 d x]
} -result {{conversion 2 (code 202): D is x at the rising edge of DONE} {conversion 2 (code 202): D is 202 1 ns before the next falling edge of CLK, x at DONE}}

test logic-5.2 {D that changes before the end of its hold fails} -body {
    ::logic_test::checked [::logic_test::replaced 0 hold 1]
} -result {{conversion 0 (code 0): D is 1 1 ns before the next falling edge of CLK, 0 at DONE}}

test logic-5.3 {a compare count off the search table fails} -body {
    ::logic_test::checked [::logic_test::replaced 1 compares 8]
} -result {{conversion 1 (code 101): 8 compares, the search table gives 7}}

test logic-5.4 {a move in the wrong direction fails} -body {
    ::logic_test::checked [::logic_test::replaced 1 moves A:up:2,C4:up:3,C3:up:4,C2:up:5,C1:dn:6,C0:up:7]
} -result {{conversion 1 (code 101): moves A:up:2,C4:up:3,C3:up:4,C2:up:5,C1:dn:6,C0:up:7, the energy model gives A:up:2,C4:dn:3,C3:up:4,C2:up:5,C1:dn:6,C0:up:7}}

test logic-5.5 {a move before the wrong compare fails} -body {
    ::logic_test::checked [::logic_test::replaced 1 moves A:up:2,C4:dn:4,C3:up:4,C2:up:5,C1:dn:6,C0:up:7]
} -result {{conversion 1 (code 101): moves A:up:2,C4:dn:4,C3:up:4,C2:up:5,C1:dn:6,C0:up:7, the energy model gives A:up:2,C4:dn:3,C3:up:4,C2:up:5,C1:dn:6,C0:up:7}}

test logic-5.6 {a group back at VCM during the search fails} -body {
    ::logic_test::checked [::logic_test::replaced 1 moves A:up:2,C4:dn:3,C3:up:4,C2:up:5,C1:dn:6,C0:up:7,A:vcm:7]
} -result {{conversion 1 (code 101): moves A:up:2,C4:dn:3,C3:up:4,C2:up:5,C1:dn:6,A:vcm:7,C0:up:7, the energy model gives A:up:2,C4:dn:3,C3:up:4,C2:up:5,C1:dn:6,C0:up:7}}

test logic-5.7 {moves made together are taken in the order of the groups} -body {
    ::logic_test::checked [::logic_test::replaced 1 moves C4:dn:3,A:up:2,C3:up:4,C2:up:5,C1:dn:6,C0:up:7]
} -result {}

test logic-5.8 {DONE 1 ps after the last change of D passes, at that change fails} -body {
    list [::logic_test::checked [::logic_test::replaced 0 lead 1]] \
        [::logic_test::checked [::logic_test::replaced 0 lead 0]]
} -result {{} {{conversion 0 (code 0): D last changed 0 ps after DONE rose}}}

test logic-5.9 {DONE falling 5 ns after the falling edge of CLK passes, 1 ps later fails} -body {
    list [::logic_test::checked [::logic_test::replaced 1 done_fall 5000]] \
        [::logic_test::checked [::logic_test::replaced 1 done_fall 5001]]
} -result {{} {{conversion 1 (code 101): DONE fell 5.001 ns after the falling edge of CLK, beyond the 5.0 ns window}}}

test logic-5.10 {DONE low at the falling edge of CLK fails} -body {
    ::logic_test::checked [::logic_test::replaced 2 done_fall -2]
} -result {{conversion 2 (code 202): DONE was low at the falling edge of CLK}}

test logic-5.11 {DONE that never falls after the falling edge of CLK fails} -body {
    ::logic_test::checked [::logic_test::replaced 2 done_fall -1]
} -result {{conversion 2 (code 202): DONE fell not within the report delay after the falling edge of CLK, beyond the 5.0 ns window}}

test logic-5.12 {one count of each kind fails} -body {
    set failures {}
    foreach field {d_moves done_drops late_compares overlaps floats complements unknowns} {
        lappend failures {*}[::logic_test::checked [::logic_test::replaced 0 $field 1]]
    }
    lappend failures {*}[::logic_test::checked [::logic_test::replaced 0 done_rises 2]]
    join $failures \n
} -result {conversion 0 (code 0): D changed 1 times while DONE was high
conversion 0 (code 0): DONE fell 1 times before the falling edge of CLK
conversion 0 (code 0): 1 compares after DONE rose
conversion 0 (code 0): two of UP, DN and VCM of one group high together 1 times
conversion 0 (code 0): a group or T off every level at 1 compares
conversion 0 (code 0): a complement output not the inverse of its output 1 times
conversion 0 (code 0): an output unknown 1 times
conversion 0 (code 0): DONE rose 2 times}

test logic-5.13 {a code converted twice and one out of order fail} -body {
    ::logic_test::checked [string map {{conversion 2 code=202} {conversion 2 code=0}} \
        [string map {{conversion 1 } {conversion 5 }} [::logic_test::case good]]]
} -match glob -result {{conversion 5 (code 101): out of order, expected conversion 1} {conversion 2 (code 0): code 0 converted twice} {conversion 2 (code 0): input 74.5 LSB is not the centre of the code} *}

test logic-5.14 {code 132, which the swapped bits read as 136, takes 7 compares and these moves} -body {
    shoal::logic_test::expected 132
} -result {compares 7 moves {A:dn:2 C4:up:3 C3:up:4 C2:up:5 C1:dn:6 C0:up:7}}

# ---------------------------------------------------------------------------
# Missing tools and inputs
# ---------------------------------------------------------------------------

test logic-6.1 {a missing iverilog fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $::logic_test::scratch no_tools]
    set message [::logic_test::failure {
        shoal::logic_test::simulate sky130 netlist.v netlist.sdf [file join $::logic_test::scratch none]
    }]
    set ::env(PATH) $path
    set message
} -result {iverilog is not on the PATH}

test logic-6.2 {a missing netlist fails} -body {
    ::logic_test::failure {
        shoal::logic_test::run sky130 [file join $::logic_test::scratch none.v] \
            [file join $::logic_test::scratch none.sdf] [file join $::logic_test::scratch none]
    }
} -match glob -result {netlist '*none.v' is missing}

test logic-6.3 {a missing SDF fails} -body {
    ::logic_test::failure {
        shoal::logic_test::run sky130 [file join $::root rtl sar8_logic.v] \
            [file join $::logic_test::scratch none.sdf] [file join $::logic_test::scratch none]
    }
} -match glob -result {SDF '*none.sdf' is missing}

test logic-6.4 {an unknown kit fails} -body {
    ::logic_test::failure {shoal::logic_test::models nokit}
} -result {unknown kit 'nokit': known kits are sky130, sg13g2}

test logic-6.5 {a parameter file without the timeout length fails without a development length} -body {
    set file [file join $::logic_test::scratch lengths.param]
    file mkdir $::logic_test::scratch
    set channel [open $file w]
    puts $channel ".param cdac_k = 4\n.param dly_loop_cells = 1"
    close $channel
    list [::logic_test::failure {shoal::logic_test::lengths sky130 -file $file}] \
        [shoal::logic_test::lengths sky130 -file $file -development $::logic_test::development]
} -result {{parameter 'logic_timeout_length' is missing from build/tests/logic/lengths.param} {parameters {K 4 TIMEOUT_LENGTH 3} development 1}}

test logic-6.6 {a parameter file without cdac_k fails with the development lengths too} -body {
    set file [file join $::logic_test::scratch lengths.param]
    set channel [open $file w]
    puts $channel ".param dly_first_cells = 2"
    close $channel
    ::logic_test::failure {
        shoal::logic_test::lengths sky130 -file $file -development $::logic_test::development
    }
} -result {parameter 'cdac_k' is missing from build/tests/logic/lengths.param}

test logic-6.7 {the delay cells are the timeout chain, the reset chain and the state clock's cell} -body {
    shoal::logic_test::delay_cells {K 4 TIMEOUT_LENGTH 3}
} -result 7

test logic-6.8 {a netlist whose delay cells the parameters do not give fails} -body {
    set result [::logic_test::result sky130 clean]
    set parameters [::logic_test::parameters sky130]
    set held [shoal::logic_test::delay_cells $parameters]
    set longer [dict replace $parameters TIMEOUT_LENGTH [expr {[dict get $parameters TIMEOUT_LENGTH] + 1}]]
    set copy [file join $::logic_test::scratch sky130 clean]
    set failure [lindex [dict get [shoal::logic_test::run sky130 [file join $copy yosys.v] \
        [file join $copy yosys.sdf] [file join $copy recount] -parameters $longer] failures] 0]
    set wanted "the netlist holds $held delay cells sky130_fd_sc_hd__clkdlybuf4s50_1, the parameters give [incr held]"
    expr {$failure eq $wanted ? "equal" : $failure}
} -result equal

test logic-6.9 {an escaped name that clashes with a plain one fails} -body {
    ::logic_test::failure {
        shoal::logic_test::PlainNetlist "wire a_b;\nwire \\a.b ;\n" test.v
    }
} -result {test.v: the escaped name 'a.b' becomes 'a_b', which the netlist already holds}

test logic-6.10 {the SDF copy has plain names, full typical values and no timing checks} -body {
    shoal::logic_test::PlainSdf [join {
        {(DELAYFILE (DIVIDER /) (VOLTAGE 1.800::1.800)}
        { (CELL (CELLTYPE "x") (INSTANCE u\.kept\[0\])}
        {  (DELAY (ABSOLUTE (IOPATH A Y (0.1::0.3) (0.2:0.2:0.2))))}
        {  (TIMINGCHECK (SETUP (posedge D) (posedge CLK) (0.1::0.1))))}
        { (CELL (CELLTYPE "top") (INSTANCE) (DELAY (ABSOLUTE}
        {    (INTERCONNECT u/Y D[1] (0.0::0.0))}
        {    (INTERCONNECT u/Y v/A (0.0::0.0)))))}
        {)}} \n] test.sdf
} -result {(DELAYFILE (DIVIDER /) (VOLTAGE 1.800:1.8000:1.800)
 (CELL (CELLTYPE "x") (INSTANCE u_kept_0_)
  (DELAY (ABSOLUTE (IOPATH A Y (0.1:0.2000:0.3) (0.2:0.2:0.2))))
  )
 (CELL (CELLTYPE "top") (INSTANCE) (DELAY (ABSOLUTE
    (INTERCONNECT u/Y v/A (0.0:0.0000:0.0)))))
)}

test logic-6.11 {a conditional delay without an unconditional one fails, with one passes} -body {
    set cell {(DELAYFILE (DIVIDER /) (CELL (CELLTYPE "x") (INSTANCE u)
  (DELAY (ABSOLUTE (COND (B == 1'b1) (IOPATH A Y (0.1:0.1:0.1) (0.1:0.1:0.1)))%s))))}
    list [::logic_test::failure {shoal::logic_test::PlainSdf [format $cell ""] test.sdf}] \
        [catch {shoal::logic_test::PlainSdf [format $cell " (IOPATH A Y (0.1:0.1:0.1) (0.1:0.1:0.1))"] test.sdf}]
} -result {{test.sdf: instance 'u' has only conditional delays from A to Y, which Icarus does not annotate} 0}

cleanupTests
