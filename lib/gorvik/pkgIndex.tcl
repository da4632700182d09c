package ifneeded gorvik 0.1 [list source [file join $dir gorvik.tcl]]
