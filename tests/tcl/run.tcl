# Tcl test runner

namespace eval tests {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable passed 0
    variable failed 0
    variable cells 0
}

# Make and load an empty cell for one case
proc tests::fresh_cell {} {
    variable cells
    set cell case_[incr cells]
    cellname create $cell
    load $cell -silent
    return $cell
}

# List the subcells, paint and labels in a cell.
# An empty cell reports the nominal bounding box 0 0 1 1, so the search
# covers the reported box grown by one internal unit on each side.
proc tests::contents {cell} {
    if {[cellname list window] ne $cell} {
        load $cell -silent
    }
    set found {}

    # List the subcells
    foreach child [cellname list children $cell] {
        lappend found "subcell $child"
    }

    # Select everything inside the bounding box
    select top cell
    lassign [select bbox] left bottom right top
    select clear
    box values [expr {$left - 1}]i [expr {$bottom - 1}]i [expr {$right + 1}]i [expr {$top + 1}]i
    select area
    lassign [what -list] layers labels instances
    select clear

    # Name what was selected
    foreach layer $layers {
        lappend found "paint $layer"
    }
    foreach label $labels {
        lappend found "label [lindex $label 0]"
    }
    foreach instance $instances {
        lappend found "instance [lindex $instance 0]"
    }
    return $found
}

# Tell whether a message names an option as a whole word
proc tests::names {message option} {
    regsub -all {\W} $option {\\&} escaped
    return [regexp -- "(?:^|\[^\\w-\])${escaped}(?:\$|\[^\\w-\])" $message]
}

# Count a case and print its line
proc tests::record {name problems} {
    variable passed
    variable failed
    if {[llength $problems] == 0} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name: [join $problems {; }]"
    }
    flush stdout
}

# Replace or add options in an argument list
proc tests::changed {arguments args} {
    return [dict merge $arguments $args]
}

# Drop one option from an argument list
proc tests::omitted {arguments option} {
    return [dict remove $arguments $option]
}

# Expect a refusal that names the option and its range and draws nothing
proc tests::refuse {name procedure arguments option range} {
    set cell [fresh_cell]
    set problems {}

    # Call the procedure
    set status [catch {crispcells::$procedure {*}$arguments} message]
    if {$status != 1} {
        lappend problems "no error was raised"
    } else {
        if {![names $message $option]} {
            lappend problems "message does not name $option"
        }
        if {[string first $range $message] < 0} {
            lappend problems "message does not state \"$range\""
        }
    }

    # Check that nothing was drawn
    set found [contents $cell]
    if {[llength $found] > 0} {
        lappend problems "cell is not empty ([join $found {, }])"
    }
    if {$status == 1 && [llength $problems] > 0} {
        lappend problems "message was \"$message\""
    }
    record $name $problems
}

# Expect a good call to draw without error
proc tests::draws {name procedure arguments} {
    set cell [fresh_cell]
    set problems {}
    if {[catch {crispcells::$procedure {*}$arguments} message]} {
        lappend problems "error \"$message\""
    }
    if {[llength [contents $cell]] == 0} {
        lappend problems "nothing was drawn"
    }
    record $name $problems
}

# Read the state that every procedure must leave as it found it
proc tests::state {} {
    return [list [units] [snap] [box values]]
}

# Expect units, snap and box unchanged by a call, drawn or refused,
# from Magic's start-up state and from a state set by the user
proc tests::keeps_state {name procedure arguments} {
    set problems {}
    foreach {start_units start_snap start_box} {default lambda {3 5 7 9} microns user {1.5 2.5 3.5 4.5}} {
        fresh_cell
        units $start_units
        snap $start_snap
        box values {*}$start_box
        set before [state]
        catch {crispcells::$procedure {*}$arguments}
        set after [state]
        if {$after ne $before} {
            lappend problems "state went from \"$before\" to \"$after\""
        }
    }
    snap lambda
    units default
    record $name $problems
}

# Expect a refusal when no cell is loaded
proc tests::refuse_without_cell {name procedure arguments wanted} {
    load
    set problems {}
    if {[catch {crispcells::$procedure {*}$arguments} message] != 1} {
        lappend problems "no error was raised"
    } elseif {[string first $wanted $message] < 0} {
        lappend problems "message \"$message\" does not say \"$wanted\""
    }
    record $name $problems
}

# Expect a refusal over existing contents, which stay as they were
proc tests::refuse_busy {name procedure arguments script wanted} {
    set cell [fresh_cell]
    namespace eval :: $script
    set before [lsort [contents $cell]]
    set problems {}
    if {[catch {crispcells::$procedure {*}$arguments} message] != 1} {
        lappend problems "no error was raised"
    } elseif {[string first $wanted $message] < 0} {
        lappend problems "message \"$message\" does not say \"$wanted\""
    }
    if {[lsort [contents $cell]] ne $before} {
        lappend problems "the cell's contents changed"
    }
    record $name $problems
}

# Expect a port of a given name on metal 1
proc tests::has_label {name procedure arguments port} {
    set cell [fresh_cell]
    set problems {}
    if {[catch {crispcells::$procedure {*}$arguments} message]} {
        lappend problems "error \"$message\""
    } elseif {[lsearch -exact [contents $cell] "label $port"] < 0} {
        lappend problems "no label $port"
    }
    record $name $problems
}

# Expect a script to return a value
proc tests::gives {name script wanted} {
    set problems {}
    if {[catch {namespace eval :: $script} found]} {
        lappend problems "error \"$found\""
    } elseif {$found ne $wanted} {
        lappend problems "got \"$found\", not \"$wanted\""
    }
    record $name $problems
}

# Prove that the emptiness check sees what a script draws
proc tests::detects {name script} {
    set cell [fresh_cell]
    set problems {}
    set found [contents $cell]
    if {[llength $found] > 0} {
        lappend problems "a fresh cell is not empty ([join $found {, }])"
    }
    namespace eval :: $script
    if {[llength [contents $cell]] == 0} {
        lappend problems "the check found nothing"
    }
    record $name $problems
}

# Load the package and run the cases.
# Magic exits 0 after a script error, so any error here must end in
# an explicit exit 1.
set tests::status [catch {
    lappend auto_path $tests::root
    package require crispcells
    puts "crispcells tests in [tech name] from $tests::root"
    source [file join $tests::here cases.tcl]
    if {$tests::passed + $tests::failed == 0} {
        error "no case ran"
    }
} tests::message]

# Print the verdict and set the exit code
if {$tests::status != 0} {
    puts "runner broke: $tests::message"
    puts stderr $::errorInfo
    exit 1
}
puts "$tests::passed passed, $tests::failed failed"
if {$tests::failed > 0} {
    exit 1
}
exit 0
