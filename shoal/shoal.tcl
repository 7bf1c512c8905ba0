# ---------------------------------------------------------------------------
# shoal.tcl   sizing tool of the 8-bit SAR converter
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::shoal {
    variable home [file dirname [file dirname [file normalize [info script]]]]
}

# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

foreach part {kit params corners netlist bench energy spice pick mismatch unit switches sampling noise comparator delays sizer logic logic_test conversion array sweep} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide shoal 0.1
