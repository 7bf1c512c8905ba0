# ---------------------------------------------------------------------------
# unit.test   unit capacitor bounds, window and top-plate bench reader
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::unit_test {
    variable corners {tt ss_hot_low ss_cold_low ff_cold_high}
}

# Stored bench logs of a kit, one a corner
proc ::unit_test::logs {kit} {
    variable corners
    set logs [dict create]
    foreach corner $corners {
        dict set logs $corner [shoal::spice::read_text \
            [file join $::root tests cases top_plate_${kit}_$corner.out]]
    }
    return $logs
}

# Made-up bench figures: a unit of DENSITY F/um^2 times the side squared
# at every corner, scaled by the corner's factor
proc ::unit_test::measured {kit comparator switch {factors {tt 1 ss_hot_low 1 ss_cold_low 1 ff_cold_high 1}}} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        set table {}
        foreach side [shoal::unit::sides $kit] {
            lappend table $side [expr {2e-15 * [dict get $factors $corner] * $side * $side}]
        }
        dict set result $corner [dict create c_comparator $comparator c_switch $switch units $table]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Bench reader
# ---------------------------------------------------------------------------

test unit-1.1 {stored SKY130 logs give the comparator, switch and grid} -body {
    set measured [shoal::unit::analyse sky130 [::unit_test::logs sky130]]
    set tt [dict get $measured tt]
    list [dict get $tt c_comparator] [dict get $tt c_switch] \
        [expr {[llength [dict get $tt units]] / 2}] [lrange [dict get $tt units] 0 1]
} -result {8.588185e-15 1.932135e-15 281 {1.00 2.645000e-15}}

test unit-1.2 {stored SG13G2 logs start the grid at the MIM.a and MIM.f square} -body {
    set measured [shoal::unit::analyse sg13g2 [::unit_test::logs sg13g2]]
    lrange [dict get $measured ss_cold_low units] 0 0
} -result 1.15

test unit-1.3 {a missing corner log fails} -body {
    shoal::unit::analyse sky130 [dict remove [::unit_test::logs sky130] ss_cold_low]
} -returnCodes error -result {top-plate bench: no log at corner 'ss_cold_low'}

test unit-1.4 {a log lacking one unit of the grid fails} -body {
    set logs [::unit_test::logs sky130]
    dict set logs tt [regsub -line {^c_unit_17 = .*$} [dict get $logs tt] ""]
    shoal::unit::analyse sky130 $logs
} -returnCodes error -result {top-plate bench at tt: no 'c_unit_17' in the log}

test unit-1.5 {a garbled switch capacitance fails} -body {
    set logs [::unit_test::logs sky130]
    dict set logs ss_hot_low [regsub -line {^c_switch = .*$} [dict get $logs ss_hot_low] "c_switch = 2.0e-15e"]
    shoal::unit::analyse sky130 $logs
} -returnCodes error -result {top-plate bench at ss_hot_low: value of 'c_switch' is not a number: 2.0e-15e}

test unit-1.6 {a unit that does not grow with its side fails} -body {
    set logs [::unit_test::logs sky130]
    dict set logs tt [regsub -line {^c_unit_5 = .*$} [dict get $logs tt] "c_unit_5 = 1e-15"]
    shoal::unit::analyse sky130 $logs
} -returnCodes error -result {top-plate bench at tt: unit capacitance does not grow at side 1.20 um (1e-15 F)}

test unit-1.7 {a comparator capacitance of zero fails} -body {
    set logs [::unit_test::logs sky130]
    dict set logs tt [regsub -line {^c_comparator = .*$} [dict get $logs tt] "c_comparator = 0.000000e+00"]
    shoal::unit::analyse sky130 $logs
} -returnCodes error -result {top-plate bench at tt: c_comparator is not positive: 0.000000e+00}

test unit-1.8 {an unknown kit fails} -body {
    shoal::unit::analyse nokit {}
} -returnCodes error -match glob -result {unknown kit 'nokit': known kits are *}

# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

test unit-2.1 {Cp at (k - 1) Cu + 0.1 Cu is inside the window} -body {
    format %.6f [shoal::unit::window 2 1.1]
} -result 0.000000

test unit-2.2 {Cp just below (k - 1) Cu + 0.1 Cu is outside} -body {
    expr {[shoal::unit::window 2 1.0999] < 0}
} -result 1

test unit-2.3 {Cp at k Cu - 0.1 Cu is inside the window} -body {
    format %.6f [shoal::unit::window 2 1.9]
} -result 0.000000

test unit-2.4 {Cp just above k Cu - 0.1 Cu is outside} -body {
    expr {[shoal::unit::window 2 1.9001] < 0}
} -result 1

test unit-2.5 {second review's case: k 4 with Cp 1.5 Cu is far outside} -body {
    format %.2f [shoal::unit::window 4 1.5]
} -result -1.60

test unit-2.6 {a garbled ratio fails} -body {
    shoal::unit::window 2 1,5
} -returnCodes error -result {Cp/Cu is not a number: '1,5'}

test unit-2.7 {k of zero fails} -body {
    shoal::unit::window 0 0.5
} -returnCodes error -result {k must be a whole number from 1, not '0'}

# ---------------------------------------------------------------------------
# Bounds, each winning once
# ---------------------------------------------------------------------------

test unit-3.1 {stored SKY130 figures: the top-plate window wins} -body {
    set measured [shoal::unit::analyse sky130 [::unit_test::logs sky130]]
    set result [shoal::unit::size sky130 $measured {unit_coefficient 0.47}]
    list [dict get $result winners] [dict get $result side] [dict get $result k] \
        [expr {[dict get $result least_margin] >= 0}]
} -result {window 5.10 4 1}

test unit-3.2 {stored SG13G2 figures: the top-plate window wins} -body {
    set measured [shoal::unit::analyse sg13g2 [::unit_test::logs sg13g2]]
    set result [shoal::unit::size sg13g2 $measured {unit_coefficient 1.0}]
    list [dict get $result winners] [dict get $result side] [dict get $result k]
} -result {window 5.35 4}

test unit-3.11 {one step below the window bound, SKY130 spreads and SG13G2 leaves the top} -body {
    lmap {kit coefficient} {sky130 0.47 sg13g2 1.0} {
        set measured [shoal::unit::analyse $kit [::unit_test::logs $kit]]
        dict get [shoal::unit::size $kit $measured [list unit_coefficient $coefficient]] bounds window limit
    }
} -result {spread {top at ff_cold_high}}

test unit-3.3 {a tight noise budget makes kT/C win} -body {
    set measured [shoal::unit::analyse sky130 [::unit_test::logs sky130]]
    set result [shoal::unit::size sky130 $measured {unit_coefficient 0.47} {noise_lsb 0.002}]
    list [dict get $result winners] [dict get $result bounds ktc corner]
} -result {ktc ss_hot_low}

test unit-3.4 {a large mismatch coefficient makes the mismatch bound win} -body {
    set measured [shoal::unit::analyse sky130 [::unit_test::logs sky130]]
    set result [shoal::unit::size sky130 $measured {unit_coefficient 20}]
    list [dict get $result winners] [dict get $result side]
} -result {mismatch 13.50}

test unit-3.5 {small parasitics and no route make the kit minimum win} -body {
    set measured [::unit_test::measured sky130 0.2e-15 0.05e-15]
    set result [shoal::unit::size sky130 $measured {unit_coefficient 0.47} {route_cap 0}]
    list [dict get $result winners] [dict get $result side] \
        [expr {[dict get $result bounds window side] < 1.0}]
} -result {minimum 1.00 1}

test unit-3.6 {the kT/C bound by hand: 2 kT / (0.002 LSB)^2 over 128 units, tied slow corners give the first} -body {
    set measured [::unit_test::measured sky130 10e-15 1e-15]
    set result [shoal::unit::size sky130 $measured {unit_coefficient 0.47} {noise_lsb 0.002}]
    set lsb [expr {2 * 1.62 / 256}]
    set hand [expr {2 * 1.380649e-23 * 398.15 / (0.002 * $lsb) ** 2 / 128}]
    list [format %.4f [expr {[dict get $result bounds ktc capacitance] / $hand}]] \
        [dict get $result bounds ktc corner] \
        [dict get $result bounds ktc side] [format %.2f [expr {sqrt($hand / 2e-15)}]]
} -result {1.0000 ss_hot_low 8.20 8.19}

test unit-3.7 {the mismatch bound by hand: 3 sqrt(63/2) sigma within 0.25 LSB} -body {
    set measured [::unit_test::measured sky130 10e-15 1e-15]
    set result [shoal::unit::size sky130 $measured {unit_coefficient 1.0}]
    list [dict get $result bounds mismatch side] \
        [format %.3f [expr {0.01 * 3 * sqrt(63 / 2.0) / 0.25}]]
} -result {0.70 0.673}

test unit-3.8 {a zero mismatch coefficient fails} -body {
    set measured [::unit_test::measured sky130 10e-15 1e-15]
    shoal::unit::size sky130 $measured {unit_coefficient 0}
} -returnCodes error -result {unit step: the mismatch step gave no positive unit_coefficient}

test unit-3.9 {a missing corner of figures fails} -body {
    set measured [dict remove [::unit_test::measured sky130 10e-15 1e-15] ff_cold_high]
    shoal::unit::size sky130 $measured {unit_coefficient 0.47}
} -returnCodes error -result {unit step: no top-plate figures at corner 'ff_cold_high'}

test unit-3.10 {a corner spread that no unit closes fails} -body {
    set measured [::unit_test::measured sky130 80e-15 1e-15 \
        {tt 1 ss_hot_low 2 ss_cold_low 2 ff_cold_high 0.5}]
    shoal::unit::size sky130 $measured {unit_coefficient 0.47} {route_cap 0.16e-15}
} -returnCodes error -result {unit step: no unit up to 15.0 um keeps Cp within its window with k up to 4}

# ---------------------------------------------------------------------------
# Plan at the chosen unit
# ---------------------------------------------------------------------------

test unit-4.1 {every corner of the chosen plan lies in its window and reaches both end codes} -body {
    set measured [shoal::unit::analyse sky130 [::unit_test::logs sky130]]
    set result [shoal::unit::size sky130 $measured {unit_coefficient 0.47}]
    set k [dict get $result k]
    set bad {}
    dict for {corner row} [dict get $result corners] {
        set range [shoal::energy::input_range \
            [shoal::energy::ideal asymmetric 8 -cp [dict get $row ratio] -sampled $k]]
        if {[shoal::unit::window $k [dict get $row ratio]] < 0
                || ![dict get $range ends_reachable] || ![dict get $range unclipped]} {
            lappend bad $corner
        }
    }
    set bad
} -result {}

test unit-4.2 {without a route, parasitics of 0.2 units take k 1 and padding to the window's centre} -body {
    set measured [::unit_test::measured sky130 [expr {1.5 * 2e-15 * 25}] 0]
    set result [shoal::unit::size sky130 $measured {unit_coefficient 20} {route_cap 0}]
    list [dict get $result side] [dict get $result k] [dict get $result pad] \
        [format %.3f [dict get $result corners tt ratio]]
} -result {13.50 1 7.30 0.498}

test unit-4.3 {parameter lines name the winning bound and the corner of least margin} -body {
    set measured [shoal::unit::analyse sg13g2 [::unit_test::logs sg13g2]]
    lrange [shoal::unit::params [shoal::unit::size sg13g2 $measured {unit_coefficient 1.0}]] 0 2
} -result {{unit_w 5.35 {unit capacitor, window bound}} {unit_l 5.35 {unit capacitor, square}} {cdac_k 4 {top-plate window, least margin at ff_cold_high}}}

# ---------------------------------------------------------------------------
# Interpolation in the unit grid
# ---------------------------------------------------------------------------

test unit-5.1 {side to capacitance and back, inside and below the grid} -body {
    set table {1.0 2e-15 2.0 8e-15}
    list [format %.3g [shoal::unit::Capacitance $table 1.5]] [format %.3g [shoal::unit::Side $table 5e-15]] \
        [format %.3g [shoal::unit::Capacitance $table 0.5]] [format %.3g [shoal::unit::Side $table 0.5e-15]]
} -result {5e-15 1.5 5e-16 0.5}

test unit-5.2 {a capacitance beyond the grid fails} -body {
    shoal::unit::Side {1.0 2e-15 2.0 8e-15} 9e-15
} -returnCodes error -result {a unit of 9e-15 F lies beyond the bench's grid}

test unit-5.3 {a side beyond the grid fails} -body {
    shoal::unit::Capacitance {1.0 2e-15 2.0 8e-15} 2.5
} -returnCodes error -result {side 2.5 um lies beyond the bench's grid}

cleanupTests
