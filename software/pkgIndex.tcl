package ifneeded birch_sieve 1.0 [list source [file join $dir birch_sieve.tcl]]
