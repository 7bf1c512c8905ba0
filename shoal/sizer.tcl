# ---------------------------------------------------------------------------
# sizer.tcl   sizer steps, parameter file and results of one kit
# ---------------------------------------------------------------------------

namespace eval ::shoal::sizer {
    namespace export run rerun check_delays write_params write_results read_results

    # Bottom-plate parasitic as a share of each group, the plan's figure
    # until the array is extracted (architecture, section 6)
    variable bottom_share 0.05

    # Passes of the top plate, unit, switches and sampling switch until
    # the sampling switch drain on the top plate is the one sized
    variable passes 3
}

# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

# Every step for one kit, in build/size/KIT. Returns the results: each
# step's figures and the parameter lines.
#
# The top plate carries the sampling switch's drain, and the switch is
# sized for the array that the top plate sets, so the array steps repeat
# from a provisional switch until the switch they are given is the one
# that comes out.
proc ::shoal::sizer::run {kit {folder ""}} {
    ::shoal::kit::load $kit
    if {$folder eq ""} {
        set folder [file join $::shoal::home build size $kit]
    }
    set started [clock milliseconds]

    puts "sizer: $kit comparator"
    set comparator [::shoal::comparator::size $kit [file join $folder comparator]]
    set netlist [dict get $comparator netlist]
    set noise [dict get $comparator noise]

    puts "sizer: $kit noise source"
    set source   [::shoal::noise::trnoise $kit $noise]
    set check    [::shoal::noise::check $kit [file join $folder noise check] $netlist $source]
    set decision [Decision $kit [file join $folder noise decision] $netlist $source $noise]

    puts "sizer: $kit mismatch"
    set mismatch [::shoal::mismatch::run $kit [file join $folder mismatch]]

    set results [dict create kit $kit comparator $comparator \
        noise [dict create source $source check $check decision $decision] mismatch $mismatch]
    set results [dict merge $results [Array $kit $folder $netlist $mismatch]]
    dict set results delays [Delays $kit [file join $folder delays] $results $netlist]
    dict set results seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $results
}

# The array steps, top plate, unit, switches and sampling switch, in
# passes until the sampling switch they are given is the one that comes
# out. Returns the results' keys measured, unit, design, switches,
# sampling and passes.
proc ::shoal::sizer::Array {kit folder netlist mismatch} {
    variable bottom_share
    variable passes
    set switch ""
    set history {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set here [file join $folder pass_$pass]

        puts "sizer: $kit top plate, pass $pass"
        set measured [::shoal::unit::measure $kit [file join $here top_plate] $netlist 4 $switch]
        set unit [::shoal::unit::size $kit $measured $mismatch]

        puts "sizer: $kit switches, pass $pass"
        set cp [dict create]
        set cu [dict create]
        set drain [dict create]
        dict for {corner row} [dict get $unit corners] {
            dict set cp $corner [dict get $row cp0]
            dict set cu $corner [dict get $row cu]
            dict set drain $corner [dict get $measured $corner c_switch]
        }
        set design [dict create unit_w [dict get $unit side] k [dict get $unit k] \
            pad_w [dict get $unit pad] cp $cp bottom_share $bottom_share]
        set switches [::shoal::switches::size $kit [file join $here switches] $design]

        puts "sizer: $kit sampling switch, pass $pass"
        set sampled [dict merge $design [dict create cu $cu switch_cap $drain \
            t_track [dict get $switches t_track time]]]
        set sampling [::shoal::sampling::size $kit [file join $here sampling] $sampled]
        set sized [dict create width [Value $sampling smp_w] length [Value $sampling smp_l]]

        lappend history [dict create pass $pass switch $switch sized $sized \
            unit_w [dict get $unit side] k [dict get $unit k] pad_w [dict get $unit pad]]
        if {$switch ne "" && [dict get $switch width] == [dict get $sized width]
                && [dict get $switch length] == [dict get $sized length]} {
            break
        }
        set switch $sized
        if {$pass == $passes} {
            error "sizer: the sampling switch did not settle in $passes passes ([join [lmap row $history {dict get $row sized}] {, }])"
        }
    }
    return [dict create measured $measured unit $unit design $design \
        switches $switches sampling $sampling passes $history]
}

# Runs steps again on a kit's committed results and writes the parameter
# file and the results with those steps' figures replaced. The other
# figures keep the commit and command that made them, and the steps carry
# their own. 'delays' runs the delays step alone, and 'array' the array
# steps and then the delays step, which depends on them. Both take the
# comparator netlist that make netlist builds from the committed parameter
# file, whose comparator lines the same results give.
proc ::shoal::sizer::rerun {kit step results_path params_path {folder ""}} {
    if {$step ni {array delays}} {
        error "sizer: only the array steps and the delays step run alone, not '$step'"
    }
    ::shoal::kit::load $kit
    if {$folder eq ""} {
        set folder [file join $::shoal::home build size $kit $step]
    }
    set record  [read_results $results_path]
    set results [dict get $record results]
    if {![dict exists $results kit] || [dict get $results kit] ne $kit} {
        error "results file '$results_path' does not hold kit '$kit'"
    }
    set netlist [file join $::shoal::home build netlist $kit sar8_comparator.spice]
    set command "tclsh bin/shoal size --kit $kit --step $step"

    if {$step eq "array"} {
        set results [dict merge $results [Array $kit $folder $netlist [dict get $results mismatch]]]
        dict set results array_run [dict create commit [Commit] command $command]
    }

    set delays [Delays $kit [file join $folder delays] $results $netlist]
    dict set delays commit  [Commit]
    dict set delays command $command
    dict set results delays $delays

    write_params $kit $results $params_path
    write_results $kit $results $results_path \
        [dict create commit [dict get $record commit] command [dict get $record command]]
    check_delays $results
    return $results
}

# A delays step that failed its budget fails the run once the results
# that record it are written
proc ::shoal::sizer::check_delays {results} {
    if {[dict exists $results delays met] && ![dict get $results delays met]} {
        error "delays step: [dict get $results delays miss]. The results record the step, and the\
            parameter file holds no lengths"
    }
}

# Delays step. A loop over its budget fails the step, and its figures are
# kept for the results, marked met 0, so the failure can be reported.
proc ::shoal::sizer::Delays {kit folder results netlist} {
    puts "sizer: $kit delay chains"
    set design [::shoal::delays::design $results]
    if {![catch {::shoal::delays::size $kit $folder $design $netlist} result options]} {
        return $result
    }
    lassign [dict get $options -errorcode] system part check figures
    if {"$system $part $check" ne "SHOAL DELAYS BUDGET"} {
        return -options $options $result
    }
    return $figures
}

# Decision-probability check. A fitted sigma outside the tolerance is a
# miss to list, not a failure of the sizer, so its figures are kept.
proc ::shoal::sizer::Decision {kit folder netlist source noise} {
    if {![catch {::shoal::noise::decision $kit $folder $netlist $source $noise} result options]} {
        return [dict merge $result {met 1}]
    }
    lassign [dict get $options -errorcode] system part check figures
    if {"$system $part $check" ne "SHOAL NOISE DECISION"} {
        return -options $options $result
    }
    puts "sizer: MISS $result"
    return [dict merge $figures [dict create met 0 miss $result]]
}

# One parameter of a step's parameter entries
proc ::shoal::sizer::Value {result name} {
    foreach entry [dict get $result params] {
        if {[lindex $entry 0] eq $name} {
            return [lindex $entry 1]
        }
    }
    error "sizer: the step gave no parameter '$name'"
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

# Writes params/KIT.param from the results. The comparator's lines keep
# the alignment of the hand-written file, which the netlist tests edit.
proc ::shoal::sizer::write_params {kit results path} {
    ::shoal::kit::load $kit
    set rule "* [string repeat - 75]"
    set lines [list \
        "* params/$kit.param   generated by make size KIT=$kit (shoal/sizer.tcl), do not edit"]

    # hand sizes in one block, sized ones each under its comment
    set hand {}
    set sized {}
    foreach entry [dict get $results comparator params] {
        if {[string match "set by hand*" [lindex $entry 2]]} {
            lappend hand $entry
        } else {
            lappend sized $entry
        }
    }
    lappend lines $rule "* Comparator sizes in um, set by hand (comparator datasheet, section 3)" $rule
    foreach entry $hand {
        lassign $entry name value
        Number $name $value
        lappend lines [format ".param %-12s = %s" $name $value]
    }
    lappend lines $rule "* Comparator sizes in um, from noise and offset" $rule
    foreach entry $sized {
        lassign $entry name value comment
        Number $name $value
        lappend lines "* $comment" [format ".param %-12s = %s" $name $value]
    }

    set sections [list \
        "Comparator noise source of the behavioural loop" [dict get $results noise source params] \
        "Unit capacitor and top plate, sizes in um" [::shoal::unit::params [dict get $results unit]] \
        "Array switches and drivers, widths in um" [dict get $results switches params] \
        "Bootstrapped input switch, sizes in um" [dict get $results sampling params]]

    # Results from before the delays step, or of a delays step that failed
    # its budget, have no lengths, which the logic's build then reports
    # missing
    if {[dict exists $results delays] && [dict get $results delays met]} {
        set sizes   {}
        set lengths {}
        foreach entry [dict get $results delays params] {
            lassign $entry name value
            if {[string match dly_* $name] && ![string match *_cells $name]} {
                lappend sizes $entry
                continue
            }
            if {![string is entier -strict $value] || $value < 1} {
                error "parameter '$name' is not a length in delay cells: $value"
            }
            lappend lengths $entry
        }
        lappend sections "Delay cell of the loop, sizes in um" $sizes \
            "Delays of the loop, lengths in delay cells" $lengths
    }

    foreach {title entries} $sections {
        lappend lines $rule "* $title" $rule
        set width 0
        foreach entry $entries {
            set width [expr {max($width, [string length [lindex $entry 0]])}]
        }
        foreach entry $entries {
            lassign $entry name value comment
            Number $name $value
            lappend lines "* $comment" [format ".param %-*s = %s" $width $name $value]
        }
    }
    ::shoal::spice::write $path "[join $lines \n]\n"
    ::shoal::params::read $kit $path
    return $path
}

proc ::shoal::sizer::Number {name value} {
    if {![string is double -strict $value]} {
        error "parameter '$name' is not a number: $value"
    }
}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

# Results of one kit as a Tcl dict, with the command and the commit that
# made them, for the sizer report. The run's wall time is left out, so a
# fresh run differs only in its commit. stamp, a dict of commit and
# command, keeps those of an earlier run. The delays step carries its own,
# those of the whole run unless it ran alone.
proc ::shoal::sizer::write_results {kit results path {stamp ""}} {
    if {$stamp eq ""} {
        set stamp [dict create commit [Commit] command "make size KIT=$kit"]
    }
    set commit  [dict get $stamp commit]
    set command [dict get $stamp command]
    dict for {corner row} [dict get $results measured] {
        dict unset results measured $corner units
    }
    dict unset results seconds
    if {[dict exists $results comparator netlist]
            && [file pathtype [dict get $results comparator netlist]] eq "absolute"} {
        dict set results comparator netlist \
            [::shoal::netlist::relative [dict get $results comparator netlist]]
    }
    if {[dict exists $results delays] && ![dict exists $results delays commit]} {
        dict set results delays commit  $commit
        dict set results delays command $command
    }
    file mkdir [file dirname $path]
    set text "# [file tail $path]   generated by make size KIT=$kit (shoal/sizer.tcl), do not edit\n"
    append text [list commit $commit command $command results $results] \n
    ::shoal::spice::write $path $text
    return $path
}

proc ::shoal::sizer::read_results {path} {
    set text [::shoal::spice::read_text $path]
    set body [join [lrange [split $text \n] 1 end] \n]
    if {[catch {dict size $body}] || ![dict exists $body commit] || ![dict exists $body results]} {
        error "results file '$path' is garbled"
    }
    return $body
}

# Short commit of the checkout, marked where the sizer's sources differ
# from it
proc ::shoal::sizer::Commit {} {
    set home $::shoal::home
    if {[catch {exec git -C $home rev-parse --short HEAD} commit]} {
        return "no commit"
    }
    set changed [exec git -C $home status --porcelain -- shoal benches kits xschem bin]
    if {$changed ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}
