# crispcells package

namespace eval crispcells {
    variable here [file dirname [file normalize [info script]]]
    variable kit sky130A
}

# Load shared helpers, then one file a primitive family
foreach part {options draw ring pair caparray switch} {
    source [file join $crispcells::here $part.tcl]
}

# Load the rows of fingers that the MOS procedures share, then the
# single device and the mirror
foreach part {rows mos mirror} {
    source [file join $crispcells::here $part.tcl]
}

# Load the pnp array
source [file join $crispcells::here pnparray.tcl]

package provide crispcells 0.1
