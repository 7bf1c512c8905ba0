# ---------------------------------------------------------------------------
# energy.tcl   energy and cycle model of the switching schemes
# ---------------------------------------------------------------------------
#
# A differential array samples the input on its top plates, which then
# float. Each side's top plate sees every group's capacitance to the top
# plate and a parasitic Cp to ground, and every bottom plate has its own
# capacitance to ground. A conversion is a list of steps, each switching some
# bottom plates among VSS, VCM and VREF, and its energy is VREF times the
# charge that VREF delivers. Voltages are kept as fractions of VREF, so the
# energy comes out in C VREF^2, in Cu VREF^2 on an ideal array and in joules
# when the capacitances are in farads and -vref is given.
#
# Arrays
#
#   split    A, B and C of 2^(n-3) units, then C(n-4) to C0 and T, 2^(n-1)
#            units a side (architecture section 2), for vcm and asymmetric
#   binary   M(n-1) to M0 and T, 2^n units a side, for conventional
#   unit     U1 to U(2^(n-1)-1) and T, 2^(n-1) units a side, for linear
#
# The last group, T, never moves.

namespace eval ::shoal::energy {
    namespace export ideal measured capacitances convert enumerate codes sweep mean ratio \
        input_range schemes

    variable kinds  {conventional binary vcm split asymmetric split linear unit}
    variable levels {vss vcm vref}
}

# ---------------------------------------------------------------------------
# Arrays
# ---------------------------------------------------------------------------

proc ::shoal::energy::schemes {} {
    variable kinds
    return [dict keys $kinds]
}

# Ideal array of a scheme, options -bottom SHARE -cp UNITS -sampled K -unit C
proc ::shoal::energy::ideal {scheme bits args} {
    set kind [Kind $scheme]
    Bits $bits
    set options [Options $args {-bottom 0 -cp 0 -sampled 0 -unit 1} ideal]
    foreach key {-bottom -cp -unit} {
        Number [dict get $options $key] "$key"
    }
    if {[dict get $options -unit] <= 0} {
        error "the unit capacitance must be positive, not [dict get $options -unit]"
    }

    switch $kind {
        split {
            set quarter [expr {1 << ($bits - 3)}]
            set pairs [concat [list A $quarter B $quarter C $quarter] [Binary C [expr {$bits - 4}]]]
        }
        binary {
            set pairs [Binary M [expr {$bits - 1}]]
        }
        unit {
            set pairs {}
            for {set index 1} {$index < (1 << ($bits - 1))} {incr index} {
                lappend pairs U$index 1
            }
        }
    }
    lappend pairs T 1
    set groups [dict keys $pairs]
    set units  [dict values $pairs]

    set unit [dict get $options -unit]
    set share [dict get $options -bottom]
    set top {}
    set bottom {}
    foreach count $units {
        lappend top    [expr {double($count) * $unit}]
        lappend bottom [expr {double($count) * $unit * $share}]
    }
    set cp [expr {double([dict get $options -cp]) * $unit}]

    set array [dict create bits $bits kind $kind groups $groups units $units \
        top [dict create p $top n $top] bottom [dict create p $bottom n $bottom] \
        cp [dict create p $cp n $cp] sampled 0]
    return [Sampled $array [dict get $options -sampled]]
}

# Binary groups from bit top down to bit 0, as name and unit count
proc ::shoal::energy::Binary {prefix top} {
    set pairs {}
    for {set bit $top} {$bit >= 0} {incr bit -1} {
        lappend pairs $prefix$bit [expr {1 << $bit}]
    }
    return $pairs
}

# An ideal array with measured capacitances. Top and bottom are dicts of side
# (p, n) and of group and value, and cp a dict of side and value.
proc ::shoal::energy::measured {array top bottom cp} {
    set groups [dict get $array groups]
    foreach {name values} [list top $top bottom $bottom] {
        set lists {}
        foreach side {p n} {
            if {[catch {dict get $values $side} given]} {
                error "measured $name capacitances have no side '$side'"
            }
            if {[catch {dict size $given}]} {
                error "measured $name capacitances of side $side are not name and value pairs"
            }
            set column {}
            foreach group $groups {
                if {![dict exists $given $group]} {
                    error "measured $name capacitances of side $side have no group '$group'"
                }
                set value [dict get $given $group]
                Capacitance $value "$name capacitance of $group on side $side"
                lappend column [expr {double($value)}]
            }
            foreach group [dict keys $given] {
                if {$group ni $groups} {
                    error "measured $name capacitances of side $side name an unknown group '$group'"
                }
            }
            dict set lists $side $column
        }
        dict set array $name $lists
    }
    foreach side {p n} {
        if {[catch {dict get $cp $side} value]} {
            error "measured Cp has no side '$side'"
        }
        Capacitance $value "Cp of side $side"
        dict set array cp $side [expr {double($value)}]
    }
    return $array
}

# Capacitances of an array in the form that measured takes
proc ::shoal::energy::capacitances {array} {
    set result [dict create cp [dict get $array cp]]
    foreach name {top bottom} {
        foreach side {p n} {
            set values [dict create]
            foreach group [dict get $array groups] value [dict get $array $name $side] {
                dict set values $group $value
            }
            dict set result $name $side $values
        }
    }
    return $result
}

# Bottom-plate sampling of the k least significant units, taken from T
# upwards (T, C0, C1 on the split array)
proc ::shoal::energy::Sampled {array sampled} {
    if {![string is integer -strict $sampled] || $sampled < 0 || $sampled > 4} {
        error "the count of bottom-sampled units must be an integer from 0 to 4, not '$sampled'"
    }
    dict set array sampled $sampled
    return $array
}

# Capacitance of the bottom-sampled units on one side
proc ::shoal::energy::SampledCapacitance {array side} {
    set left [dict get $array sampled]
    set total 0.0
    set top [dict get $array top $side]
    for {set index [expr {[llength $top] - 1}]} {$left > 0 && $index >= 0} {incr index -1} {
        set count [lindex [dict get $array units] $index]
        set taken [expr {min($left, $count)}]
        set total [expr {$total + [lindex $top $index] * $taken / double($count)}]
        incr left -$taken
    }
    return $total
}

# ---------------------------------------------------------------------------
# Input range
# ---------------------------------------------------------------------------

# Held full scale of each side of a split array, in DAC units. A full-scale
# input is held as 2^(n-1) - k + Cp/Cu, code 2^n - 1 needs 2^(n-1) - 1, and
# the DAC reaches 2^(n-1) (architecture section 2).
proc ::shoal::energy::input_range {array} {
    if {[dict get $array kind] ne "split"} {
        error "the input range is defined on the split array, not on the [dict get $array kind] array"
    }
    set full [expr {1 << ([dict get $array bits] - 1)}]
    set result [dict create]
    set least {}
    set greatest {}
    foreach side {p n} {
        set total [Sum [dict get $array top $side]]
        set cp [dict get $array cp $side]
        set held [expr {$full * ($total - [SampledCapacitance $array $side] + $cp) / $total}]
        dict set result $side [dict create held $held range_ratio [expr {$held / $full}] \
            cp_ratio [expr {$cp * $full / $total}]]
        if {$least eq "" || $held < $least} {
            set least $held
        }
        if {$greatest eq "" || $held > $greatest} {
            set greatest $held
        }
    }
    dict set result least_ratio    [expr {$least / $full}]
    dict set result greatest_ratio [expr {$greatest / $full}]
    dict set result end_input      [expr {($full - 1) / $least}]
    dict set result clip_input     [expr {$full / $greatest}]
    dict set result ends_reachable [expr {$least >= $full - 1}]
    dict set result unclipped      [expr {$greatest <= $full}]
    return $result
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# Centre of every code whose centre lies within +-swing VREF, as a
# differential input in VREF
proc ::shoal::energy::codes {bits {swing 1}} {
    Bits $bits
    Number $swing swing
    if {$swing <= 0 || $swing > 1} {
        error "the swing is a fraction of full scale above 0 and at most 1, not $swing"
    }
    set half [expr {1 << ($bits - 1)}]
    set inputs {}
    for {set code 0} {$code < 2 * $half} {incr code} {
        set input [expr {($code + 0.5) / $half - 1}]
        if {abs($input) <= $swing} {
            lappend inputs $input
        }
    }
    if {[llength $inputs] == 0} {
        error "no code centre lies within a swing of $swing at $bits bits"
    }
    return $inputs
}

# Midpoints of equal slices of the full differential range
proc ::shoal::energy::sweep {points} {
    if {![string is integer -strict $points] || $points < 1} {
        error "the sweep needs a whole count of points above 0, not '$points'"
    }
    set inputs {}
    for {set index 0} {$index < $points} {incr index} {
        lappend inputs [expr {-1 + ($index + 0.5) * 2.0 / $points}]
    }
    return $inputs
}

# ---------------------------------------------------------------------------
# Conversion
# ---------------------------------------------------------------------------

# One conversion of a differential input in VREF, -1 to 1. Returns a dict of
# input, code (offset binary), compares, moves and energy. Each move is a
# list of {group side level} switchings made together before a compare.
# Options -order STEPS (the leading steps, each a list of groups moved
# together) and -vref VOLTS.
proc ::shoal::energy::convert {array scheme input args} {
    set plan [Plan $array $scheme $args]
    return [Run $plan $input]
}

# Every code centre, or every input of -inputs LIST, through one scheme
proc ::shoal::energy::enumerate {array scheme args} {
    set options [Options $args {-inputs {} -order {} -vref 1} enumerate]
    set inputs [dict get $options -inputs]
    if {$inputs eq ""} {
        set inputs [codes [dict get $array bits]]
    }
    set plan [Plan $array $scheme [dict remove $options -inputs]]
    set results {}
    foreach input $inputs {
        lappend results [Run $plan $input]
    }
    return $results
}

# Mean of one key over results
proc ::shoal::energy::mean {results key} {
    if {[llength $results] == 0} {
        error "no results to average"
    }
    set total 0.0
    foreach result $results {
        set total [expr {$total + [dict get $result $key]}]
    }
    return [expr {$total / [llength $results]}]
}

# Energy of the asymmetric search over the Vcm-based scheme on the same array
# and inputs. -order sets the asymmetric steps.
proc ::shoal::energy::ratio {array inputs args} {
    set options [Options $args {-order {}} ratio]
    set asymmetric [enumerate $array asymmetric -inputs $inputs -order [dict get $options -order]]
    set reference  [enumerate $array vcm -inputs $inputs]
    set reference_energy [mean $reference energy]
    if {$reference_energy <= 0} {
        error "the Vcm-based reference draws no energy"
    }
    return [expr {[mean $asymmetric energy] / $reference_energy}]
}

# ---------------------------------------------------------------------------
# Plan of a scheme on an array
# ---------------------------------------------------------------------------

# Checked array, steps as group indexes, and constants of the run. Leading
# steps of the asymmetric scheme move towards the sign while the decisions
# agree with it, and the rest go Vcm-based. The linear scheme is all leading
# steps and the Vcm-based scheme has none, so one loop runs all three.
proc ::shoal::energy::Plan {array scheme arguments} {
    set kind [Kind $scheme]
    set options [Options $arguments {-order {} -vref 1} convert]
    set vref [dict get $options -vref]
    Number $vref -vref
    if {$vref <= 0} {
        error "-vref must be positive, not $vref"
    }
    Array $array
    if {[dict get $array kind] ne $kind} {
        error "the $scheme scheme runs on the $kind array, not on the [dict get $array kind] array"
    }

    set groups [dict get $array groups]
    set movable [lrange $groups 0 end-1]
    set order [dict get $options -order]
    if {$order eq ""} {
        set order [dict get {conventional {} vcm {{B C} A} asymmetric {A B C} linear {}} $scheme]
    }

    set named {}
    set steps {}
    foreach step $order {
        if {[llength $step] == 0} {
            error "a step of the order moves no group"
        }
        set indexes {}
        foreach group $step {
            if {$group eq [lindex $groups end]} {
                error "the order moves T, which stays at its rest level"
            }
            set index [lsearch -exact $movable $group]
            if {$index < 0} {
                error "the order names '$group', which is not a group of the array"
            }
            if {$group in $named} {
                error "the order moves '$group' twice"
            }
            lappend named $group
            lappend indexes $index
        }
        lappend steps $indexes
    }
    set leading [llength $steps]
    foreach group $movable {
        if {$group ni $named} {
            lappend steps [list [lsearch -exact $movable $group]]
        }
    }
    switch $scheme {
        linear     { set leading [llength $steps] }
        asymmetric { }
        default    { set leading 0 }
    }

    set units [dict get $array units]
    set half [expr {1 << ([dict get $array bits] - 1)}]
    set plan [dict create scheme $scheme steps $steps leading $leading groups $groups \
        units $units half $half total_units [Sum $units] vref $vref]
    foreach side {p n} {
        set top [dict get $array top $side]
        set total [Sum $top]
        set cp [dict get $array cp $side]
        dict set plan top $side $top
        dict set plan bottom $side [dict get $array bottom $side]
        dict set plan denominator $side [expr {$total + $cp}]
        dict set plan gain $side [expr {($total - [SampledCapacitance $array $side] + $cp) / ($total + $cp)}]
    }
    return $plan
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

proc ::shoal::energy::Run {plan input} {
    Finite $input input
    if {$input < -1 || $input > 1} {
        error "the input must lie within -1 to 1 VREF, not $input"
    }
    set steps   [dict get $plan steps]
    set leading [dict get $plan leading]
    set half    [dict get $plan half]
    set vref    [dict get $plan vref]

    # Levels are 0 (VSS), 1 (VCM) and 2 (VREF)
    set rest [expr {[dict get $plan scheme] eq "conventional" ? 0 : 1}]
    set state(groups) [dict get $plan groups]
    set state(units)  [dict get $plan units]
    foreach side {p n} sign {1 -1} {
        set state(level,$side)     [lrepeat [llength $state(groups)] $rest]
        set state(top,$side)       [dict get $plan top $side]
        set state(bottom,$side)    [dict get $plan bottom $side]
        set state(total,$side)     [dict get $plan denominator $side]
        set state(reference,$side) 0.0
        set state(voltage,$side)   [expr {$sign * 0.5 * $input * [dict get $plan gain $side]}]
    }
    set state(charge)   0.0
    set state(nominal)  0
    set state(scale)    [expr {double($half) / [dict get $plan total_units]}]
    set state(low)      [expr {-$half}]
    set state(compares) 0
    set state(moves)    {}

    if {[dict get $plan scheme] eq "conventional"} {
        Switch state [Both [lindex $steps 0] 2]
        set above [Decide state]
        foreach previous [lrange $steps 0 end-1] next [lrange $steps 1 end] {
            set cleared [expr {$above ? "p" : "n"}]
            set step {}
            foreach index $previous {
                lappend step $cleared $index 0
            }
            Switch state [concat $step [Both $next 2]]
            set above [Decide state]
        }
    } else {
        set sign [expr {[Decide state] ? 1 : -1}]
        set direction $sign
        set index 0
        while {$index < $leading && $direction == $sign} {
            Switch state [Towards [lindex $steps $index] $sign]
            set direction [expr {[Decide state] ? 1 : -1}]
            incr index
        }
        foreach indexes [lrange $steps $leading end] {
            Switch state [Towards $indexes $direction]
            set direction [expr {[Decide state] ? 1 : -1}]
        }
    }

    return [dict create input $input code [expr {round($state(low)) + $half}] \
        compares $state(compares) moves $state(moves) \
        energy [expr {$state(charge) * $vref * $vref}]]
}

# One step from a flat list of side, group index and new level. VREF
# delivers the charge of every plate it holds after the step, including the
# charge that the top plate's shift pulls onto plates already there.
proc ::shoal::energy::Switch {name step} {
    upvar 1 $name state
    variable levels
    set record {}
    foreach side {p n} {
        set shift 0.0
        set drawn 0.0
        foreach {where index new} $step {
            if {$where ne $side} {
                continue
            }
            set old [lindex $state(level,$side) $index]
            set top [lindex $state(top,$side) $index]
            set swing [expr {($new - $old) * 0.5}]
            set shift [expr {$shift + $top * $swing}]
            if {$new == 2} {
                set bottom [lindex $state(bottom,$side) $index]
                set drawn [expr {$drawn + ($top + $bottom) * $swing}]
                set state(reference,$side) [expr {$state(reference,$side) + $top}]
            } elseif {$old == 2} {
                set state(reference,$side) [expr {$state(reference,$side) - $top}]
            }
            lset state(level,$side) $index $new
            set weight [expr {[lindex $state(units) $index] * ($new - $old)}]
            incr state(nominal) [expr {$side eq "n" ? $weight : -$weight}]
            lappend record [list [lindex $state(groups) $index] $side [lindex $levels $new]]
        }
        set shift [expr {$shift / $state(total,$side)}]
        set state(voltage,$side) [expr {$state(voltage,$side) + $shift}]
        set state(charge) [expr {$state(charge) + $drawn - $shift * $state(reference,$side)}]
    }
    lappend state(moves) $record
}

# Compare. The code is the highest nominal threshold, in LSB, that the input
# was found above, as the logic maps it.
proc ::shoal::energy::Decide {name} {
    upvar 1 $name state
    incr state(compares)
    if {$state(voltage,p) - $state(voltage,n) >= 0} {
        set threshold [expr {$state(nominal) * $state(scale) * 0.5}]
        set state(low) [expr {max($state(low), $threshold)}]
        return 1
    }
    return 0
}

# Groups moved towards a direction. Towards +1 raises the threshold, so the
# p side falls to VSS and the n side rises to VREF.
proc ::shoal::energy::Towards {indexes direction} {
    set step {}
    foreach index $indexes {
        lappend step p $index [expr {1 - $direction}] n $index [expr {1 + $direction}]
    }
    return $step
}

# Groups set to one level on both sides
proc ::shoal::energy::Both {indexes level} {
    set step {}
    foreach index $indexes {
        lappend step p $index $level n $index $level
    }
    return $step
}

# ---------------------------------------------------------------------------
# Checks of arguments
# ---------------------------------------------------------------------------

proc ::shoal::energy::Kind {scheme} {
    variable kinds
    if {![dict exists $kinds $scheme]} {
        error "unknown scheme '$scheme': known schemes are [join [dict keys $kinds] {, }]"
    }
    return [dict get $kinds $scheme]
}

proc ::shoal::energy::Bits {bits} {
    if {![string is integer -strict $bits] || $bits < 4 || $bits > 12} {
        error "the resolution must be a whole number of bits from 4 to 12, not '$bits'"
    }
}

# A finite number
proc ::shoal::energy::Finite {value name} {
    if {![string is double -strict $value]
            || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$name must be a number, not '$value'"
    }
}

# A finite number of zero or more
proc ::shoal::energy::Number {value name} {
    Finite $value $name
    if {$value < 0} {
        error "$name must not be negative, not $value"
    }
}

proc ::shoal::energy::Capacitance {value name} {
    Number $value "the $name"
}

# An array as ideal or measured leave it
proc ::shoal::energy::Array {array} {
    foreach key {bits kind groups units top bottom cp sampled} {
        if {[catch {dict exists $array $key} present] || !$present} {
            error "the array has no '$key'"
        }
    }
    set count [llength [dict get $array groups]]
    foreach name {top bottom} {
        foreach side {p n} {
            if {[llength [dict get $array $name $side]] != $count} {
                error "the array's $name capacitances of side $side do not match its groups"
            }
        }
    }
    foreach side {p n} {
        if {[Sum [dict get $array top $side]] <= 0} {
            error "the array has no top capacitance on side $side"
        }
    }
}

# Options given as -name value over defaults
proc ::shoal::energy::Options {arguments defaults caller} {
    if {[llength $arguments] % 2} {
        error "$caller: options come as -name value pairs"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "$caller: unknown option '$name': known are [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

proc ::shoal::energy::Sum {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return $total
}
