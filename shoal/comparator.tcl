# ---------------------------------------------------------------------------
# comparator.tcl   comparator pair and latch from noise and offset
# ---------------------------------------------------------------------------

namespace eval ::shoal::comparator {
    namespace export hand points candidate offset_deck offset_run offset_analyse \
        pair_noise choose_pair choose_latch size params

    # Sizes in um set by hand in the comparator datasheet, section 3. The
    # sizer replaces the pair width and the latch NMOS length.
    variable hand [dict create \
        sky130 {
            cmp_tail_w 4    cmp_tail_l 0.15  cmp_pair_w 8   cmp_pair_l 0.5
            cmp_latn_w 1    cmp_latn_l 0.15  cmp_latp_w 1   cmp_latp_l 0.15
            cmp_rst_w  0.5  cmp_rst_l  0.15  cmp_invn_w 0.5 cmp_invp_w 1
            cmp_norn_w 0.5  cmp_norp_w 2     cmp_logic_l 0.15
        } \
        sg13g2 {
            cmp_tail_w 4    cmp_tail_l 0.13  cmp_pair_w 8   cmp_pair_l 0.5
            cmp_latn_w 1    cmp_latn_l 0.13  cmp_latp_w 1   cmp_latp_l 0.13
            cmp_rst_w  0.5  cmp_rst_l  0.13  cmp_invn_w 0.5 cmp_invp_w 1
            cmp_norn_w 0.5  cmp_norp_w 2     cmp_logic_l 0.13
        }]

    # Input-referred noise of one decision, the specification's 0.1 LSB.
    # The pair may take half of its power, the rest is kept for the latch,
    # which the static .noise bench does not see.
    variable noise_lsb  0.1
    variable pair_share 0.5

    # Offset row of 2 LSB, every one of 40 samples. The sizer holds the
    # worst schematic sample to 1.5 LSB, for the extracted wiring and for
    # seeds beyond the 40 that signoff runs.
    variable offset_row    2.0
    variable offset_target 1.5
    variable samples       40

    # Pair width grid, four steps an octave from 2 um, at a fixed length
    variable pair_smallest 2.0
    variable pair_steps    16
    variable pair_length   0.5

    # Latch NMOS length grid, two steps an octave from the kit minimum
    variable latch_steps   6

    # Fast process at 125 C and the low supply, a crossing of the locked
    # corners where the offset is worst on SG13G2 (issue figures)
    variable crossing {name crossing base ff_cold_high temp 125 supply low}

    # Rounds of pair and latch before the step gives up
    variable rounds 3

    variable workers 4
}

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

# Hand sizes of a kit
proc ::shoal::comparator::hand {kit} {
    variable hand
    ::shoal::kit::load $kit
    if {![dict exists $hand $kit]} {
        error "kit '$kit' has no comparator sizes"
    }
    return [dict get $hand $kit]
}

# Pair widths and latch lengths of a kit, on a 0.01 um step
proc ::shoal::comparator::grid {kit what} {
    variable pair_smallest
    variable pair_steps
    variable latch_steps
    ::shoal::kit::load $kit
    switch -- $what {
        pair {
            set start $pair_smallest
            set steps $pair_steps
            set ratio [expr {pow(2.0, 0.25)}]
        }
        latch {
            set start [dict get [::shoal::switches::minimum $kit] length]
            set steps $latch_steps
            set ratio [expr {sqrt(2.0)}]
        }
        default {
            error "comparator grid: unknown grid '$what'"
        }
    }
    set values {}
    for {set index 0} {$index < $steps} {incr index} {
        lappend values [expr {round(100 * $start * $ratio ** $index) / 100.0}]
    }
    return $values
}

# Latch NMOS width at a length of the latch grid. The width grows with
# the length, so the device keeps the W/L and drive of its hand size and
# each step of the grid doubles its area. On SG13G2 a longer device of
# the hand width left the worst sample at the crossing unchanged from
# 0.26 um to 0.37 um, while twice the width at 0.26 um took it from 1.82
# to 1.43 LSB (seed 20).
proc ::shoal::comparator::latch_width {kit length} {
    set least [dict get [::shoal::switches::minimum $kit] length]
    set width [dict get [hand $kit] cmp_latn_w]
    return [expr {round(100 * $width * $length / $least) / 100.0}]
}

# Sizes of one candidate
proc ::shoal::comparator::Sizes {kit pair latch} {
    variable pair_length
    return [dict create cmp_pair_w $pair cmp_pair_l $pair_length \
        cmp_latn_w [latch_width $kit $latch] cmp_latn_l $latch]
}

# Netlist of the comparator with some sizes changed. The other lines of
# the kit's parameter file are kept, so the netlister sees a whole file.
proc ::shoal::comparator::candidate {kit folder sizes} {
    set base [file join $::shoal::home params $kit.param]
    set text [::shoal::spice::read_text $base]
    set values [::shoal::params::read $kit $base]
    dict for {name value} [dict merge [hand $kit] $sizes] {
        if {![string is double -strict $value] || $value <= 0} {
            error "comparator candidate: '$name' is not a positive size: '$value'"
        }
        set line [format ".param %-12s = %s" $name $value]
        if {[dict exists $values $name]} {
            regsub -line "^\\.param\\s+$name\\s*=.*$" $text $line text
        } else {
            append text $line \n
        }
    }
    file mkdir $folder
    set path [file join $folder candidate.param]
    ::shoal::spice::write $path $text
    return [::shoal::netlist::write $kit sar8_comparator $folder $path]
}

# ---------------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------------

# The locked corners and the crossing, as corner dicts
proc ::shoal::comparator::points {kit} {
    variable crossing
    set corners [::shoal::spice::corners $kit]
    set low ""
    foreach corner $corners {
        set vdd [dict get $corner vdd]
        if {$low eq "" || $vdd < $low} {
            set low $vdd
        }
    }
    set base [::shoal::spice::corner $kit [dict get $crossing base]]
    dict set base name [dict get $crossing name]
    dict set base temp [dict get $crossing temp]
    dict set base vdd  $low
    return [concat $corners [list $base]]
}

# Offset bench of signoff, the sample's seed and the candidate netlist
proc ::shoal::comparator::offset_deck {kit corner netlist seed} {
    set bench [::shoal::spice::read_text [file join $::shoal::home benches offset.sp]]
    set body  [join [lrange [split $bench \n] 1 end] \n]
    return "* comparator offset, $kit [dict get $corner name], seed $seed
[::shoal::spice::header $kit $corner 1 $seed]
.include $netlist
$body"
}

# Samples of one point, seeds 1 to 40 as signoff numbers its samples
proc ::shoal::comparator::offset_run {kit folder netlist corner} {
    variable samples
    variable workers
    set jobs {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend jobs seed_$seed [offset_deck $kit $corner $netlist $seed]
    }
    return [offset_analyse [dict get $corner name] \
        [::shoal::spice::batch $kit [file join $folder [dict get $corner name]] $jobs $workers]]
}

# Worst sample, mean and sigma of one point from its logs
proc ::shoal::comparator::offset_analyse {point logs} {
    variable samples
    set trips {}
    set worst ""
    set worst_seed ""
    for {set seed 1} {$seed <= $samples} {incr seed} {
        if {![dict exists $logs seed_$seed]} {
            error "offset at $point: no log of seed $seed"
        }
        set figures [::shoal::spice::figures [dict get $logs seed_$seed] \
            {trip_mv offset_lsb} "offset at $point, seed $seed"]
        set offset [dict get $figures offset_lsb]
        lappend trips [dict get $figures trip_mv]
        if {$worst eq "" || $offset > $worst} {
            set worst $offset
            set worst_seed $seed
        }
    }
    if {[dict size $logs] != $samples} {
        error "offset at $point: [dict size $logs] logs for $samples samples"
    }
    set mean [expr {[::tcl::mathop::+ {*}$trips] / double($samples)}]
    set sum 0.0
    foreach trip $trips {
        set sum [expr {$sum + ($trip - $mean) ** 2}]
    }
    return [dict create worst $worst seed $worst_seed mean_mv $mean \
        sigma_mv [expr {sqrt($sum / ($samples - 1))}]]
}

# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

# Pair noise of every corner from the noise step's figures, and the worst
proc ::shoal::comparator::pair_noise {kit measured} {
    set corners {}
    set values [dict create]
    foreach corner [::shoal::spice::corners $kit] {
        set name [dict get $corner name]
        lappend corners $name
        if {![dict exists $measured $name sigma_lsb]} {
            error "comparator: no noise figure at corner '$name'"
        }
        dict set values $name [dict get $measured $name sigma_lsb]
    }
    return [::shoal::pick::worst pair_noise $values greatest $corners]
}

# Least pair width of a list of {width worst_noise} whose noise is within
# the pair's share, or an empty string
proc ::shoal::comparator::choose_pair {tried} {
    variable noise_lsb
    variable pair_share
    set limit [expr {$noise_lsb * sqrt($pair_share)}]
    set chosen ""
    foreach entry $tried {
        lassign $entry width noise
        if {![string is double -strict $width] || ![string is double -strict $noise]} {
            error "comparator: pair entry '$entry' is not a width and a noise"
        }
        if {$noise <= $limit && ($chosen eq "" || $width < $chosen)} {
            set chosen $width
        }
    }
    return $chosen
}

# Least latch length of a list of {length worst_offset} within the target
proc ::shoal::comparator::choose_latch {tried} {
    variable offset_target
    set chosen ""
    foreach entry $tried {
        lassign $entry length offset
        if {![string is double -strict $length] || ![string is double -strict $offset]} {
            error "comparator: latch entry '$entry' is not a length and an offset"
        }
        if {$offset <= $offset_target && ($chosen eq "" || $length < $chosen)} {
            set chosen $length
        }
    }
    return $chosen
}

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

# Pair width from the noise of one decision, then the latch NMOS length,
# its width growing with it, from the offset at every point, then the
# noise again at the final sizes. Each round widens the pair where the
# latch has moved its noise. Where no latch on the grid holds the offset,
# the least worst stays with offset_met 0, a miss to list.
proc ::shoal::comparator::size {kit folder} {
    variable offset_target
    variable rounds
    variable pair_length
    variable noise_lsb
    variable pair_share
    ::shoal::kit::load $kit
    set limit   [expr {$noise_lsb * sqrt($pair_share)}]
    set latches [grid $kit latch]
    set pairs   [grid $kit pair]
    set latch   [lindex $latches 0]
    set start   0
    set attempts {}

    for {set round 1} {$round <= $rounds} {incr round} {

        # pair, least width first
        set pair ""
        for {set index $start} {$index < [llength $pairs]} {incr index} {
            set width [lindex $pairs $index]
            set sizes [Sizes $kit $width $latch]
            set netlist [candidate $kit [file join $folder pair_$width latch_$latch] $sizes]
            set measured [::shoal::noise::measure $kit [file join $folder pair_$width latch_$latch noise] $netlist]
            set worst [pair_noise $kit $measured]
            lappend attempts [dict create round $round kind noise sizes $sizes \
                noise [dict get $worst value] corner [dict get $worst corner]]
            puts [format "sizer: %s pair %.2f um, latch %.2f um, worst noise %.4f LSB at %s" \
                $kit $width $latch [dict get $worst value] [dict get $worst corner]]
            if {[choose_pair [list [list $width [dict get $worst value]]]] ne ""} {
                set pair $width
                set start $index
                break
            }
        }
        if {$pair eq ""} {
            error "comparator: no pair up to [lindex $pairs end] um holds the noise to $limit LSB"
        }

        # latch, least length first, each point stopping at its first failure
        set chosen ""
        foreach length $latches {
            if {$length < $latch} {
                continue
            }
            set sizes [Sizes $kit $pair $length]
            set here [file join $folder pair_$pair latch_$length]
            set netlist [candidate $kit $here $sizes]
            set offsets [dict create]
            set worst 0.0
            foreach point [lreverse [points $kit]] {
                set result [offset_run $kit [file join $here offset] $netlist $point]
                dict set offsets [dict get $point name] $result
                set worst [expr {max($worst, [dict get $result worst])}]
                puts [format "sizer: %s pair %.2f um, latch %.2f um, offset %.2f LSB at %s, seed %d" \
                    $kit $pair $length [dict get $result worst] [dict get $point name] [dict get $result seed]]
                if {[choose_latch [list [list $length $worst]]] eq ""} {
                    break
                }
            }
            lappend attempts [dict create round $round kind offset sizes $sizes \
                offsets $offsets worst $worst]
            if {[choose_latch [list [list $length $worst]]] ne ""} {
                set chosen $length
                break
            }
        }
        # none holds: the least worst offset stays, every point run, as a miss
        set met 1
        if {$chosen eq ""} {
            set met 0
            set least ""
            foreach attempt $attempts {
                if {[dict get $attempt round] == $round && [dict get $attempt kind] eq "offset"
                        && ($least eq "" || [dict get $attempt worst] < [dict get $least worst])} {
                    set least $attempt
                }
            }
            set chosen [dict get $least sizes cmp_latn_l]
            set here [file join $folder pair_$pair latch_$chosen]
            set netlist [candidate $kit $here [dict get $least sizes]]
            set offsets [dict get $least offsets]
            foreach point [points $kit] {
                if {![dict exists $offsets [dict get $point name]]} {
                    dict set offsets [dict get $point name] \
                        [offset_run $kit [file join $here offset] $netlist $point]
                }
            }
            puts [format "sizer: %s MISS no latch NMOS up to %s um holds the offset to %s LSB,\
                the least worst is %.2f LSB at %s um" $kit [lindex $latches end] $offset_target \
                [dict get $least worst] $chosen]
        }

        # noise again at the final sizes
        set sizes [Sizes $kit $pair $chosen]
        set here [file join $folder pair_$pair latch_$chosen]
        set netlist [candidate $kit $here $sizes]
        set measured [::shoal::noise::measure $kit [file join $here noise] $netlist]
        set worst [pair_noise $kit $measured]
        lappend attempts [dict create round $round kind noise sizes $sizes \
            noise [dict get $worst value] corner [dict get $worst corner]]
        if {[choose_pair [list [list $pair [dict get $worst value]]]] ne ""} {
            set result [dict create sizes [dict merge [hand $kit] $sizes] netlist $netlist \
                noise $measured worst_noise $worst noise_limit $limit \
                offsets $offsets offset_met $met attempts $attempts rounds $round]
            dict set result params [params $kit $result]
            return $result
        }
        set latch $chosen
        incr start
    }
    error "comparator: pair and latch did not settle in $rounds rounds"
}

# Parameter lines of the comparator, each with the step that set it
proc ::shoal::comparator::params {kit result} {
    set worst  [dict get $result worst_noise]
    set offset ""
    set point  ""
    dict for {name row} [dict get $result offsets] {
        if {$offset eq "" || [dict get $row worst] > $offset} {
            set offset [dict get $row worst]
            set point $name
        }
    }
    set entries {}
    dict for {name value} [dict get $result sizes] {
        switch -- $name {
            cmp_pair_w {set comment "input pair, noise at [dict get $worst corner]"}
            cmp_pair_l {set comment "input pair, fixed length"}
            cmp_latn_w {set comment "latch NMOS, with its length at the W/L of its hand size"}
            cmp_latn_l {set comment "latch NMOS, offset at $point"}
            default    {set comment "set by hand (comparator datasheet, section 3)"}
        }
        lappend entries [list $name $value $comment]
    }
    return $entries
}
