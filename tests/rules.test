# ---------------------------------------------------------------------------
# rules.test   tests of the structural rule script
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root build tests rules]
set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}

# Exit status and output of one command, stderr included
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        } else {
            set status "not run ($code)"
        }
    }
    return "exit $status\n$output"
}

proc structure {args} {
    global python root
    return [run $python [file join $root rules structure.py] {*}$args]
}

# ---------------------------------------------------------------------------
# Interpreter and drawn cases
# ---------------------------------------------------------------------------

# An interpreter without klayout fails here and in every case below
test rules-1.1 {the interpreter has klayout} -body {
    run $python -c {import klayout.db}
} -result "exit 0\n"

file delete -force $cases
set drawn [run $python [file join $root tests cases rule_cases.py] $cases]

test rules-1.2 {the cases are drawn} -body {
    set drawn
} -result "exit 0\nrule_cases: 13 cases written to $cases"

# ---------------------------------------------------------------------------
# Guard rings of the comparator
# ---------------------------------------------------------------------------

foreach {number name pattern} {
    1  ring_pass
       {^exit 0\nring substrate: closed, 1 NMOS diffusion inside\nring n-well: closed, 1 PMOS diffusion inside$}
    2  substrate_missing
       {^exit 1\nring substrate: FAIL missing, no p-tap .*\nring n-well: closed}
    3  substrate_gap
       {^exit 1\nring substrate: FAIL open, the p-tap forms no closed ring, 1 piece spanning \(0, 0\) to \(24, 14\) um\n}
    4  substrate_corner_short
       {^exit 1\nring substrate: FAIL open, the p-tap forms no closed ring}
    5  substrate_corner_touch
       {^exit 1\nring substrate: FAIL open, the p-tap forms no closed ring}
    6  nwell_gap
       {^exit 1\nring substrate: closed.*\nring n-well: FAIL open, the n-tap forms no closed ring, 1 piece spanning \(11, 3\) to \(20, 11\) um$}
    7  nmos_outside
       {^exit 1\nring substrate: FAIL 1 of 2 NMOS diffusions outside the ring, at \(27, 6\) to \(28, 8\) um\n}
    8  pmos_outside
       {^exit 1\n.*\nring n-well: FAIL 1 of 2 PMOS diffusions outside the ring, at \(31.5, 6\) to \(32.5, 8\) um$}
    9  nmos_missing
       {^exit 1\nring substrate: FAIL no NMOS diffusion .* in sar8_comparator\n}
    10 pmos_missing
       {^exit 1\n.*\nring n-well: FAIL no PMOS diffusion .* in sar8_comparator$}
} {
    test rules-2.$number $name -body {
        structure [file join $cases $name.gds]
    } -match regexp -result $pattern
}

# ---------------------------------------------------------------------------
# Inputs the checks cannot run on
# ---------------------------------------------------------------------------

foreach {number name pattern} {
    1  absent        {^exit 2\nstructure: FAIL layout file .*absent.gds is missing$}
    2  garbled       {^exit 2\nstructure: FAIL .*garbled.gds is not a GDS file}
    3  truncated     {^exit 2\nstructure: FAIL .*truncated.gds is not a readable GDS file}
    4  cell_missing  {^exit 2\nstructure: FAIL cell sar8_comparator is not in .*cell_missing.gds$}
} {
    test rules-3.$number $name -body {
        structure [file join $cases $name.gds]
    } -match regexp -result $pattern
}

test rules-3.5 {a cell without checks fails} -body {
    structure [file join $cases ring_pass.gds] --cell guard_nwell
} -match regexp -result {^exit 2\nstructure: FAIL no structural checks are defined for cell guard_nwell$}

test rules-3.6 {no file named} -body {
    structure
} -match regexp -result {^exit 2\n.*required: gds}

# ---------------------------------------------------------------------------
# Cleanup
# ---------------------------------------------------------------------------

# Cases are kept for inspection when a test fails
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $cases
}
cleanupTests
