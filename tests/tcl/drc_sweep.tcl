# DRC sweep over option ranges

namespace eval sweep {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable passed 0
    variable failed 0
    variable cells 0
}

# Load the shared full DRC
source [file join $sweep::here full_drc.tcl]

# Count a case and print its line
proc sweep::record {name problems seconds} {
    variable passed
    variable failed
    set took [format "%.1f s" $seconds]
    if {[llength $problems] == 0} {
        incr passed
        puts "ok   $name ($took)"
    } else {
        incr failed
        puts "FAIL $name ($took): [join $problems {; }]"
    }
    flush stdout
}

# Drop the errors of some rules, named by their tags such as LU.2
proc sweep::without {rules tags} {
    set kept {}
    foreach rule $rules {
        set tag ""
        regexp {\(([^()]+)\)\s*$} [lindex $rule 1] -> tag
        if {$tag ni $tags} {
            lappend kept $rule
        }
    }
    return $kept
}

# Say the errors in words
proc sweep::described {rules} {
    set words {}
    foreach rule $rules {
        lappend words "[lindex $rule 0] x [lindex $rule 1]"
    }
    return $words
}

# Tell whether the loaded cell holds anything.
# An empty cell reports the nominal bounding box 0 0 1 1.
proc sweep::drawn {} {
    select top cell
    lassign [select bbox] left bottom right top
    select clear
    return [expr {$right - $left > 1 || $top - $bottom > 1}]
}

# Draw one call into a fresh cell, flatten it and check it.
# The rules named in ignored are left out of the count.
proc sweep::check {procedure arguments {ignored {}}} {
    variable cells
    set cell sweep_[incr cells]
    set problems {}
    set microseconds [lindex [time {
        cellname create $cell
        load $cell -silent
        if {[catch {crispcells::$procedure {*}$arguments} message]} {
            lappend problems "error \"$message\""
        } elseif {![drawn]} {
            lappend problems "nothing was drawn"
        } else {
            flatten ${cell}_flat
            load ${cell}_flat -silent
            set problems [described [without [full_drc::rules] $ignored]]
        }
    }] 0]
    set name "$procedure $arguments"
    if {[llength $ignored] > 0} {
        append name " without [join $ignored {, }]"
    }
    record $name $problems [expr {$microseconds / 1e6}]
}

# Prove that the count sees a spacing error beyond the far corner of
# the largest pair, and only that error
proc sweep::detects {name} {
    variable cells
    set cell sweep_[incr cells]
    set problems {}
    set microseconds [lindex [time {
        cellname create $cell
        load $cell -silent
        crispcells::pair -device nfet_01v8 -w 20 -l 20 -fingers 32 -pattern interdigitated -dummies 4
        select top cell
        lassign [select bbox] left bottom right top
        select clear
        set um $crispcells::per_um
        foreach {from to} {1 2 2.1 3.1} {
            box values [expr {$right + round($from * $um)}]i [expr {$top + $um}]i \
                [expr {$right + round($to * $um)}]i [expr {$top + 2 * $um}]i
            paint m1
        }
        flatten ${cell}_flat
        load ${cell}_flat -silent
        set rules [full_drc::rules]
    }] 0]
    set tags {}
    foreach rule $rules {
        lappend tags [lindex $rule 1]
    }
    if {[llength $rules] != 1 || ![string match *(met1.2)* [lindex $tags 0]]} {
        lappend problems "expected met1.2 alone, found ([join [described $rules] {, }])"
    }
    record $name $problems [expr {$microseconds / 1e6}]
}

# Check one pair call with the options that differ from a base call.
# A pair drawn without its ring leaves the taps to the block around it,
# so the tap rules are left out.
proc sweep::pair {args} {
    set base {-device nfet_01v8 -w 2 -l 0.5 -fingers 4 -pattern interdigitated -dummies 1 -ring 1}
    set arguments [dict merge $base $args]
    set ignored {}
    if {[dict get $arguments -ring] == 0} {
        set ignored {LU.2 LU.3 nwell.4}
    }
    check pair $arguments $ignored
}

# Check one capacitor array call with the options that differ from a base call
proc sweep::caparray {args} {
    set base {-unit 2 -weights {4 2 1} -dummy_ring 1 -bottom ground}
    check caparray [dict merge $base $args]
}

# Check one single-device call, or one mirror call, with the options
# that differ from a base call. Without a ring the tap rules are left
# out, as for the pair.
proc sweep::mos {args} {
    set base {-device nfet_01v8 -w 2 -l 0.5 -fingers 4 -dummies 1 -ring 1}
    set arguments [dict merge $base $args]
    check mos $arguments [expr {[dict get $arguments -ring] == 0 ? {LU.2 LU.3 nwell.4} : {}}]
}

proc sweep::mirror {args} {
    set base {-device nfet_01v8 -w 2 -l 1 -ratio 4 -cascode_l 0.5 -fingers 2 -dummies 1 -ring 1}
    set arguments [dict merge $base $args]
    check mirror $arguments [expr {[dict get $arguments -ring] == 0 ? {LU.2 LU.3 nwell.4} : {}}]
}

# Check one switch call with the options that differ from a base call
proc sweep::switch_cell {args} {
    set base {-kind nfet -w 4 -l 0.15 -dummies 1}
    check switch [dict merge $base $args]
}

# Check one resistor array call with the options that differ from a base call
proc sweep::resarray {args} {
    set base {-width 1.41 -length 2 -segments 5 -taps 1 -dummies 1}
    check resarray [dict merge $base $args]
}

# Load the package and run the cases.
# Magic exits 0 after a script error, so any error here must end in
# an explicit exit 1.
set sweep::status [catch {
    lappend auto_path $sweep::root
    package require crispcells
    puts "crispcells DRC sweep in [tech name] from $sweep::root"
    drc off
    sweep::detects "the sweep sees two metal 1 squares 0.1 um apart beyond a large pair"

    # Sweep the width from the floor past the 3 um strip limit to the top
    sweep::pair -w 1.2 -l 0.25
    sweep::pair -w 1.2 -pattern common_centroid -device pfet_01v8
    sweep::pair -w 9.36
    sweep::pair -w 9.37 -device pfet_01v8
    sweep::pair -w 9.4 -pattern common_centroid -device nfet_01v8_lvt
    sweep::pair -w 10 -fingers 6 -pattern common_centroid
    sweep::pair -w 20 -fingers 4 -device pfet_01v8_lvt -l 0.35

    # Sweep common-centroid widths around the tap between the rows
    sweep::pair -w 12.75 -pattern common_centroid
    sweep::pair -w 12.76 -pattern common_centroid -device pfet_01v8
    sweep::pair -w 20 -l 0.25 -pattern common_centroid -device nfet_01v8_lvt -dummies 4
    sweep::pair -w 20 -pattern common_centroid -device pfet_01v8 -ring 0

    # Sweep the length from the floor to the top
    sweep::pair -w 2 -l 0.25 -fingers 4
    sweep::pair -w 2 -l 0.25 -fingers 4 -pattern common_centroid -device pfet_01v8
    sweep::pair -w 2 -l 0.3 -fingers 4 -device nfet_01v8_lvt
    sweep::pair -w 2 -l 0.35 -fingers 4 -device pfet_01v8_lvt
    sweep::pair -w 2 -l 0.35 -fingers 4 -pattern common_centroid -device pfet_01v8_lvt -dummies 4
    sweep::pair -w 2 -l 0.4 -fingers 4 -pattern common_centroid
    sweep::pair -w 2 -l 0.41 -fingers 4 -device pfet_01v8
    sweep::pair -w 1.2 -l 20
    sweep::pair -w 5 -l 20 -pattern common_centroid -device pfet_01v8

    # Sweep the finger count, dummies and ring
    sweep::pair -w 1.2 -l 0.25 -fingers 32 -dummies 4
    sweep::pair -w 1.2 -l 0.25 -fingers 32 -pattern common_centroid -dummies 4 -ring 0
    sweep::pair -w 3 -l 0.35 -fingers 8 -dummies 4 -device pfet_01v8_lvt -ring 0
    sweep::pair -w 4 -l 1 -fingers 6 -pattern common_centroid -dummies 2 -device nfet_01v8_lvt -ring 0

    # Sweep the far corner of every range
    sweep::pair -w 20 -l 20 -fingers 32 -dummies 4 -device pfet_01v8
    sweep::pair -w 20 -l 20 -fingers 32 -pattern common_centroid -dummies 4

    # Sweep ring boxes from the smallest inside to a large one
    foreach kind {psub nwell} {
        sweep::check ring [list -kind $kind -box {0 0 0.27 0.52} -width 0.42]
        sweep::check ring [list -kind $kind -box {0 0 0.52 0.27} -width 3]
        sweep::check ring [list -kind $kind -box {0 0 0.28 0.5} -width 5]
        sweep::check ring [list -kind $kind -box {-0.19 -0.19 0.19 0.19} -width 5]
        sweep::check ring [list -kind $kind -box {0 0 0.76 0.76} -width 0.5]
        sweep::check ring [list -kind $kind -box {0.005 0 0.78 2.5} -width 0.42]
        sweep::check ring [list -kind $kind -box {-100 -60 100 60} -width 5]
    }

    # Sweep the array's unit from the floor past the wide metal 4 plate to the top
    sweep::caparray -weights 1
    sweep::caparray -weights {1 1} -bottom BOT
    sweep::caparray -unit 2.01 -weights {5 3 3} -dummy_ring 2 -bottom BOT
    sweep::caparray -unit 3.39 -weights {2 1 1}
    sweep::caparray -unit 3.4 -weights {3 3 1} -bottom N1
    sweep::caparray -unit 7.77 -weights {32 16 8 4 2 1}
    sweep::caparray -unit 13.33 -weights {2 2 1} -dummy_ring 2 -bottom BOT
    sweep::caparray -unit 29.99 -weights {1 1} -bottom BOT
    sweep::caparray -unit 30 -weights 1 -dummy_ring 3

    # Sweep the array's unit count and rings to the far corners
    sweep::caparray -weights {64 32 16 8 4 2 1 1} -dummy_ring 3
    sweep::caparray -unit 30 -weights {64 32 16 8 4 2 1 1} -dummy_ring 3 -bottom BOT

    # Sweep the single device's width from the floor past the 3 um
    # strip limit of its two levels to the top
    sweep::mos -w 1.2 -l 0.25 -fingers 2
    sweep::mos -w 1.2 -device pfet_01v8
    sweep::mos -w 6.25 -device nfet_01v8_lvt
    sweep::mos -w 6.26 -device pfet_01v8
    sweep::mos -w 12.76 -fingers 6
    sweep::mos -w 20 -fingers 2 -device pfet_01v8_lvt -l 0.35

    # Sweep its length, finger count, dummies and ring
    sweep::mos -l 0.25 -device pfet_01v8
    sweep::mos -l 0.3 -device nfet_01v8_lvt
    sweep::mos -l 0.35 -device pfet_01v8_lvt -dummies 4
    sweep::mos -l 0.4 -fingers 2
    sweep::mos -l 0.41 -device pfet_01v8 -fingers 8
    sweep::mos -w 1.2 -l 20 -fingers 2
    sweep::mos -w 1.2 -l 0.25 -fingers 32 -dummies 4 -ring 0
    sweep::mos -w 3 -l 0.35 -fingers 10 -dummies 2 -device pfet_01v8_lvt -ring 0
    sweep::mos -w 1.2 -l 0.25 -fingers 2 -dummies 3 -device nfet_01v8_lvt -ring 0

    # Sweep the far corner of every range of the single device
    sweep::mos -w 20 -l 20 -fingers 32 -dummies 4 -device pfet_01v8
    sweep::mos -w 20 -l 20 -fingers 32 -dummies 4 -ring 0

    # Sweep the mirror's width from the floor past the strip limit and
    # the tap between the rows to the top
    sweep::mirror -w 1.2 -l 0.25 -cascode_l 0.25 -ratio 1 -fingers 4
    sweep::mirror -w 1.2 -l 0.25 -cascode_l 0.25 -ratio 2 -device pfet_01v8
    sweep::mirror -w 9.36 -device nfet_01v8_lvt
    sweep::mirror -w 9.37 -device pfet_01v8
    sweep::mirror -w 12.75 -ratio 3 -fingers 4
    sweep::mirror -w 12.76 -ratio 3 -fingers 4 -device pfet_01v8
    sweep::mirror -w 12.76 -ratio 2 -ring 0
    sweep::mirror -w 20 -l 0.25 -cascode_l 0.25 -ratio 5 -fingers 8 -dummies 4 -device nfet_01v8_lvt
    sweep::mirror -w 20 -device pfet_01v8 -ring 0

    # Sweep the two lengths apart and together, to the kit's floors
    sweep::mirror -l 0.25 -cascode_l 20 -ratio 2
    sweep::mirror -l 20 -cascode_l 0.25 -ratio 3 -fingers 4 -device pfet_01v8
    sweep::mirror -l 0.35 -cascode_l 0.35 -device pfet_01v8_lvt -dummies 2
    sweep::mirror -l 0.3 -cascode_l 0.4 -device nfet_01v8_lvt
    sweep::mirror -l 0.41 -cascode_l 0.4 -device pfet_01v8
    sweep::mirror -w 1.2 -l 20 -cascode_l 20 -ratio 1 -fingers 4

    # Sweep the ratio, the finger count, the dummies and the ring
    foreach ratio {1 2 3 6 7 8 13 16} {
        set fingers [expr {$ratio % 2 ? 4 : 2}]
        sweep::mirror -w 1.2 -l 0.5 -cascode_l 0.25 -ratio $ratio -fingers $fingers -dummies [expr {1 + $ratio % 4}]
    }
    sweep::mirror -ratio 16 -fingers 16 -dummies 4 -ring 0
    sweep::mirror -ratio 15 -fingers 16 -dummies 4 -device pfet_01v8
    sweep::mirror -ratio 1 -fingers 16 -dummies 3 -device pfet_01v8_lvt -l 0.35 -cascode_l 0.35 -ring 0
    sweep::mirror -ratio 9 -fingers 12 -dummies 2 -device nfet_01v8_lvt -ring 0

    # Sweep the far corner of every range of the mirror
    sweep::mirror -w 20 -l 20 -cascode_l 20 -ratio 16 -fingers 16 -dummies 4
    sweep::mirror -w 20 -l 20 -cascode_l 20 -ratio 15 -fingers 16 -dummies 4 -device pfet_01v8

    # Sweep the switch's width and length from the floor to the top, both kinds, with and without dummies
    foreach kind {nfet cmos} {
        foreach dummies {1 0} {
            sweep::switch_cell -kind $kind -dummies $dummies -w 0.84 -l 0.15
            sweep::switch_cell -kind $kind -dummies $dummies -w 20 -l 2
        }
        sweep::switch_cell -kind $kind -w 0.86 -l 0.16
        sweep::switch_cell -kind $kind -w 1 -l 0.15
        sweep::switch_cell -kind $kind -w 2.5 -l 0.35
        sweep::switch_cell -kind $kind -w 6.02 -l 0.37
        sweep::switch_cell -kind $kind -w 10 -l 0.5
        sweep::switch_cell -kind $kind -w 13.34 -l 1 -dummies 0
        sweep::switch_cell -kind $kind -w 19.98 -l 1.99
        sweep::switch_cell -kind $kind -w 20 -l 0.15
        sweep::switch_cell -kind $kind -w 0.84 -l 2
    }

    # Sweep the resistor array's width with the shortest and the longest
    # segment, the fewest and the most segments, and every dummy count
    foreach width {0.35 0.69 1.41 2.85 5.73} dummies {1 2 3 4 1} {
        sweep::resarray -width $width -length 0.51 -segments 2 -dummies $dummies
        sweep::resarray -width $width -length 100 -segments 3 -taps {1 2} -dummies $dummies
        sweep::resarray -width $width -length 0.52 -segments 32 -taps {1 16 31} -dummies [expr {5 - $dummies}]
    }

    # Sweep lengths between, and strings whose jumpers fill several tracks
    foreach length {0.53 0.96 1.01 3.13 13.7 49.99 99.99} width {0.35 1.41 5.73 2.85 0.69 1.41 0.35} {
        sweep::resarray -width $width -length $length -segments 8 -taps {1 4}
    }
    sweep::resarray -width 0.35 -length 0.51 -segments 9 -taps {1 2 3 4 5 6 7 8}
    sweep::resarray -width 5.73 -length 0.51 -segments 17 -taps {3 8 9 14} -dummies 2
    sweep::resarray -width 0.69 -length 2 -segments 31 -taps {1 2 29 30} -dummies 3

    # Sweep the far corner of every range of the resistor array
    sweep::resarray -width 5.73 -length 100 -segments 32 -taps {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31} -dummies 4
    sweep::resarray -width 0.35 -length 100 -segments 32 -taps 16 -dummies 4

    # Sweep the pnp array over both devices and every number of dummy rings
    foreach device {pnp_05v5_W0p68L0p68 pnp_05v5_W3p40L3p40} {
        foreach rings {1 2 3} {
            sweep::check pnparray [list -device $device -ratio 8 -dummy_ring $rings]
        }
    }

    if {$sweep::passed + $sweep::failed == 0} {
        error "no case ran"
    }
} sweep::message]

# Print the verdict and set the exit code
if {$sweep::status != 0} {
    puts "sweep broke: $sweep::message"
    puts stderr $::errorInfo
    exit 1
}
puts "$sweep::passed passed, $sweep::failed failed"
if {$sweep::failed > 0} {
    exit 1
}
exit 0
