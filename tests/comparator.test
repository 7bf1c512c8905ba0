# ---------------------------------------------------------------------------
# comparator.test   comparator step of the sizer
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*
package require shoal

namespace eval ::comparator_test {
    variable cases [file join $::shoal::home tests cases comparator]

    # Logs of 40 seeds from the stored figures of one point
    proc logs {{edit {}}} {
        variable cases
        set logs [dict create]
        foreach line [split [::shoal::spice::read_text [file join $cases offset_sg13g2_crossing.txt]] \n] {
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            lassign $line seed trip offset
            dict set logs seed_$seed "trip_mv = $trip\noffset_lsb = $offset\n"
        }
        foreach {seed text} $edit {
            if {$text eq "-"} {
                dict unset logs seed_$seed
            } else {
                dict set logs seed_$seed $text
            }
        }
        return $logs
    }

    proc noise {values} {
        set measured [dict create]
        foreach {corner value} $values {
            dict set measured $corner sigma_lsb $value
        }
        return $measured
    }
}

# ---------------------------------------------------------------------------
# Grids and points
# ---------------------------------------------------------------------------

test comparator-1.1 {pair grid starts at 2 um, four steps an octave} -body {
    set widths [::shoal::comparator::grid sky130 pair]
    list [lindex $widths 0] [lindex $widths 4] [lindex $widths 8] [llength $widths]
} -result {2.0 4.0 8.0 16}

test comparator-1.2 {latch grid starts at the kit's least length} -body {
    list [lrange [::shoal::comparator::grid sky130 latch] 0 2] \
        [lrange [::shoal::comparator::grid sg13g2 latch] 0 2]
} -result {{0.15 0.21 0.3} {0.13 0.18 0.26}}

test comparator-1.6 {the latch NMOS width grows with its length at the hand W/L} -body {
    lmap {kit length} {sky130 0.15 sky130 0.3 sg13g2 0.13 sg13g2 0.26 sg13g2 0.37} {
        ::shoal::comparator::latch_width $kit $length
    }
} -result {1.0 2.0 1.0 2.0 2.85}

test comparator-1.3 {an unknown grid fails} -body {
    ::shoal::comparator::grid sky130 tail
} -returnCodes error -result {comparator grid: unknown grid 'tail'}

test comparator-1.4 {a wrong kit fails} -body {
    ::shoal::comparator::grid nokit pair
} -returnCodes error -match glob -result *nokit*

test comparator-1.5 {the crossing is the fast corner at 125 C and the least supply} -body {
    set points [::shoal::comparator::points sg13g2]
    set crossing [lindex $points end]
    list [llength $points] [dict get $crossing name] [dict get $crossing process] \
        [dict get $crossing temp] [dict get $crossing vdd]
} -result {5 crossing ff 125 1.08}

# ---------------------------------------------------------------------------
# Offset analysis
# ---------------------------------------------------------------------------

test comparator-2.1 {the stored crossing gives its worst sample and seed} -body {
    set result [::shoal::comparator::offset_analyse crossing [::comparator_test::logs]]
    list [format %.3f [dict get $result worst]] [dict get $result seed] \
        [format %.2f [dict get $result sigma_mv]]
} -result {2.148 20 8.42}

test comparator-2.2 {the worst sample is found at the first seed} -body {
    set result [::shoal::comparator::offset_analyse crossing \
        [::comparator_test::logs {1 "trip_mv = 30\noffset_lsb = 3.5\n"}]]
    list [dict get $result worst] [dict get $result seed]
} -result {3.5 1}

test comparator-2.3 {the worst sample is found at the last seed} -body {
    set result [::shoal::comparator::offset_analyse crossing \
        [::comparator_test::logs {40 "trip_mv = 30\noffset_lsb = 3.5\n"}]]
    list [dict get $result worst] [dict get $result seed]
} -result {3.5 40}

test comparator-2.4 {a missing seed fails} -body {
    ::shoal::comparator::offset_analyse crossing [::comparator_test::logs {17 -}]
} -returnCodes error -result {offset at crossing: no log of seed 17}

test comparator-2.5 {a garbled offset fails} -body {
    ::shoal::comparator::offset_analyse crossing \
        [::comparator_test::logs {5 "trip_mv = 1.0\noffset_lsb = 0.4x\n"}]
} -returnCodes error -match glob -result {*seed 5*not a number*}

test comparator-2.6 {a log without its offset fails} -body {
    ::shoal::comparator::offset_analyse crossing [::comparator_test::logs {9 "trip_mv = 1.0\n"}]
} -returnCodes error -match glob -result {*seed 9: no 'offset_lsb'*}

test comparator-2.7 {a log beyond the 40 samples fails} -body {
    ::shoal::comparator::offset_analyse crossing \
        [::comparator_test::logs {41 "trip_mv = 1.0\noffset_lsb = 0.1\n"}]
} -returnCodes error -result {offset at crossing: 41 logs for 40 samples}

# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

test comparator-3.1 {a pair just inside the noise share is taken} -body {
    ::shoal::comparator::choose_pair {{4.0 0.0707}}
} -result 4.0

test comparator-3.2 {a pair just past the noise share is not} -body {
    ::shoal::comparator::choose_pair {{4.0 0.0708}}
} -result {}

test comparator-3.3 {the least passing pair, narrow one first} -body {
    ::shoal::comparator::choose_pair {{4.76 0.05} {5.66 0.04} {4.0 0.08}}
} -result 4.76

test comparator-3.4 {the least passing pair, wide one first} -body {
    ::shoal::comparator::choose_pair {{5.66 0.04} {4.0 0.08} {4.76 0.05}}
} -result 4.76

test comparator-3.5 {a garbled pair entry fails} -body {
    ::shoal::comparator::choose_pair {{4.0 low}}
} -returnCodes error -match glob -result {*not a width and a noise}

test comparator-3.6 {a latch just inside the offset target is taken} -body {
    ::shoal::comparator::choose_latch {{0.3 1.5}}
} -result 0.3

test comparator-3.7 {a latch just past the offset target is not} -body {
    ::shoal::comparator::choose_latch {{0.3 1.501}}
} -result {}

test comparator-3.8 {the least passing latch in both orders} -body {
    list [::shoal::comparator::choose_latch {{0.15 2.1} {0.42 1.1} {0.3 1.4}}] \
        [::shoal::comparator::choose_latch {{0.3 1.4} {0.42 1.1} {0.15 2.1}}]
} -result {0.3 0.3}

test comparator-3.9 {a garbled latch entry fails} -body {
    ::shoal::comparator::choose_latch {{0.3}}
} -returnCodes error -match glob -result {*not a length and an offset}

test comparator-3.10 {the worst pair noise, greatest at the first corner} -body {
    dict get [::shoal::comparator::pair_noise sky130 [::comparator_test::noise \
        {tt 0.06 ss_hot_low 0.05 ss_cold_low 0.03 ff_cold_high 0.04}]] corner
} -result tt

test comparator-3.11 {the worst pair noise, greatest at the last corner} -body {
    dict get [::shoal::comparator::pair_noise sky130 [::comparator_test::noise \
        {tt 0.04 ss_hot_low 0.05 ss_cold_low 0.03 ff_cold_high 0.06}]] corner
} -result ff_cold_high

test comparator-3.12 {a corner without its noise fails} -body {
    ::shoal::comparator::pair_noise sky130 [::comparator_test::noise \
        {tt 0.04 ss_hot_low 0.05 ff_cold_high 0.06}]
} -returnCodes error -result {comparator: no noise figure at corner 'ss_cold_low'}

# ---------------------------------------------------------------------------
# Candidate netlist
# ---------------------------------------------------------------------------

test comparator-4.1 {a candidate netlist carries the changed latch length} -body {
    set folder [file join $::shoal::home build tests comparator candidate]
    set netlist [::shoal::comparator::candidate sky130 $folder {cmp_latn_l 0.42}]
    set text [::shoal::spice::read_text $netlist]
    list [regexp -line {^XM3 .* l=0.42} $text] [regexp -line {^XM1 .* l=0.5} $text]
} -result {1 1}

test comparator-4.2 {a candidate with a size of zero fails} -body {
    ::shoal::comparator::candidate sky130 [file join $::shoal::home build tests comparator zero] \
        {cmp_pair_w 0}
} -returnCodes error -result {comparator candidate: 'cmp_pair_w' is not a positive size: '0'}

# ---------------------------------------------------------------------------
# Sizing loop, with the runs stood in for
# ---------------------------------------------------------------------------

# Runs size with candidate, the noise bench and the offset runs replaced by
# procs that answer from a table: noise by pair width, worst offset by
# latch length. The replaced procs are restored afterwards.
proc ::comparator_test::sized {noise offsets} {
    set saved {}
    foreach name {::shoal::comparator::candidate ::shoal::noise::measure ::shoal::comparator::offset_run} {
        lappend saved $name [info args $name] [info body $name]
    }
    set ::comparator_test::noise_table $noise
    set ::comparator_test::offset_table $offsets
    proc ::shoal::comparator::candidate {kit folder sizes} {
        return [list [dict get $sizes cmp_pair_w] [dict get $sizes cmp_latn_l]]
    }
    proc ::shoal::noise::measure {kit folder netlist} {
        set value [dict get $::comparator_test::noise_table [lindex $netlist 0]]
        return [::comparator_test::noise [list tt $value ss_hot_low $value ss_cold_low $value ff_cold_high $value]]
    }
    proc ::shoal::comparator::offset_run {kit folder netlist point} {
        set worst [dict get $::comparator_test::offset_table [lindex $netlist 1]]
        return [dict create worst $worst seed 1 mean_mv 0.0 sigma_mv 1.0]
    }
    set status [catch {::shoal::comparator::size sg13g2 [file join $::shoal::home build tests comparator sized]} result]
    foreach {name arguments body} $saved {
        proc $name $arguments $body
    }
    if {$status} {
        error $result
    }
    return $result
}

test comparator-5.1 {the first latch that holds the offset is taken, with its width} -body {
    set result [::comparator_test::sized {2.0 0.2 2.38 0.06} \
        {0.13 2.2 0.18 1.7 0.26 1.4 0.37 1.3 0.52 1.2 0.74 1.1}]
    list [dict get $result sizes cmp_pair_w] [dict get $result sizes cmp_latn_w] \
        [dict get $result sizes cmp_latn_l] [dict get $result offset_met] \
        [lsort [dict keys [dict get $result offsets]]]
} -output * -match glob -result {2.38 2.0 0.26 1 {crossing ff_cold_high ss_cold_low ss_hot_low tt}}

test comparator-5.2 {a latch grid that never holds leaves its least worst as a miss, every point run} -body {
    set result [::comparator_test::sized {2.0 0.06} \
        {0.13 2.2 0.18 1.7 0.26 1.6 0.37 1.55 0.52 1.58 0.74 1.9}]
    list [dict get $result sizes cmp_latn_l] [dict get $result offset_met] \
        [lsort [dict keys [dict get $result offsets]]] [dict get $result offsets tt worst]
} -output * -match glob -result {0.37 0 {crossing ff_cold_high ss_cold_low ss_hot_low tt} 1.55}

cleanupTests
