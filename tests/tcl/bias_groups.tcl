# Bias block groups drawn by their primitives

namespace eval groups {
    variable passed 0
    variable failed 0
}

# Load the shared full DRC
source [file join [file dirname [file normalize [info script]]] full_drc.tcl]

# Count the full DRC errors of the loaded cell
proc groups::errors {} {
    set total 0
    foreach rule [full_drc::rules] {
        incr total [lindex $rule 0]
    }
    return $total
}

# Draw one group into a fresh cell, flatten it and check it
proc groups::check {name procedure options} {
    set cell bias_$name
    cellname create $cell
    load $cell -silent
    if {[catch {crispcells::$procedure {*}$options} message]} {
        set problem "error \"$message\""
    } else {
        flatten ${cell}_flat
        load ${cell}_flat -silent
        set count [errors]
        set problem [expr {$count == 0 ? "" : "$count DRC errors"}]
    }
    if {$problem eq ""} {
        incr groups::passed
        puts "ok   $name: crispcells::$procedure $options"
    } else {
        incr groups::failed
        puts "FAIL $name: crispcells::$procedure $options: $problem"
    }
    flush stdout
}

# Read the list that make writes and draw every group.
# Magic exits 0 after a script error, so any error here must end in
# an explicit exit 1.
set groups::status [catch {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    lappend auto_path $root
    package require crispcells
    drc off
    set handle [open [file join $root build frontend groups.txt]]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    foreach line $lines {
        lassign [split $line "\t"] name procedure options
        groups::check $name $procedure $options
    }
    if {$groups::passed + $groups::failed == 0} {
        error "no group was listed"
    }
} groups::message]

# Print the verdict and set the exit code
if {$groups::status != 0} {
    puts "groups broke: $groups::message"
    exit 1
}
puts "$groups::passed passed, $groups::failed failed"
exit [expr {$groups::failed > 0}]
