# ---------------------------------------------------------------------------
# delays.test   delay-chain step of the sizer
# ---------------------------------------------------------------------------
#
# The logs under tests/cases/delays/ are the runs of
#
#   shoal::delays::size KIT build/size/KIT/delays DESIGN NETLIST
#
# on the design that shoal::delays::design takes from the committed
# results (KIT_design.txt) and the comparator netlist of make netlist,
# kept to their lines of figures. Both kits meet the loop budget, so
# sky130_over_budget_design.txt keeps the longer t_first and rail settling
# that SKY130 had under the earlier switch budget, whose loop does not
# fit. The design must give a VCM hold, which the earlier budget lacks,
# so that design carries a stand-in hold of 0.01 ns that leaves its
# lengths and budget as they were. small.lib holds hand-written Liberty
# cells. No test runs ngspice.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::delays_test {
    variable cases   [file join $::root tests cases delays]
    variable scratch [file join $::root build tests delays]
    variable small   [file join $cases small.lib]
    file delete -force $scratch
    file mkdir $scratch
}

# Stored logs of one kit
proc ::delays_test::stored {kit} {
    variable cases
    set logs [dict create]
    foreach name [shoal::delays::run_names] {
        dict set logs $name [shoal::spice::read_text [file join $cases ${kit}_$name.out]]
    }
    return $logs
}

proc ::delays_test::design {kit {name design}} {
    variable cases
    return [lindex [split [shoal::spice::read_text [file join $cases ${kit}_$name.txt]] \n] 1]
}

# Stored logs with one figure of one run replaced, found exactly once
proc ::delays_test::replaced {logs run name value} {
    set text [dict get $logs $run]
    if {[regsub -all -line "^$name = \\S+\$" $text "$name = $value" text] != 1} {
        error "figure $name is not in $run exactly once"
    }
    return [dict replace $logs $run $text]
}

# Stored logs with one figure of one run scaled
proc ::delays_test::scaled {logs run name factor} {
    regexp -line "^$name = (\\S+)\$" [dict get $logs $run] -> value
    return [replaced $logs $run $name [expr {$value * $factor}]]
}

proc ::delays_test::analyse {kit {logs ""} {design ""}} {
    if {$logs eq ""} {
        set logs [stored $kit]
    }
    if {$design eq ""} {
        set design [design $kit]
    }
    return [shoal::delays::analyse $kit $design $logs]
}

# Message of a script that must fail
proc ::delays_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Requirements of both slow corners, ss_hot_low first, each t_first,
# t_dac, cell, t_quarter, logic, reset and stage. Logic and reset default
# to 1 ns each, which cancel in the loop's bound, and the top delay cell's
# stage to the kit cell's delay.
proc ::delays_test::figures {hot cold} {
    set keys {t_first t_dac cell t_quarter logic reset stage}
    foreach name {hot cold} {
        if {[llength [set $name]] == 4} {
            lappend $name 1 1
        }
        if {[llength [set $name]] == 6} {
            lappend $name [lindex [set $name] 2]
        }
    }
    return [dict create ss_hot_low [dict create {*}[concat {*}[lmap key $keys value $hot {list $key $value}]]] \
        ss_cold_low [dict create {*}[concat {*}[lmap key $keys value $cold {list $key $value}]]]]
}

proc ::delays_test::picked {lengths chain} {
    return [list [dict get $lengths $chain length] [dict get $lengths $chain corner] \
        [dict get $lengths $chain lengths]]
}

# ---------------------------------------------------------------------------
# Lengths
# ---------------------------------------------------------------------------

test delays-1.1 {a delay before the sign compare of exactly N cells needs N, just past it N + 1} -body {
    list [dict get [shoal::delays::lengths [::delays_test::figures {1 1 0.5 0.1} {20.0 1 0.5 0.1}]] first length] \
        [dict get [shoal::delays::lengths [::delays_test::figures {1 1 0.5 0.1} {20.001 1 0.5 0.1}]] first length] \
        [dict get [shoal::delays::lengths [::delays_test::figures {1 1 0.5 0.1} [list [expr {3 * 0.1}] 1 0.1 0.01]]] first length]
} -result {40 41 3}

test delays-1.2 {a rail settling of exactly two passes of N cells needs N, just past it N + 1} -body {
    list [dict get [shoal::delays::lengths [::delays_test::figures {1 10.0 0.5 0.1} {1 1 0.5 0.1}]] loop length] \
        [dict get [shoal::delays::lengths [::delays_test::figures {1 10.01 0.5 0.1} {1 1 0.5 0.1}]] loop length]
} -result {10 11}

test delays-1.3 {the timeout must exceed the decision at 1/4 LSB: exactly N cells needs N + 1, just below N} -body {
    list [dict get [shoal::delays::lengths [::delays_test::figures {1 10 0.5 1.0} {1 1 0.5 0.1}]] timeout length] \
        [dict get [shoal::delays::lengths [::delays_test::figures {1 10 0.5 0.999} {1 1 0.5 0.1}]] timeout length]
} -result {3 2}

test delays-1.4 {a timeout chain as long as the loop delay passes, a little longer fails} -body {
    list [::delays_test::failure {shoal::delays::check_timeout tt 5.0 5.0}] \
        [::delays_test::failure {shoal::delays::check_timeout tt 5.01 5.0}] \
        [::delays_test::failure {shoal::delays::check_timeout tt 9.5 5.0}]
} -result {{no error} {the timeout chain of 5.01 ns is longer than the loop delay of 5.00 ns at tt, so it is still high when the next compare fires} {the timeout chain of 9.50 ns is longer than the loop delay of 5.00 ns at tt, so it is still high when the next compare fires}}

test delays-1.5 {a decision so slow that the timeout outgrows the loop delay fails the lengths} -body {
    shoal::delays::lengths [::delays_test::figures {1 5 0.5 5.2} {1 1 0.5 0.1}]
} -returnCodes error -result {the timeout chain of 5.50 ns is longer than the loop delay of 2.50 ns at ss_hot_low, so it is still high when the next compare fires}

test delays-1.5.1 {the first and loop lengths count top delay cells, the timeout kit cells} -body {
    set lengths [shoal::delays::lengths [::delays_test::figures {10 10 0.5 0.1 1 1 5} {1 1 0.5 0.1 1 1 5}]]
    list [dict get $lengths first length] [dict get $lengths loop length] [dict get $lengths timeout length]
} -result {2 1 1}

test delays-1.6 {the picker takes the larger length, hot larger} -body {
    set lengths [shoal::delays::lengths [::delays_test::figures {30 20 0.4 0.6} {20 10 0.5 0.5}]]
    list [::delays_test::picked $lengths first] [::delays_test::picked $lengths loop] \
        [::delays_test::picked $lengths timeout]
} -result {{75 ss_hot_low {ss_hot_low 75 ss_cold_low 40}} {25 ss_hot_low {ss_hot_low 25 ss_cold_low 10}} {2 ss_hot_low {ss_hot_low 2 ss_cold_low 2}}}

test delays-1.7 {the picker takes the larger length, cold larger} -body {
    set lengths [shoal::delays::lengths [::delays_test::figures {20 10 0.5 0.5} {30 20 0.4 0.9}]]
    list [::delays_test::picked $lengths first] [::delays_test::picked $lengths loop] \
        [::delays_test::picked $lengths timeout]
} -result {{75 ss_cold_low {ss_hot_low 40 ss_cold_low 75}} {25 ss_cold_low {ss_hot_low 10 ss_cold_low 25}} {3 ss_cold_low {ss_hot_low 2 ss_cold_low 3}}}

test delays-1.8 {a missing or unreadable requirement fails} -body {
    set figures [::delays_test::figures {1 1 0.5 0.1} {1 1 0.5 0.1}]
    set no_cell  [dict replace $figures ss_hot_low [dict replace [dict get $figures ss_hot_low] cell 0]]
    set no_logic [dict replace $figures ss_cold_low [dict remove [dict get $figures ss_cold_low] logic]]
    set no_reset [dict replace $figures ss_hot_low [dict replace [dict get $figures ss_hot_low] reset x]]
    list [::delays_test::failure {shoal::delays::lengths [dict remove $figures ss_cold_low]}] \
        [::delays_test::failure {shoal::delays::lengths $no_cell}] \
        [::delays_test::failure {shoal::delays::lengths $no_logic}] \
        [::delays_test::failure {shoal::delays::lengths $no_reset}]
} -result {{delay lengths: no 't_first' at 'ss_cold_low'} {delay lengths: cell at 'ss_hot_low' is not a positive time: '0'} {delay lengths: no 'logic' at 'ss_cold_low'} {delay lengths: reset at 'ss_hot_low' is not a positive time: 'x'}}

# 8 ns of settling, 1.5 ns of logic and 0.5 ns of reset need 9 ns of
# loop chain, nine passes of 1 ns
test delays-1.9 {the loop has the DAC settle after the logic and gains the reset: exactly N cells needs N, just past it N + 1} -body {
    list [dict get [shoal::delays::lengths [::delays_test::figures {1 8.0 0.5 0.1 1.5 0.5} {1 1 0.5 0.1}]] loop length] \
        [dict get [shoal::delays::lengths [::delays_test::figures {1 8.0 0.5 0.1 1.5001 0.5} {1 1 0.5 0.1}]] loop length] \
        [dict get [shoal::delays::lengths [::delays_test::figures {1 8.0 0.5 0.1 1.5 0.4999} {1 1 0.5 0.1}]] loop length] \
        [dict get [shoal::delays::lengths [::delays_test::figures {1 8.0 0.5 0.1 0.5 1.5} {1 1 0.5 0.1}]] loop length]
} -result {9 10 10 7}

test delays-1.10 {the loop bound picks the corner whose logic is slower, in both orders} -body {
    set hot  {1 8 0.5 0.1 3.0 0.5}
    set cold {1 8 0.5 0.1 2.0 0.5}
    list [::delays_test::picked [shoal::delays::lengths [::delays_test::figures $hot $cold]] loop] \
        [::delays_test::picked [shoal::delays::lengths [::delays_test::figures $cold $hot]] loop]
} -result {{11 ss_hot_low {ss_hot_low 11 ss_cold_low 10}} {11 ss_cold_low {ss_hot_low 10 ss_cold_low 11}}}

# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

# 66 ns of first delay and 9 compares of 26 ns are 300 ns exactly
proc ::delays_test::budget {logic} {
    return [shoal::delays::budget \
        [dict create rise 0.5 fall 0.5 stage_rise 1.75 stage_fall 10.75 decision 0.25 reset 0.25 \
            logic $logic] {reset 3 first 6 loop 2}]
}

test delays-2.1 {the budget adds the first delay and nine compares} -body {
    set budget [::delays_test::budget 0.5]
    lmap key {first decision logic loop reset compare compares total limit reserve} {dict get $budget $key}
} -result {66.0 0.25 0.5 25.0 0.25 26.0 9 300.0 300 0.0}

test delays-2.2 {a budget of exactly 300 ns passes, just past it fails} -body {
    list [::delays_test::failure {shoal::delays::check_budget ss_cold_low [::delays_test::budget 0.5]}] \
        [::delays_test::failure {shoal::delays::check_budget ss_cold_low [::delays_test::budget 0.500001]}]
} -result {{no error} {loop budget at ss_cold_low: 300.0 ns for the first delay and 9 compares of 26.00 ns exceeds the 300 ns that a CLK high time of 500 ns leaves}}

test delays-2.3 {a budget without the logic latency fails} -body {
    shoal::delays::budget {rise 0.5 fall 0.5 stage_rise 5 stage_fall 5 decision 0.25 reset 0.25} \
        {reset 3 first 2 loop 1}
} -returnCodes error -result {loop budget: no time 'logic'}

# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

test delays-3.1 {the table interpolates between its points} -body {
    set table [shoal::delays::liberty_table $::delays_test::small buffer A X cell_rise]
    lmap point {{0.1 0.001} {0.2 0.002} {0.3 0.003} {0.1 0.002}} {
        format %.4f [dict get [shoal::delays::interpolate $table {*}$point] value]
    }
} -result {1.0000 2.5000 4.0000 1.5000}

test delays-3.2 {outside the table the edge segment extrapolates, and says so} -body {
    set table [shoal::delays::liberty_table $::delays_test::small buffer A X cell_rise]
    set found [shoal::delays::interpolate $table 0.5 0.001]
    list [format %.4f [dict get $found value]] [dict get $found inside] [dict get $found slews]
} -result {5.0000 0 {0.1 0.3}}

test delays-3.3 {of two arcs from the same pin the slower table is taken} -body {
    set table [shoal::delays::liberty_table $::delays_test::small conditional A X cell_rise]
    dict get $table values
} -result {{1.5 2.5} {3.5 4.5}}

test delays-3.4 {an input pin's capacitance is its capacitance, not its rise capacitance} -body {
    shoal::delays::pin_capacitance $::delays_test::small buffer A
} -result 0.002

test delays-3.5 {a table indexed by load first fails} -body {
    shoal::delays::liberty_table $::delays_test::small swapped A X cell_rise
} -returnCodes error -result {small.lib, swapped A to X: template swapped_2x2 is not indexed by input slew and output load}

test delays-3.6 {a table with a value missing fails} -body {
    shoal::delays::liberty_table $::delays_test::small short A X cell_rise
} -returnCodes error -result {small.lib, short A to X: cell_rise has 3 values for 2 by 2 indices}

test delays-3.7 {a missing cell, arc or table fails} -body {
    list [::delays_test::failure {shoal::delays::liberty_table $::delays_test::small nocell A X cell_rise}] \
        [::delays_test::failure {shoal::delays::liberty_table $::delays_test::small buffer B X cell_rise}] \
        [::delays_test::failure {shoal::delays::liberty_table $::delays_test::small buffer A X cell_fall}]
} -result {{small.lib, nocell: 0 groups cell (nocell), expected one} {small.lib, buffer B to X: no timing group with a cell_rise table} {small.lib, buffer A to X: 0 tables cell_fall in one timing group}}

test delays-3.8 {a Liberty in other units fails} -body {
    set path [file join $::delays_test::scratch picoseconds.lib]
    shoal::spice::write $path [string map {{"1ns"} {"1ps"}} [shoal::spice::read_text $::delays_test::small]]
    shoal::delays::pin_capacitance $path buffer A
} -returnCodes error -result {picoseconds.lib: time is not in ns or capacitance not in pF}

test delays-3.9 {the kit's typical Liberty gives the delay cell's first table point} -body {
    set path [shoal::delays::liberty_file sky130 tt]
    set cell [shoal::delays::cell sky130 sar8_delay_cell]
    set table [shoal::delays::liberty_table $path $cell A X cell_rise]
    list [file tail $path] $cell [lindex [dict get $table values] 0 0] [lindex [dict get $table slews] 0] \
        [lindex [dict get $table loads] 0]
} -result {sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__clkdlybuf4s50_1 0.4338853000 0.0100000000 0.0005000000}

# ---------------------------------------------------------------------------
# Design and benches
# ---------------------------------------------------------------------------

test delays-4.1 {the design is read from the committed results} -body {
    lmap kit {sky130 sg13g2} {
        set record [shoal::sizer::read_results [file join $::root doc sizer $kit.results]]
        if {[catch {shoal::delays::design [dict get $record results]} design]} {
            set design
        } else {
            expr {$design eq [::delays_test::design $kit]}
        }
    }
} -result {1 1}

# Switch results of the sizer with made-up times: two rail records, a
# VCM restore and the VCM hold
proc ::delays_test::switch_results {hold} {
    return [dict create \
        switches [dict create t_first {delays {ss_hot_low 2 ss_cold_low 30}} records {
            {a ref} {bench rail settle {ss_hot_low 12 ss_cold_low 15}}
            {a vss} {bench rail settle {ss_hot_low 18 ss_cold_low 11}}
            {a vcm} {bench restore settle {ss_hot_low 40 ss_cold_low 140}}
        } hold [dict create settle $hold]] \
        comparator {noise {ss_hot_low {decision_half 5e-10 decision_hundredth 7e-10}
            ss_cold_low {decision_half 6e-10 decision_hundredth 9e-10}}}]
}

test delays-4.2 {t_dac is the longest rail settling and the VCM hold added, not a VCM restore} -body {
    set design [shoal::delays::design [::delays_test::switch_results {ss_hot_low 3.5 ss_cold_low 2.25}]]
    lmap key {t_dac t_rail t_hold t_dac_switch} {dict get $design $key}
} -result {{ss_hot_low 21.5 ss_cold_low 17.25} {ss_hot_low 18 ss_cold_low 15} {ss_hot_low 3.5 ss_cold_low 2.25} {ss_hot_low {a vss} ss_cold_low {a ref}}}

test delays-4.2.1 {results without the VCM hold, or without its time at a corner, fail} -body {
    set results [::delays_test::switch_results {ss_hot_low 3.5 ss_cold_low 2.25}]
    set none    [dict replace $results switches [dict remove [dict get $results switches] hold]]
    set partial [::delays_test::switch_results {ss_hot_low 3.5}]
    list [::delays_test::failure {shoal::delays::design $none}] \
        [::delays_test::failure {shoal::delays::design $partial}]
} -result {{delays design: the sizer results have no 'switches hold settle'} {delays design: the VCM hold has no settling time at 'ss_cold_low'}}

test delays-4.3 {results without the bottom-sampled delay at a corner fail} -body {
    set record [shoal::sizer::read_results [file join $::root doc sizer sg13g2.results]]
    set results [dict get $record results]
    dict unset results switches t_first delays ss_cold_low
    shoal::delays::design $results
} -returnCodes error -result {delays design: the bottom-sampled step has no delay at 'ss_cold_low'}

test delays-4.3.1 {a design without t_rail or t_hold at a corner fails} -body {
    set design [::delays_test::design sg13g2]
    lmap key {t_rail t_hold} corner {ss_cold_low ss_hot_low} {
        set short $design
        dict unset short $key $corner
        list [::delays_test::failure {shoal::delays::check_design [dict remove $design $key]}] \
            [::delays_test::failure {shoal::delays::check_design $short}]
    }
} -result {{{delays design has no 't_rail' at 'ss_hot_low'} {delays design has no 't_rail' at 'ss_cold_low'}} {{delays design has no 't_hold' at 'ss_hot_low'} {delays design has no 't_hold' at 'ss_hot_low'}}}

test delays-4.3.2 {a t_rail or t_hold of zero, below zero or garbled fails, just above zero passes} -body {
    set design [::delays_test::design sg13g2]
    set rows {}
    foreach key {t_rail t_hold} corner {ss_cold_low ss_hot_low} {
        foreach value {0 1e-6 3.0x -0.5} {
            set changed [dict replace $design $key [dict replace [dict get $design $key] $corner $value]]
            if {[string is double -strict $value]} {
                set other [expr {$key eq "t_rail" ? "t_hold" : "t_rail"}]
                dict set changed t_dac $corner [expr {$value + [dict get $design $other $corner]}]
            }
            lappend rows [::delays_test::failure {shoal::delays::check_design $changed}]
        }
    }
    set rows
} -result {{delays design: t_rail at 'ss_cold_low' is not a positive time in ns: '0'} {no error} {delays design: t_rail at 'ss_cold_low' is not a positive time in ns: '3.0x'} {delays design: t_rail at 'ss_cold_low' is not a positive time in ns: '-0.5'} {delays design: t_hold at 'ss_hot_low' is not a positive time in ns: '0'} {no error} {delays design: t_hold at 'ss_hot_low' is not a positive time in ns: '3.0x'} {delays design: t_hold at 'ss_hot_low' is not a positive time in ns: '-0.5'}}

test delays-4.3.5 {a t_dac just off t_rail and t_hold added fails, just inside passes} -body {
    set design [::delays_test::design sg13g2]
    set sum [expr {[dict get $design t_rail ss_cold_low] + [dict get $design t_hold ss_cold_low]}]
    lmap offset {0 0.5e-9 -0.5e-9 2e-9 -2e-9} {
        set message [::delays_test::failure {shoal::delays::check_design \
            [dict set design t_dac ss_cold_low [expr {$sum + $offset}]]}]
        string match "no error" $message
    }
} -result {1 1 1 0 0}

test delays-4.3.3 {a design without t_rail fails the analysis before any log is read} -body {
    ::delays_test::analyse sg13g2 {} [dict remove [::delays_test::design sg13g2] t_rail]
} -returnCodes error -result {delays design has no 't_rail' at 'ss_hot_low'}

test delays-4.3.4 {the required figures carry the design's t_rail and t_hold at each corner} -body {
    set required [dict get [::delays_test::analyse sg13g2] required]
    lmap corner {ss_hot_low ss_cold_low} {
        list $corner {*}[lmap key {t_dac t_rail t_hold t_dac_switch} {dict get $required $corner $key}]
    }
} -result {{ss_hot_low 4.445289 3.9753 0.46998900000000005 {c3 vss}} {ss_cold_low 6.49171 3.46824 3.02347 {c3 vss}}}

test delays-4.4 {the chain takes the delay cell of the RTL, each cell loaded by the next} -body {
    lmap kit {sky130 sg13g2} {
        set lines [lsearch -all -inline -glob [split [shoal::delays::chain_deck $kit ss_cold_low] \n] Xdelay_*]
        list [llength $lines] [lindex $lines 4]
    }
} -result {{10 {Xdelay_5 tap4 0 0 vdd vdd tap5 sky130_fd_sc_hd__clkdlybuf4s50_1}} {10 {Xdelay_5 tap5 tap4 vdd 0 sg13g2_dlygate4sd3_1}}}

test delays-4.5 {a chain of a named cell takes that cell} -body {
    lindex [lsearch -all -inline -glob [split [shoal::delays::chain_deck sky130 tt sky130_fd_sc_hd__dlygate4sd3_1] \n] Xdelay_*] 0
} -result {Xdelay_1 tap0 0 0 vdd vdd tap1 sky130_fd_sc_hd__dlygate4sd3_1}

test delays-4.6 {a cell pin that is neither given nor a supply fails} -body {
    shoal::delays::instance sky130 probe sky130_fd_sc_hd__or2_1 {A in X out}
} -returnCodes error -result {sky130_fd_sc_hd__or2_1: pin 'B' is neither given nor a supply}

test delays-4.7 {an unknown kit fails} -body {
    shoal::delays::liberty_file nokit tt
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test delays-4.8 {a missing comparator netlist fails before any run} -body {
    shoal::delays::size sg13g2 [file join $::delays_test::scratch run] [::delays_test::design sg13g2] \
        [file join $::delays_test::scratch none.spice]
} -returnCodes error -match glob -result {comparator netlist '*none.spice' is missing: run make netlist KIT=sg13g2}

# ---------------------------------------------------------------------------
# Analysis of the stored runs
# ---------------------------------------------------------------------------

test delays-5.1 {the stored SG13G2 runs give the lengths and their parameter lines} -body {
    set result [::delays_test::analyse sg13g2]
    list [::delays_test::picked [dict get $result lengths] first] \
        [::delays_test::picked [dict get $result lengths] loop] \
        [::delays_test::picked [dict get $result lengths] timeout] [dict get $result params] \
        [dict get $result misses]
} -result {{2 ss_cold_low {ss_hot_low 1 ss_cold_low 2}} {1 ss_hot_low {ss_hot_low 1 ss_cold_low 1}} {2 ss_hot_low {ss_hot_low 2 ss_cold_low 2}} {{dly_wn 0.3 {set by hand, short NMOS}} {dly_wp 0.6 {set by hand, short PMOS}} {dly_l 0.13 {set by hand, kit's least length}} {dly_limit_w 0.3 {set by hand, current limit and restore}} {dly_limit_lp 1.5 {set by hand, PMOS current limit}} {dly_limit_ln 4 {set by hand, NMOS current limit}} {dly_load_w 1.5 {set by hand, ramp load, each polarity}} {dly_load_l 1.5 {set by hand, ramp load, square}} {dly_restore_l 1 {set by hand, restoring inverter, long against crowbar current}} {dly_first_cells 2 {bottom-sampled step, ss_cold_low}} {dly_loop_cells 1 {rail settling, ss_hot_low and ss_cold_low}} {logic_timeout_length 2 {comparator decision at 1/4 LSB, ss_hot_low and ss_cold_low}}} {}}

test delays-5.2 {the SG13G2 budget fits at both slow corners} -body {
    set result [::delays_test::analyse sg13g2]
    lmap corner {ss_hot_low ss_cold_low} {
        set budget [dict get $result budget $corner]
        list [format %.1f [dict get $budget total]] [format %.3f [dict get $result logic $corner total]]
    }
} -result {{194.4 1.979} {138.5 1.976}}

test delays-5.3 {the stored SKY130 runs on the earlier switch times fail the budget, with the loop that the slow Liberty gives} -body {
    ::delays_test::analyse sky130 "" [::delays_test::design sky130 over_budget_design]
} -returnCodes error -result {loop budget at ss_hot_low: 340.6 ns for the first delay and 9 compares of 31.65 ns exceeds the 300 ns that a CLK high time of 500 ns leaves (also: with the delays of sky130_fd_sc_hd__ss_100C_1v60.lib the loop takes 341.2 ns at ss_hot_low, over the 300 ns allowed)}

test delays-5.4 {a failed budget carries the step's figures in its error code} -body {
    catch {::delays_test::analyse sky130 "" [::delays_test::design sky130 over_budget_design]} message options
    lassign [dict get $options -errorcode] system part check figures
    list $system $part $check [dict get $figures met] [dict get $figures params] \
        [format %.1f [dict get $figures budget ss_hot_low total]]
} -result {SHOAL DELAYS BUDGET 0 {{dly_wn 0.42 {set by hand, short NMOS}} {dly_wp 0.84 {set by hand, short PMOS}} {dly_l 0.15 {set by hand, kit's least length}} {dly_limit_w 0.42 {set by hand, current limit and restore, least width}} {dly_limit_lp 1.5 {set by hand, PMOS current limit}} {dly_limit_ln 5 {set by hand, NMOS current limit}} {dly_load_w 1.5 {set by hand, ramp load, each polarity}} {dly_load_l 1.5 {set by hand, ramp load, square}} {dly_restore_l 1 {set by hand, restoring inverter, long against crowbar current}} {dly_first_cells 7 {bottom-sampled step, ss_cold_low}} {dly_loop_cells 2 {rail settling, ss_hot_low and ss_cold_low}} {logic_timeout_length 2 {comparator decision at 1/4 LSB, ss_hot_low and ss_cold_low}}} 340.6}

test delays-5.5 {a missing log fails} -body {
    ::delays_test::analyse sg13g2 [dict remove [::delays_test::stored sg13g2] chain_tt]
} -returnCodes error -result {no log of the delays run 'chain_tt'}

test delays-5.6 {a garbled or cut log fails} -body {
    set logs [::delays_test::stored sg13g2]
    set cut [dict get $logs comparator_ss_cold_low]
    list [::delays_test::failure {::delays_test::analyse sg13g2 [::delays_test::replaced $logs chain_ss_hot_low cell_rise nan]}] \
        [::delays_test::failure {::delays_test::analyse sg13g2 [dict replace $logs comparator_ss_cold_low \
            [string range $cut 0 [string first reset_hundredth $cut]-1]]}] \
        [::delays_test::failure {::delays_test::analyse sg13g2 [::delays_test::replaced $logs chain_tt cell_fall -1e-10]}]
} -result {{chain_ss_hot_low: value of 'cell_rise' is not a number: nan} {comparator_ss_cold_low: no 'reset_hundredth' in the log} {chain_tt: cell_fall is not positive: -1e-10}}

test delays-5.7 {a decision that left OUTP low fails} -body {
    ::delays_test::analyse sg13g2 [::delays_test::replaced [::delays_test::stored sg13g2] comparator_ss_hot_low outp_quarter 0.1]
} -returnCodes error -result {comparator_ss_hot_low: OUTP is low after a positive input of 0.25 LSB}

test delays-5.8 {a decision time unlike the noise step's fails} -body {
    ::delays_test::analyse sg13g2 [::delays_test::scaled [::delays_test::stored sg13g2] comparator_ss_cold_low decision_half 1.03]
} -returnCodes error -result {comparator_ss_cold_low: decision at 0.5 LSB of 0.68 ns, the noise step gave 0.6602 ns}

test delays-5.9 {the hand check fails a delay cell twice or half as slow as its Liberty} -body {
    set logs [::delays_test::stored sg13g2]
    list [::delays_test::failure {::delays_test::analyse sg13g2 [::delays_test::scaled $logs chain_tt cell_rise 2]}] \
        [::delays_test::failure {::delays_test::analyse sg13g2 [::delays_test::scaled $logs chain_tt cell_fall 0.5]}]
} -result {{hand check of the delay cell at tt: simulated rise delay 0.6846 ns against 0.3518 ns in sg13g2_stdcell_typ_1p20V_25C.lib, a ratio of 1.946 outside 0.6 to 1.25} {hand check of the delay cell at tt: simulated fall delay 0.1778 ns against 0.3679 ns in sg13g2_stdcell_typ_1p20V_25C.lib, a ratio of 0.483 outside 0.6 to 1.25}}

test delays-5.10 {the hand check states its table and indices} -body {
    set hand [dict get [::delays_test::analyse sg13g2] hand]
    list [dict get $hand liberty] [dict get $hand load] [dict get $hand rise slews] [dict get $hand rise loads] \
        [format %.3f [dict get $hand rise ratio]] [format %.3f [dict get $hand fall ratio]]
} -result {sg13g2_stdcell_typ_1p20V_25C.lib 0.00150175 {0.0186 0.0966} {0.001 0.0234} 0.973 0.967}

test delays-5.11 {a slow delay cell far from the slow Liberty is a miss, not a failure} -body {
    set logs [::delays_test::stored sg13g2]
    foreach corner {ss_hot_low ss_cold_low} {
        foreach edge {rise fall} {
            set logs [::delays_test::scaled $logs chain_$corner cell_$edge 0.55]
        }
    }
    set result [::delays_test::analyse sg13g2 $logs]
    list [dict get $result lengths first length] [dict get $result misses]
} -result {2 {{the delay cell's rise delay at ss_hot_low is 0.296 ns, 0.53 times the 0.556 ns of sg13g2_stdcell_slow_1p08V_125C.lib} {the delay cell's fall delay at ss_hot_low is 0.312 ns, 0.53 times the 0.589 ns of sg13g2_stdcell_slow_1p08V_125C.lib} {the delay cell's rise delay at ss_cold_low is 0.234 ns, 0.43 times the 0.548 ns of sg13g2_stdcell_slow_1p08V_125C.lib} {the delay cell's fall delay at ss_cold_low is 0.254 ns, 0.44 times the 0.582 ns of sg13g2_stdcell_slow_1p08V_125C.lib}}}

test delays-5.12 {the logic path names its cells and takes the slew of VALID} -body {
    set logic [dict get [::delays_test::analyse sg13g2] logic ss_cold_low]
    list [dict get $logic liberty] [lmap stage [dict get $logic stages] {dict get $stage cell}] \
        [format %.4f [dict get [lindex [dict get $logic stages] 0] slew]]
} -result {sg13g2_stdcell_slow_1p08V_125C.lib {sg13g2_or2_1 sg13g2_dlygate4sd3_1 sg13g2_dfrbpq_1 sg13g2_nand2_1 sg13g2_inv_1 sg13g2_nor3_1 sg13g2_nor3_1 sg13g2_inv_1} 0.0475}

test delays-5.13 {valid_any drives two delay cells and two NOR inputs, the state delay nine flip-flop clocks} -body {
    set file [shoal::delays::liberty_file sky130 ss_hot_low]
    set stages [dict get [shoal::delays::latency sky130 ss_hot_low 0.05] stages]
    set pin [lmap {cell name} {sky130_fd_sc_hd__clkdlybuf4s50_1 A sky130_fd_sc_hd__nor2_1 B
            sky130_fd_sc_hd__nor3_1 B sky130_fd_sc_hd__dfrtp_1 CLK} {
        shoal::delays::pin_capacitance $file $cell $name
    }]
    set valid [expr {2 * [lindex $pin 0] + [lindex $pin 1] + [lindex $pin 2]}]
    set state [expr {9 * [lindex $pin 3]}]
    list [lmap stage [lrange $stages 0 1] {dict get $stage instance}] \
        [expr {abs([dict get [lindex $stages 0] load] - $valid) < 1e-12}] \
        [expr {abs([dict get [lindex $stages 1] load] - $state) < 1e-12}] \
        [format %.5f [dict get [lindex $stages 1] load]]
} -result {{valid_gate state_delay} 1 1 0.01524}

test delays-5.14 {the stored SKY130 runs give the lengths and fit the budget at both slow corners} -body {
    set result [::delays_test::analyse sky130]
    list [::delays_test::picked [dict get $result lengths] first] \
        [::delays_test::picked [dict get $result lengths] loop] [dict get $result misses] \
        {*}[lmap corner {ss_hot_low ss_cold_low} {
            format %.1f [dict get $result budget $corner total]
        }]
} -result {{2 ss_cold_low {ss_hot_low 1 ss_cold_low 2}} {1 ss_hot_low {ss_hot_low 1 ss_cold_low 1}} {} 178.1 160.9}

# A listed miss. The SKY130 ss models give the pfet_01v8_hvt of W 0.42 um
# and L 0.5 um in dlygate4sd3_1 a threshold near zero, so that cell
# simulates at about a third of its slow Liberty delay. The project's
# delay cell is another, and the stored chains of this one are kept in
# sky130_dlygate4sd3_chain_*.out.
test delay_cell_slow_liberty {SKY130's dlygate4sd3_1 simulates within the hand window of its slow Liberty} -body {
    set cell sky130_fd_sc_hd__dlygate4sd3_1
    set departures {}
    foreach corner {ss_hot_low ss_cold_low} {
        set log [shoal::spice::read_text [file join $::delays_test::cases sky130_dlygate4sd3_chain_$corner.out]]
        set chain [shoal::delays::read_chain [dict create chain_$corner $log] $corner]
        set against [shoal::delays::against_liberty sky130 $corner $chain $cell]
        foreach edge {rise fall} {
            set ratio [dict get $against $edge ratio]
            if {$ratio < 0.6 || $ratio > 1.25} {
                lappend departures [format "%s %s %.2f" $corner $edge $ratio]
            }
        }
    }
    set departures
} -result {}

# ---------------------------------------------------------------------------
# Parameter file and results
# ---------------------------------------------------------------------------

proc ::delays_test::results {} {
    set record [shoal::sizer::read_results [file join $::root doc sizer sg13g2.results]]
    set results [dict get $record results]
    dict set results delays [::delays_test::analyse sg13g2]
    return $results
}

test delays-6.1 {the parameter file holds the three lengths under their comments, after the delay cell's sizes} -body {
    set path [shoal::sizer::write_params sg13g2 [::delays_test::results] \
        [file join $::delays_test::scratch lengths.param]]
    lrange [split [string trim [shoal::spice::read_text $path]] \n] end-8 end
} -result {{* ---------------------------------------------------------------------------} {* Delays of the loop, lengths in delay cells} {* ---------------------------------------------------------------------------} {* bottom-sampled step, ss_cold_low} {.param dly_first_cells      = 2} {* rail settling, ss_hot_low and ss_cold_low} {.param dly_loop_cells       = 1} {* comparator decision at 1/4 LSB, ss_hot_low and ss_cold_low} {.param logic_timeout_length = 2}}

test delays-6.2 {a length that is not a whole number of cells fails} -body {
    set results [::delays_test::results]
    dict set results delays params {{logic_loop_length 20.5 {rail settling, ss_cold_low}}}
    shoal::sizer::write_params sg13g2 $results [file join $::delays_test::scratch half.param]
} -returnCodes error -result {parameter 'logic_loop_length' is not a length in delay cells: 20.5}

# Copy of a kit's committed results
proc ::delays_test::committed_copy {kit path} {
    set record [shoal::sizer::read_results [file join $::root doc sizer $kit.results]]
    shoal::spice::write $path "# [file tail $path]   copy of doc/sizer/$kit.results\n$record\n"
    return $path
}

# Runs shoal::sizer::rerun on copies of the committed files, with the
# step's runs stood in for by the stored logs, and its design by the
# stored design of that name where one is given. The copy of the results
# before the run is kept as before.results.
proc ::delays_test::rerun {step {kit sg13g2} {name ""}} {
    variable scratch
    variable stand_in
    set copy [file join $scratch rerun_$kit]
    file mkdir $copy
    committed_copy $kit [file join $copy $kit.results]
    file copy -force [file join $copy $kit.results] [file join $copy before.results]
    file copy -force [file join $::root params $kit.param] [file join $copy $kit.param]
    set stand_in [expr {$name eq "" ? "" : [design $kit $name]}]
    rename ::shoal::delays::size ::delays_test::size
    proc ::shoal::delays::size {kit folder design netlist args} {
        if {$::delays_test::stand_in ne ""} {
            set design $::delays_test::stand_in
        }
        return [analyse $kit $design [::delays_test::stored $kit]]
    }
    set status [catch {shoal::sizer::rerun $kit $step [file join $copy $kit.results] \
        [file join $copy $kit.param] [file join $copy run]} result]
    rename ::shoal::delays::size ""
    rename ::delays_test::size ::shoal::delays::size
    return [list $status $result $copy]
}

test delays-6.3 {the step alone replaces its figures and leaves the rest of the results and parameters} -body {
    lassign [::delays_test::rerun delays] status result copy
    set before [shoal::sizer::read_results [file join $copy before.results]]
    set after  [shoal::sizer::read_results [file join $copy sg13g2.results]]
    set old [split [string trim [shoal::spice::read_text [file join $::root params sg13g2.param]]] \n]
    set new [split [string trim [shoal::spice::read_text [file join $copy sg13g2.param]]] \n]
    list $status [expr {[dict get $after commit] eq [dict get $before commit]}] \
        [dict get $after command] [dict get $after results delays command] \
        [expr {[dict remove [dict get $after results] delays] eq [dict remove [dict get $before results] delays]}] \
        [expr {$new eq $old}] [lindex $new end-7]
} -output "sizer: sg13g2 delay chains\n" -result {0 1 {make size KIT=sg13g2} {tclsh bin/shoal size --kit sg13g2 --step delays} 1 1 {* Delays of the loop, lengths in delay cells}}

# The committed parameter file ends in the nine lines of the lengths
test delays-6.4 {a step alone that fails its budget records itself, writes no lengths and fails} -body {
    lassign [::delays_test::rerun delays sky130 over_budget_design] status result copy
    set after [shoal::sizer::read_results [file join $copy sky130.results]]
    set old [split [string trim [shoal::spice::read_text [file join $::root params sky130.param]]] \n]
    set new [split [string trim [shoal::spice::read_text [file join $copy sky130.param]]] \n]
    list $status [string range $result 0 38] [dict get $after results delays met] \
        [llength [lsearch -all -regexp $new {^\.param (logic|dly)_}]] [expr {$new eq [lrange $old 0 end-30]}]
} -output "sizer: sky130 delay chains\n" -result {1 {delays step: loop budget at ss_hot_low:} 0 0 1}

test delays-6.5 {only the array steps and the delays step run alone} -body {
    lrange [::delays_test::rerun switches] 0 1
} -result {1 {sizer: only the array steps and the delays step run alone, not 'switches'}}

# Runs shoal::sizer::rerun of the array steps on copies of the committed
# SG13G2 files, the array steps stood in for by the committed switches
# with a VCM hold of 0.5 and 0.75 ns, and the delays step by the stored
# logs on the stored design. Both stand-ins record what they are given.
proc ::delays_test::rerun_array {} {
    variable scratch
    variable given
    variable switches
    set copy [file join $scratch rerun_array]
    file mkdir $copy
    committed_copy sg13g2 [file join $copy sg13g2.results]
    file copy -force [file join $copy sg13g2.results] [file join $copy before.results]
    file copy -force [file join $::root params sg13g2.param] [file join $copy sg13g2.param]
    set switches [dict get [shoal::sizer::read_results [file join $copy before.results]] results switches]
    dict set switches hold settle {ss_hot_low 0.5 ss_cold_low 0.75}
    set given [dict create]

    rename ::shoal::sizer::Array ::delays_test::Array
    proc ::shoal::sizer::Array {kit folder netlist mismatch} {
        dict set ::delays_test::given array [dict create kit $kit folder $folder netlist $netlist mismatch $mismatch]
        return [dict create switches $::delays_test::switches]
    }
    rename ::shoal::delays::size ::delays_test::size
    proc ::shoal::delays::size {kit folder design netlist args} {
        dict set ::delays_test::given delays [dict create folder $folder design $design]
        return [analyse $kit [::delays_test::design $kit] [::delays_test::stored $kit]]
    }
    set status [catch {shoal::sizer::rerun sg13g2 array [file join $copy sg13g2.results] \
        [file join $copy sg13g2.param] [file join $copy run]} result]
    rename ::shoal::sizer::Array ""
    rename ::delays_test::Array ::shoal::sizer::Array
    rename ::shoal::delays::size ""
    rename ::delays_test::size ::shoal::delays::size
    return [list $status $result $copy]
}

test delays-6.5.1 {the array steps run again take the committed mismatch and record their run, and the delays step follows on their hold} -body {
    lassign [::delays_test::rerun_array] status result copy
    set before [shoal::sizer::read_results [file join $copy before.results]]
    set after  [shoal::sizer::read_results [file join $copy sg13g2.results]]
    set array  [dict get $::delays_test::given array]
    set delays [dict get $::delays_test::given delays]
    set design [dict get $delays design]
    set sums [lmap corner {ss_hot_low ss_cold_low} {
        expr {[dict get $design t_dac $corner] == [dict get $design t_rail $corner] + [dict get $design t_hold $corner]}
    }]
    list $status [dict get $array kit] [file tail [dict get $array folder]] \
        [::shoal::netlist::relative [dict get $array netlist]] \
        [expr {[dict get $array mismatch] eq [dict get $before results mismatch]}] \
        [file tail [file dirname [dict get $delays folder]]]/[file tail [dict get $delays folder]] \
        [dict get $design t_hold] $sums [dict get $after results switches hold settle] \
        [dict get $after results array_run command] [dict get $after results delays command] \
        [regexp {^[0-9a-f]+( with uncommitted changes)?$} [dict get $after results array_run commit]] \
        [expr {[dict get $after commit] eq [dict get $before commit]}] [dict get $after command]
} -output "sizer: sg13g2 delay chains\n" -result {0 sg13g2 run build/netlist/sg13g2/sar8_comparator.spice 1 run/delays {ss_hot_low 0.5 ss_cold_low 0.75} {1 1} {ss_hot_low 0.5 ss_cold_low 0.75} {tclsh bin/shoal size --kit sg13g2 --step array} {tclsh bin/shoal size --kit sg13g2 --step array} 1 1 {make size KIT=sg13g2}}

test delays-6.6 {the delays of a whole run carry the run's commit and command} -body {
    set path [shoal::sizer::write_results sg13g2 [dict create measured {} delays {params {} met 1}] \
        [file join $::delays_test::scratch whole.results]]
    set record [shoal::sizer::read_results $path]
    list [dict get $record results delays command] \
        [expr {[dict get $record results delays commit] eq [dict get $record commit]}]
} -result {{make size KIT=sg13g2} 1}

# Runs shoal::sizer::run with every step stood in for, the delays step
# recording what it was given
proc ::delays_test::whole_run {} {
    set stand_ins {
        ::shoal::comparator::size {kit folder} {
            return {netlist comparator.spice noise {ss_hot_low {decision_half 5e-10 decision_hundredth 7e-10}
                ss_cold_low {decision_half 6e-10 decision_hundredth 9e-10}}}
        }
        ::shoal::noise::trnoise {kit noise} {return {params {}}}
        ::shoal::noise::check {kit folder netlist source} {return {}}
        ::shoal::noise::decision {kit folder netlist source noise} {return {ratio 1}}
        ::shoal::mismatch::run {kit folder} {return {}}
        ::shoal::unit::measure {kit folder netlist count switch} {
            return {ss_hot_low {c_switch 1e-15} ss_cold_low {c_switch 1e-15}}
        }
        ::shoal::unit::size {kit measured mismatch} {
            return {side 5 k 4 pad 0 corners {ss_hot_low {cp0 1e-13 cu 5e-14} ss_cold_low {cp0 1e-13 cu 5e-14}}}
        }
        ::shoal::switches::size {kit folder design} {
            return {t_track {time 100} t_first {delays {ss_hot_low 2 ss_cold_low 30}} records {
                {a ref} {bench rail settle {ss_hot_low 12 ss_cold_low 15}}}
                hold {settle {ss_hot_low 3 ss_cold_low 4.5}}}
        }
        ::shoal::sampling::size {kit folder design} {
            return {params {{smp_w 1.0 {input settling}} {smp_l 0.15 {least length}}}}
        }
        ::shoal::delays::size {kit folder design netlist args} {
            return [list met 1 folder [file tail $folder] design $design netlist $netlist]
        }
    }
    set index 0
    foreach {name arguments body} $stand_ins {
        rename $name ::delays_test::saved_$index
        proc $name $arguments $body
        incr index
    }
    set status [catch {shoal::sizer::run sg13g2 [file join $::delays_test::scratch whole]} result]
    set index 0
    foreach {name arguments body} $stand_ins {
        rename $name ""
        rename ::delays_test::saved_$index $name
        incr index
    }
    return [list $status $result]
}

test delays-6.7 {a whole run sizes the delays last, on the final switches with their hold and the sized comparator} -body {
    lassign [::delays_test::whole_run] status result
    set delays [dict get $result delays]
    list $status [dict get $delays folder] [dict get $delays netlist] [dict get $delays design t_first] \
        [dict get $delays design t_dac] [dict get $delays design t_rail] [dict get $delays design t_hold]
} -output {*sizer: sg13g2 delay chains*} -match glob -result {0 delays comparator.spice {ss_hot_low 2 ss_cold_low 30} {ss_hot_low 15 ss_cold_low 19.5} {ss_hot_low 12 ss_cold_low 15} {ss_hot_low 3 ss_cold_low 4.5}}

# ---------------------------------------------------------------------------
# Delay cell in the top
# ---------------------------------------------------------------------------

# The second simulation of the top delay cell: its delays between
# LOOP_START and LOOP_END in a transient of the whole top at tt, against
# the stage bench, whose edges come 40 ns apart. In the loop the cell's
# input stays high for about one delay, so its ramp has not reached the
# rail when the falling edge comes.
test delay_cell_fall {the loop cell's edges in the top lie within 20 % of the stage bench at tt} -body {
    set top [shoal::spice::figures [shoal::spice::read_text \
        [file join $::delays_test::cases sky130_top_loop_tt.out]] {loop_rise loop_fall} top]
    set stage [shoal::delays::read_stage [::delays_test::stored sky130] tt]
    set far {}
    foreach edge {rise fall} {
        set ratio [expr {1e9 * [dict get $top loop_$edge] / [dict get $stage $edge]}]
        if {abs($ratio - 1) > 0.2} {
            lappend far [format "%s %.3f" $edge $ratio]
        }
    }
    set far
} -result {}

cleanupTests
