# Cascoded current mirror

namespace eval crispcells {
    # Mirror routing sizes, in um: the metal 3 lines that join the two
    # halves of each unit of an odd ratio, and the least distance
    # between the outer strips of two islands that don't share diffusion
    variable mirror_route [dict create \
        line 0.34 \
        island_gap 0.6]
}

# Draw a cascoded 1:N current mirror, mirror devices in one row and
# cascode devices in another, with dummies, routing and ring
proc crispcells::mirror {args} {
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        [device_rule] \
        [width_rule] \
        [length_rule l] \
        {ratio integer {1 16} required {}} \
        [length_rule cascode_l] \
        {fingers even {2 16} required {}} \
        {dummies integer {1 4} 1 {}} \
        {ring flag {} 1 {}}]
    set option [options crispcells::mirror $rules $args]

    # Refuse lengths that the kit has no model for
    set device [dict get $option device]
    foreach name {l cascode_l} {
        check_length crispcells::mirror $name $device [dict get $option $name]
    }

    # Refuse half units that would end on a drain
    set fingers [dict get $option fingers]
    if {[dict get $option ratio] % 2 == 1 && $fingers % 4 != 0} {
        error "crispcells::mirror: -fingers must be a multiple of 4 from 4 to 16 for an odd -ratio,\
            which splits every unit into two halves, got \"$fingers\""
    }

    drawing crispcells::mirror {draw_mirror $option}
}

# List the row of a mirror, left to right, as I for a finger of the
# input unit, O for one of an output unit and d for a dummy. The mirror
# row and the cascode row read the same.
# Every unit is an island of its fingers between dummies, and the
# output units lie in mirror image about the input unit at the centre,
# so the input and every output see the same diffusion and the same
# neighbours, and the outputs' centroid is the input's. An odd ratio
# can't be placed so about one whole unit at the centre, so then every
# unit is split into two islands of half its fingers, one on each side
# of the centre, the input's innermost. cells/pattern.py holds the same
# function for the schematic and the geometry check.
proc crispcells::mirror_row {ratio fingers dummies} {
    if {$ratio % 2 == 0} {
        set side [lrepeat [expr {$ratio / 2}] O]
        set units [concat $side I $side]
        set size $fingers
    } else {
        set side [lrepeat $ratio O]
        set units [concat $side I I $side]
        set size [expr {$fingers / 2}]
    }
    set ends [lrepeat $dummies d]
    set row $ends
    set first 1
    foreach unit $units {
        if {!$first} {
            lappend row {*}$ends {*}$ends
        }
        set first 0
        lappend row {*}[lrepeat $size $unit]
    }
    return [concat $row $ends]
}

# Name the node of each finger's unit along a mirror row: X for the
# input unit, Y1 to YN for the output units and d for a dummy. The node
# is the unit's cascode source and mirror drain. With an even ratio the
# output islands are Y1 to YN from the left. With an odd ratio output
# unit k has its left half k-th from the left end and its right half
# k-th from the right end. cells/pattern.py holds the same function.
proc crispcells::mirror_nodes {ratio fingers dummies} {
    set outputs {}
    for {set unit 1} {$unit <= $ratio} {incr unit} {
        lappend outputs Y$unit
    }
    if {$ratio % 2 == 0} {
        set half [expr {$ratio / 2}]
        set names [concat [lrange $outputs 0 [expr {$half - 1}]] X [lrange $outputs $half end]]
    } else {
        set names [concat $outputs X X [lreverse $outputs]]
    }

    # Give each finger the name of its island
    set nodes {}
    set island -1
    set previous d
    foreach label [mirror_row $ratio $fingers $dummies] {
        if {$label eq "d"} {
            lappend nodes d
        } else {
            if {$previous eq "d"} {
                incr island
            }
            lappend nodes [lindex $names $island]
        }
        set previous $label
    }
    return $nodes
}

# Give the distance between the centres of neighbouring islands, the
# same in both rows, so that each island's link runs straight from one
# row to the other. Rows of equal pitch share the strip between two
# islands' dummies, as one row. With unequal pitches each island of the
# narrower row has its own diffusion, centred on the wider row's. If
# that leaves the narrower row's islands closer than the island gap,
# the wider row's islands get their own diffusion too, a gap apart.
proc crispcells::island_pitch {lower upper positions} {
    variable mirror_route
    set gap [dict get $mirror_route island_gap]
    set wide [expr {$positions * max([dict get $lower pitch], [dict get $upper pitch])}]
    set spare [expr {$positions * abs([dict get $lower pitch] - [dict get $upper pitch])}]
    if {$spare > 1e-9 && $spare < $gap - 1e-9} {
        return [expr {$wide + $gap}]
    }
    return $wide
}

# List the runs of a row's metal 2 level next to the other row: a strip
# of each island's node over its fingers, and S over the dummies
# between, a metal space apart, so that every node strip has the same
# neighbours. islands lists {node centre} of each island. The S runs at
# the ends reach at least ends past the outer islands' centres, to meet
# the shields there.
proc crispcells::near_level {geometry islands size dummies ends} {
    variable rule
    set pitch [dict get $geometry pitch]
    set positions [expr {$size + 2 * $dummies}]
    set reach [expr {[dict get $rule via_size] / 2.0 + [dict get $rule via_extension]}]
    set space [dict get $rule metal_space]
    set runs {}
    set outside [expr {max([strip_x $positions $positions $pitch] + $reach, $ends)}]
    set free [expr {[lindex $islands 0 1] - $outside}]
    foreach island $islands {
        lassign $island node centre
        set left [expr {$centre + [strip_x $dummies $positions $pitch] - $reach}]
        set right [expr {$centre + [strip_x [expr {$dummies + $size}] $positions $pitch] + $reach}]
        lappend runs [list S $free [expr {$left - $space}] {}] [list $node $left $right {}]
        set free [expr {$right + $space}]
    }
    lappend runs [list S $free [expr {[lindex $islands end 1] + $outside}] {}]
    return $runs
}

# Draw a checked mirror into the edit cell, centred on the origin.
# The mirror row lies below the cascode row. Both rows hold the same
# islands at the same centres, each island of a unit its fingers
# between dummies. Three metal 2 levels run over each row: over the
# mirror row S, S and, next to the cascode row, the node strip of each
# island; over the cascode row the node strips, then IN and OUT. A
# metal 2 link at each island's centre joins its two node strips across
# the gap between the rows, between shields of S at the island's edges,
# so every unit's node is the same local wiring, and with an odd ratio
# a metal 3 line across the gap joins each unit's two halves. Metal 3
# and metal 4 planes over the mirror row join the S levels from trunk to
# trunk, so that the units' sources see the same resistance.
# The mirror gates and IN join a strip below the mirror row, the
# cascode gates VC one above the cascode row, and a metal 1 band
# between the rows ties the dummies of both rows to S. The trunks carry
# IN, OUT and S on the left, VC, OUT and S on the right.
proc crispcells::draw_mirror {option} {
    variable route
    variable rule
    variable mirror_route
    dict with option {}
    set nodes [mirror_nodes $ratio $fingers $dummies]
    set lower [row_geometry $device $w $l 3]
    set upper [row_geometry $device $w $cascode_l 3]
    set trunk [dict get $route trunk]
    set space [dict get $rule metal_space]
    set plane_top [expr {[lindex [dict get $lower offsets] end] + [dict get $lower strip_height] / 2.0 \
        + [dict get $rule via2_metal3_extension]}]

    # Centre the islands alike in both rows
    set size [expr {$ratio % 2 == 0 ? $fingers : $fingers / 2}]
    set positions [expr {$size + 2 * $dummies}]
    set count [expr {[llength $nodes] / $positions}]
    set island_pitch [island_pitch $lower $upper $positions]
    set islands {}
    for {set index 0} {$index < $count} {incr index} {
        set centre [expr {($index - ($count - 1) / 2.0) * $island_pitch}]
        lappend islands [list [lindex $nodes [expr {$index * $positions + $dummies}]] $centre]
    }
    set units [lsort -unique -dictionary [lmap island $islands {lindex $island 0}]]
    set shield_reach [expr {$island_pitch / 2.0 + $trunk / 2.0}]

    # List the metal 3 lines of an odd ratio, one a unit between two of S
    set line [dict get $mirror_route line]
    set line_pitch [expr {$line + [dict get $rule metal3_space]}]
    set lines {}
    if {$ratio % 2 == 1} {
        set lines [concat S $units S]
    }
    set stack [expr {[llength $lines] * $line_pitch - $space}]

    # Part the rows for the lines, which run over the gap between the
    # gate slots, each over a metal 1 strip of S a metal space from the
    # next. The gap keeps the S plane over the mirror row well clear.
    set row_pitch [row_pitch $lower $upper]
    if {[llength $lines]} {
        set needed [expr {ceil(([dict get $lower strip_outer] + $stack + 2 * $space \
            + [dict get $upper strip_outer]) * 100 - 1e-6) / 100.0}]
        set row_pitch [expr {max($row_pitch, $needed)}]
    }
    set lower_y [expr {-$row_pitch / 2.0}]
    set upper_y [expr {$row_pitch / 2.0}]

    # Place the trunks beside the wider row
    set last [lindex $islands end 1]
    set edge [expr {$last + max([row_edge $lower $positions], [row_edge $upper $positions])}]
    lassign [trunk_places $edge {IN OUT S} {VC OUT S}] trunk_x outer
    set trunks [dict create]
    foreach net {OUT S} {
        dict set trunks $net [list [dict get $trunk_x $net] [dict get $trunk_x ${net}_right]]
    }
    dict set trunks IN [list [dict get $trunk_x IN]]

    # Lay out the metal 2 levels of each row, bottom first
    set full [list [expr {-$outer}] $outer]
    set lower_levels [list \
        [list [list S {*}$full [dict get $trunks S]]] \
        [list [list S {*}$full [dict get $trunks S]]] \
        [near_level $lower $islands $size $dummies $shield_reach]]
    set upper_levels [list \
        [near_level $upper $islands $size $dummies $shield_reach] \
        [list [list IN {*}$full [dict get $trunks IN]]] \
        [list [list OUT {*}$full [dict get $trunks OUT]]]]

    # Reach from the gate trunks, IN on the left and VC on the right
    set gate_left [expr {[dict get $trunk_x IN] - $trunk / 2.0}]
    set gate_right [expr {[dict get $trunk_x VC] + $trunk / 2.0}]
    set band [list [expr {$gate_left + $trunk + $space}] [expr {$gate_right - $trunk - $space}]]
    set lower_slots [dict create bottom [list $gate_left [lindex $band 1]] top $band]
    set upper_slots [dict create bottom $band top [list [lindex $band 0] $gate_right]]

    # Name the strips of both rows and the side of their gate stubs
    set mirror_nets [dict create]
    set cascode_nets [dict create]
    set lower_gates [dict create]
    set upper_gates [dict create]
    foreach unit $units {
        dict set mirror_nets $unit [list S $unit]
        dict set cascode_nets $unit [list $unit [expr {$unit eq "X" ? "IN" : "OUT"}]]
        dict set lower_gates $unit bottom
        dict set upper_gates $unit top
    }
    set lower_strips [island_strips $nodes $mirror_nets S]
    set upper_strips [island_strips $nodes $cascode_nets S]

    # Draw both rows an island at a time
    for {set index 0} {$index < $count} {incr index} {
        set centre [lindex $islands $index 1]
        set first [expr {$index * $positions}]
        set part [lrange $nodes $first [expr {$first + $positions - 1}]]
        set strips [lrange $lower_strips $first [expr {$first + $positions}]]
        lassign [draw_row $lower mirror_$first $lower_y $part $strips $lower_levels $lower_gates \
            $lower_slots top $centre] lowest lower_top
        set strips [lrange $upper_strips $first [expr {$first + $positions}]]
        lassign [draw_row $upper cascode_$first $upper_y $part $strips $upper_levels $upper_gates \
            $upper_slots bottom $centre] upper_bottom highest
    }

    # Fill the band of S between the rows' gate slots. Under the lines
    # of an odd ratio the band is a strip under each line instead, a
    # metal space apart and joined by a column at each end, since a band
    # over 3 um tall would need the wide metal spacing from the gate pads.
    set half [expr {$trunk / 2.0}]
    set reach [expr {[lindex $islands end 1] + $half}]
    set column [expr {[dict get $rule via_size] / 2.0}]
    set tie [expr {[lindex $band 1] - $column}]
    if {[llength $lines]} {
        set bottom [on_grid [expr {($lower_top + $upper_bottom - $stack) / 2.0}]]
        foreach x [list -$tie $tie] {
            paint_rect m1 [expr {$x - $column}] $lower_top [expr {$x + $column}] $upper_bottom
        }
        for {set index 0} {$index < [llength $lines]} {incr index} {
            set strip_bottom [expr {$bottom + $index * $line_pitch}]
            paint_rect m1 [lindex $band 0] $strip_bottom [lindex $band 1] [expr {$strip_bottom + $line_pitch - $space}]
        }
    } else {
        paint_rect m1 [lindex $band 0] $lower_top [lindex $band 1] $upper_bottom
    }

    # Link each island's node strips across the gap at its centre, and
    # label each unit's node on its first link
    set link_bottom [expr {$lower_y + [lindex [dict get $lower offsets] end]}]
    set link_top [expr {$upper_y + [lindex [dict get $upper offsets] 0]}]
    set labelled {}
    foreach island $islands {
        lassign $island node centre
        paint_rect m2 [expr {$centre - $half}] $link_bottom [expr {$centre + $half}] $link_top
        if {$node ni $labelled} {
            set_box [expr {$centre - $half}] $lower_top [expr {$centre + $half}] $upper_bottom
            label $node c m2
            lappend labelled $node
        }
    }

    # Shield the links by a strip of S at each island's edges, halfway
    # to the next link, so that every link has S on both sides. Without
    # them the outer links look out on the row ends and the two halves
    # of X face each other, which Magic's 8 um side halo tells apart.
    foreach island $islands {
        set edge [expr {[lindex $island 1] - $island_pitch / 2.0}]
        paint_rect m2 [expr {$edge - $half}] $link_bottom [expr {$edge + $half}] $link_top
    }
    set edge [expr {[lindex $islands end 1] + $island_pitch / 2.0}]
    paint_rect m2 [expr {$edge - $half}] $link_bottom [expr {$edge + $half}] $link_top

    # Join each unit's halves by its line, and tie the lines of S down
    # to the columns
    if {[llength $lines]} {
        set tie_end [expr {$tie + [dict get $rule via2_size] / 2.0 + [dict get $rule via2_metal3_extension]}]
        set index 0
        foreach net $lines {
            set y [expr {$bottom + ($line_pitch - $space) / 2.0 + $index * $line_pitch}]
            incr index
            if {$net eq "S"} {
                paint_rect m3 -$tie_end [expr {$y - $line / 2.0}] $tie_end [expr {$y + $line / 2.0}]
                foreach x [list -$tie $tie] {
                    paint_via1 $x $y
                    paint_via2 $x $y
                }
                continue
            }
            paint_rect m3 -$reach [expr {$y - $line / 2.0}] $reach [expr {$y + $line / 2.0}]
            foreach island $islands {
                lassign $island node centre
                if {$node eq $net} {
                    paint_via2 $centre $y
                }
            }
        }
    }

    # Cover the mirror row with S planes of metal 3 and metal 4, joined
    # to both S levels by a via2 and a via3 over each gate and at each S
    # trunk. Single cuts leave the planes whole between them, which
    # Magic's resistance extraction needs: it carries no current along
    # the inside of a long contact.
    set height [dict get $lower strip_height]
    set plane_bottom [expr {$lower_y + [lindex [dict get $lower offsets] 0] - $height / 2.0 \
        - [dict get $rule via2_metal3_extension]}]
    foreach layer {m3 m4} {
        paint_rect $layer -$outer $plane_bottom $outer [expr {$lower_y + $plane_top}]
    }
    set pitch [dict get $lower pitch]
    set places {}
    foreach island $islands {
        for {set position 0} {$position < $positions} {incr position} {
            lappend places [expr {[lindex $island 1] + [finger_x $position $positions $pitch]}]
        }
    }

    # Continue the cuts at the same pitch out to the S trunks
    set last_cut [expr {[lindex [dict get $trunks S] 1] - $pitch}]
    set x [expr {[lindex $places end] + $pitch}]
    while {$x < $last_cut} {
        lappend places $x -$x
        set x [expr {$x + $pitch}]
    }
    set via2_half [expr {[dict get $rule via2_size] / 2.0}]
    set via3_half [expr {[dict get $rule via3_size] / 2.0}]
    foreach offset [lrange [dict get $lower offsets] 0 1] {
        set y [expr {$lower_y + $offset}]
        foreach x $places {
            paint_via2 $x $y
            paint_rect via3 [expr {$x - $via3_half}] [expr {$y - $via3_half}] [expr {$x + $via3_half}] [expr {$y + $via3_half}]
        }

        # Stack cuts the height of the strip on the trunks' via1
        foreach x [dict get $trunks S] {
            paint_rect via2 [expr {$x - $via2_half}] [expr {$y - $height / 2.0}] [expr {$x + $via2_half}] [expr {$y + $height / 2.0}]
            set tall [expr {max($height / 2.0, $via3_half)}]
            paint_rect via3 [expr {$x - $via3_half}] [expr {$y - $tall}] [expr {$x + $via3_half}] [expr {$y + $tall}]
        }
    }

    # Tap the gap between the rows if they reach past the latch-up range
    draw_middle_tap $device $w 0 $upper_y $highest $outer $ring

    # Draw the trunks, label the ports and draw the body
    draw_trunks $trunk_x $lowest $highest {IN IN 1 OUT OUT 2 OUT OUT_right 2 VC VC 3 S S 4 S S_right 4}
    draw_body $device [ring_inside $outer $lowest $highest] $ring 5
}
