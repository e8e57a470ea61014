# Weighted MiM capacitor array

namespace eval crispcells {
    # Sizes of the array's own wiring, in um.
    # The unit gap is the space between the metal 3 of neighbouring
    # units in the generator's own arrays, which also keeps every
    # capacitor 1.34 um from metal 3 of another net.
    variable array [dict create \
        unit_gap 1.2 \
        top_plate_inset 0.195 \
        via4_size 1.18 \
        contact_margin 0.005 \
        lead_width 1.6 \
        ring_clearance 1.2 \
        ring_width 0.8 \
        ring_via_inset 0.25 \
        most_units 128]
}

# Draw a weighted capacitor array with dummies, equal leads and a ring
proc crispcells::caparray {args} {
    variable array
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        {unit real {2 30 0.01} required um} \
        [list weights counts [dict get $array most_units] required {}] \
        {dummy_ring integer {1 3} 1 {}} \
        {bottom bottom {} ground {}}]
    set option [options crispcells::caparray $rules $args]

    # Refuse weights that can't be placed symmetrically
    try {
        caparray_couples [dict get $option weights]
    } trap {CRISPCELLS PATTERN} message {
        error "crispcells::caparray: -weights $message, got \"[dict get $option weights]\""
    }
    drawing crispcells::caparray {draw_caparray $option}
}

# Pair the odd bits of equal weight, the more significant on the left,
# and return the couples and the odd bit left for the centre, if any.
# Bit 0 is the last weight.
proc crispcells::caparray_couples {weights} {
    set count [llength $weights]
    set waiting [dict create]
    set couples {}
    for {set index 0} {$index < $count} {incr index} {
        set weight [lindex $weights $index]
        if {$weight % 2 == 0} {
            continue
        }
        if {[dict exists $waiting $weight]} {
            lappend couples [list [expr {$count - 1 - [dict get $waiting $weight]}] [expr {$count - 1 - $index}]]
            dict unset waiting $weight
        } else {
            dict set waiting $weight $index
        }
    }
    set centre [lmap index [dict values $waiting] {expr {$count - 1 - $index}}]
    if {[llength $centre] > 1} {
        throw {CRISPCELLS PATTERN} "can't be placed symmetrically: every odd count but one needs an equal odd count to mirror it"
    }
    return [list $couples $centre]
}

# List the bit of each position of the active row, left to right.
# Each pair slot holds the two positions at the same distance from the
# row's centre. The bit with the most pairs takes its slots first,
# spread evenly over the free ones, and so on down to the bit with the
# fewest; for 32:16:8:4:2:1 this gives the odd distances to bit 5, the
# distances of 2 mod 4 to bit 4 and so on. A bit with an odd count
# takes the centre, or shares a slot with a bit of the same odd count,
# one unit on each side. cells/pattern.py holds the same function for
# the schematic and the geometry check.
proc crispcells::caparray_row {weights} {
    set count [llength $weights]
    set total [tcl::mathop::+ {*}$weights]
    lassign [caparray_couples $weights] couples centre

    # List the entries that need slots, the most slots first
    set entries {}
    for {set index 0} {$index < $count} {incr index} {
        set bit [expr {$count - 1 - $index}]
        lappend entries [list [expr {[lindex $weights $index] / 2}] [list $bit $bit]]
    }
    foreach couple $couples {
        lappend entries [list 1 $couple]
    }
    set entries [lsort -integer -decreasing -index 0 $entries]

    # Spread each entry's slots over the free ones
    set free {}
    for {set slot 1} {$slot <= $total / 2} {incr slot} {
        lappend free $slot
    }
    set owner [dict create]
    foreach entry $entries {
        lassign $entry slots bits
        if {$slots == 0} {
            continue
        }
        set chosen {}
        for {set index 0} {$index < $slots} {incr index} {
            lappend chosen [lindex $free [expr {(2 * $index + 1) * [llength $free] / (2 * $slots)}]]
        }
        foreach slot $chosen {
            dict set owner $slot $bits
        }
        set remaining {}
        foreach slot $free {
            if {$slot ni $chosen} {
                lappend remaining $slot
            }
        }
        set free $remaining
    }

    # Put each slot's two positions into the row
    return [slot_row $total [lindex $centre 0] $owner]
}

# Make the unit cell with Magic's generator and measure it.
# The top-plate contact is cut short on its right so that a via4
# fits on the plate's metal 4 beside it; Magic can't stack a via4 on
# the capacitor contact. Return the cell and its boxes in um, relative
# to the centre of the capacitor.
proc crispcells::cap_unit {unit} {
    variable array
    variable per_um
    set inset [dict get $array top_plate_inset]
    set widest [expr {$unit - 2 * ($inset + [dict get $array contact_margin])}]
    set contact [expr {$widest - [dict get $array via4_size] - [dict get $array contact_margin]}]
    set coverage [expr {floor(10000.0 * $contact / $widest) / 100.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $unit l $unit nx 1 ny 1 ccov +$coverage]

    # Measure each layer inside the cell
    pushstack $cell
    set boxes [dict create]
    foreach layer {mimcap mimcc m3} {
        select clear
        set_box -100 -100 100 100
        select area $layer
        dict set boxes $layer [lmap value [select bbox] {expr {$value / double($per_um)}}]
    }

    # Measure the metal 4 of the bottom-plate contact right of the capacitor
    lassign [dict get $boxes mimcap] left bottom right top
    select clear
    set_box [expr {$right + 0.01}] -100 100 100
    select area m4
    dict set boxes contact [lmap value [select bbox] {expr {$value / double($per_um)}}]
    select clear
    popstack

    # Move every box to the centre of the capacitor
    set x [expr {($left + $right) / 2.0}]
    set y [expr {($bottom + $top) / 2.0}]
    dict for {name box} $boxes {
        lassign $box box_left box_bottom box_right box_top
        dict set boxes $name [list [expr {$box_left - $x}] [expr {$box_bottom - $y}] \
            [expr {$box_right - $x}] [expr {$box_top - $y}]]
    }
    return [list $cell [expr {-$x}] [expr {-$y}] $boxes]
}

# Place a box given from a unit's capacitor centre, mirrored left to
# right for a sense of -1
proc crispcells::placed {box x y sense} {
    lassign $box left bottom right top
    if {$sense < 0} {
        lassign [list [expr {-$right}] [expr {-$left}]] left right
    }
    return [list [expr {$left + $x}] [expr {$bottom + $y}] [expr {$right + $x}] [expr {$top + $y}]]
}

# Draw a checked array into the edit cell, its active row centred on the origin.
# With grounded bottom plates every unit has the same orientation, so
# that each sees the same plates and leads around it, all at AC ground
# but the one driven. With floating bottom plates every unit left of
# the centre is a mirror image, so that the join of the bottom plates
# is symmetric and the two units of a pair see mirror images.
proc crispcells::draw_caparray {option} {
    variable array
    dict with option {}

    # Measure the unit and derive the pitch
    set row [caparray_row $weights]
    set count [llength $weights]
    set positions [llength $row]
    lassign [cap_unit $unit] unit_cell origin_x origin_y boxes
    set plate [dict get $boxes m3]
    lassign $plate plate_left plate_bottom plate_right plate_top
    lassign [dict get $boxes mimcc] - - top_contact_right -
    lassign [dict get $boxes contact] bottom_contact_left - - -
    set gap [dict get $array unit_gap]
    set pitch_x [expr {$plate_right - $plate_left + $gap}]
    set pitch_y [expr {$plate_top - $plate_bottom + $gap}]
    set columns [expr {$positions + 2 * $dummy_ring}]
    set half [expr {$unit / 2.0}]

    # Place the top plate's via4 in its top corner beside the contact
    set inset [dict get $array top_plate_inset]
    set via [dict get $array via4_size]
    set plate_edge [expr {$half - $inset}]
    set via_box [list [expr {$plate_edge - $via}] [expr {$plate_edge - $via}] $plate_edge $plate_edge]
    set lead_half [expr {[dict get $array lead_width] / 2.0}]

    # Place the units, level 0 being the active row
    set units {}
    for {set level -$dummy_ring} {$level <= $dummy_ring} {incr level} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
            set y [expr {$level * $pitch_y}]
            set sense [expr {$bottom ne "ground" && $x < -1e-9 ? -1 : 1}]
            set position [expr {$column - $dummy_ring}]
            if {$level == 0 && $position >= 0 && $position < $positions} {
                set bit [lindex $row $position]
                set name unit_${position}_T$bit
            } else {
                set bit ""
                set name dummy_${column}_[expr {$level + $dummy_ring}]
            }
            if {$sense < 0} {
                add_instance $unit_cell $name [expr {$x - $origin_x}] [expr {$y + $origin_y}] h
            } else {
                add_instance $unit_cell $name [expr {$x + $origin_x}] [expr {$y + $origin_y}]
            }
            lappend units [list $x $y $sense $level $bit]
        }
    }

    # Complete each top plate's metal 4 beside the shortened contact.
    # A dummy's plate runs on to its bottom-plate contact, which ties
    # both plates together.
    foreach unit_place $units {
        lassign $unit_place x y sense level bit
        set end [expr {$bit eq "" ? $bottom_contact_left : $plate_edge}]
        paint_rect m4 {*}[placed [list $top_contact_right -$plate_edge $end $plate_edge] $x $y $sense]
    }

    # Find the ring around every unit's metal 3
    set clearance [dict get $array ring_clearance]
    set ring_width [dict get $array ring_width]
    lassign [lindex $units 0] first_x first_y first_sense
    lassign [lindex $units end] last_x last_y last_sense
    lassign [placed $plate $first_x $first_y $first_sense] inner_left inner_bottom - -
    lassign [placed $plate $last_x $last_y $last_sense] - - inner_right inner_top
    set inner [lmap value [list [expr {$inner_left - $clearance}] [expr {$inner_bottom - $clearance}] \
        [expr {$inner_right + $clearance}] [expr {$inner_top + $clearance}]] {on_grid $value}]
    lassign $inner inner_left inner_bottom inner_right inner_top
    set edge_left [expr {$inner_left - $ring_width}]
    set edge_bottom [expr {$inner_bottom - $ring_width}]
    set edge_right [expr {$inner_right + $ring_width}]
    set edge_top [expr {$inner_top + $ring_width}]

    # Cover the array and the ring with one sheet of metal 3
    paint_rect m3 $edge_left $edge_bottom $edge_right $edge_top

    # Cut the active row out of the sheet in floating mode and join its units
    set actives [lsearch -all -inline -index 4 -not $units {}]
    lassign [lindex $actives 0] first_x first_y first_sense
    lassign [lindex $actives end] last_x last_y last_sense
    lassign [placed $plate $first_x $first_y $first_sense] active_left - - -
    lassign [placed $plate $last_x $last_y $last_sense] - - active_right -
    if {$bottom ne "ground"} {
        set_box [expr {$active_left - $gap}] [expr {$plate_bottom - $gap}] [expr {$active_right + $gap}] [expr {$plate_top + $gap}]
        erase m3
        paint_rect m3 $active_left $plate_bottom $active_right $plate_top
    }

    # Run a metal 5 lead from every unit of the active row to the top edge
    foreach unit_place $units {
        lassign $unit_place x y sense level bit
        if {$level != 0} {
            continue
        }
        lassign [placed $via_box $x $y $sense] via_left via_bottom via_right via_top
        paint_rect via4 $via_left $via_bottom $via_right $via_top
        set lead_left [expr {($via_left + $via_right) / 2.0 - $lead_half}]
        set lead_right [expr {($via_left + $via_right) / 2.0 + $lead_half}]
        set lead_bottom [expr {($via_bottom + $via_top) / 2.0 - $lead_half}]
        paint_rect m5 $lead_left $lead_bottom $lead_right $edge_top
        if {$bit ne ""} {
            add_port T$bit m5 [expr {$count - $bit}] $lead_left [expr {$edge_top - 2 * $lead_half}] $lead_right $edge_top
        }
    }

    # Label the joined bottom plates in floating mode at the row's
    # centre, on the metal 3 between the two middle units or right of
    # the middle unit's capacitor
    set index [expr {$count + 1}]
    if {$bottom ne "ground"} {
        if {$positions % 2} {
            set label [list [expr {$half + $inset}] $plate_bottom $plate_right $plate_top]
        } else {
            set label [list [expr {-$pitch_x / 2.0 + $half + $inset}] $plate_bottom [expr {$pitch_x / 2.0 - $half - $inset}] $plate_top]
        }
        add_port $bottom m3 $index {*}$label
        incr index
    }

    # Surround the array with its ring, the ground port
    draw_ring psub $inner $ring_width G $index

    # Tie the sheet down to the ring's metal 1 on three sides.
    # The bottom side keeps its metal 1 clear for the port label, which
    # Magic would shrink to the part beside the vias.
    set via_inset [dict get $array ring_via_inset]
    foreach {left bottom_edge right top} [list \
            $edge_left $inner_top $edge_right $edge_top \
            $edge_left $inner_bottom $inner_left $inner_top \
            $inner_right $inner_bottom $edge_right $inner_top] {
        paint_rect m2 $left $bottom_edge $right $top
    }
    foreach {left bottom_edge right top} [list \
            $inner_left $inner_top $inner_right $edge_top \
            $edge_left $inner_bottom $inner_left $inner_top \
            $inner_right $inner_bottom $edge_right $inner_top] {
        foreach layer {via1 via2} {
            paint_rect $layer [expr {$left + $via_inset}] [expr {$bottom_edge + $via_inset}] \
                [expr {$right - $via_inset}] [expr {$top - $via_inset}]
        }
    }
}
