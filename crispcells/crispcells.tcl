# crispcells package

namespace eval crispcells {
    variable here [file dirname [file normalize [info script]]]
    variable kit sky130A
}

# Load shared helpers, then one file a primitive family
foreach part {options draw ring rows pair mos mirror caparray switch resarray pnparray} {
    source [file join $crispcells::here $part.tcl]
}

package provide crispcells 0.1
