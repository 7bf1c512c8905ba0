# ---------------------------------------------------------------------------
# keep.tcl   dont_touch on the kit cells held by the wrappers
# ---------------------------------------------------------------------------

# Runs as POST_SYNTH_TCL, so the flags are stored in 1_synth.odb and every
# later stage of the flow reads them. Each wrapper names its one cell 'kept',
# and synthesis flattens the wrappers, so the kept cells are those whose
# flattened name ends in '.kept'.

set kept [get_cells -quiet *.kept]
set count [llength $kept]
if {$count == 0} {
    error "keep.tcl: no instance named *.kept in the synthesised netlist"
}

# The global connections of the grid skip a dont_touch instance, so the
# supply pins of every cell are joined here first, by the kits' pin names.
add_global_connection -net VDD -pin_pattern {^(VDD|VPWR|VPB)$} -power
add_global_connection -net VSS -pin_pattern {^(VSS|VGND|VNB)$} -ground
global_connect

# The nets of the kept cells are kept too, so that repair buffers none of
# them. The asynchronous control fans out further than the Liberty fanout
# limit of 8 on SG13G2, and a buffer there would move the delays that the
# chains are sized for.
set nets [lsort -unique [get_nets -quiet -of_objects [get_pins -quiet -of_objects $kept]]]

set_dont_touch $kept
set_dont_touch $nets
puts "keep.tcl: dont_touch on $count kept cells and [llength $nets] of their nets"
