# ---------------------------------------------------------------------------
# array.test   tests of the array capacitance procedure
# ---------------------------------------------------------------------------
#
# tests/cases/array/sky130_tt.out and sg13g2_tt.out are the logs of one AC
# run a kit, read here without ngspice. The other files there are hand-made
# copies of the SKY130 log, each broken in the way its first line names.
# The runs of measure below use a stand-in ngspice, a shell script that
# copies the stored log, so that the suite starts no simulation. No test
# runs measure on a real netlist, since the suite has no constraint that
# keeps a run of a minute or more to the full suite.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

namespace eval ::array_test {
    variable cases   [file join $::root tests cases array]
    variable scratch [file join $::root build tests array]
    file delete -force $scratch
    file mkdir $scratch

    # Files that the decks only name
    variable header  [file join $scratch header.sp]
    variable netlist [file join $scratch sar8.spice]
    variable library [file join $scratch cells.spice]
    foreach path [list $header $netlist $library] {
        shoal::spice::write $path "* empty\n"
    }
}

proc ::array_test::stored {{name sky130_tt}} {
    variable cases
    return [shoal::spice::read_text [file join $cases $name.out]]
}

proc ::array_test::figures {{name sky130_tt}} {
    return [shoal::array::read_log [stored $name] $name]
}

proc ::array_test::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# The stored SKY130 log with one printed figure set to a value
proc ::array_test::edited {name value} {
    set text [stored]
    if {![regsub -line "^$name = \\S+\$" $text "$name = $value" text]} {
        error "the stored log prints no '$name'"
    }
    return [shoal::array::read_log $text edited]
}

proc ::array_test::femto {value} {
    return [format %.3f [expr {1e15 * $value}]]
}

# ---------------------------------------------------------------------------
# Groups and nets
# ---------------------------------------------------------------------------

test array-1.1 {the groups are the energy model's, the most significant first} -body {
    shoal::array::groups
} -result {A B C C4 C3 C2 C1 C0 T}

test array-1.2 {every group has its bottom-plate net on either side} -body {
    list [lmap group [shoal::array::groups] {shoal::array::net $group p}] \
        [lmap group [shoal::array::groups] {shoal::array::net $group n}] \
        [shoal::array::top p] [shoal::array::top n]
} -result {{bp_a bp_b bp_c bp_c4 bp_c3 bp_c2 bp_c1 bp_c0 bp_t} {bn_a bn_b bn_c bn_c4 bn_c3 bn_c2 bn_c1 bn_c0 bn_t} top_p top_n}

test array-1.3 {an unknown group or side fails} -body {
    list [array_test::failure {shoal::array::net C5 p}] [array_test::failure {shoal::array::net A q}] \
        [array_test::failure {shoal::array::top x}]
} -result {{unknown group 'C5': the groups are A, B, C, C4, C3, C2, C1, C0, T} {unknown side 'q': p or n} {unknown side 'x': p or n}}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc ::array_test::lines {args} {
    variable header
    variable netlist
    return [split [shoal::array::deck $header $netlist {*}$args] \n]
}

test array-2.1 {the deck forces all 20 nets at VDD/2 with no AC drive, one source a net} -body {
    set lines [array_test::lines]
    set wanted {}
    foreach side {p n} {
        lappend wanted "xdut.[shoal::array::top $side]"
        foreach group [shoal::array::groups] {
            lappend wanted "xdut.[shoal::array::net $group $side]"
        }
    }
    set found {}
    foreach line [lsearch -all -inline -regexp $lines {^V\S+\s+xdut\.}] {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name node
        if {$name ne "V[string range $node 5 end]" || [join [lrange $fields 2 end]] ne "0 dc {vdd/2} ac 0"} {
            lappend found "odd source: $line"
        }
        lappend found $node
    }
    expr {[lsort $found] eq [lsort $wanted] ? "all [llength $found]" : $found}
} -result {all 20}

test array-2.2 {the deck drives each net once at 1 MHz, in 20 AC runs after one operating point} -body {
    set lines [array_test::lines]
    list [llength [lsearch -all -regexp $lines {^\s*ac lin 1 1e6 1e6$}]] \
        [lsearch -all -inline -regexp $lines {^(op|set num_threads=1|foreach .*)$}] \
        [lsearch -all -inline -regexp $lines {^\s*alter vtop_p }]
} -result {4 {{set num_threads=1} op {foreach group a b c c4 c3 c2 c1 c0 t} {foreach group a b c c4 c3 c2 c1 c0 t} {foreach group a b c c4 c3 c2 c1 c0 t} {foreach group a b c c4 c3 c2 c1 c0 t}} {{alter vtop_p acmag=1} {alter vtop_p acmag=0}}}

test array-2.3 {the deck begins with its title, the header and the netlist} -body {
    set lines [array_test::lines]
    list [string match "\\* *" [lindex $lines 0]] [lrange $lines 1 2]
} -result [list 1 [list ".include $::array_test::header" ".include $::array_test::netlist"]]

test array-2.4 {the route capacitors only above 0, the library only when given} -body {
    set rows {}
    foreach arguments [list {} {-route 0} {-route 1e-18} [list -route 1.368576e-13 -library $array_test::library]] {
        set lines [array_test::lines {*}$arguments]
        lappend rows [list [lsearch -all -inline -glob $lines "Croute_*"] \
            [llength [lsearch -all -glob $lines ".include $array_test::library"]]]
    }
    set rows
} -result {{{} 0} {{} 0} {{{Croute_p xdut.top_p 0 1e-18} {Croute_n xdut.top_n 0 1e-18}} 0} {{{Croute_p xdut.top_p 0 1.369e-13} {Croute_n xdut.top_n 0 1.369e-13}} 1}}

test array-2.5 {a negative or garbled route, a missing file or an unknown option fails} -body {
    list [array_test::failure {array_test::lines -route -1e-18}] \
        [array_test::failure {array_test::lines -route 1e-13F}] \
        [array_test::failure {array_test::lines -library [file join $array_test::scratch none.spice]}] \
        [array_test::failure {shoal::array::deck [file join $array_test::scratch none.sp] $array_test::netlist}] \
        [array_test::failure {array_test::lines -kit sky130}]
} -result {{the route capacitance must be a number of farads, 0 or more, not '-1e-18'} {the route capacitance must be a number of farads, 0 or more, not '1e-13F'} {library build/tests/array/none.spice is missing} {header build/tests/array/none.sp is missing} {array: unknown option '-kit': known are -library, -route, -nodeset}}

test array-2.6 {the nodesets of a settling run are included when given} -body {
    set path [file join $array_test::scratch given.nodeset]
    shoal::spice::write $path ".nodeset v(done) = 1.8\n"
    list [lsearch -all -inline -glob [array_test::lines -nodeset $path] ".include *given.nodeset"] \
        [array_test::failure {array_test::lines -nodeset [file join $array_test::scratch none.nodeset]}]
} -result [list [list ".include [file join $::array_test::scratch given.nodeset]"] {nodeset file build/tests/array/none.nodeset is missing}]

test array-2.7 {the settling deck holds the same sources under a transient operating point} -body {
    set settle [split [shoal::array::settle_deck $array_test::header $array_test::netlist -route 1e-13] \n]
    set ac     [array_test::lines -route 1e-13]
    list [expr {[lsearch -all -inline -regexp $settle {^V}] eq [lsearch -all -inline -regexp $ac {^V}]}] \
        [lsearch -all -inline -glob $settle "Croute_p *"] \
        [lsearch -all -inline -regexp $settle {^(optran|op|wrnodev|ac|alter)( .*)?$}]
} -result {1 {{Croute_p xdut.top_p 0 1e-13}} {{optran 0 0 0 1n 200n 0} op {wrnodev array.ic}}}

test array-2.8 {node voltages become nodesets, and a garbled or empty file fails} -body {
    set text "* Intermediate Transient Solution\n.ic v(xdut.top_p) = 0.9\n.ic v(xdut.xlogic.stage\[0\].x) = -1.5e-05\n"
    list [shoal::array::nodesets $text] \
        [array_test::failure {shoal::array::nodesets ".ic v(done) = 1.8V\n"}] \
        [array_test::failure {shoal::array::nodesets "* Intermediate Transient Solution\n"}]
} -result [list ".nodeset v(xdut.top_p) = 0.9\n.nodeset v(xdut.xlogic.stage\[0\].x) = -1.5e-05\n" \
    {array.ic: voltage of v(done) is not a number: 1.8V} {array.ic: no node voltage}]

# ---------------------------------------------------------------------------
# Stored logs
# ---------------------------------------------------------------------------

test array-3.1 {the stored SKY130 log: groups, bottom plates, Cp and total of both sides} -body {
    set figures [array_test::figures]
    list [lmap group [shoal::array::groups] {array_test::femto [dict get $figures top p $group]}] \
        [lmap group {A C4 T} {array_test::femto [dict get $figures bottom p $group]}] \
        [lmap group {A C4 T} {array_test::femto [dict get $figures bottom n $group]}] \
        [array_test::femto [dict get $figures cp p]] [array_test::femto [dict get $figures cp n]] \
        [array_test::femto [dict get $figures total p]]
} -result {{1764.000 1764.000 1764.000 882.000 441.000 220.500 110.250 55.125 55.125} {13.174 7.627 11.862} {14.516 8.163 11.862} 190.549 190.549 7246.549}

test array-3.2 {the stored SG13G2 log} -body {
    set figures [array_test::figures sg13g2_tt]
    list [array_test::femto [dict get $figures top n A]] [array_test::femto [dict get $figures top n T]] \
        [array_test::femto [dict get $figures bottom p A]] [array_test::femto [dict get $figures bottom n A]] \
        [array_test::femto [dict get $figures cp p]] [array_test::femto [dict get $figures total n]]
} -result {1324.544 41.392 15.422 15.805 144.547 5442.723}

test array-3.3 {the hand-made broken logs fail naming the figure or the line} -body {
    lmap name {missing_figure garbled negative_cp zero_group error_line} {
        array_test::failure {array_test::figures $name}
    }
} -result {{missing_figure: no 'bottom_n_c3' in the log} {garbled: value of 'top_p_c4' is not a number: 8.82000Oe-13} {negative_cp: Cp of side p is negative, -1e-15 F: the total_p of 7.055e-12 F is less than the groups' 7.056e-12 F} {zero_group: top_p_c2 is not positive: 0.000000e+00} {error_line: ngspice reported 'Error: no such device or model name vbp_c3'}}

test array-3.4 {a group's capacitance just above zero passes, zero or below fails, on the top and the bottom plate} -body {
    list [array_test::femto [dict get [array_test::edited top_n_t 1e-21] top n T]] \
        [array_test::failure {array_test::edited top_n_t 0}] \
        [array_test::failure {array_test::edited top_n_t -1e-21}] \
        [array_test::femto [dict get [array_test::edited bottom_p_a 1e-21] bottom p A]] \
        [array_test::failure {array_test::edited bottom_p_a 0}] \
        [array_test::failure {array_test::edited bottom_p_a -1e-21}]
} -result {0.000 {edited: top_n_t is not positive: 0} {edited: top_n_t is not positive: -1e-21} 0.000 {edited: bottom_p_a is not positive: 0} {edited: bottom_p_a is not positive: -1e-21}}

# Side n's groups of the stored log sum to 7.056 pF
test array-3.5 {a total equal to the groups gives Cp 0, a hair below fails, on side n} -body {
    list [dict get [array_test::edited total_n 7.056e-12] cp n] \
        [array_test::failure {array_test::edited total_n 7.05599e-12}]
} -result {0.0 {edited: Cp of side n is negative, -1e-17 F: the total_n of 7.05599e-12 F is less than the groups' 7.056e-12 F}}

test array-3.6 {a repeated, unknown, non-finite or empty figure fails} -body {
    set text [array_test::stored]
    list [array_test::failure {shoal::array::read_log "$text\ntop_n_b = 1.764000e-12\n" repeated}] \
        [array_test::failure {shoal::array::read_log "$text\ntop_n_c5 = 1.764000e-12\n" unknown}] \
        [array_test::failure {array_test::edited total_p nan}] \
        [array_test::failure {array_test::edited total_p inf}] \
        [array_test::failure {array_test::edited bottom_n_t ""}] \
        [array_test::failure {shoal::array::read_log "" empty}]
} -cleanup {
    unset text
} -result {{repeated: 'top_n_b' is printed twice} {unknown: unknown figure 'top_n_c5'} {edited: value of 'total_p' is not a number: nan} {edited: value of 'total_p' is not a number: inf} {edited: value of 'bottom_n_t' is not a number: } {empty: no 'top_p_a' in the log}}

test array-3.7 {an aborted operating point fails} -body {
    array_test::failure {shoal::array::read_log "[array_test::stored]\nop simulation(s) aborted\n" aborted}
} -result {aborted: ngspice reported 'op simulation(s) aborted'}

# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------

# Group A is 32 units of unit_w by unit_l um.
#
# SKY130's sky130_fd_pr__cap_mim_m3_1 (combined/continuous/models_capacitors
# in the kit) is C = sw_cap_mim_ca (w + dw) (l + dw) with dw =
# sw_cap_mim_dw in um, that is an area term ca w l, a perimeter term
# ca dw (w + l) and a corner ca dw^2. At the nom corner of tt,
# sw_cap_mim_ca is 2e-15 F/um^2 and sw_cap_mim_dw 1.5e-7 m. The kit's
# rescap files also set camimc 2.00e-15 F/um^2 and cpmimc 0.19e-15 F/um,
# which the subcircuit does not use.
#
# SG13G2's cap_cmim is the ngspice capacitor model cmim_core, C = CJ w l
# + 2 CJSW (w + l), with CJ = cap_carea, 1.5e-15 F/um^2 in the library
# cap_typ of cornerCAP.lib, and CJSW 40e-18 F/um in capacitors_mod.lib.
# At 27 C, its TNOM, TC1 and TC2 drop out, and the 55 mOhm in series is
# negligible at 1 MHz.
proc ::array_test::hand {kit} {
    set values [shoal::params::read $kit]
    set w [shoal::params::lookup $values unit_w]
    set l [shoal::params::lookup $values unit_l]
    switch $kit {
        sky130 {
            set area 2e-15
            set grow 0.15
            set unit [expr {$area * ($w + $grow) * ($l + $grow)}]
        }
        sg13g2 {
            set area      1.5e-15
            set perimeter 40e-18
            set unit [expr {$area * $w * $l + 2 * $perimeter * ($w + $l)}]
        }
    }
    return [expr {32 * $unit}]
}

# Measured over hand, and whether it lies within 2 %
proc ::array_test::against {kit measured} {
    set ratio [expr {$measured / [hand $kit]}]
    return [list [format %.4f $ratio] [expr {abs($ratio - 1) <= 0.02}]]
}

test array-4.1 {group A of SKY130 at tt is the hand figure of the MIM model within 2 %} -body {
    list [array_test::femto [array_test::hand sky130]] \
        [array_test::against sky130 [dict get [array_test::figures sky130_tt] top p A]] \
        [array_test::against sky130 [dict get [array_test::figures sky130_tt] top n A]]
} -result {1764.000 {1.0000 1} {1.0000 1}}

test array-4.2 {group A of SG13G2 at tt is the hand figure of cap_cmim within 2 %} -body {
    list [array_test::femto [array_test::hand sg13g2]] \
        [array_test::against sg13g2 [dict get [array_test::figures sg13g2_tt] top p A]] \
        [array_test::against sg13g2 [dict get [array_test::figures sg13g2_tt] top n A]]
} -result {1324.544 {1.0000 1} {1.0000 1}}

test array-4.3 {the hand check passes 1.99 % off and fails 2.01 % off, either way} -body {
    set hand [array_test::hand sky130]
    lmap share {1.0199 1.0201 0.9801 0.9799} {
        lindex [array_test::against sky130 [expr {$share * $hand}]] 1
    }
} -result {1 0 1 0}

# ---------------------------------------------------------------------------
# Runs with a stand-in ngspice
# ---------------------------------------------------------------------------

# A folder holding an ngspice script that writes array.ic in the settling
# run and copies LOG in the AC run, then exits with STATUS, and with NAME's
# log removed when told
proc ::array_test::stand_in {name log {status 0} {remove ""}} {
    variable scratch
    set bin [file join $scratch $name bin]
    file mkdir $bin
    set script [file join $bin ngspice]
    shoal::spice::write $script [join [list \
        "#!/bin/sh" \
        "case \"\$2\" in" \
        "  array_settle.sp) printf '* Intermediate Transient Solution\\n.ic v(done) = 1.8\\n' > array.ic ;;" \
        "  array.sp) cat [list [file join $::array_test::cases $log.out]] ;;" \
        "esac" \
        [expr {$remove ne "" ? "rm -f $remove.log" : ""}] \
        "exit $status"] \n]\n
    file attributes $script -permissions 0755
    return $bin
}

proc ::array_test::measure {bin name} {
    variable scratch
    variable header
    variable netlist
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    array unset ::auto_execs
    set status [catch {shoal::array::measure [file join $scratch $name run] $header $netlist -route 1e-13} result]
    set ::env(PATH) $saved
    array unset ::auto_execs
    return $result
}

test array-5.1 {measure runs both decks and reads the AC log} -body {
    set result [array_test::measure [array_test::stand_in good sky130_tt] good]
    set folder [file join $array_test::scratch good run]
    list [array_test::femto [dict get $result top p A]] [array_test::femto [dict get $result cp n]] \
        [lsort [glob -tails -directory $folder *]] \
        [shoal::spice::read_text [file join $folder array.nodeset]] \
        [llength [lsearch -all -glob [split [shoal::spice::read_text [file join $folder array.sp]] \n] \
            ".include *array.nodeset"]]
} -result {1764.000 190.549 {array.ic array.log array.nodeset array.sp array_settle.log array_settle.sp} {.nodeset v(done) = 1.8
} 1}

test array-5.2 {an exit status, an error line or a missing log fails the run} -body {
    list [array_test::measure [array_test::stand_in status sky130_tt 1] status] \
        [array_test::measure [array_test::stand_in error error_line] error] \
        [array_test::measure [array_test::stand_in lost sky130_tt 0 array_settle] lost]
} -result {{ngspice exited with status 1 on build/tests/array/status/run/array_settle.sp (see build/tests/array/status/run/array_settle.log)} {build/tests/array/error/run/array.log: ngspice reported 'Error: no such device or model name vbp_c3'} {ngspice left no log build/tests/array/lost/run/array_settle.log}}

test array-5.3 {no ngspice on the PATH fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    array unset ::auto_execs
} -body {
    shoal::array::measure [file join $array_test::scratch none] $array_test::header $array_test::netlist
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {ngspice is not on the PATH}

# ---------------------------------------------------------------------------
# Energy model
# ---------------------------------------------------------------------------

# Ideal capacitances in farads, units of 55.125 fF, no bottom plate, no Cp
proc ::array_test::ideal {} {
    set top {}
    set bottom {}
    foreach group [shoal::array::groups] count [dict get [shoal::energy::ideal asymmetric 8] units] {
        lappend top $group [expr {$count * 55.125e-15}]
        lappend bottom $group 0.0
    }
    return [dict create top [dict create p $top n $top] bottom [dict create p $bottom n $bottom] \
        cp {p 0.0 n 0.0}]
}

test array-6.1 {on ideal values the model's array gives the ideal array's codes} -body {
    set measured [shoal::array::model [array_test::ideal] 4]
    set reference [shoal::energy::ideal asymmetric 8 -sampled 4]
    lmap input {-0.97 -0.61 -0.2 0.004 0.33 0.72 0.99} {
        list [dict get [shoal::energy::convert $measured asymmetric $input] code] \
            [dict get [shoal::energy::convert $reference asymmetric $input] code]
    }
} -result {{7 7} {52 52} {103 103} {128 128} {168 168} {217 217} {250 250}}

test array-6.2 {the model takes the stored log's values, k and all} -body {
    set array [shoal::array::model [array_test::figures] 4]
    list [dict get $array sampled] [array_test::femto [dict get $array cp p]] \
        [array_test::femto [lindex [dict get $array bottom n] 0]]
} -result {4 190.549 14.516}

test array-6.3 {capacitances without Cp fail} -body {
    array_test::failure {shoal::array::model [dict remove [array_test::ideal] cp] 4}
} -result {the capacitances have no 'cp'}

cleanupTests
