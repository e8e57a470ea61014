# Single multi-finger device

# Draw one nfet or pfet of several fingers with dummies, routing and ring
proc crispcells::mos {args} {
    set rules [list \
        [list kit kit {sky130A} [tech name] {}] \
        [device_rule] \
        [width_rule] \
        [length_rule l] \
        {fingers even {2 32} required {}} \
        {dummies integer {1 4} 1 {}} \
        {ring flag {} 1 {}}]
    set option [options crispcells::mos $rules $args]

    # Refuse a length that the kit has no model for
    check_length crispcells::mos l [dict get $option device] [dict get $option l]

    drawing crispcells::mos {draw_mos $option}
}

# List the row, left to right, as M for a finger and d for a dummy.
# The fingers form one island between the end dummies. Their count is
# even, so the island begins and ends on a source, each dummy touches
# the source, and every drain strip is shared by a finger pair.
# cells/pattern.py holds the same function for the schematic and the
# geometry check.
proc crispcells::mos_row {fingers dummies} {
    set ends [lrepeat $dummies d]
    return [concat $ends [lrepeat $fingers M] $ends]
}

# Draw a checked device into the edit cell, centred on the origin.
# Two metal 2 strips run over the row, D below S, from trunk to trunk.
# The gates join a metal 1 strip below the row and one above it. The
# trunks carry G, D and S on both sides, so the device is the same seen
# from the left and from the right.
proc crispcells::draw_mos {option} {
    variable route
    dict with option {}
    set row [mos_row $fingers $dummies]
    set geometry [row_geometry $device $w $l 2]

    # Place the trunks, the gate innermost on both sides
    lassign [trunk_places [row_edge $geometry [llength $row]] {G D S} {G D S}] trunk_x outer
    set trunk [dict get $route trunk]
    set levels {}
    foreach net {D S} {
        set trunks [list [dict get $trunk_x $net] [dict get $trunk_x ${net}_right]]
        lappend levels [list [list $net [expr {-$outer}] $outer $trunks]]
    }

    # Run both gate strips from one gate trunk to the other
    set gate_left [expr {[dict get $trunk_x G] - $trunk / 2.0}]
    set gate_right [expr {[dict get $trunk_x G_right] + $trunk / 2.0}]
    set slots [dict create bottom [list $gate_left $gate_right] top [list $gate_left $gate_right]]

    # Draw the row
    set strips [island_strips $row {M {S D}} S]
    lassign [draw_row $geometry 0 0 $row $strips $levels {M both} $slots] lowest highest

    # Draw the trunks, label the ports and draw the body
    draw_trunks $trunk_x $lowest $highest {D D 1 D D_right 1 G G 2 G G_right 2 S S 3 S S_right 3}
    draw_body $device [ring_inside $outer $lowest $highest] $ring 4
}
