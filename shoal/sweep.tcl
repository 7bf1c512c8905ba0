# ---------------------------------------------------------------------------
# sweep.tcl   transistor-level sweep of the converter at one corner
# ---------------------------------------------------------------------------
#
# One ngspice run converts a start-up input at mid-scale and then the
# midpoints of 32 equal slices of the full differential range, one a
# period. For each conversion the deck measures the time DONE rises, D at
# that time and again 1 ns before the next falling edge of CLK, and the
# charge that VREF, VDD and VCM deliver over the period. The figures are
# read against the energy model on the array measured on the same netlist.

namespace eval ::shoal::sweep {
    namespace export settings inputs deck run read_log margins analyse table figures

    # Inputs of the whole sweep
    variable points  32
    variable startup 0.0

    # Reading times in s: D once more before the next falling edge of CLK,
    # and the end of the run after the last falling edge
    variable reading [dict create hold 1e-9 tail 2e-9]

    # CLK high time of an own run in s, the conversion bench's when empty
    variable high_time ""

    # VREF energy at tt against the model's asymmetric energy
    variable window 0.03

    # A bit read between these shares of VDD is neither high nor low
    variable band {0.1 0.9}

    # Printed figures and their formats
    variable formats {
        busy_pct                   %.3f
        dac_energy_ratio           %.5f
        energy_pj                  %.4f
        vref_energy_pj             %.4f
        vdd_energy_pj              %.4f
        vcm_energy_pj              %.4f
        model_vref_ratio           %.5f
        code_errors                %d
        hold_errors                %d
        least_margin_lsb           %.4f
        cpu_per_conversion_s       %.3f
        timepoints_per_conversion  %.1f
    }

    # Figures a conversion's measures give, with the words of a message
    variable measures {
        done         "DONE's rise"
        bit          "D at DONE"
        hold         "D before the next falling edge of CLK"
        vref_charge  "VREF charge"
        vdd_charge   "VDD charge"
        vcm_charge   "VCM charge"
    }
}

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

# CLK high time of the run in s
proc ::shoal::sweep::clock_high {} {
    variable high_time
    if {$high_time eq ""} {
        return [dict get $::shoal::conversion::timing high]
    }
    return $high_time
}

# Settings of one run from the command line and the environment. Under
# signoff (SIGNOFF_DIR set) the header, netlist, folder and corner come
# from the environment and only --kit is taken. Returns a dict of mode,
# kit, corner, vdd, header, netlist, folder, count, scale and, for own
# runs, high, the CLK high time in s or empty for the bench's, and point,
# the corner's dict with any --temp, --vdd, --res and --cap applied.
proc ::shoal::sweep::settings {arguments environment} {
    variable points
    if {[llength $arguments] % 2} {
        error "options come as --name value pairs"
    }
    set options [dict create]
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || $key ni {kit corner netlist out count scale high temp vdd res cap}} {
            error "unknown option '$name'"
        }
        if {[dict exists $options $key]} {
            error "$name is given twice"
        }
        dict set options $key $value
    }
    if {![dict exists $options kit]} {
        error "--kit is missing"
    }
    set kit [dict get $options kit]
    set description [::shoal::kit::load $kit]

    if {[dict exists $environment SIGNOFF_DIR]} {
        foreach key {corner netlist out count scale high temp vdd res cap} {
            if {[dict exists $options $key]} {
                error "--$key is not taken under signoff, which sets the run (SIGNOFF_DIR is set)"
            }
        }
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD} {
            if {![dict exists $environment $name] || [dict get $environment $name] eq ""} {
                error "$name is not set, though SIGNOFF_DIR is"
            }
        }
        set corner [::shoal::spice::corner $kit [dict get $environment SIGNOFF_CORNER]]
        if {[dict get $corner process] ne [dict get $environment SIGNOFF_PROCESS]} {
            error "corner [dict get $corner name] of kit $kit is process [dict get $corner process],\
                signoff runs [dict get $environment SIGNOFF_PROCESS]: is --kit right?"
        }
        if {[dict exists $environment PDK] && [dict get $environment PDK] ne [dict get $description pdk]} {
            error "kit $kit is PDK [dict get $description pdk], signoff runs PDK [dict get $environment PDK]"
        }
        set header [dict get $environment SIGNOFF_HEADER]
        set vdd    [dict get $environment SIGNOFF_VDD]
        set given  [supply [::shoal::spice::read_text $header] $header]
        if {![string is double -strict $vdd] || abs($given - $vdd) > 1e-9} {
            error "SIGNOFF_VDD is '$vdd', the header's vdd $given"
        }
        return [dict create mode signoff kit $kit corner [dict get $corner name] vdd $given \
            header $header netlist [dict get $environment SIGNOFF_NETLIST] \
            folder [dict get $environment SIGNOFF_DIR] count $points scale 1 high ""]
    }

    if {![dict exists $options corner]} {
        error "--corner is missing, and SIGNOFF_DIR is not set"
    }
    set corner [::shoal::spice::corner $kit [dict get $options corner]]
    set name   [dict get $corner name]

    # A crossing of the locked corner, for the runs outside signoff
    set crossed {}
    foreach key {temp vdd} {
        if {[dict exists $options $key]} {
            set value [dict get $options $key]
            if {![string is double -strict $value] || ($key eq "vdd" && $value <= 0)} {
                error "--$key takes a number[expr {$key eq "vdd" ? " above 0" : ""}], not '$value'"
            }
            dict set corner $key $value
            lappend crossed $key=$value
        }
    }
    foreach key {res cap} {
        if {[dict exists $options $key]} {
            set value [dict get $options $key]
            if {$value ni {low nom high}} {
                error "--$key takes low, nom or high, not '$value'"
            }
            dict set corner $key $value
            lappend crossed $key=$value
        }
    }
    if {[llength $crossed]} {
        append name _[join $crossed _]
        dict set corner name $name
    }
    set netlist [file join $::shoal::home build netlist $kit sar8.spice]
    if {[dict exists $options netlist]} {
        set netlist [dict get $options netlist]
    }
    set folder [file join $::shoal::home build sweep ${kit}_$name]
    if {[dict exists $options out]} {
        set folder [dict get $options out]
    }
    set count $points
    if {[dict exists $options count]} {
        set count [dict get $options count]
        if {![string is integer -strict $count] || $count < 1 || $count > $points} {
            error "--count takes 1 to $points, not '$count'"
        }
    }
    set scale 1
    if {[dict exists $options scale]} {
        set scale [dict get $options scale]
        if {![string is double -strict $scale] || !($scale > 0 && $scale <= 1)} {
            error "--scale takes a share of the steps above 0 and at most 1, not '$scale'"
        }
    }
    set high ""
    if {[dict exists $options high]} {
        set given [dict get $options high]
        set most [format %.6g [expr {1e9 * [dict get $::shoal::conversion::timing high]}]]
        if {![string is double -strict $given] || !($given > 0 && $given <= $most)} {
            error "--high takes a CLK high time in ns above 0 and at most [format %g $most], not '$given'"
        }
        set high [expr {1e-9 * $given}]
    }
    set folder [file normalize $folder]
    return [dict create mode own kit $kit corner $name vdd [expr {double([dict get $corner vdd])}] \
        header [file join $folder header.spice] netlist [file normalize $netlist] \
        folder $folder count $count scale $scale high $high point $corner]
}

# Supply of a model header, from its one '.param vdd' line
proc ::shoal::sweep::supply {text {source header}} {
    set values [regexp -all -inline -line -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text]
    if {[llength $values] == 0} {
        error "[::shoal::netlist::relative $source] has no '.param vdd' line"
    }
    if {[llength $values] > 2} {
        error "[::shoal::netlist::relative $source] sets vdd more than once"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || $value <= 0} {
        error "[::shoal::netlist::relative $source] sets vdd to '$value'"
    }
    return [expr {double($value)}]
}

# The first count inputs of the sweep, in VREF
proc ::shoal::sweep::inputs {{count ""}} {
    variable points
    set inputs [::shoal::energy::sweep $points]
    if {$count eq ""} {
        return $inputs
    }
    return [lrange $inputs 0 [expr {$count - 1}]]
}

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# Piecewise-linear source holding the start-up value in period 0 and one
# value a period after it. The conversion bench's levels holds its first
# value in the start-up period, which here is mid-scale instead.
proc ::shoal::sweep::levels {startup values} {
    set timing $::shoal::conversion::timing
    set period [dict get $timing period]
    set edge   [dict get $timing input_edge]
    set points [list 0 [format %.8g $startup]]
    set index 1
    foreach value $values {
        set start [expr {$index * $period}]
        lappend points [format %.6g $start] [lindex $points end] \
            [format %.6g [expr {$start + $edge}]] [format %.8g $value]
        incr index
    }
    return "pwl([join $points { }])"
}

# Whole deck of one run, on the conversion bench's timing, steps and
# bypass. header is a file of models, .temp and .param vdd, and route the
# top-plate wiring of each side in F. scale multiplies both time steps.
proc ::shoal::sweep::deck {kit corner header netlist vdd route inputs {scale 1}} {
    variable startup
    variable reading
    foreach {path what} [list $header header $netlist netlist] {
        if {![file exists $path]} {
            error "$what [::shoal::netlist::relative $path] is missing"
        }
    }
    if {[llength $inputs] == 0} {
        error "the sweep has no input"
    }

    set timing $::shoal::conversion::timing
    set steps  [::shoal::conversion::steps_of $kit]
    dict with timing {}
    set high   [clock_high]
    set count [llength $inputs]
    set hold  [dict get $reading hold]
    set stop  [expr {($count + 1) * $period + $high + [dict get $reading tail]}]
    set print [expr {$scale * [dict get $steps print]}]
    set most  [expr {$scale * [dict get $steps maximum]}]
    set half  [expr {$vdd / 2}]
    set positive {}
    set negative {}
    foreach input $inputs {
        lappend positive [expr {$half + $input * $vdd / 2}]
        lappend negative [expr {$half - $input * $vdd / 2}]
    }
    set route [format %.4g $route]

    set lines [list \
        "* sweep bench, $kit $corner, generated by shoal::sweep, do not edit" \
        ".include [file normalize $header]" \
        ".options klu" \
        [::shoal::conversion::options $steps $::shoal::conversion::bypass] \
        ".include [file normalize $netlist]" \
        ".include [::shoal::conversion::library $kit]" \
        "" \
        {*}[::shoal::conversion::circuit $high \
            [levels [expr {$half + $startup * $vdd / 2}] $positive] \
            [levels [expr {$half - $startup * $vdd / 2}] $negative] $route] \
        {*}[::shoal::conversion::transient $print $stop $most] \
        "" \
        "* Each measure prints its own 'name = value' line, which the bench reads," \
        "* so nothing is printed twice"]
    for {set number 1} {$number <= $count} {incr number} {
        set start [expr {$number * $period}]
        set end   [expr {$start + $period}]
        set late  [expr {$end + $high - $hold}]
        lappend lines "" \
            "meas tran done_$number when v(done)=[format %.6g $half] rise=1 td=[format %.6g [expr {$start + $high}]]"
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend lines "meas tran bit_${bit}_$number find v(d$bit) at=\$&done_$number"
        }
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend lines "meas tran hold_${bit}_$number find v(d$bit) at=[format %.6g $late]"
        }
        foreach source {vref vdd vcm} {
            lappend lines "meas tran ${source}_charge_$number integ i($source)\
                from=[format %.6g $start] to=[format %.6g $end]"
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

# Names of the figures of conversion number
proc ::shoal::sweep::names {number} {
    set names [list done_$number]
    foreach kind {bit hold} {
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend names ${kind}_${bit}_$number
        }
    }
    foreach source {vref vdd vcm} {
        lappend names ${source}_charge_$number
    }
    return $names
}

# Figures of one run's log: values, a dict of each figure that ngspice
# measured, failed, the figures it could not measure, and the transient's
# CPU seconds and time points. A measure that failed leaves follow-on
# errors, on the reads at its time, which are not errors of the run.
proc ::shoal::sweep::read_log {text count {source log}} {
    set failed {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*Error: measure\s+(\S+)} $text] {
        lappend failed [string tolower $name]
    }
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.?meas\S*\s+\S+\s+(\S+)\s.*failed!\s*$} $text] {
        lappend failed [string tolower $name]
    }
    set failed [lsort -unique $failed]

    set error {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit}
    foreach line [split $text \n] {
        if {![regexp $error $line]} {
            continue
        }
        if {[regexp -nocase {^\s*Error: measure\s} $line]} {
            continue
        }
        if {[llength $failed] && ([regexp {^\s*Error: RHS "" invalid\s*$} $line]
                || ([regexp {^\s*Error: &(\S+): no such variable\.?\s*$} $line -> name]
                    && [string tolower $name] in $failed))} {
            continue
        }
        error "$source: ngspice reported '[string trim $line]'"
    }

    set wanted {}
    for {set number 1} {$number <= $count} {incr number} {
        lappend wanted {*}[names $number]
    }
    set values [dict create]
    set pattern {^\s*((?:done|bit_[0-7]|hold_[0-7]|vref_charge|vdd_charge|vcm_charge)_[0-9]+)\s*=(.*)$}
    foreach line [split $text \n] {
        if {![regexp $pattern $line -> name rest]} {
            continue
        }
        if {$name ni $wanted} {
            error "$source: '$name' is not a figure of a run of $count conversions"
        }
        if {[dict exists $values $name]} {
            error "$source: '$name' is printed twice"
        }
        if {![regexp {^\s*(\S+)(\s+from=\s*\S+\s+to=\s*\S+)?\s*$} $rest -> value]
                || ![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$source: value of '$name' is not a number: [string trim $rest]"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $values $name] && $name ni $failed} {
            error "$source: no '$name' in the log"
        }
    }
    foreach name $failed {
        if {$name ni $wanted} {
            error "$source: ngspice failed to measure '$name', which is not a figure of the bench"
        }
        dict unset values $name
    }

    set result [dict create values $values failed $failed]
    foreach {key label} {cpu {Transient analysis time} points {Transient timepoints}} {
        if {[catch {::shoal::bench::rusage_value $text $label} value]} {
            error "$source: $value"
        }
        dict set result $key $value
    }
    return $result
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Least input of -1 to 1 VREF that the model converts to code or above,
# or "" where no input of the range reaches it. The model's codes rise
# with the input.
proc ::shoal::sweep::transition {array code {low -1.0} {high 1.0}} {
    if {[Code $array $low] >= $code} {
        return ""
    }
    if {[Code $array $high] < $code} {
        return ""
    }
    for {set step 0} {$step < 48} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[Code $array $middle] >= $code} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc ::shoal::sweep::Code {array input} {
    return [dict get [::shoal::energy::convert $array asymmetric $input] code]
}

# Model's code of each input and its distance from the nearest transition
# of the model, in LSB of the array: the mean code width between the
# transitions to codes 1 and 255
proc ::shoal::sweep::margins {array inputs} {
    set first [transition $array 1]
    set last  [transition $array 255]
    if {$first eq "" || $last eq ""} {
        error "the model does not reach codes 0 and 255 within -1 to 1 VREF on this array"
    }
    set lsb [expr {($last - $first) / 254}]
    set result {}
    foreach input $inputs {
        set code [Code $array $input]
        set distances {}
        if {$code > 0} {
            lappend distances [expr {$input - [transition $array $code -1.0 $input]}]
        }
        if {$code < 255} {
            lappend distances [expr {[transition $array [expr {$code + 1}] $input 1.0] - $input}]
        }
        lappend result [dict create code $code margin [expr {[::tcl::mathfunc::min {*}$distances] / $lsb}]]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Results of one run: for each conversion its code at DONE, the code
# held before the next falling edge, its busy share and the energy of
# each pin (J), then the printed figures, and failures, each a message
# naming its figure and its conversions. A conversion with a failed
# measure is left out of the figures. array is the energy model's array
# on the measured capacitances.
proc ::shoal::sweep::analyse {log inputs vdd array corner} {
    variable band
    variable window
    variable measures
    variable reading
    set timing $::shoal::conversion::timing
    set period [dict get $timing period]
    set high   [clock_high]
    set edge   [dict get $timing clock_edge]
    set hold   [dict get $reading hold]
    set half   [expr {$vdd / 2}]
    set low    [expr {[lindex $band 0] * $vdd}]
    set top    [expr {[lindex $band 1] * $vdd}]
    set values [dict get $log values]
    set failed [dict get $log failed]

    set asymmetric [::shoal::energy::enumerate $array asymmetric -inputs $inputs -vref $vdd]
    set reference  [::shoal::energy::enumerate $array vcm -inputs $inputs -vref $vdd]
    set margins    [margins $array $inputs]

    set conversions {}
    set failures {}
    set codes {}
    set holds {}
    set number 0
    foreach input $inputs model $asymmetric vcm $reference margin $margins {
        incr number
        set missing {}
        foreach name [names $number] {
            if {$name in $failed} {
                lappend missing $name
            }
        }
        if {[llength $missing]} {
            set words {}
            foreach name $missing {
                regexp {^(.*?)(_[0-7])?_[0-9]+$} $name -> kind
                lappend words "$name ([dict get $measures $kind])"
            }
            lappend failures "measure: conversion $number is left out of every figure,\
                ngspice could not measure [join $words {, }]"
            continue
        }

        # Codes and levels of D
        set code 0
        set held 0
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            foreach kind {bit hold} when {"at DONE" "before the next falling edge of CLK"} {
                set level [dict get $values ${kind}_${bit}_$number]
                if {$level > $low && $level < $top} {
                    lappend failures [format "levels: conversion %d reads D\[%d\] at %.5g V %s,\
                        between %g %% and %g %% of VDD" $number $bit $level $when \
                        [expr {100 * [lindex $band 0]}] [expr {100 * [lindex $band 1]}]]
                }
            }
            if {[dict get $values bit_${bit}_$number] > $half} {
                incr code [expr {1 << $bit}]
            }
            if {[dict get $values hold_${bit}_$number] > $half} {
                incr held [expr {1 << $bit}]
            }
        }

        # DONE between its falling edge and the reading before the next
        set start [expr {$number * $period}]
        set done  [dict get $values done_$number]
        if {$done <= $start + $high || $done >= $start + $period + $high - $hold} {
            lappend failures [format "busy_pct: conversion %d raised DONE at %.6g s, outside %.6g to %.6g s" \
                $number $done [expr {$start + $high}] [expr {$start + $period + $high - $hold}]]
        }
        set busy [expr {($done - $start - $edge / 2) / $period}]

        if {$code != [dict get $model code]} {
            lappend codes [format "conversion %d (input %.5f VREF, %.3f LSB from a model transition)\
                gives code %d, the model %d" $number $input [dict get $margin margin] $code [dict get $model code]]
        }
        if {$held != $code} {
            lappend holds "conversion $number gives code $code at DONE and $held before the next falling edge of CLK"
        }

        lappend conversions [dict create number $number input $input model [dict get $model code] \
            code $code held $held margin [dict get $margin margin] busy $busy \
            vref [expr {-$vdd * [dict get $values vref_charge_$number]}] \
            vdd [expr {-$vdd * [dict get $values vdd_charge_$number]}] \
            vcm [expr {-$half * [dict get $values vcm_charge_$number]}] \
            asymmetric [dict get $model energy] reference [dict get $vcm energy]]
    }

    set least ""
    foreach margin $margins {
        set value [dict get $margin margin]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    set periods [expr {[llength $inputs] + 1}]
    set figures [dict create least_margin_lsb $least \
        cpu_per_conversion_s [expr {[dict get $log cpu] / $periods}] \
        timepoints_per_conversion [expr {double([dict get $log points]) / $periods}]]

    set count [llength $conversions]
    if {$count} {
        set busy 0.0
        foreach key {vref vdd vcm asymmetric reference} {
            set sum($key) 0.0
        }
        foreach conversion $conversions {
            set busy [expr {max($busy, [dict get $conversion busy])}]
            foreach key {vref vdd vcm asymmetric reference} {
                set sum($key) [expr {$sum($key) + [dict get $conversion $key]}]
            }
        }
        foreach key {asymmetric reference} {
            if {$sum($key) <= 0} {
                error "the model's $key energy over the sweep is not positive"
            }
        }
        set total [expr {$sum(vref) + $sum(vdd) + $sum(vcm)}]
        set figures [dict merge [dict create \
            busy_pct         [expr {100 * $busy}] \
            dac_energy_ratio [expr {$sum(vref) / $sum(reference)}] \
            energy_pj        [expr {1e12 * $total / $count}] \
            vref_energy_pj   [expr {1e12 * $sum(vref) / $count}] \
            vdd_energy_pj    [expr {1e12 * $sum(vdd) / $count}] \
            vcm_energy_pj    [expr {1e12 * $sum(vcm) / $count}] \
            model_vref_ratio [expr {$sum(vref) / $sum(asymmetric)}] \
            code_errors      [llength $codes] \
            hold_errors      [llength $holds]] $figures]

        set ratio [dict get $figures model_vref_ratio]
        if {$corner eq "tt" && abs($ratio - 1) > $window} {
            lappend failures [format "model_vref_ratio: the VREF energy of conversions %s is %.4f of the\
                model's at tt, outside 1 +- %g %%" [Span $conversions] $ratio [expr {100 * $window}]]
        }
    }
    foreach message $codes {
        lappend failures "code_errors: $message"
    }
    foreach message $holds {
        lappend failures "hold_errors: $message"
    }
    return [dict create conversions $conversions figures $figures failures $failures]
}

# Numbers of conversions as ranges, such as 1 to 32 or 1, 3 to 5
proc ::shoal::sweep::Span {conversions} {
    set runs {}
    foreach conversion $conversions {
        set number [dict get $conversion number]
        if {[llength $runs] && [lindex $runs end 1] == $number - 1} {
            lset runs end 1 $number
        } else {
            lappend runs [list $number $number]
        }
    }
    set parts {}
    foreach run $runs {
        lassign $run first last
        lappend parts [expr {$first == $last ? $first : "$first to $last"}]
    }
    return [join $parts {, }]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Lines of a table, a conversion a row, energies in pJ
proc ::shoal::sweep::table {result} {
    set lines [list [format "  %3s  %12s  %5s  %5s  %5s  %10s  %7s  %9s  %9s  %9s" \
        no "input (VREF)" model code held "margin LSB" "busy %" "VREF pJ" "VDD pJ" "VCM pJ"]]
    foreach conversion [dict get $result conversions] {
        dict with conversion {}
        lappend lines [format "  %3d  %12.5f  %5d  %5d  %5d  %10.3f  %7.2f  %9.4f  %9.4f  %9.4f" \
            $number $input $model $code $held $margin [expr {100 * $busy}] \
            [expr {1e12 * $vref}] [expr {1e12 * $vdd}] [expr {1e12 * $vcm}]]
    }
    return $lines
}

# Lines 'name = number' of the figures that a result holds, in a fixed
# order
proc ::shoal::sweep::figures {result} {
    variable formats
    set lines {}
    dict for {name format} $formats {
        if {[dict exists $result figures $name]} {
            lappend lines "$name = [format $format [dict get $result figures $name]]"
        }
    }
    return $lines
}
