# Matched MOS pair

# Draw two matched transistors A and B with dummies, routing and ring
proc crispcells::pair {args} {
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        [device_rule] \
        [width_rule] \
        [length_rule l] \
        {fingers even {2 32} required {}} \
        {pattern choice {interdigitated common_centroid} interdigitated {}} \
        {dummies integer {1 4} 1 {}} \
        {ring flag {} 1 {}}]
    set option [options crispcells::pair $rules $args]

    # Refuse a length that the kit has no model for
    check_length crispcells::pair l [dict get $option device] [dict get $option l]

    # Refuse a single row that can't share diffusion symmetrically
    set fingers [dict get $option fingers]
    if {[dict get $option pattern] eq "interdigitated" && $fingers % 4 != 0} {
        error "crispcells::pair: -fingers must be a multiple of 4 from 4 to 32 for -pattern interdigitated\
            (use common_centroid for 2, 6, 10 and so on), got \"$fingers\""
    }

    drawing crispcells::pair {draw_pair $option}
}

# List the rows of a pattern, left to right and top row first, as
# lists of A, B and d for a dummy.
# One row is cut into islands of two finger pairs, AABB and BBAA in
# turn, each between dummies. A pair shares its drain, so both drains
# have equal area, and every finger of A or B has one neighbour of its
# own device and one dummy or finger of the other, so both gates see
# the same surroundings. Two rows alternate single fingers (ABBA over
# BAAB): each drain has more strips in one row than in the other, and
# the two rows add up equal.
proc crispcells::pair_rows {pattern fingers dummies} {
    set ends [lrepeat $dummies d]
    if {$pattern eq "interdigitated"} {
        set row $ends
        for {set island 0} {$island < $fingers / 2} {incr island} {
            if {$island > 0} {
                lappend row {*}$ends {*}$ends
            }
            lappend row {*}[expr {$island % 2 ? {B B A A} : {A A B B}}]
        }
        return [list [concat $row $ends]]
    }
    set core {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend core [lindex {A B B A} [expr {$index % 4}]]
    }
    return [list [concat $ends $core $ends] [concat $ends [string map {A B B A} $core] $ends]]
}

# Name the net of each diffusion strip in a row.
# Strip j lies left of position j. Two fingers of one device share
# their drain. A finger beside a dummy shares its source with it in one
# row, and its drain in two rows. Every other strip is the source.
proc crispcells::pair_strips {row pattern} {
    set strips {}
    for {set strip 0} {$strip <= [llength $row]} {incr strip} {
        set left [expr {$strip > 0 ? [lindex $row [expr {$strip - 1}]] : "d"}]
        set right [expr {$strip < [llength $row] ? [lindex $row $strip] : "d"}]
        if {$left eq $right && $left ne "d"} {
            lappend strips D$left
        } elseif {$pattern eq "common_centroid" && $strip > 0 && $strip < [llength $row]
                && ($left eq "d") != ($right eq "d")} {
            lappend strips D[expr {$left eq "d" ? $right : $left}]
        } else {
            lappend strips S
        }
    }
    return $strips
}

# Draw a checked pair into the edit cell, centred on the origin.
# Three metal 2 strips run over each row, DA, S and DB from the bottom,
# from trunk to trunk. The gates of A join a strip below each row and
# those of B one above it. The trunks carry the nets of A on the left,
# those of B on the right and S on both sides.
proc crispcells::draw_pair {option} {
    variable route
    variable rule
    dict with option {}
    set rows [pair_rows $pattern $fingers $dummies]
    set positions [llength [lindex $rows 0]]
    set geometry [row_geometry $device $w $l 3]
    set row_pitch [row_pitch $geometry $geometry]

    # Place the trunks beside the rows, A nets left and B nets right
    lassign [trunk_places [row_edge $geometry $positions] {GA DA S} {GB DB S}] trunk_x outer
    set trunk [dict get $route trunk]
    set space [dict get $rule metal_space]
    set levels {}
    foreach net {DA S DB} {
        set sides [expr {$net eq "S" ? {S S_right} : $net}]
        lappend levels [list [list $net [expr {-$outer}] $outer [lmap side $sides {dict get $trunk_x $side}]]]
    }

    # Reach from the trunk of each gate to the other gate's trunk
    set gate_left [expr {[dict get $trunk_x GA] - $trunk / 2.0}]
    set gate_right [expr {[dict get $trunk_x GB] + $trunk / 2.0}]
    set slots [dict create \
        bottom [list $gate_left [expr {-$gate_left - $trunk - $space}]] \
        top [list [expr {-$gate_right + $trunk + $space}] $gate_right]]

    # Draw each row
    set row_count [llength $rows]
    set lowest 0
    set highest 0
    for {set row 0} {$row < $row_count} {incr row} {
        set sequence [lindex $rows $row]
        set y [expr {(($row_count - 1) / 2.0 - $row) * $row_pitch}]
        lassign [draw_row $geometry $row $y $sequence [pair_strips $sequence $pattern] $levels \
            {A bottom B top} $slots] bottom_outer top_outer
        set lowest [expr {min($lowest, $bottom_outer)}]
        set highest [expr {max($highest, $top_outer)}]
    }

    # Tap the gap between two rows that reach past the ring's latch-up range
    if {$row_count == 2} {
        draw_middle_tap $device $w 0 [expr {$row_pitch / 2.0}] $highest $outer $ring
    }

    # Draw the trunks and label the ports
    draw_trunks $trunk_x $lowest $highest {DA DA 1 DB DB 2 GA GA 3 GB GB 4 S S 5 S S_right 5}

    # Cover p-type fingers with one well, and surround the pair with its
    # ring or tap the body above and below
    draw_body $device [ring_inside $outer $lowest $highest] $ring 6
}
