# ---------------------------------------------------------------------------
# kit.tcl   SG13G2 device names and unit of the symbols
# ---------------------------------------------------------------------------

# The kit's models take metres, so sizes in um carry the suffix u.
# Names and unit come from the kit description of the shoal package.
shoal_use_kit sg13g2
