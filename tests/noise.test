# ---------------------------------------------------------------------------
# noise.test   comparator noise, trnoise source and their checks
# ---------------------------------------------------------------------------
#
# The logs under tests/cases/noise/ are cut from ngspice runs of
# shoal::noise::measure, check and decision for both kits on the comparator
# netlists in build/netlist, kept to the lines the parsers read. Each names
# its bench, kit, corner and command in its first line. The logs
# sky130_check_tt_half and sky130_check_tt_double ran the check deck of
# typical at half and twice the trnoise rms. No test here runs ngspice.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::noise_test {
    variable cases    [file join $::root tests cases noise]
    variable corners  {tt ss_hot_low ss_cold_low ff_cold_high}
    variable texts    [dict create]
    variable analysed [dict create]
    variable boltzmann 1.380649e-23
    variable pi        [expr {acos(-1)}]
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Stored log of one run, read once
proc ::noise_test::stored {name} {
    variable cases
    variable texts
    if {![dict exists $texts $name]} {
        dict set texts $name [shoal::spice::read_text [file join $cases $name.out]]
    }
    return [dict get $texts $name]
}

# Stored logs of one kind at every corner
proc ::noise_test::logs {kit kind} {
    variable corners
    set logs [dict create]
    foreach corner $corners {
        dict set logs $corner [stored ${kit}_${kind}_$corner]
    }
    return $logs
}

# Figures of the stored measure logs, analysed once
proc ::noise_test::measured {kit} {
    variable analysed
    if {![dict exists $analysed $kit]} {
        dict set analysed $kit [shoal::noise::analyse $kit [logs $kit measure]]
    }
    return [dict get $analysed $kit]
}

# trnoise source of the stored figures
proc ::noise_test::trnoise {kit} {
    return [shoal::noise::trnoise $kit [measured $kit]]
}

# Log text with one figure replaced, found exactly once
proc ::noise_test::replaced {text name value} {
    if {[regsub -all -line "^$name = \\S+\$" $text "$name = $value" text] != 1} {
        error "figure $name is not in the log exactly once"
    }
    return $text
}

# Log text without the lines of one figure
proc ::noise_test::removed {text name} {
    return [regsub -all -line "^$name = \\S+\n" $text ""]
}

# Log text with spectrum line INDEX replaced by LINE, or dropped for ""
proc ::noise_test::spectrum_line {text index line} {
    set lines {}
    set found 0
    foreach old [split $text \n] {
        if {[regexp "^spectrum $index " $old]} {
            incr found
            if {$line ne ""} {
                lappend lines $line
            }
        } else {
            lappend lines $old
        }
    }
    if {$found != 1} {
        error "spectrum line $index is not in the log exactly once"
    }
    return [join $lines \n]
}

proc ::noise_test::field {text index position} {
    regexp -line "^spectrum $index .*\$" $text line
    return [lindex $line $position]
}

# Message of a script that must fail
proc ::noise_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# First three words of the error code of a script that must fail
proc ::noise_test::code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 2]
    }
    return "no error"
}

proc ::noise_test::rounded {values {digits 4}} {
    return [lmap value $values {format %.${digits}g $value}]
}

# Spectrum of a flat input density DENSITY (V^2/Hz) and a gain GM, 20
# points a decade from LOW to HIGH
proc ::noise_test::flat {density gm {low 1e4} {high 1e13}} {
    set count [expr {int(round(20 * log10($high / $low)))}]
    set frequencies {}
    set outputs {}
    set inputs {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {$low * 10 ** ($index / 20.0)}]
        lappend outputs [expr {sqrt($density) * $gm}]
        lappend inputs [expr {sqrt($density)}]
    }
    return [dict create frequency $frequencies output $outputs input $inputs]
}

# Measured figures from a list of corner and T_int (s), one sigma (V)
proc ::noise_test::figures {times {sigma 5e-4}} {
    set measured [dict create]
    foreach {corner t_int} $times {
        dict set measured $corner [dict create t_int $t_int sigma $sigma lsb 0.0140625]
    }
    return $measured
}

# Unit-rms source of white samples STEP apart joined by straight lines:
# its autocorrelation at LAG, averaged over the phase of the samples
proc ::noise_test::autocorrelation {lag step} {
    set count 100
    set sum 0.0
    for {set point 0} {$point < $count} {incr point} {
        set phase [expr {($point + 0.5) / $count}]
        foreach sample {-1 0 1 2} {
            set early [expr {max(0.0, 1 - abs($phase - $sample))}]
            set late  [expr {max(0.0, 1 - abs($phase + $lag / $step - $sample))}]
            set sum   [expr {$sum + $early * $late}]
        }
    }
    return [expr {$sum / $count}]
}

# Variance of the mean over PERIOD of that source, from its
# autocorrelation by (2 / PERIOD) int (1 - lag / PERIOD) R(lag) dlag
proc ::noise_test::window_variance {step period} {
    set span  [expr {min($period, 2.0 * $step)}]
    set count 200
    set sum   0.0
    for {set point 0} {$point < $count} {incr point} {
        set lag [expr {($point + 0.5) * $span / $count}]
        set sum [expr {$sum + (1 - $lag / $period) * [autocorrelation $lag $step]}]
    }
    return [expr {2.0 / $period * $sum * $span / $count}]
}

# Stored decision log with the high counts replaced
proc ::noise_test::decision_with {kit highs} {
    set text [stored ${kit}_decision]
    set index 0
    foreach high $highs {
        set text [replaced $text decision_${index}_high $high]
        incr index
    }
    return $text
}

proc ::noise_test::decision {kit text {measured ""}} {
    if {$measured eq ""} {
        set measured [measured $kit]
    }
    return [shoal::noise::analyse_decision [trnoise $kit] $measured $text]
}

# The source of typical as trnoise would give it with the rms wrong by the
# factor, against the log that the check deck made with that source
proc ::noise_test::scaled_check {name factor} {
    set trnoise [trnoise sky130]
    set rms [format %.4g [expr {$factor * [dict get $trnoise corners tt rms]}]]
    dict set trnoise corners tt rms $rms
    set logs [dict replace [logs sky130 check] tt [stored sky130_check_tt_$name]]
    return [list $trnoise $logs]
}

# Window rms of the typical log that gives the ratio asked for
proc ::noise_test::check_at {ratio} {
    set trnoise [trnoise sky130]
    set logs    [logs sky130 check]
    set stored  [dict get [shoal::noise::analyse_check sky130 $trnoise $logs] tt ratio]
    set text    [dict get $logs tt]
    regexp -line {^window_rms = (\S+)$} $text -> rms
    set text [replaced $text window_rms [format %.9e [expr {$rms * $ratio / $stored}]]]
    return [list $trnoise [dict replace $logs tt $text]]
}

# Counts at each input nearest to TOTAL Phi((x - mu) / sigma)
proc ::noise_test::exact_counts {inputs mu sigma total} {
    return [lmap input $inputs {
        expr {round($total * [shoal::noise::Normal [expr {($input - $mu) / $sigma}]])}
    }]
}

proc ::noise_test::inputs {} {
    return {-1.2e-3 -0.9e-3 -0.6e-3 -0.3e-3 0.0 0.3e-3 0.6e-3 0.9e-3 1.2e-3}
}

# Counts at the inputs of the SKY130 decision log whose fit lies just
# inside or just past the tolerance of 1 +- 0.262. The fitted sigma scales
# with the inputs and the inputs with the measured sigma, so a measured
# sigma scaled alone cannot move the ratio without the log failing the
# plan (noise-7.5). Each set rounds 100 Phi((x - mu) / (r sigma)), with r
# and mu picked so that the fit lands within 0.1 % of an edge.
proc ::noise_test::edge {name} {
    return [dict get {
        low_inside   {0 2 8 23 47 72 90 97 100}
        low_past     {0 1 5 17 40 66 86 96 99}
        high_inside  {5 11 20 33 48 64 77 87 94}
        high_past    {4 10 18 30 45 61 75 85 93}
    } $name]
}

# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

test noise-1.1 {the stored spectrum reads whole} -body {
    set spectrum [shoal::noise::spectrum [noise_test::stored sky130_measure_tt] tt]
    set frequencies [dict get $spectrum frequency]
    list [llength $frequencies] [noise_test::rounded [list [lindex $frequencies 0] [lindex $frequencies end] \
        [lindex [dict get $spectrum output] 100] [lindex [dict get $spectrum input] 100]] 6]
} -result {181 {10000 1e+13 7.97764e-12 8.41832e-09}}

test noise-1.2 {a log without a spectrum fails} -body {
    set text [regsub -all -line {^spectrum .*\n} [noise_test::stored sky130_measure_tt] ""]
    noise_test::failure {shoal::noise::spectrum $text tt}
} -result {tt: no .noise spectrum in the log}

test noise-1.3 {a garbled spectrum line fails} -body {
    set text [noise_test::stored sky130_measure_tt]
    lmap line {
        "spectrum 57 1.12202E+07 1.2x-11 1.28613E-08"
        "spectrum 57 1.12202E+07 nan 1.28613E-08"
        "spectrum 57 1.12202E+07 1.21672E-11 inf"
        "spectrum 57 1.12202E+07 -1.21672E-11 1.28613E-08"
        "spectrum 57 1.12202E+07 1.21672E-11"
        "spectrum 57 1.12202E+07 1.21672E-11 1.28613E-08 0"
        "spectrum 58 1.12202E+07 1.21672E-11 1.28613E-08"
    } {
        noise_test::failure {shoal::noise::spectrum [noise_test::spectrum_line $text 57 $line] tt}
    }
} -result {{tt: spectrum line 57 is garbled: 'spectrum 57 1.12202E+07 1.2x-11 1.28613E-08'} {tt: spectrum line 57 is garbled: 'spectrum 57 1.12202E+07 nan 1.28613E-08'} {tt: spectrum line 57 is garbled: 'spectrum 57 1.12202E+07 1.21672E-11 inf'} {tt: spectrum line 57 is garbled: 'spectrum 57 1.12202E+07 -1.21672E-11 1.28613E-08'} {tt: spectrum line 57 is garbled: 'spectrum 57 1.12202E+07 1.21672E-11'} {tt: spectrum line 57 is garbled: 'spectrum 57 1.12202E+07 1.21672E-11 1.28613E-08 0'} {tt: spectrum line 57 is garbled: 'spectrum 58 1.12202E+07 1.21672E-11 1.28613E-08'}}

test noise-1.4 {frequencies that do not rise fail} -body {
    set text [noise_test::stored sky130_measure_tt]
    set before [noise_test::field $text 89 2]
    lmap frequency [list $before [expr {0.9 * $before}]] {
        set line "spectrum 90 $frequency [noise_test::field $text 90 3] [noise_test::field $text 90 4]"
        noise_test::failure {shoal::noise::spectrum [noise_test::spectrum_line $text 90 $line] tt}
    }
} -result {{tt: spectrum line 90 does not rise in frequency: 'spectrum 90 2.81838E+08 8.34276E-12 8.81808E-09'} {tt: spectrum line 90 does not rise in frequency: 'spectrum 90 253654200.0 8.34276E-12 8.81808E-09'}}

test noise-1.5 {a count that differs from spectrum_points fails} -body {
    set text [noise_test::stored sky130_measure_tt]
    list [noise_test::failure {shoal::noise::spectrum [noise_test::spectrum_line $text 180 ""] tt}] \
        [noise_test::failure {shoal::noise::spectrum [noise_test::replaced $text spectrum_points 182] tt}] \
        [noise_test::failure {shoal::noise::spectrum [noise_test::removed $text spectrum_points] tt}]
} -result {{tt: 180 spectrum lines, ngspice reports 1.810000e+02} {tt: 181 spectrum lines, ngspice reports 182} {tt: no 'spectrum_points' in the log}}

# ---------------------------------------------------------------------------
# Decision noise
# ---------------------------------------------------------------------------

# A flat input density S from 10 kHz to 10 THz through the window of T_int
# gives S / (2 T_int). The band below f_low leaves out 2 f_low T_int of
# it, under 1e-5, and all the variance above 20 / T_int, where the window
# is taken by its mean over a lobe, is 0.5 % of the total. Agreement
# within 0.1 % in sigma therefore tests the integral (both cases came
# within 5e-5). A factor of 2 in the variance moves sigma by 41 %, and the
# T_int of one case used for the other by 69 %.
test noise-2.1 {a flat density gives sigma of sqrt(S / (2 T_int))} -body {
    set rows {}
    foreach density {1e-12 4e-17} t_int {1e-10 3.5e-11} gm {1e-3 2.5e-4} {
        set noise [shoal::noise::decision_noise [noise_test::flat $density $gm] $t_int flat]
        set expected [expr {sqrt($density / (2 * $t_int))}]
        lappend rows [expr {abs([dict get $noise sigma] / $expected - 1) < 1e-3}] \
            [noise_test::rounded [list [dict get $noise white] [dict get $noise gm]]] \
            [expr {abs([dict get $noise flicker_share]) < 1e-6 && abs([dict get $noise high_share]) < 1e-6}]
    }
    set rows
} -result {1 {1e-12 0.001} 1 1 {4e-17 0.00025} 1}

test noise-2.2 {a spectrum that does not cover the band fails} -body {
    list [noise_test::failure {shoal::noise::decision_noise [noise_test::flat 1e-12 1e-3 2e4 1e13] 1e-10 flat}] \
        [noise_test::failure {shoal::noise::decision_noise [noise_test::flat 1e-12 1e-3 1e4 9e10] 1e-10 flat}]
} -result {{flat: the spectrum from 20000.0 to 10023744672545.43 Hz does not cover 15625.0 to 1e11 Hz} {flat: the spectrum from 10000.0 to 89125093813.37459 Hz does not cover 15625.0 to 1e11 Hz}}

# tail_share of 3 % is reached at T_int = 1 / (pi^2 0.03 density_top),
# 33.77 ps
test noise-2.3 {T_int just inside tail_share passes, just outside fails} -body {
    set limit [expr {1.0 / ($noise_test::pi ** 2 * 0.03 * 1e11)}]
    set spectrum [noise_test::flat 1e-12 1e-3]
    list [format %.4e $limit] \
        [noise_test::rounded [dict get [shoal::noise::decision_noise $spectrum [expr {1.001 * $limit}] flat] sigma]] \
        [noise_test::failure {shoal::noise::decision_noise $spectrum [expr {0.999 * $limit}] flat}]
} -result {3.3774e-11 0.1216 {flat: T_int of 3.373995415289848e-11 s is too short for a density integrated to 1e11 Hz}}

test noise-2.4 {a T_int that is not a positive time fails} -body {
    set spectrum [noise_test::flat 1e-12 1e-3]
    lmap t_int {0 -1e-10 fast nan inf} {
        noise_test::failure {shoal::noise::decision_noise $spectrum $t_int flat}
    }
} -result {{flat: integration time is not a positive time: '0'} {flat: integration time is not a positive time: '-1e-10'} {flat: integration time is not a positive time: 'fast'} {flat: integration time is not a positive time: 'nan'} {flat: integration time is not a positive time: 'inf'}}

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

test noise-3.1 {the stored logs give the figures of their run} -body {
    set rows {}
    foreach kit {sky130 sg13g2} {
        set measured [noise_test::measured $kit]
        foreach corner $noise_test::corners {
            lappend rows [noise_test::rounded [list [dict get $measured $corner sigma_lsb] \
                [dict get $measured $corner t_int] [dict get $measured $corner gamma]]]
        }
    }
    set rows
} -result {{0.04658 8.379e-11 1.927} {0.06163 1.468e-10 2.16} {0.03833 1.724e-10 1.783} {0.03761 4.779e-11 1.782} {0.04083 7.199e-11 0.8495} {0.05769 1.146e-10 0.8633} {0.03495 1.215e-10 0.8504} {0.03053 4.885e-11 0.8377}}

# gm, T_int and the temperature as read from the SKY130 typical log: the
# first spectrum line, integration_half and 27 C. At the gamma that the
# result reports, 4 k T gamma / (gm T_int) is the white part of the
# decision variance, sigma^2 less its flicker and high shares.
test noise-3.2 {sigma at typical against the hand formula at its gamma} -body {
    set figures [dict get [noise_test::measured sky130] tt]
    set gm      [expr {2.40817E-10 / 2.54584E-07}]
    set t_int   8.379140e-11
    set kelvin  300.15
    set hand    [expr {4 * $noise_test::boltzmann * $kelvin * [dict get $figures gamma] / ($gm * $t_int)}]
    set white   [expr {[dict get $figures sigma] ** 2
        * (1 - [dict get $figures flicker_share] - [dict get $figures high_share])}]
    set unit    [expr {sqrt(4 * $noise_test::boltzmann * $kelvin / ($gm * $t_int))}]
    list [expr {abs($hand / $white - 1) < 1e-3}] [format %.4f [dict get $figures flicker_share]] \
        [expr {abs([dict get $figures hand] / $unit - 1) < 1e-6}] \
        [format %.4f [expr {[dict get $figures sigma] / $unit}]] [format %.4f [dict get $figures hand_ratio]]
} -result {1 0.0603 1 1.4323 1.4323}

test noise-3.3 {a missing corner log fails} -body {
    noise_test::failure {shoal::noise::analyse sky130 [dict remove [noise_test::logs sky130 measure] ss_cold_low]}
} -result {comparator noise: no log at corner 'ss_cold_low'}

test noise-3.4 {a missing figure fails} -body {
    set logs [noise_test::logs sky130 measure]
    lmap {corner name} {tt pair_id ss_hot_low integration_half ff_cold_high outp_hundredth} {
        set text [noise_test::removed [dict get $logs $corner] $name]
        noise_test::failure {shoal::noise::analyse sky130 [dict replace $logs $corner $text]}
    }
} -result {{comparator noise at tt: no 'pair_id' in the log} {comparator noise at ss_hot_low: no 'integration_half' in the log} {comparator noise at ff_cold_high: no 'outp_hundredth' in the log}}

# OUTP is read against VDD/2, 0.81 V at ss_hot_low
test noise-3.5 {OUTP just above VDD/2 passes, low after a positive input fails} -body {
    set logs [noise_test::logs sky130 measure]
    set text [noise_test::replaced [dict get $logs ss_hot_low] outp_hundredth 0.811]
    set inside [dict get [shoal::noise::analyse sky130 [dict replace $logs ss_hot_low $text]] ss_hot_low sigma_lsb]
    list [format %.5f $inside] {*}[lmap {name value} {outp_half 0.809 outp_hundredth 1.2e-3} {
        set text [noise_test::replaced [dict get $logs ss_hot_low] $name $value]
        noise_test::failure {shoal::noise::analyse sky130 [dict replace $logs ss_hot_low $text]}
    }]
} -result {0.06163 {comparator noise at ss_hot_low: OUTP is low after a positive input of 0.5 LSB} {comparator noise at ss_hot_low: OUTP is low after a positive input of 0.01 LSB}}

test noise-3.6 {a time or current that is not positive fails} -body {
    set logs [noise_test::logs sg13g2 measure]
    lmap {name value} {integration_half 0 decision_hundredth -1.2e-10 decision_half 0.0 pair_id -2e-4} {
        set text [noise_test::replaced [dict get $logs tt] $name $value]
        noise_test::failure {shoal::noise::analyse sg13g2 [dict replace $logs tt $text]}
    }
} -result {{comparator noise at tt: integration_half is not positive: 0} {comparator noise at tt: decision_hundredth is not positive: -1.2e-10} {comparator noise at tt: decision_half is not positive: 0.0} {comparator noise at tt: pair_id is not positive: -2e-4}}

test noise-3.7 {a garbled figure fails} -body {
    set logs [noise_test::logs sky130 measure]
    set text [noise_test::replaced [dict get $logs tt] integration_half 8.37x-11]
    noise_test::failure {shoal::noise::analyse sky130 [dict replace $logs tt $text]}
} -result {comparator noise at tt: value of 'integration_half' is not a number: 8.37x-11}

test noise-3.8 {logs that are not a dict or a wrong kit fail} -body {
    list [noise_test::failure {shoal::noise::analyse sky130 "tt \{open"}] \
        [noise_test::failure {shoal::noise::analyse nokit [noise_test::logs sky130 measure]}]
} -result {{comparator noise: logs are not a dict of corner and log text} {unknown kit 'nokit': known kits are sg13g2, sky130}}

test noise-3.9 {logs given in the other order give the same result} -body {
    set logs [noise_test::logs sg13g2 measure]
    set reversed [dict create]
    foreach corner [lreverse [dict keys $logs]] {
        dict set reversed $corner [dict get $logs $corner]
    }
    expr {[shoal::noise::analyse sg13g2 $reversed] eq [noise_test::measured sg13g2]}
} -result 1

# ---------------------------------------------------------------------------
# trnoise source
# ---------------------------------------------------------------------------

test noise-4.1 {the step is a tenth of the least T_int, least at the first corner} -body {
    set trnoise [shoal::noise::trnoise sky130 [noise_test::figures \
        {tt 62.4e-12 ss_hot_low 150e-12 ss_cold_low 170e-12 ff_cold_high 83.4e-12}]]
    list [dict get $trnoise step] [dict get $trnoise least]
} -result {6e-12 {corner tt t_int 62.4e-12}}

test noise-4.2 {the step is a tenth of the least T_int, least at the last corner} -body {
    set trnoise [shoal::noise::trnoise sky130 [noise_test::figures \
        {ff_cold_high 62.4e-12 ss_cold_low 170e-12 ss_hot_low 150e-12 tt 83.4e-12}]]
    list [dict get $trnoise step] [dict get $trnoise least]
} -result {6e-12 {corner ff_cold_high t_int 62.4e-12}}

test noise-4.3 {the stored figures give a step of 5 ps at the fast corner} -body {
    lmap kit {sky130 sg13g2} {
        set trnoise [noise_test::trnoise $kit]
        list [dict get $trnoise step] [dict get $trnoise least corner] \
            [lmap corner $noise_test::corners {dict get $trnoise corners $corner rms}]
    }
} -result {{5e-12 ff_cold_high {0.00272 0.00426 0.002868 0.001844}} {5e-12 ff_cold_high {0.001477 0.002355 0.001468 0.001008}}}

# The rms is given to four digits, so the variance may differ by 1e-3
test noise-4.4 {the rms gives the decision noise through source_variance} -body {
    set trnoise [noise_test::trnoise sg13g2]
    set step    [dict get $trnoise step]
    lmap corner $noise_test::corners {
        set source [dict get $trnoise corners $corner]
        set variance [shoal::noise::source_variance [dict get $source rms] $step [dict get $source t_int]]
        expr {abs($variance / [dict get $source sigma] ** 2 - 1) < 1e-3}
    }
} -result {1 1 1 1}

test noise-4.5 {source_variance against the source's autocorrelation over the window} -body {
    set step 5e-12
    lmap period {10e-12 16.5e-12 47.8e-12 172.4e-12} {
        set direct [noise_test::window_variance $step $period]
        set closed [shoal::noise::source_variance 1.0 $step $period]
        expr {abs($closed / $direct - 1) < 0.01}
    }
} -result {1 1 1 1}

test noise-4.6 {a window shorter than two steps fails} -body {
    list [format %.4g [shoal::noise::source_variance 2.0 5e-12 10e-12]] \
        [noise_test::failure {shoal::noise::source_variance 2.0 5e-12 9.9e-12}]
} -result {1.533 {trnoise step of 5e-12 s is too long for a window of 9.9e-12 s}}

test noise-4.7 {a missing corner or a garbled figure fails} -body {
    set measured [noise_test::measured sky130]
    list [noise_test::failure {shoal::noise::trnoise sky130 [dict remove $measured ss_hot_low]}] \
        [noise_test::failure {shoal::noise::trnoise sky130 [dict replace $measured tt \
            [dict remove [dict get $measured tt] sigma]]}] \
        [noise_test::failure {shoal::noise::trnoise sky130 [dict replace $measured tt \
            [dict replace [dict get $measured tt] t_int 8.3x-11]]}] \
        [noise_test::failure {shoal::noise::trnoise sky130 [dict replace $measured ff_cold_high \
            [dict replace [dict get $measured ff_cold_high] sigma nan]]}] \
        [noise_test::failure {shoal::noise::trnoise sky130 [dict replace $measured ss_cold_low \
            [dict replace [dict get $measured ss_cold_low] lsb -0.0127]]}] \
        [noise_test::failure {shoal::noise::trnoise sky130 "tt \{open"}]
} -result {{trnoise: no measured figures at corner 'ss_hot_low'} {trnoise: measured figures at 'tt' have no 'sigma'} {trnoise: t_int at 'tt' is not a positive number: '8.3x-11'} {trnoise: sigma at 'ff_cold_high' is not a positive number: 'nan'} {trnoise: lsb at 'ss_cold_low' is not a positive number: '-0.0127'} {trnoise: measured figures are not a dict of corner and figures}}

test noise-4.8 {parameter entries for the step and every corner} -body {
    set params [dict get [noise_test::trnoise sky130] params]
    list [lmap entry $params {lindex $entry 0}] [lrange [lindex $params 0] 1 end] [lrange [lindex $params 1] 1 end]
} -result {{cmp_noise_step cmp_noise_rms_tt cmp_noise_lsb_tt cmp_noise_rms_ss_hot_low cmp_noise_lsb_ss_hot_low cmp_noise_rms_ss_cold_low cmp_noise_lsb_ss_cold_low cmp_noise_rms_ff_cold_high cmp_noise_lsb_ff_cold_high} {5e-12 {trnoise step, a tenth of the least T_int, 47.8 ps at ff_cold_high}} {0.00272 {trnoise rms at tt, decision noise 0.655 mV over T_int 83.8 ps}}}

# ---------------------------------------------------------------------------
# trnoise check
# ---------------------------------------------------------------------------

test noise-5.1 {the stored check logs of both kits pass} -body {
    lmap kit {sky130 sg13g2} {
        set result [shoal::noise::analyse_check $kit [noise_test::trnoise $kit] [noise_test::logs $kit check]]
        lmap corner $noise_test::corners {format %.4f [dict get $result $corner ratio]}
    }
} -result {{1.0094 0.9951 0.9958 0.9980} {0.9914 1.0008 1.0116 0.9892}}

test noise-5.2 {a source of half or twice the right rms fails the check} -body {
    set rows {}
    foreach {name factor} {half 0.5 double 2.0} {
        lassign [noise_test::scaled_check $name $factor] trnoise logs
        lappend rows [noise_test::failure {shoal::noise::analyse_check sky130 $trnoise $logs}] \
            [noise_test::code {shoal::noise::analyse_check sky130 $trnoise $logs}]
    }
    set rows
} -result {{trnoise check: transient rms over the .noise decision noise times F lies outside 1 +- 0.05 at tt 0.507} {SHOAL NOISE CHECK} {trnoise check: transient rms over the .noise decision noise times F lies outside 1 +- 0.05 at tt 2.017} {SHOAL NOISE CHECK}}

test noise-5.3 {a log run with another rms than the source fails} -body {
    set logs [dict replace [noise_test::logs sky130 check] tt [noise_test::stored sky130_check_tt_half]]
    noise_test::failure {shoal::noise::analyse_check sky130 [noise_test::trnoise sky130] $logs}
} -result {trnoise check at tt: the log ran noise_rms 1.360000e-03, the source has 0.00272}

test noise-5.4 {a ratio just inside check_tolerance passes} -body {
    lmap ratio {0.9501 1.0499} {
        lassign [noise_test::check_at $ratio] trnoise logs
        format %.4f [dict get [shoal::noise::analyse_check sky130 $trnoise $logs] tt ratio]
    }
} -result {0.9501 1.0499}

test noise-5.5 {a ratio just past check_tolerance fails} -body {
    lmap ratio {0.9499 1.0501} {
        lassign [noise_test::check_at $ratio] trnoise logs
        if {![catch {shoal::noise::analyse_check sky130 $trnoise $logs} message options]} {
            list passes
        } else {
            set result [lindex [dict get $options -errorcode] 3]
            list $message [lrange [dict get $options -errorcode] 0 2] \
                [format %.4f [dict get $result tt ratio]]
        }
    }
} -result {{{trnoise check: transient rms over the .noise decision noise times F lies outside 1 +- 0.05 at tt 0.950} {SHOAL NOISE CHECK} 0.9499} {{trnoise check: transient rms over the .noise decision noise times F lies outside 1 +- 0.05 at tt 1.050} {SHOAL NOISE CHECK} 1.0501}}

test noise-5.6 {a missing window_rms or too few windows fails} -body {
    set logs [noise_test::logs sky130 check]
    set text [dict get $logs ss_cold_low]
    list [noise_test::failure {shoal::noise::analyse_check sky130 [noise_test::trnoise sky130] \
            [dict replace $logs ss_cold_low [noise_test::removed $text window_rms]]}] \
        [noise_test::failure {shoal::noise::analyse_check sky130 [noise_test::trnoise sky130] \
            [dict replace $logs ss_cold_low [noise_test::replaced $text window_count 3999]]}]
} -result {{trnoise check at ss_cold_low: no 'window_rms' in the log} {trnoise check at ss_cold_low: 3999 windows, the check needs 4000}}

test noise-5.7 {a missing corner log, a garbled spectrum or logs that are not a dict fail} -body {
    set logs [noise_test::logs sg13g2 check]
    set text [noise_test::spectrum_line [dict get $logs tt] 12 "spectrum 12 39810.7 nan 1e-7"]
    list [noise_test::failure {shoal::noise::analyse_check sg13g2 [noise_test::trnoise sg13g2] \
            [dict remove $logs ff_cold_high]}] \
        [noise_test::failure {shoal::noise::analyse_check sg13g2 [noise_test::trnoise sg13g2] \
            [dict replace $logs tt $text]}] \
        [noise_test::failure {shoal::noise::analyse_check sg13g2 [noise_test::trnoise sg13g2] "tt \{open"}]
} -result {{trnoise check: no log at corner 'ff_cold_high'} {trnoise check at tt: spectrum line 12 is garbled: 'spectrum 12 39810.7 nan 1e-7'} {trnoise check: logs are not a dict of corner and log text}}

# ---------------------------------------------------------------------------
# Probit fit
# ---------------------------------------------------------------------------

test noise-6.1 {counts from exact probabilities recover mu and sigma} -body {
    set total 1000000
    set fit [shoal::noise::fit [noise_test::inputs] \
        [noise_test::exact_counts [noise_test::inputs] 1e-4 6e-4 $total] $total]
    list [expr {abs([dict get $fit mu] - 1e-4) < 1e-3 * 6e-4}] \
        [expr {abs([dict get $fit sigma] / 6e-4 - 1) < 1e-3}] \
        [expr {[dict get $fit sigma_error] < 1e-3 * 6e-4}]
} -result {1 1 1}

# Binomial draws of 100 decisions at each input from a fixed seed
test noise-6.2 {drawn counts give a fit within three standard errors} -body {
    expr {srand(7)}
    set highs [lmap input [noise_test::inputs] {
        set p [shoal::noise::Normal [expr {($input + 5e-5) / 6e-4}]]
        set high 0
        for {set draw 0} {$draw < 100} {incr draw} {
            if {rand() < $p} {
                incr high
            }
        }
        set high
    }]
    set fit [shoal::noise::fit [noise_test::inputs] $highs 100]
    list [expr {abs([dict get $fit mu] + 5e-5) < 3 * [dict get $fit mu_error]}] \
        [expr {abs([dict get $fit sigma] - 6e-4) < 3 * [dict get $fit sigma_error]}]
} -result {1 1}

test noise-6.3 {inputs in reverse order give the same fit} -body {
    set highs [noise_test::exact_counts [noise_test::inputs] 1e-4 6e-4 100]
    set forward [shoal::noise::fit [noise_test::inputs] $highs 100]
    set reverse [shoal::noise::fit [lreverse [noise_test::inputs]] [lreverse $highs] 100]
    list [expr {abs([dict get $forward mu] - [dict get $reverse mu]) < 1e-12}] \
        [expr {abs([dict get $forward sigma] / [dict get $reverse sigma] - 1) < 1e-9}]
} -result {1 1}

test noise-6.4 {too few inputs fail} -body {
    noise_test::failure {shoal::noise::fit {-1e-3 -5e-4 0 5e-4} {10 30 50 70} 100}
} -result {fit: too few inputs, 4, the fit needs 5}

test noise-6.5 {counts out of range fail} -body {
    set inputs {-1e-3 -5e-4 0 5e-4 1e-3}
    lmap highs {{-1 30 50 70 90} {10 30 50 70 101} {10 30 50.5 70 90} {10 30 half 70 90}} {
        noise_test::failure {shoal::noise::fit $inputs $highs 100}
    }
} -result {{fit: count '-1' at input -1e-3 is not a whole number from 0 to 100} {fit: count '101' at input 1e-3 is not a whole number from 0 to 100} {fit: count '50.5' at input 0 is not a whole number from 0 to 100} {fit: count 'half' at input 0 is not a whole number from 0 to 100}}

test noise-6.6 {inputs that are not distinct fail} -body {
    list [noise_test::failure {shoal::noise::fit {-1e-3 -5e-4 0 5e-4 5e-4} {10 30 50 70 90} 100}] \
        [noise_test::failure {shoal::noise::fit {-1e-3 -5e-4 0 5e-4 0.0005} {10 30 50 70 90} 100}]
} -result {{fit: inputs are not distinct} {fit: inputs are not distinct}}

test noise-6.7 {all high or all low fails} -body {
    set inputs {-1e-3 -5e-4 0 5e-4 1e-3}
    list [noise_test::failure {shoal::noise::fit $inputs {100 100 100 100 100} 100}] \
        [noise_test::failure {shoal::noise::fit $inputs {0 0 0 0 0} 100}]
} -result {{fit: every decision is high, sigma cannot be fitted} {fit: every decision is low, sigma cannot be fitted}}

test noise-6.8 {fewer than two mixed inputs fail} -body {
    set inputs {-1e-3 -5e-4 0 5e-4 1e-3}
    list [noise_test::failure {shoal::noise::fit $inputs {0 0 37 100 100} 100}] \
        [noise_test::failure {shoal::noise::fit $inputs {0 0 0 100 100} 100}]
} -result {{fit: 1 inputs with both outcomes, sigma cannot be fitted from fewer than 2} {fit: 0 inputs with both outcomes, sigma cannot be fitted from fewer than 2}}

test noise-6.9 {a probability that falls with the input fails} -body {
    noise_test::failure {shoal::noise::fit {-1e-3 -5e-4 0 5e-4 1e-3} {90 70 50 30 10} 100}
} -result {fit: the probability of a high decision does not rise with the input}

test noise-6.10 {a bad total, unequal lists or an input that is not a number fail} -body {
    set inputs {-1e-3 -5e-4 0 5e-4 1e-3}
    list [noise_test::failure {shoal::noise::fit $inputs {10 30 50 70 90} 0}] \
        [noise_test::failure {shoal::noise::fit $inputs {10 30 50 70 90} 100.0}] \
        [noise_test::failure {shoal::noise::fit $inputs {10 30 50 70} 100}] \
        [noise_test::failure {shoal::noise::fit {-1e-3 -5e-4 nan 5e-4 1e-3} {10 30 50 70 90} 100}]
} -result {{fit: the decision count must be a positive whole number, not '0'} {fit: the decision count must be a positive whole number, not '100.0'} {fit: 5 inputs but 4 counts} {fit: input 'nan' is not a number}}

# ---------------------------------------------------------------------------
# Decision probability
# ---------------------------------------------------------------------------

test noise-7.1 {the stored SKY130 decision log lies within the tolerance} -body {
    set result [noise_test::decision sky130 [noise_test::stored sky130_decision]]
    list [dict get $result highs] [noise_test::rounded [list [dict get $result ratio] \
        [dict get $result tolerance] [dict get $result statistical]] 3]
} -result {{5 4 10 29 49 68 88 92 99} {0.955 0.262 0.054}}

test noise-7.2 {the stored SG13G2 decision log lies within the tolerance} -body {
    set result [noise_test::decision sg13g2 [noise_test::stored sg13g2_decision]]
    list [dict get $result highs] [noise_test::rounded [list [dict get $result ratio] \
        [dict get $result tolerance] [dict get $result statistical]] 3]
} -result {{1 13 18 35 44 68 87 95 98} {1.03 0.262 0.054}}

test noise-7.3 {counts just inside the tolerance pass} -body {
    lmap edge {low_inside high_inside} {
        set result [noise_test::decision sky130 \
            [noise_test::decision_with sky130 [noise_test::edge $edge]]]
        set margin [expr {[dict get $result tolerance] - abs([dict get $result ratio] - 1)}]
        list [format %.3f [dict get $result ratio]] [expr {$margin > 0 && $margin < 1e-3}]
    }
} -result {{0.738 1} {1.262 1}}

test noise-7.4 {counts just past the tolerance fail} -body {
    lmap edge {low_past high_past} {
        set text [noise_test::decision_with sky130 [noise_test::edge $edge]]
        if {![catch {noise_test::decision sky130 $text} message options]} {
            list passes
        } else {
            set result [lindex [dict get $options -errorcode] 3]
            set excess [expr {abs([dict get $result ratio] - 1) - [dict get $result tolerance]}]
            list [lrange [dict get $options -errorcode] 0 2] [format %.3f [dict get $result ratio]] \
                [expr {$excess > 0 && $excess < 1e-3}]
        }
    }
} -result {{{SHOAL NOISE DECISION} 0.737 1} {{SHOAL NOISE DECISION} 1.263 1}}

test noise-7.5 {a measured sigma other than the one the log ran fails on the inputs} -body {
    set measured [noise_test::measured sky130]
    dict set measured tt sigma [expr {1.01 * [dict get $measured tt sigma]}]
    noise_test::failure {noise_test::decision sky130 [noise_test::stored sky130_decision] $measured}
} -result {decision run: the log ran input -0.00131004 V where the plan has -0.00132314 V}

test noise-7.6 {a decision still open fails} -body {
    set text [noise_test::replaced [noise_test::stored sky130_decision] decision_4_resolved 97]
    noise_test::failure {noise_test::decision sky130 $text}
} -result {decision run: 3 of 100 decisions at input 4 were still open when OUTP was read}

test noise-7.7 {a wrong count, a count that is not whole or a missing figure fails} -body {
    set text [noise_test::stored sky130_decision]
    list [noise_test::failure {noise_test::decision sky130 [noise_test::replaced $text decision_2_count 99]}] \
        [noise_test::failure {noise_test::decision sky130 [noise_test::replaced $text decision_6_high 88.4]}] \
        [noise_test::failure {noise_test::decision sky130 [noise_test::removed $text decision_8_resolved]}] \
        [noise_test::failure {noise_test::decision sky130 [noise_test::replaced $text decision_0_input nan]}]
} -result {{decision run: input 2 made 99 decisions, the run needs 100} {decision run: decision_6_high is not a whole count: 88.4} {decision run: no 'decision_8_resolved' in the log} {decision run: value of 'decision_0_input' is not a number: nan}}

test noise-7.8 {measured figures without a sigma or with a garbled time fail} -body {
    set measured [noise_test::measured sky130]
    set text [noise_test::stored sky130_decision]
    list [noise_test::failure {noise_test::decision sky130 $text \
            [dict replace $measured tt [dict remove [dict get $measured tt] sigma]]}] \
        [noise_test::failure {noise_test::decision sky130 $text \
            [dict replace $measured tt [dict replace [dict get $measured tt] decision_half -3e-10]]}]
} -result {{decision run: measured figures at 'tt' have no 'sigma'} {decision run: decision_half at 'tt' is not a positive number: '-3e-10'}}

cleanupTests
