# ---------------------------------------------------------------------------
# switches.tcl   bottom-plate switch widths from settling benches
# ---------------------------------------------------------------------------

namespace eval ::shoal::switches {
    namespace export budget minimum grid size analyse

    # Slow corners at the low supply, both sized and the larger taken
    variable corners {ss_hot_low ss_cold_low}

    # Groups of one side and their units, most significant first
    variable groups {a 32 b 32 c 32 c4 16 c3 8 c2 4 c1 2 c0 1 t 1}

    # Width grid, four steps an octave from the kit minimum, long enough
    # for SG13G2's VCM switch of 32 units, which needs about 130 um to
    # hold at ss_cold_low
    variable ratio [expr {pow(2.0, 0.25)}]
    variable steps 44

    # Hand check of one rail switch against its transient
    variable hand {group a switch vss corner ss_cold_low low 0.8 high 1.6}

    # Hand check of the VCM hold at the slowest moving group, on one kit,
    # and the width in um of the VCM switch whose currents it takes.
    # SG13G2's top plates settle at ss_cold_low with a tail that the
    # estimate's single resting node does not follow (sizer report,
    # section 6).
    variable hand_hold {kit sky130 corner ss_cold_low low 0.75 high 1.33}
    variable probe_width 10

    # Figures of a bench whose step is more than this far from the ideal
    # charge-sharing step void the run
    variable step_tolerance 0.01
}

# ---------------------------------------------------------------------------
# Loop budget
# ---------------------------------------------------------------------------

# Times in ns of one conversion with a CLK high time of 500 ns. The
# comparator datasheet gives at most 1.3 ns a decision at 0.01 LSB at the
# slow-cold corner on SG13G2, against the 2 ns budgeted here. t_dac and
# t_first are far shorter than the loop allows, since wider switches
# cost no simulation time but every delay cell of the chains they set
# does.
#
# A DAC step settles through the moving group's rail switch and the VCM
# switches of the groups still at VCM in series, so t_dac is shared
# between the two. The VCM switches conduct far less per width at
# mid-rail, and take the larger share.
proc ::shoal::switches::budget {} {
    set budget [dict create \
        clk_high     500 \
        loop         300 \
        compares     9 \
        comparator   2 \
        logic        3 \
        dac_steps    8 \
        t_dac        8 \
        t_rail       4 \
        t_hold       4 \
        t_first      10 \
        t_restore    150 \
        t_track_max  250]
    dict with budget {
        if {$t_rail + $t_hold != $t_dac} {
            error "switch budget: t_rail $t_rail and t_hold $t_hold ns do not share t_dac $t_dac ns"
        }
        set reserve [expr {$loop - ($t_first + $compares * ($comparator + $logic)
            + $dac_steps * $t_dac)}]
    }
    if {$reserve <= 0} {
        error "switch budget: the loop of [dict get $budget loop] ns leaves no reserve ($reserve ns)"
    }
    dict set budget reserve $reserve
    return $budget
}

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------

# Least switch size in um, the least core device of the kit
proc ::shoal::switches::minimum {kit} {
    set description [::shoal::kit::load $kit]
    foreach key {device_width device_length} {
        if {![dict exists $description $key]} {
            error "kit '$kit' has no '$key' in its description"
        }
    }
    return [dict create width [dict get $description device_width] \
        length [dict get $description device_length]]
}

# Candidate widths in um, on a 0.01 um step
proc ::shoal::switches::grid {kit} {
    variable ratio
    variable steps
    set smallest [dict get [minimum $kit] width]
    set widths {}
    for {set index 0} {$index < $steps} {incr index} {
        lappend widths [expr {round(100 * $smallest * $ratio ** $index) / 100.0}]
    }
    return $widths
}

# Driver of one switch gate. The NMOS is a twelfth of the switch width and
# the PMOS twice the NMOS, so the driver's gate is a quarter of the
# switch's (fan-out 4). Neither goes below the kit minimum.
proc ::shoal::switches::driver {kit width} {
    set smallest [dict get [minimum $kit] width]
    set nmos [expr {max($smallest, round(100 * $width / 12.0) / 100.0)}]
    return [list $nmos [expr {2 * $nmos}]]
}

# Groups whose bottom plates sample the input, k units from T upwards
proc ::shoal::switches::sampled {k} {
    set table {1 {t} 2 {t c0} 3 {t c1} 4 {t c0 c1}}
    if {![dict exists $table $k]} {
        error "k must be 1, 2, 3 or 4, not '$k'"
    }
    return [dict get $table $k]
}

proc ::shoal::switches::units {group} {
    variable groups
    return [dict get $groups $group]
}

# Groups that move in the loop, all but T
proc ::shoal::switches::moving {} {
    variable groups
    return [lrange [dict keys $groups] 0 end-1]
}

# Rank of a group in the search, 1 for A and 9 for T
proc ::shoal::switches::rank {group} {
    variable groups
    set index [lsearch -exact [dict keys $groups] $group]
    if {$index < 0} {
        error "unknown group '$group'"
    }
    return [expr {$index + 1}]
}

# Grid steps from a group's VCM switch down to that of one of 32 units,
# four an octave, so that every group's plate returns with the same time
# constant
proc ::shoal::switches::shift {group} {
    set units [units $group]
    return [expr {4 * round(log(32.0 / $units) / log(2))}]
}

# Grid width of a group's VCM hold switch, from the grid index of a
# switch for 32 units
proc ::shoal::switches::hold_width {widths index group} {
    return [lindex $widths [expr {max(0, $index - [shift $group])}]]
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

proc ::shoal::switches::check_design {design} {
    variable corners
    if {[catch {dict size $design}]} {
        error "switch design is not a dict"
    }
    foreach key {unit_w k pad_w cp bottom_share} {
        if {![dict exists $design $key]} {
            error "switch design has no '$key'"
        }
    }
    dict with design {}
    if {![string is double -strict $unit_w] || $unit_w <= 0} {
        error "switch design: unit_w must be a positive width in um, not '$unit_w'"
    }
    if {![string is double -strict $pad_w] || $pad_w < 0} {
        error "switch design: pad_w must be 0 or a width in um, not '$pad_w'"
    }
    if {![string is double -strict $bottom_share] || $bottom_share < 0 || $bottom_share >= 1} {
        error "switch design: bottom_share must lie in \[0, 1), not '$bottom_share'"
    }
    sampled $k
    foreach corner $corners {
        if {![dict exists $cp $corner]} {
            error "switch design: cp has no value at '$corner'"
        }
        set value [dict get $cp $corner]
        if {![string is double -strict $value] || $value < 0} {
            error "switch design: cp at '$corner' is not a capacitance in F: '$value'"
        }
    }
}

# Tolerances of the three settling benches. The LSB at the top plates is
# the final differential step of the moving units over their count.
#
#   rail      1/4 LSB, split into 1/8 LSB a side, since the two sides
#             approach from opposite directions and their errors add
#   hold      the same as rail, for the top plates of the same step
#   first     1/16 LSB of the differential top plates
#   restore   1/4 LSB over the 127 units that restore, in proportion to
#             units, in volts from VCM
#
# A bottom-plate error e left on both sides of a group of u units, one
# side above VCM and one below, puts u (e_p - e_n) / VREF = 2 u e / VREF
# LSB on the input. Summed over 127 units and held to 1/4 LSB, every
# plate must end within VREF / 1016 of VCM.
proc ::shoal::switches::bands {vdd} {
    set restoring 0
    foreach group [moving] {
        incr restoring [units $group]
    }
    return [dict create \
        rail    [expr {1 / 8.0}] \
        hold    [expr {1 / 8.0}] \
        first   [expr {1 / 16.0}] \
        restore [expr {$vdd / (8.0 * $restoring)}]]
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# Bottom-plate node of one group and side
proc ::shoal::switches::plate {side group} {
    return b${side}_$group
}

# Scale of the kit's lengths, which the parameters give in um
proc ::shoal::switches::length_scale {description} {
    return [expr {[dict get $description length_unit] eq "u" ? "1e-6" : "1"}]
}

proc ::shoal::switches::capacitor {description name top bottom width} {
    set unit [dict get $description length_unit]
    return "X$name $top $bottom [dict get $description cap] w=$width$unit l=$width$unit"
}

# type is nmos, pmos or vcm_nmos, the kit's device of the VCM switches
proc ::shoal::switches::transistor {description name drain gate source type width} {
    set bulk [expr {$type eq "pmos" ? "vdd" : 0}]
    return "X$name $drain $gate $source $bulk [dict get $description $type]\
        w={$width * length_scale} l={switch_min_l * length_scale}"
}

# A switch with its own driver inverter. The driver input comes from the
# ideal edge 'rise' or 'fall' of the testbench.
proc ::shoal::switches::switch_lines {description name drain source type width input} {
    set gate gate_$name
    set wn "max(switch_min_w, floor(100 * ($width) / 12 + 0.5) / 100)"
    return [list \
        [transistor $description switch_$name $drain $gate $source $type $width] \
        [transistor $description driver_${name}_n $gate $input 0 nmos $wn] \
        [transistor $description driver_${name}_p $gate $input vdd pmos "2 * $wn"]]
}

# NMOS switch to VCM. A PMOS beside it would be off at the slow corners,
# where the switch is sized, and would only leak from VREF into VCM at the
# fast and hot ones.
proc ::shoal::switches::vcm_lines {description side group width} {
    return [switch_lines $description vcm_${side}_$group [plate $side $group] vcm vcm_nmos $width fall]
}

# Generated lines of one settling run: the array, its holds and the
# switches under test. bench is rail, hold, first or restore.
proc ::shoal::switches::netlist {kit design corner bench} {
    variable groups
    if {$bench ni {rail hold first restore}} {
        error "unknown switch bench '$bench'"
    }
    set description [::shoal::kit::load $kit]
    set minimum     [minimum $kit]
    set vdd         [dict get $corner vdd]
    set name        [dict get $corner name]
    set bands       [bands $vdd]
    set k           [dict get $design k]
    set sampled     [sampled $k]
    set unit_w      [dict get $design unit_w]
    set pad_w       [dict get $design pad_w]
    set widths      [grid $kit]
    set count       [llength $widths]

    set lines [list \
        "* generated by shoal::switches, $bench bench, $kit $name" \
        ".param length_scale = [length_scale $description]" \
        ".param switch_min_w = [dict get $minimum width] switch_min_l = [dict get $minimum length]" \
        ".param w_ref = switch_min_w w_vss = switch_min_w w_vcm = switch_min_w w_pair = switch_min_w" \
        ".param unit_cap = 40f bottom_share = [dict get $design bottom_share]" \
        ".param ron = 0.1 roff = 1e12 moving = 0" \
        ".param top_held = [expr {$bench eq "restore" ? 1 : 0}]"]
    set selections {}
    foreach case [concat [moving] sampled all] {
        lappend selections "sel_$case = 0"
    }
    lappend lines ".param [join $selections { }]"

    # Run constants for the control section
    set budget [budget]
    set limit  [dict get $budget [dict get {rail t_rail hold t_hold first t_first restore t_restore} $bench]]
    set sweep  [expr {$bench eq "first" ? $count - 4 : $count}]
    lappend lines \
        ".csparam bench = [lsearch {- rail first restore hold} $bench]" \
        ".csparam sweep_count = $sweep" \
        ".csparam t_step = [format %.4g [expr {$limit * 1e-11}]]" \
        ".csparam t_stop = [format %.4g [expr {($bench eq "restore" ? 2 : 5) * $limit * 1e-9 + 2e-9}]]" \
        ".csparam sampled_units = $k" \
        ".csparam pad_present = [expr {$pad_w > 0}]"
    if {$bench eq "restore"} {
        lappend lines ".csparam restore_band = [dict get $bands restore]"
    } else {
        lappend lines ".csparam band_lsb = [dict get $bands $bench]"
    }
    foreach {group units} $groups {
        lappend lines ".csparam units_$group = $units" \
            ".csparam rank_$group = [rank $group]" \
            ".csparam shift_$group = [shift $group]" \
            ".param w_hold_$group = switch_min_w"
    }
    set index 0
    foreach width $widths {
        lappend lines ".csparam grid_$index = $width"
        incr index
    }

    # Capacitance probes, measured by the bench at the corner
    lappend lines [capacitor $description unit_probe unit_probe 0 $unit_w]
    if {$pad_w > 0} {
        lappend lines [capacitor $description pad_probe pad_probe 0 $pad_w] \
            "Vpad_probe pad_probe 0 dc 0 ac 1"
    }

    # Array, one instance a unit
    foreach side {p n} {
        set top t$side
        lappend lines "Cp_$side $top 0 [dict get $design cp $name]"
        if {$pad_w > 0} {
            lappend lines [capacitor $description pad_$side $top 0 $pad_w]
        }
        foreach {group units} $groups {
            set bottom [plate $side $group]
            for {set unit 1} {$unit <= $units} {incr unit} {
                lappend lines [capacitor $description unit_${side}_${group}_$unit $top $bottom $unit_w]
            }
            lappend lines "Cbottom_${side}_$group $bottom 0 {bottom_share * $units * unit_cap}"
        }
    }

    # Top plates, held until t_open or throughout
    foreach side {p n} level [expr {$bench eq "first" ? {vref 0} : {vcm vcm}}] {
        lappend lines "Stop_$side t$side $level top_hold 0 hold"
    }

    switch -- $bench {
        rail {
            # The moving group reaches the switch under test through a
            # selector of 0.1 Ohm, the others stay held at VCM
            foreach side {p n} {
                foreach group [dict keys $groups] {
                    set bottom [plate $side $group]
                    if {$group eq "t"} {
                        lappend lines "Rhold_${side}_t $bottom vcm {ron}"
                        continue
                    }
                    lappend lines \
                        "Rhold_${side}_$group $bottom vcm {sel_$group ? roff : ron}" \
                        "Srelease_${side}_$group $bottom vcm release 0 hold" \
                        "Rselect_${side}_$group moving_$side $bottom {sel_$group ? ron : roff}"
                }
            }
            lappend lines {*}[switch_lines $description ref moving_p vref pmos w_ref rise]
            lappend lines {*}[switch_lines $description vss moving_n 0 nmos w_vss fall]
        }
        first {
            foreach side {p n} level {vref 0} {
                foreach group [dict keys $groups] {
                    set bottom [plate $side $group]
                    if {$group ni $sampled} {
                        lappend lines "Rhold_${side}_$group $bottom vcm {ron}"
                        continue
                    }
                    set width [expr {$group eq "c1" ? "w_pair" : "w_vcm"}]
                    lappend lines "Srelease_${side}_$group $bottom $level release 0 hold"
                    lappend lines {*}[vcm_lines $description $side $group $width]
                }
            }
        }
        restore {
            foreach side {p n} level {vref 0} {
                foreach group [dict keys $groups] {
                    set bottom [plate $side $group]
                    if {$group eq "t"} {
                        lappend lines "Rhold_${side}_t $bottom vcm {ron}"
                        continue
                    }
                    lappend lines "Srelease_${side}_$group $bottom $level release 0 hold"
                    lappend lines {*}[vcm_lines $description $side $group w_vcm]
                }
            }
        }
        hold {
            # The group of rank 'moving' steps from VCM to VREF on side p
            # and to VSS on side n through an ideal switch. The groups
            # above it, at their rails in the converter, are held at VCM
            # by ideal sources, which gives the same step. Those below it
            # rest on their VCM switches, whose gates are at VDD
            # throughout.
            foreach side {p n} level {vref 0} {
                foreach group [dict keys $groups] {
                    set bottom [plate $side $group]
                    set rank   [rank $group]
                    set held   held_${side}_$group
                    if {$group ne "t"} {
                        lappend lines \
                            "Rrail_${side}_$group $bottom vcm {moving > $rank ? ron : roff}" \
                            "Rmove_${side}_$group moving_$side $bottom {moving == $rank ? ron : roff}" \
                            "Srelease_${side}_$group $bottom vcm release 0 hold"
                    }
                    lappend lines \
                        "Rrest_${side}_$group $bottom $held {moving < $rank ? ron : roff}" \
                        [transistor $description switch_vcm_${side}_$group $held vdd vcm vcm_nmos w_hold_$group]
                }
                lappend lines "Sstep_$side moving_$side $level rise 0 hold"
            }
        }
    }
    return $lines
}

# Generated lines of the on-resistance run of the hand check
proc ::shoal::switches::hand_netlist {kit} {
    variable probe_width
    set description [::shoal::kit::load $kit]
    set minimum     [minimum $kit]
    set widths      [grid $kit]
    set lines [list \
        "* generated by shoal::switches, on-resistance of the rail switch to VSS and the VCM switch" \
        ".param length_scale = [length_scale $description]" \
        ".param switch_min_w = [dict get $minimum width] switch_min_l = [dict get $minimum length]" \
        ".param w_vss = switch_min_w" \
        ".param w_probe = [set probe_width]" ".csparam probe_w = [set probe_width]" \
        ".csparam sweep_count = [llength $widths]"]
    set index 0
    foreach width $widths {
        lappend lines ".csparam grid_$index = $width"
        incr index
    }
    lappend lines [transistor $description hand hand_drain hand_gate 0 nmos w_vss] \
        [transistor $description hand_above hand_above hand_gate vcm vcm_nmos w_probe] \
        [transistor $description hand_below vcm hand_gate hand_below vcm_nmos w_probe]
    return $lines
}

# Whole deck: title, model header, generated lines, bench file
proc ::shoal::switches::deck {kit design corner_name bench} {
    set benches [file join $::shoal::home benches sizer]
    set corner [::shoal::spice::corner $kit $corner_name]
    set header [::shoal::spice::header $kit $corner]
    if {$bench eq "hand"} {
        set lines [hand_netlist $kit]
        set file  [file join $benches switch_resistance.sp]
    } else {
        set lines [netlist $kit $design $corner $bench]
        set file  [file join $benches switch_settle.sp]
    }
    set text [::shoal::spice::read_text $file]
    return "* switches, $bench bench, $kit $corner_name\n$header\n[join $lines \n]\n$text"
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc ::shoal::switches::run_names {} {
    variable corners
    variable hand
    set names {}
    foreach bench {rail hold restore first} {
        foreach corner $corners {
            lappend names ${bench}_$corner
        }
    }
    lappend names hand_[dict get $hand corner]
    return $names
}

# Sizes every switch of the array for a design (see analyse). The three
# settling benches run at both corners, one ngspice run each, at most three
# at a time.
proc ::shoal::switches::size {kit folder design} {
    ::shoal::kit::load $kit
    check_design $design
    set jobs {}
    foreach name [run_names] {
        regexp {^([a-z]+)_(.+)$} $name -> bench corner
        lappend jobs $name [deck $kit $design $corner $bench]
    }
    set logs [::shoal::spice::batch $kit $folder $jobs 3]
    return [analyse $kit $design $logs]
}

# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

# Figures of one run. Every width of the grid must be present.
proc ::shoal::switches::run_figures {logs name names} {
    if {![dict exists $logs $name]} {
        error "no log of the switch run '$name'"
    }
    return [::shoal::spice::figures [dict get $logs $name] $names $name]
}

# Widths printed by a run against the grid
proc ::shoal::switches::check_widths {name figures prefix widths} {
    set index 0
    foreach width $widths {
        set printed [dict get $figures ${prefix}_${index}_w]
        if {abs($printed - $width) > 1e-6} {
            error "$name: step $index ran at $printed um, the grid has $width um"
        }
        incr index
    }
}

# Measured step of a bench against the ideal charge-sharing step
proc ::shoal::switches::check_step {name figure measured ideal} {
    variable step_tolerance
    if {abs(abs($measured) - $ideal) > $step_tolerance * $ideal} {
        error "$name: '$figure' is [format %.4g $measured] V, the array gives\
            [format %.4g $ideal] V: the bench did not move the array as intended"
    }
}

# Rail run of one corner: the capacitances at the corner, and for every
# group and probe the settling times (ns) and flags over the grid
proc ::shoal::switches::read_rail {kit design logs corner} {
    set widths [grid $kit]
    set count  [llength $widths]
    set vdd    [dict get [::shoal::spice::corner $kit $corner] vdd]
    set pad    [expr {[dict get $design pad_w] > 0}]

    set names {unit_cap}
    if {$pad} {
        lappend names pad_cap
    }
    foreach group [moving] {
        for {set index 0} {$index < $count} {incr index} {
            set prefix rail_${group}_$index
            lappend names ${prefix}_w ${prefix}_step
            foreach probe {ref vss ref_gate vss_gate} {
                lappend names ${prefix}_${probe}_ts ${prefix}_${probe}_ok
            }
        }
    }
    set name    rail_$corner
    set figures [run_figures $logs $name $names]

    set unit [dict get $figures unit_cap]
    set padding [expr {$pad ? [dict get $figures pad_cap] : 0.0}]
    set top [expr {128 * $unit + [dict get $design cp $corner] + $padding}]
    set result [dict create cap [dict create unit $unit pad $padding top $top vdd $vdd]]

    foreach group [moving] {
        check_widths $name $figures rail_$group $widths
        set ideal [expr {$vdd * [units $group] * $unit / $top}]
        for {set index 0} {$index < $count} {incr index} {
            set prefix rail_${group}_$index
            if {[dict get $figures ${prefix}_ref_ok] == 1 && [dict get $figures ${prefix}_vss_ok] == 1} {
                check_step $name ${prefix}_step [dict get $figures ${prefix}_step] $ideal
            }
            foreach probe {ref vss ref_gate vss_gate} {
                lappend series($group,$probe,times) [expr {1e9 * [dict get $figures ${prefix}_${probe}_ts]}]
                lappend series($group,$probe,flags) [dict get $figures ${prefix}_${probe}_ok]
            }
        }
        foreach probe {ref vss ref_gate vss_gate} {
            dict set result groups $group $probe \
                [dict create times $series($group,$probe,times) flags $series($group,$probe,flags)]
        }
    }
    return $result
}

# Hold run of one corner: for every moving group the slower top plate's
# settling time (ns) and a flag that both settled, over the grid of the
# VCM switch of 32 units
proc ::shoal::switches::read_hold {kit logs corner cap} {
    set widths [grid $kit]
    set count  [llength $widths]

    set names {}
    foreach group [moving] {
        for {set index 0} {$index < $count} {incr index} {
            set prefix hold_${group}_$index
            lappend names ${prefix}_w ${prefix}_step
            foreach side {p n} {
                lappend names ${prefix}_top_${side}_ts ${prefix}_top_${side}_ok
            }
        }
    }
    set name    hold_$corner
    set figures [run_figures $logs $name $names]

    set result [dict create]
    foreach group [moving] {
        check_widths $name $figures hold_$group $widths
        set ideal [expr {[dict get $cap vdd] * [units $group] * [dict get $cap unit] / [dict get $cap top]}]
        set times {}
        set flags {}
        for {set index 0} {$index < $count} {incr index} {
            set prefix hold_${group}_$index
            set time 0
            set flag 1
            foreach side {p n} {
                set time [expr {max($time, 1e9 * [dict get $figures ${prefix}_top_${side}_ts])}]
                set flag [expr {$flag && [dict get $figures ${prefix}_top_${side}_ok] == 1}]
            }
            # Plates that barely return leave the top plates flat at
            # their first jump, which reads as settled to a wrong final
            # value, so a width counts only where the step is the array's
            if {$flag && [catch {check_step $name ${prefix}_step [dict get $figures ${prefix}_step] $ideal}]} {
                set flag 0
            }
            lappend times $time
            lappend flags $flag
        }
        dict set result $group [dict create times $times flags $flags]
    }
    return $result
}

# The slowest moving group at each width of the hold grid: its time, a
# flag that every group settled, and its name
proc ::shoal::switches::slowest {hold} {
    set times {}
    set flags {}
    set groups {}
    set count [llength [dict get [lindex [dict values $hold] 0] times]]
    for {set index 0} {$index < $count} {incr index} {
        set time 0
        set flag 1
        set slowest ""
        dict for {group data} $hold {
            set group_time [lindex [dict get $data times] $index]
            if {$slowest eq "" || $group_time > $time} {
                set time $group_time
                set slowest $group
            }
            set flag [expr {$flag && [lindex [dict get $data flags] $index] == 1}]
        }
        lappend times $time
        lappend flags $flag
        lappend groups $slowest
    }
    return [dict create times $times flags $flags groups $groups]
}

# Restore run of one corner: for every group the slower side's restore
# time (ns), and a flag that both sides ended within their band
proc ::shoal::switches::read_restore {kit logs corner} {
    set widths [grid $kit]
    set count  [llength $widths]

    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names restore_all_${index}_w
        foreach group [moving] {
            foreach side {p n} {
                lappend names restore_all_${index}_${group}_${side}_ts restore_all_${index}_${group}_${side}_ok
            }
        }
    }
    set name    restore_$corner
    set figures [run_figures $logs $name $names]
    check_widths $name $figures restore_all $widths

    set result [dict create]
    foreach group [moving] {
        set times {}
        set flags {}
        for {set index 0} {$index < $count} {incr index} {
            set time 0
            set flag 1
            foreach side {p n} {
                set prefix restore_all_${index}_${group}_$side
                set time [expr {max($time, 1e9 * [dict get $figures ${prefix}_ts])}]
                set flag [expr {$flag && [dict get $figures ${prefix}_ok] == 1}]
            }
            lappend times $time
            lappend flags $flag
        }
        dict set result $group [dict create times $times flags $flags]
    }
    return $result
}

# Bottom-sampled run of one corner: settling times (ns) and flags over the
# grid, which stops four steps short of its end for C1
proc ::shoal::switches::read_first {kit design logs corner cap} {
    set widths [lrange [grid $kit] 0 end-4]
    set count  [llength $widths]

    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set prefix first_sampled_$index
        lappend names ${prefix}_w ${prefix}_step ${prefix}_diff_ts ${prefix}_diff_ok
    }
    set name    first_$corner
    set figures [run_figures $logs $name $names]
    check_widths $name $figures first_sampled $widths

    # A narrow width can pass the flag while its slow tail still creeps at
    # the end of the window, so the step is checked only where the run
    # settles within the limit
    set ideal [expr {[dict get $cap vdd] * [dict get $design k] * [dict get $cap unit] / [dict get $cap top]}]
    set limit [dict get [budget] t_first]
    set times {}
    set flags {}
    for {set index 0} {$index < $count} {incr index} {
        set prefix first_sampled_$index
        set time [expr {1e9 * [dict get $figures ${prefix}_diff_ts]}]
        if {[dict get $figures ${prefix}_diff_ok] == 1 && $time <= $limit} {
            check_step $name ${prefix}_step [dict get $figures ${prefix}_step] $ideal
        }
        lappend times $time
        lappend flags [dict get $figures ${prefix}_diff_ok]
    }
    return [dict create times $times flags $flags]
}

# ---------------------------------------------------------------------------
# Widths
# ---------------------------------------------------------------------------

# Grid index of the first width that meets a limit at each corner. data
# holds a dict of times and flags at each corner.
proc ::shoal::switches::passing {what data limit widths} {
    variable corners
    set found [dict create]
    foreach corner $corners {
        set index 0
        foreach time [dict get $data $corner times] flag [dict get $data $corner flags] {
            if {$flag == 1 && $time <= $limit} {
                break
            }
            incr index
        }
        if {$index == [llength [dict get $data $corner times]]} {
            set top [lindex $widths [expr {$index - 1}]]
            error "$what never settles within $limit ns at $corner on the grid up to $top um"
        }
        dict set found $corner $index
    }
    return $found
}

# Worst corner of a width or time, with every tied corner named
proc ::shoal::switches::worst {quantity values} {
    variable corners
    return [::shoal::pick::worst $quantity $values greatest $corners]
}

proc ::shoal::switches::corner_text {pick} {
    return [join [dict get $pick ties] " and "]
}

# Record of one switch from the passing grid index at each corner. The
# worst corner needs the widest switch, and the settling times are read
# at that width at both corners.
proc ::shoal::switches::record {what bench data found widths limit {offset 0}} {
    variable corners
    set chosen [dict create]
    foreach corner $corners {
        dict set chosen $corner [lindex $widths [expr {[dict get $found $corner] + $offset}]]
    }
    set pick  [worst $what $chosen]
    set index [expr {[lsearch -exact -real $widths [dict get $pick value]] - $offset}]
    set times [dict create]
    foreach corner $corners {
        dict set times $corner [lindex [dict get $data $corner times] $index]
    }
    return [dict create bench $bench widths $chosen width [dict get $pick value] \
        corner [dict get $pick corner] ties [dict get $pick ties] settle $times limit $limit \
        comment "[dict get {rail {rail settling} first {bottom-sampled step} restore {VCM restore}} $bench],\
            [corner_text $pick]"]
}

# Results of the switch step from the logs of its runs
#
#   analyse KIT DESIGN LOGS
#
# LOGS is a dict of run name and log text, with the runs of run_names.
# The result is a dict of
#
#   params    list of {name value comment}, widths in um
#   records   dict of 'group switch' (switch ref, vss or vcm) and the
#             bench that set the width, the width each corner needs, the
#             picked width and corner, and that bench's settling time at
#             each corner (ns). VCM switches that restore also give their
#             restore time at each corner.
#   t_first   delay needed before the sign compare (ns), its worst corner
#             and the delay at each corner, at the bottom-sampled widths
#   t_track   worst restore time of the chosen widths (ns), at most 250
#   hand      figures of the R C check of one rail switch
#   budget    the loop budget
#   grid      the candidate widths
proc ::shoal::switches::analyse {kit design logs} {
    variable corners
    variable groups
    ::shoal::kit::load $kit
    check_design $design
    if {[catch {dict size $logs}]} {
        error "switch logs are not a dict of run name and log text"
    }
    set budget  [budget]
    set widths  [grid $kit]
    set k       [dict get $design k]
    set sampled [sampled $k]

    foreach corner $corners {
        set rail    [read_rail $kit $design $logs $corner]
        dict set cap $corner [dict get $rail cap]
        foreach group [moving] {
            foreach switch {ref vss} {
                dict set railing "$group $switch" $corner [dict get $rail groups $group $switch]
            }
        }
        dict for {group data} [read_restore $kit $logs $corner] {
            dict set restoring $group $corner $data
        }
        dict set first $corner [read_first $kit $design $logs $corner [dict get $cap $corner]]

        dict set holding $corner [slowest [read_hold $kit $logs $corner [dict get $cap $corner]]]
    }

    # Rail switches
    set records [dict create]
    set limit [dict get $budget t_rail]
    dict for {key data} $railing {
        lassign $key group switch
        set what  "rail switch to [string toupper $switch] of group [string toupper $group]"
        set found [passing $what $data $limit $widths]
        dict set records $key [record $what rail $data $found $widths $limit]
    }

    # Bottom-sampled step, T and C0 at one grid width and C1 four steps up
    set limit [dict get $budget t_first]
    set found [passing "the bottom-sampled step of k = $k" $first $limit [lrange $widths 0 end-4]]
    foreach group $sampled {
        set offset [expr {$group eq "c1" ? 4 : 0}]
        dict set stepping $group [record "VCM switch of group [string toupper $group]" first $first \
            $found $widths $limit $offset]
    }
    set delays [dict get $stepping t settle]
    set pick   [worst "delay before the sign compare" $delays]
    set t_first [dict create delay [dict get $pick value] corner [dict get $pick corner] \
        delays $delays limit $limit k $k groups $sampled]

    # VCM hold of the groups below a moving one, by the switch of 32 units
    set limit [dict get $budget t_hold]
    set found [passing "VCM switch of 32 units holding during the loop" $holding $limit $widths]
    set hold  [hold_record $holding $found $widths $limit]

    # VCM switches, the widest of the hold, the restore and the
    # bottom-sampled width
    set limit [dict get $budget t_restore]
    foreach group [dict keys $groups] {
        set record [hold_group $hold $widths $group]
        set candidates {}
        if {$group in [moving]} {
            set what "VCM switch of group [string toupper $group]"
            set data [dict get $restoring $group]
            lappend candidates [record $what restore $data [passing $what $data $limit $widths] $widths $limit]
        }
        if {$group in $sampled} {
            lappend candidates [dict get $stepping $group]
        }
        foreach candidate $candidates {
            if {[dict get $candidate width] > [dict get $record width]} {
                set record $candidate
            } elseif {[dict get $candidate width] == [dict get $record width]} {
                dict append record comment ", and [dict get $candidate comment]"
            }
        }

        # Restore time at the chosen width, which the restore run holds
        # for every group but T
        if {$group in [moving]} {
            set index [lsearch -exact -real $widths [dict get $record width]]
            foreach corner $corners {
                set data [dict get $restoring $group $corner]
                if {[lindex [dict get $data flags] $index] != 1} {
                    error "VCM switch of group [string toupper $group] does not restore at\
                        [dict get $record width] um at $corner"
                }
                dict set record restore $corner [lindex [dict get $data times] $index]
            }
        }
        dict set records "$group vcm" $record
    }

    return [dict create \
        params  [params $kit $records] \
        records $records \
        hold    $hold \
        t_first $t_first \
        t_track [track $records $budget] \
        hand    [hand_check $kit $design $logs $records $cap] \
        hand_hold [hand_hold $kit $design $logs $hold $cap] \
        budget  $budget \
        grid    $widths]
}

# Hold record of the VCM switch of 32 units: its width at each corner, the
# picked width and corner, and at that width the settling time of the
# slowest moving group at each corner with the group's name
proc ::shoal::switches::hold_record {holding found widths limit} {
    variable corners
    set chosen [dict create]
    foreach corner $corners {
        dict set chosen $corner [lindex $widths [dict get $found $corner]]
    }
    set pick  [worst "VCM switch of 32 units holding during the loop" $chosen]
    set index [lsearch -exact -real $widths [dict get $pick value]]
    set times [dict create]
    set slowest [dict create]
    foreach corner $corners {
        dict set times   $corner [lindex [dict get $holding $corner times] $index]
        dict set slowest $corner [lindex [dict get $holding $corner groups] $index]
    }
    return [dict create bench hold index $index widths $chosen width [dict get $pick value] \
        corner [dict get $pick corner] ties [dict get $pick ties] settle $times groups $slowest \
        limit $limit comment "VCM hold, [corner_text $pick]"]
}

# Record of one group's VCM switch from the hold record, its width scaled
# from that of 32 units by its units
proc ::shoal::switches::hold_group {hold widths group} {
    variable corners
    set record [dict remove $hold index groups]
    set index  [dict get $hold index]
    dict set record width [hold_width $widths $index $group]
    foreach corner $corners {
        set corner_index [lsearch -exact -real $widths [dict get $hold widths $corner]]
        dict set record widths $corner [hold_width $widths $corner_index $group]
    }
    return $record
}

# Track time, the window that the sampling switch must settle in: the
# worst restore at the chosen widths, or t_restore where the restore is
# faster, since VCM switches sized to hold during the loop restore far
# within it. The restore cannot exceed t_restore while every width meets
# it, so the check against t_track_max guards the budget.
proc ::shoal::switches::track {records budget} {
    variable corners
    set times [dict create]
    foreach corner $corners {
        set longest 0
        foreach group [moving] {
            set longest [expr {max($longest, [dict get $records "$group vcm" restore $corner])}]
        }
        dict set times $corner $longest
    }
    set pick  [worst "track time" $times]
    set limit [dict get $budget t_track_max]
    if {[dict get $pick value] > $limit} {
        error "t_track of [format %.1f [dict get $pick value]] ns at [dict get $pick corner] exceeds $limit ns"
    }
    set window [expr {max([dict get $pick value], [dict get $budget t_restore])}]
    return [dict create time $window restore [dict get $pick value] corner [dict get $pick corner] \
        times $times limit $limit]
}

# Parameter lines of the chosen widths, and the length of every switch
# and driver
proc ::shoal::switches::params {kit records} {
    variable groups
    set params [list [list sw_l [dict get [minimum $kit] length] "kit's least length"]]
    foreach group [dict keys $groups] {
        set switches [expr {$group eq "t" ? {vcm} : {ref vss vcm}}]
        foreach switch $switches {
            set record [dict get $records "$group $switch"]
            set width  [dict get $record width]
            set origin [dict get $record comment]
            lappend params [list sw_${group}_${switch}_w $width $origin]
        }
        foreach switch $switches {
            set record [dict get $records "$group $switch"]
            set width  [dict get $record width]
            set origin [dict get $record comment]
            lassign [driver $kit $width] nmos pmos
            lappend params \
                [list drv_${group}_${switch}_wn $nmos "$origin, fan-out 4 from sw_${group}_${switch}_w"] \
                [list drv_${group}_${switch}_wp $pmos "$origin, twice drv_${group}_${switch}_wn"]
        }
    }
    return $params
}

# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------

# Capacitance that bottom plates see: their own to fixed nodes, and their
# units in series with the rest of the side's top plate
proc ::shoal::switches::plate_load {ground plates top} {
    return [expr {$ground + $plates * ($top - $plates) / $top}]
}

# The rail switch to VSS of group A at its chosen width. Its on-resistance
# at the end of the step (gate at VDD, 10 mV across) times the capacitance
# its bottom plate sees, times ln(step / tolerance), against the settling
# time of the rail bench from the gate's mid-swing crossing.
#
# The switch starts the step in triode at a large drain voltage, where its
# resistance is higher than at the end, so the simulated time exceeds the
# estimate by 20 to 35 % on both kits. The ratio of simulated to estimated
# time must lie from 0.8 to 1.6, so a factor of 2 either way fails.
proc ::shoal::switches::hand_check {kit design logs records cap} {
    variable hand
    set widths [grid $kit]
    set group  [dict get $hand group]
    set switch [dict get $hand switch]
    set corner [dict get $hand corner]
    set low    [dict get $hand low]
    set high   [dict get $hand high]
    set width  [dict get $records "$group $switch" width]
    set index  [lsearch -exact -real $widths $width]

    set name hand_$corner
    set figures [run_figures $logs $name [list hand_${index}_w hand_${index}_ron]]
    if {abs([dict get $figures hand_${index}_w] - $width) > 1e-6} {
        error "$name: step $index ran at [dict get $figures hand_${index}_w] um, the grid has $width um"
    }
    set resistance [dict get $figures hand_${index}_ron]

    set name rail_$corner
    set prefix rail_${group}_${index}_$switch
    set figures [run_figures $logs $name \
        [list ${prefix}_ts ${prefix}_ok ${prefix}_gate_ts ${prefix}_gate_ok]]
    if {[dict get $figures ${prefix}_ok] != 1 || [dict get $figures ${prefix}_gate_ok] != 1} {
        error "$name: the plate or the gate of the hand-check switch did not settle at $width um"
    }

    # Bottom plate: its share to ground, and the group in series with the
    # rest of the side, whose bottom plates are held at VCM
    set unit  [dict get $cap $corner unit]
    set top   [dict get $cap $corner top]
    set count [units $group]
    set group_capacitance [expr {$count * $unit}]
    set load [plate_load [expr {[dict get $design bottom_share] * $group_capacitance}] \
        $group_capacitance $top]

    # A side moves half the differential step, and its band is the rail
    # fraction of an LSB, the differential step over the group's units
    set fraction  [dict get [bands [dict get $cap $corner vdd]] rail]
    set logarithm [expr {log($count / (2 * $fraction))}]
    set predicted [expr {1e9 * $resistance * $load * $logarithm}]
    set simulated [expr {1e9 * ([dict get $figures ${prefix}_ts] - [dict get $figures ${prefix}_gate_ts])}]
    set ratio [expr {$simulated / $predicted}]

    set result [dict create group $group switch $switch corner $corner width $width \
        resistance $resistance load $load logarithm $logarithm predicted $predicted \
        simulated $simulated ratio $ratio low $low high $high]
    if {$ratio > $high || $ratio < $low} {
        error "hand check of the rail switch to VSS of group [string toupper $group] at $corner:\
            simulated [format %.3g $simulated] ns against R C ln(step/tolerance) of\
            [format %.3g $predicted] ns, a ratio of [format %.3f $ratio] outside $low to $high"
    }
    return $result
}

# The VCM hold at its chosen width, for the group that settles slowest at
# the corner, side by side. At the step the resting plates ride up with
# the top plate, held only by their share to ground, and are then pulled
# back by their VCM switches. While a resting plate lies x from VCM, the
# top plate lies x Cr / Ctop from its final value, and
#
#   C dx/dt = -I(x),   t = C * integral of dx / I(x) from x_band to x0
#
# with C the resting plates' capacitance to fixed nodes and the resting
# units in series with the rest of the side, I the resting switches'
# current, x0 the plates' first jump and x_band the band of 1/8 LSB of
# the differential step on the top plate. The plates' capacitance to
# fixed nodes is their share to ground and the switches' own, whose
# channels are on. The switches' current and capacitance are the probe
# switch's, scaled by width. On side p the plates lie above VCM and the switch's gate
# drive is fixed, on side n below it and the drive grows with x. Each
# side's time must lie from 0.75 to 1.33 times its estimate, which fails
# a factor of 2 either way.
proc ::shoal::switches::hand_hold {kit design logs hold cap} {
    variable hand_hold
    variable groups
    if {$kit ne [dict get $hand_hold kit]} {
        return [dict create kit $kit compared 0]
    }
    set widths [grid $kit]
    set corner [dict get $hand_hold corner]
    set low    [dict get $hand_hold low]
    set high   [dict get $hand_hold high]
    set index  [dict get $hold index]
    set width  [lindex $widths $index]
    set moving [dict get $hold groups $corner]

    # Units above, moving and resting, and the resting switches' width
    set rank    [rank $moving]
    set resting 0
    set total_width 0.0
    foreach group [dict keys $groups] {
        if {[rank $group] > $rank} {
            incr resting [units $group]
            set total_width [expr {$total_width + [hold_width $widths $index $group]}]
        }
    }

    # Probe switch
    set name hand_$corner
    set count_x 501
    set names {hand_hold_probe_w hand_hold_probe_c}
    foreach side {p n} {
        for {set k 0} {$k < $count_x} {incr k} {
            lappend names hand_hold_${side}_$k
        }
    }
    set figures [run_figures $logs $name $names]
    set scale [expr {$total_width / [dict get $figures hand_hold_probe_w]}]
    set switch_cap [expr {$scale * [dict get $figures hand_hold_probe_c]}]

    # Capacitances, jump and band
    set unit    [dict get $cap $corner unit]
    set top     [dict get $cap $corner top]
    set step    [expr {[dict get $cap $corner vdd] / 2.0}]
    set count   [units $moving]
    set plates  [expr {$resting * $unit}]
    set fixed   [expr {$top - $count * $unit - $plates}]
    set ground  [expr {[dict get $design bottom_share] * $plates + $switch_cap}]
    set series  [expr {$plates * $ground / ($plates + $ground)}]
    set first   [expr {$step * $count * $unit / ($count * $unit + $fixed + $series)}]
    set final   [expr {$step * $count * $unit / $top}]
    set band    [expr {2 * $final * [dict get [bands [dict get $cap $corner vdd]] hold] / $count}]
    set load    [plate_load $ground $plates $top]
    set jump    [expr {($first - $final) * $top / $plates}]
    set floor   [expr {$band * $top / $plates}]

    if {$jump >= 0.001 * ($count_x - 1) || $floor <= 0.001} {
        error "$name: the resting plates' jump of [format %.4g $jump] V or band of\
            [format %.4g $floor] V lies outside the probe's sweep"
    }

    set name hold_$corner
    set prefix hold_${moving}_$index
    set simulated [run_figures $logs $name [list ${prefix}_top_p_ts ${prefix}_top_n_ts]]
    set result [dict create kit $kit compared 1 group $moving corner $corner width $width total_width $total_width \
        switch_cap $switch_cap load $load first $first final $final band $band jump $jump floor $floor low $low high $high]
    foreach side {p n} {
        set time 0.0
        set x0 $floor
        set i0 [current $figures $side $x0]
        while {$x0 < $jump} {
            set x1 [expr {min($jump, (floor(1000 * $x0 + 1e-9) + 1) / 1000.0)}]
            set i1 [current $figures $side $x1]
            if {$i0 <= 0 || $i1 <= 0} {
                error "hand_$corner: the VCM switch carries no current at [format %.4g $x0] V on side $side"
            }
            set time [expr {$time + 0.5 * ($x1 - $x0) * (1 / $i0 + 1 / $i1)}]
            set x0 $x1
            set i0 $i1
        }
        set predicted [expr {1e9 * $load * $time / $scale}]
        set sim [expr {1e9 * [dict get $simulated ${prefix}_top_${side}_ts]}]
        set ratio [expr {$sim / $predicted}]
        dict set result side_$side [dict create predicted $predicted simulated $sim ratio $ratio]
        if {$ratio > $high || $ratio < $low} {
            error "hand check of the VCM hold with group [string toupper $moving] moving at $corner:\
                side $side simulated [format %.3g $sim] ns against C times the integral of dx / I(x) of\
                [format %.3g $predicted] ns, a ratio of [format %.3f $ratio] outside $low to $high"
        }
    }
    return $result
}

# Probe current at x volts from VCM on one side, between the 1 mV steps
proc ::shoal::switches::current {figures side x} {
    set below [expr {int(floor(1000 * $x + 1e-9))}]
    set fraction [expr {1000 * $x - $below}]
    set lower [dict get $figures hand_hold_${side}_$below]
    if {$fraction < 1e-9} {
        return $lower
    }
    set upper [dict get $figures hand_hold_${side}_[expr {$below + 1}]]
    return [expr {$lower + $fraction * ($upper - $lower)}]
}
