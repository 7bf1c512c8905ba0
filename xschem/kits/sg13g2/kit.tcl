# ---------------------------------------------------------------------------
# kit.tcl   SG13G2 device names and unit of the symbols
# ---------------------------------------------------------------------------

# The kit's models take metres, so sizes in um carry the suffix u.
set shoal_nmos  sg13_lv_nmos
set shoal_pmos  sg13_lv_pmos
set shoal_cap   cap_cmim
set shoal_unit  u
