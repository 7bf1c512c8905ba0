# ---------------------------------------------------------------------------
# mismatch.tcl   capacitor mismatch coefficient from Monte Carlo pairs
# ---------------------------------------------------------------------------

namespace eval ::shoal::mismatch {
    namespace export run analyse deck instances fit hand parameter report

    # Square units, drawn side in um. The sizes span about 10 to 150 fF
    # around the unit of about 40 fF, and the middle one is checked by hand.
    variable sizes {
        sky130  {2   4   8}
        sg13g2  {2.5 5   10}
    }

    # Four seeds of 50 pairs give 200 pairs a size, so each sigma is known
    # to 1/sqrt(2 x 199) = 5.0 % (one standard error).
    variable pairs      50
    variable seeds      {1 2 3 4}
    variable workers    3

    # The hand check allows 4 standard errors and still fails a factor of
    # sqrt(2), the slip between one capacitor and a pair.
    variable tolerance  0.20

    # Least sigma of dC/C taken as spread, a thousandth of the least expected
    variable floor      1e-6
}

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# Drawn sizes of a kit
proc ::shoal::mismatch::sizes {kit} {
    variable sizes
    ::shoal::kit::load $kit
    if {![dict exists $sizes $kit]} {
        error "kit '$kit' has no capacitor sizes for the mismatch step: known are [join [dict keys $sizes] {, }]"
    }
    return [dict get $sizes $kit]
}

# Capacitor lines of one run, VS_k_p_s measuring XC_k_p_s
proc ::shoal::mismatch::instances {kit} {
    variable pairs
    set description [::shoal::kit::load $kit]
    set device      [dict get $description cap]
    set unit        [dict get $description length_unit]
    set sides       [sizes $kit]

    set lines [list \
        ".csparam sizes = [llength $sides]" \
        ".csparam pairs = $pairs"]
    set size 0
    foreach side $sides {
        incr size
        lappend lines ".csparam w_$size = $side" ".csparam l_$size = $side"
    }

    set size 0
    foreach side $sides {
        incr size
        lappend lines "" "* size $size, $side um square"
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            foreach half {a b} {
                set name ${size}_${pair}_$half
                lappend lines \
                    [format "%-12s %-10s %-10s %s w=%s l=%s" XC_$name a n_$name $device $side$unit $side$unit] \
                    [format "%-12s %-10s %-10s 0" VS_$name n_$name 0]
            }
        }
    }
    return [join $lines \n]
}

# Whole deck of one seed at the tt corner. Capacitor mismatch in these
# models does not depend on the corner, which moves the nominal value only.
proc ::shoal::mismatch::deck {kit seed} {
    set corner [::shoal::spice::corner $kit tt]
    set bench  [::shoal::spice::read_text [file join $::shoal::home benches sizer cap_mismatch.sp]]
    return [join [list \
        "* cap_mismatch, $kit, seed $seed" \
        [::shoal::spice::header $kit $corner 1 $seed] \
        "" \
        [instances $kit] \
        "" \
        $bench] \n]
}

# Runs every seed in FOLDER and returns the analysis
proc ::shoal::mismatch::run {kit folder} {
    variable seeds
    variable workers
    sizes $kit
    set jobs {}
    foreach seed $seeds {
        lappend jobs seed_$seed [deck $kit $seed]
    }
    return [analyse $kit [::shoal::spice::batch $kit $folder $jobs $workers]]
}

# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

# Coefficient from a dict of run name and log text. Every planned run must
# be there with every capacitance of every pair. The fit takes drawn sizes,
# and the SKY130 model adds 0.15 um to each side, so its coefficient at
# 2 um lies about 5 % below that at 8 um.
proc ::shoal::mismatch::analyse {kit logs} {
    variable seeds
    variable pairs
    variable floor
    set sides [sizes $kit]
    set count [llength $sides]

    # runs of the plan
    set runs {}
    foreach seed $seeds {
        lappend runs seed_$seed
    }
    foreach name $runs {
        if {![dict exists $logs $name]} {
            error "$kit mismatch: no log of run $name"
        }
    }
    foreach name [dict keys $logs] {
        if {$name ni $runs} {
            error "$kit mismatch: log of run '$name' is not in the plan ([join $runs {, }])"
        }
    }

    # figures of each run
    set names {sizes pairs}
    for {set size 1} {$size <= $count} {incr size} {
        lappend names w_$size l_$size
        for {set pair 1} {$pair <= $pairs} {incr pair} {
            lappend names c_${size}_${pair}_a c_${size}_${pair}_b
        }
    }
    foreach name $runs {
        set source "$kit mismatch run $name"
        set values [::shoal::spice::figures [dict get $logs $name] $names $source]
        if {[dict get $values sizes] != $count || [dict get $values pairs] != $pairs} {
            error [format "%s: the log holds %g sizes of %g pairs, the plan %d sizes of %d pairs" \
                $source [dict get $values sizes] [dict get $values pairs] $count $pairs]
        }
        set size 0
        foreach side $sides {
            incr size
            foreach key [list w_$size l_$size] {
                if {abs([dict get $values $key] - $side) > 1e-9 * $side} {
                    error [format "%s: %s is %g um, the plan %g um" $source $key [dict get $values $key] $side]
                }
            }
            for {set pair 1} {$pair <= $pairs} {incr pair} {
                set a [dict get $values c_${size}_${pair}_a]
                set b [dict get $values c_${size}_${pair}_b]
                if {$a <= 0 || $b <= 0} {
                    error "$source: pair $pair of size $size has a capacitance that is not positive ($a, $b)"
                }
                lappend ratios($size) [expr {($a - $b) / (($a + $b) / 2.0)}]
            }
        }
    }

    # sigma of dC/C at each size
    set results {}
    set size 0
    foreach side $sides {
        incr size
        set sigma [deviation $ratios($size)]
        if {$sigma < $floor} {
            error "$kit mismatch: pairs of $side um x $side um show no spread (sigma of dC/C $sigma), so the runs had mismatch switched off"
        }
        lappend results [dict create w $side l $side pairs [llength $ratios($size)] sigma $sigma]
    }

    set fit     [fit $results]
    set middle  [lindex [dict get $fit sizes] [expr {$count / 2}]]
    set check   [hand $kit [dict get $middle w] [dict get $middle l] [dict get $middle sigma]]
    return [dict create \
        kit              $kit \
        a_c              [dict get $fit a_c] \
        spread           [dict get $fit spread] \
        unit_coefficient [expr {[dict get $fit a_c] / sqrt(2)}] \
        sizes            [dict get $fit sizes] \
        hand             $check]
}

# Sample standard deviation
proc ::shoal::mismatch::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs two values or more, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Least squares through the origin of sigma against 1/sqrt(W L), W and L
# in um. Takes a list of dicts with w l sigma and returns a_c in % um,
# spread as the largest relative deviation of one size's coefficient from
# the fit, and the sizes with their own a_c added.
proc ::shoal::mismatch::fit {sizes} {
    if {[llength $sizes] < 2} {
        error "the fit needs two sizes or more, not [llength $sizes]"
    }
    set products 0.0
    set squares  0.0
    foreach size $sizes {
        set x [expr {1.0 / sqrt([dict get $size w] * [dict get $size l])}]
        set products [expr {$products + $x * [dict get $size sigma]}]
        set squares  [expr {$squares + $x * $x}]
    }
    set coefficient [expr {100.0 * $products / $squares}]

    set spread 0.0
    set results {}
    foreach size $sizes {
        set own [expr {100.0 * [dict get $size sigma] * sqrt([dict get $size w] * [dict get $size l])}]
        set spread [expr {max($spread, abs($own / $coefficient - 1))}]
        lappend results [dict replace $size a_c $own]
    }
    return [dict create a_c $coefficient spread $spread sizes $results]
}

# ---------------------------------------------------------------------------
# Hand calculation
# ---------------------------------------------------------------------------

# Mismatch parameter of the kit capacitor, read from the kit's model files
# under ROOT. Returns name, value and the bias in um that the model adds to
# w and l. Fails where the model differs from the formula that the hand
# calculation assumes.
#
#   sky130  C = ca (w + dw)(l + dw) (1 + g sw_mm_cmim / sqrt((w + dw)(l + dw)))
#   sg13g2  C = C0 (1 + (cap_carea_mm - 1) / sqrt(w l)),
#           cap_carea_mm = agauss(1, sd, 1)
#
# with g of unit deviation, w and l in um, so one capacitor has
# sigma(C)/C = value / sqrt(area).
proc ::shoal::mismatch::parameter {kit {root ""}} {
    ::shoal::kit::load $kit
    if {$root eq ""} {
        set root [::shoal::kit::pdk_root]
    }
    switch -- $kit {
        sky130 {
            set models [file join $root sky130A libs.tech combined continuous]
            set device [model_text [file join $models models_capacitors.spice]]
            set start  [string first ".subckt  sky130_fd_pr__cap_mim_m3_1 " $device]
            set end    [string first ".ends sky130_fd_pr__cap_mim_m3_1" $device]
            set body   [string range $device $start $end]
            foreach formula {
                {wc = {w+sw_cap_mim_dw*1e6}}
                {lc = {l+sw_cap_mim_dw*1e6}}
                {carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}}
            } {
                if {$start < 0 || $end < 0 || [string first $formula $body] < 0} {
                    error "[file join $models models_capacitors.spice]: cap_mim_m3_1 has no '$formula', the formula of the hand calculation"
                }
            }
            set name   sw_mm_cmim
            set value  [model_number [file join $models models_global.spice] \
                {\msw_mm_cmim\s*=\s*(\S+)} $name]
            set bias   [expr {1e6 * [model_number [file join $models parameters_cap_nom.spice] \
                {\msw_cap_mim_dw\s*=\s*\{([^+*/\s]+)\+corner_factor\*0\.0\}} sw_cap_mim_dw]}]
        }
        sg13g2 {
            set path   [file join $root ihp-sg13g2 libs.tech ngspice models capacitors_mod_mismatch.lib]
            set text   [model_text $path]
            set start  [string first ".subckt cap_cmim " $text]
            set end    [string first ".ends cap_cmim" $text]
            set body   [string range $text $start $end]
            set scale  {scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'}
            if {$start < 0 || $end < 0 || [string first $scale $body] < 0} {
                error "$path: cap_cmim has no '$scale', the formula of the hand calculation"
            }
            set name   cap_carea_mm
            set value  [model_number $path \
                {\mcap_carea_mm='agauss\(1,\s*([^,\s]+),\s*\(mm_ok != 1 \? 0 : 1\)\)'} $name $body]
            set bias   0.0
        }
        default {
            error "kit '$kit' has no hand calculation of capacitor mismatch"
        }
    }
    return [dict create name $name value $value bias $bias]
}

# Bench sigma of a pair's dC/C against the hand calculation at W x L um.
# A pair's difference is sqrt(2) times one capacitor's sigma.
proc ::shoal::mismatch::hand {kit w l sigma {root ""}} {
    variable tolerance
    set model [parameter $kit $root]
    set bias  [dict get $model bias]
    set area  [expr {($w + $bias) * ($l + $bias)}]
    set one   [expr {[dict get $model value] / sqrt($area)}]
    set pair  [expr {sqrt(2) * $one}]
    set ratio [expr {$sigma / $pair}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "%s mismatch: at %s um x %s um the bench gives sigma(dC/C) = %.4g %%, the hand calculation from %s = %s gives %.4g %%, a ratio of %.3f, more than %g %% from 1" \
            $kit $w $l [expr {100 * $sigma}] [dict get $model name] [dict get $model value] \
            [expr {100 * $pair}] $ratio [expr {100 * $tolerance}]]
    }
    return [dict create w $w l $l name [dict get $model name] parameter [dict get $model value] \
        area $area sigma_hand $pair sigma_bench $sigma ratio $ratio]
}

# Text of a model file
proc ::shoal::mismatch::model_text {path} {
    if {![file exists $path]} {
        error "model file '$path' is missing"
    }
    return [::shoal::spice::read_text $path]
}

# First number captured by PATTERN in a model file, or in TEXT if given
proc ::shoal::mismatch::model_number {path pattern name {text ""}} {
    if {$text eq ""} {
        set text [model_text $path]
    }
    if {![regexp $pattern $text -> value]} {
        error "$path: no value of $name could be read"
    }
    if {![string is double -strict $value]} {
        error "$path: value of $name is not a number: $value"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Result of analyse as text
proc ::shoal::mismatch::report {result} {
    set hand [dict get $result hand]
    set lines [list \
        [format "%s capacitor mismatch, pair dC/C" [dict get $result kit]] \
        [format "  A_C        %.4f %% um  (one capacitor %.4f %% um)" \
            [dict get $result a_c] [dict get $result unit_coefficient]] \
        [format "  spread     %.1f %%  (largest deviation of a size from the fit)" \
            [expr {100 * [dict get $result spread]}]] \
        [format "  %-8s %-8s %-6s %-12s %s" "W (um)" "L (um)" pairs "sigma (%)" "A_C (% um)"]]
    foreach size [dict get $result sizes] {
        lappend lines [format "  %-8s %-8s %-6d %-12.4f %.4f" [dict get $size w] [dict get $size l] \
            [dict get $size pairs] [expr {100 * [dict get $size sigma]}] [dict get $size a_c]]
    }
    lappend lines [format "  hand check at %s um x %s um from %s = %s, sigma by hand %.4f %%, bench %.4f %%, ratio %.3f" \
        [dict get $hand w] [dict get $hand l] [dict get $hand name] [dict get $hand parameter] \
        [expr {100 * [dict get $hand sigma_hand]}] [expr {100 * [dict get $hand sigma_bench]}] \
        [dict get $hand ratio]]
    return [join $lines \n]
}
