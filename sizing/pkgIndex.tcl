# ----------------------------------------------------------------------
# pkgIndex.tcl   package index of the sizing code
# ----------------------------------------------------------------------

package ifneeded plecta::sizing 1.0 [list source [file join $dir sampling.tcl]]
