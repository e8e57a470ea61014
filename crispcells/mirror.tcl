# Cascoded current mirror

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

# Give the x span of the diffusion strips of the islands of one unit in
# a row, those of the outputs taken on one side of the centre only
proc crispcells::unit_span {row pitch label side} {
    set positions [llength $row]
    set left {}
    set right {}
    foreach island [islands $row] {
        lassign $island from to
        if {[lindex $row $from] ne $label} {
            continue
        }
        set start [strip_x $from $positions $pitch]
        set end [strip_x [expr {$to + 1}] $positions $pitch]
        if {($side eq "left" && $end > 0) || ($side eq "right" && $start < 0)} {
            continue
        }
        set left [expr {$left eq "" ? $start : min($left, $start)}]
        set right [expr {$right eq "" ? $end : max($right, $end)}]
    }
    return [list $left $right]
}

# Draw a checked mirror into the edit cell, centred on the origin.
# The mirror row lies below the cascode row. Three levels of metal 2
# run over each row: over the mirror row Y, S and, next to the cascode
# row, X over the input unit and Y over the outputs; over the cascode
# row X over the input unit and Y over the outputs, then IN and OUT.
# So every unit has three strips over it in both rows. X joins the
# input unit's cascode sources to its mirror drains straight down the
# centre, between the rows. Y joins the outputs' cascode sources to
# their mirror drains through a trunk on each side. The mirror gates and IN join a strip
# below the mirror row, the cascode gates VC one above the cascode row,
# and a metal 1 band between the rows ties the dummies of both rows to
# S. The trunks carry IN, Y, OUT and S on the left, VC, Y, OUT and S on
# the right.
proc crispcells::draw_mirror {option} {
    variable route
    variable rule
    dict with option {}
    set row [mirror_row $ratio $fingers $dummies]
    set positions [llength $row]
    set lower [row_geometry $device $w $l 3]
    set upper [row_geometry $device $w $cascode_l 3]
    set row_pitch [row_pitch $lower $upper]
    set lower_y [expr {-$row_pitch / 2.0}]
    set upper_y [expr {$row_pitch / 2.0}]

    # Place the trunks beside the wider row
    set edge [expr {max([row_edge $lower $positions], [row_edge $upper $positions])}]
    lassign [trunk_places $edge {IN Y OUT S} {VC Y OUT S}] trunk_x outer
    set trunk [dict get $route trunk]
    set space [dict get $rule metal_space]
    set via_reach [expr {[dict get $rule via_size] / 2.0 + [dict get $rule via_extension]}]
    set trunks [dict create]
    foreach net {Y OUT S} {
        dict set trunks $net [list [dict get $trunk_x $net] [dict get $trunk_x ${net}_right]]
    }
    dict set trunks IN [list [dict get $trunk_x IN]]

    # Lay out the metal 2 levels of each row, bottom first
    set spans [dict create]
    foreach name {lower upper} {
        set pitch [dict get [set $name] pitch]
        lassign [unit_span $row $pitch I both] input_left input_right
        lassign [unit_span $row $pitch O left] - left_end
        lassign [unit_span $row $pitch O right] right_start -
        dict set spans $name input [list [expr {$input_left - $via_reach}] [expr {$input_right + $via_reach}]]
        dict set spans $name left [list [expr {[dict get $trunk_x Y] - $via_reach}] [expr {$left_end + $via_reach}]]
        dict set spans $name right [list [expr {$right_start - $via_reach}] [expr {[dict get $trunk_x Y_right] + $via_reach}]]
    }
    set full [list [expr {-$outer}] $outer]
    foreach name {lower upper} {
        set near($name) [list \
            [list Y {*}[dict get $spans $name left] [list [dict get $trunk_x Y]]] \
            [list X {*}[dict get $spans $name input] {}] \
            [list Y {*}[dict get $spans $name right] [list [dict get $trunk_x Y_right]]]]
    }
    set lower_levels [list \
        [list [list Y {*}$full [dict get $trunks Y]]] \
        [list [list S {*}$full [dict get $trunks S]]] \
        $near(lower)]
    set upper_levels [list \
        $near(upper) \
        [list [list IN {*}$full [dict get $trunks IN]]] \
        [list [list OUT {*}$full [dict get $trunks OUT]]]]

    # Reach from the gate trunks, IN on the left and VC on the right
    set gate_left [expr {[dict get $trunk_x IN] - $trunk / 2.0}]
    set gate_right [expr {[dict get $trunk_x VC] + $trunk / 2.0}]
    set band [list [expr {$gate_left + $trunk + $space}] [expr {$gate_right - $trunk - $space}]]
    set lower_slots [dict create bottom [list $gate_left [lindex $band 1]] top $band]
    set upper_slots [dict create bottom $band top [list [lindex $band 0] $gate_right]]

    # Draw both rows
    set lower_strips [island_strips $row {I {S X} O {S Y}} S]
    set upper_strips [island_strips $row {I {X IN} O {Y OUT}} S]
    lassign [draw_row $lower mirror $lower_y $row $lower_strips $lower_levels {I bottom O bottom} \
        $lower_slots top] lowest lower_top
    lassign [draw_row $upper cascode $upper_y $row $upper_strips $upper_levels {I top O top} \
        $upper_slots bottom] upper_bottom highest

    # Fill the band of S between the rows' gate slots
    paint_rect m1 [lindex $band 0] $lower_top [lindex $band 1] $upper_bottom

    # Join X down the centre, from the cascode row's lowest level to the
    # mirror row's highest, and label it there
    set x_top [expr {$upper_y + [lindex [dict get $upper offsets] 0]}]
    set x_bottom [expr {$lower_y + [lindex [dict get $lower offsets] end]}]
    set jog_half [expr {$trunk / 2.0}]
    paint_rect m2 -$jog_half $x_bottom $jog_half $x_top
    set_box -$jog_half $lower_top $jog_half $upper_bottom
    label X c m2

    # Tap the gap between the rows if they reach past the latch-up range
    draw_middle_tap $device $w 0 $upper_y $highest $outer $ring

    # Draw the trunks, label the ports and Y, and draw the body
    draw_trunks $trunk_x $lowest $highest {IN IN 1 OUT OUT 2 OUT OUT_right 2 VC VC 3 S S 4 S S_right 4}
    foreach key {Y Y_right} {
        set x [dict get $trunk_x $key]
        paint_rect m1 [expr {$x - $trunk / 2.0}] $lowest [expr {$x + $trunk / 2.0}] $highest
    }
    set x [dict get $trunk_x Y]
    set_box [expr {$x - $trunk / 2.0}] $lowest [expr {$x + $trunk / 2.0}] $highest
    label Y c m1
    draw_body $device [ring_inside $outer $lowest $highest] $ring 5
}
