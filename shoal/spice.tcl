# ---------------------------------------------------------------------------
# spice.tcl   ngspice runs of the sizer benches
# ---------------------------------------------------------------------------

namespace eval ::shoal::spice {
    namespace export corners corner header batch figures run_deck
}

# ---------------------------------------------------------------------------
# Corners and model headers
# ---------------------------------------------------------------------------

# Locked corners of a kit, from its limits file
proc ::shoal::spice::corners {kit} {
    ::shoal::kit::load $kit
    return [::shoal::corners::read [file join $::shoal::home signoff sar8_$kit.limits.toml]]
}

# One locked corner by name
proc ::shoal::spice::corner {kit name} {
    foreach corner [corners $kit] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "kit '$kit' has no corner '$name'"
}

# Models, temperature, supply and seed of one corner. The lines are those
# that signoff writes for the same corner, so a sizer bench and a signoff
# bench see the same devices.
proc ::shoal::spice::header {kit corner {mismatch 0} {seed 1}} {
    set description [::shoal::kit::load $kit]
    set root        [::shoal::kit::pdk_root]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner has no '$key'"
        }
    }
    set process [dict get $corner process]
    set res     [expr {[dict exists $corner res] ? [dict get $corner res] : ""}]
    set cap     [expr {[dict exists $corner cap] ? [dict get $corner cap] : ""}]

    switch -- $kit {
        sky130 {
            set models "$root/sky130A/libs.tech/combined"
            set res [expr {$res eq "" ? "nom" : $res}]
            set cap [expr {$cap eq "" ? "nom" : $cap}]
            set rescap [expr {$res eq "nom" && $cap eq "nom"
                ? "res_typical__cap_typical" : "res_${res}__cap_$cap"}]
            set lines [list \
                ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]" \
                ".param MC_PR_SWITCH=0" \
                ".param corner_factor=1" \
                ".param process_mc_factor=1" \
                ".param mismatch_factor=1" \
                ".include $models/continuous/parameters_fet_$process.spice" \
                ".include $models/continuous/parameters_res_$res.spice" \
                ".include $models/continuous/parameters_cap_$cap.spice"]
            foreach part {global fet bjt diodes resistors capacitors} {
                lappend lines ".include $models/continuous/models_$part.spice"
            }
            lappend lines \
                ".include $models/corners/$process.spice" \
                ".include $models/corners/$process/specialized_cells.spice" \
                ".include $models/rescap/$rescap.spice" \
                ".include $models/rescap/${rescap}__lin.spice"
        }
        sg13g2 {
            set models "$root/ihp-sg13g2/libs.tech/ngspice/models"
            set suffix [expr {$mismatch ? "_mismatch" : ""}]
            set res [expr {$res eq "" ? "typ" : $res}]
            set cap [expr {$cap eq "" ? "typ" : $cap}]
            set lines [list \
                ".lib $models/cornerMOSlv.lib mos_$process$suffix" \
                ".lib $models/cornerMOShv.lib mos_$process$suffix" \
                ".lib $models/cornerRES.lib res_$res$suffix" \
                ".lib $models/cornerCAP.lib cap_$cap$suffix" \
                ".lib $models/cornerHBT.lib hbt_typ$suffix" \
                ".lib $models/cornerDIO.lib dio_$process" \
                ".include $models/sg13g2_bondpad.lib"]
        }
        default {
            error "kit '$kit' has no model header"
        }
    }
    lappend lines \
        ".option seed=$seed" \
        ".options klu" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Runs decks in parallel, one folder and one thread a run. Each job is a
# name and a deck text. Returns a dict of name and log text, and fails
# with every failed name when a run exits non-zero or prints an error.
proc ::shoal::spice::batch {kit folder jobs {workers 4}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set description [::shoal::kit::load $kit]
    file mkdir $folder
    set names {}
    foreach {name deck} $jobs {
        set run [file join $folder $name]
        file delete -force $run
        file mkdir $run
        write [file join $run run.sp] $deck
        if {[dict exists $description spiceinit]} {
            file copy -force [dict get $description spiceinit] [file join $run .spiceinit]
        }
        lappend names $name
    }
    write [file join $folder runs] "[join $names \n]\n"

    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK_ROOT)        [::shoal::kit::pdk_root]
    set ::env(PDK)             [dict get $description pdk]
    set script {cd "$1" && ngspice -b run.sp > run.log 2>&1; echo $? > run.status}
    exec sh -c "cd [list $folder] && xargs -P $workers -I@ sh -c '$script' sh @ < runs"

    set logs [dict create]
    set failed {}
    foreach name $names {
        set run [file join $folder $name]
        set status [string trim [read_text [file join $run run.status]]]
        set log    [read_text [file join $run run.log]]
        if {$status ne "0" || [regexp -line {^(Error|.*[Ee]rror:|.*fatal)} $log]} {
            lappend failed "$name (see [file join $run run.log])"
        }
        dict set logs $name $log
    }
    if {[llength $failed]} {
        error "ngspice failed on [join $failed {, }]"
    }
    return $logs
}

# Figures printed as 'name = number', each required once or more. The
# last value printed under a name is returned.
proc ::shoal::spice::figures {text names {source log}} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[lsearch -exact $names $name] < 0} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$source: value of '$name' is not a number: $value"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source: no '$name' in the log"
        }
    }
    return $values
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

proc ::shoal::spice::read_text {path} {
    if {![file exists $path]} {
        error "file '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::shoal::spice::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs name.sp in a folder with ngspice, in the environment as it stands,
# into name.log. Returns a dict of status and log text. stdbuf keeps a
# message on standard error from landing inside a printed number.
proc ::shoal::spice::run_deck {folder name deck} {
    foreach tool {ngspice stdbuf} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    file mkdir $folder
    set log [file join $folder $name.log]
    file delete -force $log
    ::shoal::spice::write [file join $folder $name.sp] $deck

    set status 0
    set script {cd "$1" && stdbuf -oL ngspice -b "$2.sp" > "$2.log" 2>&1}
    if {[catch {exec sh -c $script sh $folder $name} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice did not run on [::shoal::netlist::relative [file join $folder $name.sp]]: $message"
        }
        set status [lindex $code 2]
    }
    if {![file exists $log]} {
        error "ngspice left no log [::shoal::netlist::relative $log]"
    }
    return [dict create status $status log [::shoal::spice::read_text $log]]
}
