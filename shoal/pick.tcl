# ---------------------------------------------------------------------------
# pick.tcl   worst-corner picker of the sizer
# ---------------------------------------------------------------------------

namespace eval ::shoal::pick {
    namespace export worst
}

# Picks the corner with the least margin for one quantity.
#
#   worst QUANTITY VALUES SENSE CORNERS
#
# VALUES is a dict of corner and number. SENSE is 'greatest' where the
# greatest value is the worst (a required width or time) and 'least'
# where the least is (a margin). CORNERS lists the corners that must all
# be given, and no other. The result is a dict of value, corner and ties,
# where corner is the first tied corner in the order of CORNERS, so the
# order of VALUES never changes the result.
proc ::shoal::pick::worst {quantity values sense corners} {
    if {$sense ni {greatest least}} {
        error "$quantity: sense must be 'greatest' or 'least', not '$sense'"
    }
    if {[llength $corners] == 0} {
        error "$quantity: no corner to pick from"
    }
    if {[catch {dict size $values}]} {
        error "$quantity: values are not a list of corner and number"
    }
    foreach corner [dict keys $values] {
        if {$corner ni $corners} {
            error "$quantity: value at '$corner', which is not one of [join $corners {, }]"
        }
    }

    set best ""
    set ties {}
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            error "$quantity: no value at corner '$corner'"
        }
        set value [dict get $values $corner]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$quantity: value at '$corner' is not a number: '$value'"
        }
        if {$best eq ""
                || ($sense eq "greatest" && $value > $best)
                || ($sense eq "least" && $value < $best)} {
            set best $value
            set ties [list $corner]
        } elseif {$value == $best} {
            lappend ties $corner
        }
    }
    return [dict create value $best corner [lindex $ties 0] ties $ties]
}
