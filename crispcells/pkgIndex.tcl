# crispcells package index

package ifneeded crispcells 0.1 [list source [file join $dir crispcells.tcl]]
