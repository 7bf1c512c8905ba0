# ---------------------------------------------------------------------------
# bench.tcl   readers of ngspice bench logs
# ---------------------------------------------------------------------------

namespace eval ::shoal::bench {
    namespace export transient_seconds
}

# CPU seconds of the first transient in an ngspice log, from the line that
# 'rusage trantime' prints
proc ::shoal::bench::transient_seconds {text} {
    foreach line [split $text \n] {
        if {![string match {*Transient analysis time*} $line]} {
            continue
        }
        if {![regexp {Transient analysis time\s*=\s*(\S+)\s*$} $line -> seconds]
                || ![string is double -strict $seconds] || $seconds < 0} {
            error "unreadable transient time line: [string trim $line]"
        }
        return $seconds
    }
    error "no transient time in the log"
}
