# ---------------------------------------------------------------------------
# pkgIndex.tcl   package index of the pecshaper library
# ---------------------------------------------------------------------------

package ifneeded pecshaper 0.1 [list source [file join $dir pecshaper.tcl]]
