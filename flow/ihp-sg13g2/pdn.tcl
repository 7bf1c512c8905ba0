# ---------------------------------------------------------------------------
# pdn.tcl   supply grid of the SAR logic macro on ihp-sg13g2
# ---------------------------------------------------------------------------

# Rails on Metal1 under the rows, tied to TopMetal1 stripes that carry the
# macro's VDD and VSS pins. Metal2 to Metal5 stay free for signals.

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {20.16} -offset {5.04}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
