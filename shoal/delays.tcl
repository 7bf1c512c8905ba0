# ---------------------------------------------------------------------------
# delays.tcl   delay lengths and loop budget of the SAR logic
# ---------------------------------------------------------------------------

namespace eval ::shoal::delays {
    namespace export design size analyse lengths budget liberty_table interpolate params

    # Slow corners at the low supply, both sized and the larger taken, and
    # the corner of the hand check against the Liberty
    variable corners {ss_hot_low ss_cold_low}
    variable typical tt

    # Cell libraries of each kit under $PDK_ROOT, the Liberty that matches
    # each corner, and the flip-flop that synthesis maps the search state
    # to. SG13G2 has no slow Liberty at -40 C, so ss_cold_low takes the
    # slow one at 125 C.
    variable kits [dict create \
        sky130 {
            spice       sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            liberty     sky130A/libs.ref/sky130_fd_sc_hd/lib
            tt          sky130_fd_sc_hd__tt_025C_1v80.lib
            ss_hot_low  sky130_fd_sc_hd__ss_100C_1v60.lib
            ss_cold_low sky130_fd_sc_hd__ss_n40C_1v60.lib
            flip_flop   sky130_fd_sc_hd__dfrtp_1
        } \
        sg13g2 {
            spice       ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
            liberty     ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
            tt          sg13g2_stdcell_typ_1p20V_25C.lib
            ss_hot_low  sg13g2_stdcell_slow_1p08V_125C.lib
            ss_cold_low sg13g2_stdcell_slow_1p08V_125C.lib
            flip_flop   sg13g2_dfrbpq_1
        }]

    # Delay cells of the chain bench, and the one measured in its middle
    variable chain_length  9
    variable measured_cell 5

    # Sizes of the top's current-starved delay cell (xschem/sar8_delay.sch)
    # in um, set by hand for about 4 ns an edge at tt and 5.5 ns at the
    # slow corners. The first and loop delays are counted in these cells,
    # the reset and timeout chains and the state delay in kit cells.
    variable stage_sizes {
        sky130 {
            dly_wn        0.42 {short NMOS}
            dly_wp        0.84 {short PMOS}
            dly_l         0.15 {kit's least length}
            dly_limit_w   0.42 {current limit and restore, least width}
            dly_limit_lp  1.5  {PMOS current limit}
            dly_limit_ln  5    {NMOS current limit}
            dly_load_w    1.5  {ramp load, each polarity}
            dly_load_l    1.5  {ramp load, square}
            dly_restore_l 1    {restoring inverter, long against crowbar current}
        }
        sg13g2 {
            dly_wn        0.3  {short NMOS}
            dly_wp        0.6  {short PMOS}
            dly_l         0.13 {kit's least length}
            dly_limit_w   0.3  {current limit and restore}
            dly_limit_lp  1.5  {PMOS current limit}
            dly_limit_ln  4    {NMOS current limit}
            dly_load_w    1.5  {ramp load, each polarity}
            dly_load_l    1.5  {ramp load, square}
            dly_restore_l 1    {restoring inverter, long against crowbar current}
        }
    }

    # Comparator inputs in LSB. The timeout must outlast the decision at
    # 1/4 LSB, and the budget takes the decision at 1/2 LSB.
    variable inputs {quarter 0.25 half 0.5 hundredth 0.01}

    # The timing bench repeats the noise bench's evaluation, so its
    # decision times at 1/2 and 1/100 LSB must agree with the noise step's
    variable agreement 0.02

    # Path from VALID to a switch driver's input, one stage a row: the
    # instance in the RTL, its cell (a wrapper of the kit cell file or the
    # flip-flop), the input and output pins and the output edge. A decision
    # raises VALID, clocks the group's flip-flop one delay cell later and
    # takes the plate from VCM to a rail, VCM off before UP on.
    variable path {
        {valid_gate    sar8_or2        A   X rise}
        {state_delay   sar8_delay_cell A   X rise}
        {moved         flip_flop       CLK Q rise}
        {move_gate     sar8_nand2      A   Y fall}
        {move_inverter sar8_inv        A   Y rise}
        {vcm_gate      sar8_nor3       A   Y fall}
        {up_gate       sar8_nor3       C   Y rise}
        {up_inverter   sar8_inv        A   Y fall}
    }

    # Loads of the path, as the RTL draws it. valid_any drives the state
    # delay, the top's loop delay cell through LOOP_START, taken as one kit
    # delay cell, and two NOR inputs, and state_clock the clocks of the
    # nine flip-flops. Every other stage drives four inverter
    # inputs, its fan-out after synthesis being unknown here.
    variable loads {
        valid_gate  {sar8_delay_cell A 2 sar8_nor2 B 1 sar8_nor3 B 1}
        state_delay {flip_flop CLK 9}
    }
    variable fan_out 4

    # Simulated over Liberty delay of the delay cell. The SKY130 cell
    # netlist has no junction areas and no wiring, which its Liberty was
    # characterised with, so its delay comes out at about 0.72 of the
    # table's. The window fails a factor of 2 either way.
    variable hand {low 0.6 high 1.25}
}

# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

proc ::shoal::delays::kit {kit} {
    variable kits
    ::shoal::kit::load $kit
    if {![dict exists $kits $kit]} {
        error "kit '$kit' has no logic cell libraries"
    }
    return [dict get $kits $kit]
}

proc ::shoal::delays::spice_library {kit} {
    return [file join [::shoal::kit::pdk_root] [dict get [kit $kit] spice]]
}

proc ::shoal::delays::liberty_file {kit corner} {
    set cells [kit $kit]
    if {![dict exists $cells $corner]} {
        error "kit '$kit' has no Liberty for corner '$corner'"
    }
    return [file join [::shoal::kit::pdk_root] [dict get $cells liberty] [dict get $cells $corner]]
}

# Kit cell of a wrapper module in rtl/sar8_cells_KIT.v, or the flip-flop
proc ::shoal::delays::cell {kit wrapper} {
    if {$wrapper eq "flip_flop"} {
        return [dict get [kit $kit] flip_flop]
    }
    set path [file join $::shoal::home rtl sar8_cells_$kit.v]
    set text [::shoal::spice::read_text $path]
    if {![regexp "module\\s+$wrapper\\s*\\(\[^;\]*\\);\\s*\\(\\*\\s*keep\\s*\\*\\)\\s*(\\S+)\\s+kept" \
            $text -> name]} {
        error "[::shoal::netlist::relative $path]: no kept cell in module $wrapper"
    }
    return $name
}

# Reset chain length, fixed in the RTL
proc ::shoal::delays::reset_length {} {
    set path [file join $::shoal::home rtl sar8_logic.v]
    if {![regexp {parameter\s+RESET_LENGTH\s*=\s*(\d+)} [::shoal::spice::read_text $path] -> length]} {
        error "[::shoal::netlist::relative $path]: no RESET_LENGTH parameter"
    }
    return $length
}

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

# What the lengths must meet, from the sizer's results: the delay before
# the sign compare, the DAC step at each slow corner, and the noise
# step's decision times. Times in ns. The DAC step is the longest rail
# settling and the VCM hold's settling added, since the moving group's
# rail switch and the VCM switches of the groups at VCM charge the same
# series capacitance.
proc ::shoal::delays::design {results} {
    variable corners
    foreach path {{switches t_first delays} {switches records} {switches hold settle} {comparator noise}} {
        if {![dict exists $results {*}$path]} {
            error "delays design: the sizer results have no '[join $path]'"
        }
    }
    set design [dict create]
    foreach corner $corners {
        if {![dict exists $results switches t_first delays $corner]} {
            error "delays design: the bottom-sampled step has no delay at '$corner'"
        }
        dict set design t_first $corner [dict get $results switches t_first delays $corner]

        # Rail settling to 1/4 LSB differential, 1/8 LSB a side
        set longest ""
        dict for {key record} [dict get $results switches records] {
            if {[dict get $record bench] ne "rail"} {
                continue
            }
            set time [dict get $record settle $corner]
            if {$longest eq "" || $time > $longest} {
                set longest $time
                set group $key
            }
        }
        if {$longest eq ""} {
            error "delays design: the switch records hold no rail settling"
        }
        if {![dict exists $results switches hold settle $corner]} {
            error "delays design: the VCM hold has no settling time at '$corner'"
        }
        set hold [dict get $results switches hold settle $corner]
        dict set design t_dac $corner [expr {$longest + $hold}]
        dict set design t_rail $corner $longest
        dict set design t_hold $corner $hold
        dict set design t_dac_switch $corner $group

        foreach key {decision_half decision_hundredth} {
            if {![dict exists $results comparator noise $corner $key]} {
                error "delays design: the noise step has no '$key' at '$corner'"
            }
            dict set design noise $corner $key [expr {1e9 * [dict get $results comparator noise $corner $key]}]
        }
    }
    return $design
}

proc ::shoal::delays::check_design {design} {
    variable corners
    if {[catch {dict size $design}]} {
        error "delays design is not a dict"
    }
    foreach key {t_first t_dac t_rail t_hold noise} {
        foreach corner $corners {
            if {![dict exists $design $key $corner]} {
                error "delays design has no '$key' at '$corner'"
            }
        }
    }
    foreach corner $corners {
        foreach key {t_first t_dac t_rail t_hold} {
            set value [dict get $design $key $corner]
            if {![string is double -strict $value] || $value <= 0} {
                error "delays design: $key at '$corner' is not a positive time in ns: '$value'"
            }
        }
        set dac [dict get $design t_dac $corner]
        set sum [expr {[dict get $design t_rail $corner] + [dict get $design t_hold $corner]}]
        if {abs($dac - $sum) > 1e-9} {
            error "delays design: t_dac at '$corner' is $dac ns, not t_rail and t_hold added, $sum ns"
        }
    }
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# Instance of a kit cell, its pins taken from the cell library's .subckt
# line. Power pins go to vdd and 0, the others to the nodes given.
proc ::shoal::delays::instance {kit name cell nodes} {
    variable subckts
    if {![info exists subckts($kit,$cell)]} {
        set library [spice_library $kit]
        set found [regexp -line -nocase -inline "^\\.subckt\\s+$cell\\s+(.*)\$" [::shoal::spice::read_text $library]]
        if {[llength $found] != 2} {
            error "[file tail $library] has no subcircuit $cell"
        }
        set subckts($kit,$cell) [lindex $found 1]
    }
    set connections {}
    foreach pin $subckts($kit,$cell) {
        if {[dict exists $nodes $pin]} {
            lappend connections [dict get $nodes $pin]
        } elseif {$pin in {VPWR VPB VDD}} {
            lappend connections vdd
        } elseif {$pin in {VGND VNB VSS}} {
            lappend connections 0
        } else {
            error "$cell: pin '$pin' is neither given nor a supply"
        }
    }
    return "X$name [join $connections] $cell"
}

# Generated lines of the chain bench, the last cell a load only. The
# cell is the kit's delay cell unless another is named.
proc ::shoal::delays::chain_lines {kit {cell ""}} {
    variable chain_length
    variable measured_cell
    if {$cell eq ""} {
        set cell [cell $kit sar8_delay_cell]
    }
    set lines [list \
        "* generated by shoal::delays, chain of $cell" \
        ".include [spice_library $kit]" \
        ".csparam measured_cell = $measured_cell"]
    for {set index 1} {$index <= $chain_length + 1} {incr index} {
        lappend lines [instance $kit delay_$index $cell \
            [dict create A tap[expr {$index - 1}] X tap$index]]
    }
    return $lines
}

proc ::shoal::delays::bench {file} {
    return [::shoal::spice::read_text [file join $::shoal::home benches sizer $file]]
}

proc ::shoal::delays::chain_deck {kit corner_name {cell ""}} {
    set corner [::shoal::spice::corner $kit $corner_name]
    return [join [list "* delay chain, $kit $corner_name" [::shoal::spice::header $kit $corner] \
        {*}[chain_lines $kit $cell] [bench delay_chain.sp]] \n]
}

proc ::shoal::delays::comparator_deck {kit corner_name netlist} {
    set corner [::shoal::spice::corner $kit $corner_name]
    return [join [list "* comparator timing, $kit $corner_name" [::shoal::spice::header $kit $corner] \
        ".include [file normalize $netlist]" [bench comparator_timing.sp]] \n]
}

# Hand sizes of the delay cell as parameter entries
proc ::shoal::delays::stage_params {kit} {
    variable stage_sizes
    ::shoal::kit::load $kit
    if {![dict exists $stage_sizes $kit]} {
        error "kit '$kit' has no delay cell sizes"
    }
    set entries {}
    foreach {name value comment} [dict get $stage_sizes $kit] {
        lappend entries [list $name $value "set by hand, $comment"]
    }
    return $entries
}

# Netlist of the delay cell with the hand sizes, from a copy of the
# parameter file whose delay cell lines are replaced, so the step never
# measures sizes that it does not write
proc ::shoal::delays::stage_netlist {kit folder {parameters ""}} {
    if {$parameters eq ""} {
        set parameters [file join $::shoal::home params $kit.param]
    }
    set kept {}
    foreach line [split [::shoal::spice::read_text $parameters] \n] {
        if {![regexp {^\s*\.param\s+dly_} $line]} {
            lappend kept $line
        }
    }
    foreach entry [stage_params $kit] {
        lassign $entry name value
        lappend kept ".param $name = $value"
    }
    file mkdir $folder
    set copy [file join $folder stage.param]
    ::shoal::spice::write $copy "[join $kept \n]\n"
    return [::shoal::netlist::write $kit sar8_delay $folder $copy]
}

proc ::shoal::delays::stage_deck {kit corner_name netlist} {
    set corner [::shoal::spice::corner $kit $corner_name]
    set lines [list "* delay cell, $kit $corner_name" [::shoal::spice::header $kit $corner] \
        ".include [file normalize $netlist]"]
    for {set index 1} {$index <= 3} {incr index} {
        lappend lines "Xstage_$index tap[expr {$index - 1}] tap$index vdd 0 sar8_delay"
    }
    return [join [concat $lines [list [bench delay_stage.sp]]] \n]
}

proc ::shoal::delays::run_names {} {
    variable corners
    variable typical
    set names {}
    foreach corner [concat [list $typical] $corners] {
        lappend names chain_$corner
    }
    foreach corner [concat [list $typical] $corners] {
        lappend names stage_$corner
    }
    foreach corner $corners {
        lappend names comparator_$corner
    }
    return $names
}

# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

proc ::shoal::delays::run_figures {logs name names} {
    if {![dict exists $logs $name]} {
        error "no log of the delays run '$name'"
    }
    return [::shoal::spice::figures [dict get $logs $name] $names $name]
}

# Delays and transitions of the measured cell in ns
proc ::shoal::delays::read_chain {logs corner} {
    set name    chain_$corner
    set keys    {cell_rise cell_fall input_rise input_fall output_rise output_fall}
    set figures [run_figures $logs $name $keys]
    set result  [dict create]
    foreach key $keys {
        set value [dict get $figures $key]
        if {$value <= 0} {
            error "$name: $key is not positive: $value"
        }
        dict set result [string map {cell_ ""} $key] [expr {1e9 * $value}]
    }
    return $result
}

# Delays of the delay cell in ns
proc ::shoal::delays::read_stage {logs corner} {
    set name    stage_$corner
    set figures [run_figures $logs $name {stage_rise stage_fall}]
    set result  [dict create]
    foreach edge {rise fall} {
        set value [dict get $figures stage_$edge]
        if {$value <= 0} {
            error "$name: stage_$edge is not positive: $value"
        }
        dict set result $edge [expr {1e9 * $value}]
    }
    return $result
}

# Decision and reset times and the rise of VALID in ns at each input
proc ::shoal::delays::read_comparator {kit logs corner} {
    variable inputs
    set name comparator_$corner
    set vdd  [dict get [::shoal::spice::corner $kit $corner] vdd]
    set keys {}
    foreach input [dict keys $inputs] {
        lappend keys decision_$input reset_$input valid_rise_$input outp_$input
    }
    set figures [run_figures $logs $name $keys]
    set result [dict create]
    foreach input [dict keys $inputs] {
        if {[dict get $figures outp_$input] < $vdd / 2.0} {
            error "$name: OUTP is low after a positive input of [dict get $inputs $input] LSB"
        }
        foreach key {decision reset valid_rise} {
            set value [dict get $figures ${key}_$input]
            if {$value <= 0} {
                error "$name: ${key}_$input is not positive: $value"
            }
            dict set result $input $key [expr {1e9 * $value}]
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

# Text of a Liberty file, read once, with its units checked
proc ::shoal::delays::liberty_text {path} {
    variable libraries
    if {![info exists libraries($path)]} {
        set text [::shoal::spice::read_text $path]
        if {![regexp {time_unit\s*:\s*"1ns"} $text]
                || ![regexp {capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)} $text]} {
            error "[file tail $path]: time is not in ns or capacitance not in pF"
        }
        set libraries($path) $text
    }
    return $libraries($path)
}

# Body of the group that opens at the brace at index start
proc ::shoal::delays::Group {text start source} {
    set depth 0
    set index $start
    while {[regexp -indices -start $index {[{}]} $text found]} {
        set index [lindex $found 0]
        if {[string index $text $index] eq "\{"} {
            incr depth
        } else {
            incr depth -1
            if {$depth == 0} {
                return [string range $text [expr {$start + 1}] [expr {$index - 1}]]
            }
        }
        incr index
    }
    error "$source: unbalanced braces"
}

# Bodies of every group KIND (NAME) in text, NAME a regular expression
proc ::shoal::delays::Groups {text kind name source} {
    set bodies {}
    set index 0
    while {[regexp -indices -start $index "(?:^|\[^A-Za-z_\])$kind\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\\{" $text found]} {
        set open [lindex $found 1]
        set body [Group $text $open $source]
        lappend bodies $body
        set index [expr {$open + [string length $body] + 2}]
    }
    return $bodies
}

proc ::shoal::delays::One {text kind name source} {
    set bodies [Groups $text $kind $name $source]
    if {[llength $bodies] != 1} {
        error "$source: [llength $bodies] groups $kind ($name), expected one"
    }
    return [lindex $bodies 0]
}

proc ::shoal::delays::Numbers {text key source} {
    if {![regexp "$key\\s*\\((\[^)\]*)\\)" $text -> list]} {
        error "$source: no $key"
    }
    set numbers {}
    foreach {-> quoted} [regexp -all -inline {"([^"]*)"} $list] {
        foreach item [split $quoted ,] {
            set item [string trim $item]
            if {![string is double -strict $item]} {
                error "$source: $key holds '$item', not a number"
            }
            lappend numbers $item
        }
    }
    if {![llength $numbers]} {
        error "$source: $key holds no number"
    }
    return $numbers
}

# Body of one cell of a Liberty file, found once
proc ::shoal::delays::cell_body {path cell} {
    variable bodies
    if {![info exists bodies($path,$cell)]} {
        set bodies($path,$cell) [One [liberty_text $path] cell $cell "[file tail $path], $cell"]
    }
    return $bodies($path,$cell)
}

# Input pin capacitance of a cell in pF
proc ::shoal::delays::pin_capacitance {path cell pin} {
    set source "[file tail $path], $cell pin $pin"
    set body [One [cell_body $path $cell] pin $pin $source]
    if {![regexp {(?:^|[^_a-z])capacitance\s*:\s*([0-9.eE+-]+)\s*;} $body -> value]} {
        error "$source: no capacitance"
    }
    return $value
}

# One delay or transition table of a cell's arc
#
#   liberty_table PATH CELL FROM TO TABLE
#
# TABLE is cell_rise, cell_fall, rise_transition or fall_transition. The
# result is a dict of slews (index_1, ns), loads (index_2, pF) and values,
# a list of rows by slew. Where several timing groups of the output share
# the related pin, as for conditional arcs, the slowest table is taken.
proc ::shoal::delays::liberty_table {path cell from to table} {
    set text   [liberty_text $path]
    set source "[file tail $path], $cell $from to $to"
    set output [One [cell_body $path $cell] pin $to $source]
    set found  {}
    foreach timing [Groups $output timing "" $source] {
        if {![regexp {related_pin\s*:\s*"?([A-Za-z0-9_]+)"?\s*;} $timing -> related] || $related ne $from} {
            continue
        }
        if {[regexp {timing_type\s*:\s*"?([a-z_]+)"?\s*;} $timing -> type]
                && $type ni {combinational rising_edge}} {
            continue
        }
        set bodies [Groups $timing $table {[A-Za-z0-9_]+} $source]
        if {[llength $bodies] != 1} {
            error "$source: [llength $bodies] tables $table in one timing group"
        }
        set body [lindex $bodies 0]
        regexp "$table\\s*\\(\\s*\"?(\[A-Za-z0-9_\]+)" $timing -> template
        Template $text $template $source
        set slews  [Numbers $body index_1 $source]
        set loads  [Numbers $body index_2 $source]
        set flat   [Numbers $body values $source]
        if {[llength $flat] != [llength $slews] * [llength $loads]} {
            error "$source: $table has [llength $flat] values for [llength $slews] by [llength $loads] indices"
        }
        set rows {}
        for {set row 0} {$row < [llength $slews]} {incr row} {
            lappend rows [lrange $flat [expr {$row * [llength $loads]}] [expr {($row + 1) * [llength $loads] - 1}]]
        }
        lappend found [dict create slews $slews loads $loads values $rows]
    }
    if {![llength $found]} {
        error "$source: no timing group with a $table table"
    }
    set slowest [lindex $found 0]
    foreach candidate [lrange $found 1 end] {
        if {[::tcl::mathfunc::max {*}[concat {*}[dict get $candidate values]]]
                > [::tcl::mathfunc::max {*}[concat {*}[dict get $slowest values]]]} {
            set slowest $candidate
        }
    }
    return $slowest
}

# A table's first index must be the input slew and its second the load
proc ::shoal::delays::Template {text template source} {
    set body [One $text lu_table_template $template $source]
    if {![regexp {variable_1\s*:\s*"?input_net_transition"?\s*;} $body]
            || ![regexp {variable_2\s*:\s*"?total_output_net_capacitance"?\s*;} $body]} {
        error "$source: template $template is not indexed by input slew and output load"
    }
}

# Segment of a sorted index around a value, the edge segment outside it
proc ::shoal::delays::Segment {index value} {
    set last [expr {[llength $index] - 2}]
    for {set lower 0} {$lower < $last} {incr lower} {
        if {$value < [lindex $index [expr {$lower + 1}]]} {
            break
        }
    }
    return $lower
}

# Bilinear interpolation at a slew (ns) and load (pF), extrapolated from
# the edge segments outside the table as STA does. Returns the value and
# the bracketing indices.
proc ::shoal::delays::interpolate {table slew load} {
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    set rows  [dict get $table values]
    set i [Segment $slews $slew]
    set j [Segment $loads $load]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set c0 [lindex $loads $j]
    set c1 [lindex $loads [expr {$j + 1}]]
    set u [expr {($slew - $s0) / double($s1 - $s0)}]
    set v [expr {($load - $c0) / double($c1 - $c0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    set value [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
    set inside [expr {$slew >= [lindex $slews 0] && $slew <= [lindex $slews end]
        && $load >= [lindex $loads 0] && $load <= [lindex $loads end]}]
    return [dict create value $value slews [list $s0 $s1] loads [list $c0 $c1] inside $inside]
}

# Delay and output transition of one arc at a slew (ns) and load (pF)
proc ::shoal::delays::arc {path cell from to edge slew load} {
    set delay [interpolate [liberty_table $path $cell $from $to cell_$edge] $slew $load]
    set slope [interpolate [liberty_table $path $cell $from $to ${edge}_transition] $slew $load]
    return [dict create delay [dict get $delay value] transition [dict get $slope value] \
        inside [expr {[dict get $delay inside] && [dict get $slope inside]}]]
}

# ---------------------------------------------------------------------------
# Logic latency
# ---------------------------------------------------------------------------

# Delay in ns from VALID to a switch driver's input at one corner, each
# stage from the Liberty at the slew the stage before it leaves. slew is
# the rise time of VALID in ns.
proc ::shoal::delays::latency {kit corner slew} {
    variable path
    variable loads
    variable fan_out
    set file [liberty_file $kit $corner]
    set inverter [pin_capacitance $file [cell $kit sar8_inv] A]

    set stages {}
    set total 0.0
    foreach stage $path {
        lassign $stage name wrapper from to edge
        set cell [cell $kit $wrapper]
        set load [expr {$fan_out * $inverter}]
        if {[dict exists $loads $name]} {
            set load 0.0
            foreach {input pin count} [dict get $loads $name] {
                set load [expr {$load + $count * [pin_capacitance $file [cell $kit $input] $pin]}]
            }
        }
        set figures [arc $file $cell $from $to $edge $slew $load]
        lappend stages [dict create instance $name cell $cell from $from to $to edge $edge \
            slew $slew load $load delay [dict get $figures delay] inside [dict get $figures inside]]
        set total [expr {$total + [dict get $figures delay]}]
        set slew [dict get $figures transition]
    }
    return [dict create liberty [file tail $file] stages $stages total $total]
}

# ---------------------------------------------------------------------------
# Lengths
# ---------------------------------------------------------------------------

# Least length whose delay reaches a time, and the least that exceeds it.
# A ratio within 1e-9 of a whole number counts as that number, so a time
# of exactly N cells gives N and N + 1.
proc ::shoal::delays::reaching {time cell} {
    return [expr {max(1, int(ceil($time / $cell - 1e-9)))}]
}

proc ::shoal::delays::exceeding {time cell} {
    return [expr {int(floor($time / $cell + 1e-9)) + 1}]
}

# Lengths at each slow corner and the greatest, from the requirements
#
#   lengths FIGURES
#
# FIGURES holds by corner t_first and t_dac (ns), stage, the shorter of
# the top delay cell's rise and fall (ns), cell, the same of the kit's
# delay cell (ns), t_quarter, the decision time at 1/4 LSB (ns), logic,
# the latency from VALID to a switch driver's input (ns), and reset, the
# comparator's reset (ns). Every requirement is a lower bound, the first
# and loop lengths in top delay cells and the timeout in kit cells:
#
#   first     first x stage >= t_first
#   loop      2 x loop x stage + reset - logic >= t_dac
#   timeout   TIMEOUT_LENGTH x cell > t_quarter
#
# The DAC starts to move a logic latency after VALID rises, and the next
# compare fires after both edges have passed the loop chain with the
# comparator's reset between them, so the DAC has the loop chain twice
# and the reset, less the logic latency, to settle.
#
# The timeout chain must also have cleared before the next compare. Its
# falling edge starts with the comparator's reset and the next compare
# fires once the loop chain's falling edge has passed, so the timeout may
# be no longer than the loop delay, or its output, still high, times the
# next compare out at once.
proc ::shoal::delays::lengths {figures} {
    variable corners
    set required [dict create first {} loop {} timeout {}]
    foreach corner $corners {
        foreach key {t_first t_dac stage cell t_quarter logic reset} {
            if {![dict exists $figures $corner $key]} {
                error "delay lengths: no '$key' at '$corner'"
            }
            set value [dict get $figures $corner $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "delay lengths: $key at '$corner' is not a positive time: '$value'"
            }
        }
        dict with figures $corner {
            dict set required first $corner [reaching $t_first $stage]
            dict set required loop $corner [reaching [expr {$t_dac + $logic - $reset}] [expr {2 * $stage}]]
            dict set required timeout $corner [exceeding $t_quarter $cell]
        }
    }
    set result [dict create]
    foreach chain {first loop timeout} {
        set pick [::shoal::pick::worst "$chain chain length" [dict get $required $chain] greatest $corners]
        dict set result $chain [dict create length [dict get $pick value] corner [dict get $pick corner] \
            ties [dict get $pick ties] lengths [dict get $required $chain]]
    }
    foreach corner $corners {
        dict with figures $corner {
            check_timeout $corner [expr {[dict get $result timeout length] * $cell}] \
                [expr {[dict get $result loop length] * $stage}]
        }
    }
    return $result
}

# Timeout and loop delays in ns, each at its shorter edge
proc ::shoal::delays::check_timeout {corner timeout loop} {
    if {$timeout > $loop} {
        error [format "the timeout chain of %.2f ns is longer than the loop delay of %.2f ns at %s,\
            so it is still high when the next compare fires" $timeout $loop $corner]
    }
}

# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

# Loop budget at one corner in ns
#
#   budget FIGURES LENGTHS
#
# FIGURES holds rise and fall, the kit delay cell's delays, stage_rise
# and stage_fall, the top delay cell's, decision and reset, the
# comparator's decision at 1/2 LSB and its reset, and logic, the latency
# from VALID to a driver. LENGTHS holds reset in kit cells, first and loop
# in top delay cells. The first delay takes the falling edge of CLK
# through the reset chain and the first delay, and each compare the
# decision, the logic, both edges through the loop delay and the reset. The total of the first
# delay and the compares must fit the loop time.
proc ::shoal::delays::budget {figures lengths} {
    set switch_budget [::shoal::switches::budget]
    set limit    [dict get $switch_budget loop]
    set compares [dict get $switch_budget compares]
    foreach key {rise fall stage_rise stage_fall decision reset logic} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "loop budget: no time '$key'"
        }
    }
    dict with figures {}
    set first [expr {[dict get $lengths reset] * $fall + [dict get $lengths first] * $stage_fall}]
    set loop  [expr {[dict get $lengths loop] * ($stage_rise + $stage_fall)}]
    set compare [expr {$decision + $logic + $loop + $reset}]
    set total [expr {$first + $compares * $compare}]
    return [dict create first $first decision $decision logic $logic loop $loop reset $reset \
        compare $compare compares $compares total $total limit $limit reserve [expr {$limit - $total}]]
}

# A budget over its limit fails, with any departure of the slow figures
# that may explain it
proc ::shoal::delays::check_budget {corner budget {misses {}}} {
    if {[dict get $budget total] > [dict get $budget limit]} {
        set message [format "loop budget at %s: %.1f ns for the first delay and %d compares of %.2f ns\
            exceeds the %g ns that a CLK high time of 500 ns leaves" $corner [dict get $budget total] \
            [dict get $budget compares] [dict get $budget compare] [dict get $budget limit]]
        if {[llength $misses]} {
            append message " (also: [join $misses {; }])"
        }
        error $message
    }
}

# ---------------------------------------------------------------------------
# Hand check
# ---------------------------------------------------------------------------

# Simulated delay of the measured cell against the Liberty of the same
# cell at the slew the cell before it left and the load of one cell's
# input. Returns both edges and their ratios. The cell is the kit's delay
# cell unless another is named.
proc ::shoal::delays::against_liberty {kit corner chain {cell ""}} {
    set file [liberty_file $kit $corner]
    if {$cell eq ""} {
        set cell [cell $kit sar8_delay_cell]
    }
    set load [pin_capacitance $file $cell A]
    set result [dict create corner $corner liberty [file tail $file] cell $cell load $load]
    foreach edge {rise fall} {
        set slew  [dict get $chain input_$edge]
        set table [liberty_table $file $cell A X cell_$edge]
        set found [interpolate $table $slew $load]
        set simulated [dict get $chain $edge]
        dict set result $edge [dict create slew $slew simulated $simulated \
            liberty [dict get $found value] ratio [expr {$simulated / [dict get $found value]}] \
            slews [dict get $found slews] loads [dict get $found loads] inside [dict get $found inside]]
    }
    return $result
}

proc ::shoal::delays::hand_check {kit chain} {
    variable typical
    variable hand
    set result [dict merge [against_liberty $kit $typical $chain] $hand]
    foreach edge {rise fall} {
        set row [dict get $result $edge]
        if {![dict get $row inside]} {
            error "hand check of the delay cell: the $edge slew or load lies outside the Liberty table"
        }
        if {[dict get $row ratio] < [dict get $hand low] || [dict get $row ratio] > [dict get $hand high]} {
            error [format "hand check of the delay cell at %s: simulated %s delay %.4g ns against\
                %.4g ns in %s, a ratio of %.3f outside %g to %g" $typical $edge [dict get $row simulated] \
                [dict get $row liberty] [dict get $result liberty] [dict get $row ratio] \
                [dict get $hand low] [dict get $hand high]]
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

# Results of the delays step from the logs of its runs
#
#   analyse KIT DESIGN LOGS
#
# LOGS is a dict of run name and log text, with the runs of run_names.
# The result is a dict of
#
#   params      list of {name value comment}: the delay cell's sizes,
#               then the lengths in delay cells
#   lengths     first, loop and timeout: the length, its corner and ties,
#               and the length each slow corner needs; reset, fixed
#   cells       kit delay cell at tt and both slow corners: rise, fall
#               and the transitions into and out of the measured cell (ns)
#   stages      top delay cell at tt and both slow corners: rise and fall
#               (ns)
#   comparator  at each slow corner, for each input (quarter, half,
#               hundredth) the decision, reset and VALID rise times (ns),
#               and the noise step's decision times beside them
#   required    at each slow corner t_first, t_dac with the switch that
#               sets it, t_quarter, the logic latency, the comparator's
#               reset and the delay cell figure used (ns)
#   logic       at each slow corner the Liberty file, the path's stages
#               and the total latency (ns)
#   budget      at each slow corner, from the simulated delay cell
#   hand        the delay cell at tt against its Liberty
#   slow        the delay cell at each slow corner against the matching
#               slow Liberty, and the budget with the Liberty's delays.
#               Neither is a limit, see misses.
#   misses      text of each departure of the slow figures
#   met         1, or 0 with miss, the budget's failure, where the error
#               code SHOAL DELAYS BUDGET carries the result
proc ::shoal::delays::analyse {kit design logs} {
    variable corners
    variable typical
    variable inputs
    variable agreement
    variable hand
    ::shoal::kit::load $kit
    check_design $design
    if {[catch {dict size $logs}]} {
        error "delays logs are not a dict of run name and log text"
    }

    set cells  [dict create]
    set stages [dict create]
    foreach corner [concat [list $typical] $corners] {
        dict set cells $corner [read_chain $logs $corner]
        dict set stages $corner [read_stage $logs $corner]
    }
    set comparator [dict create]
    set logic   [dict create]
    set figures [dict create]
    foreach corner $corners {
        set timing [read_comparator $kit $logs $corner]
        foreach {input key} {half decision_half hundredth decision_hundredth} {
            set noise [dict get $design noise $corner $key]
            set time  [dict get $timing $input decision]
            dict set timing $input noise $noise
            if {abs($time / $noise - 1) > $agreement} {
                error [format "comparator_%s: decision at %s LSB of %.4g ns, the noise step gave %.4g ns" \
                    $corner [dict get $inputs $input] $time $noise]
            }
        }
        dict set comparator $corner $timing
        dict set logic $corner [latency $kit $corner [dict get $timing half valid_rise]]
        set cell  [dict get $cells $corner]
        set stage [dict get $stages $corner]
        dict set figures $corner [dict create \
            t_first   [dict get $design t_first $corner] \
            t_dac     [dict get $design t_dac $corner] \
            t_quarter [dict get $timing quarter decision] \
            logic     [dict get $logic $corner total] \
            reset     [dict get $timing half reset] \
            stage     [expr {min([dict get $stage rise], [dict get $stage fall])}] \
            cell      [expr {min([dict get $cell rise], [dict get $cell fall])}]]
    }

    set lengths [lengths $figures]
    set chains [dict create reset [reset_length]]
    foreach chain {first loop timeout} {
        dict set chains $chain [dict get $lengths $chain length]
    }
    dict set lengths reset [dict get $chains reset]

    set budgets [dict create]
    set slow    [dict create]
    set misses  {}
    foreach corner $corners {
        set timing [dict get $comparator $corner]
        set cell   [dict get $cells $corner]
        set stage  [dict get $stages $corner]
        set times [dict create rise [dict get $cell rise] fall [dict get $cell fall] \
            stage_rise [dict get $stage rise] stage_fall [dict get $stage fall] \
            decision [dict get $timing half decision] reset [dict get $timing half reset] \
            logic [dict get $logic $corner total]]
        dict set budgets $corner [budget $times $chains]

        # The same lengths and loop with the slow Liberty's delay cell
        set against [against_liberty $kit $corner $cell]
        set library [dict merge $times [dict create rise [dict get $against rise liberty] \
            fall [dict get $against fall liberty]]]
        dict set against budget [budget $library $chains]
        dict set slow $corner $against
        foreach edge {rise fall} {
            set ratio [dict get $against $edge ratio]
            if {$ratio < [dict get $hand low] || $ratio > [dict get $hand high]} {
                lappend misses [format "the delay cell's %s delay at %s is %.3f ns, %.2f times the\
                    %.3f ns of %s" $edge $corner [dict get $against $edge simulated] $ratio \
                    [dict get $against $edge liberty] [dict get $against liberty]]
            }
        }
        set total [dict get $against budget total]
        if {$total > [dict get $against budget limit]} {
            lappend misses [format "with the delays of %s the loop takes %.1f ns at %s, over the %g ns\
                allowed" [dict get $against liberty] $total $corner [dict get $against budget limit]]
        }
    }

    set required [dict create]
    foreach corner $corners {
        dict set required $corner [dict merge [dict get $figures $corner] \
            [dict create t_dac_switch [dict get $design t_dac_switch $corner] \
                t_rail [dict get $design t_rail $corner] t_hold [dict get $design t_hold $corner]]]
    }
    set result [dict create \
        kit        $kit \
        lengths    $lengths \
        cells      $cells \
        stages     $stages \
        comparator $comparator \
        required   $required \
        logic      $logic \
        budget     $budgets \
        hand       [hand_check $kit [dict get $cells $typical]] \
        slow       $slow \
        misses     $misses \
        met        1]
    dict set result params [params $result]

    # A budget over its limit fails the step, its figures in the error code
    foreach corner $corners {
        set here [lsearch -all -inline -glob $misses "* at $corner*"]
        if {[catch {check_budget $corner [dict get $budgets $corner] $here} message]} {
            dict set result met  0
            dict set result miss $message
            return -code error -errorcode [list SHOAL DELAYS BUDGET $result] $message
        }
    }
    return $result
}

# Parameter lines of the three lengths
proc ::shoal::delays::params {result} {
    set entries [stage_params [dict get $result kit]]
    foreach {chain name origin} {
        first   dly_first_cells      {bottom-sampled step}
        loop    dly_loop_cells       {rail settling}
        timeout logic_timeout_length {comparator decision at 1/4 LSB}
    } {
        set pick [dict get $result lengths $chain]
        lappend entries [list $name [dict get $pick length] "$origin, [join [dict get $pick ties] { and }]"]
    }
    return $entries
}

# ---------------------------------------------------------------------------
# Step
# ---------------------------------------------------------------------------

# Sizes the three delays for a design (see design and analyse) on a
# comparator netlist. Eight ngspice runs, at most two at a time.
proc ::shoal::delays::size {kit folder design netlist {workers 2}} {
    variable corners
    variable typical
    ::shoal::kit::load $kit
    check_design $design
    if {![file exists $netlist]} {
        error "comparator netlist '$netlist' is missing: run make netlist KIT=$kit"
    }
    set stage [stage_netlist $kit [file join $folder stage]]
    set jobs {}
    foreach corner [concat [list $typical] $corners] {
        lappend jobs chain_$corner [chain_deck $kit $corner]
    }
    foreach corner [concat [list $typical] $corners] {
        lappend jobs stage_$corner [stage_deck $kit $corner $stage]
    }
    foreach corner $corners {
        lappend jobs comparator_$corner [comparator_deck $kit $corner $netlist]
    }
    set logs [::shoal::spice::batch $kit $folder $jobs $workers]
    if {[catch {analyse $kit $design $logs} result options]} {
        lassign [dict get $options -errorcode] system part check figures
        if {"$system $part $check" eq "SHOAL DELAYS BUDGET"} {
            puts [report $kit $figures]
        }
        return -options $options $result
    }
    puts [report $kit $result]
    return $result
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc ::shoal::delays::report {kit result} {
    variable corners
    variable typical
    set lines {}
    set lengths [dict get $result lengths]
    lappend lines "delays $kit: first [dict get $lengths first length] and loop [dict get $lengths loop length]\
        top delay cells, timeout [dict get $lengths timeout length] and reset [dict get $lengths reset] kit cells"
    foreach corner [concat [list $typical] $corners] {
        set cell  [dict get $result cells $corner]
        set stage [dict get $result stages $corner]
        lappend lines [format "  at %-11s kit cell rise %.4f ns, fall %.4f ns, top cell rise %.3f ns, fall %.3f ns" \
            $corner [dict get $cell rise] [dict get $cell fall] [dict get $stage rise] [dict get $stage fall]]
    }
    foreach corner $corners {
        set required [dict get $result required $corner]
        set timing [dict get $result comparator $corner]
        lappend lines [format "  %s: t_first %.2f ns, t_dac %.2f ns (%s), decision %.1f / %.1f / %.1f ps\
            at 1/4, 1/2, 1/100 LSB, reset %.1f ps" $corner [dict get $required t_first] \
            [dict get $required t_dac] [dict get $required t_dac_switch] \
            [expr {1e3 * [dict get $timing quarter decision]}] [expr {1e3 * [dict get $timing half decision]}] \
            [expr {1e3 * [dict get $timing hundredth decision]}] [expr {1e3 * [dict get $timing half reset]}]]
        foreach chain {first loop timeout} {
            lappend lines "    $chain needs [dict get $lengths $chain lengths $corner] cells"
        }
        set budget [dict get $result budget $corner]
        lappend lines [format "    budget: first %.1f ns, each compare %.2f ns (decision %.3f, logic %.3f,\
            loop %.2f, reset %.3f), total %.1f ns of %g" [dict get $budget first] [dict get $budget compare] \
            [dict get $budget decision] [dict get $budget logic] [dict get $budget loop] \
            [dict get $budget reset] [dict get $budget total] [dict get $budget limit]]
        set slow [dict get $result slow $corner]
        lappend lines [format "    %s: delay cell %.3f / %.3f ns, loop total %.1f ns" [dict get $slow liberty] \
            [dict get $slow rise liberty] [dict get $slow fall liberty] [dict get $slow budget total]]
    }
    set hand [dict get $result hand]
    foreach edge {rise fall} {
        set row [dict get $hand $edge]
        lappend lines [format "  hand check %s at %s: simulated %.4f ns, Liberty %.4f ns at %.4f ns and\
            %.5f pF (%s), ratio %.3f (%g to %g)" $edge [dict get $hand corner] [dict get $row simulated] \
            [dict get $row liberty] [dict get $row slew] [dict get $hand load] [dict get $hand liberty] \
            [dict get $row ratio] [dict get $hand low] [dict get $hand high]]
    }
    foreach miss [dict get $result misses] {
        lappend lines "  MISS: $miss"
    }
    if {![dict get $result met]} {
        lappend lines "  FAILED: [dict get $result miss]"
    }
    return [join $lines \n]
}
