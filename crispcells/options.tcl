# Option checking

# Parse -name value pairs against a table of rules.
# Each rule is {name kind limits default unit}. A default of "required"
# makes the option mandatory. Every value is checked before anything is
# drawn, so a refused call leaves the cell as it was.
proc crispcells::options {procedure rules arguments} {
    set names {}
    set values [dict create]
    foreach rule $rules {
        lassign $rule name kind limits default unit
        lappend names -$name
        if {$default ne "required"} {
            dict set values $name $default
        }
    }

    # Read the pairs
    if {[llength $arguments] % 2 != 0} {
        error "$procedure: options come in pairs, -name value; got: $arguments"
    }
    foreach {key value} $arguments {
        if {[lsearch -exact $names $key] < 0} {
            error "$procedure: unknown option $key; the options are [join $names {, }]"
        }
        dict set values [string range $key 1 end] $value
    }

    # Check each value against its rule
    foreach rule $rules {
        lassign $rule name kind limits default unit
        if {![dict exists $values $name]} {
            error "$procedure: -$name is required ([describe $kind $limits $unit])"
        }
        set value [dict get $values $name]
        if {![accepts $kind $limits $value]} {
            error "$procedure: -$name must be [describe $kind $limits $unit], got \"$value\""
        }
    }
    return $values
}

# Say in words what a rule allows
proc crispcells::describe {kind limits unit} {
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    ::switch -- $kind {
        choice {
            return "one of [join $limits {, }]"
        }
        real {
            lassign $limits low high step
            set text "a number from $low to $high$suffix"
            if {$step ne ""} {
                append text " on a $step$suffix grid"
            }
            return $text
        }
        integer {
            lassign $limits low high
            return "a whole number from $low to $high"
        }
        even {
            lassign $limits low high
            return "an even whole number from $low to $high"
        }
        flag {
            return "0 or 1"
        }
        box {
            return "four numbers {left bottom right top} in um on a $limits um grid, with right above left and top above bottom"
        }
        name {
            return "a net name of letters, digits and underscores that starts with a letter"
        }
        kit {
            return "[join $limits {, }] and equal to the tech loaded in Magic ([tech name])"
        }
        counts {
            return "a list of whole numbers from 1 up, most significant first, that add up to at most $limits"
        }
        positions {
            return "a list of whole numbers from 1 to $limits in rising order, each once"
        }
        bottom {
            return "ground or a net name of letters, digits and underscores that starts with a letter,\
                other than G, T0, T1 and so on"
        }
    }
    error "crispcells::describe: unknown rule kind $kind"
}

# Tell whether a value keeps to a rule.
# Numbers must be plain decimals without leading zeros. Tcl also reads
# NaN, Inf and hexadecimal, and takes 010 for octal 8 in expressions.
proc crispcells::accepts {kind limits value} {
    set decimal {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    ::switch -- $kind {
        choice {
            return [expr {[lsearch -exact $limits $value] >= 0}]
        }
        real {
            lassign $limits low high step
            if {![regexp $decimal $value]} {
                return 0
            }
            if {$value < $low - 1e-9 || $value > $high + 1e-9} {
                return 0
            }
            return [expr {$step eq "" || [on_step $value $step]}]
        }
        integer - even {
            lassign $limits low high
            if {![regexp {^[-+]?(0|[1-9][0-9]*)$} $value]} {
                return 0
            }
            scan $value %d number
            if {$number < $low || $number > $high} {
                return 0
            }
            return [expr {$kind eq "integer" || $number % 2 == 0}]
        }
        flag {
            return [expr {$value in {0 1}}]
        }
        box {
            if {[catch {llength $value} count] || $count != 4} {
                return 0
            }
            foreach number $value {
                if {![regexp $decimal $number] || ![on_step $number $limits]} {
                    return 0
                }
            }
            lassign $value left bottom right top
            return [expr {$right > $left && $top > $bottom}]
        }
        name {
            return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]
        }
        kit {
            return [expr {[lsearch -exact $limits $value] >= 0 && $value eq [tech name]}]
        }
        counts {
            if {[catch {llength $value} length] || $length == 0} {
                return 0
            }
            set total 0
            foreach number $value {
                if {![regexp {^[1-9][0-9]{0,5}$} $number]} {
                    return 0
                }
                incr total $number
            }
            return [expr {$total <= $limits}]
        }
        positions {
            if {[catch {llength $value} length] || $length == 0} {
                return 0
            }
            set previous 0
            foreach number $value {
                if {![regexp {^[1-9][0-9]{0,5}$} $number] || $number <= $previous || $number > $limits} {
                    return 0
                }
                set previous $number
            }
            return 1
        }
        bottom {
            if {$value eq "ground"} {
                return 1
            }
            return [expr {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $value] && ![regexp -nocase {^(G|T[0-9]+)$} $value]}]
        }
    }
    error "crispcells::accepts: unknown rule kind $kind"
}

# Tell whether a number is a whole multiple of a step
proc crispcells::on_step {value step} {
    if {[catch {expr {abs($value / $step - round($value / $step)) <= 1e-6}} result]} {
        return 0
    }
    return $result
}
