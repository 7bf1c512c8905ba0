# ---------------------------------------------------------------------------
# xschemrc   project set-up of xschem for both kits
# ---------------------------------------------------------------------------

# Start xschem with the kit in SHOAL_KIT, for example
#   SHOAL_KIT=sky130 xschem --rcfile xschem/xschemrc xschem/sar8_comparator.sch

set shoal_xschem [file dirname [file normalize [info script]]]

# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

set shoal_kits [lsort [glob -nocomplain -tails -type d -directory [file join $shoal_xschem kits] *]]

# Run without a terminal, xschem sends this message to /dev/null, so
# bin/shoal checks the kit before it starts xschem.
if {![info exists env(SHOAL_KIT)] || $env(SHOAL_KIT) ni $shoal_kits} {
    puts stderr "xschemrc: set SHOAL_KIT to one of [join $shoal_kits {, }]"
    exit 1
}
set shoal_kit $env(SHOAL_KIT)

# Device names and length unit of a kit, from its description in the
# shoal package, so that each is given once
proc shoal_use_kit {kit} {
    lappend ::auto_path [file dirname $::shoal_xschem]
    package require shoal
    set description [shoal::kit::load $kit]
    set ::shoal_nmos [dict get $description nmos]
    set ::shoal_pmos [dict get $description pmos]
    set ::shoal_vcm_nmos [dict get $description vcm_nmos]
    set ::shoal_cap  [dict get $description cap]
    set ::shoal_unit [dict get $description length_unit]
}

source [file join $shoal_xschem kits $shoal_kit kit.tcl]

# Size field of the symbols, a name or number in braces and the kit's unit
proc shoal_length {size} {
    return "\{$size\}$::shoal_unit"
}

# ---------------------------------------------------------------------------
# Libraries and netlist
# ---------------------------------------------------------------------------

# Project symbols first, then the xschem device library for pins and labels
set XSCHEM_LIBRARY_PATH $shoal_xschem
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library

set netlist_type   spice
set top_is_subckt  1
