# ---------------------------------------------------------------------------
# sampling.tcl   bootstrapped input switch from settling benches
# ---------------------------------------------------------------------------

package require math::linearalgebra

namespace eval ::shoal::sampling {
    namespace export design size analyse report

    # Slow corners at the low supply, both sized and the larger taken
    variable corners {ss_hot_low ss_cold_low}

    # Devices of the cell as fractions of the main switch width, each
    # rounded to 0.01 um and never below the kit's least width
    #
    #   smp_bot_w    each bottom switch, one a bottom-sampled group. C1's
    #                drives 2 units and their share to ground against
    #                about 130 units on TOP, so at an eighth of the width
    #                it settles about eight times faster. The benches join
    #                the three on one node, where they settle faster still.
    #   smp_in_w     boot capacitor's bottom to VIN and its top to the
    #   smp_gate_w   gate, loaded by the gate alone, a quarter
    #   smp_prot_w   protection and discharge NMOS of the gate, a quarter
    #                as for the devices that raise it
    #   smp_dis_w    boot capacitor's bottom to VSS and its top to VDD, an
    #   smp_chg_w    eighth, since they have the whole hold phase
    #   smp_z_w      the three devices that drive the gate of smp_gate_w
    #   smp_invn_w   clock inverter, an eighth, its PMOS a quarter
    variable ratios [dict create \
        smp_bot_w   0.125 \
        smp_in_w    0.25  \
        smp_gate_w  0.25  \
        smp_prot_w  0.25  \
        smp_dis_w   0.125 \
        smp_chg_w   0.125 \
        smp_z_w     0.125 \
        smp_invn_w  0.125 \
        smp_invp_w  0.25]

    # Devices whose gates sit on the boosted gate node, and how many of each
    variable gated {smp_w 1 smp_bot_w 3 smp_in_w 1 smp_z_w 1 smp_chg_w 1}

    # Ports of the cell
    variable ports {CLK VIN TOP BOT_T BOT_C0 BOT_C1 VDD VSS}

    # Boot capacitor over the gate load it drives, with the gate capacitance
    # from the gate probe. The boot charge is shared with that load and
    # with the junctions on the boot node, which the load leaves out. At a
    # ratio of 4 the gate of a 1 um SG13G2 switch sat only 0.74 V above an
    # input at VDD at ss_cold_low, so the ratio is 8. The benches print the
    # boost.
    variable boot_ratio 8
    variable boot_grid  0.05

    # Probe device of the gate bench, um
    variable probe_width 10

    # Resistance levels from VSS to VDD, and differential levels across
    # 2 VREF p-p for the linearity with the degree of its fit
    variable resistance_levels 9
    variable linearity_levels  11
    variable degree            5

    # Hand check of the settling time against R C, at the corner named.
    # The window is set out at hand_check.
    variable hand {corner ss_cold_low low 0.7 high 1.4}

    # SNDR row and the loss the sampled-input distortion may take from it
    variable sndr_row   46.0
    variable cost_limit 1.0
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

# Design of the switch step from the sizer's results (read_results) of
# the first part
proc ::shoal::sampling::design {results} {
    if {[catch {dict size $results}] || ![dict exists $results results]} {
        error "sampling design: the sizer results have no 'results'"
    }
    set results [dict get $results results]
    foreach path {
        {design unit_w} {design k} {design pad_w} {design cp} {design bottom_share}
        {unit corners} {measured} {switches t_track time}
    } {
        if {![dict exists $results {*}$path]} {
            error "sampling design: the sizer results have no '[join $path]'"
        }
    }
    set switch_cap [dict create]
    set cu [dict create]
    dict for {corner row} [dict get $results unit corners] {
        foreach {key source} [list cu [list unit corners $corner cu] \
                switch_cap [list measured $corner c_switch]] {
            if {![dict exists $results {*}$source]} {
                error "sampling design: the sizer results have no '[join $source]'"
            }
            dict set $key $corner [dict get $results {*}$source]
        }
    }
    set design [dict get $results design]
    return [dict create \
        unit_w       [dict get $design unit_w] \
        k            [dict get $design k] \
        pad_w        [dict get $design pad_w] \
        cp           [dict get $design cp] \
        switch_cap   $switch_cap \
        cu           $cu \
        bottom_share [dict get $design bottom_share] \
        t_track      [dict get $results switches t_track time]]
}

proc ::shoal::sampling::check_design {kit design} {
    if {[catch {dict size $design}]} {
        error "sampling design is not a dict"
    }
    foreach key {unit_w k pad_w cp switch_cap cu bottom_share t_track} {
        if {![dict exists $design $key]} {
            error "sampling design has no '$key'"
        }
    }
    dict with design {}
    foreach {key value} [list unit_w $unit_w t_track $t_track] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sampling design: $key must be a positive number, not '$value'"
        }
    }
    if {$t_track > [dict get [::shoal::switches::budget] t_track_max]} {
        error "sampling design: t_track of $t_track ns exceeds\
            [dict get [::shoal::switches::budget] t_track_max] ns"
    }
    if {![string is double -strict $pad_w] || $pad_w < 0} {
        error "sampling design: pad_w must be 0 or a width in um, not '$pad_w'"
    }
    if {![string is double -strict $bottom_share] || $bottom_share < 0 || $bottom_share >= 1} {
        error "sampling design: bottom_share must lie in \[0, 1), not '$bottom_share'"
    }
    ::shoal::switches::sampled $k
    foreach corner [locked $kit] {
        foreach key {cp switch_cap cu} {
            set values [dict get $design $key]
            if {[catch {dict exists $values $corner} present] || !$present} {
                error "sampling design: $key has no value at '$corner'"
            }
            set value [dict get $values $corner]
            if {![string is double -strict $value] || $value <= 0} {
                error "sampling design: $key at '$corner' is not a capacitance in F: '$value'"
            }
        }
        if {[dict get $cp $corner] <= [dict get $switch_cap $corner]} {
            error "sampling design: cp at '$corner' does not exceed the provisional switch drain"
        }
    }
}

# Names of the locked corners of a kit
proc ::shoal::sampling::locked {kit} {
    return [lmap corner [::shoal::spice::corners $kit] {dict get $corner name}]
}

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

# Every size of the cell at one main width and boot capacitor side, in um
proc ::shoal::sampling::sizes {kit width boot} {
    variable ratios
    set minimum [::shoal::switches::minimum $kit]
    set least   [dict get $minimum width]
    set sizes [dict create smp_w $width smp_l [dict get $minimum length]]
    dict for {name ratio} $ratios {
        dict set sizes $name [expr {max($least, round(100 * $width * $ratio) / 100.0)}]
    }
    dict set sizes smp_dev_l  [dict get $minimum length]
    dict set sizes smp_boot_w $boot
    dict set sizes smp_boot_l $boot
    return $sizes
}

# Least side of the kit's MIM square
proc ::shoal::sampling::least_side {kit} {
    set description [::shoal::kit::load $kit]
    return [expr {max([dict get $description cap_width], sqrt([dict get $description cap_area]))}]
}

# Side of the boot capacitor at a main width, from the gate capacitance
# per um of each slow corner. The kit capacitor is taken to scale with
# its area from the unit, which leaves its perimeter share (a few % at
# the unit) on the side of a smaller boost. The picker takes the larger
# side, rounded up to the grid and never below the kit's least square.
proc ::shoal::sampling::boot {kit design width gate_caps} {
    variable corners
    variable gated
    variable boot_ratio
    variable boot_grid
    set sizes [sizes $kit $width 0]
    set gate_width 0
    dict for {name count} $gated {
        set gate_width [expr {$gate_width + $count * [dict get $sizes $name]}]
    }
    set sides [dict create]
    set loads [dict create]
    foreach corner $corners {
        set load [expr {[dict get $gate_caps $corner] * $gate_width}]
        set cu   [dict get $design cu $corner]
        dict set loads $corner $load
        dict set sides $corner [expr {[dict get $design unit_w] * sqrt($boot_ratio * $load / $cu)}]
    }
    set pick  [::shoal::pick::worst "boot capacitor side" $sides greatest $corners]
    set side  [expr {max([least_side $kit], [dict get $pick value])}]
    set side  [format %.2f [expr {$boot_grid * ceil($side / $boot_grid - 1e-6)}]]
    return [dict create side $side corner [dict get $pick corner] ties [dict get $pick ties] \
        loads $loads gate_width $gate_width ratio $boot_ratio]
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# Candidate parameter file: the kit's file (or source) without its smp_
# lines, and the sizes of one candidate
proc ::shoal::sampling::param_file {kit path sizes {source ""}} {
    if {$source eq ""} {
        set source [file join $::shoal::home params $kit.param]
    }
    set lines [list "* [file tail $path]   generated by shoal::sampling from\
        [::shoal::netlist::relative $source], a candidate switch, do not edit"]
    foreach line [split [string trimright [::shoal::spice::read_text $source] \n] \n] {
        if {![regexp -nocase {^\s*\.param\s+smp_} $line]} {
            lappend lines $line
        }
    }
    lappend lines "* Bootstrapped input switch, candidate sizes in um"
    dict for {name value} $sizes {
        lappend lines [format ".param %-10s = %s" $name $value]
    }
    ::shoal::spice::write $path "[join $lines \n]\n"
    return $path
}

# Netlist of the cell at one candidate, with every size resolved. Returns
# the subcircuit text.
proc ::shoal::sampling::cell {kit folder sizes} {
    variable ports
    file mkdir $folder
    set parameters [param_file $kit [file join $folder candidate.param] $sizes]
    set path [::shoal::netlist::write $kit sar8_sample $folder $parameters]
    set text [::shoal::spice::read_text $path]
    if {![regexp -line {^\.subckt sar8_sample (.*)$} $text -> given]
            || [string trim $given] ne $ports} {
        error "sar8_sample netlist has not the ports $ports: $path"
    }
    return $text
}

# Generated lines of the array: both sides, each with its top plate,
# padding, plain rest of Cp, the k bottom-sampled units on BOT and the
# others on VCM
proc ::shoal::sampling::array_lines {kit design corner} {
    set description [::shoal::kit::load $kit]
    set k       [dict get $design k]
    set unit_w  [dict get $design unit_w]
    set pad_w   [dict get $design pad_w]
    set rest    [expr {[dict get $design cp $corner] - [dict get $design switch_cap $corner]}]
    set bottom  [expr {[dict get $design bottom_share] * $k * [dict get $design cu $corner]}]
    set lines [list \
        ".csparam sampled_units = $k" \
        ".csparam pad_present = [expr {$pad_w > 0}]" \
        ".csparam cp_rest = [format %.6g $rest]" \
        [::shoal::switches::capacitor $description unit_probe unit_probe 0 $unit_w]]
    if {$pad_w > 0} {
        lappend lines [::shoal::switches::capacitor $description pad_probe pad_probe 0 $pad_w] \
            "Vpad_probe pad_probe 0 dc 0 ac 1"
    }
    foreach side {p n} {
        lappend lines "Xsample_$side clk in$side t$side b$side b$side b$side vdd 0 sar8_sample" \
            "Cp_$side t$side 0 [format %.6g $rest]"
        if {$pad_w > 0} {
            lappend lines [::shoal::switches::capacitor $description pad_$side t$side 0 $pad_w]
        }
        for {set unit 1} {$unit <= 128} {incr unit} {
            set plate [expr {$unit <= $k ? "b$side" : "vcm"}]
            lappend lines [::shoal::switches::capacitor $description unit_${side}_$unit t$side $plate $unit_w]
        }
        lappend lines "Cbottom_$side b$side 0 [format %.6g $bottom]"
    }
    return $lines
}

# Whole deck of one bench: title, model header, generated lines, cell
# and bench file. bench is settle, resistance, linearity or gate.
proc ::shoal::sampling::deck {kit design corner_name bench {cell ""} {width ""}} {
    variable probe_width
    variable resistance_levels
    variable linearity_levels
    set corner  [::shoal::spice::corner $kit $corner_name]
    set header  [::shoal::spice::header $kit $corner]
    set t_track [dict get $design t_track]
    set lines [list "* generated by shoal::sampling, $bench bench, $kit $corner_name"]
    switch -- $bench {
        gate {
            set description [::shoal::kit::load $kit]
            set unit   [dict get $description length_unit]
            set length [dict get [::shoal::switches::minimum $kit] length]
            lappend lines ".csparam probe_width = $probe_width" \
                "Xgate_probe 0 gate_probe 0 0 [dict get $description nmos]\
                    w=$probe_width$unit l=$length$unit"
        }
        settle {
            lappend lines \
                ".csparam switch_width = $width" \
                ".csparam t_step = [format %.4g [expr {$t_track * 5e-12}]]" \
                ".csparam t_stop = [format %.4g [expr {2 * $t_track * 1e-9 + 2e-9}]]" \
                {*}[array_lines $kit $design $corner_name] $cell
        }
        resistance {
            lappend lines \
                ".csparam switch_width = $width" \
                ".csparam level_count = $resistance_levels" \
                ".csparam t_step = [format %.4g [expr {$t_track * 5e-12}]]" \
                ".csparam t_stop = [format %.4g [expr {$t_track * 1e-9 + 2e-9}]]" \
                "Xsample clk vin top bot bot bot vdd 0 sar8_sample" $cell
        }
        linearity {
            lappend lines \
                ".csparam switch_width = $width" \
                ".csparam level_count = $linearity_levels" \
                ".param t_track = [format %.4g [expr {$t_track * 1e-9}]]" \
                ".csparam t_step = [format %.4g [expr {$t_track * 5e-12}]]" \
                {*}[array_lines $kit $design $corner_name] $cell
        }
        default {
            error "unknown sampling bench '$bench'"
        }
    }
    set text [::shoal::spice::read_text [file join $::shoal::home benches sizer sample_$bench.sp]]
    return "* sampling, $bench bench, $kit $corner_name\n$header\n[join $lines \n]\n$text"
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Figures of one run
proc ::shoal::sampling::run_figures {logs name names} {
    if {![dict exists $logs $name]} {
        error "no log of the sampling run '$name'"
    }
    return [::shoal::spice::figures [dict get $logs $name] $names $name]
}

# The width a run printed against the width it should have run at
proc ::shoal::sampling::check_width {name printed width} {
    if {abs($printed - $width) > 1e-6} {
        error "$name: the run is at $printed um, the sizer asked for $width um"
    }
}

# Gate capacitance per um of width at each slow corner (F/um)
proc ::shoal::sampling::read_gate {logs} {
    variable corners
    set caps [dict create]
    foreach corner $corners {
        set value [dict get [run_figures $logs gate_$corner gate_cap] gate_cap]
        if {$value <= 0} {
            error "gate_$corner: gate capacitance is not positive: $value"
        }
        dict set caps $corner $value
    }
    return $caps
}

# Settling run of one corner at one grid index: time from the CLK edge
# (ns), error at the end of the window and its band (V), boost of each
# side (V), the capacitances and the held share
proc ::shoal::sampling::read_settle {kit logs corner index} {
    set name  settle_${corner}_$index
    set width [lindex [::shoal::switches::grid $kit] $index]
    set figures [run_figures $logs $name {settle_unit_cap settle_pad_cap settle_share settle_w
        settle_step settle_boost_p settle_boost_n settle_band settle_final settle_ts}]
    check_width $name [dict get $figures settle_w] $width

    # the inputs step by VREF differentially from VCM, and the band is
    # 1/4 LSB of 2 VREF / 256
    set vdd  [dict get [::shoal::spice::corner $kit $corner] vdd]
    set step [dict get $figures settle_step]
    if {abs($step - $vdd) > 0.01 * $vdd} {
        error "$name: the differential step is [format %.4g $step] V, not VREF of $vdd V:\
            the bench did not step the inputs as intended"
    }
    set band [dict get $figures settle_band]
    if {abs($band - $vdd / 512.0) > 1e-6 * $vdd} {
        error "$name: the band is [format %.4g $band] V, not 1/4 LSB of [format %.4g [expr {$vdd / 512.0}]] V"
    }
    return [dict create width $width \
        time    [expr {1e9 * [dict get $figures settle_ts]}] \
        final   [dict get $figures settle_final] \
        band    $band \
        boost   [list [dict get $figures settle_boost_p] [dict get $figures settle_boost_n]] \
        unit    [dict get $figures settle_unit_cap] \
        pad     [dict get $figures settle_pad_cap] \
        share   [dict get $figures settle_share]]
}

# A width passes where the error ends inside its band of 1/4 LSB and
# enters it for the last time within t_track
proc ::shoal::sampling::passes {run t_track} {
    return [expr {[dict get $run final] <= [dict get $run band] && [dict get $run time] <= $t_track}]
}

# Settling runs of one corner present in the logs, by grid index
proc ::shoal::sampling::settled {kit logs corner} {
    set runs [dict create]
    foreach name [dict keys $logs] {
        if {[regexp "^settle_${corner}_(\\d+)\$" $name -> index]} {
            dict set runs [scan $index %d] [read_settle $kit $logs $corner [scan $index %d]]
        }
    }
    return [dict create {*}[lsort -integer -stride 2 -index 0 $runs]]
}

# State of the search at one corner from the runs so far: the greatest
# failing and the least passing index (-1 and the grid's length where
# none has run), and whether they are next to each other. Settling must
# not get slower with width, so a pass below a failure fails the step.
proc ::shoal::sampling::bracket {kit design runs corner} {
    set t_track [dict get $design t_track]
    set count   [llength [::shoal::switches::grid $kit]]
    set failing -1
    set passing $count
    dict for {index run} $runs {
        if {[passes $run $t_track]} {
            set passing [expr {min($passing, $index)}]
        } else {
            set failing [expr {max($failing, $index)}]
        }
    }
    if {$failing > $passing} {
        set widths [::shoal::switches::grid $kit]
        error "input settling at $corner passes at [lindex $widths $passing] um and fails at\
            [lindex $widths $failing] um: it does not improve with width"
    }
    return [dict create failing $failing passing $passing closed [expr {$passing - $failing == 1}]]
}

# Next index of the bisection at one corner, or -1 where it has closed
proc ::shoal::sampling::next_index {state} {
    if {[dict get $state closed]} {
        return -1
    }
    return [expr {([dict get $state failing] + [dict get $state passing]) / 2}]
}

# Least passing width at one corner, from a closed search
proc ::shoal::sampling::least_width {kit design runs corner} {
    set state  [bracket $kit $design $runs $corner]
    set widths [::shoal::switches::grid $kit]
    set count  [llength $widths]
    set passing [dict get $state passing]
    set failing [dict get $state failing]
    if {![dict get $state closed]} {
        set texts {}
        foreach index [list $passing $failing] {
            lappend texts [expr {$index >= 0 && $index < $count ? "[lindex $widths $index] um" : "none"}]
        }
        error "the search for the input switch at $corner has not closed: passing at\
            [lindex $texts 0], failing at [lindex $texts 1]"
    }
    if {$passing == $count} {
        set run [dict get $runs $failing]
        set t_track [dict get $design t_track]
        error "input settling never meets t_track of [format %.1f $t_track] ns at $corner on the\
            grid up to [lindex $widths end] um: [format %.1f [dict get $run time]] ns there,\
            [format %.1f [expr {[dict get $run time] - $t_track}]] ns over"
    }
    return $passing
}

# Figures of a run that prints PREFIX_w and, at each of COUNT levels,
# PREFIX_INDEX_FIELD for every field, with the width checked
proc ::shoal::sampling::level_figures {logs name prefix count fields width} {
    set names [list ${prefix}_w]
    for {set index 0} {$index < $count} {incr index} {
        foreach field $fields {
            lappend names ${prefix}_${index}_$field
        }
    }
    set figures [run_figures $logs $name $names]
    check_width $name [dict get $figures ${prefix}_w] $width
    return $figures
}

# On-resistance run of one corner: levels (V), on-resistance (Ohm) and
# the gate's boost over VIN (V) at each
proc ::shoal::sampling::read_resistance {kit logs corner width} {
    variable resistance_levels
    set name resistance_$corner
    set figures [level_figures $logs $name resistance $resistance_levels {level ron boost} $width]

    set vdd [dict get [::shoal::spice::corner $kit $corner] vdd]
    set result [dict create levels {} ron {} boost {}]
    for {set index 0} {$index < $resistance_levels} {incr index} {
        set level [dict get $figures resistance_${index}_level]
        set wanted [expr {$vdd * $index / ($resistance_levels - 1.0)}]
        if {abs($level - $wanted) > 1e-6} {
            error "$name: level $index is $level V, not $wanted V"
        }
        set ron [dict get $figures resistance_${index}_ron]
        if {$ron <= 0} {
            error "$name: on-resistance at $level V is not positive: $ron"
        }
        dict lappend result levels $level
        dict lappend result ron $ron
        dict lappend result boost [dict get $figures resistance_${index}_boost]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------

# Time for two sides of time constants tau_p and tau_n, each a step of
# VREF/2, to leave a differential error of VREF/512 (1/4 LSB): the root of
# exp(-t/tau_p) + exp(-t/tau_n) = 1/256
proc ::shoal::sampling::two_sided {tau_p tau_n} {
    set low  0.0
    set high [expr {max($tau_p, $tau_n) * log(512.0)}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {exp(-$middle / $tau_p) + exp(-$middle / $tau_n) > 1 / 256.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# The settling time at the chosen width against R C by hand. Each side's
# switch has the on-resistance at the level its input steps to (VDD on p,
# VSS on n) and drives its top plate: the units on VCM, the padding and
# the plain rest of Cp. The k units carry no charge while BOT follows the
# input. The estimate is the time at which both exponentials together
# leave 1/4 LSB.
#
# The estimate takes the p side's resistance where its step ends, its
# highest, so the simulated time comes out below the estimate where the
# resistance rises steeply over the input range, and above it by the
# gate's rise, which the simulated time counts from the middle of the CLK
# edge. The ratio of simulated to estimated time must lie from 0.7 to 1.4,
# so a factor of 2 either way fails.
proc ::shoal::sampling::hand_check {kit design run resistance} {
    variable hand
    set corner [dict get $hand corner]
    set low    [dict get $hand low]
    set high   [dict get $hand high]
    set k      [dict get $design k]
    set rest   [expr {[dict get $design cp $corner] - [dict get $design switch_cap $corner]}]
    set load   [expr {(128 - $k) * [dict get $run unit] + [dict get $run pad] + $rest}]
    set ron_p  [lindex [dict get $resistance ron] end]
    set ron_n  [lindex [dict get $resistance ron] 0]
    set tau_p  [expr {1e9 * $ron_p * $load}]
    set tau_n  [expr {1e9 * $ron_n * $load}]
    set predicted [two_sided $tau_p $tau_n]
    set simulated [dict get $run time]
    set ratio  [expr {$simulated / $predicted}]
    set result [dict create corner $corner width [dict get $run width] ron_p $ron_p ron_n $ron_n \
        load $load tau_p $tau_p tau_n $tau_n \
        constants [expr {$predicted / max($tau_p, $tau_n)}] \
        predicted $predicted simulated $simulated ratio $ratio low $low high $high]
    if {$ratio > $high || $ratio < $low} {
        error "hand check of the input switch at $corner: simulated [format %.3g $simulated] ns\
            against R C of [format %.3g $predicted] ns, a ratio of [format %.3f $ratio]\
            outside $low to $high"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------

# Linearity run of one corner: differential inputs (V) and the held and
# tracked values less the input (V)
proc ::shoal::sampling::read_linearity {kit logs corner width} {
    variable linearity_levels
    set name linearity_$corner
    set figures [level_figures $logs $name linearity $linearity_levels {input tracked held} $width]

    set vdd [dict get [::shoal::spice::corner $kit $corner] vdd]
    set result [dict create vref $vdd inputs {} held {} tracked {}]
    for {set index 0} {$index < $linearity_levels} {incr index} {
        set input  [dict get $figures linearity_${index}_input]
        set wanted [expr {$vdd * (2.0 * $index / ($linearity_levels - 1) - 1)}]
        if {abs($input - $wanted) > 1e-6} {
            error "$name: level $index is $input V, not $wanted V"
        }
        dict lappend result inputs $input
        dict lappend result held [dict get $figures linearity_${index}_held]
        dict lappend result tracked [dict get $figures linearity_${index}_tracked]
    }
    return $result
}

# Least-squares polynomial of held against input, both over VREF, lowest
# power first, and the largest residual in LSB (2 VREF / 256)
proc ::shoal::sampling::fit {inputs errors vref degree} {
    set rows {}
    set values {}
    foreach input $inputs error $errors {
        set u [expr {$input / $vref}]
        set row {}
        for {set power 0} {$power <= $degree} {incr power} {
            lappend row [expr {$u ** $power}]
        }
        lappend rows $row
        lappend values [expr {($input + $error) / $vref}]
    }
    set coefficients [::math::linearalgebra::leastSquaresSVD $rows $values]
    set residual 0.0
    foreach row $rows value $values {
        set fitted 0.0
        foreach term $row coefficient $coefficients {
            set fitted [expr {$fitted + $term * $coefficient}]
        }
        set residual [expr {max($residual, abs($value - $fitted) * 128)}]
    }
    return [list $coefficients $residual]
}

# Distortion of a full-scale sine through the polynomial: power of the
# harmonics 2 up to the degree over the fundamental's. The polynomial has
# no harmonic above its degree, so 64 points a period hold them exactly.
proc ::shoal::sampling::distortion {coefficients} {
    set points 64
    set degree [expr {[llength $coefficients] - 1}]
    set samples {}
    for {set index 0} {$index < $points} {incr index} {
        set u [expr {sin(2 * acos(-1) * $index / $points)}]
        set value 0.0
        set power 0
        foreach coefficient $coefficients {
            set value [expr {$value + $coefficient * $u ** $power}]
            incr power
        }
        lappend samples $value
    }
    set powers {}
    for {set harmonic 1} {$harmonic <= $degree} {incr harmonic} {
        set cosine 0.0
        set sine 0.0
        set index 0
        foreach value $samples {
            set angle [expr {2 * acos(-1) * $harmonic * $index / $points}]
            set cosine [expr {$cosine + 2.0 * $value * cos($angle) / $points}]
            set sine [expr {$sine + 2.0 * $value * sin($angle) / $points}]
            incr index
        }
        lappend powers [expr {($cosine ** 2 + $sine ** 2) / 2}]
    }
    set fundamental [lindex $powers 0]
    if {$fundamental <= 0} {
        error "the held values carry no fundamental"
    }
    set harmonics 0.0
    foreach power [lrange $powers 1 end] {
        set harmonics [expr {$harmonics + $power}]
    }
    return [expr {$harmonics / $fundamental}]
}

# SNDR that the row loses to a distortion of ratio (harmonics over the
# fundamental), in dB: the row's 46 dB is taken as its noise alone, and
# the distortion adds to it
proc ::shoal::sampling::cost {ratio} {
    variable sndr_row
    if {![string is double -strict $ratio] || $ratio < 0} {
        error "distortion must be a power ratio of 0 or more, not '$ratio'"
    }
    return [expr {$sndr_row + 10 * log10(10 ** (-$sndr_row / 10) + $ratio)}]
}

# Linearity at every locked corner, with the worst cost and whether it
# stays within its limit. SDR is given up to 300 dB.
proc ::shoal::sampling::linearity {kit logs width} {
    variable degree
    variable cost_limit
    set corners [locked $kit]
    set rows  [dict create]
    set costs [dict create]
    foreach corner $corners {
        set run [read_linearity $kit $logs $corner $width]
        lassign [fit [dict get $run inputs] [dict get $run held] [dict get $run vref] $degree] \
            coefficients residual
        set ratio [distortion $coefficients]
        set cost  [cost $ratio]
        dict set run coefficients $coefficients
        dict set run residual $residual
        dict set run sdr [expr {-10 * log10(max($ratio, 1e-30))}]
        dict set run cost $cost
        dict set rows $corner $run
        dict set costs $corner $cost
    }
    set pick [::shoal::pick::worst "sampled-input cost" $costs greatest $corners]
    return [dict create corners $rows worst [dict get $pick value] corner [dict get $pick corner] \
        ties [dict get $pick ties] limit $cost_limit met [expr {[dict get $pick value] <= $cost_limit}]]
}

# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

proc ::shoal::sampling::fraction_text {ratio} {
    set names {0.125 "an eighth" 0.25 "a quarter" 0.5 "half"}
    if {[dict exists $names $ratio]} {
        return [dict get $names $ratio]
    }
    return "$ratio"
}

# Parameter lines of the chosen switch, each with the bench and corner
# that set it
proc ::shoal::sampling::params {sizes corner boot} {
    variable ratios
    variable boot_ratio
    set origin "input settling, $corner"
    set params [list \
        [list smp_w [dict get $sizes smp_w] $origin] \
        [list smp_l [dict get $sizes smp_l] "kit's least length"]]
    dict for {name ratio} $ratios {
        lappend params [list $name [dict get $sizes $name] \
            "$origin, [fraction_text $ratio] of smp_w, at least the kit's least width"]
    }
    set origin "gate probe, [join [dict get $boot ties] { and }], $boot_ratio times the gate load"
    lappend params \
        [list smp_dev_l  [dict get $sizes smp_dev_l] "kit's least length"] \
        [list smp_boot_w [dict get $sizes smp_boot_w] $origin] \
        [list smp_boot_l [dict get $sizes smp_boot_l] "$origin, square"]
    return $params
}

# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

# Least width at each slow corner and the picker's choice
proc ::shoal::sampling::choose {kit design logs} {
    variable corners
    set widths [::shoal::switches::grid $kit]
    set least  [dict create]
    set runs   [dict create]
    foreach corner $corners {
        dict set runs $corner [settled $kit $logs $corner]
        dict set least $corner [lindex $widths [least_width $kit $design [dict get $runs $corner] $corner]]
    }
    set pick [::shoal::pick::worst "input switch width" $least greatest $corners]
    return [dict create widths $least width [dict get $pick value] corner [dict get $pick corner] \
        ties [dict get $pick ties] index [lsearch -exact -real $widths [dict get $pick value]] runs $runs]
}

# Results of the sampling step from the logs of its runs
#
#   analyse KIT DESIGN LOGS
#
# LOGS is a dict of run name and log text: gate_CORNER, settle_CORNER_INDEX
# of the search, resistance_CORNER and linearity_CORNER. The result is a
# dict of
#
#   params     list of {name value comment}, sizes in um
#   width      the main switch width (um), corner and ties that set it
#   widths     least width at each slow corner
#   t_settle   settling time at the chosen width at each slow corner (ns)
#   t_track    the track time that the settling must meet (ns)
#   records    settle: at each slow corner the settling time, the boost
#              of each side (V) and the capacitances; resistance: at each
#              slow corner the levels (V), on-resistance (Ohm) and boost
#   boot       boot capacitor side (um), its corner and the gate loads
#   hand       figures of the R C check
#   linearity  held values at every locked corner with their fit, SDR and
#              cost (dB), the worst cost and its corner, limit and met
#   misses     text of each limit that the design does not meet
proc ::shoal::sampling::analyse {kit design logs} {
    variable corners
    variable hand
    ::shoal::kit::load $kit
    check_design $kit $design
    if {[catch {dict size $logs}]} {
        error "sampling logs are not a dict of run name and log text"
    }
    set gate_caps [read_gate $logs]
    set choice [choose $kit $design $logs]
    set width  [dict get $choice width]
    set index  [dict get $choice index]

    set records [dict create]
    set t_settle [dict create]
    foreach corner $corners {
        set runs [dict get $choice runs $corner]
        if {![dict exists $runs $index]} {
            error "no settling run at $corner at the chosen width of $width um"
        }
        set run [dict get $runs $index]
        dict set records settle $corner $run
        dict set t_settle $corner [dict get $run time]
        dict set records resistance $corner [read_resistance $kit $logs $corner $width]
    }

    set boot  [boot $kit $design $width $gate_caps]
    set sizes [sizes $kit $width [dict get $boot side]]
    set corner_text [join [dict get $choice ties] " and "]
    set check [hand_check $kit $design [dict get $records settle [dict get $hand corner]] \
        [dict get $records resistance [dict get $hand corner]]]
    set linear [linearity $kit $logs $width]

    set misses {}
    if {![dict get $linear met]} {
        lappend misses [format "sampled-input distortion costs %.2f dB of the %g dB SNDR row at %s,\
            over the %g dB allowed" [dict get $linear worst] [set [namespace current]::sndr_row] \
            [dict get $linear corner] [dict get $linear limit]]
    }

    return [dict create \
        params    [params $sizes $corner_text $boot] \
        width     $width \
        corner    [dict get $choice corner] \
        ties      [dict get $choice ties] \
        widths    [dict get $choice widths] \
        t_settle  $t_settle \
        t_track   [dict get $design t_track] \
        records   $records \
        boot      $boot \
        hand      $check \
        linearity $linear \
        misses    $misses]
}

# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

proc ::shoal::sampling::merge {logs more} {
    dict for {name text} $more {
        dict set logs $name $text
    }
    return $logs
}

# Netlist of the cell at one grid index, made once
proc ::shoal::sampling::candidate {kit design folder index gate_caps} {
    set width [lindex [::shoal::switches::grid $kit] $index]
    set boot  [boot $kit $design $width $gate_caps]
    return [cell $kit [file join $folder cells $index] [sizes $kit $width [dict get $boot side]]]
}

# Sizes the bootstrapped switch for a design (see analyse and design). The
# gate probe runs first, then a bisection of the width grid at both slow
# corners, one run a corner and width, then the on-resistance and
# linearity runs at the chosen width. At most workers runs at a time.
proc ::shoal::sampling::size {kit folder design {workers 3}} {
    variable corners
    ::shoal::kit::load $kit
    check_design $kit $design
    set runs_folder [file join $folder runs]

    set jobs {}
    foreach corner $corners {
        lappend jobs gate_$corner [deck $kit $design $corner gate]
    }
    set logs [::shoal::spice::batch $kit $runs_folder $jobs $workers]
    set gate_caps [read_gate $logs]

    # bisection, both corners in each round
    set cells [dict create]
    while 1 {
        set jobs {}
        foreach corner $corners {
            set next [next_index [bracket $kit $design [settled $kit $logs $corner] $corner]]
            if {$next < 0} {
                continue
            }
            if {![dict exists $cells $next]} {
                dict set cells $next [candidate $kit $design $folder $next $gate_caps]
            }
            set width [lindex [::shoal::switches::grid $kit] $next]
            lappend jobs settle_${corner}_$next \
                [deck $kit $design $corner settle [dict get $cells $next] $width]
        }
        if {![llength $jobs]} {
            break
        }
        set logs [merge $logs [::shoal::spice::batch $kit $runs_folder $jobs $workers]]
    }

    # the chosen width at every corner, with its on-resistance and linearity
    set choice [choose $kit $design $logs]
    set index  [dict get $choice index]
    set width  [dict get $choice width]
    if {![dict exists $cells $index]} {
        dict set cells $index [candidate $kit $design $folder $index $gate_caps]
    }
    set cell [dict get $cells $index]
    set jobs {}
    foreach corner $corners {
        if {![dict exists $logs settle_${corner}_$index]} {
            lappend jobs settle_${corner}_$index [deck $kit $design $corner settle $cell $width]
        }
        lappend jobs resistance_$corner [deck $kit $design $corner resistance $cell $width]
    }
    foreach corner [locked $kit] {
        lappend jobs linearity_$corner [deck $kit $design $corner linearity $cell $width]
    }
    set logs [merge $logs [::shoal::spice::batch $kit $runs_folder $jobs $workers]]

    set result [analyse $kit $design $logs]
    puts [report $kit $result]
    return $result
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Tables of the step's figures as text
proc ::shoal::sampling::report {kit result} {
    variable corners
    set lines {}
    set boot [dict get $result boot]
    lappend lines "sampling $kit: input switch [dict get $result width] um, set at\
        [join [dict get $result ties] { and }], boot capacitor [dict get $boot side] um square"
    set times [lmap corner $corners {format "%.1f ns at %s" [dict get $result t_settle $corner] $corner}]
    lappend lines "  settling to 1/4 LSB: [join $times {, }], t_track [format %.1f [dict get $result t_track]] ns"
    lappend lines "  least width: [join [lmap corner $corners {
        format "%s um at %s" [dict get $result widths $corner] $corner}] {, }]"

    lappend lines "" "  on-resistance and gate boost over VIN at the end of the track phase"
    lappend lines [format "  %8s  %14s  %14s  %12s  %12s" "VIN (V)" {*}$corners {*}$corners]
    set resistance [dict get $result records resistance]
    set first [lindex $corners 0]
    set index 0
    foreach level [dict get $resistance $first levels] {
        set row [format "  %8.4f" $level]
        foreach corner $corners {
            append row [format "  %10.0f Ohm" [lindex [dict get $resistance $corner ron] $index]]
        }
        foreach corner $corners {
            append row [format "  %10.3f V" [lindex [dict get $resistance $corner boost] $index]]
        }
        lappend lines $row
        incr index
    }

    set hand [dict get $result hand]
    lappend lines "" [format "  hand check at %s: R %.0f Ohm (p at VDD) and %.0f Ohm (n at VSS),\
        C %.4g F, tau %.2f and %.2f ns, %.2f time constants, R C %.1f ns, simulated %.1f ns,\
        ratio %.3f (%g to %g)" [dict get $hand corner] [dict get $hand ron_p] [dict get $hand ron_n] \
        [dict get $hand load] [dict get $hand tau_p] [dict get $hand tau_n] [dict get $hand constants] \
        [dict get $hand predicted] [dict get $hand simulated] [dict get $hand ratio] \
        [dict get $hand low] [dict get $hand high]]

    set linear [dict get $result linearity]
    set locked [dict keys [dict get $linear corners]]
    lappend lines "" "  held less input (mV) against the differential input over VREF"
    lappend lines "  [format %8s VIN/VREF][join [lmap corner $locked {format %14s $corner}] {}]"
    set first [lindex $locked 0]
    set index 0
    foreach input [dict get $linear corners $first inputs] {
        set row [format "  %8.2f" [expr {$input / [dict get $linear corners $first vref]}]]
        foreach corner $locked {
            append row [format "  %12.4f" [expr {1e3 * [lindex [dict get $linear corners $corner held] $index]}]]
        }
        lappend lines $row
        incr index
    }
    foreach {label key form} {"SDR (dB)" sdr %12.1f "cost (dB)" cost %12.4f "fit (LSB)" residual %12.4f} {
        set row [format "  %8s" $label]
        foreach corner $locked {
            append row "  [format $form [dict get $linear corners $corner $key]]"
        }
        lappend lines $row
    }
    lappend lines [format "  worst cost %.4f dB at %s, limit %g dB: %s" [dict get $linear worst] \
        [dict get $linear corner] [dict get $linear limit] [expr {[dict get $linear met] ? "met" : "MISSED"}]]
    foreach miss [dict get $result misses] {
        lappend lines "  MISS: $miss"
    }
    return [join $lines \n]
}
