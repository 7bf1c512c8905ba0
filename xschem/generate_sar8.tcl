#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# generate_sar8.tcl   writes the top schematic and the logic symbol
# ---------------------------------------------------------------------------
#
#   tclsh xschem/generate_sar8.tcl [--out FOLDER] [--params FILE]...
#
# Types out xschem/sar8.sch, both arrays of 128 units with their padding,
# switches and drivers, the input switches, the comparator, the logic and
# the delay cells of its first and loop delays, and xschem/sar8_logic.sym,
# whose pins follow the ports of rtl/sar8_logic.v. Sizes are parameter
# names, so one schematic serves both kits. The top is drawn for k = 4,
# where T, C0 and C1 sample the input on their bottom plates, and with the
# delay cell counts that every parameter file must give alike. The script
# fails on a parameter file with another k or other counts. Without
# --params it reads params/KIT.param of every kit.

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require shoal

namespace eval ::generate_sar8 {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Groups of one side and their units, most significant first
    variable groups $::shoal::switches::groups

    # Bottom-sampled groups at the one k drawn, each on its own output
    # of the input switch
    variable k       4
    variable outputs {t BOT_T c0 BOT_C0 c1 BOT_C1}

    # Pins of the converter by name and kind, down the left edge
    variable pins {
        VINP    ipin
        VINN    ipin
        CLK     ipin
        D[7:0]  opin
        DONE    opin
        VREF    iopin
        VCM     iopin
        VDD     iopin
        VSS     iopin
    }

    # Grid of the drawing
    variable unit_pitch   80
    variable device_pitch 100
    variable group_gap    160
}

# ---------------------------------------------------------------------------
# Bottom-sampled units
# ---------------------------------------------------------------------------

# Parameter files to check, every kit's unless given
proc ::generate_sar8::parameter_files {given} {
    variable root
    if {[llength $given]} {
        return $given
    }
    set files {}
    foreach kit [lsort [glob -tails -directory [file join $root kits] *.tcl]] {
        lappend files [file join $root params [file rootname $kit].param]
    }
    return $files
}

proc ::generate_sar8::value {file name} {
    if {![file exists $file]} {
        error "parameter file '$file' is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
        error "$file gives no $name"
    }
    return $value
}

# Every file must give cdac_k equal to the k drawn
proc ::generate_sar8::check_k {files} {
    variable k
    foreach file $files {
        set value [value $file cdac_k]
        if {$value != $k} {
            error "$file gives cdac_k = $value, but the top is drawn for k = $k only\
                (T, C0 and C1 sampled on their bottom plates)"
        }
    }
}

# Delay cells of the first and loop delays, alike in every file
proc ::generate_sar8::delay_cells {files} {
    set counts [dict create]
    foreach name {dly_first_cells dly_loop_cells} {
        foreach file $files {
            set value [value $file $name]
            if {![string is integer -strict $value] || $value < 1} {
                error "$file gives $name = $value, not a count of delay cells"
            }
            if {[dict exists $counts $name] && [dict get $counts $name] != $value} {
                error "the parameter files give $name as [dict get $counts $name] and $value,\
                    but one top serves every kit"
            }
            dict set counts $name $value
        }
    }
    return $counts
}

# ---------------------------------------------------------------------------
# Logic symbol
# ---------------------------------------------------------------------------

# Pins of the logic in the order of rtl/sar8_logic.v, name and direction
proc ::generate_sar8::logic_pins {} {
    variable groups
    set pins {CLK in OUTP in OUTN in VALID in CMPCLK out SAMPLE out FIRST_START out FIRST_END in
        LOOP_START out LOOP_END in}
    foreach group [lrange [dict keys $groups] 0 end-1] {
        set prefix [string toupper $group]
        foreach control {UP UPB DN DNB VCM VCMB} {
            lappend pins ${prefix}_$control out
        }
    }
    lappend pins T_VCM out T_VCMB out {D[7:0]} out DONE out VDD inout VSS inout
    return $pins
}

proc ::generate_sar8::logic_symbol {} {
    set inputs  {}
    set outputs {}
    dict for {name direction} [logic_pins] {
        switch -- $direction {
            in      {lappend inputs $name}
            out     {lappend outputs $name}
        }
    }
    set height [expr {20 * [llength $outputs] + 40}]
    set top    [expr {-$height / 2}]
    set bottom [expr {$top + $height}]

    set lines [list \
        "v {xschem version=3.4.6 file_version=1.2 generated by xschem/generate_sar8.tcl, do not edit" \
        "* ---------------------------------------------------------------------------" \
        "* sar8_logic.sym   asynchronous SAR logic, netlisted by the flow" \
        "* ---------------------------------------------------------------------------" \
        "* The pins follow the ports of rtl/sar8_logic.v. The netlister takes the" \
        "* subcircuit from build/netlist/KIT/sar8_logic.spice, never from xschem." \
        "}" \
        "G {}" \
        "K {type=primitive" \
        "format=\"@name @pinlist sar8_logic\"" \
        "template=\"name=xlogic\"}" \
        "V {}" "S {}" "E {}" \
        "L 4 -100 $top 100 $top {}" \
        "L 4 100 $top 100 $bottom {}" \
        "L 4 100 $bottom -100 $bottom {}" \
        "L 4 -100 $bottom -100 $top {}"]
    set y [expr {$top + 40}]
    foreach name $inputs {
        lappend lines "L 4 -120 $y -100 $y {}" \
            "B 5 -122.5 [expr {$y - 2.5}] -117.5 [expr {$y + 2.5}] {name=$name dir=in}" \
            "T {$name} -95 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    set y [expr {$top + 40}]
    foreach name $outputs {
        lappend lines "L 4 100 $y 120 $y {}" \
            "B 5 117.5 [expr {$y - 2.5}] 122.5 [expr {$y + 2.5}] {name=$name dir=out}" \
            "T {$name} 95 [expr {$y - 6}] 0 1 0.2 0.2 {}"
        incr y 20
    }
    lappend lines \
        "L 4 0 [expr {$top - 20}] 0 $top {}" \
        "B 5 -2.5 [expr {$top - 22.5}] 2.5 [expr {$top - 17.5}] {name=VDD dir=inout}" \
        "T {VDD} -10 [expr {$top + 4}] 0 0 0.2 0.2 {}" \
        "L 4 0 $bottom 0 [expr {$bottom + 20}] {}" \
        "B 5 -2.5 [expr {$bottom + 17.5}] 2.5 [expr {$bottom + 22.5}] {name=VSS dir=inout}" \
        "T {VSS} -10 [expr {$bottom - 24}] 0 0 0.2 0.2 {}" \
        "T {@symname} 0 [expr {$top - 45}] 0 0 0.25 0.25 {hcenter=true}" \
        "T {@name} 0 [expr {$bottom + 25}] 0 0 0.25 0.25 {hcenter=true}"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Pin centres of a symbol in xschem/, as a dict of name and {x y}
proc ::generate_sar8::pin_offsets {symbol {text ""}} {
    variable root
    if {$text eq ""} {
        set channel [open [file join $root xschem $symbol] r]
        set text [read $channel]
        close $channel
    }
    set offsets [dict create]
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=([^\s\}]+)} $line -> x1 y1 x2 y2 name]} {
            dict set offsets $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return $offsets
}

# Coordinate without a trailing .0
proc ::generate_sar8::number {value} {
    if {$value == round($value)} {
        return [expr {int(round($value))}]
    }
    return $value
}

# One instance with a label on every pin. nets is a dict of pin and net.
proc ::generate_sar8::place {state symbol x y attributes nets} {
    upvar $state drawing
    set offsets [dict get $drawing(offsets) $symbol]
    lappend drawing(lines) "C {$symbol} $x $y 0 0 {$attributes}"
    dict for {pin net} $nets {
        if {![dict exists $offsets $pin]} {
            error "$symbol has no pin '$pin'"
        }
        lassign [dict get $offsets $pin] dx dy
        set flip [expr {$dx > 0 ? 1 : 0}]
        incr drawing(label)
        lappend drawing(lines) "C {devices/lab_pin.sym} [number [expr {$x + $dx}]]\
            [number [expr {$y + $dy}]] 0 $flip {name=l$drawing(label) lab=$net}"
    }
    if {[dict size $nets] != [dict size $offsets]} {
        error "$symbol placed with [dict size $nets] of its [dict size $offsets] pins"
    }
}

proc ::generate_sar8::transistor {state type x y name width drain gate source} {
    upvar $state drawing
    set body [expr {$type eq "pmos" ? "VDD" : "VSS"}]
    place drawing symbols/$type.sym $x $y "name=$name W=$width L=sw_l" \
        [dict create d $drain g $gate s $source b $body]
}

# A switch of one bottom plate with its own driver inverter, whose input
# comes from the logic
proc ::generate_sar8::bottom_switch {state x y name type width rail plate input driver} {
    upvar $state drawing
    variable device_pitch
    set gate g$name
    transistor drawing $type $x $y switch_$name $width $plate $gate $rail
    transistor drawing nmos [expr {$x + $device_pitch}] $y driver_${name}_n ${driver}_wn $gate $input VSS
    transistor drawing pmos [expr {$x + 2 * $device_pitch}] $y driver_${name}_p ${driver}_wp $gate $input VDD
}

# ---------------------------------------------------------------------------
# Top schematic
# ---------------------------------------------------------------------------

proc ::generate_sar8::schematic {delays} {
    variable groups
    variable pins
    variable k
    variable outputs
    variable unit_pitch
    variable device_pitch
    variable group_gap

    array set drawing {label 0 lines {}}
    set drawing(offsets) [dict create]
    foreach symbol {symbols/nmos.sym symbols/nmos_vcm.sym symbols/pmos.sym symbols/cap.sym sar8_sample.sym
            sar8_comparator.sym sar8_delay.sym} {
        dict set drawing(offsets) $symbol [pin_offsets $symbol]
    }
    dict set drawing(offsets) sar8_logic.sym [pin_offsets sar8_logic.sym [logic_symbol]]
    foreach kind {ipin opin iopin} {
        dict set drawing(offsets) devices/$kind.sym {p {0 0}}
    }

    set lines [list \
        "v {xschem version=3.4.6 file_version=1.2 generated by xschem/generate_sar8.tcl, do not edit" \
        "* ---------------------------------------------------------------------------" \
        "* sar8.sch   top of the 8-bit SAR converter" \
        "* ---------------------------------------------------------------------------" \
        "}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "T {Side p above, side n below. Each bottom plate has a rail switch to VREF and to VSS and an NMOS switch to VCM of the kit's VCM device, and T has the VCM switch alone. Every switch has its own driver. The logic's VCM outputs are left open.} -3600 -1400 0 0 0.4 0.4 {}" \
        "T {T, C0 and C1 sample the input on their bottom plates through the input switches.} -3600 -1360 0 0 0.4 0.4 {}" \
        "T {The first and loop delays of the logic are chains of current-starved delay cells.} -3600 -1320 0 0 0.4 0.4 {}"]

    # Pins of the converter
    set y -1200
    set number 0
    foreach {name kind} $pins {
        incr number
        lappend drawing(lines) "C {devices/$kind.sym} -3600 $y 0 0 {name=p$number lab=$name}"
        incr y 40
    }

    # Logic, comparator and input switches
    set logic [dict create]
    dict for {pin direction} [logic_pins] {
        dict set logic $pin $pin
    }
    place drawing sar8_logic.sym -3000 0 name=xlogic $logic
    set y 300
    foreach {chain count} [list first [dict get $delays dly_first_cells] loop [dict get $delays dly_loop_cells]] {
        set start [string toupper $chain]_START
        for {set index 1} {$index <= $count} {incr index} {
            set output [expr {$index == $count ? "[string toupper $chain]_END" : "${chain}_$index"}]
            place drawing sar8_delay.sym -2400 $y name=x${chain}_delay_$index \
                [dict create A $start X $output VDD VDD VSS VSS]
            set start $output
            incr y 160
        }
    }
    place drawing sar8_comparator.sym -1800 0 name=xcomparator [dict create \
        CLK CMPCLK INP top_p INN top_n OUTP OUTP OUTN OUTN VALID VALID VDD VDD VSS VSS]
    foreach side {p n} y {-500 500} input {VINP VINN} {
        set nets [dict create CLK SAMPLE VIN $input TOP top_$side]
        foreach group [::shoal::switches::sampled $k] {
            dict set nets [dict get $outputs $group] b${side}_$group
        }
        dict set nets VDD VDD
        dict set nets VSS VSS
        place drawing sar8_sample.sym -1800 $y name=xsample_$side $nets
    }

    # Both sides: units, padding, switches and drivers
    foreach side {p n} sign {-1 1} {
        set top top_$side
        set unit_y   [expr {$sign * 600}]
        set switch_y [expr {$sign * 1000}]
        place drawing symbols/cap.sym -600 $unit_y "name=pad_$side W=pad_w L=pad_l" \
            [dict create p $top m VSS]

        set x 0
        foreach {group units} $groups {
            set plate b${side}_$group
            set upper [string toupper $group]
            for {set unit 1} {$unit <= $units} {incr unit} {
                place drawing symbols/cap.sym [expr {$x + ($unit - 1) * $unit_pitch}] $unit_y \
                    "name=unit_${side}_${group}_$unit W=unit_w L=unit_l" [dict create p $top m $plate]
            }

            # UP takes plate p to VREF and plate n to VSS, DN the reverse
            if {$group eq "t"} {
                set switches {}
            } elseif {$side eq "p"} {
                set switches [list ref pmos VREF ${upper}_UP vss nmos VSS ${upper}_DNB]
            } else {
                set switches [list ref pmos VREF ${upper}_DN vss nmos VSS ${upper}_UPB]
            }
            lappend switches vcm nmos_vcm VCM ${upper}_VCMB
            set column $x
            foreach {switch type rail input} $switches {
                bottom_switch drawing $column $switch_y ${side}_${group}_$switch $type \
                    sw_${group}_${switch}_w $rail $plate $input drv_${group}_$switch
                incr column [expr {3 * $device_pitch}]
            }
            set width [expr {max($units * $unit_pitch, $column - $x)}]
            incr x [expr {$width + $group_gap}]
        }
    }

    return "[join [concat $lines $drawing(lines)] \n]\n"
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc ::generate_sar8::write {path text} {
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

proc ::generate_sar8::main {arguments} {
    variable root
    set usage  "usage: generate_sar8.tcl \[--out FOLDER\] \[--params FILE\]..."
    set folder [file join $root xschem]
    set given  {}
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            --out    {set folder $value}
            --params {lappend given $value}
            default  {error $usage}
        }
    }
    set files [parameter_files $given]
    check_k $files
    set delays [delay_cells $files]
    file mkdir $folder
    write [file join $folder sar8_logic.sym] [logic_symbol]
    write [file join $folder sar8.sch] [schematic $delays]
    puts "generate_sar8: wrote [file join $folder sar8.sch] and [file join $folder sar8_logic.sym]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::generate_sar8::main $::argv} message]} {
        puts stderr "generate_sar8: $message"
        exit 1
    }
}
