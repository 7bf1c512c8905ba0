# ---------------------------------------------------------------------------
# switches.test   switch step of the sizer
# ---------------------------------------------------------------------------
#
# The logs under tests/cases/switches/ are the runs of
#
#   shoal::switches::size KIT build/switches/KIT DESIGN
#
# with the provisional designs below, copied with a first line that names
# the run. KIT_params.txt holds the parameter lines that analyse made from
# them. Every test but the last reads those logs and needs no ngspice.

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

# Stored logs with the on-resistance at the hand-check width scaled so that
# the ratio of simulated to estimated time becomes ratio
proc ::switches_test::hand_at {kit ratio} {
    set hand   [dict get [analyse $kit] hand]
    set index  [lsearch -exact -real [shoal::switches::grid $kit] [dict get $hand width]]
    set scaled [format %.6g [expr {[dict get $hand resistance] * [dict get $hand ratio] / $ratio}]]
    return [replaced $kit hand_ss_cold_low hand_${index}_ron $scaled]
}

# ---------------------------------------------------------------------------
# Budget, grid and drivers
# ---------------------------------------------------------------------------

test switches-1.1 {the loop budget leaves 181 ns of reserve} -body {
    shoal::switches::budget
} -result {clk_high 500 loop 300 compares 9 comparator 2 logic 3 dac_steps 8 t_dac 8 t_first 10 t_restore 150 t_track_max 250 reserve 181}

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

test switches-2.4 {the transmission gate's PMOS is twice its NMOS, each gate with its own driver} -body {
    set lines [switches_test::deck_lines sky130 restore]
    set widths {}
    foreach name {switch_vcm_p_a switch_vcmp_p_a driver_vcm_p_a_p driver_vcmp_p_a_n} {
        regexp {w=\{([^\}]*)\}} [lsearch -inline -glob $lines "X$name *"] -> width
        lappend widths $width
    }
    list $widths [llength [lsearch -all -regexp $lines {^Xswitch_}]] \
        [llength [lsearch -all -regexp $lines {^Xdriver_}]]
} -result {{{w_vcm * length_scale} {2 * w_vcm * length_scale} {2 * max(switch_min_w, floor(100 * (w_vcm) / 12 + 0.5) / 100) * length_scale} {max(switch_min_w, floor(100 * (2 * w_vcm) / 12 + 0.5) / 100) * length_scale}} 32 64}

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

# ---------------------------------------------------------------------------
# Stored logs
# ---------------------------------------------------------------------------

test switches-3.1 {the stored SKY130 logs give the stored widths} -body {
    set lines [lmap entry [dict get [switches_test::analyse sky130] params] {list {*}$entry}]
    expr {$lines eq [switches_test::stored_params sky130] ? "equal" : $lines}
} -result equal

test switches-3.2 {the stored SG13G2 logs give the stored widths} -body {
    set lines [lmap entry [dict get [switches_test::analyse sg13g2] params] {list {*}$entry}]
    expr {$lines eq [switches_test::stored_params sg13g2] ? "equal" : $lines}
} -result equal

# The rail switch to VREF of group A read from the log by hand, as the
# first width whose settling time is within 8 ns at each corner
test switches-3.3 {a width read from the log by hand agrees with the analysis} -body {
    set logs [switches_test::stored sky130]
    set found {}
    foreach corner {ss_hot_low ss_cold_low} {
        set index 0
        while {[switches_test::figure $logs rail_$corner rail_a_${index}_ref_ts] > 8e-9} {
            incr index
        }
        lappend found [switches_test::figure $logs rail_$corner rail_a_${index}_w]
    }
    list $found [dict get [switches_test::analyse sky130] records {a ref} width]
} -result {{4 4} 4.0}

test switches-3.4 {delay before the sign compare and track time on SKY130} -body {
    set result [switches_test::analyse sky130]
    set first  [dict get $result t_first]
    set track  [dict get $result t_track]
    list [switches_test::rounded [dict values [dict get $first delays]]] [dict get $first corner] \
        [dict get $first groups] [switches_test::rounded [dict get $track time]] \
        [dict get $track corner] [dict get $track limit]
} -result {{0.4968 9.255} ss_cold_low {t c0} 138.6 ss_cold_low 250}

test switches-3.5 {records name the widths and settling times at both corners} -body {
    set records [dict get [switches_test::analyse sky130] records]
    set rail [dict get $records {a vss}]
    set vcm  [dict get $records {c0 vcm}]
    list [dict get $rail widths] [dict get $rail corner] \
        [switches_test::rounded [dict values [dict get $rail settle]]] \
        [dict get $vcm bench] [dict get $vcm widths] [dict get $vcm comment] \
        [switches_test::rounded [dict values [dict get $vcm settle]]] \
        [switches_test::rounded [dict values [dict get $vcm restore]]]
} -result {{ss_hot_low 1.19 ss_cold_low 0.84} ss_hot_low {7.807 5.151} first {ss_hot_low 0.42 ss_cold_low 4.0} {bottom-sampled step, ss_cold_low} {0.4968 9.255} {1.113 19.04}}

test switches-3.6 {T has only its VCM switch and its drivers} -body {
    lsearch -all -inline -glob [lmap entry [dict get [switches_test::analyse sky130] params] {
        lindex $entry 0
    }] *_t_*
} -result {sw_t_vcm_w sw_t_vcmp_w drv_t_vcm_wn drv_t_vcm_wp drv_t_vcmp_wn drv_t_vcmp_wp}

# ---------------------------------------------------------------------------
# Limits, just inside and just outside
# ---------------------------------------------------------------------------

# Rail A to VREF at 4.0 um (step 13) settles in 7.41 ns at ss_cold_low
test switches-4.1 {a rail time just inside 8 ns keeps the width} -body {
    set logs   [switches_test::replaced sky130 rail_ss_cold_low rail_a_13_ref_ts 7.9999E-09]
    set result [switches_test::analyse sky130 $logs]
    list [switches_test::param $result sw_a_ref_w] \
        [switches_test::rounded [dict get $result records {a ref} settle ss_cold_low]]
} -result {{4.0 {rail settling, ss_hot_low and ss_cold_low}} 8}

test switches-4.2 {a rail time just past 8 ns picks the next width} -body {
    set logs [switches_test::replaced sky130 rail_ss_cold_low rail_a_13_ref_ts 8.0001E-09]
    switches_test::param [switches_test::analyse sky130 $logs] sw_a_ref_w
} -result {4.75 {rail settling, ss_cold_low}}

test switches-4.3 {a rail switch that never settles on the grid fails} -body {
    set logs [switches_test::stored sky130]
    set text [regsub -all -line {^(rail_c4_\d+_vss_ts) = \S+$} [dict get $logs rail_ss_hot_low] {\1 = 8.0001E-09}]
    switches_test::failure {switches_test::analyse sky130 [dict replace $logs rail_ss_hot_low $text]}
} -result {rail switch to VSS of group C4 never settles within 8 ns at ss_hot_low on the grid up to 180.83 um}

# Restore of A at 11.3 um (step 19) ends in 127.1 ns at ss_cold_low
test switches-4.4 {a restore time just inside 150 ns keeps the width and sets t_track} -body {
    set logs   [switches_test::replaced sky130 restore_ss_cold_low restore_all_19_a_p_ts 1.49999E-07]
    set result [switches_test::analyse sky130 $logs]
    list [switches_test::width $result sw_a_vcm_w] [switches_test::rounded [dict get $result t_track time]]
} -result {11.3 150}

test switches-4.5 {a restore time just past 150 ns picks the next width} -body {
    set logs [switches_test::replaced sky130 restore_ss_cold_low restore_all_19_a_p_ts 1.50001E-07]
    switches_test::width [switches_test::analyse sky130 $logs] sw_a_vcm_w
} -result 13.44

# The bottom-sampled step at 4.0 um (step 13) takes 9.25 ns at ss_cold_low
test switches-4.6 {a bottom-sampled step just inside 10 ns keeps the width} -body {
    set logs   [switches_test::replaced sky130 first_ss_cold_low first_sampled_13_diff_ts 9.9999E-09]
    set result [switches_test::analyse sky130 $logs]
    list [switches_test::width $result sw_t_vcm_w] [switches_test::rounded [dict get $result t_first delay]]
} -result {4.0 10}

test switches-4.7 {a bottom-sampled step just past 10 ns picks the next width and a shorter delay} -body {
    set logs   [switches_test::replaced sky130 first_ss_cold_low first_sampled_13_diff_ts 1.00001E-08]
    set result [switches_test::analyse sky130 $logs]
    list [switches_test::width $result sw_t_vcm_w] [switches_test::width $result sw_c0_vcm_w] \
        [switches_test::rounded [dict get $result t_first delay]]
} -result {4.75 4.75 7.81}

test switches-4.8 {a width whose final value is not known does not pass} -body {
    set logs [switches_test::replaced sky130 rail_ss_cold_low rail_a_13_ref_ok 0]
    switches_test::width [switches_test::analyse sky130 $logs] sw_a_ref_w
} -result 4.75

# The bottom-sampled step at 1.68 um (step 8) is flagged settled at
# 23.8 ns, past the limit, where a slow tail may still creep
test switches-4.10 {a short bottom-sampled step voids the run only where the width settles within the limit} -body {
    set slow   [switches_test::replaced sky130 first_ss_cold_low first_sampled_8_step -0.0240]
    set chosen [switches_test::replaced sky130 first_ss_cold_low first_sampled_13_step -0.0240]
    list [switches_test::width [switches_test::analyse sky130 $slow] sw_t_vcm_w] \
        [switches_test::failure {switches_test::analyse sky130 $chosen}]
} -result {4.0 {first_ss_cold_low: 'first_sampled_13_step' is -0.024 V, the array gives 0.02489 V: the bench did not move the array as intended}}

# t_track cannot pass t_restore at widths that meet it, so only a tighter
# budget shows the check
test switches-4.9 {a track time over its limit fails} -body {
    set records [dict get [switches_test::analyse sky130] records]
    set tight   [dict replace [shoal::switches::budget] t_track_max 130]
    list [dict get [shoal::switches::track $records [shoal::switches::budget]] limit] \
        [switches_test::failure {shoal::switches::track $records $tight}]
} -result {250 {t_track of 138.6 ns at ss_cold_low exceeds 130 ns}}

# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------

test switches-5.1 {unequal widths picked the same in both orders of corners} -body {
    list [shoal::switches::worst width {ss_hot_low 0.59 ss_cold_low 0.5}] \
        [shoal::switches::worst width {ss_cold_low 0.5 ss_hot_low 0.59}]
} -result [lrepeat 2 {value 0.59 corner ss_hot_low ties ss_hot_low}]

test switches-5.2 {logs given in the other order give the same result} -body {
    set logs [switches_test::stored sg13g2]
    set reversed [dict create]
    foreach name [lreverse [dict keys $logs]] {
        dict set reversed $name [dict get $logs $name]
    }
    expr {[switches_test::analyse sg13g2 $logs] eq [switches_test::analyse sg13g2 $reversed]}
} -result 1

test switches-5.3 {restore logs of the two corners swapped give the same widths from the other corner} -body {
    set plain   [dict get [switches_test::analyse sky130] records {a vcm}]
    set crossed [dict get [switches_test::analyse sky130 [switches_test::swapped sky130 restore]] records {a vcm}]
    list [dict get $plain width] [dict get $plain corner] [dict get $crossed width] [dict get $crossed corner]
} -result {11.3 ss_cold_low 11.3 ss_hot_low}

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

# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------

test switches-7.1 {the hand check of both kits, from the stored logs} -body {
    set rows {}
    foreach kit {sky130 sg13g2} {
        set hand [dict get [switches_test::analyse $kit] hand]
        lappend rows [dict get $hand width] [switches_test::rounded [lmap key {resistance load predicted simulated ratio} {
            dict get $hand $key
        }]]
    }
    set rows
} -result {1.19 {689.2 1.185e-12 3.964 5.09 1.284} 1.01 {853.3 1.082e-12 4.481 5.907 1.318}}

test switches-7.2 {a ratio just inside 1.6 passes} -body {
    switches_test::rounded [dict get [switches_test::analyse sky130 [switches_test::hand_at sky130 1.599]] hand ratio]
} -result 1.599

test switches-7.3 {a ratio just past 1.6 fails} -body {
    switches_test::failure {switches_test::analyse sky130 [switches_test::hand_at sky130 1.601]}
} -result {hand check of the rail switch to VSS of group A at ss_cold_low: simulated 5.09 ns against R C ln(step/tolerance) of 3.18 ns, a ratio of 1.601 outside 0.8 to 1.6}

test switches-7.4 {a ratio just past 0.8 fails, just inside passes} -body {
    list [switches_test::failure {switches_test::analyse sg13g2 [switches_test::hand_at sg13g2 0.799]}] \
        [switches_test::rounded [dict get [switches_test::analyse sg13g2 [switches_test::hand_at sg13g2 0.801]] hand ratio]]
} -result {{hand check of the rail switch to VSS of group A at ss_cold_low: simulated 5.91 ns against R C ln(step/tolerance) of 7.39 ns, a ratio of 0.799 outside 0.8 to 1.6} 0.801}

test switches-7.5 {a hot transient against the cold on-resistance fails the hand check} -body {
    switches_test::failure {switches_test::analyse sky130 [switches_test::swapped sky130 rail]}
} -result {hand check of the rail switch to VSS of group A at ss_cold_low: simulated 7.75 ns against R C ln(step/tolerance) of 3.96 ns, a ratio of 1.956 outside 0.8 to 1.6}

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
