# Package index for the Quasip Tcl library

package ifneeded quasip::measure 1.0 [list apply {{dir} {
    source [file join $dir measure.tcl]
    foreach part [lsort [glob -nocomplain -directory $dir measure_*.tcl]] {
        source $part
    }
}} $dir]
