# ---------------------------------------------------------------------------
# pick.test   worst-corner picker of the sizer
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

set slow {ss_hot_low ss_cold_low}
set four {tt ss_hot_low ss_cold_low ff_cold_high}

# ---------------------------------------------------------------------------
# Unequal values in both orders
# ---------------------------------------------------------------------------

test pick-1.1 {greatest requirement, cold value given first} -body {
    shoal::pick::worst width {ss_cold_low 12.5 ss_hot_low 3.1} greatest $slow
} -result {value 12.5 corner ss_cold_low ties ss_cold_low}

test pick-1.2 {greatest requirement, hot value given first} -body {
    shoal::pick::worst width {ss_hot_low 3.1 ss_cold_low 12.5} greatest $slow
} -result {value 12.5 corner ss_cold_low ties ss_cold_low}

test pick-1.3 {greatest requirement at the first corner of the list} -body {
    shoal::pick::worst width {ss_hot_low 12.5 ss_cold_low 3.1} greatest $slow
} -result {value 12.5 corner ss_hot_low ties ss_hot_low}

test pick-1.4 {least margin, hot value given first} -body {
    shoal::pick::worst margin {ss_hot_low 0.02 ss_cold_low 0.3} least $slow
} -result {value 0.02 corner ss_hot_low ties ss_hot_low}

test pick-1.5 {least margin, cold value given first} -body {
    shoal::pick::worst margin {ss_cold_low 0.3 ss_hot_low 0.02} least $slow
} -result {value 0.02 corner ss_hot_low ties ss_hot_low}

test pick-1.6 {negative margins: the most negative is the worst} -body {
    shoal::pick::worst margin {tt -0.1 ss_hot_low -0.4 ss_cold_low 0.2 ff_cold_high -0.39} least $four
} -result {value -0.4 corner ss_hot_low ties ss_hot_low}

test pick-1.7 {values a hair apart are not a tie} -body {
    shoal::pick::worst width {ss_hot_low 5.0000001 ss_cold_low 5.0} greatest $slow
} -result {value 5.0000001 corner ss_hot_low ties ss_hot_low}

# ---------------------------------------------------------------------------
# Ties
# ---------------------------------------------------------------------------

test pick-2.1 {a tie names the first corner of the list and every tied corner} -body {
    shoal::pick::worst width {ss_cold_low 4 ss_hot_low 4} greatest $slow
} -result {value 4 corner ss_hot_low ties {ss_hot_low ss_cold_low}}

test pick-2.2 {a tie in the other order gives the same result} -body {
    shoal::pick::worst width {ss_hot_low 4 ss_cold_low 4} greatest $slow
} -result {value 4 corner ss_hot_low ties {ss_hot_low ss_cold_low}}

test pick-2.3 {numbers written differently but equal tie} -body {
    shoal::pick::worst width {ss_hot_low 4.0 ss_cold_low 4e0 tt 1 ff_cold_high 2} greatest $four
} -result {value 4.0 corner ss_hot_low ties {ss_hot_low ss_cold_low}}

# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

test pick-3.1 {a missing corner fails} -body {
    shoal::pick::worst width {ss_hot_low 4} greatest $slow
} -returnCodes error -result {width: no value at corner 'ss_cold_low'}

test pick-3.2 {a garbled value fails} -body {
    shoal::pick::worst width {ss_hot_low 4 ss_cold_low 4,5} greatest $slow
} -returnCodes error -result {width: value at 'ss_cold_low' is not a number: '4,5'}

test pick-3.3 {nan fails} -body {
    shoal::pick::worst width {ss_hot_low nan ss_cold_low 4} greatest $slow
} -returnCodes error -result {width: value at 'ss_hot_low' is not a number: 'nan'}

test pick-3.4 {an empty value fails} -body {
    shoal::pick::worst width {ss_hot_low {} ss_cold_low 4} greatest $slow
} -returnCodes error -result {width: value at 'ss_hot_low' is not a number: ''}

test pick-3.5 {a corner outside the list fails} -body {
    shoal::pick::worst width {ss_hot_low 1 ss_cold_low 2 tt 9} greatest $slow
} -returnCodes error -result {width: value at 'tt', which is not one of ss_hot_low, ss_cold_low}

test pick-3.6 {an odd list of values fails} -body {
    shoal::pick::worst width {ss_hot_low 1 ss_cold_low} greatest $slow
} -returnCodes error -result {width: values are not a list of corner and number}

test pick-3.7 {an unknown sense fails} -body {
    shoal::pick::worst width {ss_hot_low 1 ss_cold_low 2} largest $slow
} -returnCodes error -result {width: sense must be 'greatest' or 'least', not 'largest'}

test pick-3.8 {no corner fails} -body {
    shoal::pick::worst width {} greatest {}
} -returnCodes error -result {width: no corner to pick from}

cleanupTests
