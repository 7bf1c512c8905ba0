# ---------------------------------------------------------------------------
# energy.test   energy and cycle model of the switching schemes
# ---------------------------------------------------------------------------
#
# The letter is "Energy efficient asymmetric binary search switching
# technique for SAR ADC" (Anand, Chaturvedi and Amrutur). Its equations
# (1) to (3) stand in the section "Average energy consumption" and
# equation (4) in the section "Clock cycles".

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal
namespace import ::shoal::energy::*

# Every code of every scheme, enumerated once
proc results {scheme bits} {
    global cache
    if {![info exists cache($scheme,$bits)]} {
        set cache($scheme,$bits) [enumerate [ideal $scheme $bits] $scheme]
    }
    return $cache($scheme,$bits)
}

proc relative {value reference} {
    return [expr {abs($value - $reference) / $reference}]
}

# ---------------------------------------------------------------------------
# Equations of the letter
# ---------------------------------------------------------------------------

# Equation (3), Vcm-based
proc letter_vcm {n} {
    set sum 0.0
    for {set i 1} {$i <= $n - 1} {incr i} {
        set sum [expr {$sum + 2.0 ** ($n - 2 - 2 * $i) * (2 ** $i - 1)}]
    }
    return $sum
}

# Equation (1), asymmetric, marked as an approximation in the letter
proc letter_asymmetric {n} {
    set first 0.0
    for {set i 1} {$i <= $n - 1} {incr i} {
        set first [expr {$first + 2.0 ** ($n - 2 - 2 * $i)}]
    }
    set second 1.0
    for {set i 1} {$i <= $n - 4} {incr i} {
        set second [expr {$second + 2 ** $i}]
    }
    return [expr {$first + 7.0 / 16 * $second}]
}

# Equation (2), linear, read as
#
#   E = 1 / 2^(2n-1) [ sum(i = 1 .. N-1) (N - i)
#                      + sum(j = 1 .. N-1) sum(i = 1 .. j) (N - i) ]
#
# with N = 2^(n-1). The extracted text drops the brackets around N - i. The
# reading follows from the search: the i-th unit moved to VREF draws
# (N - i) / 2^n Cu VREF^2, since the top plate rises by VREF / 2N and pulls
# charge back from the i - 1 units already there. A magnitude below N - 1
# moves j = magnitude + 1 units, the top magnitude moves N - 1, and the
# average over the 2N codes gives the factor 1 / 2^(2n-1).
proc letter_linear {n} {
    set half [expr {1 << ($n - 1)}]
    set sum 0.0
    for {set i 1} {$i <= $half - 1} {incr i} {
        set sum [expr {$sum + $half - $i}]
    }
    for {set j 1} {$j <= $half - 1} {incr j} {
        for {set i 1} {$i <= $j} {incr i} {
            set sum [expr {$sum + $half - $i}]
        }
    }
    return [expr {$sum / 2.0 ** (2 * $n - 1)}]
}

# ---------------------------------------------------------------------------
# Enumerator
# ---------------------------------------------------------------------------

test energy-1.1 {every code centre converts to its own code in every scheme} -body {
    set wrong {}
    foreach scheme [schemes] {
        for {set n 4} {$n <= 10} {incr n} {
            set code 0
            foreach result [results $scheme $n] {
                if {[dict get $result code] != $code} {
                    lappend wrong $scheme/$n/$code/[dict get $result code]
                }
                incr code
            }
            if {$code != 1 << $n} {
                lappend wrong $scheme/$n/count/$code
            }
        }
    }
    set wrong
} -result {}

test energy-1.2 {the moves of an input between 1/4 and 1/2} -body {
    set result [convert [ideal asymmetric 8] asymmetric 0.3]
    list [dict get $result code] [dict get $result compares] [lrange [dict get $result moves] 0 2]
} -result {166 8 {{{A p vss} {A n vref}} {{B p vss} {B n vref}} {{C4 p vref} {C4 n vss}}}}

test energy-1.3 {a negative input mirrors a positive one} -body {
    set positive [convert [ideal asymmetric 8] asymmetric 0.3]
    set negative [convert [ideal asymmetric 8] asymmetric -0.3]
    set mirrored [string map {vss vref vref vss} [dict get $positive moves]]
    list [dict get $negative code] [expr {[dict get $negative energy] == [dict get $positive energy]}] \
        [expr {[dict get $negative moves] eq $mirrored}]
} -result {89 1 1}

test energy-1.4 {the conventional scheme sets both MSBs before its first compare} -body {
    set result [convert [ideal conventional 4] conventional 0.3]
    list [lindex [dict get $result moves] 0] [lindex [dict get $result moves] 1]
} -result {{{M3 p vref} {M3 n vref}} {{M3 p vss} {M2 p vref} {M2 n vref}}}

# Hand calculation on a 4-bit split array (A, B, C of 2 units, C0, T),
# Cp of 1 Cu on side p and 2 Cu on side n, bottom plates at 10 %.
#
#   input 0.1 is below 1/4, so A moves towards the sign, then C0 away
#   A:  n side dV = 2 x 0.5 / 10 = 0.1,  Q = 2.2 x 0.5 - 0.1 x 2 = 0.9
#   C0: p side dV = 1 x 0.5 / 9,         Q = 1.1 x 0.5 - 0.5 / 9  = 0.49444
#       n side dV = -1 x 0.5 / 10,       Q = 0.05 x 2 (A at VREF)  = 0.1
#   total 1.49444 Cu VREF^2
test energy-1.5 {one conversion against a hand calculation} -body {
    set array [ideal asymmetric 4 -bottom 0.1]
    set values [capacitances $array]
    set array [measured $array [dict get $values top] [dict get $values bottom] {p 1 n 2}]
    set result [convert $array asymmetric 0.1]
    list [dict get $result code] [dict get $result compares] [format %.5f [dict get $result energy]]
} -result {8 3 1.49444}

test energy-1.6 {energy in joules from farads and volts} -body {
    set results [enumerate [ideal asymmetric 8 -unit 40e-15] asymmetric -vref 1.8]
    format %.4f [expr {[mean $results energy] / (40e-15 * 1.8 * 1.8)}]
} -result 35.6680

test energy-1.7 {a given input list is run in its order} -body {
    set results [enumerate [ideal vcm 8] vcm -inputs {0.9 -0.9 0.0}]
    lmap result $results {dict get $result code}
} -result {243 12 128}

# ---------------------------------------------------------------------------
# Equations of the letter, n from 4 to 10
# ---------------------------------------------------------------------------

test energy-2.1 {Vcm-based average matches equation (3)} -body {
    set wrong {}
    for {set n 4} {$n <= 10} {incr n} {
        set model [mean [results vcm $n] energy]
        if {[relative $model [letter_vcm $n]] > 1e-12} {
            lappend wrong $n/$model/[letter_vcm $n]
        }
    }
    set wrong
} -result {}

test energy-2.2 {linear average matches equation (2) as read} -body {
    set wrong {}
    for {set n 4} {$n <= 10} {incr n} {
        set model [mean [results linear $n] energy]
        if {[relative $model [letter_linear $n]] > 1e-12} {
            lappend wrong $n/$model/[letter_linear $n]
        }
    }
    set wrong
} -result {}

# Equation (1) is marked as an approximation in the letter, with no
# derivation. The enumeration lies above it by 1.6 % to 2.3 % for n from
# 4 to 10, so the test holds the model between (1) and 2.5 % above it. The band still rejects the Vcm-based figure, 17 % or more above (1),
# and a factor of 2 either way.
test energy-2.3 {asymmetric average lies within 2.5 % above equation (1)} -body {
    set wrong {}
    for {set n 4} {$n <= 10} {incr n} {
        set model [mean [results asymmetric $n] energy]
        set letter [letter_asymmetric $n]
        puts [format "    n = %2d  equation (1) %9.4f  enumerated %9.4f  %+5.2f %%" \
            $n $letter $model [expr {100 * ($model / $letter - 1)}]]
        if {$model < $letter || $model > 1.025 * $letter} {
            lappend wrong $n
        }
    }
    set wrong
} -result {}

test energy-2.4 {the band of equation (1) rejects the Vcm-based figure} -body {
    set wrong {}
    for {set n 4} {$n <= 10} {incr n} {
        if {[mean [results vcm $n] energy] <= 1.025 * [letter_asymmetric $n]} {
            lappend wrong $n
        }
    }
    set wrong
} -result {}

# Published 10-bit figures, as the architecture (section 4) and the design
# review (section 2) hold them
test energy-2.5 {conventional at 10 bits against 1363.3} -body {
    format %.1f [mean [results conventional 10] energy]
} -result 1363.3

test energy-2.6 {Vcm-based at 10 bits against 170.2} -body {
    list [format %.1f [mean [results vcm 10] energy]] [format %.2f [mean [results vcm 10] energy]]
} -result {170.2 170.17}

# ---------------------------------------------------------------------------
# Compare counts, equation (4)
# ---------------------------------------------------------------------------

# Compare counts and how many codes take each
proc compare_split {n} {
    foreach result [results asymmetric $n] {
        incr count([dict get $result compares])
    }
    return [lsort -stride 2 -integer [array get count]]
}

test energy-3.1 {half the codes take n + 1 compares, a quarter n and a quarter n - 1} -body {
    set wrong {}
    for {set n 4} {$n <= 10} {incr n} {
        set quarter [expr {1 << ($n - 2)}]
        set expected [list [expr {$n - 1}] $quarter $n $quarter [expr {$n + 1}] [expr {2 * $quarter}]]
        if {[compare_split $n] ne $expected} {
            lappend wrong $n/[compare_split $n]
        }
    }
    set wrong
} -result {}

test energy-3.2 {the mean compare count is n + 0.25 exactly} -body {
    set means {}
    for {set n 4} {$n <= 10} {incr n} {
        lappend means [expr {[mean [results asymmetric $n] compares] - $n}]
    }
    set means
} -result {0.25 0.25 0.25 0.25 0.25 0.25 0.25}

test energy-3.3 {conventional and Vcm-based take n compares} -body {
    list [mean [results conventional 8] compares] [mean [results vcm 8] compares]
} -result {8.0 8.0}

# ---------------------------------------------------------------------------
# Sweep ratio and fault orders (architecture sections 6 and 8)
# ---------------------------------------------------------------------------

test energy-4.1 {the 32-point sweep ratio on an ideal array is 0.846} -body {
    format %.3f [ratio [ideal asymmetric 8] [sweep 32]]
} -result 0.846

# Design review, finding 5
test energy_bottom_share {a 5 % bottom-plate share in both schemes gives 0.840} -body {
    format %.3f [ratio [ideal asymmetric 8 -bottom 0.05] [sweep 32]]
} -result 0.840

test energy-4.3 {the share charged in the asymmetric scheme alone fails the 0.9 row} -body {
    set asymmetric [enumerate [ideal asymmetric 8 -bottom 0.05] asymmetric -inputs [sweep 32]]
    set reference  [enumerate [ideal vcm 8] vcm -inputs [sweep 32]]
    set value [expr {[mean $asymmetric energy] / [mean $reference energy]}]
    list [format %.3f $value] [expr {$value > 0.9}]
} -result {0.907 1}

test energy-4.4 {a bottom-plate share lowers the ratio} -body {
    expr {[ratio [ideal asymmetric 8 -bottom 0.05] [sweep 32]] < [ratio [ideal asymmetric 8] [sweep 32]]}
} -result 1

# Design review, finding 7
test energy-4.5 {the fault order, B and C together then binary, gives 1.00} -body {
    format %.3f [ratio [ideal asymmetric 8] [sweep 32] -order {{B C}}]
} -result 1.000

test energy-4.6 {the order that moves A and B together gives 0.825} -body {
    format %.3f [ratio [ideal asymmetric 8] [sweep 32] -order {{A B} C}]
} -result 0.825

test energy-4.7 {the Vcm-based scheme moves B and C as its MSB} -body {
    lindex [dict get [convert [ideal vcm 8] vcm 0.3] moves] 0
} -result {{B p vss} {C p vss} {B n vref} {C n vref}}

test energy-4.8 {savings at 8 bits, full swing and 0.5 VREF p-p} -body {
    list [format %.3f [expr {1 - [ratio [ideal asymmetric 8] [codes 8 1]]}]] \
        [format %.3f [expr {1 - [ratio [ideal asymmetric 8] [codes 8 0.25]]}]]
} -result {0.154 0.460}

test energy-4.9 {the sweep takes the midpoints of equal slices} -body {
    set points [sweep 32]
    list [llength $points] [lindex $points 0] [lindex $points 15] [lindex $points end]
} -result {32 -0.96875 -0.03125 0.96875}

# ---------------------------------------------------------------------------
# Input range (architecture section 2, design review findings 3 and 13)
# ---------------------------------------------------------------------------

proc range_of {cp sampled} {
    set range [input_range [ideal asymmetric 8 -cp $cp -sampled $sampled]]
    list [format %.2f [expr {128 * [dict get $range least_ratio]}]] \
        [dict get $range ends_reachable] [dict get $range unclipped]
}

test energy-5.1 {Cp of 1 % clips a full-scale input under top-plate sampling alone} -body {
    range_of 1.28 0
} -result {129.28 1 0}

test energy-5.2 {Cp of 1 % with two bottom-sampled units} -body {
    range_of 1.28 2
} -result {127.28 1 1}

test energy-5.3 {Cp of 3 % clips under top-plate sampling alone} -body {
    range_of 3.84 0
} -result {131.84 1 0}

test energy-5.4 {Cp of 3 % with four bottom-sampled units} -body {
    range_of 3.84 4
} -result {127.84 1 1}

test energy-5.5 {four units and Cp of 1.5 Cu leave the end codes unreachable} -body {
    range_of 1.5 4
} -result {125.50 0 1}

test energy-5.6 {Cp of exactly (k - 1) Cu reaches the end codes, just below does not} -body {
    list [range_of 1 2] [range_of 0.99 2]
} -result {{127.00 1 1} {126.99 0 1}}

test energy-5.7 {Cp of exactly k Cu is unclipped, just above is clipped} -body {
    list [range_of 2 2] [range_of 2.01 2]
} -result {{128.00 1 1} {128.01 1 0}}

proc sides {cp_p cp_n} {
    set array [ideal asymmetric 8 -sampled 2]
    set values [capacitances $array]
    set array [measured $array [dict get $values top] [dict get $values bottom] [list p $cp_p n $cp_n]]
    set range [input_range $array]
    list [format %.2f [expr {128 * [dict get $range least_ratio]}]] \
        [format %.2f [expr {128 * [dict get $range greatest_ratio]}]] \
        [dict get $range ends_reachable] [dict get $range unclipped]
}

test energy-5.8 {the least and greatest side, p below n} -body {
    sides 0.5 2.5
} -result {126.50 128.50 0 0}

test energy-5.9 {the least and greatest side, p above n} -body {
    sides 2.5 0.5
} -result {126.50 128.50 0 0}

test energy-5.10 {bottom sampling takes T, then C0, then C1} -body {
    set array [ideal asymmetric 8 -sampled 3]
    set groups [dict get $array groups]
    set values [dict create]
    foreach group $groups unit [dict get $array units] {
        dict set values $group [expr {$group in {T C0 C1} ? 2.0 * $unit : $unit}]
    }
    set bottom [dict create]
    foreach group $groups {
        dict set bottom $group 0
    }
    set array [measured $array [dict create p $values n $values] \
        [dict create p $bottom n $bottom] {p 0 n 0}]
    # Top 132, sampled T (2) + C0 (2) + half of C1 (2): held 128 x 126 / 132
    format %.4f [expr {128 * [dict get [input_range $array] least_ratio]}]
} -result [format %.4f [expr {128.0 * 126 / 132}]]

# ---------------------------------------------------------------------------
# Inputs and errors
# ---------------------------------------------------------------------------

test energy-6.1 {the resolution runs from 4 to 12 bits} -body {
    list [llength [dict get [ideal asymmetric 4] groups]] [llength [dict get [ideal asymmetric 12] groups]] \
        [dict get [convert [ideal asymmetric 12] asymmetric 0.5] code]
} -result {5 13 3072}

test energy-6.2 {three bits are refused} -body {
    ideal asymmetric 3
} -returnCodes error -result {the resolution must be a whole number of bits from 4 to 12, not '3'}

test energy-6.3 {thirteen bits are refused} -body {
    ideal vcm 13
} -returnCodes error -result {the resolution must be a whole number of bits from 4 to 12, not '13'}

test energy-6.4 {an unknown scheme is refused} -body {
    ideal monotonic 8
} -returnCodes error -result {unknown scheme 'monotonic': known schemes are conventional, vcm, asymmetric, linear}

test energy-6.5 {a negative measured capacitance is refused} -body {
    set array [ideal asymmetric 4]
    set values [dict create A 2 B 2 C -2 C0 1 T 1]
    measured $array [dict create p $values n $values] [dict create p $values n $values] {p 0 n 0}
} -returnCodes error -result {the top capacitance of C on side p must not be negative, not -2}

test energy-6.6 {a garbled measured capacitance is refused} -body {
    set array [ideal asymmetric 4]
    set values [dict create A 2 B 2 C 2fF C0 1 T 1]
    measured $array [dict create p $values n $values] [dict create p $values n $values] {p 0 n 0}
} -returnCodes error -result {the top capacitance of C on side p must be a number, not '2fF'}

test energy-6.7 {a measured set without a group is refused} -body {
    set array [ideal asymmetric 4]
    set values [dict create A 2 B 2 C 2 C0 1]
    measured $array [dict create p $values n $values] [dict create p $values n $values] {p 0 n 0}
} -returnCodes error -result {measured top capacitances of side p have no group 'T'}

test energy-6.8 {a measured set with an unknown group is refused} -body {
    set array [ideal asymmetric 4]
    set values [dict create A 2 B 2 C 2 C0 1 T 1 D 1]
    measured $array [dict create p $values n $values] [dict create p $values n $values] {p 0 n 0}
} -returnCodes error -result {measured top capacitances of side p name an unknown group 'D'}

test energy-6.9 {a measured Cp without side n is refused} -body {
    set array [ideal asymmetric 4]
    set values [dict create A 2 B 2 C 2 C0 1 T 1]
    measured $array [dict create p $values n $values] [dict create p $values n $values] {p 0}
} -returnCodes error -result {measured Cp has no side 'n'}

test energy-6.10 {a negative Cp or bottom share is refused} -body {
    list [catch {ideal asymmetric 8 -cp -0.1} one] $one [catch {ideal asymmetric 8 -bottom -0.01} two] $two
} -result {1 {-cp must not be negative, not -0.1} 1 {-bottom must not be negative, not -0.01}}

test energy-6.11 {four bottom-sampled units are taken, five and -1 are refused} -body {
    list [dict get [ideal asymmetric 8 -sampled 4] sampled] \
        [catch {ideal asymmetric 8 -sampled 5} one] $one [catch {ideal asymmetric 8 -sampled -1}]
} -result {4 1 {the count of bottom-sampled units must be an integer from 0 to 4, not '5'} 1}

test energy-6.12 {inputs of -1 and 1 convert, just past 1 is refused} -body {
    set array [ideal asymmetric 8]
    list [dict get [convert $array asymmetric -1] code] [dict get [convert $array asymmetric 1] code] \
        [catch {convert $array asymmetric 1.000001} message] $message
} -result {0 255 1 {the input must lie within -1 to 1 VREF, not 1.000001}}

test energy-6.13 {a garbled input is refused} -body {
    convert [ideal asymmetric 8] asymmetric 0.3V
} -returnCodes error -result {input must be a number, not '0.3V'}

test energy-6.14 {a swing of 0 or just past 1 is refused} -body {
    list [llength [codes 8 1]] [llength [codes 8 0.25]] [catch {codes 8 0}] [catch {codes 8 1.01} message] $message
} -result {256 64 1 1 {the swing is a fraction of full scale above 0 and at most 1, not 1.01}}

test energy-6.15 {an order naming an unknown group, T or a group twice is refused} -body {
    set array [ideal asymmetric 8]
    list [catch {convert $array asymmetric 0.3 -order {D}} one] $one \
        [catch {convert $array asymmetric 0.3 -order {T}} two] $two \
        [catch {convert $array asymmetric 0.3 -order {A {A B}}} three] $three \
        [catch {convert $array asymmetric 0.3 -order {{}}} four] $four
} -result {1 {the order names 'D', which is not a group of the array} 1 {the order moves T, which stays at its rest level} 1 {the order moves 'A' twice} 1 {a step of the order moves no group}}

test energy-6.16 {a scheme on another scheme's array is refused} -body {
    convert [ideal asymmetric 8] linear 0.3
} -returnCodes error -result {the linear scheme runs on the unit array, not on the split array}

test energy-6.17 {a reference voltage of zero and an unknown option are refused} -body {
    set array [ideal asymmetric 8]
    list [catch {convert $array asymmetric 0.3 -vref 0} one] $one \
        [catch {convert $array asymmetric 0.3 -supply 1} two] $two
} -result {1 {-vref must be positive, not 0} 1 {convert: unknown option '-supply': known are -order, -vref}}

test energy-6.18 {the input range needs the split array} -body {
    input_range [ideal conventional 8]
} -returnCodes error -result {the input range is defined on the split array, not on the binary array}

test energy-6.19 {a sweep of no points is refused} -body {
    sweep 0
} -returnCodes error -result {the sweep needs a whole count of points above 0, not '0'}

test energy-6.20 {an average of no results is refused} -body {
    mean {} energy
} -returnCodes error -result {no results to average}

test energy-6.21 {a unit capacitance of zero is refused} -body {
    list [dict get [ideal asymmetric 4 -unit 1e-15] top p] [catch {ideal asymmetric 4 -unit 0} message] $message
} -result {{2e-15 2e-15 2e-15 1e-15 1e-15} 1 {the unit capacitance must be positive, not 0}}

proc zeroed {kept} {
    set array [ideal asymmetric 4]
    set values [dict create]
    foreach group [dict get $array groups] {
        dict set values $group [expr {$group in $kept ? 1 : 0}]
    }
    measured $array [dict create p $values n $values] [dict create p $values n $values] {p 0 n 0}
}

test energy-6.22 {an array without top capacitance is refused} -body {
    convert [zeroed {}] asymmetric 0.3
} -returnCodes error -result {the array has no top capacitance on side p}

test energy-6.23 {a reference that draws no energy is refused} -body {
    ratio [zeroed T] [sweep 4]
} -returnCodes error -result {the Vcm-based reference draws no energy}

cleanupTests
