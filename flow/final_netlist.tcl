# ---------------------------------------------------------------------------
# final_netlist.tcl   final netlist of the macro with supply pins
# ---------------------------------------------------------------------------

# Usage: openroad -exit final_netlist.tcl, with FINAL_ODB and NETLIST set.
# The flow's 6_final.v has no supply pins. This one lists every cell of
# the routed database, fill and tap cells too, with its supply pins.

foreach name {FINAL_ODB NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "final_netlist.tcl: $name is not set"
        exit 1
    }
}
if {![file exists $::env(FINAL_ODB)]} {
    puts stderr "final_netlist.tcl: $::env(FINAL_ODB) is missing"
    exit 1
}

read_db $::env(FINAL_ODB)
write_verilog -include_pwr_gnd $::env(NETLIST).new
file rename -force $::env(NETLIST).new $::env(NETLIST)
puts "final_netlist.tcl: wrote $::env(NETLIST)"
