# =====================================================================
#  pkgIndex.tcl : package index for Thesp
# =====================================================================

package ifneeded thesp 0.1 [list source [file join $dir thesp.tcl]]
