# ---------------------------------------------------------------------------
# sweep.test   tests of the transistor-level sweep bench
# ---------------------------------------------------------------------------
#
# tests/cases/sweep/sky130_tt_count2.out is the log of a short run of the
# bench, two conversions on the SKY130 schematic at tt, read here without
# ngspice. The other logs there are copies of it edited by hand. The
# array is a hand-made one of 55.125 fF units and Cp of 3.4559 units.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::sweep_test {
    variable cases   [file join $::root tests cases sweep]
    variable scratch [file join $::root build tests sweep]
    variable unit    55.125e-15
    variable ratio   3.455896096145125
    file delete -force $scratch
    file mkdir $scratch
}

# Hand-made capacitances in the form that shoal::array::measure returns
proc ::sweep_test::capacitances {} {
    variable unit
    variable ratio
    set units  {A 32 B 32 C 32 C4 16 C3 8 C2 4 C1 2 C0 1 T 1}
    set bottom {A 13.2 B 13.2 C 13.2 C4 7.6 C3 5.2 C2 2.7 C1 9.8 C0 5.1 T 11.9}
    set result [dict create]
    foreach side {p n} extra {0 1.3} {
        set sum 0.0
        foreach {group count} $units {
            dict set result top $side $group [expr {$count * $unit}]
            dict set result bottom $side $group [expr {([dict get $bottom $group] + $extra) * 1e-15}]
            set sum [expr {$sum + $count * $unit}]
        }
        dict set result cp $side [expr {$ratio * $unit}]
        dict set result total $side [expr {$sum + $ratio * $unit}]
    }
    return $result
}

proc ::sweep_test::array {} {
    return [shoal::array::model [capacitances] 4]
}

proc ::sweep_test::text {{name sky130_tt_count2.out}} {
    variable cases
    return [shoal::spice::read_text [file join $cases $name]]
}

proc ::sweep_test::log {{text ""}} {
    if {$text eq ""} {
        set text [text]
    }
    return [shoal::sweep::read_log $text 2 stored]
}

# Results of the stored run with some figures set, at a corner
proc ::sweep_test::analyse {{changes {}} {corner tt} {log ""}} {
    if {$log eq ""} {
        set log [log]
    }
    dict for {name value} $changes {
        dict set log values $name $value
    }
    return [shoal::sweep::analyse $log [shoal::sweep::inputs 2] 1.8 [array] $corner]
}

proc ::sweep_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The value of a script, or its error
proc ::sweep_test::outcome {script} {
    catch {uplevel 1 $script} value
    return $value
}

proc ::sweep_test::figure {result name {format %.4f}} {
    return [format $format [dict get $result figures $name]]
}

# Figure changes that set the bits of one conversion to a code
proc ::sweep_test::coded {number code {kind bit}} {
    set changes {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend changes ${kind}_${bit}_$number [expr {$code >> $bit & 1 ? 1.8 : 0.0}]
    }
    return $changes
}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

test sweep-1.1 {outside signoff the kit and corner set the run, the rest its defaults} -body {
    set settings [shoal::sweep::settings {--kit sky130 --corner tt} {}]
    list [dict get $settings mode] [dict get $settings corner] [dict get $settings vdd] \
        [shoal::netlist::relative [dict get $settings netlist]] \
        [shoal::netlist::relative [dict get $settings folder]] \
        [shoal::netlist::relative [dict get $settings header]] \
        [dict get $settings count] [dict get $settings scale]
} -result {own tt 1.8 build/netlist/sky130/sar8.spice build/sweep/sky130_tt build/sweep/sky130_tt/header.spice 32 1}

test sweep-1.2 {a netlist, a folder, a count and a scale are taken} -body {
    set settings [shoal::sweep::settings [list --kit sg13g2 --corner ss_hot_low \
        --netlist $sweep_test::scratch/top.spice --out $sweep_test::scratch/run --count 2 --scale 0.25] {}]
    list [dict get $settings vdd] [shoal::netlist::relative [dict get $settings netlist]] \
        [shoal::netlist::relative [dict get $settings folder]] [dict get $settings count] [dict get $settings scale]
} -result {1.08 build/tests/sweep/top.spice build/tests/sweep/run 2 0.25}

test sweep-1.3 {--count takes 1 to 32} -body {
    lmap count {0 1 32 33 two} {
        sweep_test::outcome {dict get [shoal::sweep::settings [list --kit sky130 --corner tt --count $count] {}] count}
    }
} -result {{--count takes 1 to 32, not '0'} 1 32 {--count takes 1 to 32, not '33'} {--count takes 1 to 32, not 'two'}}

test sweep-1.4 {--scale takes a share above 0 and at most 1} -body {
    lmap scale {0 0.0001 1 1.0001 -0.25 quarter} {
        sweep_test::outcome {dict get [shoal::sweep::settings [list --kit sky130 --corner tt --scale $scale] {}] scale}
    }
} -result {{--scale takes a share of the steps above 0 and at most 1, not '0'} 0.0001 1 {--scale takes a share of the steps above 0 and at most 1, not '1.0001'} {--scale takes a share of the steps above 0 and at most 1, not '-0.25'} {--scale takes a share of the steps above 0 and at most 1, not 'quarter'}}

test sweep-1.4.1 {--high takes a CLK high time above 0 and at most the bench's 500 ns} -body {
    lmap high {0 148.4 500 500.1 -1 short} {
        sweep_test::outcome {format %.4g [dict get [shoal::sweep::settings [list --kit sky130 --corner ss_cold_low --high $high] {}] high]}
    }
} -result {{--high takes a CLK high time in ns above 0 and at most 500, not '0'} 1.484e-07 5e-07 {--high takes a CLK high time in ns above 0 and at most 500, not '500.1'} {--high takes a CLK high time in ns above 0 and at most 500, not '-1'} {--high takes a CLK high time in ns above 0 and at most 500, not 'short'}}

test sweep-1.4.2 {a crossing sets temperature, supply and passives on the locked corner, and names the run} -body {
    set settings [shoal::sweep::settings {--kit sky130 --corner ff_cold_high --temp 125 --vdd 1.62 --res high --cap high} {}]
    set point [dict get $settings point]
    list [dict get $settings corner] [dict get $settings vdd] [shoal::netlist::relative [dict get $settings folder]] \
        [lmap key {process temp vdd res cap} {dict get $point $key}]
} -result {ff_cold_high_temp=125_vdd=1.62_res=high_cap=high 1.62 build/sweep/sky130_ff_cold_high_temp=125_vdd=1.62_res=high_cap=high {ff 125 1.62 high high}}

test sweep-1.4.3 {a crossing of a wrong value fails, and a run without one keeps the locked corner} -body {
    list [sweep_test::failure {shoal::sweep::settings {--kit sky130 --corner tt --res typical} {}}] \
        [sweep_test::failure {shoal::sweep::settings {--kit sky130 --corner tt --vdd 0} {}}] \
        [sweep_test::failure {shoal::sweep::settings {--kit sky130 --corner tt --temp hot} {}}] \
        [dict get [shoal::sweep::settings {--kit sky130 --corner ss_cold_low} {}] point]
} -result {{--res takes low, nom or high, not 'typical'} {--vdd takes a number above 0, not '0'} {--temp takes a number, not 'hot'} {name ss_cold_low process ss vdd 1.62 temp -40 res high cap high}}

test sweep-1.5 {a wrong command line fails naming what is wrong} -body {
    lmap arguments {
        {--corner tt} {--kit nokit --corner tt} {--kit sky130 --corner typical} {--kit sky130}
        {--kit sky130 --corner tt --runs main} {--kit sky130 --corner} {--kit sky130 --kit sg13g2 --corner tt}
    } {
        sweep_test::failure {shoal::sweep::settings $arguments {}}
    }
} -result {{--kit is missing} {unknown kit 'nokit': known kits are sg13g2, sky130} {kit 'sky130' has no corner 'typical'} {--corner is missing, and SIGNOFF_DIR is not set} {unknown option '--runs'} {options come as --name value pairs} {--kit is given twice}}

# An environment as signoff gives it, with its header file
namespace eval ::sweep_test {
    variable header [file join $scratch header.spice]
    shoal::spice::write $header "* ss_hot_low\n.option seed=1 \n.temp 125\n.param vdd=1.62\n"
    variable environment [dict create SIGNOFF_DIR [file join $scratch signoff] SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST [file join $scratch cells.spice] SIGNOFF_CORNER ss_hot_low SIGNOFF_PROCESS ss \
        SIGNOFF_VDD 1.62 SIGNOFF_TEMP 125 PDK sky130A]
}

test sweep-1.6 {under signoff the environment sets the run and the header the supply} -body {
    set settings [shoal::sweep::settings {--kit sky130} $sweep_test::environment]
    list [dict get $settings mode] [dict get $settings corner] [dict get $settings vdd] \
        [shoal::netlist::relative [dict get $settings header]] [shoal::netlist::relative [dict get $settings netlist]] \
        [shoal::netlist::relative [dict get $settings folder]] [dict get $settings count] [dict get $settings scale]
} -result {signoff ss_hot_low 1.62 build/tests/sweep/header.spice build/tests/sweep/cells.spice build/tests/sweep/signoff 32 1}

test sweep-1.7 {under signoff the options of own runs are refused} -body {
    lmap arguments {{--kit sky130 --count 2} {--kit sky130 --corner tt} {--kit sky130 --scale 0.25} {--kit sky130 --high 200}
            {--kit sky130 --temp 125}} {
        sweep_test::failure {shoal::sweep::settings $arguments $sweep_test::environment}
    }
} -result {{--count is not taken under signoff, which sets the run (SIGNOFF_DIR is set)} {--corner is not taken under signoff, which sets the run (SIGNOFF_DIR is set)} {--scale is not taken under signoff, which sets the run (SIGNOFF_DIR is set)} {--high is not taken under signoff, which sets the run (SIGNOFF_DIR is set)} {--temp is not taken under signoff, which sets the run (SIGNOFF_DIR is set)}}

test sweep-1.8 {under signoff a missing variable, another kit's PDK or process, or another supply fails} -body {
    set environment $sweep_test::environment
    list [sweep_test::failure {shoal::sweep::settings {--kit sky130} [dict remove $environment SIGNOFF_HEADER]}] \
        [sweep_test::failure {shoal::sweep::settings {--kit sg13g2} $environment}] \
        [sweep_test::failure {shoal::sweep::settings {--kit sky130} [dict replace $environment SIGNOFF_PROCESS ff]}] \
        [sweep_test::failure {shoal::sweep::settings {--kit sky130} [dict replace $environment SIGNOFF_VDD 1.8]}] \
        [sweep_test::failure {shoal::sweep::settings {--kit sky130} [dict replace $environment SIGNOFF_CORNER slow]}]
} -result {{SIGNOFF_HEADER is not set, though SIGNOFF_DIR is} {kit sg13g2 is PDK ihp-sg13g2, signoff runs PDK sky130A} {corner ss_hot_low of kit sky130 is process ss, signoff runs ff: is --kit right?} {SIGNOFF_VDD is '1.8', the header's vdd 1.62} {kit 'sky130' has no corner 'slow'}}

test sweep-1.9 {the supply comes from one '.param vdd' line of the header} -body {
    list [shoal::sweep::supply ".temp 27\n.param vdd=1.2\n"] [shoal::sweep::supply ".PARAM VDD = 1.98\n"] \
        [sweep_test::failure {shoal::sweep::supply ".temp 27\n" header.spice}] \
        [sweep_test::failure {shoal::sweep::supply ".param vdd=1.8\n.param vdd=1.62\n" header.spice}] \
        [sweep_test::failure {shoal::sweep::supply ".param vdd=1.8v\n" header.spice}]
} -result {1.2 1.98 {header.spice has no '.param vdd' line} {header.spice sets vdd more than once} {header.spice sets vdd to '1.8v'}}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# A netlist that exists, since the deck only names it
namespace eval ::sweep_test {
    variable netlist [file join $scratch sar8.spice]
    shoal::spice::write $netlist "* empty\n"
    variable route 1.368576e-13
}

proc ::sweep_test::deck {{count 32} {scale 1} {kit sky130}} {
    variable header
    variable netlist
    variable route
    return [split [shoal::sweep::deck $kit tt $header $netlist 1.8 $route [shoal::sweep::inputs $count] $scale] \n]
}

test sweep-2.0 {a high time moves the clock's pulse, the DONE window and the hold read} -body {
    set shoal::sweep::high_time 1.5e-7
    set lines [sweep_test::deck 2]
    list [lsearch -inline -glob $lines "VCLK *"] [lsearch -inline -glob $lines "meas tran done_1 *"] \
        [lsearch -inline -glob $lines "meas tran hold_0_1 *"] [lsearch -inline -glob $lines "tran *"]
} -cleanup {
    set shoal::sweep::high_time ""
} -result {{VCLK    clk  0 pulse(0 {vdd} 0 100e-12 100e-12 1.499e-07 1e-6)} {meas tran done_1 when v(done)=0.9 rise=1 td=1.15e-06} {meas tran hold_0_1 find v(d0) at=2.149e-06} {tran 1e-09 3.152e-06 0 1e-09 uic}}

test sweep-2.1 {the deck takes the header, KLU, trtol 1, no bypass, the method and the cells, the library after the netlist} -body {
    lrange [sweep_test::deck 2] 1 5
} -match glob -result {{.include */build/tests/sweep/header.spice} {.options klu} {.option trtol=1 bypass=0 method=trap} {.include */build/tests/sweep/sar8.spice} {.include */sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}}

test sweep-2.2 {the supplies, the clock and the top with both top plates' wiring} -body {
    set lines [sweep_test::deck 2]
    lmap pattern {"Xdut *" "VDD *" "VREF *" "VCM *" "VCLK *" "Croute_p *" "Croute_n *"} {
        lsearch -inline -glob $lines $pattern
    }
} -result {{Xdut    vinp vinn clk d7 d6 d5 d4 d3 d2 d1 d0 done vref vcm vdd 0 sar8} {VDD     vdd  0 {vdd}} {VREF    vref 0 {vdd}} {VCM     vcm  0 {vdd/2}} {VCLK    clk  0 pulse(0 {vdd} 0 100e-12 100e-12 4.999e-07 1e-6)} {Croute_p xdut.top_p 0 1.369e-13} {Croute_n xdut.top_n 0 1.369e-13}}

test sweep-2.3 {the inputs start at mid-scale and hold one slice's midpoint a period} -body {
    set lines [sweep_test::deck 2]
    list [lsearch -inline -glob $lines "VINP *"] [lsearch -inline -glob $lines "VINN *"]
} -result {{VINP    vinp 0 pwl(0 0.9 1e-06 0.9 1.001e-06 0.028125 2e-06 0.028125 2.001e-06 0.084375)} {VINN    vinn 0 pwl(0 0.9 1e-06 0.9 1.001e-06 1.771875 2e-06 1.771875 2.001e-06 1.715625)}}

test sweep-2.4 {over the whole sweep the difference is the input times VDD and the common mode VDD/2} -body {
    set lines [sweep_test::deck]
    regexp {pwl\((.*)\)} [lsearch -inline -glob $lines "VINP *"] -> positive
    regexp {pwl\((.*)\)} [lsearch -inline -glob $lines "VINN *"] -> negative
    set worst 0.0
    set index 0
    set inputs [concat 0.0 [shoal::sweep::inputs]]
    foreach {time p} $positive {other n} $negative {
        if {$time != $other} {
            error "VINP and VINN change at other times"
        }
        if {$index % 2 == 0} {
            set input [lindex $inputs [expr {$index / 2}]]
            set worst [expr {max($worst, abs($p - $n - 1.8 * $input), abs(($p + $n) / 2 - 0.9))}]
        }
        incr index
    }
    list [expr {$index}] [expr {$worst < 1e-9}] [lrange $positive end-3 end]
} -result {65 1 {3.2e-05 1.715625 3.2001e-05 1.771875}}

test sweep-2.5 {the run stops 2 ns after the falling edge of CLK that follows the last conversion} -body {
    list [lsearch -inline -glob [sweep_test::deck] "tran *"] [lsearch -inline -glob [sweep_test::deck 2] "tran *"] \
        [lsearch -inline -glob [sweep_test::deck 2 0.25] "tran *"]
} -result {{tran 1e-09 3.3502e-05 0 1e-09 uic} {tran 1e-09 3.502e-06 0 1e-09 uic} {tran 2.5e-10 3.502e-06 0 2.5e-10 uic}}

test sweep-2.6 {SG13G2 takes the conversion bench's settings of its kit, and its cells} -body {
    set lines [sweep_test::deck 2 1 sg13g2]
    list [lsearch -inline -glob $lines "tran *"] [lsearch -inline -glob $lines ".option trtol=*"] [lindex $lines 5]
} -match glob -result {{tran 1e-09 3.502e-06 0 1e-09 uic} {.option trtol=1 bypass=0 method=gear rshunt=1e10} {.include */ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice}}

test sweep-2.7 {each conversion measures DONE, D at DONE and before the next falling edge, and three charges} -body {
    set lines [sweep_test::deck]
    set measures [lsearch -all -inline -glob $lines "meas tran *"]
    list [llength $measures] [lsearch -all -inline -glob $measures "meas tran *_32 *"]
} -result {640 {{meas tran done_32 when v(done)=0.9 rise=1 td=3.25e-05} {meas tran bit_7_32 find v(d7) at=$&done_32} {meas tran bit_6_32 find v(d6) at=$&done_32} {meas tran bit_5_32 find v(d5) at=$&done_32} {meas tran bit_4_32 find v(d4) at=$&done_32} {meas tran bit_3_32 find v(d3) at=$&done_32} {meas tran bit_2_32 find v(d2) at=$&done_32} {meas tran bit_1_32 find v(d1) at=$&done_32} {meas tran bit_0_32 find v(d0) at=$&done_32} {meas tran hold_7_32 find v(d7) at=3.3499e-05} {meas tran hold_6_32 find v(d6) at=3.3499e-05} {meas tran hold_5_32 find v(d5) at=3.3499e-05} {meas tran hold_4_32 find v(d4) at=3.3499e-05} {meas tran hold_3_32 find v(d3) at=3.3499e-05} {meas tran hold_2_32 find v(d2) at=3.3499e-05} {meas tran hold_1_32 find v(d1) at=3.3499e-05} {meas tran hold_0_32 find v(d0) at=3.3499e-05} {meas tran vref_charge_32 integ i(vref) from=3.2e-05 to=3.3e-05} {meas tran vdd_charge_32 integ i(vdd) from=3.2e-05 to=3.3e-05} {meas tran vcm_charge_32 integ i(vcm) from=3.2e-05 to=3.3e-05}}}

test sweep-2.8 {the first conversion's windows, one thread and the resource figures} -body {
    set lines [sweep_test::deck]
    list [lsearch -inline -glob $lines "meas tran done_1 *"] [lsearch -inline -glob $lines "meas tran hold_0_1 *"] \
        [lsearch -inline -glob $lines "meas tran vcm_charge_1 *"] [lsearch -inline -exact $lines "set num_threads=1"] \
        [lsearch -inline -exact $lines "rusage all"] [lsearch -all -inline -glob $lines "print *"]
} -result {{meas tran done_1 when v(done)=0.9 rise=1 td=1.5e-06} {meas tran hold_0_1 find v(d0) at=2.499e-06} {meas tran vcm_charge_1 integ i(vcm) from=1e-06 to=2e-06} {set num_threads=1} {rusage all} {}}

test sweep-2.9 {a missing header or netlist, or no input, fails} -body {
    list [sweep_test::failure {shoal::sweep::deck sky130 tt [file join $sweep_test::scratch none.spice] \
            $sweep_test::netlist 1.8 1e-13 {0.5}}] \
        [sweep_test::failure {shoal::sweep::deck sky130 tt $sweep_test::header \
            [file join $sweep_test::scratch none.spice] 1.8 1e-13 {0.5}}] \
        [sweep_test::failure {shoal::sweep::deck sky130 tt $sweep_test::header $sweep_test::netlist 1.8 1e-13 {}}]
} -result {{header build/tests/sweep/none.spice is missing} {netlist build/tests/sweep/none.spice is missing} {the sweep has no input}}

# ---------------------------------------------------------------------------
# Stored log
# ---------------------------------------------------------------------------

test sweep-3.1 {the stored log gives every figure and ngspice's CPU and time points} -body {
    set log [sweep_test::log]
    list [dict size [dict get $log values]] [dict get $log failed] [dict get $log values done_1] \
        [dict get $log values hold_2_2] [dict get $log values vcm_charge_2] [dict get $log cpu] [dict get $log points]
} -result {40 {} 1.585213e-6 1.799999 3.2412e-14 222.939 16163}

test sweep-3.2 {a missing figure fails naming it} -body {
    sweep_test::failure {sweep_test::log [sweep_test::text sky130_tt_missing.out]}
} -result {stored: no 'done_2' in the log}

test sweep-3.3 {a figure printed twice fails naming it} -body {
    sweep_test::failure {sweep_test::log [sweep_test::text sky130_tt_repeated.out]}
} -result {stored: 'bit_3_1' is printed twice}

test sweep-3.4 {a garbled figure fails naming it} -body {
    sweep_test::failure {sweep_test::log [sweep_test::text sky130_tt_garbled.out]}
} -result {stored: value of 'vref_charge_2' is not a number: -3.28370e-1Z from=  2.00000e-06 to=  3.00000e-06}

test sweep-3.5 {a failed measure and the reads at its time are listed, their follow-on errors are not errors} -body {
    set log [sweep_test::log [sweep_test::text sky130_tt_failed_measure.out]]
    list [dict get $log failed] [dict exists $log values done_2] [dict exists $log values hold_7_2]
} -result {{bit_0_2 bit_1_2 bit_2_2 bit_3_2 bit_4_2 bit_5_2 bit_6_2 bit_7_2 done_2} 0 1}

test sweep-3.6 {an error line of ngspice fails quoting it} -body {
    sweep_test::failure {sweep_test::log [sweep_test::text sky130_tt_error.out]}
} -result {stored: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 2.04817e-06, timestep = 1.25e-20: trouble with node "xdut.top_p"'}

test sweep-3.7 {an error that no failed measure explains fails, though it reads like a follow-on} -body {
    list [sweep_test::failure {sweep_test::log [string map {"done_1              =" "Error: &done_1: no such variable.\ndone_1              ="} [sweep_test::text]]}] \
        [sweep_test::failure {sweep_test::log [string map {"done_1              =" "Error: RHS \"\" invalid\ndone_1              ="} [sweep_test::text]]}]
} -result {{stored: ngspice reported 'Error: &done_1: no such variable.'} {stored: ngspice reported 'Error: RHS "" invalid'}}

test sweep-3.8 {a log of other conversions than the bench's fails} -body {
    list [sweep_test::failure {shoal::sweep::read_log [sweep_test::text] 1 stored}] \
        [sweep_test::failure {shoal::sweep::read_log [sweep_test::text] 3 stored}]
} -result {{stored: 'done_2' is not a figure of a run of 1 conversions} {stored: no 'done_3' in the log}}

test sweep-3.9 {a log without ngspice's resource figures, or with one unreadable, fails} -body {
    regsub -all -line {^Transient analysis time.*$} [sweep_test::text] "" text
    list [sweep_test::failure {sweep_test::log $text}] \
        [sweep_test::failure {sweep_test::log [string map {"Transient timepoints = 16163" "Transient timepoints = many"} [sweep_test::text]]}]
} -result {{stored: no 'Transient analysis time' in the log} {stored: unreadable line: Transient timepoints = many}}

test sweep-3.10 {an empty log fails} -body {
    sweep_test::failure {sweep_test::log "\n"}
} -result {stored: no 'done_1' in the log}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# The sizer's array, ideal, with k = 4 and its Cp/Cu. Its transitions lie
# at (code - 128) / held VREF, held = 128 - 4 + Cp/Cu units.
namespace eval ::sweep_test {
    variable sized [shoal::energy::ideal asymmetric 8 -sampled 4 -cp $ratio]
    variable held  [expr {128 - 4 + $ratio}]
}

test sweep-4.1 {the model's transitions on the ideal array lie where the held range puts them} -body {
    lmap code {1 124 132 255} {
        format %.9f [expr {[shoal::sweep::transition $sweep_test::sized $code] * $sweep_test::held + 128}]
    }
} -result {1.000000000 124.000000000 132.000000000 255.000000000}

test sweep-4.2 {slices 16 and 17 lie 0.017 LSB from a transition, as the held range puts them} -body {
    set inputs [lrange [shoal::sweep::inputs] 14 17]
    list [lmap margin [shoal::sweep::margins $sweep_test::sized $inputs] {
            list [dict get $margin code] [format %.4f [dict get $margin margin]]
        }] \
        [lmap input $inputs {
            set place [expr {$input * $sweep_test::held + 128}]
            format %.4f [expr {min($place - floor($place), ceil($place) - $place)}]
        }]
} -result {{{116 0.0510} {124 0.0170} {131 0.0170} {139 0.0510}} {0.0510 0.0170 0.0170 0.0510}}

test sweep-4.3 {an input a quarter LSB above or below a transition lies a quarter LSB from it} -body {
    set transition [expr {(140 - 128) / $sweep_test::held}]
    set lsb [expr {1 / $sweep_test::held}]
    lmap input [list [expr {$transition + 0.25 * $lsb}] [expr {$transition - 0.25 * $lsb}]] {
        set margin [lindex [shoal::sweep::margins $sweep_test::sized [list $input]] 0]
        list [dict get $margin code] [format %.6f [dict get $margin margin]]
    }
} -result {{140 0.250000} {139 0.250000}}

test sweep-4.4 {codes 0 and 255 have one neighbour} -body {
    lmap input {-1 1} {
        set margin [lindex [shoal::sweep::margins $sweep_test::sized [list $input]] 0]
        list [dict get $margin code] [format %.4f [dict get $margin margin]]
    }
} -result {{0 0.4559} {255 0.4559}}

test sweep-4.5 {the least margin is the least in either order of the inputs} -body {
    set log [sweep_test::log]
    lmap inputs [list [list [lindex [shoal::sweep::inputs] 15] 0.5] [list 0.5 [lindex [shoal::sweep::inputs] 15]] \
            {0.5 -0.3} {-0.3 0.5}] {
        sweep_test::figure [shoal::sweep::analyse $log $inputs 1.8 $sweep_test::sized tt] least_margin_lsb
    }
} -result {0.0170 0.0170 0.2368 0.2368}

test sweep-4.6 {an array whose model cannot reach code 255 fails} -body {
    set array [shoal::energy::ideal asymmetric 8 -sampled 4 -cp 0]
    sweep_test::failure {shoal::sweep::margins $array {0.5}}
} -result {the model does not reach codes 0 and 255 within -1 to 1 VREF on this array}

# ---------------------------------------------------------------------------
# Figures of the stored run
# ---------------------------------------------------------------------------

test sweep-5.1 {the stored run gives the model's codes, held until the next falling edge} -body {
    set result [sweep_test::analyse]
    list [lmap conversion [dict get $result conversions] {
            list [dict get $conversion code] [dict get $conversion held] [dict get $conversion model] \
                [format %.3f [dict get $conversion margin]]
        }] [dict get $result figures code_errors] [dict get $result figures hold_errors] [dict get $result failures]
} -result {{{4 4 4 0.473} {12 12 12 0.493}} 0 0 {}}

test sweep-5.2 {busy is the latest DONE from the rising edge of CLK, whichever conversion it is} -body {
    lmap changes {{done_1 1.70e-6 done_2 2.60e-6} {done_1 1.60e-6 done_2 2.70e-6}} {
        sweep_test::figure [sweep_test::analyse $changes] busy_pct %.3f
    }
} -result {69.995 69.995}

test sweep-5.3 {busy of the stored run} -body {
    sweep_test::figure [sweep_test::analyse] busy_pct %.4f
} -result 58.5342

test sweep-5.4 {DONE just after its falling edge or just before the reading of the next passes, else it fails} -body {
    lmap done {1.5e-6 1.500001e-6 2.498999e-6 2.499e-6} {
        dict get [sweep_test::analyse [list done_1 $done]] failures
    }
} -result {{{busy_pct: conversion 1 raised DONE at 1.5e-06 s, outside 1.5e-06 to 2.499e-06 s}} {} {} {{busy_pct: conversion 1 raised DONE at 2.499e-06 s, outside 1.5e-06 to 2.499e-06 s}}}

test sweep-5.5 {a code that changes before the next falling edge is a hold error naming both codes} -body {
    set result [sweep_test::analyse {hold_2_2 0.0}]
    list [dict get $result figures hold_errors] [dict get $result figures code_errors] [dict get $result failures]
} -result {1 0 {{hold_errors: conversion 2 gives code 12 at DONE and 8 before the next falling edge of CLK}}}

test sweep-5.6 {hold errors are counted over the conversions} -body {
    dict get [sweep_test::analyse [concat [sweep_test::coded 1 5 hold] [sweep_test::coded 2 13 hold]]] figures hold_errors
} -result 2

test sweep-5.7 {a wrong code is a code error naming the model's code and the input's margin} -body {
    set result [sweep_test::analyse [concat [sweep_test::coded 1 5] [sweep_test::coded 1 5 hold]]]
    list [dict get $result figures code_errors] [dict get $result figures hold_errors] [dict get $result failures]
} -result {1 0 {{code_errors: conversion 1 (input -0.96875 VREF, 0.473 LSB from a model transition) gives code 5, the model 4}}}

test sweep-5.8 {codes one below and one above the model's, and both conversions wrong} -body {
    list [dict get [sweep_test::analyse [concat [sweep_test::coded 2 11] [sweep_test::coded 2 11 hold]]] figures code_errors] \
        [dict get [sweep_test::analyse [concat [sweep_test::coded 2 13] [sweep_test::coded 2 13 hold]]] figures code_errors] \
        [dict get [sweep_test::analyse [concat [sweep_test::coded 1 0] [sweep_test::coded 1 0 hold] \
            [sweep_test::coded 2 255] [sweep_test::coded 2 255 hold]]] figures code_errors]
} -result {1 1 2}

test sweep-5.9 {a bit read between 10 % and 90 % of VDD fails, at DONE and before the next falling edge} -body {
    lmap changes {{bit_2_1 1.6201} {bit_2_1 1.6199} {bit_7_1 0.1799} {bit_7_1 0.1801}
            {hold_3_2 1.6199} {hold_0_2 0.1801}} {
        dict get [sweep_test::analyse $changes] failures
    }
} -result {{} {{levels: conversion 1 reads D[2] at 1.6199 V at DONE, between 10 % and 90 % of VDD}} {} {{levels: conversion 1 reads D[7] at 0.1801 V at DONE, between 10 % and 90 % of VDD}} {{levels: conversion 2 reads D[3] at 1.6199 V before the next falling edge of CLK, between 10 % and 90 % of VDD}} {{levels: conversion 2 reads D[0] at 0.1801 V before the next falling edge of CLK, between 10 % and 90 % of VDD}}}

# Energies of the stored run by hand, in pJ: each pin's voltage times the
# charge it delivers, the negative of what ngspice integrates
namespace eval ::sweep_test {
    variable vref [expr {-1.8 * (-2.91068e-12 + -3.28370e-12) / 2 * 1e12}]
    variable vdd  [expr {-1.8 * (-8.41048e-12 + -8.91806e-12) / 2 * 1e12}]
    variable vcm  [expr {-0.9 * (3.13506e-13 + 3.24120e-14) / 2 * 1e12}]
}

test sweep-5.10 {energy per conversion is the sum of the pins, VCM with its sign} -body {
    set result [sweep_test::analyse]
    list [expr {abs([dict get $result figures vref_energy_pj] - $sweep_test::vref) < 1e-9}] \
        [expr {abs([dict get $result figures vdd_energy_pj] - $sweep_test::vdd) < 1e-9}] \
        [expr {abs([dict get $result figures vcm_energy_pj] - $sweep_test::vcm) < 1e-9}] \
        [expr {abs([dict get $result figures energy_pj] - $sweep_test::vref - $sweep_test::vdd - $sweep_test::vcm) < 1e-9}] \
        [sweep_test::figure $result vcm_energy_pj] [sweep_test::figure $result energy_pj]
} -result {1 1 1 1 -0.1557 21.0150}

test sweep-5.11 {a VCM that delivers charge adds its energy, one that takes it back subtracts it} -body {
    set result [sweep_test::analyse {vcm_charge_1 -3.13506e-13 vcm_charge_2 -3.24120e-14}]
    list [sweep_test::figure $result vcm_energy_pj] \
        [format %.4f [expr {[dict get $result figures energy_pj] - [dict get [sweep_test::analyse] figures energy_pj]}]]
} -result {0.1557 0.3113}

test sweep-5.12 {the DAC energy ratio is the VREF energy over the Vcm-based scheme's on the measured array} -body {
    set result [sweep_test::analyse]
    set inputs [shoal::sweep::inputs 2]
    set reference 0.0
    set asymmetric 0.0
    foreach vcm [shoal::energy::enumerate [sweep_test::array] vcm -inputs $inputs -vref 1.8] \
            model [shoal::energy::enumerate [sweep_test::array] asymmetric -inputs $inputs -vref 1.8] {
        set reference  [expr {$reference + [dict get $vcm energy]}]
        set asymmetric [expr {$asymmetric + [dict get $model energy]}]
    }
    list [format %.4f [expr {1e12 * $reference / 2}]] [format %.4f [expr {1e12 * $asymmetric / 2}]] \
        [expr {abs([dict get $result figures dac_energy_ratio] - 2e-12 * $sweep_test::vref / $reference) < 1e-12}] \
        [expr {abs([dict get $result figures model_vref_ratio] - 2e-12 * $sweep_test::vref / $asymmetric) < 1e-12}] \
        [sweep_test::figure $result dac_energy_ratio] [sweep_test::figure $result model_vref_ratio]
} -result {4.7876 5.4832 1 1 1.1645 1.0167}

test sweep-5.13 {both schemes of the model charge the bottom plates from VREF, so without them the ratios rise} -body {
    set capacitances [sweep_test::capacitances]
    foreach side {p n} {
        foreach group [dict keys [dict get $capacitances bottom $side]] {
            dict set capacitances bottom $side $group 0.0
        }
    }
    set bare [shoal::array::model $capacitances 4]
    set result [shoal::sweep::analyse [sweep_test::log] [shoal::sweep::inputs 2] 1.8 $bare tt]
    set full [sweep_test::analyse]
    list [sweep_test::figure $result dac_energy_ratio] [sweep_test::figure $result model_vref_ratio] \
        [expr {[dict get $result figures dac_energy_ratio] > [dict get $full figures dac_energy_ratio]}] \
        [expr {[dict get $result figures model_vref_ratio] > [dict get $full figures model_vref_ratio]}]
} -result {1.1935 1.0388 1 1}

# VREF charges of the stored run scaled so that its VREF energy is a
# share of the model's
proc ::sweep_test::shared {share {corner tt}} {
    set log [log]
    set ratio [dict get [analyse {} $corner $log] figures model_vref_ratio]
    set scale [expr {$share / $ratio}]
    set changes {}
    foreach number {1 2} {
        lappend changes vref_charge_$number [expr {$scale * [dict get $log values vref_charge_$number]}]
    }
    return [analyse $changes $corner $log]
}

test sweep-5.14 {at tt the VREF energy must lie within 3 % of the model's, just inside passes on both sides} -body {
    lmap share {1.0299 0.9701} {
        set result [sweep_test::shared $share]
        list [sweep_test::figure $result model_vref_ratio] [dict get $result failures]
    }
} -result {{1.0299 {}} {0.9701 {}}}

test sweep-5.15 {just outside on either side fails naming the figure and the conversions} -body {
    lmap share {1.0301 0.9699} {
        dict get [sweep_test::shared $share] failures
    }
} -result {{{model_vref_ratio: the VREF energy of conversions 1 to 2 is 1.0301 of the model's at tt, outside 1 +- 3 %}} {{model_vref_ratio: the VREF energy of conversions 1 to 2 is 0.9699 of the model's at tt, outside 1 +- 3 %}}}

test sweep-5.16 {at another corner the VREF energy is only printed} -body {
    set result [sweep_test::shared 1.2 ss_hot_low]
    list [sweep_test::figure $result model_vref_ratio] [dict get $result failures]
} -result {1.2000 {}}

test sweep-5.17 {a failed measure leaves its conversion out of every figure and names it} -body {
    set log [sweep_test::log [sweep_test::text sky130_tt_failed_measure.out]]
    set result [sweep_test::analyse {} tt $log]
    list [llength [dict get $result conversions]] [sweep_test::figure $result busy_pct %.3f] \
        [sweep_test::figure $result vref_energy_pj] [dict get $result failures]
} -result {1 58.516 5.2392 {{measure: conversion 2 is left out of every figure, ngspice could not measure done_2 (DONE's rise), bit_7_2 (D at DONE), bit_6_2 (D at DONE), bit_5_2 (D at DONE), bit_4_2 (D at DONE), bit_3_2 (D at DONE), bit_2_2 (D at DONE), bit_1_2 (D at DONE), bit_0_2 (D at DONE)}}}

test sweep-5.18 {CPU seconds and time points are shared over the start-up and the conversions} -body {
    set result [sweep_test::analyse]
    list [sweep_test::figure $result cpu_per_conversion_s %.3f] [sweep_test::figure $result timepoints_per_conversion %.1f]
} -result {74.313 5387.7}

test sweep-5.19 {the figures print as 'name = number' in a fixed order, the table without '='} -body {
    set result [sweep_test::analyse]
    list [shoal::sweep::figures $result] [llength [lsearch -all -glob [shoal::sweep::table $result] *=*]] \
        [llength [shoal::sweep::table $result]]
} -result {{{busy_pct = 58.534} {dac_energy_ratio = 1.16446} {energy_pj = 21.0150} {vref_energy_pj = 5.5749} {vdd_energy_pj = 15.5957} {vcm_energy_pj = -0.1557} {model_vref_ratio = 1.01673} {code_errors = 0} {hold_errors = 0} {least_margin_lsb = 0.4729} {cpu_per_conversion_s = 74.313} {timepoints_per_conversion = 5387.7}} 0 3}

test sweep-5.20 {conversions are named as runs of numbers} -body {
    lmap numbers {{1} {1 2 3} {1 3 4 5 7}} {
        shoal::sweep::Span [lmap number $numbers {dict create number $number}]
    }
} -result {1 {1 to 3} {1, 3 to 5, 7}}

# ---------------------------------------------------------------------------
# Runs and the command
# ---------------------------------------------------------------------------

test sweep-6.1 {a run of ngspice gives its status and log, a failed measure not failing it} -body {
    set deck [join {
        "* small deck for tests/sweep.test"
        "V1 done 0 pulse(0 1 0 1n 1n 5n 10n)"
        ".control"
        "set num_threads=1"
        "tran 0.1n 20n 0 0.1n uic"
        "rusage all"
        "meas tran done_1 when v(done)=0.5 rise=1 td=0"
        "meas tran done_2 when v(done)=0.5 rise=1 td=19n"
        ".endc"
        ".end"} \n]
    set run [shoal::spice::run_deck [file join $sweep_test::scratch small] small $deck]
    list [dict get $run status] [regexp -line {^done_1\s+=\s+5.000000e-10$} [dict get $run log]] \
        [regexp -line {^\s*meas tran done_2 .* failed!$} [dict get $run log]]
} -result {0 1 1}

test sweep-6.2 {a deck that ngspice cannot read exits non-zero and its log fails} -body {
    set deck "* broken deck for tests/sweep.test\nV1 a 0 1\nX1 a 0 nosuch\n.control\ntran 1n 10n\n.endc\n.end\n"
    set run [shoal::spice::run_deck [file join $sweep_test::scratch broken] broken $deck]
    list [dict get $run status] [sweep_test::failure {shoal::sweep::read_log [dict get $run log] 1 broken}]
} -result {1 {broken: ngspice reported 'Error: unknown subckt: x1 a 0 nosuch'}}

proc ::sweep_test::command {arguments {environment {}}} {
    set status 0
    if {[catch {exec env {*}$environment tclsh [file join $::root benches sweep.tcl] {*}$arguments} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [lindex [split $output \n] 0]]
}

test sweep-6.3 {the command refuses a wrong kit or a count under signoff before any run} -body {
    list [sweep_test::command {--kit nokit --corner tt}] \
        [sweep_test::command {--kit sky130 --count 2} [list SIGNOFF_DIR=[file join $sweep_test::scratch signoff]]]
} -result {{2 {sweep: unknown kit 'nokit': known kits are sg13g2, sky130}} {2 {sweep: --count is not taken under signoff, which sets the run (SIGNOFF_DIR is set)}}}

# ---------------------------------------------------------------------------
# Margin of the code check
# ---------------------------------------------------------------------------

# The code check needs every midpoint well away from a transition of the
# model, or a transistor-level difference of a tenth of an LSB moves a code.
# On the sizer's Cp/Cu of each locked corner the held full scale comes near
# 128 units at ff_cold_high, where the midpoints fall on the transitions.
test sweep_code_margin {every midpoint lies at least 1/4 LSB from a model transition at every locked corner} -body {
    set close {}
    foreach kit {sky130 sg13g2} {
        set results [dict get [shoal::sizer::read_results [file join $::root doc sizer $kit.results]] results]
        foreach corner {tt ss_hot_low ss_cold_low ff_cold_high} {
            set ratio [dict get $results unit corners $corner ratio]
            set array [shoal::energy::ideal asymmetric 8 -sampled [dict get $results design k] -cp $ratio]
            set least [tcl::mathfunc::min {*}[lmap margin [shoal::sweep::margins $array [shoal::sweep::inputs]] {
                dict get $margin margin}]]
            if {$least < 0.25} {
                lappend close [format "%s %s %.4f" $kit $corner $least]
            }
        }
    }
    set close
} -result {}

cleanupTests
