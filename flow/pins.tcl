# ---------------------------------------------------------------------------
# pins.tcl   each port's pin drawn in metal
# ---------------------------------------------------------------------------

# Runs as PRE_FINAL_REPORT_TCL. The router may reach a pin through only a
# part of its shape, and the GDS carries a pin on its pin purpose alone,
# which is no metal. The port's label, at the pin's centre, then sits
# beside the wire and LVS finds the port open. Each pin's shape is added
# here as metal of its net, as a special wire that the DEF and the GDS
# keep. The net is marked special for that, and keeps its routing.

set block [ord::get_db_block]
set count 0
foreach bterm [$block getBTerms] {
    set net [$bterm getNet]
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    $net setSpecial
    set wire [odb::dbSWire_create $net ROUTED]
    foreach pin [$bterm getBPins] {
        foreach box [$pin getBoxes] {
            odb::dbSBox_create $wire [$box getTechLayer] [$box xMin] [$box yMin] \
                [$box xMax] [$box yMax] STRIPE
            incr count
        }
    }
}
puts "pins.tcl: $count pin shapes drawn in metal"
