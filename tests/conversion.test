# ---------------------------------------------------------------------------
# conversion.test   tests of the transistor-level conversion bench
# ---------------------------------------------------------------------------
#
# tests/cases/conversion/sky130_main.out is the log of one run of the
# bench, read here without ngspice, which converted every input to the
# model's code. Copies with edited figures stand in for runs that did not.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::conversion_test {
    variable cases   [file join $::root tests cases conversion]
    variable scratch [file join $::root build tests conversion]
    variable design  [dict create k 4 ratio 3.455896096145125 route 1.368576e-13]
    file delete -force $scratch
    file mkdir $scratch
}

proc ::conversion_test::stored {} {
    variable cases
    return [shoal::spice::read_text [file join $cases sky130_main.out]]
}

proc ::conversion_test::inputs {} {
    variable design
    return [shoal::conversion::inputs $design]
}

proc ::conversion_test::figures {{text ""}} {
    if {$text eq ""} {
        set text [stored]
    }
    return [shoal::conversion::read_log $text 8 stored]
}

proc ::conversion_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Figures of the stored run with the bits of one conversion set to a code
proc ::conversion_test::coded {number code} {
    set figures [figures]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        dict set figures bit_${bit}_$number [expr {$code >> $bit & 1 ? 1.8 : 0.0}]
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Inputs and deck
# ---------------------------------------------------------------------------

test conversion-1.1 {inputs sit at the model's code centres, both signs and all three regions} -body {
    lmap input [conversion_test::inputs] {
        list [dict get $input code] [format %.5f [dict get $input input]] [dict get $input model] \
            [dict get $input compares]
    }
} -result {{6 -0.95327 6 9} {40 -0.68651 40 9} {77 -0.39622 77 8} {109 -0.14515 109 7} {146 0.14515 146 7} {178 0.39622 178 8} {215 0.68651 215 9} {249 0.95327 249 9}}

test conversion-1.2 {the design comes from the committed sizer results} -body {
    set design [shoal::conversion::design sky130]
    list [dict get $design k] [format %.4f [dict get $design ratio]] [format %.4g [dict get $design route]]
} -result {4 3.4559 1.369e-13}

test conversion-1.3 {results without a figure the bench needs fail naming it} -body {
    set path [file join $conversion_test::scratch short.results]
    set body [shoal::sizer::read_results [file join $::root doc sizer sky130.results]]
    dict set body results measured [dict remove [dict get $body results measured] tt]
    shoal::spice::write $path "# short\n$body\n"
    conversion_test::failure {shoal::conversion::design sky130 $path}
} -result {build/tests/conversion/short.results has no 'measured tt c_comparator'}

# A netlist that exists, since the deck only names it
namespace eval ::conversion_test {
    variable netlist [file join $scratch sar8.spice]
    shoal::spice::write $netlist "* empty\n"
}

test conversion-1.4 {the deck runs one thread, KLU, trtol 1, the steps and a start-up period} -body {
    set lines [split [shoal::conversion::deck sky130 $conversion_test::netlist $conversion_test::design \
        [conversion_test::inputs]] \n]
    list [lsearch -all -inline -regexp $lines {^(\.options klu|\.option trtol=.*|set num_threads=1|tran .*)$}] \
        [llength [lsearch -all -regexp $lines {^meas tran done_}]] \
        [lsearch -inline -glob $lines "VCLK *"] [lsearch -inline -glob $lines "Croute_p *"] \
        [lsearch -inline -glob $lines "meas tran charge_8 *"]
} -result {{{.options klu} {.option trtol=1 bypass=0 method=trap} {set num_threads=1} {tran 1e-09 9e-06 0 1e-09 uic}} 8 {VCLK    clk  0 pulse(0 {vdd} 0 100e-12 100e-12 4.999e-07 1e-6)} {Croute_p xdut.top_p 0 1.369e-13} {meas tran charge_8 integ i(vref) from=8e-06 to=9e-06}}

test conversion-1.4.1 {SG13G2 takes Gear's method and a shunt, SKY130 the trapezoidal rule alone} -body {
    list [shoal::conversion::steps_of sg13g2] [shoal::conversion::steps_of sky130] \
        [shoal::conversion::options [shoal::conversion::steps_of sg13g2] 1] \
        [shoal::conversion::options [shoal::conversion::steps_of sky130] 0] \
        [conversion_test::failure {shoal::conversion::steps_of nokit}]
} -match glob -result {{print 1e-9 maximum 1e-9 trtol 1 method gear rshunt 1e10} {print 1e-9 maximum 1e-9 trtol 1 method trap rshunt 0} {.option trtol=1 bypass=1 method=gear rshunt=1e10} {.option trtol=1 bypass=0 method=trap} {unknown kit 'nokit'*}}

test conversion-1.5 {a quarter step and the default solver} -body {
    set lines [split [shoal::conversion::deck sky130 $conversion_test::netlist $conversion_test::design \
        [conversion_test::inputs] 0.25 default] \n]
    list [lsearch -all -inline -regexp $lines {^(\.options klu|tran .*)$}]
} -result {{{tran 2.5e-10 9e-06 0 2.5e-10 uic}}}

test conversion-1.6 {the inputs hold a level a period, the start-up at the first} -body {
    set lines [split [shoal::conversion::deck sky130 $conversion_test::netlist $conversion_test::design \
        [lrange [conversion_test::inputs] 0 1]] \n]
    lsearch -inline -glob $lines "VINP *"
} -result {VINP    vinp 0 pwl(0 0.0420562 1e-06 0.0420562 1.001e-06 0.0420562 2e-06 0.0420562 2.001e-06 0.282139)}

test conversion-1.7 {an unknown solver or a missing netlist fails} -body {
    list [conversion_test::failure {shoal::conversion::deck sky130 $conversion_test::netlist \
            $conversion_test::design [conversion_test::inputs] 1 sparse}] \
        [conversion_test::failure {shoal::conversion::deck sky130 [file join $conversion_test::scratch none.spice] \
            $conversion_test::design [conversion_test::inputs]}]
} -result {{unknown solver 'sparse', klu or default} {netlist build/tests/conversion/none.spice is missing, make it first}}

# ---------------------------------------------------------------------------
# Stored log
# ---------------------------------------------------------------------------

test conversion-2.1 {the stored log gives every figure and ngspice's CPU and time points} -body {
    set figures [conversion_test::figures]
    list [dict size $figures] [dict get $figures done_1] [dict get $figures charge_8] \
        [dict get $figures cpu] [dict get $figures points] [dict get $figures accepted]
} -result {83 1.593518e-06 -2.95346e-12 1251.5 53291 37122}

test conversion-2.2 {codes, busy shares and VREF charges of the stored run} -body {
    set result [shoal::conversion::analyse sky130 [conversion_test::inputs] [conversion_test::figures]]
    list [lmap conversion [dict get $result conversions] {dict get $conversion code}] \
        [format %.4f [dict get [lindex [dict get $result conversions] 0] busy]] \
        [format %.4f [expr {1e12 * [dict get [lindex [dict get $result conversions] 7] charge]}]] \
        [format %.2f [dict get $result each]] [dict get $result misses]
} -result {{6 40 77 109 146 178 215 249} 0.5935 2.9535 139.06 {{139.1 s of CPU a conversion, over the 6 s limit}}}

test conversion-2.3 {a wrong code is a miss naming both codes} -body {
    lindex [dict get [shoal::conversion::analyse sky130 [conversion_test::inputs] [conversion_test::coded 1 7]] misses] 0
} -result {conversion 1 gives code 7, the model 6}

test conversion-2.4 {a code one bit off in the last conversion is a miss too} -body {
    lindex [dict get [shoal::conversion::analyse sky130 [conversion_test::inputs] [conversion_test::coded 8 121]] misses] 0
} -result {conversion 8 gives code 121, the model 249}

test conversion-2.5 {CPU just inside the limit passes, just past it is a miss} -body {
    lmap cpu {53.99 54.01} {
        set figures [conversion_test::figures]
        dict set figures cpu $cpu
        dict get [shoal::conversion::analyse sky130 [conversion_test::inputs] $figures] misses
    }
} -result {{} {{6.0 s of CPU a conversion, over the 6 s limit}}}

test conversion-2.6 {SG13G2 has its own limit} -body {
    set figures [conversion_test::figures]
    dict set figures cpu 107.99
    dict get [shoal::conversion::analyse sg13g2 [conversion_test::inputs] $figures] misses
} -result {}

test conversion-2.7 {a bit just above half the supply reads 1, just below 0} -body {
    set figures [conversion_test::figures]
    dict set figures bit_0_1 0.9001
    dict set figures bit_0_2 0.8999
    lmap conversion [lrange [dict get [shoal::conversion::analyse sky130 [conversion_test::inputs] $figures] \
        conversions] 0 1] {dict get $conversion code}
} -result {7 40}

test conversion-2.8 {DONE outside its period fails} -body {
    set figures [conversion_test::figures]
    dict set figures done_3 2.9e-6
    conversion_test::failure {shoal::conversion::analyse sky130 [conversion_test::inputs] $figures}
} -result {conversion 3: DONE rose 2.9e-06 s, outside its period}

# ---------------------------------------------------------------------------
# Broken logs
# ---------------------------------------------------------------------------

test conversion-3.1 {a missing figure fails naming it} -body {
    regsub -all -line {^charge_5 .*$} [conversion_test::stored] "" text
    conversion_test::failure {conversion_test::figures $text}
} -result {stored: no 'charge_5' in the log}

test conversion-3.2 {a garbled figure fails naming it} -body {
    regsub -all -line {^done_3 = \S+$} [conversion_test::stored] "done_3 = 3.5x-06" text
    conversion_test::failure {conversion_test::figures $text}
} -result {stored: value of 'done_3' is not a number: 3.5x-06}

test conversion-3.3 {a log without ngspice's resource figures fails} -body {
    regsub -all -line {^Transient analysis time.*$} [conversion_test::stored] "" text
    list [conversion_test::failure {conversion_test::figures $text}] \
        [conversion_test::failure {conversion_test::figures [string map {"Transient timepoints = 53291" "Transient timepoints = many"} [conversion_test::stored]]}]
} -result {{stored: no 'Transient analysis time' in the log} {stored: unreadable line: Transient timepoints = many}}

test conversion-3.4 {an empty log fails} -body {
    list [conversion_test::failure {conversion_test::figures "\n"}] \
        [conversion_test::failure {shoal::conversion::held "\n" stored}]
} -result {{stored: no 'done_1' in the log} {stored: no conversion in the log}}

test conversion-3.5 {a measurement that ngspice could not make fails} -body {
    set text [string map {"done_8 = " "Error: measure  done_8  when(WHEN) : out of interval\ndone_8 = "} \
        [conversion_test::stored]]
    conversion_test::failure {conversion_test::figures $text}
} -result {stored: ngspice reported 'Error: measure  done_8  when(WHEN) : out of interval'}

test conversion-3.6 {the log's conversions are counted by its DONE times} -body {
    regsub -all -line {^done_8 .*$} [conversion_test::stored] "" text
    list [shoal::conversion::held [conversion_test::stored]] [shoal::conversion::held $text]
} -result {8 7}

# ---------------------------------------------------------------------------
# Runs against the main run
# ---------------------------------------------------------------------------

# The main run and another whose conversion 4 draws share times its charge
proc ::conversion_test::pair {share} {
    set main [shoal::conversion::analyse sky130 [inputs] [figures]]
    set other $main
    set conversions [dict get $other conversions]
    set conversion [lindex $conversions 3]
    dict set conversion charge [expr {$share * [dict get $conversion charge]}]
    lset conversions 3 $conversion
    dict set other conversions $conversions
    return [list $main $other]
}

test conversion-4.1 {a charge just inside 1 % passes, just past it differs, either way and in both orders} -body {
    set rows {}
    foreach share {1.0099 1.0101 0.9901 0.9899} {
        lassign [conversion_test::pair $share] main other
        lappend rows [llength [dict get [shoal::conversion::compare quarter $main $other] differences]] \
            [llength [dict get [shoal::conversion::compare quarter $other $main] differences]]
    }
    set rows
} -result {0 0 1 1 0 0 1 1}

test conversion-4.2 {the worst share is taken over the conversions} -body {
    lassign [conversion_test::pair 1.005] main other
    set conversions [dict get $other conversions]
    set conversion [lindex $conversions 6]
    dict set conversion charge [expr {1.002 * [dict get $conversion charge]}]
    lset conversions 6 $conversion
    dict set other conversions $conversions
    format %.4f [dict get [shoal::conversion::compare quarter $main $other] worst]
} -result 0.0050

test conversion-4.3 {another code in the other run differs naming both} -body {
    lassign [conversion_test::pair 1] main other
    set conversions [dict get $other conversions]
    lset conversions 1 [dict replace [lindex $conversions 1] code 41]
    dict set other conversions $conversions
    dict get [shoal::conversion::compare default $main $other] differences
} -result {{conversion 2 gives code 41 in the default run, 40 in the main run}}

test conversion-4.4 {runs of unequal length are compared over the conversions both hold} -body {
    lassign [conversion_test::pair 1.02] main other
    dict set other conversions [lrange [dict get $other conversions] 0 2]
    dict get [shoal::conversion::compare quarter $main $other] differences
} -result {}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# A small top of kit devices and cells: two units and a padding, one
# switch, a comparator of two transistors, an input switch of one, and a
# logic of an inverter, the kit's delay cell of eight transistors and a
# tie cell
namespace eval ::conversion_test {
    variable small [file join $scratch small.spice]
    shoal::spice::write $small [string map [list DELAY [shoal::delays::cell sky130 sar8_delay_cell]] [join {
        "* small top for tests/conversion.test"
        ".subckt sar8 A B VDD VSS"
        "Xunit_1 A B sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
        "Xunit_2 A B sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
        "Xpad A VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4"
        "Xswitch B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "xcomparator A B VDD VSS sar8_comparator"
        "xsample A B VDD VSS sar8_sample"
        "xlogic A B VDD VSS sar8_logic"
        ".ends"
        ".subckt sar8_comparator A B VDD VSS"
        "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "XM2 B A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15"
        ".ends"
        ".subckt sar8_sample A B VDD VSS"
        "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        ".ends"
        ".subckt sar8_logic A B VDD VSS"
        "Xinverter A VSS VSS VDD VDD B sky130_fd_sc_hd__inv_1"
        "Xdelay A VSS VSS VDD VDD B DELAY"
        "Xtie VSS VSS VDD VDD A B sky130_fd_sc_hd__conb_1"
        ".ends"} \n]]\n
}

test conversion-5.1 {devices are counted by block, a kit cell by its transistors} -body {
    set devices [shoal::conversion::count sky130 $conversion_test::small]
    lmap block {array switches input_switches comparator logic delay_cells total} {
        list $block {*}[dict values [dict get $devices $block]]
    }
} -result {{array 0 3 0} {switches 1 0 0} {input_switches 1 0 0} {comparator 2 0 0} {logic 10 0 2} {delay_cells 8 0 0} {total 14 3 2}}

test conversion-5.2 {a netlist without the top fails} -body {
    conversion_test::failure {shoal::conversion::count sky130 [file join $conversion_test::cases sky130_main.out]}
} -result {tests/cases/conversion/sky130_main.out has no subcircuit sar8}

test conversion-5.3 {a device that is neither a transistor, a capacitor nor a resistor fails} -body {
    conversion_test::failure {shoal::conversion::kind sky130_fd_pr__diode_pw2nd_05v5}
} -result {device model 'sky130_fd_pr__diode_pw2nd_05v5' is neither a transistor, a capacitor nor a resistor}

cleanupTests
