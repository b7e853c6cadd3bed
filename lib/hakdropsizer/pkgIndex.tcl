package ifneeded hakdropsizer 0.1 [list source [file join $dir hakdropsizer.tcl]]
