package ifneeded powkeel 0.1 [list source [file join $dir powkeel.tcl]]
