# Package index for the Quasip Tcl library

package ifneeded quasip::measure 1.0 [list source [file join $dir measure.tcl]]
