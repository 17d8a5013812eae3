package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded noise 1.0 [list source [file join $dir noise.tcl]]
package ifneeded trim 1.0 [list source [file join $dir trim.tcl]]
