# ---------------------------------------------------------------------------
# corners.tcl   corners of the locked specification
# ---------------------------------------------------------------------------

namespace eval ::shoal::corners {
    namespace export read
}

# Corners of a limits file as a list of dicts (name process vdd temp ...).
# Reads only the [[corner]] tables, whose values are plain strings and
# numbers in the locked files.
proc ::shoal::corners::read {file} {
    if {![file exists $file]} {
        error "limits file '$file' is missing"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set corners {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                lappend corners [check $file $current]
            }
            set current [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$file:$number: unreadable corner line: $line"
        }
        if {[regexp {^"(.*)"$} $value -> text_value]} {
            set value $text_value
        } elseif {![string is double -strict $value]} {
            error "$file:$number: value of '$key' is neither a string nor a number: $value"
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend corners [check $file $current]
    }
    if {[llength $corners] == 0} {
        error "limits file '$file' has no corner"
    }
    return $corners
}

# A corner needs its name, process, supply and temperature
proc ::shoal::corners::check {file corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$file:[dict get $corner line]: corner has no '$key'"
        }
    }
    return [dict remove $corner line]
}
