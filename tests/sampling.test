# ---------------------------------------------------------------------------
# sampling.test   bootstrapped input switch step of the sizer
# ---------------------------------------------------------------------------
#
# The logs under tests/cases/sampling/ are the runs of
#
#   shoal::sampling::size KIT build/size/KIT/pass_2/sampling DESIGN
#
# in the last pass of make size, with DESIGN in KIT_design.txt, copied
# with a first line that names the run. KIT_params.txt holds the
# parameter entries that analyse made from them. The tests of section 8
# run xschem and ngspice, the others read the stored logs.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::sampling_test {
    variable cases   [file join $::root tests cases sampling]
    variable scratch [file join $::root build tests sampling]
    variable logs    [dict create]
    file delete -force $scratch
    file mkdir $scratch
}

# Stored design of one kit
proc ::sampling_test::design {kit} {
    variable cases
    set text [shoal::spice::read_text [file join $cases ${kit}_design.txt]]
    return [lindex [split [string trim $text] \n] 1]
}

# Stored logs of one kit, read once
proc ::sampling_test::stored {kit} {
    variable cases
    variable logs
    if {![dict exists $logs $kit]} {
        foreach path [lsort [glob -directory $cases ${kit}_*.out]] {
            regexp "^${kit}_(.+)\\.out\$" [file tail $path] -> name
            dict set logs $kit $name [shoal::spice::read_text $path]
        }
    }
    return [dict get $logs $kit]
}

proc ::sampling_test::stored_params {kit} {
    variable cases
    set text [shoal::spice::read_text [file join $cases ${kit}_params.txt]]
    return [lrange [split [string trim $text] \n] 1 end]
}

proc ::sampling_test::analyse {kit {logs ""}} {
    if {$logs eq ""} {
        set logs [stored $kit]
    }
    return [shoal::sampling::analyse $kit [design $kit] $logs]
}

proc ::sampling_test::choose {kit logs} {
    return [shoal::sampling::choose $kit [design $kit] $logs]
}

# Stored logs with one figure of one run replaced, found exactly once
proc ::sampling_test::replaced {kit run name value {logs ""}} {
    if {$logs eq ""} {
        set logs [stored $kit]
    }
    set text [dict get $logs $run]
    if {[regsub -all -line "^$name = \\S+\$" $text "$name = $value" text] != 1} {
        error "figure $name is not in $run exactly once"
    }
    return [dict replace $logs $run $text]
}

proc ::sampling_test::figure {logs run name} {
    if {![regexp -line "^$name = (\\S+)\$" [dict get $logs $run] -> value]} {
        error "no figure $name in $run"
    }
    return $value
}

# Message of a script that must fail
proc ::sampling_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc ::sampling_test::rounded {values} {
    return [lmap value $values {format %.4g $value}]
}

# Stored logs with the runs of one kind at the two slow corners swapped
proc ::sampling_test::swapped {kit pattern} {
    set logs   [stored $kit]
    set result [dict create]
    dict for {name text} $logs {
        if {[string match $pattern $name]} {
            set name [string map {ss_hot_low ss_cold_low ss_cold_low ss_hot_low} $name]
        }
        dict set result $name $text
    }
    return $result
}

# Stored logs with the on-resistance at both ends of the range scaled so
# that the hand check's ratio becomes ratio. The estimate scales with the
# resistance, so one factor does it.
proc ::sampling_test::hand_at {kit ratio} {
    set hand   [dict get [analyse $kit] hand]
    set factor [expr {[dict get $hand ratio] / $ratio}]
    set logs   [stored $kit]
    foreach index {0 8} key {ron_n ron_p} {
        set value [format %.9g [expr {[dict get $hand $key] * $factor}]]
        set logs  [replaced $kit resistance_ss_cold_low resistance_${index}_ron $value $logs]
    }
    return $logs
}

# Linearity log of one corner whose held values carry a cubic error, so
# that a full-scale sine has the harmonic power ratio given. For
# y = u + a u^3 the third harmonic is a/4 against 1 + 3a/4.
proc ::sampling_test::cubic_log {kit corner ratio} {
    set vdd   [dict get [shoal::spice::corner $kit $corner] vdd]
    set root  [expr {sqrt($ratio)}]
    set cubic [expr {4 * $root / (1 - 3 * $root)}]
    set width [dict get [analyse $kit] width]
    set lines [list "* made by tests/sampling.test" "linearity_w = $width"]
    for {set index 0} {$index < 11} {incr index} {
        set u [expr {2.0 * $index / 10 - 1}]
        lappend lines "linearity_${index}_input = [format %.9g [expr {$u * $vdd}]]" \
            "linearity_${index}_tracked = 0" \
            "linearity_${index}_held = [format %.12g [expr {$cubic * $u ** 3 * $vdd}]]"
    }
    return [join $lines \n]
}

# Harmonic power ratio at which the SNDR row loses exactly 1 dB
proc ::sampling_test::ratio_at_limit {} {
    return [expr {10 ** -4.5 - 10 ** -4.6}]
}

# A failing settling run at the top of the grid, made from a stored one
proc ::sampling_test::top_failing {kit logs corner} {
    set widths [shoal::switches::grid $kit]
    set last   [expr {[llength $widths] - 1}]
    set text   [dict get $logs settle_${corner}_17]
    regsub -line {^settle_w = \S+$} $text "settle_w = [lindex $widths end]" text
    regsub -line {^settle_ts = \S+$} $text "settle_ts = 2.9E-07" text
    return [dict replace $logs settle_${corner}_$last $text]
}

# ---------------------------------------------------------------------------
# Design and sizes
# ---------------------------------------------------------------------------

test sampling-1.1 {sizes follow their ratios of the main width, never below the kit minimum} -body {
    list [shoal::sampling::sizes sky130 0.84 3.55] [shoal::sampling::sizes sky130 10.0 5] \
        [dict get [shoal::sampling::sizes sg13g2 0.71 3.55] smp_in_w]
} -result {{smp_w 0.84 smp_l 0.15 smp_bot_w 0.42 smp_in_w 0.42 smp_gate_w 0.42 smp_prot_w 0.42 smp_dis_w 0.42 smp_chg_w 0.42 smp_z_w 0.42 smp_invn_w 0.42 smp_invp_w 0.42 smp_dev_l 0.15 smp_boot_w 3.55 smp_boot_l 3.55} {smp_w 10.0 smp_l 0.15 smp_bot_w 1.25 smp_in_w 2.5 smp_gate_w 2.5 smp_prot_w 2.5 smp_dis_w 1.25 smp_chg_w 1.25 smp_z_w 1.25 smp_invn_w 1.25 smp_invp_w 2.5 smp_dev_l 0.15 smp_boot_w 5 smp_boot_l 5} 0.18}

# 8 times the gate load of 4.6 um of gate at 1.5 fF/um (the three bottom
# switches counted), against a unit of 63.7 fF at 5.1 um, needs a side of
# 4.75 um
test sampling-1.2 {the boot capacitor takes the larger side, unequal gate loads in both orders} -body {
    set design [sampling_test::design sky130]
    set rows {}
    foreach caps {{ss_hot_low 1.2e-15 ss_cold_low 1.5e-15} {ss_cold_low 1.5e-15 ss_hot_low 1.2e-15}
            {ss_hot_low 1.5e-15 ss_cold_low 1.2e-15}} {
        set boot [shoal::sampling::boot sky130 $design 2.0 $caps]
        lappend rows [dict get $boot side] [dict get $boot corner] [dict get $boot gate_width]
    }
    set rows
} -result {4.75 ss_cold_low 4.6 4.75 ss_cold_low 4.6 4.75 ss_hot_low 4.6}

test sampling-1.3 {the boot capacitor is never below the kit's least square} -body {
    set caps {ss_hot_low 1e-18 ss_cold_low 1e-18}
    list [dict get [shoal::sampling::boot sky130 [sampling_test::design sky130] 0.42 $caps] side] \
        [dict get [shoal::sampling::boot sg13g2 [sampling_test::design sg13g2] 0.15 $caps] side]
} -result {1.00 1.15}

test sampling-1.4 {the design comes from the sizer results of the first part} -body {
    set design [sampling_test::design sg13g2]
    set corners {}
    dict for {corner value} [dict get $design cu] {
        dict set corners $corner [dict create cu $value]
        dict set measured $corner [dict create c_switch [dict get $design switch_cap $corner]]
    }
    set results [dict create commit x results [dict create \
        design [dict create unit_w 5.20 k 4 pad_w 0 cp [dict get $design cp] bottom_share 0.05] \
        unit [dict create corners $corners] measured $measured \
        switches [dict create t_track [dict create time [dict get $design t_track]]]]]
    set made [shoal::sampling::design $results]
    list [expr {$made eq $design}] \
        [sampling_test::failure {shoal::sampling::design [dict remove $results results]}] \
        [sampling_test::failure {shoal::sampling::design "not \{a dict"}] \
        [sampling_test::failure {shoal::sampling::design [dict replace $results results \
            [dict remove [dict get $results results] switches]]}] \
        [sampling_test::failure {shoal::sampling::design [dict replace $results results \
            [dict replace [dict get $results results] measured [dict remove $measured tt]]]}]
} -result {1 {sampling design: the sizer results have no 'results'} {sampling design: the sizer results have no 'results'} {sampling design: the sizer results have no 'switches t_track time'} {sampling design: the sizer results have no 'measured tt c_switch'}}

test sampling-1.5 {a design with a missing or garbled key fails} -body {
    set design [sampling_test::design sky130]
    set logs   [sampling_test::stored sky130]
    set switch_cap [dict get $design switch_cap]
    lmap changed [list \
        [dict remove $design cu] \
        [dict replace $design cp [dict remove [dict get $design cp] tt]] \
        [dict replace $design switch_cap [dict replace $switch_cap ff_cold_high 2x-15]] \
        [dict replace $design t_track fast] \
        [dict replace $design t_track 250.1] \
        [dict replace $design switch_cap [dict replace $switch_cap tt 2e-13]] \
        [dict replace $design k 5] \
        "not \{a dict"] {
        sampling_test::failure {shoal::sampling::analyse sky130 $changed $logs}
    }
} -result {{sampling design has no 'cu'} {sampling design: cp has no value at 'tt'} {sampling design: switch_cap at 'ff_cold_high' is not a capacitance in F: '2x-15'} {sampling design: t_track must be a positive number, not 'fast'} {sampling design: t_track of 250.1 ns exceeds 250 ns} {sampling design: cp at 'tt' does not exceed the provisional switch drain} {k must be 1, 2, 3 or 4, not '5'} {sampling design is not a dict}}

test sampling-1.6 {an unknown kit fails before any run} -body {
    set folder [file join $sampling_test::scratch nokit]
    list [sampling_test::failure {shoal::sampling::size nokit $folder [sampling_test::design sky130]}] \
        [file exists $folder]
} -result {{unknown kit 'nokit': known kits are sg13g2, sky130} 0}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

test sampling-2.1 {the candidate parameter file replaces the smp_ lines of its source} -body {
    set source [file join $sampling_test::scratch source.param]
    shoal::spice::write $source "* source\n.param unit_w = 5.1\n.param smp_w = 9\n"
    set path [shoal::sampling::param_file sky130 [file join $sampling_test::scratch candidate.param] \
        [shoal::sampling::sizes sky130 0.84 3.55] $source]
    set lines [split [string trim [shoal::spice::read_text $path]] \n]
    list [string match "* candidate.param   generated by shoal::sampling from *" [lindex $lines 0]] \
        [llength [lsearch -all -regexp $lines {^\.param smp_w }]] [lsearch -inline -regexp $lines {^\.param smp_w }] \
        [dict get [shoal::params::read sky130 $path] unit_w]
} -result {1 1 {.param smp_w      = 0.84} 5.1}

test sampling-2.2 {the settling deck holds every unit as a kit capacitor, k of them on BOT} -body {
    set rows {}
    foreach kit {sky130 sg13g2} cap {sky130_fd_pr__cap_mim_m3_1 cap_cmim} size {{w=5.10 l=5.10} {w=5.20u l=5.20u}} {
        set lines [split [shoal::sampling::deck $kit [sampling_test::design $kit] ss_cold_low settle "" 0.84] \n]
        set units [lsearch -all -inline -regexp $lines {^Xunit_[pn]_}]
        lappend rows [llength $units] [llength [lsearch -all -glob $units "* $cap $size"]] \
            [llength [lsearch -all -regexp $lines {^Xunit_p_\d+ tp bp }]] \
            [llength [lsearch -all -regexp $lines {(?i)\sm\s*=}]] \
            [llength [lsearch -all -regexp $lines {^Xpad_[pn] }]]
    }
    set rows
} -result {256 256 4 0 2 256 256 4 0 0}

test sampling-2.3 {the rest of Cp, the bottom share and both cells in the deck, each with its bottom outputs joined} -body {
    set lines [split [shoal::sampling::deck sg13g2 [sampling_test::design sg13g2] ss_hot_low settle "" 0.71] \n]
    lmap pattern {"Cp_n *" "Cbottom_p *" "Xsample_* *" ".csparam cp_rest *" ".csparam t_stop *"} {
        lsearch -all -inline -glob $lines $pattern
    }
} -result {{{Cp_n tn 0 1.43882e-13}} {{Cbottom_p bp 0 9.09298e-15}} {{Xsample_p clk inp tp bp bp bp vdd 0 sar8_sample} {Xsample_n clk inn tn bn bn bn vdd 0 sar8_sample}} {{.csparam cp_rest = 1.43882e-13}} {{.csparam t_stop = 2.587e-07}}}

test sampling-2.4 {an unknown bench fails} -body {
    sampling_test::failure {shoal::sampling::deck sky130 [sampling_test::design sky130] tt hold}
} -result {unknown sampling bench 'hold'}

# ---------------------------------------------------------------------------
# Stored logs
# ---------------------------------------------------------------------------

test sampling-3.1 {the stored SKY130 logs give the stored parameters} -body {
    set lines [lmap entry [dict get [sampling_test::analyse sky130] params] {list {*}$entry}]
    expr {$lines eq [sampling_test::stored_params sky130] ? "equal" : $lines}
} -result equal

test sampling-3.2 {the stored SG13G2 logs give the stored parameters} -body {
    set lines [lmap entry [dict get [sampling_test::analyse sg13g2] params] {list {*}$entry}]
    expr {$lines eq [sampling_test::stored_params sg13g2] ? "equal" : $lines}
} -result equal

test sampling-3.3 {width, its corner and the settling times of both kits} -body {
    set rows {}
    foreach kit {sky130 sg13g2} {
        set result [sampling_test::analyse $kit]
        lappend rows [dict get $result width] [dict get $result ties] [dict get $result widths] \
            [sampling_test::rounded [dict values [dict get $result t_settle]]] \
            [sampling_test::rounded [dict get $result t_track]]
    }
    set rows
} -result {0.84 ss_hot_low {ss_hot_low 0.84 ss_cold_low 0.59} {127.1 85.23} 148.3 0.71 {ss_hot_low ss_cold_low} {ss_hot_low 0.71 ss_cold_low 0.71} {107.2 106.8} 128.3}

# The least width at ss_cold_low read from the logs by hand: index 1
# (0.5 um) settles in 173.5 ns and index 2 (0.59 um) in 141.0 ns, within
# t_track of 148.3 ns
test sampling-3.4 {a least width read from the logs by hand agrees with the analysis} -body {
    set logs [sampling_test::stored sky130]
    list [sampling_test::figure $logs settle_ss_cold_low_1 settle_ts] \
        [sampling_test::figure $logs settle_ss_cold_low_2 settle_w] \
        [sampling_test::figure $logs settle_ss_cold_low_2 settle_ts] \
        [dict get [sampling_test::analyse sky130] widths ss_cold_low]
} -result {1.73503E-07 0.59 1.40969E-07 0.59}

test sampling-3.5 {on-resistance at both ends of the range and the boost} -body {
    set records [dict get [sampling_test::analyse sg13g2] records resistance]
    set rows {}
    foreach corner {ss_hot_low ss_cold_low} {
        set row [dict get $records $corner]
        lappend rows [llength [dict get $row levels]] [lindex [dict get $row levels] end] \
            [sampling_test::rounded [list [lindex [dict get $row ron] 0] [lindex [dict get $row ron] end]]] \
            [sampling_test::rounded [lindex [dict get $row boost] end]]
    }
    set rows
} -result {9 1.08 {1955 3535} 0.9031 9 1.08 {1705 3722} 0.9051}

test sampling-3.6 {linearity and its cost at every locked corner} -body {
    set rows {}
    foreach kit {sky130 sg13g2} {
        set linear [dict get [sampling_test::analyse $kit] linearity]
        lappend rows [lmap corner {tt ss_hot_low ss_cold_low ff_cold_high} {
            format %.1f [dict get $linear corners $corner sdr]
        }] [dict get $linear corner] [dict get $linear met]
    }
    set rows
} -result {{136.2 91.1 109.9 131.9} ss_hot_low 1 {117.0 81.2 78.6 130.7} ss_cold_low 1}

test sampling-3.7 {the report prints the tables and no miss} -body {
    set text [shoal::sampling::report sky130 [sampling_test::analyse sky130]]
    list [regexp {input switch 0.84 um, set at ss_hot_low} $text] \
        [regexp -line {^\s+1.6200\s+2705 Ohm\s+1777 Ohm\s+1.405 V\s+1.410 V$} $text] \
        [regexp {ratio 1.055 \(0.7 to 1.4\)} $text] [regexp {limit 1 dB: met} $text] \
        [regexp {MISS} $text]
} -result {1 1 1 1 0}

# ---------------------------------------------------------------------------
# Limits, just inside and just outside
# ---------------------------------------------------------------------------

test sampling-4.1 {a settling time just inside t_track passes, just past it fails} -body {
    set t_track [dict get [sampling_test::design sky130] t_track]
    lmap time [list [expr {$t_track - 1e-3}] $t_track [expr {$t_track + 1e-3}]] {
        shoal::sampling::passes [dict create time $time final 0.001 band 0.002] $t_track
    }
} -result {1 1 0}

# At ss_hot_low the search ran 0.71 um (fail), 0.84 um (pass, 127.1 ns)
# and 1.0 um (pass)
test sampling-4.2 {the chosen run just inside t_track keeps the width, just past it takes the next} -body {
    set inside [sampling_test::replaced sky130 settle_ss_hot_low_4 settle_ts 1.48317E-07]
    set past   [sampling_test::replaced sky130 settle_ss_hot_low_4 settle_ts 1.48319E-07]
    list [dict get [sampling_test::choose sky130 $inside] width] \
        [dict get [sampling_test::choose sky130 $past] width] \
        [dict get [sampling_test::choose sky130 $past] corner]
} -result {0.84 1.0 ss_hot_low}

test sampling-4.3 {an error at the end just inside 1/4 LSB passes, just past it fails} -body {
    set inside [sampling_test::replaced sky130 settle_ss_hot_low_4 settle_final 0.003164]
    set past   [sampling_test::replaced sky130 settle_ss_hot_low_4 settle_final 0.0031641]
    list [dict get [sampling_test::choose sky130 $inside] width] \
        [dict get [sampling_test::choose sky130 $past] width]
} -result {0.84 1.0}

test sampling-4.4 {a band other than 1/4 LSB or a step other than VREF fails} -body {
    list [sampling_test::failure {sampling_test::choose sky130 \
            [sampling_test::replaced sky130 settle_ss_cold_low_8 settle_band 0.00632812]}] \
        [sampling_test::failure {sampling_test::choose sky130 \
            [sampling_test::replaced sky130 settle_ss_cold_low_8 settle_step 0.81]}]
} -result {{settle_ss_cold_low_8: the band is 0.006328 V, not 1/4 LSB of 0.003164 V} {settle_ss_cold_low_8: the differential step is 0.81 V, not VREF of 1.62 V: the bench did not step the inputs as intended}}

test sampling-4.5 {a width that never meets t_track fails with its shortfall} -body {
    set logs [sampling_test::stored sky130]
    foreach index {17 8 5 4 3} {
        set logs [sampling_test::replaced sky130 settle_ss_hot_low_$index settle_ts 2.9E-07 $logs]
    }
    sampling_test::failure {sampling_test::choose sky130 [sampling_test::top_failing sky130 $logs ss_hot_low]}
} -result {input settling never meets t_track of 148.3 ns at ss_hot_low on the grid up to 723.31 um: 290.0 ns there, 141.7 ns over}

test sampling-4.6 {a pass below a failure fails the step} -body {
    set logs [sampling_test::replaced sky130 settle_ss_hot_low_8 settle_ts 1.5E-07]
    sampling_test::failure {sampling_test::choose sky130 $logs}
} -result {input settling at ss_hot_low passes at 0.84 um and fails at 1.68 um: it does not improve with width}

test sampling-4.7 {a search that has not closed fails} -body {
    set logs [dict remove [sampling_test::stored sky130] settle_ss_cold_low_1]
    sampling_test::failure {sampling_test::choose sky130 $logs}
} -result {the search for the input switch at ss_cold_low has not closed: passing at 0.59 um, failing at none}

test sampling-4.8 {the search asks for the middle of the open bracket} -body {
    set runs [dict create 17 {time 100 final 0 band 1} 8 {time 200 final 0 band 1}]
    set design [sampling_test::design sky130]
    list [shoal::sampling::next_index [shoal::sampling::bracket sky130 $design {} ss_hot_low]] \
        [shoal::sampling::next_index [shoal::sampling::bracket sky130 $design $runs ss_hot_low]] \
        [shoal::sampling::next_index [shoal::sampling::bracket sky130 $design [dict create 3 {time 100 final 0 band 1}] ss_hot_low]] \
        [shoal::sampling::next_index [shoal::sampling::bracket sky130 $design [dict create 0 {time 100 final 0 band 1}] ss_hot_low]]
} -result {21 12 1 -1}

test sampling-4.9 {a hand-check ratio just inside 0.7 and 1.4 passes} -body {
    lmap ratio {0.701 1.399} {
        sampling_test::rounded [dict get [sampling_test::analyse sky130 [sampling_test::hand_at sky130 $ratio]] hand ratio]
    }
} -result {0.701 1.399}

test sampling-4.10 {a hand-check ratio just past 0.7 or 1.4 fails} -body {
    lmap ratio {0.699 1.401} {
        sampling_test::failure {sampling_test::analyse sky130 [sampling_test::hand_at sky130 $ratio]}
    }
} -result {{hand check of the input switch at ss_cold_low: simulated 85.2 ns against R C of 122 ns, a ratio of 0.699 outside 0.7 to 1.4} {hand check of the input switch at ss_cold_low: simulated 85.2 ns against R C of 60.8 ns, a ratio of 1.401 outside 0.7 to 1.4}}

test sampling-4.11 {the cost just inside and just past 1 dB} -body {
    set limit [sampling_test::ratio_at_limit]
    list [format %.6f [shoal::sampling::cost 0]] [format %.6f [shoal::sampling::cost $limit]] \
        [expr {[shoal::sampling::cost [expr {0.999 * $limit}]] < 1}] \
        [expr {[shoal::sampling::cost [expr {1.001 * $limit}]] > 1}] \
        [sampling_test::failure {shoal::sampling::cost -1e-9}]
} -result {0.000000 1.000000 1 1 {distortion must be a power ratio of 0 or more, not '-1e-9'}}

test sampling-4.12 {held values costing just under 1 dB are met, just over are a reported miss} -body {
    set limit [sampling_test::ratio_at_limit]
    set rows {}
    foreach factor {0.99 1.01} {
        set logs [dict replace [sampling_test::stored sg13g2] linearity_tt \
            [sampling_test::cubic_log sg13g2 tt [expr {$factor * $limit}]]]
        set result [sampling_test::analyse sg13g2 $logs]
        set linear [dict get $result linearity]
        lappend rows [format %.3f [dict get $linear worst]] [dict get $linear corner] \
            [dict get $linear met] [dict get $result misses] \
            [regexp {limit 1 dB: MISSED} [shoal::sampling::report sg13g2 $result]]
    }
    set rows
} -result {0.991 tt 1 {} 0 1.009 tt 0 {{sampled-input distortion costs 1.01 dB of the 46 dB SNDR row at tt, over the 1 dB allowed}} 1}

# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------

test sampling-5.1 {settling logs of the two corners swapped give the width from the other corner} -body {
    set plain   [sampling_test::choose sky130 [sampling_test::stored sky130]]
    set crossed [sampling_test::choose sky130 [sampling_test::swapped sky130 settle_*]]
    list [dict get $plain width] [dict get $plain corner] [dict get $crossed width] [dict get $crossed corner]
} -result {0.84 ss_hot_low 0.84 ss_cold_low}

test sampling-5.2 {logs given in the other order give the same result} -body {
    set logs [sampling_test::stored sg13g2]
    set reversed [dict create]
    foreach name [lreverse [dict keys $logs]] {
        dict set reversed $name [dict get $logs $name]
    }
    expr {[sampling_test::analyse sg13g2 $logs] eq [sampling_test::analyse sg13g2 $reversed]}
} -result 1

test sampling-5.3 {linearity logs of the two slow corners swapped move the worst corner} -body {
    set logs [sampling_test::stored sky130]
    list [dict get [sampling_test::analyse sky130 $logs] linearity corner] \
        [dict get [sampling_test::analyse sky130 [sampling_test::swapped sky130 linearity_*]] linearity corner]
} -result {ss_hot_low ss_cold_low}

test sampling-5.4 {the worst linearity corner, unequal costs in both orders} -body {
    set limit [sampling_test::ratio_at_limit]
    set rows {}
    foreach {first second} {tt ff_cold_high ff_cold_high tt} {
        set logs [dict replace [sampling_test::stored sg13g2] \
            linearity_$first [sampling_test::cubic_log sg13g2 $first [expr {0.5 * $limit}]] \
            linearity_$second [sampling_test::cubic_log sg13g2 $second [expr {0.6 * $limit}]]]
        lappend rows [dict get [sampling_test::analyse sg13g2 $logs] linearity corner]
    }
    set rows
} -result {ff_cold_high tt}

# ---------------------------------------------------------------------------
# Broken logs
# ---------------------------------------------------------------------------

test sampling-6.1 {a missing run log fails} -body {
    lmap name {gate_ss_hot_low linearity_ff_cold_high resistance_ss_cold_low settle_ss_hot_low_4} {
        sampling_test::failure {sampling_test::analyse sky130 [dict remove [sampling_test::stored sky130] $name]}
    }
} -result {{no log of the sampling run 'gate_ss_hot_low'} {no log of the sampling run 'linearity_ff_cold_high'} {no log of the sampling run 'resistance_ss_cold_low'} {the search for the input switch at ss_hot_low has not closed: passing at 1.0 um, failing at 0.71 um}}

test sampling-6.2 {a log lacking a figure fails} -body {
    set logs [sampling_test::stored sky130]
    set text [regsub -line {^resistance_5_ron = .*$} [dict get $logs resistance_ss_hot_low] ""]
    sampling_test::failure {sampling_test::analyse sky130 [dict replace $logs resistance_ss_hot_low $text]}
} -result {resistance_ss_hot_low: no 'resistance_5_ron' in the log}

test sampling-6.3 {a garbled number fails} -body {
    lmap {run name value} {
        linearity_tt linearity_3_held 1.2x-05
        settle_ss_cold_low_2 settle_ts nan
        gate_ss_cold_low gate_cap -1.5E-15
    } {
        sampling_test::failure {sampling_test::analyse sky130 [sampling_test::replaced sky130 $run $name $value]}
    }
} -result {{linearity_tt: value of 'linearity_3_held' is not a number: 1.2x-05} {settle_ss_cold_low_2: value of 'settle_ts' is not a number: nan} {gate_ss_cold_low: gate capacitance is not positive: -1.5E-15}}

test sampling-6.4 {a run at another width or level than asked fails} -body {
    list [sampling_test::failure {sampling_test::analyse sky130 [sampling_test::replaced sky130 settle_ss_cold_low_3 settle_w 0.72]}] \
        [sampling_test::failure {sampling_test::analyse sky130 [sampling_test::replaced sky130 linearity_tt linearity_w 0.71]}] \
        [sampling_test::failure {sampling_test::analyse sky130 [sampling_test::replaced sky130 resistance_ss_hot_low resistance_2_level 0.4]}]
} -result {{settle_ss_cold_low_3: the run is at 0.72 um, the sizer asked for 0.71 um} {linearity_tt: the run is at 0.71 um, the sizer asked for 0.84 um} {resistance_ss_hot_low: level 2 is 0.4 V, not 0.405 V}}

test sampling-6.5 {logs that are not a dict fail} -body {
    sampling_test::failure {shoal::sampling::analyse sky130 [sampling_test::design sky130] "a \{b"}
} -result {sampling logs are not a dict of run name and log text}

# ---------------------------------------------------------------------------
# Hand check and linearity arithmetic
# ---------------------------------------------------------------------------

test sampling-7.1 {two equal sides take ln 512 time constants, one alone ln 256} -body {
    list [format %.6f [expr {[shoal::sampling::two_sided 10.0 10.0] / 10.0}]] [format %.6f [expr {log(512)}]] \
        [format %.4f [expr {[shoal::sampling::two_sided 10.0 0.01] / 10.0}]] [format %.4f [expr {log(256)}]] \
        [format %.4f [expr {[shoal::sampling::two_sided 0.01 10.0] / 10.0}]]
} -result {6.238325 6.238325 5.5452 5.5452 5.5452}

test sampling-7.2 {a straight line has no distortion, a cubic the harmonic it should} -body {
    set inputs [lmap index {0 1 2 3 4 5 6 7 8 9 10} {expr {0.2 * $index - 1}}]
    set gain [lmap input $inputs {expr {0.01 * $input}}]
    lassign [shoal::sampling::fit $inputs $gain 1.0 5] straight
    set cubic [lmap input $inputs {expr {0.02 * $input ** 3}}]
    lassign [shoal::sampling::fit $inputs $cubic 1.0 5] curved residual
    list [expr {[shoal::sampling::distortion $straight] < 1e-28}] \
        [format %.6e [shoal::sampling::distortion $curved]] [format %.6e [expr {(0.005 / 1.015) ** 2}]] \
        [expr {$residual < 1e-9}]
} -result {1 2.426654e-05 2.426654e-05 1}

# ---------------------------------------------------------------------------
# xschem and ngspice
# ---------------------------------------------------------------------------

test sampling-8.1 {the cell netlists for both kits with every size resolved and no m=} -body {
    set rows {}
    foreach kit {sky130 sg13g2} {
        set text [shoal::sampling::cell $kit [file join $sampling_test::scratch cell_$kit] \
            [shoal::sampling::sizes $kit 0.84 3.55]]
        set lines [split [string trim $text] \n]
        set devices [lsearch -all -inline -regexp $lines {^X}]
        lappend rows [llength $devices] [llength [lsearch -all -regexp $devices {(?i)\sm\s*=}]] \
            [lsearch -inline -glob $devices "XMSW *"] [lsearch -inline -glob $devices "XCBOOT *"]
    }
    regsub -all { +} $rows " "
} -result {16 0 {XMSW VIN gate TOP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15} {XCBOOT boot_top boot_bot sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55} 16 0 {XMSW VIN gate TOP VSS sg13_lv_nmos w=0.84u l=0.13u} {XCBOOT boot_top boot_bot cap_cmim w=3.55u l=3.55u}}

# A cell of two resistors settles as one time constant R C on each side:
# the top plate through R against its units on VCM and the rest of Cp,
# and BOT_T, which the bench joins with the other bottom outputs, through
# the resistor that gives their share to ground the same time constant,
# so the k units carry no charge. The error is then VREF
# exp(-t / R C), which leaves 1/4 LSB after ln 512 time constants. The
# crossing is interpolated between samples t_track / 200 apart, and must
# come within 0.5 % of the estimate (it came within 0.1 %).
test sampling-8.2 {the settling bench times a known R C to its band} -body {
    set design [sampling_test::design sg13g2]
    set corner ss_hot_low
    set k      [dict get $design k]
    set cu     [dict get $design cu $corner]
    set rest   [expr {[dict get $design cp $corner] - [dict get $design switch_cap $corner]}]
    set top    [expr {(128 - $k) * $cu + $rest}]
    set bottom [expr {[dict get $design bottom_share] * $k * $cu}]
    set r      2000.0
    set cell [join [list \
        ".subckt sar8_sample CLK VIN TOP BOT_T BOT_C0 BOT_C1 VDD VSS" \
        "Rtop VIN TOP $r" \
        "Rbot VIN BOT_T [expr {$r * $top / $bottom}]" \
        "Rgate VIN gate 1k" \
        ".ends"] \n]
    set deck [shoal::sampling::deck sg13g2 $design $corner settle $cell 0.71]
    set logs [shoal::spice::batch sg13g2 [file join $sampling_test::scratch known] [list settle_${corner}_9 $deck] 1]
    set run  [shoal::sampling::read_settle sg13g2 $logs $corner 9]
    set unit_error [expr {abs([dict get $run unit] / $cu - 1)}]
    set expected [expr {1e9 * $r * $top * log(512)}]
    list [expr {$unit_error < 1e-4}] [expr {abs([dict get $run time] / $expected - 1) < 0.005}] \
        [format %.3g [dict get $run share]]
} -result {1 1 0.0315}

# The gate probe and the chosen settling run at ss_cold_low, made again
# from the bench files, must print the stored figures
test sampling-8.3 {the benches still make the stored SKY130 logs} -body {
    set kit    sky130
    set design [sampling_test::design $kit]
    set stored [sampling_test::stored $kit]
    set result [sampling_test::analyse $kit]
    set index  [lsearch -exact -real [shoal::switches::grid $kit] [dict get $result width]]
    set cell   [shoal::sampling::cell $kit [file join $sampling_test::scratch again cell] \
        [shoal::sampling::sizes $kit [dict get $result width] [dict get $result boot side]]]
    set jobs [list \
        gate_ss_cold_low [shoal::sampling::deck $kit $design ss_cold_low gate] \
        settle_ss_cold_low_$index [shoal::sampling::deck $kit $design ss_cold_low settle $cell [dict get $result width]]]
    set logs [shoal::spice::batch $kit [file join $sampling_test::scratch again runs] $jobs 2]
    set differ {}
    set count 0
    foreach run [dict keys $logs] {
        foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [dict get $stored $run]] {
            set again [sampling_test::figure $logs $run $name]
            if {abs($again - $value) > 1e-4 * abs($value) + 1e-15} {
                lappend differ "$name $value $again"
            }
            incr count
        }
    }
    list $count $differ
} -result {11 {}}

cleanupTests
