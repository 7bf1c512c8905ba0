# ---------------------------------------------------------------------------
# sky130.tcl   SKY130 devices, supply and units
# ---------------------------------------------------------------------------

# Sizes in the parameter file are in um. The kit's ngspice models run under
# scale=1u, so lengths are written without a unit. The kit's spinit goes
# beside each deck as its .spiceinit. It selects the hsa compatibility
# mode, without which the same deck and seed draw another mismatch sample
# (tt sample 18 of the offset bench gave 0.61 LSB without it and 0.90 LSB
# with it, as signoff runs it).
#
# The MIM capacitor's least width and spacing are rules capm.1 and capm.2a.
#
# The least core device is W 0.42 um by L 0.15 um, the smallest bin of
# nfet_01v8 and pfet_01v8 (wmin and lmin in models_fet.spice).
#
# The VCM switches hold the bottom plates at mid-rail, where at ss, -40 C
# and 1.62 V nfet_01v8 barely conducts and a PMOS is off. They take
# nfet_01v8_lvt, whose least size is the same.
dict create \
    name          sky130 \
    pdk           sky130A \
    supply        1.8 \
    nmos          sky130_fd_pr__nfet_01v8 \
    pmos          sky130_fd_pr__pfet_01v8 \
    vcm_nmos      sky130_fd_pr__nfet_01v8_lvt \
    cap           sky130_fd_pr__cap_mim_m3_1 \
    logic         sky130_fd_sc_hd \
    models        {.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}} \
    spiceinit     {$PDK_ROOT/sky130A/libs.tech/ngspice/spinit} \
    device_width  0.42 \
    device_length 0.15 \
    cap_width     1.0 \
    cap_area      1.0 \
    cap_space     0.84 \
    length_unit   ""
