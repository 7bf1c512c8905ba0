# ---------------------------------------------------------------------------
# switches.test   switch step of the sizer
# ---------------------------------------------------------------------------
#
# The logs under tests/cases/switches/ are the runs of
#
#   shoal::switches::size KIT FOLDER DESIGN
#
# with the provisional designs below, written by regenerate.tcl beside
# them with a first line that names the run. sky130_params.txt holds the
# parameter lines that analyse made from them. SG13G2 does not meet the
# VCM hold on its grid, so its analysis fails and it has no parameter
# file. Every test but the last reads those logs and needs no ngspice.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::switches_test {
    variable cases   [file join $::root tests cases switches]
    variable scratch [file join $::root build tests switches]
    variable logs    [dict create]
    variable designs [dict create]
    file mkdir $scratch

    set cp {ss_hot_low 100e-15 ss_cold_low 100e-15}
    dict set designs sky130 [dict create unit_w 4.3 k 2 pad_w 0 cp $cp bottom_share 0.05]
    dict set designs sg13g2 [dict create unit_w 5.0 k 2 pad_w 0 cp $cp bottom_share 0.05]
}

proc ::switches_test::design {kit} {
    variable designs
    return [dict get $designs $kit]
}

# Stored logs of one kit, read once
proc ::switches_test::stored {kit} {
    variable cases
    variable logs
    if {![dict exists $logs $kit]} {
        foreach name [shoal::switches::run_names] {
            dict set logs $kit $name [shoal::spice::read_text [file join $cases ${kit}_$name.out]]
        }
    }
    return [dict get $logs $kit]
}

proc ::switches_test::stored_params {kit} {
    variable cases
    set text [shoal::spice::read_text [file join $cases ${kit}_params.txt]]
    return [lrange [split [string trim $text] \n] 1 end]
}

proc ::switches_test::analyse {kit {logs ""}} {
    if {$logs eq ""} {
        set logs [stored $kit]
    }
    return [shoal::switches::analyse $kit [design $kit] $logs]
}

# Stored logs with one figure of one run replaced, found exactly once
proc ::switches_test::replaced {kit run name value} {
    set logs [stored $kit]
    set text [dict get $logs $run]
    if {[regsub -all -line "^$name = \\S+\$" $text "$name = $value" text] != 1} {
        error "figure $name is not in $run exactly once"
    }
    return [dict replace $logs $run $text]
}

proc ::switches_test::figure {logs run name} {
    if {![regexp -line "^$name = (\\S+)\$" [dict get $logs $run] -> value]} {
        error "no figure $name in $run"
    }
    return $value
}

# Message of a script that must fail
proc ::switches_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Value and comment of one parameter
proc ::switches_test::param {result name} {
    foreach entry [dict get $result params] {
        if {[lindex $entry 0] eq $name} {
            return [lrange $entry 1 2]
        }
    }
    error "no parameter $name"
}

proc ::switches_test::width {result name} {
    return [lindex [param $result $name] 0]
}

proc ::switches_test::rounded {values} {
    return [lmap value $values {format %.4g $value}]
}

proc ::switches_test::deck_lines {kit bench {changes {}}} {
    set chosen [dict merge [design $kit] $changes]
    return [split [shoal::switches::deck $kit $chosen ss_cold_low $bench] \n]
}

# Stored logs with the runs of one bench at the two corners swapped
proc ::switches_test::swapped {kit bench} {
    set logs [stored $kit]
    foreach corner {ss_hot_low ss_cold_low} other {ss_cold_low ss_hot_low} {
        dict set logs ${bench}_$corner [dict get [stored $kit] ${bench}_$other]
    }
    return $logs
}

# Logs with every figure of one run whose name matches a pattern set to
# value, found at least once
proc ::switches_test::all_set {logs run pattern value} {
    set text [dict get $logs $run]
    if {![regsub -all -line "^($pattern) = \\S+\$" $text "\\1 = $value" text]} {
        error "no figure $pattern in $run"
    }
    return [dict replace $logs $run $text]
}

# SG13G2's logs with the slow side p of the hold at the grid's widest
# width made to settle in 3.9 ns at ss_cold_low wherever it took longer
# than 4 ns, so that analyse goes on past the hold, which SG13G2 does not
# meet on its grid, to the checks after it
proc ::switches_test::held {} {
    set logs [stored sg13g2]
    set last [expr {[llength [shoal::switches::grid sg13g2]] - 1}]
    foreach group [shoal::switches::moving] {
        set name hold_${group}_${last}_top_p_ts
        if {[figure $logs hold_ss_cold_low $name] > 4e-9} {
            set text [dict get $logs hold_ss_cold_low]
            regsub -line "^$name = \\S+\$" $text "$name = 3.9e-09" text
            dict set logs hold_ss_cold_low $text
        }
    }
    return $logs
}

# Stored logs with the on-resistance at the hand-check width scaled so that
# the ratio of simulated to estimated time becomes ratio
proc ::switches_test::hand_at {kit ratio {logs ""}} {
    if {$logs eq ""} {
        set logs [stored $kit]
    }
    set hand   [dict get [analyse $kit $logs] hand]
    set index  [lsearch -exact -real [shoal::switches::grid $kit] [dict get $hand width]]
    set scaled [format %.6g [expr {[dict get $hand resistance] * [dict get $hand ratio] / $ratio}]]
    set text   [dict get $logs hand_ss_cold_low]
    if {[regsub -all -line "^hand_${index}_ron = \\S+\$" $text "hand_${index}_ron = $scaled" text] != 1} {
        error "figure hand_${index}_ron is not in hand_ss_cold_low exactly once"
    }
    return [dict replace $logs hand_ss_cold_low $text]
}

# Stored SKY130 logs with the VCM on-resistance at the hold's width scaled
# so that the ratio of the hold's hand check becomes ratio
proc ::switches_test::hold_hand_at {ratio} {
    set hand   [dict get [analyse sky130] hand_hold]
    set index  [lsearch -exact -real [shoal::switches::grid sky130] [dict get $hand width]]
    set scaled [format %.6g [expr {[dict get $hand resistance] * [dict get $hand ratio] / $ratio}]]
    return [replaced sky130 hand_ss_cold_low hand_${index}_vcm_ron $scaled]
}

# Runs a script with the hand check of the VCM hold left out. That check
# compares the slowest group's transient at ss_cold_low with an R C
# estimate for that group, so logs edited to make another group or corner
# the slowest fail it (switches-7.10), and the picks are tested without it.
proc ::switches_test::without_hold_hand {script} {
    rename ::shoal::switches::hand_hold ::switches_test::hand_hold
    proc ::shoal::switches::hand_hold {kit design logs hold cap} {
        return "left out"
    }
    set status [catch {uplevel 1 $script} result options]
    rename ::shoal::switches::hand_hold ""
    rename ::switches_test::hand_hold ::shoal::switches::hand_hold
    return -options $options $result
}

# Copy of the switch budget with its table edited by map, run once
proc ::switches_test::budget_with {map} {
    set saved [info body ::shoal::switches::budget]
    proc ::shoal::switches::budget {} [string map $map $saved]
    set status [catch {shoal::switches::budget} result]
    proc ::shoal::switches::budget {} $saved
    return [expr {$status ? $result : [lmap key {t_dac t_rail t_hold reserve} {dict get $result $key}]}]
}

# ---------------------------------------------------------------------------
# Budget, grid and drivers
# ---------------------------------------------------------------------------

test switches-1.1 {the loop budget leaves 181 ns of reserve} -body {
    shoal::switches::budget
} -result {clk_high 500 loop 300 compares 9 comparator 2 logic 3 dac_steps 8 t_dac 8 t_rail 4 t_hold 4 t_first 10 t_restore 150 t_track_max 250 reserve 181}

test switches-1.1.1 {t_rail and t_hold share t_dac, a split just off it either way fails} -body {
    list [switches_test::budget_with {"t_rail       4" "t_rail       3.5" "t_hold       4" "t_hold       4.5"}] \
        [switches_test::budget_with {"t_hold       4" "t_hold       3.999"}] \
        [switches_test::budget_with {"t_hold       4" "t_hold       4.001"}] \
        [switches_test::budget_with {"t_rail       4" "t_rail       8"}]
} -result {{8 3.5 4.5 181} {switch budget: t_rail 4 and t_hold 3.999 ns do not share t_dac 8 ns} {switch budget: t_rail 4 and t_hold 4.001 ns do not share t_dac 8 ns} {switch budget: t_rail 8 and t_hold 4 ns do not share t_dac 8 ns}}

test switches-1.2 {the grid starts at the kit minimum, four steps an octave} -body {
    set rows {}
    foreach kit {sky130 sg13g2} {
        set widths [shoal::switches::grid $kit]
        set octaves [lmap index {0 4 8 12} {lindex $widths $index}]
        lappend rows [shoal::switches::minimum $kit] [llength $widths] $octaves
    }
    set rows
} -result {{width 0.42 length 0.15} 36 {0.42 0.84 1.68 3.36} {width 0.15 length 0.13} 36 {0.15 0.3 0.6 1.2}}

test switches-1.3 {drivers are a twelfth of the switch, never below the kit minimum} -body {
    list [shoal::switches::driver sky130 1.68] [shoal::switches::driver sky130 11.3] \
        [shoal::switches::driver sg13g2 6.78]
} -result {{0.42 0.84} {0.94 1.88} {0.57 1.14}}

test switches-1.4 {the k bottom-sampled units, T first} -body {
    list [lmap k {1 2 3 4} {shoal::switches::sampled $k}] \
        [switches_test::failure {shoal::switches::sampled 5}]
} -result {{t {t c0} {t c1} {t c0 c1}} {k must be 1, 2, 3 or 4, not '5'}}

test switches-1.4.1 {ranks in the search and grid steps down to the VCM switch of 32 units} -body {
    list [lmap group {a b c c4 c3 c2 c1 c0 t} {
            list $group [shoal::switches::rank $group] [shoal::switches::shift $group]
        }] [switches_test::failure {shoal::switches::rank c5}]
} -result {{{a 1 0} {b 2 0} {c 3 0} {c4 4 4} {c3 5 8} {c2 6 12} {c1 7 16} {c0 8 20} {t 9 20}} {unknown group 'c5'}}

# Grid step 20 is 13.44 um on SKY130, and C0 and T sit 20 steps below
test switches-1.4.2 {a VCM hold width scales with units and stops at the grid's first width} -body {
    set widths [shoal::switches::grid sky130]
    list [lmap group {a c4 c3 c0 t} {shoal::switches::hold_width $widths 20 $group}] \
        [lmap index {19 20 21} {shoal::switches::hold_width $widths $index c0}]
} -result {{13.44 6.72 3.36 0.42 0.42} {0.42 0.42 0.5}}

test switches-1.5 {an unknown kit fails before any run} -body {
    set design [switches_test::design sky130]
    set folder [file join $switches_test::scratch nokit]
    list [switches_test::failure {shoal::switches::grid nokit}] \
        [switches_test::failure {shoal::switches::analyse nokit $design [switches_test::stored sky130]}] \
        [switches_test::failure {shoal::switches::size nokit $folder $design}] \
        [file exists $folder]
} -result [list {*}[lrepeat 3 {unknown kit 'nokit': known kits are sg13g2, sky130}] 0]

test switches-1.6 {a design without a corner of Cp or with k out of range fails} -body {
    set logs  [switches_test::stored sky130]
    set short [dict replace [switches_test::design sky130] cp {ss_hot_low 1e-13}]
    set wide  [dict replace [switches_test::design sky130] k 5]
    list [switches_test::failure {shoal::switches::analyse sky130 $short $logs}] \
        [switches_test::failure {shoal::switches::analyse sky130 $wide $logs}]
} -result {{switch design: cp has no value at 'ss_cold_low'} {k must be 1, 2, 3 or 4, not '5'}}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

test switches-2.1 {every unit is its own instance of the kit capacitor, without m=} -body {
    set rows {}
    foreach kit {sky130 sg13g2} size {{w=4.3 l=4.3} {w=5.0u l=5.0u}} \
            cap {sky130_fd_pr__cap_mim_m3_1 cap_cmim} {
        set lines [switches_test::deck_lines $kit rail]
        set units [lsearch -all -inline -regexp $lines {^Xunit_[pn]_}]
        set plain [lsearch -all -inline -glob $units "* $cap $size"]
        lappend rows [llength $units] [llength $plain] \
            [llength [lsearch -all -regexp $lines {(?i)\sm\s*=}]]
    }
    set rows
} -result {256 256 0 256 256 0}

test switches-2.2 {each group's units share its bottom plate, with the share to ground} -body {
    set lines [switches_test::deck_lines sky130 restore]
    set numbers [lmap group {a c4 c0 t} {
        llength [lsearch -all -regexp $lines "^Xunit_p_\\S+ tp bp_$group "]
    }]
    list $numbers [lsearch -inline -glob $lines "Cbottom_n_c4 *"] [lsearch -inline -glob $lines "Cp_n *"]
} -result {{32 16 1 1} {Cbottom_n_c4 bn_c4 0 {bottom_share * 16 * unit_cap}} {Cp_n tn 0 100e-15}}

test switches-2.3 {padding on both top plates only where pad_w is given} -body {
    list [llength [lsearch -all -regexp [switches_test::deck_lines sky130 rail] {^Xpad}]] \
        [lsearch -all -inline -regexp [switches_test::deck_lines sg13g2 rail {pad_w 2}] {^Xpad}]
} -result {0 {{Xpad_probe pad_probe 0 cap_cmim w=2u l=2u} {Xpad_p tp 0 cap_cmim w=2u l=2u} {Xpad_n tn 0 cap_cmim w=2u l=2u}}}

test switches-2.4 {each VCM switch is the kit's VCM NMOS alone, with its own driver} -body {
    set rows {}
    foreach kit {sky130 sg13g2} {
        set lines [switches_test::deck_lines $kit restore]
        lappend rows [dict get [shoal::kit::load $kit] vcm_nmos] \
            [lsearch -all -inline -regexp $lines {^X(switch|driver)_vcm_p_a}] \
            [llength [lsearch -all -regexp $lines {^Xswitch_}]] [llength [lsearch -all -regexp $lines {^Xdriver_}]] \
            [llength [lsearch -all -regexp $lines {vcmp|pfet_01v8 .* vcm|lv_pmos .* vcm}]]
    }
    set rows
} -result {sky130_fd_pr__nfet_01v8_lvt {{Xswitch_vcm_p_a bp_a gate_vcm_p_a vcm 0 sky130_fd_pr__nfet_01v8_lvt w={w_vcm * length_scale} l={switch_min_l * length_scale}} {Xdriver_vcm_p_a_n gate_vcm_p_a fall 0 0 sky130_fd_pr__nfet_01v8 w={max(switch_min_w, floor(100 * (w_vcm) / 12 + 0.5) / 100) * length_scale} l={switch_min_l * length_scale}} {Xdriver_vcm_p_a_p gate_vcm_p_a fall vdd vdd sky130_fd_pr__pfet_01v8 w={2 * max(switch_min_w, floor(100 * (w_vcm) / 12 + 0.5) / 100) * length_scale} l={switch_min_l * length_scale}}} 16 32 0 sg13_lv_nmos {{Xswitch_vcm_p_a bp_a gate_vcm_p_a vcm 0 sg13_lv_nmos w={w_vcm * length_scale} l={switch_min_l * length_scale}} {Xdriver_vcm_p_a_n gate_vcm_p_a fall 0 0 sg13_lv_nmos w={max(switch_min_w, floor(100 * (w_vcm) / 12 + 0.5) / 100) * length_scale} l={switch_min_l * length_scale}} {Xdriver_vcm_p_a_p gate_vcm_p_a fall vdd vdd sg13_lv_pmos w={2 * max(switch_min_w, floor(100 * (w_vcm) / 12 + 0.5) / 100) * length_scale} l={switch_min_l * length_scale}}} 16 32 0}

test switches-2.5 {the bottom-sampled bench switches T and C1 for k = 3, C1 four steps up} -body {
    set rows {}
    foreach line [lsearch -all -inline -regexp [switches_test::deck_lines sky130 first {k 3}] {^Xswitch_vcm_p_}] {
        regexp {^(\S+) .* w=\{([^\}]*)\}} $line -> name width
        lappend rows $name $width
    }
    set rows
} -result {Xswitch_vcm_p_c1 {w_pair * length_scale} Xswitch_vcm_p_t {w_vcm * length_scale}}

test switches-2.6 {the rail bench moves one group, the others held at VCM} -body {
    set lines [switches_test::deck_lines sky130 rail]
    lmap pattern {"Rhold_p_b *" "Rselect_n_b *" "Rhold_p_t *" "Stop_p *"} {
        lsearch -inline -glob $lines $pattern
    }
} -result {{Rhold_p_b bp_b vcm {sel_b ? roff : ron}} {Rselect_n_b moving_n bn_b {sel_b ? ron : roff}} {Rhold_p_t bp_t vcm {ron}} {Stop_p tp vcm top_hold 0 hold}}

test switches-2.7 {the hold bench runs to t_hold and gives each group its rank and its step below 32 units} -body {
    set lines [switches_test::deck_lines sky130 hold]
    list [lsearch -all -inline -regexp $lines {^\.csparam (bench|t_step|t_stop|band_lsb) }] \
        [lsearch -all -inline -regexp $lines {^\.(cs)?param (rank|shift|w_hold)_(a|c4|t) }]
} -result {{{.csparam bench = 4} {.csparam t_step = 4e-11} {.csparam t_stop = 2.2e-08} {.csparam band_lsb = 0.125}} {{.csparam rank_a = 1} {.csparam shift_a = 0} {.param w_hold_a = switch_min_w} {.csparam rank_c4 = 4} {.csparam shift_c4 = 4} {.param w_hold_c4 = switch_min_w} {.csparam rank_t = 9} {.csparam shift_t = 20} {.param w_hold_t = switch_min_w}}}

# With group C4 (rank 4) moving, A to C are held at VCM by ideal sources,
# C4 steps through an ideal switch, and C3 to C0 and T rest on their VCM
# switches
test switches-2.8 {the hold bench holds the groups above the moving one ideally and rests those below on scaled VCM switches} -body {
    set lines [switches_test::deck_lines sky130 hold]
    list [lsearch -all -inline -regexp $lines {^(R|S)\S*_p_c4 }] [lsearch -all -inline -regexp $lines {^(R|S|X)\S*_p_t }] \
        [lsearch -all -inline -glob $lines {Sstep_*}]
} -result {{{Rrail_p_c4 bp_c4 vcm {moving > 4 ? ron : roff}} {Rmove_p_c4 moving_p bp_c4 {moving == 4 ? ron : roff}} {Srelease_p_c4 bp_c4 vcm release 0 hold} {Rrest_p_c4 bp_c4 held_p_c4 {moving < 4 ? ron : roff}}} {{Rrest_p_t bp_t held_p_t {moving < 9 ? ron : roff}} {Xswitch_vcm_p_t held_p_t vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt w={w_hold_t * length_scale} l={switch_min_l * length_scale}}} {{Sstep_p moving_p vref rise 0 hold} {Sstep_n moving_n 0 rise 0 hold}}}

test switches-2.9 {every VCM switch of the hold bench has its gate at VDD and no driver} -body {
    set lines [switches_test::deck_lines sky130 hold]
    set switches [lsearch -all -inline -regexp $lines {^Xswitch_}]
    list [llength $switches] [lsort -unique [lmap line $switches {lrange $line 2 5}]] \
        [llength [lsearch -all -regexp $lines {^Xdriver_}]]
} -result {18 {{vdd vcm 0 sky130_fd_pr__nfet_01v8_lvt}} 0}

test switches-2.10 {an unknown bench fails} -body {
    switches_test::failure {switches_test::deck_lines sky130 holding}
} -result {unknown switch bench 'holding'}

# ---------------------------------------------------------------------------
# Stored logs
# ---------------------------------------------------------------------------

test switches-3.1 {the stored SKY130 logs give the stored widths} -body {
    set lines [lmap entry [dict get [switches_test::analyse sky130] params] {list {*}$entry}]
    expr {$lines eq [switches_test::stored_params sky130] ? "equal" : $lines}
} -result equal

test switches-3.1.1 {every stored file names the design of this file} -body {
    set rows {}
    foreach kit {sky130 sg13g2} {
        set wanted "with the design {[switches_test::design $kit]} of tests/switches.test"
        set files  [glob -directory $switches_test::cases ${kit}_*]
        set named  0
        foreach path $files {
            set first [lindex [split [shoal::spice::read_text $path] \n] 0]
            incr named [expr {[string first $wanted $first] >= 0}]
        }
        lappend rows $kit [llength $files] $named
    }
    set rows
} -result {sky130 10 10 sg13g2 9 9}

# SG13G2's slowest top plate at its widest switch of 64.58 um settles in
# 9.05 ns at ss_cold_low
test switches-3.2 {the stored SG13G2 logs fail the VCM hold} -body {
    switches_test::failure {switches_test::analyse sg13g2}
} -result {VCM switch of 32 units holding during the loop never settles within 4 ns at ss_cold_low on the grid up to 64.58 um}

# The rail switch to VREF of group A read from the log by hand, as the
# first width whose settling time is within 4 ns at each corner
test switches-3.3 {a width read from the log by hand agrees with the analysis} -body {
    set logs [switches_test::stored sky130]
    set found {}
    foreach corner {ss_hot_low ss_cold_low} {
        set index 0
        while {[switches_test::figure $logs rail_$corner rail_a_${index}_ref_ts] > 4e-9} {
            incr index
        }
        lappend found [switches_test::figure $logs rail_$corner rail_a_${index}_w]
    }
    list $found [dict get [switches_test::analyse sky130] records {a ref} width]
} -result {{7.99 7.99} 7.99}

test switches-3.4 {delay before the sign compare and track time on SKY130} -body {
    set result [switches_test::analyse sky130]
    set first  [dict get $result t_first]
    set track  [dict get $result t_track]
    list [switches_test::rounded [dict values [dict get $first delays]]] [dict get $first corner] \
        [dict get $first groups] [switches_test::rounded [dict get $track time]] \
        [switches_test::rounded [dict get $track restore]] [dict get $track corner] [dict get $track limit]
} -result {{2.048 8.92} ss_cold_low {t c0} 150 17.82 ss_cold_low 250}

test switches-3.5 {records name the widths and settling times at both corners} -body {
    set records [dict get [switches_test::analyse sky130] records]
    set rail [dict get $records {a vss}]
    set vcm  [dict get $records {c0 vcm}]
    list [dict get $rail widths] [dict get $rail corner] \
        [switches_test::rounded [dict values [dict get $rail settle]]] \
        [dict get $vcm bench] [dict get $vcm widths] [dict get $vcm comment] \
        [switches_test::rounded [dict values [dict get $vcm settle]]] \
        [switches_test::rounded [dict values [dict get $vcm restore]]]
} -result {{ss_hot_low 2.38 ss_cold_low 1.68} ss_hot_low {3.724 2.508} first {ss_hot_low 0.59 ss_cold_low 1.68} {bottom-sampled step, ss_cold_low} {2.048 8.92} {3.467 12.13}}

test switches-3.6 {T has only its VCM switch and its drivers} -body {
    lsearch -all -inline -glob [lmap entry [dict get [switches_test::analyse sky130] params] {
        lindex $entry 0
    }] *_t_*
} -result {sw_t_vcm_w drv_t_vcm_wn drv_t_vcm_wp}

test switches-3.7 {no parameter of a VCM PMOS is left} -body {
    lsearch -all -inline -glob [lmap entry [dict get [switches_test::analyse sky130] params] {
        lindex $entry 0
    }] *vcmp*
} -result {}

# Group C is the slowest to settle at 31.97 um (step 25), in 3.16 ns at
# ss_cold_low, and needs 4.05 ns one step narrower
test switches-3.8 {the hold record gives the switch of 32 units, its corner and the slowest group} -body {
    set hold [dict get [switches_test::analyse sky130] hold]
    list [dict get $hold bench] [dict get $hold index] [dict get $hold width] [dict get $hold widths] \
        [dict get $hold corner] [switches_test::rounded [dict values [dict get $hold settle]]] \
        [dict get $hold groups] [dict get $hold limit] [dict get $hold comment]
} -result {hold 25 31.97 {ss_hot_low 11.3 ss_cold_low 31.97} ss_cold_low {1.219 3.159} {ss_hot_low c ss_cold_low c} 4 {VCM hold, ss_cold_low}}

# The hold read from the log by hand, as the first width at which every
# moving group's top plates are flagged and within 4 ns at each corner
test switches-3.9 {a hold width read from the log by hand agrees with the analysis} -body {
    set logs [switches_test::stored sky130]
    set found {}
    foreach corner {ss_hot_low ss_cold_low} {
        set index 0
        while 1 {
            set settled 1
            foreach group {a b c c4 c3 c2 c1 c0} {
                foreach side {p n} {
                    set prefix hold_${group}_${index}_top_$side
                    if {[switches_test::figure $logs hold_$corner ${prefix}_ok] != 1
                            || [switches_test::figure $logs hold_$corner ${prefix}_ts] > 4e-9} {
                        set settled 0
                    }
                }
            }
            if {$settled} {
                break
            }
            incr index
        }
        lappend found [switches_test::figure $logs hold_$corner hold_a_${index}_w]
    }
    list $found [dict get [switches_test::analyse sky130] hold widths]
} -result {{11.3 31.97} {ss_hot_low 11.3 ss_cold_low 31.97}}

# The hold's 31.97 um is step 25. C4 and C3 take it 4 and 8 steps down,
# C0 and T 20 steps down at 1.0 um, below their bottom-sampled 1.68 um.
test switches-3.10 {every VCM switch is the widest of its hold, restore and bottom-sampled widths} -body {
    set records [dict get [switches_test::analyse sky130] records]
    lmap group {a b c c4 c3 c2 c1 c0 t} {
        list $group [dict get $records "$group vcm" width] [dict get $records "$group vcm" comment]
    }
} -result {{a 31.97 {VCM hold, ss_cold_low}} {b 31.97 {VCM hold, ss_cold_low}} {c 31.97 {VCM hold, ss_cold_low}} {c4 15.98 {VCM hold, ss_cold_low}} {c3 7.99 {VCM hold, ss_cold_low}} {c2 4.0 {VCM hold, ss_cold_low}} {c1 2.0 {VCM hold, ss_cold_low}} {c0 1.68 {bottom-sampled step, ss_cold_low}} {t 1.68 {bottom-sampled step, ss_cold_low}}}

test switches-3.11 {each group's hold record gives its width at both corners, scaled from 32 units} -body {
    set records [dict get [switches_test::analyse sky130] records]
    lmap group {a c4 c1} {
        list $group [dict get $records "$group vcm" widths] \
            [switches_test::rounded [dict values [dict get $records "$group vcm" settle]]]
    }
} -result {{a {ss_hot_low 11.3 ss_cold_low 31.97} {1.219 3.159}} {c4 {ss_hot_low 5.65 ss_cold_low 15.98} {1.219 3.159}} {c1 {ss_hot_low 0.71 ss_cold_low 2.0} {1.219 3.159}}}

# ---------------------------------------------------------------------------
# Limits, just inside and just outside
# ---------------------------------------------------------------------------

# Rail A to VREF at 7.99 um (step 17) settles in 3.65 ns at ss_cold_low
test switches-4.1 {a rail time just inside 4 ns keeps the width} -body {
    set logs   [switches_test::replaced sky130 rail_ss_cold_low rail_a_17_ref_ts 3.9999E-09]
    set result [switches_test::analyse sky130 $logs]
    list [switches_test::param $result sw_a_ref_w] \
        [switches_test::rounded [dict get $result records {a ref} settle ss_cold_low]]
} -result {{7.99 {rail settling, ss_hot_low and ss_cold_low}} 4}

test switches-4.2 {a rail time just past 4 ns picks the next width} -body {
    set logs [switches_test::replaced sky130 rail_ss_cold_low rail_a_17_ref_ts 4.0001E-09]
    switches_test::param [switches_test::analyse sky130 $logs] sw_a_ref_w
} -result {9.5 {rail settling, ss_cold_low}}

test switches-4.3 {a rail switch that never settles on the grid fails} -body {
    set logs [switches_test::all_set [switches_test::stored sky130] rail_ss_hot_low {rail_c4_\d+_vss_ts} 4.0001E-09]
    switches_test::failure {switches_test::analyse sky130 $logs}
} -result {rail switch to VSS of group C4 never settles within 4 ns at ss_hot_low on the grid up to 180.83 um}

# Restore of A is far inside 150 ns at every width from step 12 up, so
# every width up to the hold's (step 25) is set to the restore time
proc ::switches_test::slow_restore {time} {
    set logs [stored sky130]
    for {set index 0} {$index <= 25} {incr index} {
        set logs [all_set $logs restore_ss_cold_low restore_all_${index}_a_p_ts $time]
    }
    return $logs
}

test switches-4.4 {a restore time just inside 150 ns leaves A at its hold width and sets t_track} -body {
    set result [switches_test::analyse sky130 [switches_test::slow_restore 1.49999E-07]]
    list [switches_test::param $result sw_a_vcm_w] \
        [switches_test::rounded [list [dict get $result t_track time] [dict get $result t_track restore]]]
} -result {{31.97 {VCM hold, ss_cold_low}} {150 150}}

test switches-4.5 {a restore time just past 150 ns picks the next width over the hold's} -body {
    set result [switches_test::analyse sky130 [switches_test::slow_restore 1.50001E-07]]
    list [switches_test::param $result sw_a_vcm_w] [switches_test::width $result sw_b_vcm_w]
} -result {{38.01 {VCM restore, ss_cold_low}} 31.97}

# The bottom-sampled step at 1.68 um (step 8) takes 8.92 ns at ss_cold_low
test switches-4.6 {a bottom-sampled step just inside 10 ns keeps the width} -body {
    set logs   [switches_test::replaced sky130 first_ss_cold_low first_sampled_8_diff_ts 9.9999E-09]
    set result [switches_test::analyse sky130 $logs]
    list [switches_test::width $result sw_t_vcm_w] [switches_test::rounded [dict get $result t_first delay]]
} -result {1.68 10}

test switches-4.7 {a bottom-sampled step just past 10 ns picks the next width and a shorter delay} -body {
    set logs   [switches_test::replaced sky130 first_ss_cold_low first_sampled_8_diff_ts 1.00001E-08]
    set result [switches_test::analyse sky130 $logs]
    list [switches_test::width $result sw_t_vcm_w] [switches_test::width $result sw_c0_vcm_w] \
        [switches_test::rounded [dict get $result t_first delay]]
} -result {2.0 2.0 6.924}

test switches-4.8 {a width whose final value is not known does not pass} -body {
    set logs [switches_test::replaced sky130 rail_ss_cold_low rail_a_17_ref_ok 0]
    switches_test::width [switches_test::analyse sky130 $logs] sw_a_ref_w
} -result 9.5

# The bottom-sampled step at 1.41 um (step 7) is flagged settled at
# 11.8 ns, past the limit, where a slow tail may still creep
test switches-4.10 {a short bottom-sampled step voids the run only where the width settles within the limit} -body {
    set slow   [switches_test::replaced sky130 first_ss_cold_low first_sampled_7_step -0.0240]
    set chosen [switches_test::replaced sky130 first_ss_cold_low first_sampled_8_step -0.0240]
    list [switches_test::width [switches_test::analyse sky130 $slow] sw_t_vcm_w] \
        [switches_test::failure {switches_test::analyse sky130 $chosen}]
} -result {1.68 {first_ss_cold_low: 'first_sampled_8_step' is -0.024 V, the array gives 0.02489 V: the bench did not move the array as intended}}

# The longest restore at the chosen widths, 17.82 ns of A at ss_cold_low,
# is far inside t_track_max, so only a tighter budget shows the check
test switches-4.9 {a restore just inside the track limit passes, just past it fails} -body {
    set records [dict get [switches_test::analyse sky130] records]
    set inside  [dict replace [shoal::switches::budget] t_track_max 17.82]
    set past    [dict replace [shoal::switches::budget] t_track_max 17.81]
    list [dict get [shoal::switches::track $records [shoal::switches::budget]] limit] \
        [switches_test::rounded [dict get [shoal::switches::track $records $inside] restore]] \
        [switches_test::failure {shoal::switches::track $records $past}]
} -result {250 17.82 {t_track of 17.8 ns at ss_cold_low exceeds 17.81 ns}}

# Group C holds at 31.97 um (step 25) in 3.16 ns at ss_cold_low
test switches-4.11 {a hold time just inside 4 ns keeps the width} -body {
    set logs [switches_test::replaced sky130 hold_ss_cold_low hold_c_25_top_p_ts 3.9999E-09]
    set hold [dict get [switches_test::analyse sky130 $logs] hold]
    list [dict get $hold width] [switches_test::rounded [dict get $hold settle ss_cold_low]] [dict get $hold groups]
} -result {31.97 4 {ss_hot_low c ss_cold_low c}}

test switches-4.12 {a hold time just past 4 ns picks the next width} -body {
    set logs   [switches_test::replaced sky130 hold_ss_cold_low hold_c_25_top_n_ts 4.0001E-09]
    set result [switches_test::analyse sky130 $logs]
    list [dict get $result hold width] [switches_test::width $result sw_a_vcm_w] \
        [switches_test::width $result sw_c4_vcm_w]
} -result {38.01 38.01 19.01}

test switches-4.13 {a hold width whose top plate is not flagged settled does not pass} -body {
    set logs [switches_test::replaced sky130 hold_ss_cold_low hold_c4_25_top_n_ok 0]
    dict get [switches_test::analyse sky130 $logs] hold width
} -result 38.01

# The array gives group A a step of 0.39825 V, and the check allows 1 %,
# from 0.39426 to 0.40223 V
test switches-4.14 {a flagged hold width whose step is not the array's does not pass, without voiding the run} -body {
    set rows {}
    foreach step {0.39427 0.40222 0.39425 0.40224} {
        set logs [switches_test::replaced sky130 hold_ss_cold_low hold_a_25_step $step]
        lappend rows [dict get [switches_test::analyse sky130 $logs] hold width]
    }
    set rows
} -result {31.97 31.97 38.01 38.01}

test switches-4.15 {a hold that never settles on the grid fails} -body {
    set logs [switches_test::all_set [switches_test::stored sky130] hold_ss_hot_low {hold_c3_\d+_top_p_ok} 0]
    switches_test::failure {switches_test::analyse sky130 $logs}
} -result {VCM switch of 32 units holding during the loop never settles within 4 ns at ss_hot_low on the grid up to 180.83 um}

# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------

test switches-5.1 {unequal widths picked the same in both orders of corners} -body {
    list [shoal::switches::worst width {ss_hot_low 0.59 ss_cold_low 0.5}] \
        [shoal::switches::worst width {ss_cold_low 0.5 ss_hot_low 0.59}]
} -result [lrepeat 2 {value 0.59 corner ss_hot_low ties ss_hot_low}]

test switches-5.2 {logs given in the other order give the same result or the same failure} -body {
    lmap kit {sky130 sg13g2} {
        set logs [switches_test::stored $kit]
        set reversed [dict create]
        foreach name [lreverse [dict keys $logs]] {
            dict set reversed $name [dict get $logs $name]
        }
        set status [catch {switches_test::analyse $kit $logs} plain]
        catch {switches_test::analyse $kit $reversed} other
        list $status [expr {$plain eq $other}]
    }
} -result {{0 1} {1 1}}

# With the restore of A slowed past 150 ns up to step 25 at ss_cold_low,
# as in switches-4.5, the restore sets A's VCM switch
test switches-5.3 {restore logs of the two corners swapped give the same widths from the other corner} -body {
    set logs    [switches_test::slow_restore 1.50001E-07]
    set crossed [dict replace $logs restore_ss_hot_low [dict get $logs restore_ss_cold_low] \
        restore_ss_cold_low [dict get $logs restore_ss_hot_low]]
    lmap edited [list $logs $crossed] {
        set record [dict get [switches_test::analyse sky130 $edited] records {a vcm}]
        list [dict get $record width] [dict get $record corner] [dict get $record comment]
    }
} -result {{38.01 ss_cold_low {VCM restore, ss_cold_low}} {38.01 ss_hot_low {VCM restore, ss_hot_low}}}

test switches-5.4 {hold logs of the two corners swapped give the same width from the other corner} -body {
    set plain   [dict get [switches_test::analyse sky130] hold]
    set crossed [switches_test::without_hold_hand {
        dict get [switches_test::analyse sky130 [switches_test::swapped sky130 hold]] hold
    }]
    lmap hold [list $plain $crossed] {
        list [dict get $hold width] [dict get $hold corner] [dict get $hold widths]
    }
} -result {{31.97 ss_cold_low {ss_hot_low 11.3 ss_cold_low 31.97}} {31.97 ss_hot_low {ss_hot_low 31.97 ss_cold_low 11.3}}}

# At step 25 and ss_cold_low, C is the slowest group in 3.16 ns. A, ahead
# of it in the search, made slower than C is picked, and C made slower
# still is picked again.
test switches-5.5 {the slowest moving group is picked wherever it stands in the search} -body {
    set rows {}
    set logs [switches_test::replaced sky130 hold_ss_cold_low hold_a_25_top_p_ts 3.5E-09]
    set text [regsub -line {^hold_c_25_top_p_ts = \S+$} [dict get $logs hold_ss_cold_low] {hold_c_25_top_p_ts = 3.6E-09}]
    foreach edited [list $logs [dict replace $logs hold_ss_cold_low $text]] {
        set hold [switches_test::without_hold_hand {dict get [switches_test::analyse sky130 $edited] hold}]
        lappend rows [dict get $hold groups ss_cold_low] [switches_test::rounded [dict get $hold settle ss_cold_low]]
    }
    set rows
} -result {a 3.5 c 3.6}

# ---------------------------------------------------------------------------
# Broken logs
# ---------------------------------------------------------------------------

test switches-6.1 {a missing run log fails} -body {
    set logs [dict remove [switches_test::stored sky130] restore_ss_hot_low]
    switches_test::failure {switches_test::analyse sky130 $logs}
} -result {no log of the switch run 'restore_ss_hot_low'}

test switches-6.2 {a log lacking one width fails} -body {
    set logs [switches_test::stored sky130]
    set text [regsub -all -line {^rail_c4_7_.*$} [dict get $logs rail_ss_hot_low] ""]
    switches_test::failure {switches_test::analyse sky130 [dict replace $logs rail_ss_hot_low $text]}
} -result {rail_ss_hot_low: no 'rail_c4_7_w' in the log}

test switches-6.3 {a garbled number fails} -body {
    set logs [switches_test::replaced sky130 rail_ss_cold_low rail_a_8_ref_ts 1.8x2606E-08]
    switches_test::failure {switches_test::analyse sky130 $logs}
} -result {rail_ss_cold_low: value of 'rail_a_8_ref_ts' is not a number: 1.8x2606E-08}

test switches-6.4 {a run at another width than the grid fails} -body {
    set logs [switches_test::replaced sky130 restore_ss_hot_low restore_all_3_w 0.72]
    switches_test::failure {switches_test::analyse sky130 $logs}
} -result {restore_ss_hot_low: step 3 ran at 0.72 um, the grid has 0.71 um}

test switches-6.5 {an array that did not move as intended fails} -body {
    set logs [switches_test::replaced sky130 rail_ss_hot_low rail_c2_12_step 0.0489]
    switches_test::failure {switches_test::analyse sky130 $logs}
} -result {rail_ss_hot_low: 'rail_c2_12_step' is 0.0489 V, the array gives 0.04978 V: the bench did not move the array as intended}

test switches-6.6 {a missing hold log fails} -body {
    set logs [dict remove [switches_test::stored sky130] hold_ss_cold_low]
    switches_test::failure {switches_test::analyse sky130 $logs}
} -result {no log of the switch run 'hold_ss_cold_low'}

test switches-6.7 {a hold log lacking one width, or cut short, fails} -body {
    set logs [switches_test::stored sky130]
    set text [regsub -all -line {^hold_c4_7_.*$} [dict get $logs hold_ss_hot_low] ""]
    set cut  [dict get $logs hold_ss_cold_low]
    set cut  [string range $cut 0 [string first hold_c0_35_top_n_ok $cut]-1]
    list [switches_test::failure {switches_test::analyse sky130 [dict replace $logs hold_ss_hot_low $text]}] \
        [switches_test::failure {switches_test::analyse sky130 [dict replace $logs hold_ss_cold_low $cut]}]
} -result {{hold_ss_hot_low: no 'hold_c4_7_w' in the log} {hold_ss_cold_low: no 'hold_c0_35_top_n_ok' in the log}}

test switches-6.8 {a garbled hold figure fails} -body {
    set logs [switches_test::replaced sky130 hold_ss_cold_low hold_c_25_top_p_ts 3.1x588E-09]
    switches_test::failure {switches_test::analyse sky130 $logs}
} -result {hold_ss_cold_low: value of 'hold_c_25_top_p_ts' is not a number: 3.1x588E-09}

test switches-6.9 {a hold run at another width than the grid fails} -body {
    set logs [switches_test::replaced sky130 hold_ss_hot_low hold_c3_3_w 0.72]
    switches_test::failure {switches_test::analyse sky130 $logs}
} -result {hold_ss_hot_low: step 3 ran at 0.72 um, the grid has 0.71 um}

# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------

test switches-7.1 {the hand check of both kits, SG13G2's on its logs with the hold made to settle} -body {
    set rows {}
    foreach kit {sky130 sg13g2} logs [list [switches_test::stored sky130] [switches_test::held]] {
        set hand [switches_test::without_hold_hand {dict get [switches_test::analyse $kit $logs] hand}]
        lappend rows [dict get $hand width] [switches_test::rounded [lmap key {resistance load predicted simulated ratio} {
            dict get $hand $key
        }]]
    }
    set rows
} -result {2.38 {325.5 1.185e-12 1.872 2.435 1.301} 2.02 {392.7 1.082e-12 2.062 2.761 1.339}}

test switches-7.2 {a ratio just inside 1.6 passes} -body {
    switches_test::rounded [dict get [switches_test::analyse sky130 [switches_test::hand_at sky130 1.599]] hand ratio]
} -result 1.599

test switches-7.3 {a ratio just past 1.6 fails} -body {
    switches_test::failure {switches_test::analyse sky130 [switches_test::hand_at sky130 1.601]}
} -result {hand check of the rail switch to VSS of group A at ss_cold_low: simulated 2.43 ns against R C ln(step/tolerance) of 1.52 ns, a ratio of 1.601 outside 0.8 to 1.6}

test switches-7.4 {a ratio just past 0.8 fails, just inside passes} -body {
    switches_test::without_hold_hand {
        set logs [switches_test::held]
        list [switches_test::failure {switches_test::analyse sg13g2 [switches_test::hand_at sg13g2 0.799 $logs]}] \
            [switches_test::rounded [dict get [switches_test::analyse sg13g2 [switches_test::hand_at sg13g2 0.801 $logs]] hand ratio]]
    }
} -result {{hand check of the rail switch to VSS of group A at ss_cold_low: simulated 2.76 ns against R C ln(step/tolerance) of 3.46 ns, a ratio of 0.799 outside 0.8 to 1.6} 0.801}

test switches-7.5 {a hot transient against the cold on-resistance fails the hand check} -body {
    switches_test::failure {switches_test::analyse sky130 [switches_test::swapped sky130 rail]}
} -result {hand check of the rail switch to VSS of group A at ss_cold_low: simulated 3.66 ns against R C ln(step/tolerance) of 1.87 ns, a ratio of 1.955 outside 0.8 to 1.6}

test switches-7.6 {the hand check of the VCM hold on SKY130, from the stored logs} -body {
    set hand [dict get [switches_test::analyse sky130] hand_hold]
    list [dict get $hand group] [dict get $hand corner] [dict get $hand width] \
        [switches_test::rounded [lmap key {resistance parallel load first final band predicted side_p side_n simulated ratio} {
            dict get $hand $key
        }]]
} -result {c ss_cold_low 31.97 {430.1 430.1 1.185e-12 0.26 0.1991 0.001556 1.87 3.159 1.2 2.179 1.166}}

test switches-7.7 {a hold ratio just inside 1.4 or 0.7 passes} -body {
    lmap ratio {1.399 0.701} {
        switches_test::rounded [dict get [switches_test::analyse sky130 [switches_test::hold_hand_at $ratio]] hand_hold ratio]
    }
} -result {1.399 0.701}

test switches-7.8 {a hold ratio just past 1.4 or 0.7 fails} -body {
    lmap ratio {1.401 0.699} {
        switches_test::failure {switches_test::analyse sky130 [switches_test::hold_hand_at $ratio]}
    }
} -result {{hand check of the VCM hold with group C moving at ss_cold_low: simulated 2.18 ns against R C ln(jump/tolerance) of 1.56 ns, a ratio of 1.401 outside 0.7 to 1.4} {hand check of the VCM hold with group C moving at ss_cold_low: simulated 2.18 ns against R C ln(jump/tolerance) of 3.12 ns, a ratio of 0.699 outside 0.7 to 1.4}}

test switches-7.10 {a hot hold transient against the cold on-resistance fails the hold's hand check} -body {
    switches_test::failure {switches_test::analyse sky130 [switches_test::swapped sky130 hold]}
} -result {hand check of the VCM hold with group C moving at ss_cold_low: simulated 1.03 ns against R C ln(jump/tolerance) of 1.87 ns, a ratio of 0.554 outside 0.7 to 1.4}

test switches-7.9 {a hand check whose VCM on-resistance is missing fails} -body {
    set logs [switches_test::stored sky130]
    set text [regsub -line {^hand_25_vcm_ron = .*$} [dict get $logs hand_ss_cold_low] ""]
    switches_test::failure {switches_test::analyse sky130 [dict replace $logs hand_ss_cold_low $text]}
} -result {hand_ss_cold_low: no 'hand_25_vcm_ron' in the log}

# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

# The bottom-sampled and on-resistance runs at ss_cold_low, made again from
# the bench files, must print the stored figures
test switches-8.1 {the benches still make the stored SKY130 logs} -body {
    set design [switches_test::design sky130]
    set jobs [list \
        first_ss_cold_low [shoal::switches::deck sky130 $design ss_cold_low first] \
        hand_ss_cold_low  [shoal::switches::deck sky130 $design ss_cold_low hand]]
    set logs   [shoal::spice::batch sky130 [file join $switches_test::scratch sky130] $jobs 2]
    set stored [switches_test::stored sky130]
    set differ {}
    set count 0
    foreach run [dict keys $logs] {
        foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [dict get $stored $run]] {
            set again [switches_test::figure $logs $run $name]
            if {abs($again - $value) > 1e-4 * abs($value) + 1e-15} {
                lappend differ "$name $value $again"
            }
            incr count
        }
    }
    list [expr {$count > 100}] $differ
} -result {1 {}}

cleanupTests
