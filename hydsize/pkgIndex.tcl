package ifneeded hydsize 0.1 [list source [file join $dir hydsize.tcl]]
