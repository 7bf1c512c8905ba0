# ---------------------------------------------------------------------------
# energy_spice.test   energy model against an ngspice testbench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

set scratch [file join $root build tests energy_spice]
file mkdir $scratch

# ---------------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------------

# Each step settles for 4 ns against time constants under 0.1 ns. A switch
# opens at the step and the next closes 0.2 ns later, so no two supplies
# ever meet on a plate. Each compare is read 0.3 ns before the next step.
set vref     1.8
set timing   {track 5e-9 release 6e-9 step 4e-9 gap 0.2e-9 edge 0.05e-9 read 0.3e-9}
set supplies {vss 0 vcm vcm vref vref}

proc seconds {time} {
    return [format %.6g $time]
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Control of the switch from one plate to one target, from the plate's list
# of time and level
proc control {changes target} {
    global vref timing
    dict with timing {}
    set state [expr {[lindex $changes 1] eq $target}]
    set points [list 0 [expr {$state * $vref}]]
    foreach {time level} [lrange $changes 2 end] {
        set next [expr {$level eq $target}]
        if {$next && !$state} {
            lappend points [seconds [expr {$time + $gap}]] 0 [seconds [expr {$time + $gap + $edge}]] $vref
        } elseif {$state && !$next} {
            lappend points [seconds $time] $vref [seconds [expr {$time + $edge}]] 0
        }
        set state $next
    }
    return "PWL([join $points { }])"
}

# Deck of one conversion built from the model's moves. Returns the deck's
# path and its count of compares.
proc write_deck {name array scheme input moves} {
    global vref timing supplies
    dict with timing {}
    set rest   [expr {$scheme eq "conventional" ? "vss" : "vcm"}]
    set groups [dict get $array groups]

    # Bottom-sampled groups, from T upwards
    set sampled {}
    set left [dict get $array sampled]
    foreach group [lreverse $groups] count [lreverse [dict get $array units]] {
        if {$left > 0} {
            lappend sampled $group
            incr left -$count
        }
    }
    if {$left != 0} {
        error "the testbench samples whole groups only"
    }

    set lines [list "* energy check, $name" \
        ".model switch sw vt=[expr {$vref / 2}] vh=0.1 ron=100 roff=1e12" \
        "Vref vref 0 $vref" "Vcm vcm 0 [expr {$vref / 2}]" "Ediff diff 0 tp tn 1" \
        "Vgtop gtop 0 PWL(0 $vref [seconds $track] $vref [seconds [expr {$track + $edge}]] 0)"]
    foreach side {p n} sign {1 -1} {
        lappend lines \
            "Vin$side in$side 0 [expr {$vref / 2 + $sign * $input * $vref / 2}]" \
            "Cp$side t$side 0 [dict get $array cp $side]" \
            "Stop$side t$side in$side gtop 0 switch"

        foreach group $groups top [dict get $array top $side] bottom [dict get $array bottom $side] {
            set plate b${side}_$group
            set targets $supplies
            if {$group in $sampled} {
                dict set targets in$side in$side
                set changes [list 0 in$side $release $rest]
            } else {
                set changes [list 0 $rest]
            }
            set time $release
            foreach move $moves {
                set time [expr {$time + $step}]
                foreach switching $move {
                    lassign $switching moved where level
                    if {$moved eq $group && $where eq $side} {
                        lappend changes $time $level
                    }
                }
            }

            lappend lines "Ctop_$plate t$side $plate $top" "Cbottom_$plate $plate 0 $bottom"
            dict for {target end} $targets {
                lappend lines "S${target}_$plate $plate $end g${target}_$plate 0 switch" \
                    "Vg${target}_$plate g${target}_$plate 0 [control $changes $target]"
            }
        }
    }

    # Conventional compares follow its first step, the others precede it
    set first  [expr {$scheme eq "conventional" ? 2 : 1}]
    set count  [expr {[llength $moves] + 2 - $first}]
    set finish [seconds [expr {$release + ([llength $moves] + 1) * $step}]]

    # At the default reltol the integral is off by about 0.06 %
    lappend lines ".options reltol=1e-5" ".tran 10p $finish" \
        ".measure tran charge integ i(vref) from=0 to=$finish"
    for {set index 1} {$index <= $count} {incr index} {
        set time [seconds [expr {$release + ($first + $index - 1) * $step - $read}]]
        lappend lines ".measure tran compare$index find v(diff) at=$time"
    }
    lappend lines ".control" "set num_threads=1" "run" "quit" ".endc" ".end"
    return [list [write_text $name.sp [join $lines \n]] $count]
}

# Energy in joules and the differential top voltage at each compare. The
# current of a source is positive into its plus node, so VREF delivers the
# negative of the integral.
proc run_deck {path count} {
    global vref
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        set errors [lsearch -all -inline -glob [split $output \n] *rror*]
        error "ngspice failed on [file tail $path]: [join [lmap line $errors {string trim $line}]]"
    }

    set values {}
    foreach {line key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $output] {
        dict set values $key $value
    }
    set figures {}
    for {set index 0} {$index <= $count} {incr index} {
        set key [expr {$index ? "compare$index" : "charge"}]
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "measure $key is missing from the ngspice output of [file tail $path]"
        }
        lappend figures [dict get $values $key]
    }
    set differentials [lassign $figures charge]
    return [dict create energy [expr {-$vref * $charge}] differentials $differentials]
}

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

# Decisions of the model, 1 where p was above n. A compare shows in the next
# step, which sends a p plate to VSS exactly when p was above. The last
# compare has no next step. Every threshold step before it is an even count
# of LSB and its own is 1 LSB, so the code is odd exactly when it found p
# above.
proc decisions {scheme result} {
    set decisions {}
    foreach move [lrange [dict get $result moves] [expr {$scheme eq "conventional"}] end] {
        lappend decisions [expr {[lsearch -glob $move {* p vss}] >= 0}]
    }
    lappend decisions [expr {[dict get $result code] & 1}]
    return $decisions
}

# Agreement of model and testbench, or the first disagreement. The charge is
# fixed by the settled states, so the switch resistance drops out. The 1 %
# covers leakage through the off resistance and the integration of the
# current spikes, and still catches a factor of 2 or a lost plate.
proc verdict {energy decisions figures} {
    set simulated [dict get $figures energy]
    if {abs($energy - $simulated) > 0.01 * abs($simulated)} {
        return "energy: model $energy J, ngspice $simulated J"
    }
    set differentials [dict get $figures differentials]
    if {[llength $differentials] != [llength $decisions]} {
        return "compares: model [llength $decisions], testbench [llength $differentials]"
    }
    foreach decision $decisions differential $differentials index [lsearch -all $decisions *] {
        if {($differential >= 0) != $decision} {
            return "compare [expr {$index + 1}]: model decided $decision, ngspice differential $differential V"
        }
    }
    return agree
}

# One conversion by the model and by the testbench. Alter edits the moves
# before they go into the deck.
proc check {name array scheme input {alter {{moves} {return $moves}}}} {
    global vref
    set result [shoal::energy::convert $array $scheme $input -vref $vref]
    set moves [apply $alter [dict get $result moves]]
    set figures [run_deck {*}[write_deck $name $array $scheme $input $moves]]
    return [list $result $figures]
}

# ---------------------------------------------------------------------------
# Arrays
# ---------------------------------------------------------------------------

# Measured 5 bit split array with sides apart and a 10 % bottom share
set top {
    p {A 81.0e-15 B 79.4e-15 C 80.6e-15 C1 40.5e-15 C0 19.8e-15 T 20.3e-15}
    n {A 79.1e-15 B 80.7e-15 C 80.2e-15 C1 39.6e-15 C0 20.4e-15 T 19.9e-15}
}
set bottom [dict map {side values} $top {
    dict map {group value} $values {expr {0.1 * $value}}
}]
set measured [shoal::energy::measured \
    [shoal::energy::ideal asymmetric 5 -sampled 2] $top $bottom {p 30e-15 n 45e-15}]

set split  [shoal::energy::ideal vcm 5 -bottom 0.1 -cp 1 -sampled 1 -unit 20e-15]
set binary [shoal::energy::ideal conventional 4 -bottom 0.1 -cp 1.5 -unit 20e-15]

# ---------------------------------------------------------------------------
# Conversions
# ---------------------------------------------------------------------------

test energy_spice-1.1 {asymmetric below a quarter on the measured array agrees} -body {
    lassign [check asymmetric $measured asymmetric 0.15] result figures
    verdict [dict get $result energy] [decisions asymmetric $result] $figures
} -result agree

test energy_spice-1.2 {Vcm-based with one bottom-sampled unit agrees} -body {
    lassign [check vcm $split vcm -0.55] result figures
    verdict [dict get $result energy] [decisions vcm $result] $figures
} -result agree

test energy_spice-1.3 {conventional, clearing plates from VREF to VSS, agrees} -body {
    lassign [check conventional $binary conventional -0.4] result figures
    verdict [dict get $result energy] [decisions conventional $result] $figures
} -result agree

# ---------------------------------------------------------------------------
# Sensitivity
# ---------------------------------------------------------------------------

test energy_spice-2.1 {a doubled model energy is a mismatch} -body {
    lassign [check doubled $measured asymmetric 0.15] result figures
    verdict [expr {2 * [dict get $result energy]}] [decisions asymmetric $result] $figures
} -match glob -result {energy: *}

# The first step's sides swapped in the deck move A away from the sign. The
# second verdict takes the energy from ngspice, so only the decisions judge.
test energy_spice-2.2 {a step with its sides swapped is a mismatch} -body {
    set swap {{moves} {
        lset moves 0 [string map {" p " " n " " n " " p "} [lindex $moves 0]]
        return $moves
    }}
    lassign [check swapped $measured asymmetric 0.15 $swap] result figures
    set decided [decisions asymmetric $result]
    list [verdict [dict get $result energy] $decided $figures] \
        [verdict [dict get $figures energy] $decided $figures]
} -match glob -result {{energy: *} {compare 2: *}}

# ---------------------------------------------------------------------------
# Failures of the testbench
# ---------------------------------------------------------------------------

test energy_spice-3.1 {a missing ngspice fails} -setup {
    set path $env(PATH)
    set env(PATH) ""
    unset -nocomplain auto_execs
} -body {
    run_deck [file join $scratch absent.sp] 0
} -cleanup {
    set env(PATH) $path
    unset -nocomplain auto_execs
} -returnCodes error -result {ngspice is not on the PATH}

test energy_spice-3.2 {a deck that fails is reported} -body {
    run_deck [write_text broken.sp "* broken\nS1 a 0 c 0 absent\nVc c 0 1\n.tran 1n 2n\n.end"] 0
} -returnCodes error -match glob -result {ngspice failed on broken.sp: *}

test energy_spice-3.3 {a measure missing from the output fails} -body {
    set deck "* no compare\nVref vref 0 1\nR1 vref 0 1k\n.tran 1n 2n\n"
    append deck ".measure tran charge integ i(vref) from=0 to=2n\n.end"
    run_deck [write_text unmeasured.sp $deck] 1
} -returnCodes error -result {measure compare1 is missing from the ngspice output of unmeasured.sp}

cleanupTests
