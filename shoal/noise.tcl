# ---------------------------------------------------------------------------
# noise.tcl   comparator noise, its trnoise source and their checks
# ---------------------------------------------------------------------------

namespace eval ::shoal::noise {
    namespace export measure analyse trnoise check analyse_check decision \
        analyse_decision fit

    # Settings of the noise step
    #
    #   sample_rate, record   the SNDR record of architecture, section 6.
    #                         Noise slower than one record moves the
    #                         offset of the whole record and leaves its
    #                         SNDR unchanged, so the decision noise is
    #                         integrated from sample_rate / record up.
    #   sweep_*               .noise sweep of the static pair
    #   density_top           the printed density is integrated up to
    #                         here and taken as white above (see Decision)
    #   tail_share            largest share of the white variance that
    #                         may lie above density_top
    #   step_fraction         trnoise step over the least T_int of a kit
    #   check_windows         integration windows of the trnoise check
    #   check_tolerance       allowed |ratio - 1| of the trnoise check
    #   decision_*            inputs, decisions and clock of the
    #                         decision-probability run
    #   window_allowance      part of the decision tolerance that covers
    #                         the rectangular window of the noise model
    variable settings [dict create \
        sample_rate        1e6 \
        record             64 \
        sweep_start        1e4 \
        sweep_stop         1e13 \
        per_decade         20 \
        density_top        1e11 \
        tail_share         0.03 \
        gamma              1.0 \
        step_fraction      0.1 \
        check_windows      4000 \
        check_tolerance    0.05 \
        decision_corner    tt \
        decision_inputs    9 \
        decision_span      2.0 \
        decision_count     100 \
        decision_least     5 \
        decision_margin    12 \
        decision_reset     0.6e-9 \
        clock_delay        0.5e-9 \
        clock_edge         50e-12 \
        window_allowance   0.10]

    variable boltzmann 1.380649e-23
    variable pi        [expr {acos(-1)}]
}

package require math::special

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# Tail and input pair of a comparator netlist as the subcircuit noise_pair,
# each device line as drawn
proc ::shoal::noise::pair {netlist} {
    set text  [::shoal::spice::read_text $netlist]
    set lines [list "* tail and input pair of $netlist, as drawn" \
        ".subckt noise_pair CLK INP INN xn xp VSS"]
    foreach device {XMT XM1 XM2} {
        set found [regexp -all -inline -line "^$device\\s.*\$" $text]
        if {[llength $found] != 1} {
            error "$netlist: expected one device $device of the tail and input pair, found [llength $found]"
        }
        set line [lindex $found 0]
        foreach node [lrange $line 1 4] {
            if {$node ni {tail CLK VSS INP INN xn xp}} {
                error "$netlist: $device reaches node '$node' outside the tail and input pair"
            }
        }
        lappend lines $line
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# Control lines of the .noise sweep, one printed line a frequency. ngspice
# 45 runs .noise only with the Sparse solver, so it is chosen here.
proc ::shoal::noise::spectrum_lines {} {
    variable settings
    dict with settings {}
    return [join [list \
        "option sparse" \
        "noise v(out) vin dec $per_decade $sweep_start $sweep_stop" \
        "setplot noise1" \
        "let spectrum_points = length(frequency)" \
        "let index = 0" \
        "while index < spectrum_points" \
        "  set i = \"\$&index\"" \
        "  let at_frequency = frequency\[index\]" \
        "  let at_output = onoise_spectrum\[index\]" \
        "  let at_input = inoise_spectrum\[index\]" \
        "  echo \"spectrum \$i \$&at_frequency \$&at_output \$&at_input\"" \
        "  let index = index + 1" \
        "end" \
        "print spectrum_points"] \n]
}

proc ::shoal::noise::bench {file} {
    set text [::shoal::spice::read_text [file join $::shoal::home benches sizer $file]]
    return [string map [list "* @spectrum" [spectrum_lines]] $text]
}

# Deck of one corner: title, model header, comparator, pair and bench
proc ::shoal::noise::deck {kit corner netlist} {
    set netlist [file normalize $netlist]
    return [join [list \
        "* comparator noise, $kit [dict get $corner name]" \
        [::shoal::spice::header $kit $corner] \
        ".include $netlist" \
        [pair $netlist] \
        [bench comparator_noise.sp]] \n]
}

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

# Noise of one decision at every locked corner of a kit
#
#   measure KIT FOLDER NETLIST ?WORKERS?
#
# One ngspice run a corner, all four in parallel by default. The result is
# described at analyse.
proc ::shoal::noise::measure {kit folder netlist {workers 4}} {
    if {![file exists $netlist]} {
        error "comparator netlist '$netlist' is missing: run make netlist KIT=$kit"
    }
    set jobs {}
    foreach corner [::shoal::spice::corners $kit] {
        lappend jobs [dict get $corner name] [deck $kit $corner $netlist]
    }
    return [analyse $kit [::shoal::spice::batch $kit $folder $jobs $workers]]
}

# Figures of every corner from the logs, a dict of corner name and log
# text. The result is a dict by corner of
#
#   vdd temp lsb              corner supply (V), temperature (C), LSB (V)
#   id gm                     drain current (A) and transconductance (S)
#                             of one pair device at the start of evaluation
#   t_int                     integration time (s)
#   decision_half             decision times (s) at 0.5 and 0.01 LSB
#   decision_hundredth
#   white white_frequency     least input-referred density (V^2/Hz) above
#                             f_low and the frequency where it lies
#   gamma                     white * gm / (8 k T), the excess noise factor
#   sigma sigma_lsb           decision noise in V and in LSB
#   flicker_share high_share  shares of the decision variance above the
#                             white floor, below and above white_frequency
#   hand hand_ratio           4 k T gamma / (gm T_int) with gamma 1, and
#                             sigma over it
#   f_low f_top               integration band of the printed density (Hz)
proc ::shoal::noise::analyse {kit logs} {
    variable settings
    variable boltzmann
    if {[catch {dict size $logs}]} {
        error "comparator noise: logs are not a dict of corner and log text"
    }
    set result [dict create]
    foreach corner [::shoal::spice::corners $kit] {
        set name   [dict get $corner name]
        set source "comparator noise at $name"
        if {![dict exists $logs $name]} {
            error "comparator noise: no log at corner '$name'"
        }
        set text    [dict get $logs $name]
        set figures [::shoal::spice::figures $text {pair_id integration_half decision_half
            decision_hundredth outp_half outp_hundredth} $source]
        set vdd [dict get $corner vdd]
        foreach fraction {half hundredth} {
            if {[dict get $figures outp_$fraction] < $vdd / 2.0} {
                error "$source: OUTP is low after a positive input of [dict get {half 0.5 hundredth 0.01} $fraction] LSB"
            }
        }
        foreach key {pair_id integration_half decision_half decision_hundredth} {
            if {[dict get $figures $key] <= 0} {
                error "$source: $key is not positive: [dict get $figures $key]"
            }
        }
        set t_int   [dict get $figures integration_half]
        set noise   [decision_noise [spectrum $text $source] $t_int $source]
        set kelvin  [expr {[dict get $corner temp] + 273.15}]
        set gm      [dict get $noise gm]
        set lsb     [expr {2.0 * $vdd / 256}]
        set hand    [expr {sqrt(4 * $boltzmann * $kelvin * [dict get $settings gamma] / ($gm * $t_int))}]
        set sigma   [dict get $noise sigma]
        dict set result $name [dict merge [dict create \
            vdd                $vdd \
            temp               [dict get $corner temp] \
            lsb                $lsb \
            id                 [dict get $figures pair_id] \
            t_int              $t_int \
            decision_half      [dict get $figures decision_half] \
            decision_hundredth [dict get $figures decision_hundredth] \
            gamma              [expr {[dict get $noise white] * $gm / (8 * $boltzmann * $kelvin)}] \
            sigma_lsb          [expr {$sigma / $lsb}] \
            hand               $hand \
            hand_ratio         [expr {$sigma / $hand}]] $noise]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

# Printed spectrum of a log: lists of frequency (Hz), output noise
# (A/sqrt(Hz)) and input noise (V/sqrt(Hz)). Every line must be whole, and
# their count must match spectrum_points.
proc ::shoal::noise::spectrum {text source} {
    set frequencies {}
    set outputs {}
    set inputs {}
    foreach line [split $text \n] {
        if {![regexp {^spectrum\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set index [llength $frequencies]
        if {[llength $fields] != 5 || [lindex $fields 1] ne $index} {
            error "$source: spectrum line $index is garbled: '$line'"
        }
        foreach value [lrange $fields 2 4] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]
                    || $value <= 0} {
                error "$source: spectrum line $index is garbled: '$line'"
            }
        }
        lassign [lrange $fields 2 4] frequency output input
        if {$index > 0 && $frequency <= [lindex $frequencies end]} {
            error "$source: spectrum line $index does not rise in frequency: '$line'"
        }
        lappend frequencies [expr {double($frequency)}]
        lappend outputs [expr {double($output)}]
        lappend inputs [expr {double($input)}]
    }
    if {[llength $frequencies] == 0} {
        error "$source: no .noise spectrum in the log"
    }
    set count [dict get [::shoal::spice::figures $text spectrum_points $source] spectrum_points]
    if {$count != [llength $frequencies]} {
        error "$source: [llength $frequencies] spectrum lines, ngspice reports $count"
    }
    return [dict create frequency $frequencies output $outputs input $inputs]
}

# ---------------------------------------------------------------------------
# Decision noise
# ---------------------------------------------------------------------------

# The pair integrates its current over T_int before the latch takes over,
# so one decision sees the current noise through the window
# |H(f)|^2 = sinc^2(pi f T_int) against an input that is static. The
# input-referred density is therefore the output current density over the
# low-frequency gain, gm of one pair device, and not over the gain at each
# frequency, which the gate-drain transcapacitance raises above a few GHz
# while the input charge it adds does not integrate. For white noise the
# window gives S_in / (2 T_int), the hand formula 4 k T gamma / (gm T_int)
# with S_in = 8 k T gamma / gm.
#
# The integral runs from f_low, the sample rate over the SNDR record, to
# density_top (100 GHz, nearly five times 1/T_int at the fastest corner).
# Both kits' models raise the drain noise above some tens of GHz, where
# they are not meant to be used, so the white density is taken above
# density_top. That tail is 1 / (pi^2 T_int density_top) of the white
# share, and a T_int that would leave more than tail_share to it fails.
proc ::shoal::noise::decision_noise {spectrum t_int source} {
    variable settings
    variable pi
    set f_low [expr {[dict get $settings sample_rate] / double([dict get $settings record])}]
    set f_top [dict get $settings density_top]
    set frequencies [dict get $spectrum frequency]
    set f_first [lindex $frequencies 0]
    set f_last  [lindex $frequencies end]
    if {$f_first > $f_low || $f_last < $f_top} {
        error "$source: the spectrum from $f_first to $f_last Hz does not cover $f_low to $f_top Hz"
    }
    if {![string is double -strict $t_int] || [string match -nocase *n* $t_int] || $t_int <= 0} {
        error "$source: integration time is not a positive time: '$t_int'"
    }
    if {1.0 / ($pi * $pi * $t_int * $f_top) > [dict get $settings tail_share]} {
        error "$source: T_int of $t_int s is too short for a density integrated to $f_top Hz"
    }

    set gm [expr {[lindex [dict get $spectrum output] 0] / [lindex [dict get $spectrum input] 0]}]
    set densities [lmap output [dict get $spectrum output] {expr {($output / $gm) ** 2}}]

    # White floor, the least density in the band
    set white ""
    foreach frequency $frequencies density $densities {
        if {$frequency >= $f_low && $frequency <= $f_top && ($white eq "" || $density < $white)} {
            set white $density
            set white_frequency $frequency
        }
    }

    set window    [list ::shoal::noise::Window $t_int]
    set printed   [Integrate $frequencies $densities $window $f_low $f_top $t_int]
    set flat      [lrepeat [llength $frequencies] 1.0]
    set above     [expr {[Integrate $frequencies $flat $window $f_top $f_last $t_int]
                         + [Tail $t_int $f_last]}]
    set band      [expr {[Integrate $frequencies $flat $window $f_low $f_top $t_int]}]
    set variance  [expr {$printed + $white * $above}]
    set floor     [expr {$white * ($band + $above)}]

    # Excess over the white floor, split at the floor's frequency
    set low_excess [expr {[Integrate $frequencies $densities $window $f_low $white_frequency $t_int]
        - $white * [Integrate $frequencies $flat $window $f_low $white_frequency $t_int]}]
    return [dict create \
        gm              $gm \
        white           $white \
        white_frequency $white_frequency \
        sigma           [expr {sqrt($variance)}] \
        flicker_share   [expr {$low_excess / $variance}] \
        high_share      [expr {($variance - $floor - $low_excess) / $variance}] \
        f_low           $f_low \
        f_top           $f_top]
}

# Window of a rectangular integration over PERIOD. Far above 1/PERIOD its
# mean over one lobe is taken, so the grid need not follow the lobes.
proc ::shoal::noise::Window {period frequency} {
    variable pi
    set x [expr {$pi * $frequency * $period}]
    if {$x == 0} {
        return 1.0
    }
    if {$frequency * $period > 20} {
        return [expr {0.5 / ($x * $x)}]
    }
    return [expr {(sin($x) / $x) ** 2}]
}

# Integral of the window from HIGH up, by its mean over the lobes
proc ::shoal::noise::Tail {period high} {
    variable pi
    return [expr {1.0 / (2 * $pi * $pi * $period * $period * $high)}]
}

# Frequencies from LOW to HIGH: geometric in steps of 2 % up to a quarter
# of 1/PERIOD, linear at 1/40 of 1/PERIOD up to 20/PERIOD, where Window
# turns to its mean, then geometric again
proc ::shoal::noise::Grid {low high period} {
    set knee [expr {min(max(0.25 / $period, $low), $high)}]
    set lobe [expr {min(max(20.0 / $period, $low), $high)}]
    set points [list $low]
    foreach {from to kind} [list $low $knee geometric $knee $lobe linear $lobe $high geometric] {
        if {$to <= $from} {
            continue
        }
        if {$kind eq "geometric"} {
            set count [expr {int(ceil(log($to / $from) / log(1.02)))}]
            for {set index 1} {$index <= $count} {incr index} {
                lappend points [expr {$from * ($to / $from) ** ($index / double($count))}]
            }
        } else {
            set count [expr {int(ceil(($to - $from) * 40 * $period))}]
            for {set index 1} {$index <= $count} {incr index} {
                lappend points [expr {$from + ($to - $from) * $index / double($count)}]
            }
        }
    }
    return $points
}

# Trapezoidal integral from LOW to HIGH of a tabulated density, read by
# log-log interpolation, times WEIGHT, a command called with a frequency
proc ::shoal::noise::Integrate {frequencies values weight low high period} {
    if {$high <= $low} {
        return 0.0
    }
    if {$low < [lindex $frequencies 0] || $high > [lindex $frequencies end]} {
        error "integration from $low to $high Hz leaves the table"
    }
    set last [expr {[llength $frequencies] - 1}]
    set index 0
    set total 0.0
    set previous ""
    foreach frequency [Grid $low $high $period] {
        while {$index < $last - 1 && [lindex $frequencies $index+1] < $frequency} {
            incr index
        }
        set f1 [lindex $frequencies $index]
        set f2 [lindex $frequencies $index+1]
        set v1 [lindex $values $index]
        set v2 [lindex $values $index+1]
        set slope [expr {log(double($v2) / $v1) / log(double($f2) / $f1)}]
        set value [expr {$v1 * ($frequency / $f1) ** $slope * [{*}$weight $frequency]}]
        if {$previous ne ""} {
            set total [expr {$total + 0.5 * ($value + $previous) * ($frequency - $before)}]
        }
        set previous $value
        set before $frequency
    }
    return $total
}

# ---------------------------------------------------------------------------
# trnoise source
# ---------------------------------------------------------------------------

# Variance of the mean over PERIOD of a trnoise source of rms RMS and step
# STEP, averaged over the window's phase. The source is white samples
# joined by straight lines, so its autocorrelation is RMS^2 times the cubic
# B-spline of STEP, and for PERIOD of at least 2 STEP the mean has
#
#   RMS^2 (STEP / PERIOD) (1 - 7 STEP / (15 PERIOD))
#
# The first factor is the one-sided density 2 RMS^2 STEP over 2 PERIOD,
# the second the droop of the linear interpolation. Noise below f_low is
# counted too, a part of about 2 f_low PERIOD, under 1e-5.
proc ::shoal::noise::source_variance {rms step period} {
    if {$period < 2 * $step} {
        error "trnoise step of $step s is too long for a window of $period s"
    }
    set ratio [expr {$step / double($period)}]
    return [expr {$rms * $rms * $ratio * (1 - 7 * $ratio / 15.0)}]
}

# White trnoise source of every corner with the decision noise of .noise
#
#   trnoise KIT MEASURED
#
# MEASURED is the result of measure. The step is a tenth of the least
# T_int of the kit, rounded to a whole ps. A trnoise source is white only
# well below 1/step, and the integration window passes noise up to a few
# times 1/T_int, so a step of T_int/10 leaves 5 % of droop in the variance
# at the fastest corner, which the rms makes up. A shorter step costs
# simulation time in proportion, since ngspice puts a breakpoint at every
# sample.
#
# The result is a dict of
#
#   step      trnoise step (s)
#   least     corner and T_int (s) that set the step
#   corners   dict by corner of rms (V), sigma (V), sigma_lsb, t_int (s)
#             and function, the text trnoise(rms step 0 0)
#   params    list of {name value comment} for the parameter file
proc ::shoal::noise::trnoise {kit measured} {
    variable settings
    set names {}
    foreach corner [::shoal::spice::corners $kit] {
        lappend names [dict get $corner name]
    }
    if {[catch {dict size $measured}]} {
        error "trnoise: measured figures are not a dict of corner and figures"
    }
    set times [dict create]
    foreach name $names {
        if {![dict exists $measured $name]} {
            error "trnoise: no measured figures at corner '$name'"
        }
        foreach key {t_int sigma lsb} {
            if {![dict exists $measured $name $key]} {
                error "trnoise: measured figures at '$name' have no '$key'"
            }
            set value [dict get $measured $name $key]
            if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
                error "trnoise: $key at '$name' is not a positive number: '$value'"
            }
        }
        dict set times $name [dict get $measured $name t_int]
    }
    set least [::shoal::pick::worst "integration time" $times least $names]
    set least_time [dict get $least value]
    set step [expr {max(1, round(1e12 * $least_time * [dict get $settings step_fraction])) * 1e-12}]

    set corners [dict create]
    set params [list [list cmp_noise_step [format %.4g $step] \
        "trnoise step, a tenth of the least T_int, [format %.1f [expr {1e12 * $least_time}]] ps at [dict get $least corner]"]]
    foreach name $names {
        set t_int [dict get $measured $name t_int]
        set sigma [dict get $measured $name sigma]
        set rms [format %.4g [expr {$sigma / sqrt([source_variance 1.0 $step $t_int])}]]
        set sigma_lsb [expr {$sigma / [dict get $measured $name lsb]}]
        dict set corners $name [dict create \
            rms       $rms \
            sigma     $sigma \
            sigma_lsb $sigma_lsb \
            t_int     $t_int \
            function  "trnoise($rms [format %.4g $step] 0 0)"]
        lappend params \
            [list cmp_noise_rms_$name $rms \
                "trnoise rms at $name, decision noise [format %.3f [expr {1e3 * $sigma}]] mV over T_int [format %.1f [expr {1e12 * $t_int}]] ps"] \
            [list cmp_noise_lsb_$name [format %.4g $sigma_lsb] "decision noise at $name from .noise"]
    }
    return [dict create step [format %.4g $step] \
        least [dict create corner [dict get $least corner] t_int $least_time] \
        corners $corners params $params]
}

# ---------------------------------------------------------------------------
# trnoise check
# ---------------------------------------------------------------------------

# Deck of the trnoise check at one corner
proc ::shoal::noise::check_deck {kit corner netlist source} {
    variable settings
    set netlist [file normalize $netlist]
    set window  [dict get $source t_int]
    return [join [list \
        "* trnoise check, $kit [dict get $corner name]" \
        [::shoal::spice::header $kit $corner] \
        [pair $netlist] \
        ".param noise_rms = [dict get $source rms] noise_step = [dict get $source step]" \
        ".csparam noise_rms = [dict get $source rms]" \
        ".csparam noise_step = [dict get $source step]" \
        ".csparam window = [format %.6g $window]" \
        ".csparam window_stop = [format %.6g [expr {([dict get $settings check_windows] + 1) * $window}]]" \
        [bench trnoise_check.sp]] \n]
}

# Runs the linearised pair with the trnoise source of each corner on its
# input and compares the transient with .noise (see analyse_check)
#
#   check KIT FOLDER NETLIST TRNOISE ?WORKERS?
proc ::shoal::noise::check {kit folder netlist trnoise {workers 3}} {
    if {![file exists $netlist]} {
        error "comparator netlist '$netlist' is missing: run make netlist KIT=$kit"
    }
    set jobs {}
    foreach corner [::shoal::spice::corners $kit] {
        set name [dict get $corner name]
        lappend jobs $name [check_deck $kit $corner $netlist [Source $trnoise $name]]
    }
    return [analyse_check $kit $trnoise [::shoal::spice::batch $kit $folder $jobs $workers]]
}

# Source of one corner from the result of trnoise
proc ::shoal::noise::Source {trnoise name} {
    if {[catch {dict size $trnoise}] || ![dict exists $trnoise step] || ![dict exists $trnoise corners $name]} {
        error "trnoise check: the trnoise source has no step or no corner '$name'"
    }
    set source [dict get $trnoise corners $name]
    dict set source step [dict get $trnoise step]
    foreach key {rms step t_int} {
        if {![dict exists $source $key] || ![string is double -strict [dict get $source $key]]
                || [dict get $source $key] <= 0} {
            error "trnoise check: the source at '$name' has no positive '$key'"
        }
    }
    return $source
}

# Spectral weight of a trnoise source of unit rms times the window
proc ::shoal::noise::Source_window {step period frequency} {
    variable pi
    set x [expr {$pi * $frequency * $step}]
    set droop [expr {$x == 0 ? 1.0 : (sin($x) / $x) ** 4}]
    return [expr {2 * $step * $droop * [Window $period $frequency]}]
}

# Compares the transient of every corner with .noise. The bench averages
# the differential drain current over check_windows windows of T_int and
# prints their rms, which referred to the input through the low-frequency
# gain of .noise is the decision noise that the source gives the pair.
# .noise in the same log gives the decision noise of the pair (see
# decision_noise). The source also drives the gate-drain transcapacitance
# of the pair, whose current .noise shows as the gain rising with
# frequency. The expected transient rms is the .noise decision noise times
# the factor F by which that gain raises the windowed source:
#
#   F^2 = int S(f) G(f)^2 W(f) df / (G(0)^2 int S(f) W(f) df)
#
# with S the trnoise density and W the window. The ratio of the measured
# to the expected rms must lie within check_tolerance of 1. With 4000
# windows the rms has a statistical error of 1/sqrt(8000), 1.1 %, and 3
# sigma of it is 3.4 %. The rest covers the log-log interpolation of the
# spectrum and the transient's time steps. A source of half or twice the
# right rms fails by far.
#
# trnoise does not repeat under .option seed in ngspice 45, so every run
# draws new noise. The tolerance holds for any draw by the count of
# windows, not by a fixed seed.
#
# The result is a dict by corner of sigma_noise (V), sigma_transient (V),
# feedthrough (F), ratio, windows and tolerance. A corner outside the
# tolerance fails, with the result in the error code.
proc ::shoal::noise::analyse_check {kit trnoise logs} {
    variable settings
    if {[catch {dict size $logs}]} {
        error "trnoise check: logs are not a dict of corner and log text"
    }
    set tolerance [dict get $settings check_tolerance]
    set result [dict create]
    set failed {}
    foreach corner [::shoal::spice::corners $kit] {
        set name   [dict get $corner name]
        set origin "trnoise check at $name"
        set source [Source $trnoise $name]
        if {![dict exists $logs $name]} {
            error "trnoise check: no log at corner '$name'"
        }
        set text    [dict get $logs $name]
        set figures [::shoal::spice::figures $text {noise_rms noise_step window window_count window_rms} $origin]
        foreach {key figure} {rms noise_rms step noise_step t_int window} {
            set given [dict get $source $key]
            if {abs([dict get $figures $figure] - $given) > 1e-5 * $given} {
                error "$origin: the log ran $figure [dict get $figures $figure], the source has $given"
            }
        }
        set windows [dict get $figures window_count]
        if {$windows < [dict get $settings check_windows]} {
            error "$origin: $windows windows, the check needs [dict get $settings check_windows]"
        }

        set spectrum [spectrum $text $origin]
        set period   [dict get $source t_int]
        set noise    [decision_noise $spectrum $period $origin]
        set gm       [dict get $noise gm]
        set frequencies [dict get $spectrum frequency]
        set gains [lmap output [dict get $spectrum output] input [dict get $spectrum input] {
            expr {($output / $input / $gm) ** 2}
        }]
        set weight [list ::shoal::noise::Source_window [dict get $source step] $period]
        set low    [dict get $noise f_low]
        set high   [lindex $frequencies end]
        set flat   [lrepeat [llength $frequencies] 1.0]
        set feedthrough [expr {sqrt([Integrate $frequencies $gains $weight $low $high $period]
            / [Integrate $frequencies $flat $weight $low $high $period])}]

        set expected  [expr {[dict get $noise sigma] * $feedthrough}]
        set measured  [expr {[dict get $figures window_rms] / $gm}]
        set ratio     [expr {$measured / $expected}]
        dict set result $name [dict create \
            sigma_noise     [dict get $noise sigma] \
            sigma_transient $measured \
            feedthrough     $feedthrough \
            ratio           $ratio \
            windows         $windows \
            tolerance       $tolerance]
        if {abs($ratio - 1) > $tolerance} {
            lappend failed [format "%s %.3f" $name $ratio]
        }
    }
    if {[llength $failed]} {
        error "trnoise check: transient rms over the .noise decision noise times F lies outside\
            1 +- $tolerance at [join $failed {, }]" "" [list SHOAL NOISE CHECK $result]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Decision probability
# ---------------------------------------------------------------------------

# Clock and inputs of the decision run, every time a whole number of
# trnoise steps and the clock edges half a step off the source's
# breakpoints (a CLK breakpoint on a trnoise breakpoint stops ngspice with
# a time step too small). The evaluate phase lasts decision_margin time
# constants of regeneration beyond the decision time at 0.01 LSB, the time
# constant read from the decision times at 0.5 and 0.01 LSB, so that under
# 1e-4 of the decisions near zero is still open when OUTP is read. The
# reset phase of 0.6 ns restores the latch nodes to within 2 uV on both
# kits at typical, far below the decision noise, so one decision does not
# move the next.
proc ::shoal::noise::clocking {step figures} {
    variable settings
    dict with settings {}
    set half      [dict get $figures decision_half]
    set hundredth [dict get $figures decision_hundredth]
    if {$hundredth <= $half} {
        error "decision run: the decision at 0.01 LSB ([format %.4g $hundredth] s) is not slower than at 0.5 LSB ([format %.4g $half] s)"
    }
    set tau      [expr {($hundredth - $half) / log(50.0)}]
    set edge     [expr {$step * max(1, round($clock_edge / $step))}]
    set evaluate [expr {$step * ceil(($edge / 2 + $hundredth + $decision_margin * $tau) / $step)}]
    set reset    [expr {$step * ceil($decision_reset / $step)}]
    set delay    [expr {$step * (round($clock_delay / $step) + 0.5)}]
    set period   [expr {$evaluate + $reset}]
    set first    [expr {$delay + $evaluate}]
    return [dict create tau $tau edge $edge evaluate $evaluate reset $reset delay $delay \
        period $period first $first last [expr {$first + ($decision_count - 1) * $period}]]
}

# Static differential inputs, decision_inputs of them from -span to +span
# times the decision noise
proc ::shoal::noise::inputs {sigma} {
    variable settings
    set count [dict get $settings decision_inputs]
    set span  [dict get $settings decision_span]
    set inputs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend inputs [format %.6g [expr {$sigma * $span * (2.0 * $index / ($count - 1) - 1)}]]
    }
    return $inputs
}

proc ::shoal::noise::decision_deck {kit netlist source clock inputs} {
    variable settings
    set name   [dict get $settings decision_corner]
    set corner [::shoal::spice::corner $kit $name]
    set lines [list \
        "* decision probability, $kit $name" \
        [::shoal::spice::header $kit $corner] \
        ".include [file normalize $netlist]" \
        ".param noise_rms = [dict get $source rms] noise_step = [dict get $source step]"]
    foreach key {delay edge evaluate reset} {
        lappend lines ".param clock_$key = [format %.6g [dict get $clock $key]]"
    }
    foreach key {period first last} {
        lappend lines ".csparam sample_$key = [format %.6g [dict get $clock $key]]"
    }
    lappend lines \
        ".csparam noise_step = [dict get $source step]" \
        ".csparam input_count = [llength $inputs]"
    set index 0
    foreach input $inputs {
        lappend lines ".csparam input_$index = $input"
        incr index
    }
    lappend lines [bench comparator_decision.sp]
    return [join $lines \n]
}

# Decision probability of the comparator at typical with the trnoise
# source of typical on its input
#
#   decision KIT FOLDER NETLIST TRNOISE MEASURED
#
# One ngspice run holds every input, so the models load once. See
# analyse_decision for the result.
proc ::shoal::noise::decision {kit folder netlist trnoise measured} {
    variable settings
    if {![file exists $netlist]} {
        error "comparator netlist '$netlist' is missing: run make netlist KIT=$kit"
    }
    set name   [dict get $settings decision_corner]
    set source [Source $trnoise $name]
    set plan   [decision_plan $source $measured]
    set deck   [decision_deck $kit $netlist $source [dict get $plan clock] [dict get $plan inputs]]
    set start  [clock milliseconds]
    set logs   [::shoal::spice::batch $kit $folder [list decision $deck] 1]
    set result [analyse_decision $trnoise $measured [dict get $logs decision]]
    dict set result wall [expr {([clock milliseconds] - $start) / 1000.0}]
    return $result
}

# Clock and inputs from the measured figures of the decision corner
proc ::shoal::noise::decision_plan {source measured} {
    variable settings
    set name [dict get $settings decision_corner]
    foreach key {sigma decision_half decision_hundredth} {
        if {[catch {dict get $measured $name $key} value]} {
            error "decision run: measured figures at '$name' have no '$key'"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            error "decision run: $key at '$name' is not a positive number: '$value'"
        }
    }
    set figures [dict get $measured $name]
    return [dict create clock [clocking [dict get $source step] $figures] \
        inputs [inputs [dict get $figures sigma]]]
}

# Counts of one decision log: inputs (V) and high decisions, each input
# run decision_count times and every decision resolved
proc ::shoal::noise::counts {text} {
    variable settings
    set total [dict get $settings decision_count]
    set levels [dict get $settings decision_inputs]
    set names {}
    for {set index 0} {$index < $levels} {incr index} {
        lappend names decision_${index}_input decision_${index}_count \
            decision_${index}_high decision_${index}_resolved
    }
    set figures [::shoal::spice::figures $text $names "decision run"]
    set inputs {}
    set highs {}
    for {set index 0} {$index < $levels} {incr index} {
        foreach key {count high resolved} {
            set value [dict get $figures decision_${index}_$key]
            if {abs($value - round($value)) > 1e-3} {
                error "decision run: decision_${index}_$key is not a whole count: $value"
            }
            set $key [expr {round($value)}]
        }
        if {$count != $total} {
            error "decision run: input $index made $count decisions, the run needs $total"
        }
        if {$resolved != $total} {
            error "decision run: [expr {$total - $resolved}] of $total decisions at input $index were still\
                open when OUTP was read"
        }
        lappend inputs [dict get $figures decision_${index}_input]
        lappend highs $high
    }
    return [dict create inputs $inputs highs $highs total $total]
}

# Fits the decision probabilities and compares the fitted sigma with the
# .noise decision noise of the decision corner
#
#   analyse_decision TRNOISE MEASURED TEXT
#
# The tolerance is three times the statistical error of the fitted sigma
# that this design gives (its Fisher information at the .noise sigma,
# 5.4 % for nine inputs of 100 decisions from -2 to +2 sigma), plus
# window_allowance (10 %) for the rectangular window of T_int behind the
# .noise figure. The pair's current does not start and stop at once: the
# tail turns on during the CLK edge and the pair goes on integrating while
# the latch regenerates, and a window whose shape differs by a ramp over a
# third of T_int moves sigma by about 10 %.
#
# The result is a dict of inputs (V), highs, total, fit (see fit),
# sigma_noise (V), ratio (fitted over .noise), tolerance and its
# statistical and window parts, the clock, the feedthrough-free
# expectation sigma_noise and the source. A ratio outside the tolerance
# fails, with the result in the error code.
proc ::shoal::noise::analyse_decision {trnoise measured text} {
    variable settings
    set name   [dict get $settings decision_corner]
    set source [Source $trnoise $name]
    set plan   [decision_plan $source $measured]
    set data   [counts $text]
    foreach given [dict get $plan inputs] printed [dict get $data inputs] {
        if {abs($printed - $given) > 1e-5 * abs($given) + 1e-12} {
            error "decision run: the log ran input $printed V where the plan has $given V"
        }
    }
    set fitted [fit [dict get $data inputs] [dict get $data highs] [dict get $data total]]
    set sigma  [dict get $measured $name sigma]
    set statistical [design_error [dict get $data inputs] $sigma [dict get $data total]]
    set window [dict get $settings window_allowance]
    set tolerance [expr {3 * $statistical + $window}]
    set ratio [expr {[dict get $fitted sigma] / $sigma}]
    set result [dict create \
        inputs      [dict get $data inputs] \
        highs       [dict get $data highs] \
        total       [dict get $data total] \
        fit         $fitted \
        sigma_noise $sigma \
        ratio       $ratio \
        tolerance   $tolerance \
        statistical $statistical \
        window      $window \
        clock       [dict get $plan clock] \
        source      $source]
    if {abs($ratio - 1) > $tolerance} {
        error [format "decision run: fitted sigma %.4g V is %.3f times the .noise decision noise %.4g V,\
            outside 1 +- %.3f" [dict get $fitted sigma] $ratio $sigma $tolerance] \
            "" [list SHOAL NOISE DECISION $result]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Probit fit
# ---------------------------------------------------------------------------

proc ::shoal::noise::Normal {z} {
    return [expr {0.5 * [::math::special::erfc [expr {-$z / sqrt(2.0)}]]}]
}

proc ::shoal::noise::Density {z} {
    variable pi
    return [expr {exp(-0.5 * $z * $z) / sqrt(2 * $pi)}]
}

# Maximum-likelihood fit of P(high) = Phi((x - mu) / sigma) to counts of
# high decisions
#
#   fit INPUTS HIGHS TOTAL
#
# INPUTS are distinct numbers, HIGHS the whole count of high decisions out
# of TOTAL at each. At least decision_least inputs are needed, and at
# least two of them with both outcomes, since counts that step from none
# to all within one input place mu but leave sigma at zero. The fit is
# Fisher scoring on P = Phi(a + b u), with u the inputs centred and scaled.
# The result is a dict of mu, sigma, mu_error, sigma_error (one standard
# error each, from the Fisher information at the fit), iterations and
# loglikelihood.
proc ::shoal::noise::fit {inputs highs total} {
    variable settings
    set least [dict get $settings decision_least]
    if {![string is integer -strict $total] || $total <= 0} {
        error "fit: the decision count must be a positive whole number, not '$total'"
    }
    if {[llength $inputs] != [llength $highs]} {
        error "fit: [llength $inputs] inputs but [llength $highs] counts"
    }
    if {[llength $inputs] < $least} {
        error "fit: too few inputs, [llength $inputs], the fit needs $least"
    }
    foreach input $inputs high $highs {
        if {![string is double -strict $input] || [string match -nocase *n* $input]} {
            error "fit: input '$input' is not a number"
        }
        if {![string is integer -strict $high] || $high < 0 || $high > $total} {
            error "fit: count '$high' at input $input is not a whole number from 0 to $total"
        }
    }
    if {[llength [lsort -unique -real $inputs]] != [llength $inputs]} {
        error "fit: inputs are not distinct"
    }
    set mixed 0
    foreach high $highs {
        if {$high > 0 && $high < $total} {
            incr mixed
        }
    }
    if {[::tcl::mathfunc::min {*}$highs] == $total} {
        error "fit: every decision is high, sigma cannot be fitted"
    }
    if {[::tcl::mathfunc::max {*}$highs] == 0} {
        error "fit: every decision is low, sigma cannot be fitted"
    }
    if {$mixed < 2} {
        error "fit: $mixed inputs with both outcomes, sigma cannot be fitted from fewer than 2"
    }

    # Centred and scaled inputs
    set count  [llength $inputs]
    set centre [expr {[::tcl::mathop::+ {*}$inputs] / double($count)}]
    set spread 0.0
    foreach input $inputs {
        set spread [expr {$spread + ($input - $centre) ** 2}]
    }
    set scale [expr {sqrt($spread / $count)}]
    set units [lmap input $inputs {expr {($input - $centre) / $scale}}]

    set a 0.0
    set b 1.0
    set likelihood [Likelihood $units $highs $total $a $b]
    for {set iteration 1} {$iteration <= 100} {incr iteration} {
        lassign [Information $units $highs $total $a $b] gradient information
        lassign $gradient ga gb
        lassign $information iaa iab ibb
        set determinant [expr {$iaa * $ibb - $iab * $iab}]
        set da [expr {($ibb * $ga - $iab * $gb) / $determinant}]
        set db [expr {($iaa * $gb - $iab * $ga) / $determinant}]

        # Halve the step until the likelihood does not fall
        set scaleback 1.0
        while 1 {
            set trial_a [expr {$a + $scaleback * $da}]
            set trial_b [expr {$b + $scaleback * $db}]
            set trial [Likelihood $units $highs $total $trial_a $trial_b]
            if {$trial >= $likelihood - 1e-12 || $scaleback < 1e-6} {
                break
            }
            set scaleback [expr {$scaleback / 2}]
        }
        set a $trial_a
        set b $trial_b
        set likelihood $trial
        if {abs($da) + abs($db) < 1e-10} {
            break
        }
    }
    if {$iteration > 100} {
        error "fit: no convergence in 100 iterations"
    }
    if {$b <= 0} {
        error "fit: the probability of a high decision does not rise with the input"
    }

    # Standard errors from the inverse Fisher information at the fit
    lassign [lindex [Information $units $highs $total $a $b] 1] iaa iab ibb
    set determinant [expr {$iaa * $ibb - $iab * $iab}]
    set vaa [expr {$ibb / $determinant}]
    set vab [expr {-$iab / $determinant}]
    set vbb [expr {$iaa / $determinant}]
    set sigma [expr {$scale / $b}]
    set mu    [expr {$centre - $scale * $a / $b}]
    set mu_variance [expr {($vaa - 2 * $a / $b * $vab + ($a / $b) ** 2 * $vbb) / ($b * $b)}]
    return [dict create \
        mu            $mu \
        sigma         $sigma \
        mu_error      [expr {$scale * sqrt($mu_variance)}] \
        sigma_error   [expr {$scale * sqrt($vbb) / ($b * $b)}] \
        iterations    $iteration \
        loglikelihood $likelihood]
}

proc ::shoal::noise::Likelihood {units highs total a b} {
    set sum 0.0
    foreach u $units high $highs {
        set z [expr {$a + $b * $u}]
        set p [expr {max([Normal $z], 1e-300)}]
        set q [expr {max([Normal [expr {-$z}]], 1e-300)}]
        set sum [expr {$sum + $high * log($p) + ($total - $high) * log($q)}]
    }
    return $sum
}

# Score and Fisher information of the probit likelihood in a and b
proc ::shoal::noise::Information {units highs total a b} {
    set ga 0.0
    set gb 0.0
    set iaa 0.0
    set iab 0.0
    set ibb 0.0
    foreach u $units high $highs {
        set z [expr {$a + $b * $u}]
        set p [expr {max([Normal $z], 1e-300)}]
        set q [expr {max([Normal [expr {-$z}]], 1e-300)}]
        set d [Density $z]
        set score  [expr {($high - $total * $p) * $d / ($p * $q)}]
        set weight [expr {$total * $d * $d / ($p * $q)}]
        set ga  [expr {$ga + $score}]
        set gb  [expr {$gb + $score * $u}]
        set iaa [expr {$iaa + $weight}]
        set iab [expr {$iab + $weight * $u}]
        set ibb [expr {$ibb + $weight * $u * $u}]
    }
    return [list [list $ga $gb] [list $iaa $iab $ibb]]
}

# Relative standard error of the fitted sigma that a design of inputs and
# TOTAL decisions each gives when the true sigma is SIGMA and mu is zero
proc ::shoal::noise::design_error {inputs sigma total} {
    set units [lmap input $inputs {expr {$input / double($sigma)}}]
    lassign [lindex [Information $units [lrepeat [llength $units] 0] $total 0.0 1.0] 1] iaa iab ibb
    return [expr {sqrt($iaa / ($iaa * $ibb - $iab * $iab))}]
}
