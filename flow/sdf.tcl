# ---------------------------------------------------------------------------
# sdf.tcl   SDF of a netlist of sar8_logic at typical
# ---------------------------------------------------------------------------

# Usage: sta -no_init -no_splash -exit sdf.tcl, with LIBERTY, NETLIST and
# SDF set, and SPEF for the parasitics of a routed netlist. No SDC is read,
# so every arc gets its delay, the arcs inside the plate drivers' loops
# too, which a gate-level simulation needs.

proc fail {message} {
    puts stderr "sdf.tcl: $message"
    exit 1
}

foreach name {LIBERTY NETLIST SDF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set inputs [list $::env(LIBERTY) $::env(NETLIST)]
set spef [expr {[info exists ::env(SPEF)] ? $::env(SPEF) : ""}]
if {$spef ne ""} {
    lappend inputs $spef
}
foreach path $inputs {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

if {[catch {
    read_liberty $::env(LIBERTY)
    read_verilog $::env(NETLIST)
    link_design sar8_logic
    if {$spef ne ""} {
        read_spef $spef
    }
    write_sdf -divider / -include_typ -no_timestamp -digits 4 $::env(SDF).new
} message]} {
    fail $message
}
file rename -force $::env(SDF).new $::env(SDF)
puts "sdf.tcl: wrote $::env(SDF)"
