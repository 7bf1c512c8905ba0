# ---------------------------------------------------------------------------
# mismatch.test   capacitor mismatch step of the sizer
# ---------------------------------------------------------------------------
#
# The stored logs tests/cases/cap_mismatch_KIT_seed_N.out are the ngspice
# logs of shoal::mismatch::run KIT build/sizer/mismatch/KIT, each with a
# first line that says so. Only tests mismatch-6.x run ngspice, and every
# hand check reads the kit's model files under the PDK root.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

set scratch [file join $root build tests mismatch]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    global root
    return [::shoal::spice::read_text [file join $root tests cases $name]]
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Stored logs of one kit, as a dict of run name and text
proc stored {kit} {
    set logs [dict create]
    foreach seed {1 2 3 4} {
        dict set logs seed_$seed [read_case cap_mismatch_${kit}_seed_$seed.out]
    }
    return $logs
}

# Figures of a result, rounded for comparison
proc summary {result} {
    set hand [dict get $result hand]
    list [format %.4f [dict get $result a_c]] [format %.4f [dict get $result spread]] \
        [format %.4f [dict get $result unit_coefficient]] \
        [lmap size [dict get $result sizes] {
            list [dict get $size w] [dict get $size pairs] [format %.4f [expr {100 * [dict get $size sigma]}]]
        }] \
        [list [dict get $hand w] [dict get $hand parameter] [format %.4f [expr {100 * [dict get $hand sigma_hand]}]] \
            [format %.3f [dict get $hand ratio]]]
}

# Each line of a log passed through a command
proc edit_lines {text command} {
    set lines {}
    foreach line [split $text \n] {
        lappend lines [{*}$command $line]
    }
    return [join $lines \n]
}

# Capacitances of side a in a log, by pair
proc sides_a {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(c_\d+_\d+)_a = (\S+)$} $line -> pair value]} {
            dict set values $pair $value
        }
    }
    return $values
}

# Side b set equal to side a, as a run without mismatch prints
proc matched {text} {
    set values [sides_a $text]
    edit_lines $text [list apply {{values line} {
        if {[regexp {^(c_\d+_\d+)_b = } $line -> pair]} {
            return "${pair}_b = [dict get $values $pair]"
        }
        return $line
    }} $values]
}

# Side b moved to twice its distance from side a
proc doubled {text} {
    set values [sides_a $text]
    edit_lines $text [list apply {{values line} {
        if {[regexp {^(c_\d+_\d+)_b = (\S+)$} $line -> pair value]} {
            return [format "%s_b = %.10e" $pair [expr {2 * $value - [dict get $values $pair]}]]
        }
        return $line
    }} $values]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

test mismatch-1.1 {the SKY130 deck holds titled models with mismatch on, the seed and 300 unit lines} -body {
    set deck [shoal::mismatch::deck sky130 3]
    list [lindex [split $deck \n] 0] \
        [regexp -line {^\.param MC_MM_SWITCH=1$} $deck] [regexp -line {^\.option seed=3$} $deck] \
        [regexp -all -line {^XC_1_\d+_[ab] +a +n_1_\d+_[ab] +sky130_fd_pr__cap_mim_m3_1 w=2 l=2$} $deck] \
        [regexp -all -line {^XC_2_\d+_[ab] .* w=4 l=4$} $deck] \
        [regexp -all -line {^XC_3_\d+_[ab] .* w=8 l=8$} $deck] \
        [regexp -all -line {^VS_\d+_\d+_[ab] +n_\d+_\d+_[ab] +0 +0$} $deck] \
        [regexp -line {^ac lin 1 1e6 1e6$} $deck]
} -result {{* cap_mismatch, sky130, seed 3} 1 1 100 100 100 300 1}

test mismatch-1.2 {the SG13G2 deck takes the mismatch library and lengths in u} -body {
    set deck [shoal::mismatch::deck sg13g2 1]
    list [regexp -line {cornerCAP.lib cap_typ_mismatch$} $deck] \
        [regexp -all -line {^XC_\d+_\d+_[ab] .* cap_cmim w=2.5u l=2.5u$} $deck] \
        [regexp -all -line {^XC_\d+_\d+_[ab] .* cap_cmim w=5u l=5u$} $deck] \
        [regexp -all -line {^XC_\d+_\d+_[ab] .* cap_cmim w=10u l=10u$} $deck] \
        [regexp -line {^\.csparam pairs = 50$} $deck]
} -result {1 100 100 100 1}

# ---------------------------------------------------------------------------
# Stored logs
# ---------------------------------------------------------------------------

test mismatch-2.1 {the stored SKY130 logs give A_C of 0.61 % um} -body {
    summary [shoal::mismatch::analyse sky130 [stored sky130]]
} -result {0.6149 0.0383 0.4348 {{2 200 0.3042} {4 200 0.1596} {8 200 0.0781}} {4 4.700e-03 0.1602 0.997}}

test mismatch-2.2 {the stored SG13G2 logs give A_C of 1.43 % um} -body {
    summary [shoal::mismatch::analyse sg13g2 [stored sg13g2]]
} -result {1.4267 0.0322 1.0088 {{2.5 200 0.5743} {5 200 0.2761} {10 200 0.1467}} {5 0.01 0.2828 0.976}}

test mismatch-2.3 {the result holds the keys the sizer reads} -body {
    set result [shoal::mismatch::analyse sky130 [stored sky130]]
    list [lsort [dict keys $result]] [lsort [dict keys [lindex [dict get $result sizes] 0]]] \
        [lsort [dict keys [dict get $result hand]]]
} -result {{a_c hand kit sizes spread unit_coefficient} {a_c l pairs sigma w} {area l name parameter ratio sigma_bench sigma_hand w}}

# ---------------------------------------------------------------------------
# Broken logs
# ---------------------------------------------------------------------------

test mismatch-3.1 {a log lacking one sample fails} -body {
    set logs [stored sky130]
    dict set logs seed_2 [regsub -line {^c_2_17_b = .*$} [dict get $logs seed_2] ""]
    shoal::mismatch::analyse sky130 $logs
} -returnCodes error -result {sky130 mismatch run seed_2: no 'c_2_17_b' in the log}

test mismatch-3.2 {a garbled number fails} -body {
    set logs [stored sg13g2]
    dict set logs seed_3 [regsub -line {^(c_1_9_a = \d\.\d\d)\d} [dict get $logs seed_3] {\1x}]
    shoal::mismatch::analyse sg13g2 $logs
} -returnCodes error -match glob -result {sg13g2 mismatch run seed_3: value of 'c_1_9_a' is not a number: *x*}

test mismatch-3.3 {pairs without spread fail instead of giving A_C = 0} -body {
    set logs [stored sky130]
    foreach name [dict keys $logs] {
        dict set logs $name [matched [dict get $logs $name]]
    }
    shoal::mismatch::analyse sky130 $logs
} -returnCodes error -result {sky130 mismatch: pairs of 2 um x 2 um show no spread (sigma of dC/C 0.0), so the runs had mismatch switched off}

test mismatch-3.4 {the made-up kit nokit fails} -body {
    list [catch {shoal::mismatch::analyse nokit [stored sky130]} one] $one \
        [catch {shoal::mismatch::run nokit [file join $scratch nokit]} two] $two \
        [catch {shoal::mismatch::hand nokit 4 4 0.001} three] $three
} -match glob -result {1 {unknown kit 'nokit': known kits are *} 1 {unknown kit 'nokit': known kits are *} 1 {unknown kit 'nokit': known kits are *}}

test mismatch-3.5 {a missing run fails} -body {
    shoal::mismatch::analyse sky130 [dict remove [stored sky130] seed_3]
} -returnCodes error -result {sky130 mismatch: no log of run seed_3}

test mismatch-3.6 {a log of another kit's sizes fails} -body {
    set logs [stored sky130]
    dict set logs seed_1 [dict get [stored sg13g2] seed_1]
    shoal::mismatch::analyse sky130 $logs
} -returnCodes error -result {sky130 mismatch run seed_1: w_1 is 2.5 um, the plan 2 um}

test mismatch-3.7 {a log of fewer pairs fails} -body {
    set logs [stored sg13g2]
    dict set logs seed_4 [regsub -line {^pairs = .*$} [dict get $logs seed_4] "pairs = 4.9000000000e+01"]
    shoal::mismatch::analyse sg13g2 $logs
} -returnCodes error -result {sg13g2 mismatch run seed_4: the log holds 3 sizes of 49 pairs, the plan 3 sizes of 50 pairs}

test mismatch-3.8 {twice the spread in the bench fails the hand check} -body {
    set logs [stored sky130]
    foreach name [dict keys $logs] {
        dict set logs $name [doubled [dict get $logs $name]]
    }
    shoal::mismatch::analyse sky130 $logs
} -returnCodes error -match glob -result {sky130 mismatch: at 4 um x 4 um the bench gives sigma(dC/C) = 0.319* %, the hand calculation from sw_mm_cmim = 4.700e-03 gives 0.1602 %, a ratio of 1.99*, more than 20 % from 1}

# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

# sigma(dC/C) of a pair is sqrt(2) times that of one capacitor.
#   sky130  sqrt(2) x 0.0047 / (4 + 0.15)  at 4 um x 4 um, 0.15 um being
#           sw_cap_mim_dw of parameters_cap_nom.spice
#   sg13g2  sqrt(2) x 0.01 / 5             at 5 um x 5 um
proc by_hand {kit} {
    return [dict get {sky130 {4 0.0016016394561815775} sg13g2 {5 0.0028284271247461905}} $kit]
}

test mismatch-4.1 {the parameters read from the model files} -body {
    set sky130 [shoal::mismatch::parameter sky130]
    set sg13g2 [shoal::mismatch::parameter sg13g2]
    list [dict get $sky130 name] [dict get $sky130 value] [format %.4f [dict get $sky130 bias]] \
        [dict get $sg13g2 name] [dict get $sg13g2 value] [dict get $sg13g2 bias]
} -result {sw_mm_cmim 4.700e-03 0.1500 cap_carea_mm 0.01 0.0}

test mismatch-4.2 {the hand sigma of a pair at the unit size of each kit} -body {
    lmap kit {sky130 sg13g2} {
        lassign [by_hand $kit] side sigma
        set check [shoal::mismatch::hand $kit $side $side $sigma]
        list [expr {abs([dict get $check sigma_hand] / $sigma - 1) < 1e-12}] [dict get $check ratio]
    }
} -result {{1 1.0} {1 1.0}}

test mismatch-4.3 {a bench sigma 19.9 % above or below the hand sigma passes} -body {
    lmap kit {sky130 sg13g2} {
        lassign [by_hand $kit] side sigma
        lmap ratio {1.199 0.801} {
            format %.3f [dict get [shoal::mismatch::hand $kit $side $side [expr {$ratio * $sigma}]] ratio]
        }
    }
} -result {{1.199 0.801} {1.199 0.801}}

test mismatch-4.4 {a bench sigma 20.1 % above or below the hand sigma fails} -body {
    lmap kit {sky130 sg13g2} {
        lassign [by_hand $kit] side sigma
        lmap ratio {1.201 0.799} {
            catch {shoal::mismatch::hand $kit $side $side [expr {$ratio * $sigma}]} message
            string match "*a ratio of $ratio, more than 20 % from 1" $message
        }
    }
} -result {{1 1} {1 1}}

test mismatch-4.5 {a factor of 2 or of sqrt(2) either way fails} -body {
    lassign [by_hand sg13g2] side sigma
    lmap ratio [list 2 0.5 [expr {sqrt(2)}] [expr {sqrt(0.5)}]] {
        catch {shoal::mismatch::hand sg13g2 $side $side [expr {$ratio * $sigma}]} message
        regexp {a ratio of (\S+), more than 20 % from 1$} $message -> value
        set value
    }
} -result {2.000 0.500 1.414 0.707}

# Copies of the model files with one edit, under a root of their own
proc edited_root {name kit file from to} {
    global scratch
    set folder [dict get {
        sky130 {sky130A libs.tech combined continuous}
        sg13g2 {ihp-sg13g2 libs.tech ngspice models}
    } $kit]
    set source [file join [::shoal::kit::pdk_root] {*}$folder]
    set target [file join $scratch $name {*}$folder]
    set files [dict get {
        sky130 {models_capacitors.spice models_global.spice parameters_cap_nom.spice}
        sg13g2 {capacitors_mod_mismatch.lib}
    } $kit]
    foreach part $files {
        set text [::shoal::spice::read_text [file join $source $part]]
        if {$part eq $file} {
            if {[string first $from $text] < 0} {
                error "$part has no '$from' to edit"
            }
            set text [string map [list $from $to] $text]
        }
        write_text [file join $target $part] $text
    }
    return [file join $scratch $name]
}

test mismatch-4.6 {a model file without the parameter fails clearly} -body {
    set models [edited_root global sky130 models_global.spice "sw_mm_cmim = " "sw_mm_cmim_old = "]
    shoal::mismatch::hand sky130 4 4 0.0016 $models
} -returnCodes error -match glob -result {*/models_global.spice: no value of sw_mm_cmim could be read}

test mismatch-4.7 {a model of another formula fails clearly} -body {
    set models [edited_root formula sky130 models_capacitors.spice "sw_mm_cmim/sqrt(wc*lc*mult)" "sw_mm_cmim/sqrt(mult)"]
    shoal::mismatch::hand sky130 4 4 0.0016 $models
} -returnCodes error -match glob -result {*/models_capacitors.spice: cap_mim_m3_1 has no 'carea = *', the formula of the hand calculation}

test mismatch-4.8 {a model of twice the parameter fails the stored bench} -body {
    set models [edited_root twice sg13g2 capacitors_mod_mismatch.lib "agauss(1, 0.01," "agauss(1, 0.02,"]
    list [dict get [shoal::mismatch::parameter sg13g2 $models] value] [catch {shoal::mismatch::hand sg13g2 5 5 0.002761491075572472 $models} message] $message
} -result {0.02 1 {sg13g2 mismatch: at 5 um x 5 um the bench gives sigma(dC/C) = 0.2761 %, the hand calculation from cap_carea_mm = 0.02 gives 0.5657 %, a ratio of 0.488, more than 20 % from 1}}

# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

# 1/sqrt(W L) of 1, 0.5 and 0.25 against sigma of 1, 0.52 and 0.24 %:
#   A_C    = (0.01 + 0.0026 + 0.0006) / (1 + 0.25 + 0.0625) = 1.005714 % um
#   sizes  1.00, 1.04 and 0.96 % um, the last 4.545 % below the fit
test mismatch-5.1 {the fit through the origin against a hand case} -body {
    set fit [shoal::mismatch::fit {{w 1 l 1 sigma 0.01} {w 2 l 2 sigma 0.0052} {w 4 l 4 sigma 0.0024}}]
    list [format %.6f [dict get $fit a_c]] [format %.5f [dict get $fit spread]] \
        [lmap size [dict get $fit sizes] {format %.2f [dict get $size a_c]}]
} -result {1.005714 0.04545 {1.00 1.04 0.96}}

test mismatch-5.2 {sizes of unequal sides take the product} -body {
    set fit [shoal::mismatch::fit {{w 1 l 4 sigma 0.005} {w 2 l 8 sigma 0.0025}}]
    list [format %.6f [dict get $fit a_c]] [format %.6f [dict get $fit spread]]
} -result {1.000000 0.000000}

test mismatch-5.3 {a fit of one size is refused} -body {
    shoal::mismatch::fit {{w 4 l 4 sigma 0.002}}
} -returnCodes error -result {the fit needs two sizes or more, not 1}

test mismatch-5.4 {the sample standard deviation of four values} -body {
    list [format %.6f [::shoal::mismatch::deviation {1 -1 1 -1}]] [format %.6f [::shoal::mismatch::deviation {2 4 4 4 5 5 7 9}]]
} -result {1.154701 2.138090}

# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

test mismatch-6.1 {a SKY130 run repeats the stored figures} -body {
    expr {[shoal::mismatch::run sky130 [file join $scratch sky130]] eq [shoal::mismatch::analyse sky130 [stored sky130]]}
} -result 1

test mismatch-6.2 {an SG13G2 run repeats the stored figures} -body {
    expr {[shoal::mismatch::run sg13g2 [file join $scratch sg13g2]] eq [shoal::mismatch::analyse sg13g2 [stored sg13g2]]}
} -result 1

# The header with mismatch off, as a wrong header would give it
test mismatch-6.3 {runs with mismatch off fail on both kits} -body {
    lmap {kit from to} {sky130 MC_MM_SWITCH=1 MC_MM_SWITCH=0 sg13g2 _mismatch ""} {
        set jobs {}
        foreach seed {1 2 3 4} {
            set deck [shoal::mismatch::deck $kit $seed]
            if {[string first $from $deck] < 0} {
                error "the $kit deck has no '$from'"
            }
            lappend jobs seed_$seed [string map [list $from $to] $deck]
        }
        set logs [::shoal::spice::batch $kit [file join $scratch off_$kit] $jobs 3]
        catch {shoal::mismatch::analyse $kit $logs} message
        set message
    }
} -result {{sky130 mismatch: pairs of 2 um x 2 um show no spread (sigma of dC/C 0.0), so the runs had mismatch switched off} {sg13g2 mismatch: pairs of 2.5 um x 2.5 um show no spread (sigma of dC/C 0.0), so the runs had mismatch switched off}}

cleanupTests
