# ---------------------------------------------------------------------------
# kit.tcl   kit descriptions and lookup
# ---------------------------------------------------------------------------

namespace eval ::shoal::kit {
    namespace export names load
}

# Known kits
proc ::shoal::kit::names {} {
    set names {}
    foreach file [lsort [glob -nocomplain -directory [file join $::shoal::home kits] *.tcl]] {
        lappend names [file rootname [file tail $file]]
    }
    return $names
}

# Description of one kit as a dict, with $PDK_ROOT filled in
proc ::shoal::kit::load {kit} {
    set file [file join $::shoal::home kits $kit.tcl]
    if {![file exists $file]} {
        error "unknown kit '$kit': known kits are [join [names] {, }]"
    }
    set description [namespace eval ::shoal::kit::reader [list source $file]]
    foreach key {name supply nmos pmos vcm_nmos cap length_unit} {
        if {![dict exists $description $key]} {
            error "kit '$kit': description has no '$key'"
        }
    }
    return [string map [list {$PDK_ROOT} [pdk_root]] $description]
}

# Root of the installed kits
proc ::shoal::kit::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}
