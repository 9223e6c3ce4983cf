package ifneeded mendrange::raw 1.0 [list source [file join $dir rawfile.tcl]]
package ifneeded mendrange::measure 1.0 [list source [file join $dir measure.tcl]]
