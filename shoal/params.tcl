# ---------------------------------------------------------------------------
# params.tcl   reader of the per-kit parameter files
# ---------------------------------------------------------------------------

namespace eval ::shoal::params {
    namespace export read lookup
}

# Parameter file of a kit as a dict of name and number
proc ::shoal::params::read {kit {file ""}} {
    if {$file eq ""} {
        ::shoal::kit::load $kit
        set file [file join $::shoal::home params $kit.param]
    }
    if {![file exists $file]} {
        error "parameter file '$file' is missing"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "$file:$number: not a '.param NAME = NUMBER' line: $line"
        }
        if {![string is double -strict $value]} {
            error "$file:$number: value of '$name' is not a number: $value"
        }
        if {[dict exists $values $name]} {
            error "$file:$number: '$name' is given twice"
        }
        dict set values $name $value
    }
    return $values
}

# One value, with a clear error when it is missing
proc ::shoal::params::lookup {values name} {
    if {![dict exists $values $name]} {
        error "parameter '$name' is missing from the parameter file"
    }
    return [dict get $values $name]
}
