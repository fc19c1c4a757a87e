package ifneeded pamodel 1.0 [list source [file join $dir pamodel.tcl]]
