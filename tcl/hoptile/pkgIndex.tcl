package ifneeded hoptile 0.1 [list source [file join $dir hoptile.tcl]]
