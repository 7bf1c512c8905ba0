# ---------------------------------------------------------------------------
# bench.tcl   readers of ngspice bench logs
# ---------------------------------------------------------------------------

namespace eval ::shoal::bench {
    namespace export rusage_value
}

# First value that 'rusage' printed under a label, such as 'Transient
# analysis time' or 'Transient timepoints'
proc ::shoal::bench::rusage_value {text label} {
    foreach line [split $text \n] {
        if {![string match "$label*" [string trim $line]]} {
            continue
        }
        set pattern "^[string map {( \\( ) \\)} $label]\\s*=\\s*(\\S+)\\s*$"
        if {![regexp $pattern [string trim $line] -> value]
                || ![string is double -strict $value] || $value < 0} {
            error "unreadable line: [string trim $line]"
        }
        return $value
    }
    error "no '$label' in the log"
}
