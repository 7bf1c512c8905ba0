# ---------------------------------------------------------------------------
# kit.tcl   SKY130 device names and unit of the symbols
# ---------------------------------------------------------------------------

# The kit's ngspice models run under scale=1u, so sizes carry no unit.
# Names and unit come from the kit description of the shoal package.
shoal_use_kit sky130
