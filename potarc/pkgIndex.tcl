package ifneeded potarc 0.1 [list source [file join $dir potarc.tcl]]
