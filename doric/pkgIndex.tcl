package ifneeded doric 0.1 [list source [file join $dir doric.tcl]]
