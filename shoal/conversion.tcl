# ---------------------------------------------------------------------------
# conversion.tcl   transistor-level conversions of the whole converter
# ---------------------------------------------------------------------------
#
# One ngspice run converts a start-up period and eight fixed inputs on the
# netlist of the top cell at typical. The run prints, for each conversion,
# the time DONE rises, the voltage of every bit of D at that time and the
# charge drawn from VREF over the period, and ngspice's resource figures.

namespace eval ::shoal::conversion {
    namespace export inputs deck held read_log analyse compare count

    # Timing of the bench in s. CLK rises at the start of every period.
    variable timing [dict create \
        period      1e-6 \
        high        500e-9 \
        clock_edge  100e-12 \
        input_edge  1e-9]

    # Time steps of the .tran in s: the print step, and the maximum step,
    # without which ngspice takes the print step as its maximum. The
    # truncation error is held to trtol 1, a seventh of ngspice's default,
    # since at the default the comparator in the top once resolved a
    # decision of 130 mV the wrong way (maximum step 0.5 ns) and the delay
    # chains ran up to 1.7 ns late (0.25 ns). At trtol 1 a maximum step of
    # 0.5, 1 or 2 ns gave the same decisions and compare times within
    # 0.1 ns over a conversion at tt. At ss_cold_low a maximum step of
    # 2 ns let a held state of the comparator or the logic flip on a long
    # step now and then, and gave codes 32 to 192 off in 4 to 6 of 32
    # conversions, where 1 ns gave every code (sar8 datasheet, section 8).
    variable steps [dict create print 1e-9 maximum 1e-9 trtol 1 method trap rshunt 0]

    # Settings of one kit where they differ. On the SG13G2 top, ngspice
    # stops with a time step too small under every method, step, shunt
    # and iteration limit tried, after Newton's method diverges inside the
    # compiled PSP model (logic datasheet, section 9). Gear's method with
    # a shunt of 10 Gohm from every node to ground runs furthest, to the
    # seventh conversion. The shunt moves a floating top plate by under
    # 5 ppm over a conversion and draws about 0.1 pJ.
    variable kit_steps {sg13g2 {method gear rshunt 1e10}}

    # Device bypass, which skips devices whose terminals have not moved,
    # is off. It took 21 % off the CPU time of a SKY130 conversion at tt,
    # but at ss_cold_low it let the comparator's latch settle into its
    # other state about 5 ns into a held decision, on a long time step,
    # where the run without it held the decision. SG13G2's compiled
    # models have no bypass.
    variable bypass 0

    # Codes converted, at the centres of the model's codes on the array's
    # k and Cp at typical. Each region of the search on both signs, 6 and
    # 249 near the ends of the range.
    variable codes {6 40 77 109 146 178 215 249}

    # CPU seconds a conversion may take at typical
    variable limits {sky130 6 sg13g2 12}

    # Runs compared with the main run, by their step and solver
    variable runs {
        main     {scale 1    solver klu}
        quarter  {scale 0.25 solver klu}
        default  {scale 1    solver default}
    }

    # The quarter-step run may move the VREF charge by this share
    variable tolerance 0.01
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# Array figures from the sizer's results at typical: k, Cp/Cu, and the
# routing estimate of the top plate, which the schematic lacks
proc ::shoal::conversion::design {kit {path ""}} {
    ::shoal::kit::load $kit
    if {$path eq ""} {
        set path [file join $::shoal::home doc sizer $kit.results]
    }
    set results [dict get [::shoal::sizer::read_results $path] results]
    foreach key {{design k} {unit corners tt ratio} {unit corners tt cp0}
            {measured tt c_comparator} {measured tt c_switch}} {
        if {![dict exists $results {*}$key]} {
            error "[::shoal::netlist::relative $path] has no '[join $key]'"
        }
    }
    set route [expr {[dict get $results unit corners tt cp0] - [dict get $results measured tt c_comparator]
        - [dict get $results measured tt c_switch]}]
    return [dict create k [dict get $results design k] ratio [dict get $results unit corners tt ratio] \
        route $route]
}

# Inputs of the conversions, each a dict of its code, the differential
# input over VREF, and the model's code. The input sits at the centre of
# the code on the array with the design's k and Cp/Cu, where a full-scale
# input is held as 128 - k + Cp/Cu units.
proc ::shoal::conversion::inputs {design} {
    variable codes
    set k     [dict get $design k]
    set ratio [dict get $design ratio]
    set array [::shoal::energy::ideal asymmetric 8 -sampled $k -cp $ratio]
    set held  [expr {128 - $k + $ratio}]
    set result {}
    foreach code $codes {
        set input [expr {($code - 127.5) / $held}]
        set model [::shoal::energy::convert $array asymmetric $input]
        if {[dict get $model code] != $code} {
            error "the model converts the centre of code $code to [dict get $model code]"
        }
        lappend result [dict create code $code input $input model [dict get $model code] \
            compares [dict get $model compares] energy [dict get $model energy]]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Option line of the transient
proc ::shoal::conversion::options {steps bypass} {
    set line ".option trtol=[dict get $steps trtol] bypass=$bypass method=[dict get $steps method]"
    if {[dict get $steps rshunt] > 0} {
        append line " rshunt=[dict get $steps rshunt]"
    }
    return $line
}

# Time steps of a kit
proc ::shoal::conversion::steps_of {kit} {
    variable steps
    variable kit_steps
    ::shoal::kit::load $kit
    if {[dict exists $kit_steps $kit]} {
        return [dict merge $steps [dict get $kit_steps $kit]]
    }
    return $steps
}

# Kit's logic cells in SPICE
proc ::shoal::conversion::library {kit} {
    set description [::shoal::kit::load $kit]
    set logic [dict get $description logic]
    return [file join [::shoal::kit::pdk_root] [dict get $description pdk] libs.ref $logic spice $logic.spice]
}

# Piecewise-linear source holding one level a period, the start-up
# period at the first
proc ::shoal::conversion::levels {values} {
    variable timing
    set period [dict get $timing period]
    set edge   [dict get $timing input_edge]
    set points [list 0 [lindex $values 0]]
    set index 1
    foreach value $values {
        set start [expr {$index * $period}]
        lappend points [format %.6g $start] [lindex $points end] \
            [format %.6g [expr {$start + $edge}]] $value
        incr index
    }
    return "pwl([join $points { }])"
}

# The top under the bench's sources, with the CLK high time in s, the
# sources of both inputs and the top-plate wiring in F
proc ::shoal::conversion::circuit {high positive negative route} {
    variable timing
    set edge   [dict get $timing clock_edge]
    set period [dict get $timing period]
    return [list \
        "Xdut    vinp vinn clk d7 d6 d5 d4 d3 d2 d1 d0 done vref vcm vdd 0 sar8" \
        "VDD     vdd  0 {vdd}" \
        "VREF    vref 0 {vdd}" \
        "VCM     vcm  0 {vdd/2}" \
        "VCLK    clk  0 pulse(0 {vdd} 0 $edge $edge [format %.6g [expr {$high - $edge}]] $period)" \
        "VINP    vinp 0 $positive" \
        "VINN    vinn 0 $negative" \
        "" \
        "* Top-plate wiring, the unit step's routing estimate until the top is laid out" \
        "Croute_p xdut.top_p 0 $route" \
        "Croute_n xdut.top_n 0 $route"]
}

# Start of the control block and the transient from zero, steps in s
proc ::shoal::conversion::transient {print stop most} {
    return [list \
        "" \
        ".control" \
        "set noaskquit" \
        "set num_threads=1" \
        "" \
        "* The logic has no consistent operating point before its first reset," \
        "* so the run starts from zero and the first period is a start-up" \
        "tran [format %.4g $print] [format %.6g $stop] 0 [format %.4g $most] uic" \
        "rusage all"]
}

# Whole deck of one run. scale multiplies both time steps, and solver is
# klu or default.
proc ::shoal::conversion::deck {kit netlist design inputs {scale 1} {solver klu}} {
    variable timing
    variable bypass
    set steps [steps_of $kit]
    if {$solver ni {klu default}} {
        error "unknown solver '$solver', klu or default"
    }
    if {![file exists $netlist]} {
        error "netlist [::shoal::netlist::relative $netlist] is missing, make it first"
    }
    set corner [::shoal::spice::corner $kit tt]
    set vdd    [dict get $corner vdd]
    set header [::shoal::spice::header $kit $corner]
    if {$solver eq "default"} {
        set header [join [lsearch -all -inline -not -exact [split $header \n] ".options klu"] \n]
    }

    dict with timing {}
    set count [llength $inputs]
    set stop  [expr {($count + 1) * $period}]
    set print [expr {$scale * [dict get $steps print]}]
    set most  [expr {$scale * [dict get $steps maximum]}]
    set half  [expr {$vdd / 2}]
    set positive {}
    set negative {}
    foreach input $inputs {
        set volts [expr {[dict get $input input] * $vdd}]
        lappend positive [format %.6g [expr {$half + $volts / 2}]]
        lappend negative [format %.6g [expr {$half - $volts / 2}]]
    }
    set route [format %.4g [dict get $design route]]

    set lines [list \
        "* conversion bench, $kit tt, generated by shoal::conversion, do not edit" \
        $header \
        [options $steps $bypass] \
        ".include [library $kit]" \
        ".include [file normalize $netlist]" \
        "" \
        {*}[circuit $high [levels $positive] [levels $negative] $route] \
        {*}[transient $print $stop $most]]
    set number 0
    foreach input $inputs {
        incr number
        set start [expr {$number * $period}]
        lappend lines "" \
            "meas tran done_$number when v(done)=$half rise=1 td=[format %.6g [expr {$start + $high}]]"
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend lines "meas tran bit_${bit}_$number find v(d$bit) at=\$&done_$number"
        }
        lappend lines "meas tran charge_$number integ i(vref) from=[format %.6g $start]\
            to=[format %.6g [expr {$start + $period}]]"
        lappend lines "print done_$number"
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend lines "print bit_${bit}_$number"
        }
        lappend lines "print charge_$number"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

# Conversions that a run's log holds, by the highest number of its DONE
# times
proc ::shoal::conversion::held {text {source log}} {
    set count 0
    foreach {line number} [regexp -all -line -inline {^\s*done_(\d+)\s*=} $text] {
        set count [expr {max($count, $number)}]
    }
    if {!$count} {
        error "$source: no conversion in the log"
    }
    return $count
}

# Figures of one run's log: for each conversion the DONE time (s), the
# voltage of each bit of D and the VREF charge (C, as ngspice integrates
# it), and the transient's CPU seconds and time points, all and accepted
proc ::shoal::conversion::read_log {text count {source log}} {
    if {[regexp -line {^\s*Error.*$} $text line]} {
        error "$source: ngspice reported '[string trim $line]'"
    }
    set names {}
    for {set number 1} {$number <= $count} {incr number} {
        lappend names done_$number charge_$number
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend names bit_${bit}_$number
        }
    }
    set figures [::shoal::spice::figures $text $names $source]
    foreach {key label} {cpu {Transient analysis time} points {Transient timepoints}
            accepted {Accepted timepoints}} {
        if {[catch {::shoal::bench::rusage_value $text $label} value]} {
            error "$source: $value"
        }
        dict set figures $key $value
    }
    return $figures
}

# Results of one run: for each conversion the code read at DONE's rise
# against the model's, the busy share of the period and the VREF charge
# (C), with the CPU figures. misses lists each wrong code.
proc ::shoal::conversion::analyse {kit inputs figures} {
    variable timing
    variable limits
    set corner [::shoal::spice::corner $kit tt]
    set half   [expr {[dict get $corner vdd] / 2}]
    set period [dict get $timing period]
    set edge   [dict get $timing clock_edge]

    set conversions {}
    set misses {}
    set number 0
    foreach input $inputs {
        incr number
        set code 0
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            if {[dict get $figures bit_${bit}_$number] > $half} {
                incr code [expr {1 << $bit}]
            }
        }
        set start [expr {$number * $period + $edge / 2}]
        set busy  [expr {([dict get $figures done_$number] - $start) / $period}]
        if {$busy <= 0 || $busy >= 1} {
            error "conversion $number: DONE rose [format %.4g [dict get $figures done_$number]] s,\
                outside its period"
        }
        set charge [expr {-[dict get $figures charge_$number]}]
        lappend conversions [dict create code $code model [dict get $input model] \
            input [dict get $input input] busy $busy charge $charge]
        if {$code != [dict get $input model]} {
            lappend misses "conversion $number gives code $code, the model [dict get $input model]"
        }
    }

    set periods [expr {[llength $inputs] + 1}]
    set cpu     [dict get $figures cpu]
    set each    [expr {$cpu / $periods}]
    set limit   [dict get $limits $kit]
    if {$each > $limit} {
        lappend misses [format "%.1f s of CPU a conversion, over the %g s limit" $each $limit]
    }
    return [dict create conversions $conversions cpu $cpu points [dict get $figures points] \
        accepted [dict get $figures accepted] periods $periods each $each limit $limit misses $misses]
}

# A run against the main run over the conversions both hold: the same
# codes, and VREF charges within the tolerance of the smaller of each pair
proc ::shoal::conversion::compare {name main other} {
    variable tolerance
    set count [expr {min([llength [dict get $main conversions]], [llength [dict get $other conversions]])}]
    set differences {}
    set worst 0.0
    set number 0
    foreach first [lrange [dict get $main conversions] 0 $count-1] \
            second [lrange [dict get $other conversions] 0 $count-1] {
        incr number
        if {[dict get $first code] != [dict get $second code]} {
            lappend differences "conversion $number gives code [dict get $second code] in the $name run,\
                [dict get $first code] in the main run"
        }
        set low   [expr {min(abs([dict get $first charge]), abs([dict get $second charge]))}]
        set share [expr {abs([dict get $second charge] - [dict get $first charge]) / $low}]
        set worst [expr {max($worst, $share)}]
    }
    if {$worst > $tolerance} {
        lappend differences [format "the VREF charge moves by %.2f %% in the %s run, over %g %%" \
            [expr {100 * $worst}] $name [expr {100 * $tolerance}]]
    }
    return [dict create worst $worst differences $differences]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Subcircuits of SPICE files, each a list of {model count} of its elements
proc ::shoal::conversion::subcircuits {paths} {
    set definitions [dict create]
    foreach path $paths {
        set text [string map [list \n+ " "] [::shoal::spice::read_text $path]]
        set current ""
        foreach line [split $text \n] {
            set tokens [regexp -all -inline {\S+} $line]
            set first  [string tolower [lindex $tokens 0]]
            if {$first eq ".subckt"} {
                set current [lindex $tokens 1]
                dict set definitions $current {}
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string index $first 0] eq "x"} {
                set positional [lsearch -all -inline -not -glob $tokens *=*]
                set multiple 1
                foreach token $tokens {
                    if {[regexp -nocase {^m=(\d+)$} $token -> value]} {
                        set multiple $value
                    }
                }
                dict lappend definitions $current [list [lindex $positional end] $multiple]
            }
        }
    }
    return $definitions
}

# Devices below one subcircuit by model, every instance counted
proc ::shoal::conversion::flatten {definitions cell} {
    set counts [dict create]
    foreach element [dict get $definitions $cell] {
        lassign $element model multiple
        if {[dict exists $definitions $model]} {
            dict for {device count} [flatten $definitions $model] {
                dict incr counts $device [expr {$multiple * $count}]
            }
        } else {
            dict incr counts $model $multiple
        }
    }
    return $counts
}

# Transistors, capacitors and resistors of the top by block: the array
# with its padding, the switches and drivers, the input switches, the
# comparator, and the logic, its delay cells apart. The SKY130 tie cell
# is two resistors.
proc ::shoal::conversion::count {kit netlist} {
    set definitions [subcircuits [list [library $kit] $netlist]]
    if {![dict exists $definitions sar8]} {
        error "[::shoal::netlist::relative $netlist] has no subcircuit sar8"
    }
    set blocks [dict create]
    foreach element [dict get $definitions sar8] {
        lassign $element model multiple
        switch -glob -- $model {
            sar8_sample     {set block input_switches}
            sar8_comparator {set block comparator}
            sar8_logic      {set block logic}
            sar8_delay      {set block delays}
            default         {set block [expr {[kind $model] eq "capacitor" ? "array" : "switches"}]}
        }
        if {[dict exists $definitions $model]} {
            set devices [flatten $definitions $model]
        } else {
            set devices [dict create $model 1]
        }
        dict for {device count} $devices {
            dict incr blocks $block,[kind $device] [expr {$multiple * $count}]
        }
    }

    # Delay cells of the logic
    set delay_cell [::shoal::delays::cell $kit sar8_delay_cell]
    if {[dict exists $definitions sar8_logic]} {
        foreach element [dict get $definitions sar8_logic] {
            set model [lindex $element 0]
            if {$model eq $delay_cell} {
                dict for {device number} [flatten $definitions $model] {
                    dict incr blocks delay_cells,[kind $device] $number
                }
            }
        }
    }

    set result [dict create]
    foreach block {array switches input_switches comparator logic delays delay_cells} {
        foreach what {transistor capacitor resistor} {
            set key $block,$what
            dict set result $block $what [expr {[dict exists $blocks $key] ? [dict get $blocks $key] : 0}]
        }
    }
    foreach what {transistor capacitor resistor} {
        set total 0
        foreach block {array switches input_switches comparator logic delays} {
            incr total [dict get $result $block $what]
        }
        dict set result total $what $total
    }
    return $result
}

proc ::shoal::conversion::kind {model} {
    if {[regexp -nocase {cap} $model]} {
        return capacitor
    }
    if {[regexp -nocase {res} $model]} {
        return resistor
    }
    if {[regexp -nocase {fet|mos} $model]} {
        return transistor
    }
    error "device model '$model' is neither a transistor, a capacitor nor a resistor"
}
