# ---------------------------------------------------------------------------
# pkgIndex.tcl   package index of the shoal sizing tool
# ---------------------------------------------------------------------------

package ifneeded shoal 0.1 [list source [file join $dir shoal.tcl]]
