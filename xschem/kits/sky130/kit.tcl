# ---------------------------------------------------------------------------
# kit.tcl   SKY130 device names and unit of the symbols
# ---------------------------------------------------------------------------

# The kit's ngspice models run under scale=1u, so sizes carry no unit.
set shoal_nmos  sky130_fd_pr__nfet_01v8
set shoal_pmos  sky130_fd_pr__pfet_01v8
set shoal_cap   sky130_fd_pr__cap_mim_m3_1
set shoal_unit  ""
