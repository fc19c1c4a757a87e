package ifneeded rfmeas 1.0 [list source [file join $dir rfmeas.tcl]]
