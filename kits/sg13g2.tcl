# ---------------------------------------------------------------------------
# sg13g2.tcl   SG13G2 devices, supply and units
# ---------------------------------------------------------------------------

# Sizes in the parameter file are in um and the models take metres, so
# every length is written with the suffix u. The models need the kit's
# .spiceinit, which loads the compiled PSP model, beside the deck.
#
# The MIM capacitor's least width, area and spacing are rules MIM.a, MIM.f
# and MIM.b.
#
# The least core device is W 0.15 um by L 0.13 um, wmin of sg13_lv_nmos
# and sg13_lv_pmos (sg13g2_moslv_mod.lib) and the rules Act.a and Gat.a.
#
# The kit has no low-threshold core device, so the VCM switches take
# sg13_lv_nmos.
dict create \
    name          sg13g2 \
    pdk           ihp-sg13g2 \
    supply        1.2 \
    nmos          sg13_lv_nmos \
    pmos          sg13_lv_pmos \
    vcm_nmos      sg13_lv_nmos \
    cap           cap_cmim \
    logic         sg13g2_stdcell \
    models        {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}} \
    spiceinit     {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit} \
    device_width  0.15 \
    device_length 0.13 \
    cap_width     1.14 \
    cap_area      1.3 \
    cap_space     0.6 \
    length_unit   u
