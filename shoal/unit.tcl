# ---------------------------------------------------------------------------
# unit.tcl   unit capacitor, bottom-sampled units and top-plate padding
# ---------------------------------------------------------------------------

namespace eval ::shoal::unit {
    namespace export measure analyse size window params

    # Settings of the unit step. The routing estimate is replaced by the
    # extracted top-plate capacitance once the array is laid out.
    variable settings [dict create \
        grid            0.05 \
        largest         15.0 \
        units           128 \
        noise_lsb       0.1 \
        hot             398.15 \
        dnl_lsb         0.25 \
        worst_units     63 \
        margin          0.1 \
        largest_k       4 \
        route_cap       0.16e-15 \
        route_pitches   144 \
        switch_width    5.0]

    variable boltzmann 1.380649e-23
}

# ---------------------------------------------------------------------------
# Top-plate bench
# ---------------------------------------------------------------------------

# Sides of the unit grid, from the kit's least MIM square up
proc ::shoal::unit::sides {kit} {
    variable settings
    set description [::shoal::kit::load $kit]
    set grid  [dict get $settings grid]
    set least [expr {max([dict get $description cap_width], sqrt([dict get $description cap_area]))}]
    set first [expr {int(ceil($least / $grid - 1e-9))}]
    set last  [expr {int(round([dict get $settings largest] / $grid))}]
    set sides {}
    for {set step $first} {$step <= $last} {incr step} {
        lappend sides [format %.2f [expr {$step * $grid}]]
    }
    return $sides
}

# Deck of one corner: header, comparator, bench and the typed-out grid.
# The sampling switch is the provisional width of the settings at the
# kit's least length, or a dict of width and length in um.
proc ::shoal::unit::deck {kit corner netlist {switch ""}} {
    variable settings
    set description [::shoal::kit::load $kit]
    set unit [dict get $description length_unit]
    set cap  [dict get $description cap]
    set bench [::shoal::spice::read_text [file join $::shoal::home benches sizer top_plate.sp]]

    set grid   {}
    set prints {}
    set index  0
    foreach side [sides $kit] {
        incr index
        lappend grid   [format "VSU%-4d TOP   U%-4d 0" $index $index]
        lappend grid   [format "XU%-5d U%-4d 0     %s w=%s%s l=%s%s" $index $index $cap $side $unit $side $unit]
        lappend prints [format "let c_unit_%d = imag(i(VSU%d)) / w" $index $index]
        lappend prints [format "print c_unit_%d" $index]
    }
    if {$switch eq ""} {
        set switch [dict create width [dict get $settings switch_width] \
            length [dict get [::shoal::switches::minimum $kit] length]]
    }
    foreach key {width length} {
        if {![dict exists $switch $key] || ![string is double -strict [dict get $switch $key]]
                || [dict get $switch $key] <= 0} {
            error "top-plate bench: the sampling switch has no positive $key"
        }
    }
    set switch [format "%s w=%s%s l=%s%s" [dict get $description nmos] \
        [dict get $switch width] $unit [dict get $switch length] $unit]

    set bench [string map [list \
        "* @grid"  [join $grid \n] \
        "* @prints" [join $prints \n] \
        "@switch"  $switch] $bench]
    set title "* top-plate bench, $kit [dict get $corner name]"
    return "$title\n[::shoal::spice::header $kit $corner]\n.include $netlist\n$bench"
}

# Runs the bench at every locked corner
proc ::shoal::unit::measure {kit folder netlist {workers 4} {switch ""}} {
    if {![file exists $netlist]} {
        error "comparator netlist '$netlist' is missing: run make netlist KIT=$kit"
    }
    set jobs {}
    foreach corner [::shoal::spice::corners $kit] {
        lappend jobs [dict get $corner name] [deck $kit $corner [file normalize $netlist] $switch]
    }
    return [analyse $kit [::shoal::spice::batch $kit $folder $jobs $workers]]
}

# Capacitances per corner from the bench logs, a dict of corner name and
# log text. Each corner gives the comparator input, the switch drain and
# the unit capacitance at every grid side.
proc ::shoal::unit::analyse {kit logs} {
    set sides [sides $kit]
    set names {c_comparator c_switch}
    for {set index 1} {$index <= [llength $sides]} {incr index} {
        lappend names c_unit_$index
    }
    set result [dict create]
    foreach corner [::shoal::spice::corners $kit] {
        set name [dict get $corner name]
        if {![dict exists $logs $name]} {
            error "top-plate bench: no log at corner '$name'"
        }
        set values [::shoal::spice::figures [dict get $logs $name] $names "top-plate bench at $name"]
        set table {}
        set index 0
        foreach side $sides {
            incr index
            lappend table $side [dict get $values c_unit_$index]
        }
        foreach key {c_comparator c_switch} {
            if {[dict get $values $key] <= 0} {
                error "top-plate bench at $name: $key is not positive: [dict get $values $key]"
            }
        }
        Increasing $name $table
        dict set result $name [dict create \
            c_comparator [dict get $values c_comparator] \
            c_switch     [dict get $values c_switch] \
            units        $table]
    }
    return $result
}

# Unit capacitance must grow with the side
proc ::shoal::unit::Increasing {corner table} {
    set previous 0
    foreach {side value} $table {
        if {$value <= $previous} {
            error "top-plate bench at $corner: unit capacitance does not grow at side $side um ($value F)"
        }
        set previous $value
    }
}

# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

# Linear interpolation in a corner's table of side and unit capacitance,
# from column FROM (0 side, 1 capacitance) to the other. Below the table
# the capacitance is taken to scale with the area.
proc ::shoal::unit::Interpolate {table value from} {
    set to [expr {1 - $from}]
    set lower [lrange $table 0 1]
    if {$value <= [lindex $lower $from]} {
        lassign $lower side capacitance
        return [expr {$from == 0 ? $capacitance * ($value / $side) ** 2
                                 : $side * sqrt($value / $capacitance)}]
    }
    foreach {side capacitance} [lrange $table 2 end] {
        set upper [list $side $capacitance]
        if {$value <= [lindex $upper $from]} {
            set fraction [expr {($value - [lindex $lower $from])
                / ([lindex $upper $from] - [lindex $lower $from])}]
            return [expr {[lindex $lower $to] + $fraction * ([lindex $upper $to] - [lindex $lower $to])}]
        }
        set lower $upper
    }
    error [expr {$from == 0 ? "side $value um lies beyond the bench's grid"
        : "a unit of [format %.3g $value] F lies beyond the bench's grid"}]
}

proc ::shoal::unit::Capacitance {table side} {
    return [Interpolate $table $side 0]
}

# Least side whose unit reaches a capacitance
proc ::shoal::unit::Side {table capacitance} {
    return [Interpolate $table $capacitance 1]
}

# Side rounded up to the grid
proc ::shoal::unit::OnGrid {side} {
    variable settings
    set grid [dict get $settings grid]
    return [format %.2f [expr {$grid * ceil($side / $grid - 1e-6)}]]
}

# Top-plate capacitance without padding at one side and corner: comparator
# input, sampling switch drain, and a shielded strap of one unit pitch a
# unit plus the run to the comparator.
proc ::shoal::unit::Parasitic {kit use values side} {
    set space [dict get [::shoal::kit::load $kit] cap_space]
    set route [expr {[dict get $use route_cap] * [dict get $use route_pitches] * ($side + $space)}]
    return [expr {[dict get $values c_comparator] + [dict get $values c_switch] + $route}]
}

# Room of Cp/Cu inside the window of k bottom-sampled units, negative
# outside it. Codes 0 and 255 are reachable only while Cp is at least
# (k - 1) Cu, and a full-scale input is unclipped only while Cp is at most
# k Cu, each with a margin of 0.1 Cu (architecture, section 2).
proc ::shoal::unit::window {k ratio {margin 0.1}} {
    if {![string is integer -strict $k] || $k < 1} {
        error "k must be a whole number from 1, not '$k'"
    }
    if {![string is double -strict $ratio] || [string match -nocase *n* $ratio]} {
        error "Cp/Cu is not a number: '$ratio'"
    }
    return [expr {min($ratio - ($k - 1 + $margin), ($k - $margin) - $ratio)}]
}

# Cp/Cu without padding at every corner
proc ::shoal::unit::Ratios {kit use measured corners side} {
    set ratios [dict create]
    foreach corner $corners {
        set values [dict get $measured $corner]
        set cu [Capacitance [dict get $values units] $side]
        dict set ratios $corner [expr {[Parasitic $kit $use $values $side] / $cu}]
    }
    return $ratios
}

# Bottom-sampled units k and padding at one side, or an empty dict where
# no k up to the largest keeps Cp within its window at every corner. The
# padding is a kit capacitor on each top plate, so it tracks the unit
# over the corners. It is chosen to centre the corners in the window.
proc ::shoal::unit::Plan {kit use measured corners side} {
    set margin [dict get $use margin]
    set ratios [Ratios $kit $use $measured $corners $side]
    set greatest [dict get [::shoal::pick::worst cp_ratio $ratios greatest $corners] value]
    set least    [dict get [::shoal::pick::worst cp_ratio $ratios least $corners] value]
    set k [expr {max(1, int(ceil($greatest + $margin - 1e-9)))}]
    if {$k > [dict get $use largest_k]} {
        return {}
    }

    # padding candidates
    set reference [lindex $corners 0]
    set table     [dict get $measured $reference units]
    set cu        [Capacitance $table $side]
    set wanted    [expr {($k - 0.5 - ($greatest + $least) / 2.0) * $cu}]
    set candidates [list 0]
    if {$wanted > 0 && $wanted <= [lindex $table end]} {
        set first [lindex $table 0]
        set exact [expr {max($first, [Side $table $wanted])}]
        lappend candidates [OnGrid $exact]
        set below [format %.2f [expr {[OnGrid $exact] - [dict get $use grid]}]]
        if {$below >= $first} {
            lappend candidates $below
        }
    }

    set best {}
    foreach pad $candidates {
        set rows    [dict create]
        set margins [dict create]
        foreach corner $corners {
            set values [dict get $measured $corner]
            set cu     [Capacitance [dict get $values units] $side]
            set cpad   [expr {$pad > 0 ? [Capacitance [dict get $values units] $pad] : 0.0}]
            set cp0    [Parasitic $kit $use $values $side]
            set ratio  [expr {($cp0 + $cpad) / $cu}]
            set room   [window $k $ratio $margin]
            dict set rows $corner [dict create cu $cu cp0 $cp0 cpad $cpad \
                cp [expr {$cp0 + $cpad}] ratio $ratio margin $room]
            dict set margins $corner $room
        }
        set worst [::shoal::pick::worst window_margin $margins least $corners]
        if {[dict get $worst value] < 0} {
            continue
        }
        if {$best eq "" || [dict get $worst value] > [dict get $best least_margin]} {
            set best [dict create k $k pad $pad corners $rows \
                least_margin [dict get $worst value] least_corner [dict get $worst corner]]
        }
    }
    return $best
}

# What keeps a side from the window: Cp/Cu above the top of the window of
# the largest k at some corner, or a spread over the corners wider than
# the window
proc ::shoal::unit::WindowLimit {kit use measured corners side} {
    if {$side <= 0} {
        return none
    }
    set ratios [Ratios $kit $use $measured $corners $side]
    set greatest [::shoal::pick::worst cp_ratio $ratios greatest $corners]
    if {[dict get $greatest value] > [dict get $use largest_k] - [dict get $use margin]} {
        return "top at [dict get $greatest corner]"
    }
    return spread
}

# ---------------------------------------------------------------------------
# Unit step
# ---------------------------------------------------------------------------

# Sizes the unit from the bench figures and the mismatch step. OVERRIDES
# replaces settings, for the tests' cases.
proc ::shoal::unit::size {kit measured mismatch {overrides {}}} {
    variable settings
    variable boltzmann
    set use [dict merge $settings $overrides]
    set corners {}
    set supply  [dict create]
    foreach corner [::shoal::spice::corners $kit] {
        set name [dict get $corner name]
        lappend corners $name
        dict set supply $name [dict get $corner vdd]
        if {![dict exists $measured $name]} {
            error "unit step: no top-plate figures at corner '$name'"
        }
    }
    set units [dict get $use units]
    set bounds [dict create]

    # kT/C at the hottest temperature, at every corner's supply
    set sides [dict create]
    set needed [dict create]
    foreach name $corners {
        set lsb   [expr {2.0 * [dict get $supply $name] / 256}]
        set noise [expr {[dict get $use noise_lsb] * $lsb}]
        set cu    [expr {2.0 * $boltzmann * [dict get $use hot] / ($noise ** 2) / $units}]
        dict set needed $name $cu
        dict set sides  $name [Side [dict get $measured $name units] $cu]
    }
    set worst [::shoal::pick::worst ktc_side $sides greatest $corners]
    dict set bounds ktc [dict create side [OnGrid [dict get $worst value]] \
        corner [dict get $worst corner] capacitance [dict get $needed [dict get $worst corner]]]

    # mismatch, 3 sigma of the worst transition within the DNL share
    if {![dict exists $mismatch unit_coefficient]
            || ![string is double -strict [dict get $mismatch unit_coefficient]]
            || [dict get $mismatch unit_coefficient] <= 0} {
        error "unit step: the mismatch step gave no positive unit_coefficient"
    }
    set coefficient [expr {[dict get $mismatch unit_coefficient] / 100.0}]
    set sigma [expr {[dict get $use dnl_lsb] / (3.0 * sqrt([dict get $use worst_units] / 2.0))}]
    dict set bounds mismatch [dict create side [OnGrid [expr {$coefficient / $sigma}]] \
        corner tt sigma $sigma]

    # kit minimum
    set grid_sides [sides $kit]
    dict set bounds minimum [dict create side [lindex $grid_sides 0] corner none]

    # top-plate window, searched from the grid's first step so that it may
    # fall below the kit minimum
    set window ""
    set grid [dict get $use grid]
    set last [expr {int(round([dict get $use largest] / $grid))}]
    for {set step 1} {$step <= $last} {incr step} {
        set side [format %.2f [expr {$step * $grid}]]
        set plan [Plan $kit $use $measured $corners $side]
        if {[dict size $plan]} {
            set window $side
            break
        }
    }
    if {$window eq ""} {
        error "unit step: no unit up to [dict get $use largest] um keeps Cp within its window with k up to [dict get $use largest_k]"
    }
    dict set bounds window [dict create side $window corner [dict get $plan least_corner] \
        limit [WindowLimit $kit $use $measured $corners [expr {$window - $grid}]]]

    # the largest bound wins
    set unit 0
    set winners {}
    foreach bound {ktc mismatch minimum window} {
        set side [dict get $bounds $bound side]
        if {$side > $unit} {
            set unit $side
            set winners [list $bound]
        } elseif {$side == $unit} {
            lappend winners $bound
        }
    }
    set plan [Plan $kit $use $measured $corners $unit]

    # end codes and clipping, through the energy model's input range
    foreach name $corners {
        set ratio [dict get $plan corners $name ratio]
        set range [::shoal::energy::input_range \
            [::shoal::energy::ideal asymmetric 8 -cp $ratio -sampled [dict get $plan k]]]
        foreach key {ends_reachable unclipped} {
            if {![dict get $range $key]} {
                error "unit step: at $name, Cp/Cu [format %.3f $ratio] with k [dict get $plan k] fails $key"
            }
        }
        dict set plan corners $name range_ratio [dict get $range greatest_ratio]
    }

    return [dict create bounds $bounds winners $winners side $unit \
        k [dict get $plan k] pad [dict get $plan pad] corners [dict get $plan corners] \
        least_margin [dict get $plan least_margin] least_corner [dict get $plan least_corner] \
        settings $use]
}

# Parameter lines of the unit step, each with the step and corner
proc ::shoal::unit::params {result} {
    set winners [join [dict get $result winners] " and "]
    set corner  [dict get $result least_corner]
    set side    [dict get $result side]
    set pad     [dict get $result pad]
    return [list \
        [list unit_w $side "unit capacitor, $winners bound"] \
        [list unit_l $side "unit capacitor, square"] \
        [list cdac_k [dict get $result k] "top-plate window, least margin at $corner"] \
        [list pad_w  $pad  "top-plate padding, least margin at $corner"] \
        [list pad_l  $pad  "top-plate padding, square"]]
}
