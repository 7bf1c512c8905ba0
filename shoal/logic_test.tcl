# ---------------------------------------------------------------------------
# logic_test.tcl   gate-level code test of the SAR logic
# ---------------------------------------------------------------------------
#
# A netlist of sar8_logic, from the flow or from Yosys, is simulated in
# Icarus Verilog with the kit's cell models and an SDF, by the testbench
# tests/logic/sar8_logic_tb.v. The testbench converts the centre of every
# code and prints one line a conversion. The check compares each line with
# the energy model's conversion of the same input.
#
# Icarus needs three changes to its inputs, all made on copies in the
# run's folder or under ${TMPDIR:-/tmp}:
#
#   names     its SDF reader splits an instance name at every dot, escaped
#             or not, so escaped names become plain in both netlist and SDF
#   SDF       an empty typical value is filled with the mean of minimum and
#             maximum, as OpenSTA's -include_typ writes it. Timing checks,
#             which Icarus ignores, are dropped, and so are interconnects
#             that end on a port of the macro, which Icarus cannot annotate
#   models    Icarus refuses ifnone on an edge-sensitive path, so the
#             SG13G2 models lose the keyword and the default path becomes
#             an unconditional one beside the conditional paths

namespace eval ::shoal::logic_test {
    namespace export lengths delay_cells synthesise prepare models simulate parse expected \
        table_compares check summary run

    # Typical Liberty and cell models of each kit, under PDK_ROOT. The
    # delay cell is the one that rtl/sar8_cells_KIT.v keeps.
    variable kits {
        sky130 {
            liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
            models  {sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v
                     sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v}
            edited  {}
        }
        sg13g2 {
            liberty ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
            models  {ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
                     ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v}
            edited  {ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v}
        }
    }

    # Delay cells that no parameter sets: the RTL default of the reset
    # chain and the one cell before the search state's clock
    variable reset_length 3
    variable state_length 1

    # Codes converted by the testbench, each once
    variable conversions 256

    # DONE falls with the reset pulse that the falling edge of CLK starts,
    # about 0.4 ns after the edge at typical. The pulse lasts three delay
    # cells, under 2 ns.
    variable done_window 5.0

    # Each simulation is far shorter than this
    variable timeout 300

    # Groups that move, in the logic's and the energy model's names
    variable groups [lmap group [::shoal::switches::moving] {string toupper $group}]
    variable fields {code input d hold compares late_compares lead d_moves done_rises
        done_drops done_fall overlaps floats complements unknowns moves}
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

proc ::shoal::logic_test::Kit {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "unknown kit '$kit': known kits are [join [dict keys $kits] {, }]"
    }
    return [dict get $kits $kit]
}

proc ::shoal::logic_test::KitFile {relative} {
    return [file join [::shoal::kit::pdk_root] $relative]
}

# RTL parameters of a kit, read as the flow reads them (shoal::logic).
# Where the parameter file has no timeout length yet, -development DICT of
# TIMEOUT_LENGTH stands in for it, as the flow's LOGIC_TIMEOUT_LENGTH
# variable does. Option -file PATH. Returns a dict
# of parameters and development, 1 where the development lengths stood in.
proc ::shoal::logic_test::lengths {kit args} {
    set options [::shoal::energy::Options $args {-file "" -development {}} lengths]
    set file [dict get $options -file]
    if {![catch {::shoal::logic::parameters $kit $file} parameters]} {
        return [dict create parameters $parameters development 0]
    }
    if {[dict get $options -development] eq ""
            || ![string match {parameter 'logic_*' is missing from *} $parameters]} {
        error $parameters
    }
    set parameters [::shoal::logic::parameters $kit $file [dict get $options -development]]
    return [dict create parameters $parameters development 1]
}

# Delay cells that the parameters put in the netlist
proc ::shoal::logic_test::delay_cells {parameters} {
    variable reset_length
    variable state_length
    set total [expr {$reset_length + $state_length}]
    foreach name {TIMEOUT_LENGTH} {
        if {![dict exists $parameters $name]} {
            error "the parameters have no $name"
        }
        incr total [dict get $parameters $name]
    }
    return $total
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# Yosys netlist of the RTL in folder rtl (sar8_logic.v and the kit's cell
# wrappers) with the kit's typical Liberty. The fault copies take the same
# script as the clean design.
proc ::shoal::logic_test::synthesise {kit rtl netlist parameters} {
    set liberty [KitFile [dict get [Kit $kit] liberty]]
    Tool yosys
    foreach file [list [file join $rtl sar8_logic.v] [file join $rtl sar8_cells_$kit.v] $liberty] {
        Need $file "synthesis input"
    }
    set chparam {}
    dict for {name value} $parameters {
        append chparam " -chparam $name $value"
    }
    set folder [file dirname [file normalize $netlist]]
    file mkdir $folder
    set script [file join $folder [file rootname [file tail $netlist]].ys]
    ::shoal::spice::write $script [join [list \
        "# generated by shoal/logic_test.tcl (synthesise), the stand-in synthesis of sar8_logic" \
        "read_liberty -lib $liberty" \
        "read_verilog [file join $rtl sar8_logic.v] [file join $rtl sar8_cells_$kit.v]" \
        "hierarchy -check -top sar8_logic$chparam" \
        "synth -top sar8_logic -flatten" \
        "dfflibmap -liberty $liberty" \
        "abc -liberty $liberty" \
        "opt_clean -purge" \
        "write_verilog -noattr -noexpr -nohex -nodec [file normalize $netlist]"] \n]\n
    set log [file rootname $script].log
    if {[catch {exec yosys -q -l $log $script >/dev/null 2>@1} message]} {
        error "yosys failed on $rtl: [Tail $log $message]"
    }
    Need $netlist "Yosys netlist"
    return $netlist
}

# Copies of a netlist and its SDF that Icarus reads, in folder. Returns a
# dict of netlist and sdf.
proc ::shoal::logic_test::prepare {netlist sdf folder} {
    Need $netlist netlist
    Need $sdf SDF
    file mkdir $folder
    set plain_netlist [file join $folder netlist.v]
    set plain_sdf     [file join $folder netlist.sdf]
    set text [::shoal::spice::read_text $netlist]
    ::shoal::spice::write $plain_netlist "// generated by shoal/logic_test.tcl (prepare) from $netlist, names made plain\n[PlainNetlist $text $netlist]"
    ::shoal::spice::write $plain_sdf "// generated by shoal/logic_test.tcl (prepare) from $sdf, edited for Icarus\n[PlainSdf [::shoal::spice::read_text $sdf] $sdf]"
    return [dict create netlist $plain_netlist sdf $plain_sdf]
}

# Escaped identifiers as plain ones, each character that needs escaping
# replaced by an underscore. A name that then clashes fails.
proc ::shoal::logic_test::PlainNetlist {text source} {
    set plain [dict create]
    foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} [regsub -all {\\[^ \t\n]+} $text { }]] {
        dict set plain $word ""
    }
    set result ""
    set start 0
    foreach match [regexp -all -inline -indices {\\[^ \t\n]+} $text] {
        lassign $match first last
        set escaped [string range $text [expr {$first + 1}] $last]
        regsub -all {[^A-Za-z0-9_]} $escaped _ name
        if {[regexp {^[0-9]} $name]} {
            set name _$name
        }
        if {[dict exists $plain $name] && [dict get $plain $name] ne $escaped} {
            error "$source: the escaped name '$escaped' becomes '$name', which the netlist already holds"
        }
        dict set plain $name $escaped
        append result [string range $text $start [expr {$first - 1}]] $name
        set start [expr {$last + 1}]
    }
    append result [string range $text $start end]
    return $result
}

# SDF as Icarus reads it, with the edits of the file's header
proc ::shoal::logic_test::PlainSdf {text source} {
    if {![regexp {\(DIVIDER\s+(\S)\s*\)} $text -> divider]} {
        set divider .
    }

    # Names, with an escaped leading digit as PlainNetlist makes it
    regsub -all {([\s(])\\([0-9])} $text {\1_\2} text
    regsub -all {\\[^A-Za-z0-9_]} $text _ text

    # Empty typical values
    set result ""
    set start 0
    set triple {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?::[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach match [regexp -all -inline -indices $triple $text] {
        lassign $match first last
        lassign [split [string map {:: :} [string range $text $first $last]] :] low high
        append result [string range $text $start [expr {$first - 1}]] \
            "$low:[format %.4f [expr {($low + $high) / 2.0}]]:$high"
        set start [expr {$last + 1}]
    }
    append result [string range $text $start end]

    if {[catch {
        set result [DropBlocks $result TIMINGCHECK]
        set result [DropBlocks $result INTERCONNECT [list ::shoal::logic_test::OnPort $divider]]
        Unconditional $result
    } message]} {
        error "$source: $message"
    }
    return $result
}

# An INTERCONNECT block whose source or load is a port of the macro
proc ::shoal::logic_test::OnPort {divider block} {
    if {![regexp {^\(\s*INTERCONNECT\s+(\S+)\s+(\S+)} $block -> from to]} {
        error "an INTERCONNECT entry without its two ends: $block"
    }
    return [expr {[string first $divider $from] < 0 || [string first $divider $to] < 0}]
}

# Start and end of every parenthesised block that opens with (KEYWORD
proc ::shoal::logic_test::Blocks {text keyword} {
    set blocks {}
    set from 0
    while {[regexp -indices -start $from "\\(\\s*$keyword\\M" $text match]} {
        set first [lindex $match 0]
        set depth 0
        set end -1
        for {set index $first} {$index < [string length $text]} {incr index} {
            switch -- [string index $text $index] {
                ( { incr depth }
                ) {
                    incr depth -1
                    if {$depth == 0} {
                        set end $index
                        break
                    }
                }
            }
        }
        if {$end < 0} {
            error "a $keyword block of the SDF is not closed"
        }
        lappend blocks [list $first $end]
        set from [expr {$end + 1}]
    }
    return $blocks
}

# Text without the parenthesised blocks that open with (KEYWORD, or only
# those for which the command prefix filter returns true. A block alone on
# its line takes the line with it.
proc ::shoal::logic_test::DropBlocks {text keyword {filter ""}} {
    set result ""
    set start 0
    foreach block [Blocks $text $keyword] {
        lassign $block first end
        if {$filter ne "" && ![{*}$filter [string range $text $first $end]]} {
            continue
        }
        set line_start [expr {[string last \n $text $first] + 1}]
        set line_end [string first \n $text $end]
        if {$line_end < 0} {
            set line_end [string length $text]
        }
        if {$line_start >= $start
                && [string trim [string range $text $line_start [expr {$first - 1}]]] eq ""
                && [string trim [string range $text [expr {$end + 1}] [expr {$line_end - 1}]]] eq ""} {
            set first $line_start
            set end $line_end
        }
        append result [string range $text $start [expr {$first - 1}]]
        set start [expr {$end + 1}]
    }
    append result [string range $text $start end]
    return $result
}

# Icarus annotates no COND entry, so each conditional arc of a cell needs
# an unconditional entry of the same ports, or it would run at zero delay
proc ::shoal::logic_test::Unconditional {text} {
    foreach cell [Blocks $text CELL] {
        set body [string range $text {*}$cell]
        regexp {\(INSTANCE\s*([^)]*)\)} $body -> instance
        set plain [DropBlocks $body COND]
        foreach condition [Blocks $body COND] {
            if {![regexp {\(IOPATH\s+(\S+)\s+(\S+)} [string range $body {*}$condition] -> from to]} {
                continue
            }
            if {![regexp "\\(IOPATH\\s+[Quote $from]\\s+[Quote $to]\\s" $plain]} {
                error "instance '[string trim $instance]' has only conditional delays from $from to $to, which Icarus does not annotate"
            }
        }
    }
}

proc ::shoal::logic_test::Quote {text} {
    return [regsub -all {[][\\.^$*+?(){}|]} $text {\\&}]
}

# Cell model files of a kit for Icarus, edited copies where needed
proc ::shoal::logic_test::models {kit} {
    set description [Kit $kit]
    set files {}
    foreach relative [dict get $description models] {
        set source [KitFile $relative]
        Need $source "cell model"
        if {$relative in [dict get $description edited]} {
            set source [EditedModels $source]
        }
        lappend files $source
    }
    return $files
}

# Copy of a model file without ifnone, rewritten when older than its source.
# It is written to a private name and renamed, so parallel runs never read
# half a file.
proc ::shoal::logic_test::EditedModels {source} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base shoal_logic_test]
    file mkdir $folder
    set copy [file join $folder [file tail $source]]
    if {[file exists $copy] && [file mtime $copy] >= [file mtime $source]} {
        return $copy
    }
    set text [::shoal::spice::read_text $source]
    set count [regsub -all -line {^(\s*)ifnone\s*$} $text {\1} text]
    if {$count == 0 || [regexp -line {^\s*ifnone\M} $text]} {
        error "$source: no ifnone line of the expected form to remove"
    }
    set partial $copy.[pid]
    ::shoal::spice::write $partial "// generated by shoal/logic_test.tcl (models) from $source, ifnone removed\n$text"
    file rename -force $partial $copy
    return $copy
}

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# Compiles and runs the testbench on a netlist and SDF as prepare leaves
# them. Options -valid_lag NS delays VALID behind OUTP and OUTN, and
# -conversions N shortens the sweep. Returns the simulator's output.
proc ::shoal::logic_test::simulate {kit netlist sdf folder args} {
    variable conversions
    variable timeout
    set options [::shoal::energy::Options $args [list -valid_lag 0.0 -conversions $conversions] simulate]
    Tool iverilog
    Tool vvp
    Need $netlist netlist
    Need $sdf SDF
    set bench [file join $::shoal::home tests logic sar8_logic_tb.v]
    Need $bench testbench
    set files [models $kit]
    file mkdir $folder

    set program [file join $folder sar8_logic_tb.vvp]
    set log [file join $folder iverilog.log]
    set command [list iverilog -g2012 -gspecify -ginterconnect -s sar8_logic_tb \
        -DSDF_FILE=\"[file normalize $sdf]\" \
        -Psar8_logic_tb.VALID_LAG=[dict get $options -valid_lag] \
        -Psar8_logic_tb.CONVERSIONS=[dict get $options -conversions] \
        -o $program $bench $netlist {*}$files]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "iverilog failed: [Errors $log $message]"
    }

    set output [file join $folder sar8_logic_tb.out]
    if {[catch {exec timeout $timeout vvp -n $program > $output 2>@1} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            error "vvp timed out after $timeout s on $netlist"
        }
        error "vvp failed: [Tail $output $message]"
    }
    return [::shoal::spice::read_text $output]
}

# ---------------------------------------------------------------------------
# Report of the testbench
# ---------------------------------------------------------------------------

# Lines of the testbench as a dict of conversions (a list of dicts, one a
# line) and count (from the summary). Any other line fails.
proc ::shoal::logic_test::parse {text} {
    variable fields
    variable groups
    set conversions {}
    set count ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^summary conversions=([0-9]+)$} $line -> value]} {
            if {$count ne ""} {
                error "line $number: a second summary line"
            }
            set count $value
            continue
        }
        if {$count ne ""} {
            error "line $number follows the summary: $line"
        }
        if {![regexp {^conversion ([0-9]+)((?: [a-z_]+=\S+)+)$} $line -> index rest]} {
            error "line $number is not a conversion or summary line: $line"
        }
        set conversion [dict create index $index]
        foreach pair [split [string trim $rest] " "] {
            regexp {^([a-z_]+)=(.*)$} $pair -> key value
            if {$key ni $fields} {
                error "line $number: unknown field '$key'"
            }
            if {[dict exists $conversion $key]} {
                error "line $number: field '$key' is given twice"
            }
            dict set conversion $key $value
        }
        foreach key $fields {
            if {![dict exists $conversion $key]} {
                error "line $number: no field '$key'"
            }
        }
        foreach key $fields {
            set value [dict get $conversion $key]
            switch -- $key {
                input {
                    set valid [string is double -strict $value]
                }
                d - hold {
                    set valid [regexp {^([0-9]+|[xXzZ])$} $value]
                }
                lead - done_fall {
                    set valid [regexp {^-?[0-9]+$} $value]
                }
                moves {
                    set valid 1
                    if {$value ne "none"} {
                        foreach token [split $value ,] {
                            if {![regexp {^([A-Z0-9]+):(up|dn|vcm):([0-9]+)$} $token -> group]
                                    || $group ni $groups} {
                                set valid 0
                            }
                        }
                    }
                }
                default {
                    set valid [regexp {^[0-9]+$} $value]
                }
            }
            if {!$valid} {
                error "line $number: field '$key' has a garbled value '$value'"
            }
        }
        lappend conversions $conversion
    }
    if {$count eq ""} {
        error "no summary line: the testbench did not finish"
    }
    if {$count != [llength $conversions]} {
        error "the summary gives $count conversions, but [llength $conversions] lines were read"
    }
    return [dict create conversions $conversions count $count]
}

# Energy model's conversion of the centre of one code by a scheme of the
# split array: compares and the moves as tokens GROUP:up|dn:COMPARE, where
# UP takes plate p to VREF
proc ::shoal::logic_test::expected {code {scheme asymmetric}} {
    variable expected_cache
    if {[info exists expected_cache($scheme,$code)]} {
        return $expected_cache($scheme,$code)
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "a code is a whole number from 0 to 255, not '$code'"
    }
    if {$scheme ni {asymmetric vcm}} {
        error "the logic is checked against the asymmetric or the vcm scheme, not '$scheme'"
    }
    set array [::shoal::energy::ideal $scheme 8]
    set input [expr {($code - 128 + 0.5) / 128.0}]
    set result [::shoal::energy::convert $array $scheme $input]
    if {[dict get $result code] != $code} {
        error "the energy model converts the centre of code $code to [dict get $result code]"
    }
    set tokens {}
    set compare 1
    foreach step [dict get $result moves] {
        incr compare
        set levels [dict create]
        foreach switching $step {
            lassign $switching group side level
            dict set levels $group $side $level
        }
        dict for {group sides} $levels {
            set pair [list [dict get $sides p] [dict get $sides n]]
            switch -- $pair {
                {vref vss} { set direction up }
                {vss vref} { set direction dn }
                default    { error "the energy model moves $group to $pair before compare $compare" }
            }
            lappend tokens $group:$direction:$compare
        }
    }
    set expected_cache($scheme,$code) [dict create compares [dict get $result compares] \
        moves [Canonical $tokens]]
    return $expected_cache($scheme,$code)
}

# Move tokens in order of compare, then of group
proc ::shoal::logic_test::Canonical {tokens} {
    variable groups
    set keyed {}
    foreach token $tokens {
        lassign [split $token :] group direction compare
        set rank [lsearch -exact $groups $group]
        lappend keyed [list [format %03d%02d $compare $rank] $token]
    }
    return [lmap pair [lsort -index 0 $keyed] {lindex $pair 1}]
}

# Compares that the search table gives for the centre of a code
proc ::shoal::logic_test::table_compares {code} {
    set magnitude [expr {abs($code - 127.5) / 128.0}]
    if {$magnitude < 0.25} {
        return 7
    } elseif {$magnitude < 0.5} {
        return 8
    }
    return 9
}

# Failures of a parsed report, one message each, in order of conversion.
# Options -conversions N, the count that the report must hold, and -scheme
# NAME, the energy model's scheme that gives the compares and moves. The
# search table of compares holds for the asymmetric scheme alone.
proc ::shoal::logic_test::check {parsed args} {
    variable conversions
    variable done_window
    set options [::shoal::energy::Options $args [list -conversions $conversions -scheme asymmetric] check]
    set wanted [dict get $options -conversions]
    set scheme [dict get $options -scheme]
    set failures {}
    set list [dict get $parsed conversions]
    if {[llength $list] != $wanted} {
        lappend failures "the report holds [llength $list] conversions, not $wanted"
    }
    set seen [dict create]
    set position 0
    foreach conversion $list {
        dict with conversion {}
        set name "conversion $index (code $code)"
        if {$index != $position} {
            lappend failures "$name: out of order, expected conversion $position"
        }
        incr position
        if {$code < 0 || $code > 255} {
            lappend failures "$name: not a code"
            continue
        }
        if {[dict exists $seen $code]} {
            lappend failures "$name: code $code converted twice"
        }
        dict set seen $code 1
        if {abs($input - ($code - 127.5)) > 1e-9} {
            lappend failures "$name: input $input LSB is not the centre of the code"
        }

        set model [expected $code $scheme]
        if {$d ne $code} {
            lappend failures "$name: D is $d at the rising edge of DONE"
        }
        if {$hold ne $d} {
            lappend failures "$name: D is $hold 1 ns before the next falling edge of CLK, $d at DONE"
        }
        if {$scheme eq "asymmetric" && $compares != [table_compares $code]} {
            lappend failures "$name: $compares compares, the search table gives [table_compares $code]"
        } elseif {$compares != [dict get $model compares]} {
            lappend failures "$name: $compares compares, the energy model gives [dict get $model compares]"
        }
        set measured [expr {$moves eq "none" ? {} : [Canonical [split $moves ,]]}]
        if {$measured ne [dict get $model moves]} {
            lappend failures "$name: moves [Join $measured], the energy model gives [Join [dict get $model moves]]"
        }
        if {$done_rises != 1} {
            lappend failures "$name: DONE rose $done_rises times"
        }
        if {$done_rises > 0 && $lead <= 0} {
            lappend failures "$name: D last changed [expr {-$lead}] ps after DONE rose"
        }
        if {$d_moves > 0} {
            lappend failures "$name: D changed $d_moves times while DONE was high"
        }
        if {$done_drops > 0} {
            lappend failures "$name: DONE fell $done_drops times before the falling edge of CLK"
        }
        if {$done_fall == -2} {
            lappend failures "$name: DONE was low at the falling edge of CLK"
        } elseif {$done_fall < 0 || $done_fall > $done_window * 1000} {
            lappend failures "$name: DONE fell [Fall $done_fall] after the falling edge of CLK, beyond the $done_window ns window"
        }
        if {$late_compares > 0} {
            lappend failures "$name: $late_compares compares after DONE rose"
        }
        if {$overlaps > 0} {
            lappend failures "$name: two of UP, DN and VCM of one group high together $overlaps times"
        }
        if {$floats > 0} {
            lappend failures "$name: a group or T off every level at $floats compares"
        }
        if {$complements > 0} {
            lappend failures "$name: a complement output not the inverse of its output $complements times"
        }
        if {$unknowns > 0} {
            lappend failures "$name: an output unknown $unknowns times"
        }
    }
    if {$wanted == 256 && [dict size $seen] != 256} {
        lappend failures "the report converts [dict size $seen] distinct codes, not all 256"
    }
    return $failures
}

proc ::shoal::logic_test::Join {tokens} {
    return [expr {[llength $tokens] ? [join $tokens ,] : "none"}]
}

proc ::shoal::logic_test::Fall {value} {
    return [expr {$value < 0 ? "not within the report delay" : "[format %.3f [expr {$value / 1000.0}]] ns"}]
}

# Counts of a parsed report: codes exact and the split of compares
proc ::shoal::logic_test::summary {parsed} {
    set exact 0
    set split [dict create 7 0 8 0 9 0 other 0]
    foreach conversion [dict get $parsed conversions] {
        if {[dict get $conversion d] eq [dict get $conversion code]} {
            incr exact
        }
        set compares [dict get $conversion compares]
        if {![dict exists $split $compares]} {
            set compares other
        }
        dict incr split $compares
    }
    return [dict create conversions [dict get $parsed count] exact $exact split $split]
}

# ---------------------------------------------------------------------------
# Whole test
# ---------------------------------------------------------------------------

# Test of one netlist and SDF. Options -parameters DICT checks the count of
# delay cells against the RTL parameters, and -valid_lag NS as simulate.
# Returns a dict of failures, summary, the parsed report and seconds.
proc ::shoal::logic_test::run {kit netlist sdf folder args} {
    set options [::shoal::energy::Options $args {-parameters {} -valid_lag 0.0} run]
    set start [clock milliseconds]
    set failures {}
    if {[dict get $options -parameters] ne ""} {
        set wanted [delay_cells [dict get $options -parameters]]
        set cell [::shoal::delays::cell $kit sar8_delay_cell]
        Need $netlist netlist
        set found [regexp -all "(^|\\s)$cell\\s" [::shoal::spice::read_text $netlist]]
        if {$found != $wanted} {
            lappend failures "the netlist holds $found delay cells $cell, the parameters give $wanted"
        }
    }
    set copies [prepare $netlist $sdf $folder]
    set text [simulate $kit [dict get $copies netlist] [dict get $copies sdf] $folder \
        -valid_lag [dict get $options -valid_lag]]
    set parsed [parse $text]
    lappend failures {*}[check $parsed]
    return [dict create failures $failures summary [summary $parsed] parsed $parsed \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# A tool on the PATH as it is now, which auto_execok would take from its
# cache
proc ::shoal::logic_test::Tool {name} {
    if {[info exists ::env(PATH)]} {
        foreach folder [split $::env(PATH) :] {
            if {$folder ne "" && [file executable [file join $folder $name]]
                    && [file isfile [file join $folder $name]]} {
                return
            }
        }
    }
    error "$name is not on the PATH"
}

proc ::shoal::logic_test::Need {path what} {
    if {![file isfile $path]} {
        error "$what '$path' is missing"
    }
}



# Last lines of a log, or the message where the log is empty
proc ::shoal::logic_test::Tail {log message} {
    if {[file exists $log]} {
        set lines [split [string trim [::shoal::spice::read_text $log]] \n]
        if {[llength $lines]} {
            return [join [lrange $lines end-9 end] \n]
        }
    }
    return $message
}

# Error lines of a compiler log, or its tail
proc ::shoal::logic_test::Errors {log message} {
    if {[file exists $log]} {
        set lines [lsearch -all -inline -regexp [split [::shoal::spice::read_text $log] \n] {error|sorry|syntax}]
        if {[llength $lines]} {
            return [join [lrange $lines 0 9] \n]
        }
    }
    return [Tail $log $message]
}

